"""The lane chain's own helpers: edge times, code words, stand-in swaps and raw files."""

import importlib.util
import json
import struct
from pathlib import Path

import numpy as np
import pytest

from ebetail import chain as lane
from ebetail.ngspice import SimulationError, read_raw

ROOT = Path(__file__).resolve().parent.parent


def test_rising_finds_each_upward_crossing_by_interpolation():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    volts = np.array([0.0, 1.0, 0.0, 0.5, 2.0, 0.0])
    found = lane.rising(time, volts, 0.7)
    assert found == pytest.approx([0.7, 3.0 + 0.2 / 1.5])


def test_rising_ignores_falling_edges():
    time = np.linspace(0.0, 1.0, 11)
    volts = 1.0 - time
    assert len(lane.rising(time, volts, 0.5)) == 0
    assert lane.rising(time, time, 0.5) == pytest.approx([0.5])


def test_sign_magnitude_puts_the_sign_in_the_top_bit():
    assert lane.sign_magnitude(5, 7) == 5
    assert lane.sign_magnitude(-5, 7) == 64 + 5
    assert lane.sign_magnitude(0, 6) == 0
    assert lane.sign_magnitude(-31, 6) == 32 + 31


def test_sign_magnitude_saturates_at_full_scale():
    assert lane.sign_magnitude(200, 7) == 63
    assert lane.sign_magnitude(-200, 7) == 64 + 63


NETLIST = """* two blocks
.subckt gain inp inn outp outn nbias vdd vss
Rload vdd outp {100*rscale}
.ends gain
.subckt summer inp inn outp outn nbias vdd vss
Rload vdd outp {200*rscale}
.ends summer
"""

STANDINS = """.subckt gain inp inn outp outn nbias vdd vss
Estand outp 0 inp inn 3.5
.ends gain
"""


def test_swap_replaces_only_the_named_block():
    text = lane.swap(NETLIST, STANDINS, ["gain"])
    assert "Estand" in text and "{100*rscale}" not in text
    assert "{200*rscale}" in text


def test_swap_without_names_keeps_the_netlist():
    assert lane.swap(NETLIST, STANDINS, []) == NETLIST


def test_swap_of_a_block_without_a_stand_in_fails():
    with pytest.raises(SystemExit):
        lane.swap(NETLIST, STANDINS, ["summer"])


def write_raw(path, names, rows):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header += ["Binary:"]
    body = b"".join(struct.pack(f"<{len(names)}d", *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\n").encode() + body)


def test_read_raw_gives_each_vector(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(out)"], [(0.0, 1.0), (1e-12, -2.0), (2e-12, 3.0)])
    plot = read_raw(path)[0]
    assert plot["time"] == pytest.approx([0.0, 1e-12, 2e-12])
    assert plot["v(out)"] == pytest.approx([1.0, -2.0, 3.0])


def test_read_raw_of_an_empty_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(SimulationError):
        read_raw(path)


def test_read_raw_of_a_cut_file_fails(tmp_path):
    path = tmp_path / "cut.raw"
    write_raw(path, ["time", "v(out)"], [(0.0, 1.0), (1e-12, 2.0)])
    path.write_bytes(path.read_bytes()[:-5])
    with pytest.raises(SimulationError):
        read_raw(path)


def test_pulse_cursors_find_the_peak_and_each_ui_after_it():
    ui = lane.UI
    time = np.arange(0.0, 30 * ui, ui / 50)
    start = 2 * ui
    shape = {0: 0.1, 1: 0.02, 2: -0.01, 3: 0.005}
    volts = np.full(time.size, 0.3)
    for k, value in shape.items():
        volts += value * np.maximum(0.0, 1 - np.abs(time - (start + 1.5 * ui + k * ui)) / (ui / 2))
    cursors, latency = lane.pulse_cursors(time, volts, start)
    assert latency == pytest.approx(1.5 * ui, abs=ui / 50)
    assert cursors[0] == pytest.approx(0.1, rel=1e-3)
    assert cursors[1] == pytest.approx(0.02, rel=1e-3)
    assert cursors[2] == pytest.approx(-0.01, rel=1e-3)
    assert cursors[-1] == pytest.approx(0.0, abs=1e-9)


def test_pulse_cursors_of_a_negative_or_short_pulse_fail():
    ui = lane.UI
    time = np.arange(0.0, 30 * ui, ui / 50)
    bump = np.maximum(0.0, 1 - np.abs(time - 4 * ui) / ui)
    with pytest.raises(lane.StepFailed):
        lane.pulse_cursors(time, -bump, 2 * ui)
    with pytest.raises(lane.StepFailed):
        lane.pulse_cursors(time[:400], bump[:400], 2 * ui)
    with pytest.raises(lane.StepFailed):
        lane.pulse_cursors(time, np.where(time > 10 * ui, np.nan, bump), 2 * ui)


def test_residuals_subtract_each_threshold_and_pick_the_worst_magnitude():
    values, worst = lane.residuals(5.0, {"even": 1.0, "odd": 14.0, "error": -2.0})
    assert values == {"even": 4.0, "odd": -9.0, "error": 7.0}
    assert worst == "odd"
    values, worst = lane.residuals(5.0, {"even": 14.0, "odd": 1.0, "error": -2.0})
    assert worst == "even"


def test_residuals_without_thresholds_or_with_nan_fail():
    with pytest.raises(lane.StepFailed):
        lane.residuals(1.0, {})
    with pytest.raises(lane.StepFailed):
        lane.residuals(1.0, {"even": float("nan")})


def example_params(h1_by_code):
    ui, oversample = 62.5e-12, 8
    t0 = -2 * ui
    waves = []
    for h1 in h1_by_code:
        wave = np.zeros(8 * oversample)
        wave[2 * oversample] = 0.1
        wave[3 * oversample] = h1
        waves.append(list(wave))
    return {"ui_s": ui, "oversample": oversample, "sample_s": 0.0, "pulse": {"t0_s": t0, "waves": waves}}


def test_peak_cursors_read_h0_and_h1_at_the_sampling_instant():
    found = lane.peak_cursors(example_params([0.01, -0.004]))
    assert found[0] == pytest.approx((0.1, 0.01))
    assert found[1] == pytest.approx((0.1, -0.004))


def test_least_h1_code_compares_magnitudes_in_either_order():
    assert lane.least_h1_code(lane.peak_cursors(example_params([0.01, -0.004, 0.006, 0.02]))) == 1
    assert lane.least_h1_code(lane.peak_cursors(example_params([0.02, 0.006, -0.004, 0.01]))) == 2
    with pytest.raises(lane.StepFailed):
        lane.least_h1_code([])


def test_peak_cursors_of_a_negative_main_cursor_or_a_short_wave_fail():
    params = example_params([0.01])
    params["pulse"]["waves"][0][2 * 8] = -0.1
    with pytest.raises(lane.StepFailed):
        lane.peak_cursors(params)
    params = example_params([0.01])
    params["sample_s"] = 10e-9
    with pytest.raises(lane.StepFailed):
        lane.peak_cursors(params)


def test_best_code_finds_a_peak_off_the_coarse_grid():
    calls = []

    def score(code):
        calls.append(code)
        return -abs(code - 93)
    code, scores = lane.best_code(score, count=128, stride=4)
    assert code == 93
    assert len(calls) == len(set(calls)) and len(calls) < 45
    code, _ = lane.best_code(lambda code: -abs(code - 2), count=128, stride=4)
    assert code == 2


def test_best_code_takes_the_lower_code_on_a_tie_and_fails_on_nan():
    code, _ = lane.best_code(lambda code: 1.0 if code in (40, 44) else 0.0, count=128, stride=4)
    assert code == 40
    with pytest.raises(lane.StepFailed):
        lane.best_code(lambda code: float("nan") if code == 8 else 0.0, count=16, stride=4)


def tail_params(tails, peak_ui=2.0):
    ui, oversample = lane.UI, 8
    time = np.arange(48 * oversample) * ui / oversample
    after = time >= peak_ui * ui
    waves = []
    for tail in tails:
        fast = np.exp(-((time - peak_ui * ui) / (0.6 * ui)) ** 2)
        waves.append(list(0.1 * (fast + 0.03 * np.exp(-(time - peak_ui * ui) / tail) * after)))
    taus = [280e-12 + 50e-12 * code for code in range(8)]
    return {"ui_s": ui, "oversample": oversample, "pulse": {"t0_s": 0.0, "waves": waves}, "tap": {"tau_s": taus}}


def test_tail_code_fits_the_pulse_at_the_given_peaking_code():
    params = tail_params([300e-12, 460e-12])
    fitted, code, distance = lane.tail_code(params, 1)
    assert fitted == pytest.approx(460e-12, rel=1e-3)
    assert code == 4 and distance == pytest.approx(100 * 20 / 460, rel=1e-2)
    fitted, code, _ = lane.tail_code(params, 0)
    assert fitted == pytest.approx(300e-12, rel=1e-3) and code == 0


def test_tail_code_of_a_late_peak_or_a_nan_time_constant_fails():
    with pytest.raises(lane.StepFailed):
        lane.tail_code(tail_params([440e-12], peak_ui=10.0), 0)
    params = tail_params([440e-12])
    params["tap"]["tau_s"][3] = float("nan")
    with pytest.raises(lane.StepFailed):
        lane.tail_code(params, 0)


def test_error_pct_against_the_transistor_figure():
    assert lane.error_pct(0.06, 0.05, "height") == pytest.approx(20.0)
    assert lane.error_pct(0.05, 0.06, "height") == pytest.approx(100 / 6)
    with pytest.raises(lane.StepFailed):
        lane.error_pct(0.05, 0.0, "width")
    with pytest.raises(lane.StepFailed):
        lane.error_pct(float("nan"), 0.05, "height")


AT_READY = {"path": 70, "trim_e": 3, "trim_o": 35, "trim_x": 0, "thr": 40, "tap": 90, "tau": 3, "peak": 1}
SETTLED = dict(AT_READY, thr=41, tap=94)


def log_row(cycle, codes):
    return [cycle, *(codes[name] for name in lane.CODE_WIDTHS)]


# ready at 22,000 clk2 cycles (11.0 us); tap last enters its band at 23,000 (11.5 us)
TRAINED = {"ready": True, "fail": False, "cause": 0, "cycle_ps": 500, "ready_cycle": 22000, "ready_us": 11.0,
           "end_cycle": 62000, "codes": AT_READY, "settled_codes": SETTLED,
           "columns": ["cycle", *lane.CODE_WIDTHS],
           "changes": [log_row(0, dict.fromkeys(AT_READY, 0)), log_row(8000, dict(AT_READY, thr=0, tap=0)),
                       log_row(12000, dict(AT_READY, tap=0)), log_row(18000, dict(AT_READY, tap=70)),
                       log_row(21000, AT_READY), log_row(23000, dict(AT_READY, tap=94)),
                       log_row(30000, SETTLED)],
           "trace": [[0.0, 0, 0, 0, 0, 0, 0, 3, 1, 1]]}


def test_read_training_gives_the_codes_and_times(tmp_path):
    path = tmp_path / "train.json"
    path.write_text(json.dumps(TRAINED))
    codes, converge, extra = lane.read_training(path)
    assert codes == AT_READY and converge == pytest.approx(11.5)
    assert extra["ready_us"] == pytest.approx(11.0) and extra["settled"] == SETTLED and extra["last"] == "tap"


@pytest.mark.parametrize("change", [
    {"ready": False}, {"fail": True}, {"ready_cycle": 22000.5}, {"end_cycle": 42000},
    {"codes": dict(AT_READY, tap=128)}, {"codes": dict(AT_READY, peak=None)},
    {"codes": {k: v for k, v in AT_READY.items() if k != "thr"}},
    {"codes": dict(AT_READY, tap=93)}, {"settled_codes": dict(SETTLED, thr=40)},
    {"columns": ["cycle", "thr", "path"]}, {"changes": []}, {"changes": TRAINED["changes"][::-1]},
    {"changes": TRAINED["changes"] + [log_row(61000, dict(SETTLED, tap=80))], "settled_codes": dict(SETTLED, tap=80)}])
def test_read_training_of_a_failed_unsettled_or_garbled_result_fails(tmp_path, change):
    path = tmp_path / "train.json"
    path.write_text(json.dumps(dict(TRAINED, **change)))
    with pytest.raises(lane.StepFailed):
        lane.read_training(path)


def test_read_training_of_a_missing_or_cut_file_fails(tmp_path):
    with pytest.raises(lane.StepFailed):
        lane.read_training(tmp_path / "none.json")
    path = tmp_path / "cut.json"
    path.write_text(json.dumps(TRAINED)[:40])
    with pytest.raises(lane.StepFailed):
        lane.read_training(path)


plots_spec = importlib.util.spec_from_file_location("lane_plots", ROOT / "benches" / "plots.py")
plots = importlib.util.module_from_spec(plots_spec)
plots_spec.loader.exec_module(plots)


def test_trace_table_turns_sign_magnitude_codes_into_signed_values():
    trace = [[0.1, 64 + 5, 32 + 3, 3, 0, 10, 0, 3, 1, 1], [0.2, 5, 3, 32 + 3, 32, 11, 92, 4, 2, 0]]
    table = plots.trace_table(trace)
    assert list(table["path"]) == [-5, 5]
    assert list(table["trim_e"]) == [-3, 3]
    assert list(table["trim_o"]) == [3, -3]
    assert list(table["tap"]) == [0, 92] and list(table["mute"]) == [1, 0]


@pytest.mark.parametrize("trace", [[], [[0.1, 1, 2]], [[0.2] + [0] * 9, [0.1] + [0] * 9], [[0.1] + [0] * 9, [float("nan")] + [0] * 9]])
def test_trace_table_of_a_short_or_garbled_trace_fails(trace):
    with pytest.raises(ValueError):
        plots.trace_table(trace)


def test_front_pulse_adds_the_trained_tap_after_the_main_cursor_only():
    params = plots.model.example_params("typical")
    codes = {"path": 0, "trim_e": 0, "trim_o": 0, "trim_x": 0, "thr": 0, "tap": 0, "tau": 3, "peak": 1}
    axis, pulse, equalised = plots.front_pulse(params, codes)
    assert np.allclose(pulse, equalised)
    axis, pulse, equalised = plots.front_pulse(params, dict(codes, tap=127))
    before = axis <= 0
    assert np.allclose(pulse[before], equalised[before])
    # the tap has one sign: it lowers the tail from h2 on
    h3 = np.argmin(np.abs(axis - 3))
    assert equalised[h3] < pulse[h3]
    assert pulse[np.argmin(np.abs(axis))] == pytest.approx(max(pulse), rel=0.05)


def test_figure_prints_name_and_value_and_refuses_nan(capsys):
    lane.figure("errors", 0)
    lane.figure("eye_height_mv", 61.25)
    assert capsys.readouterr().out == "errors = 0\neye_height_mv = 61.25\n"
    with pytest.raises(lane.StepFailed):
        lane.figure("eye_width_ui", float("nan"))
    assert capsys.readouterr().out == ""


def test_residuals_take_each_slicer_its_own_differential():
    values, worst = lane.residuals({"even": 27.0, "odd": 27.5, "error": 27.0}, {"even": 31.0, "odd": 20.0, "error": 40.0})
    assert values == pytest.approx({"even": -4.0, "odd": 7.5, "error": -13.0})
    assert worst == "error"
    with pytest.raises(lane.StepFailed):
        lane.residuals({"even": 27.0}, {"even": 31.0, "odd": 20.0})


# slicer tracking in the lane under mute

def fake_tracking(thresholds_mv, mute_mv, vdd=0.7, gain=1.0, clock_delay=13e-12, common=0.45):
    """The vectors of a tracking run from ideal slicers with the given thresholds: each
    decides on sp - sn at its own clock edge, 20 ps later, and the loop moves sp - sn by
    GAIN times its step after the tracked slicer's decision."""
    ui = lane.UI
    cycles, _ = lane.track_plan()
    first = lane.TRACK_FIRST_EDGE
    time = np.arange(0.0, first + (len(cycles) + 1) * 2 * ui, 0.5e-12)
    level = np.full(time.size, mute_mv * 1e-3)
    decided = {name: np.zeros(time.size) for name in lane.TRACK_PINS}
    for index, (tracked, step) in enumerate(cycles):
        edge = first + index * 2 * ui
        for name in lane.TRACK_PINS:
            sample = edge + lane.TRACK_PHASE[name] + clock_delay
            one = np.interp(sample, time, level) > thresholds_mv[name] * 1e-3
            decided[name][time >= sample + 20e-12] = vdd if one else 0.0
            if name == tracked:
                move = edge + lane.TRACK_PHASE[name] + np.mean(lane.TRACK_WINDOW)
                now = float(np.interp(move, time, level))
                level[time >= move] = now - gain * step * (1 if one else -1)
    phase = (time - first - clock_delay) % (2 * ui)
    tran = {"time": time, "v(sp)": common + level / 2, "v(sn)": common - level / 2,
            "v(cke)": np.where(phase < ui, vdd, 0.0), "v(cko)": np.where(phase >= ui, vdd, 0.0)}
    for name, (_, q, qb) in lane.TRACK_PINS.items():
        tran[f"v({q})"], tran[f"v({qb})"] = decided[name], vdd - decided[name]
    return tran


def read_fake(tran, vdd=0.7):
    cycles, segments = lane.track_plan()
    return lane.read_tracking(tran, vdd, lane.TRACK_FIRST_EDGE, cycles, segments)


def test_track_plan_mutes_then_searches_each_slicer_in_turn():
    cycles, segments = lane.track_plan()
    assert list(segments) == ["mute", *lane.TRACK_ORDER]
    assert segments["mute"] == (0, lane.TRACK_MUTE_CYCLES)
    assert all(step == 0 and name is None for name, step in cycles[:lane.TRACK_MUTE_CYCLES])
    for name in lane.TRACK_ORDER:
        begin, end = segments[name]
        steps = [step for _, step in cycles[begin:end]]
        assert {who for who, _ in cycles[begin:end]} == {name}
        assert steps[0] == pytest.approx(20e-3) and steps[-1] == pytest.approx(0.2e-3)
        assert all(a >= b for a, b in zip(steps, steps[1:]))
        assert sum(steps) > 50e-3
    assert segments["error"][1] == len(cycles)


def test_read_tracking_finds_each_threshold_and_the_differential_under_mute():
    thresholds = {"even": 31.0, "odd": 20.0, "error": 40.0}
    under_mute, found = read_fake(fake_tracking(thresholds, 27.0))
    assert under_mute == pytest.approx({"even": 27.0, "odd": 27.0, "error": 27.0}, abs=1e-6)
    assert found == pytest.approx(thresholds, abs=0.15)
    values, worst = lane.residuals(under_mute, found)
    assert values == pytest.approx({"even": -4.0, "odd": 7.0, "error": -13.0}, abs=0.15)
    assert worst == "error"


def test_read_tracking_keeps_each_slicer_apart_in_either_order():
    _, found = read_fake(fake_tracking({"even": 20.0, "odd": 31.0, "error": 24.0}, 27.0))
    assert found == pytest.approx({"even": 20.0, "odd": 31.0, "error": 24.0}, abs=0.15)
    _, found = read_fake(fake_tracking({"even": 24.0, "odd": 20.0, "error": 31.0}, 27.0))
    assert found == pytest.approx({"even": 24.0, "odd": 20.0, "error": 31.0}, abs=0.15)


def test_read_tracking_of_negative_thresholds_and_half_the_loop_gain():
    thresholds = {"even": -12.0, "odd": -3.0, "error": 5.0}
    under_mute, found = read_fake(fake_tracking(thresholds, -8.0, gain=0.5))
    assert under_mute["odd"] == pytest.approx(-8.0, abs=1e-6)
    assert found == pytest.approx(thresholds, abs=0.15)


@pytest.mark.parametrize("thresholds", [{"even": 31.0, "odd": 120.0, "error": 40.0},
                                        {"even": -60.0, "odd": 20.0, "error": 40.0}])
def test_read_tracking_of_a_threshold_out_of_reach_fails(thresholds):
    with pytest.raises(lane.StepFailed, match="did not settle"):
        read_fake(fake_tracking(thresholds, 27.0))


def test_read_tracking_of_a_loop_that_runs_the_wrong_way_fails():
    with pytest.raises(lane.StepFailed, match="did not settle"):
        read_fake(fake_tracking({"even": 31.0, "odd": 20.0, "error": 40.0}, 27.0, gain=-1.0))


@pytest.mark.parametrize("spoil", ["missing", "nan", "short", "clock"])
def test_read_tracking_of_a_missing_or_garbled_run_fails(spoil):
    tran = fake_tracking({"even": 31.0, "odd": 20.0, "error": 40.0}, 27.0)
    if spoil == "missing":
        del tran["v(cko)"]
    elif spoil == "nan":
        tran["v(sp)"][5000] = np.nan
    elif spoil == "short":
        tran = {name: values[:len(values) // 2] for name, values in tran.items()}
    else:
        tran["v(cke)"] = np.zeros_like(tran["v(cke)"])
    with pytest.raises(lane.StepFailed):
        read_fake(tran)


# PRBS7 bit plan

def demultiplexed(bits, start, stop, oldest_ui, alignment_ui, vdd=0.7):
    """Vectors of an ideal lane whose 2 GHz word holds bits i..i+7, d0 oldest, and
    reaches its clk2 edge OLDEST_UI after the light of bit i starts; edges fall at
    ALIGNMENT_UI plus whole words after START. Bits outside the sent ones read 1."""
    ui = lane.UI
    step = ui / 4
    time = np.arange(0.0, stop + step / 2, step)
    clk2 = np.zeros(time.size)
    outputs = np.ones((8, time.size)) * vdd
    for edge_ui in np.arange(alignment_ui - 8 * 8, (stop - start) / ui + 8, 8):
        edge = start + edge_ui * ui
        clk2[(time >= edge) & (time < edge + 4 * ui)] = vdd
        oldest = int(round(edge_ui - oldest_ui))
        held = (time >= edge - 4 * ui) & (time < edge + 4 * ui)
        for bit in range(8):
            index = oldest + bit
            outputs[bit, held] = vdd * (bits[index] if 0 <= index < len(bits) else 1)
    tran = {"time": time, "v(clk2)": clk2}
    tran.update({f"v(d{bit})": outputs[bit] for bit in range(8)})
    return tran


@pytest.mark.parametrize("compare_bits", [254, 127])
@pytest.mark.parametrize("alignment", range(8))
def test_prbs_plan_delivers_every_compared_bit_in_any_word_alignment(compare_bits, alignment):
    start, total, stop = lane.prbs_plan(compare_bits)
    assert start == pytest.approx(lane.LEAD_BITS * lane.UI) and total == 48 + compare_bits + lane.TRAIL_BITS
    assert stop == pytest.approx(start + total * lane.UI)
    bits = lane.prbs.sequence(7, total)
    compared = bits[lane.SETTLE_BITS:lane.SETTLE_BITS + compare_bits]
    # 17.5 UI at typical, and 7 UI later for a slower corner
    for oldest in (17.5, 24.5):
        tran = demultiplexed(bits, start, stop, oldest, alignment + 0.5)
        received = lane.received_bits(tran, start, 0.7)
        found = lane.prbs.compare(compared, received, max_lag=len(received) - compare_bits)
        assert found.errors == 0 and found.bits == compare_bits


def test_a_trail_too_short_for_the_latency_loses_compared_bits():
    start, total, stop = lane.prbs_plan(254)
    bits = lane.prbs.sequence(7, total)
    compared = bits[lane.SETTLE_BITS:lane.SETTLE_BITS + 254]
    tran = demultiplexed(bits, start, stop, lane.TRAIL_BITS + 9.5, 0.5)
    received = lane.received_bits(tran, start, 0.7)
    found = lane.prbs.compare(compared, received, max_lag=max(0, len(received) - 254))
    assert found.bits < 254 or found.errors > 0


def test_received_bits_reads_d0_first_at_each_rising_clk2_edge():
    start, total, stop = lane.prbs_plan(127)
    bits = lane.prbs.sequence(7, total)
    tran = demultiplexed(bits, start, stop, 17.5, 3.5)
    received = lane.received_bits(tran, start, 0.7)
    assert len(received) % 8 == 0
    # the first edge after the start is 3.5 UI in and holds bits -14 to -7
    assert list(received[14:22]) == list(bits[0:8])


@pytest.mark.parametrize("compare_bits", [0, 7, 2.5, True, None, "254"])
def test_prbs_plan_of_a_garbled_bit_count_fails(compare_bits):
    with pytest.raises(lane.StepFailed):
        lane.prbs_plan(compare_bits)


def test_received_bits_of_a_run_without_an_output_fails():
    start, total, stop = lane.prbs_plan(127)
    tran = demultiplexed(lane.prbs.sequence(7, total), start, stop, 17.5, 3.5)
    del tran["v(d5)"]
    with pytest.raises(lane.StepFailed):
        lane.received_bits(tran, start, 0.7)


def test_the_clock_deck_starts_by_corner_and_then_tries_every_usual_start_once():
    from ebetail import corner

    usual = corner.OPERATING_POINT_OPTIONS
    for name in ("typical", "slow"):
        assert lane.CLOCK_OPERATING_POINT_OPTIONS[name] == [".option gminsteps=0", *usual]
    fast = lane.CLOCK_OPERATING_POINT_OPTIONS["fast"]
    assert fast[0] == ".option noopiter rshunt=1e12"
    assert sorted(fast) == sorted(usual) and len(set(fast)) == len(fast)
    assert lane.CLOCK_OPERATING_POINT_OPTIONS.get("ff_100c") is None
