"""Helpers of the logic bench: parameter changes, the x/z scan, the PRBS recurrence and its results."""

import json
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches"), str(ROOT / "benches" / "logic")]

import logic  # noqa: E402
import logic_cases  # noqa: E402
from ebetail import model, prbs, training  # noqa: E402

UI = 62.5e-12
OVERSAMPLE = 8


def params_with_cursors(cursors_by_peak, tau_s=(300e-12, 350e-12, 400e-12, 450e-12)):
    """A parameter dict whose pulses hold the given cursors at the sampling instants, 0 elsewhere.

    The tap wave at each tau code is -exp(-lag UI / tau) from lag 1, sampled from one UI
    before the decision's sampling instant.
    """
    waves = []
    for cursors in cursors_by_peak:
        wave = [0.0] * (60 * OVERSAMPLE)
        for k, value in enumerate(cursors):
            wave[(4 + k) * OVERSAMPLE] = value
        waves.append(wave)
    step = UI / OVERSAMPLE
    taps = [[-math.exp(-(i * step - UI) / tau) if i * step >= 2 * UI else 0.0
             for i in range(60 * OVERSAMPLE)] for tau in tau_s]
    return {
        "ui_s": UI, "oversample": OVERSAMPLE, "sample_s": 4 * UI,
        "pulse": {"t0_s": 0.0, "waves": waves},
        "tap": {"tau_s": list(tau_s), "t0_s": -UI, "waves": taps},
        "dac": {"path_mv": [-300.0, 0.0, 250.0], "trim_odd_mv": [-120.0, 5.0, 110.0],
                "trim_even_mv": [-100.0, -2.0, 95.0], "trim_error_mv": [-130.0, 8.0, 140.0],
                "thr_mv": [0.0, 75.0, 150.0]},
    }


# sampling instants and cursors

def test_cursor_reads_the_sampling_instants():
    params = params_with_cursors([[0.2, 0.01, 0.005, 0.003]])
    assert [logic_cases.cursor(params, 0, k) for k in range(4)] == [0.2, 0.01, 0.005, 0.003]


def test_cursor_outside_the_wave_fails():
    params = params_with_cursors([[0.2]])
    with pytest.raises(ValueError):
        logic_cases.cursor(params, 0, 70)


def test_best_peak_is_the_least_abs_h1_in_both_orders():
    cursors = [[0.2, 0.016], [0.2, -0.004], [0.2, 0.006], [0.2, -0.012]]
    best, ratios = logic_cases.best_peak(params_with_cursors(cursors))
    assert best == 1
    assert ratios == pytest.approx([0.08, -0.02, 0.03, -0.06])
    best, _ = logic_cases.best_peak(params_with_cursors(cursors[::-1]))
    assert best == 2


def test_nearest_tau_in_both_orders():
    table = (300e-12, 350e-12, 400e-12, 450e-12)
    assert logic_cases.nearest_tau(params_with_cursors([[0.2]], table), 330e-12) == 1
    assert logic_cases.nearest_tau(params_with_cursors([[0.2]], table[::-1]), 330e-12) == 2
    assert logic_cases.nearest_tau(params_with_cursors([[0.2]], table), 900e-12) == 3


# parameter changes

def test_tail_follows_its_time_constant_from_h2():
    params = params_with_cursors([[0.2, 0.01, 0.008, 0.006]])
    changed = logic_cases.with_tail(params, 400e-12)
    h = [logic_cases.cursor(changed, 0, k) for k in range(6)]
    assert h[:3] == [0.2, 0.01, 0.008]
    assert h[3] / h[2] == pytest.approx(math.exp(-UI / 400e-12))
    assert h[5] / h[2] == pytest.approx(math.exp(-3 * UI / 400e-12))
    assert logic_cases.cursor(params, 0, 4) == 0.0


def test_tail_share_sets_h2_to_its_share_of_h0():
    params = params_with_cursors([[0.2, 0.01, 0.008, 0.006], [0.1, 0.02, 0.001, 0.0]])
    changed = logic_cases.with_tail(params, 440e-12, share=0.10)
    for peak, h0 in enumerate((0.2, 0.1)):
        h = [logic_cases.cursor(changed, peak, k) for k in range(5)]
        assert h[0] == h0 and h[2] == pytest.approx(0.10 * h0)
        assert h[4] / h[2] == pytest.approx(math.exp(-2 * UI / 440e-12))
    assert logic_cases.cursor(changed, 0, 1) == 0.01


def test_the_ten_percent_tail_runs_at_fast():
    run = next(run for run in logic_cases.bench_runs() if run.name == "tail_h2_10pct_fast")
    assert run.corner == "fast" and run.kind == "tail"
    assert run.changes == {"tail_s": 440e-12, "tail_h2_share": 0.10}


def test_ringing_sets_h3_and_spares_h2_and_h4():
    params = params_with_cursors([[0.2, 0.01, 0.008, 0.003, 0.002, 0.001]])
    changed = logic_cases.with_ringing(params, -0.014)
    assert logic_cases.cursor(changed, 0, 3) == pytest.approx(-0.014 * 0.2)
    assert logic_cases.cursor(changed, 0, 2) == pytest.approx(0.008)
    assert logic_cases.cursor(changed, 0, 4) == pytest.approx(0.002)
    assert logic_cases.cursor(changed, 0, 5) > 0.001


def test_ringing_reaches_its_h3_from_either_side():
    for h3 in (-0.005, 0.004):
        params = params_with_cursors([[0.2, 0.01, 0.008, h3]])
        changed = logic_cases.with_ringing(params, -0.014)
        assert logic_cases.cursor(changed, 0, 3) == pytest.approx(-0.014 * 0.2)


def test_precursor_sets_h_minus_one_and_spares_the_rest():
    params = params_with_cursors([[0.2, 0.01, 0.008], [0.1, -0.02, 0.004]])
    params["pulse"]["waves"][1][3 * OVERSAMPLE] = 0.003
    changed = logic_cases.with_precursor(params, 0.10)
    for peak, h0 in enumerate((0.2, 0.1)):
        assert logic_cases.cursor(changed, peak, -1) == pytest.approx(0.10 * h0)
        for k in (-2, 0, 1, 2):
            assert logic_cases.cursor(changed, peak, k) == logic_cases.cursor(params, peak, k)
    wave = changed["pulse"]["waves"][0]
    assert all(value > 0 for value in wave[2 * OVERSAMPLE + 1:4 * OVERSAMPLE])
    assert logic_cases.cursor(params, 0, -1) == 0.0


def test_precursor_window_starts_at_the_wave_when_it_begins_late():
    params = params_with_cursors([[0.2, 0.01]])
    params["pulse"]["waves"][0] = params["pulse"]["waves"][0][3 * OVERSAMPLE - 4:]
    params["sample_s"] = UI + 4 * UI / OVERSAMPLE
    changed = logic_cases.with_precursor(params, 0.10)
    assert logic_cases.cursor(changed, 0, -1) == pytest.approx(0.02)
    assert changed["pulse"]["waves"][0][0] == 0.0
    assert logic_cases.cursor(changed, 0, 0) == 0.2


def test_noise_is_set_at_every_peaking_code():
    params = dict(params_with_cursors([[0.2], [0.1]]), noise_v=[5e-3, 6e-3])
    changed = logic_cases.apply_changes(params, {"noise_mv": 2.0})
    assert changed["noise_v"] == [2e-3, 2e-3]
    assert params["noise_v"] == [5e-3, 6e-3]


def test_precursor_runs_add_to_the_file_and_the_quiet_one_is_a_listed_miss():
    runs = {run.name: run for run in logic_cases.bench_runs()}
    assert runs["precursor_10pct_typical"].changes == {"precursor_share": 0.10}
    assert runs["precursor_10pct_tail_fast"].changes == dict(runs["tail_h2_10pct_fast"].changes,
                                                             precursor_share=0.10)
    assert runs["precursor_10pct_quiet_typical"].changes == {"precursor_share": 0.10, "noise_mv": 2.0}
    assert "precursor_10pct_quiet_typical" in logic_cases.LISTED_MISSES


def test_loop_gain_run_writes_the_coarse_shift_at_15_and_keeps_the_rest():
    run = next(run for run in logic_cases.bench_runs() if run.name == "loop_gain_coarse_15")
    assert run.kind == "loop_gain" and run.changes == {"loop_gain": 0x75F5}


def test_path_offset_adds_to_every_code_and_leaves_the_original():
    params = params_with_cursors([[0.2]])
    changed = logic_cases.with_path_offset(params, 150.0)
    assert changed["dac"]["path_mv"] == [-150.0, 150.0, 400.0]
    assert params["dac"]["path_mv"] == [-300.0, 0.0, 250.0]


@pytest.mark.parametrize("slicer", ["even", "odd", "error"])
def test_a_trim_is_moved_beyond_the_path_reach(slicer):
    params = params_with_cursors([[0.2]])
    key = f"trim_{slicer}_mv"
    changed = logic_cases.with_trim_beyond(params, slicer)
    assert min(changed["dac"][key]) == pytest.approx(max(params["dac"]["path_mv"]) + 100.0)
    assert np.diff(changed["dac"][key]) == pytest.approx(np.diff(params["dac"][key]))
    others = {"even", "odd", "error"} - {slicer}
    assert all(changed["dac"][f"trim_{other}_mv"] == params["dac"][f"trim_{other}_mv"] for other in others)


def test_path_is_moved_above_every_threshold():
    params = params_with_cursors([[0.2]])
    changed = logic_cases.with_path_beyond(params)

    # the error slicer's trim reaches highest, at 140 mV
    assert min(changed["dac"]["path_mv"]) == pytest.approx(140.0 + 100.0)
    assert np.diff(changed["dac"]["path_mv"]) == pytest.approx(np.diff(params["dac"]["path_mv"]))


def test_threshold_overdrive_takes_the_smallest_main_cursor():
    params = params_with_cursors([[0.2, 0.01], [0.1, 0.02]])

    # the level of a 1 (h0 / 2) at 1.5 times 150 mV, for the smaller h0 of 0.1 V
    scale = logic_cases.threshold_overdrive_scale(params, 1.5)
    assert scale == pytest.approx(4.5)
    changed = logic_cases.with_signal_scale(params, scale)
    assert logic_cases.cursor(changed, 1, 0) == pytest.approx(0.45)
    assert logic_cases.cursor(changed, 0, 1) == pytest.approx(0.045)
    assert logic_cases.cursor(params, 0, 0) == 0.2
    with pytest.raises(ValueError):
        logic_cases.threshold_overdrive_scale(logic_cases.with_signal_scale(params, 0.0), 1.5)


def test_no_light_zeroes_every_pulse():
    params = params_with_cursors([[0.2, 0.01, 0.005], [0.1, -0.02]])
    changed = logic_cases.apply_changes(params, {"no_light": True})
    assert all(value == 0.0 for wave in changed["pulse"]["waves"] for value in wave)
    assert changed["tap"] == params["tap"]


def test_least_squares_tap_finds_a_matching_tail():
    table = (300e-12, 350e-12, 400e-12, 450e-12)
    tail = [0.5 * math.exp(-lag * UI / 400e-12) for lag in range(1, 44)]
    params = params_with_cursors([[0.2, 0.01] + tail[1:]], table)
    assert logic_cases.least_squares_tap(params, 0, 2) == pytest.approx(0.5 * 127, rel=1e-3)
    # a shorter tap leaves less at the later lags, so it needs more code
    assert logic_cases.least_squares_tap(params, 0, 0) > 0.5 * 127
    assert logic_cases.least_squares_tap(params, 0, 3) < 0.5 * 127


def test_best_fit_tau_follows_the_waves_not_the_table():
    table = (300e-12, 350e-12, 400e-12, 450e-12)
    tail = [0.5 * math.exp(-lag * UI / 400e-12) for lag in range(1, 44)]
    params = params_with_cursors([[0.2, 0.01] + tail[1:]], table)
    assert logic_cases.best_fit_tau(params, 0) == 2
    code, residual = logic_cases.tap_fit(params, 0, 2)
    assert code == pytest.approx(0.5 * 127, rel=1e-3) and residual < 1e-6
    assert logic_cases.tap_fit(params, 0, 1)[1] > 1e-4

    # a table that reads 50 ps long leaves the fit where it was
    params["tap"]["tau_s"] = [value + 50e-12 for value in table]
    assert logic_cases.nearest_tau(params, 400e-12) == 1
    assert logic_cases.best_fit_tau(params, 0) == 2


def test_tap_demand_scales_the_tail_to_the_code():
    params = params_with_cursors([[0.2, 0.01, 0.008, 0.006]])
    changed = logic_cases.with_tap_demand(params, 180, tail_s=400e-12, peak=0)
    assert logic_cases.least_squares_tap(changed, 0, 2) == pytest.approx(180)
    assert logic_cases.cursor(changed, 0, 1) == 0.01
    assert logic_cases.cursor(changed, 0, 3) / logic_cases.cursor(changed, 0, 2) == \
        pytest.approx(math.exp(-UI / 400e-12))


# codes

def test_signed_code_reads_sign_magnitude():
    assert logic_cases.signed_code(0b1000011, 7) == -3
    assert logic_cases.signed_code(0b0000011, 7) == 3
    assert logic_cases.signed_code(0b111111, 6) == -31
    assert logic_cases.signed_code(0b100000, 6) == 0


def test_raw_code_is_sign_magnitude():
    assert [logic_cases.raw_code(value, 7) for value in (0, 5, -5, -63)] == [0, 5, 0b1000101, 0b1111111]
    assert all(logic_cases.signed_code(logic_cases.raw_code(value, 6), 6) == value for value in range(-31, 32))


@pytest.mark.parametrize("level, expected", [(12.0, (-3, -2, -2)), (13.0, (-3, -2, -3)), (12.5, (-3, -2, -3)),
                                             (-156.0, (31, None, 31)), (-153.0, (30, 31, 31))])
def test_last_two_codes_and_the_nearer(level, expected):
    # thresholds 5 mV a code, falling with the code: c + 1 nearer, c nearer, a tie, the top
    def margin(code):
        return level + 5.0 * code

    assert logic_cases.last_two_codes(6, margin) == expected


def test_nearest_code_table_has_each_side():
    tables = json.loads((ROOT / "tests" / "cases" / "trim_nearest_code.json").read_text())
    path, trims = tables["path_mv"], tables["trim_mv"]
    middle = sorted(trims[key][0] for key in "eox")[1]
    low, high, nearer = logic_cases.last_two_codes(7, lambda code: path[logic_cases.raw_code(code, 7)] - middle)
    assert (low, nearer) == (1, 2)
    level = path[logic_cases.raw_code(nearer, 7)]
    found = {key: logic_cases.last_two_codes(6, lambda code, key=key: level - trims[key][logic_cases.raw_code(code, 6)])
             for key in "eox"}
    assert found == {"e": (6, 7, 6), "o": (-17, -16, -17), "x": (-1, 0, 0)}


def test_settled_code_is_the_most_held_in_both_orders():
    assert logic_cases.settled_code([3, 3, 2, 3, 4]) == 3
    assert logic_cases.settled_code([1, 2]) == 1
    assert logic_cases.settled_code([2, 1]) == 1
    with pytest.raises(ValueError):
        logic_cases.settled_code([])


# x and z scan

def test_unknown_bits_names_each_bit():
    found = logic_cases.unknown_bits({"word": "0X10", "ready": "1", "tau": "z01"})
    assert found == [("word", 2), ("tau", 2)]
    assert logic_cases.unknown_bits({"word": "0110", "fail": "0"}) == []


def test_unknown_bits_refuses_garbled_or_missing_values():
    with pytest.raises(ValueError):
        logic_cases.unknown_bits({"word": "01?0"})
    with pytest.raises(ValueError):
        logic_cases.unknown_bits({"word": ""})


# PRBS recurrence

@pytest.mark.parametrize("order", [7, 31])
def test_recurrence_counts_three_breaks_a_flip(order):
    bits = prbs.sequence(order, 2000).tolist()
    assert logic_cases.recurrence_errors(bits, order) == 0
    bits[500] ^= 1
    assert logic_cases.recurrence_errors(bits, order) == 3
    bits[1200] ^= 1
    assert logic_cases.recurrence_errors(bits, order) == 6


@pytest.mark.parametrize("order", [7, 31])
def test_recurrence_catches_reversed_bit_order(order):
    bits = prbs.sequence(order, 2000).tolist()
    words = [bits[i:i + 32] for i in range(0, len(bits), 32)]
    swapped = [bit for word in words for bit in word[::-1]]
    assert logic_cases.recurrence_errors(swapped, order) > 100


def words_of(bits):
    return [sum(int(bit) << i for i, bit in enumerate(bits[n:n + 32])) for n in range(0, len(bits), 32)]


def test_word_bits_puts_bit_zero_first():
    assert logic_cases.word_bits([0x8000_0001, 0x2]) == [1] + [0] * 30 + [1] + [0, 1] + [0] * 30
    bits = prbs.sequence(7, 96).tolist()
    assert logic_cases.word_bits(words_of(bits)) == bits


@pytest.mark.parametrize("order", [7, 31])
def test_generator_flips_finds_the_inserted_bit_after_the_idle_words(order):
    words = [0, 0, 0] + words_of(prbs.sequence(order, 32 * 40))
    assert logic_cases.generator_flips(words, order) == (3, [])
    words[3 + 25] ^= 1
    words[3 + 30] ^= 1 << 17
    assert logic_cases.generator_flips(words, order) == (3, [(25, 0), (30, 17)])


@pytest.mark.parametrize("order, other", [(7, 31), (31, 7)])
def test_generator_flips_catches_the_other_pattern_and_a_late_start(order, other):
    words = words_of(prbs.sequence(order, 32 * 40))
    assert len(logic_cases.generator_flips(words, other)[1]) > 300
    assert len(logic_cases.generator_flips(words[1:], order)[1]) > 300


def test_generator_flips_refuses_a_silent_generator():
    with pytest.raises(ValueError):
        logic_cases.generator_flips([0] * 50, 7)
    with pytest.raises(ValueError):
        logic_cases.generator_flips([], 31)


def test_prbs_runs_come_just_before_the_reset_run():
    runs = logic_cases.bench_runs()
    names = [run.name for run in runs]
    block = ["constant_zeros", "constant_ones", "generator_prbs7", "generator_prbs31", "prbs_switch"]
    at = names.index("reset_xz")
    assert names[at - len(block):at] == block
    kinds = {run.name: (run.kind, run.pattern, run.changes) for run in runs}
    assert kinds["constant_ones"] == ("constant", 7, {"constant": 1})
    assert kinds["generator_prbs31"] == ("generator", 31, {})
    assert kinds["prbs_switch"] == ("switch", 7, {"switch_to": 31})


def test_recurrence_refuses_bad_input():
    with pytest.raises(ValueError):
        logic_cases.recurrence_errors([1, 0, 1], 7)
    with pytest.raises(ValueError):
        logic_cases.recurrence_errors([1] * 100, 9)


# results

RUN = {"name": "bringup_typical_prbs7", "kind": "bringup", "corner": "typical", "pattern": 7,
       "changes": {}, "cases": ["bringup_typical_prbs7", "peak_select_typical"]}


def write_record(path, **change):
    record = {"run": RUN["name"], "figures": {"ready_us": 11.5},
              "cases": {"bringup_typical_prbs7": {"passed": True, "reason": "ready"},
                        "peak_select_typical": {"passed": False, "reason": "peak 3, least abs(h1) at 1"}}}
    record.update(change)
    path.write_text(json.dumps(record))
    return path


def test_result_is_read_and_counted(tmp_path):
    record = training.read_result(write_record(tmp_path / "result.json"), RUN)
    lines, failures = logic.case_lines([RUN], {RUN["name"]: record})
    assert failures == 1
    assert lines == ["case bringup_typical_prbs7: pass (ready)",
                     "case peak_select_typical: FAIL peak 3, least abs(h1) at 1"]


@pytest.mark.parametrize("change", [
    {"run": "reset_xz"},
    {"cases": {"bringup_typical_prbs7": {"passed": True, "reason": ""}}},
    {"cases": {"bringup_typical_prbs7": {"passed": "yes"}, "peak_select_typical": {"passed": True}}},
])
def test_result_with_wrong_contents_fails(tmp_path, change):
    with pytest.raises(training.BenchError):
        training.read_result(write_record(tmp_path / "result.json", **change), RUN)


def test_missing_or_garbled_result_fails(tmp_path):
    with pytest.raises(training.BenchError):
        training.read_result(tmp_path / "absent.json", RUN)
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"run": "bringup_typical_prbs7", "cases": {')
    with pytest.raises(training.BenchError):
        training.read_result(garbled, RUN)


def test_ready_takes_the_slower_pattern_in_both_orders():
    runs = [dict(RUN, name="a", pattern=7), dict(RUN, name="b", pattern=31)]
    for first, second in ((9.5, 11.25), (11.25, 9.5)):
        records = {"a": {"figures": {"ready_us": first}}, "b": {"figures": {"ready_us": second}}}
        assert logic.ready_lines(runs, records) == ["ready_us_typical = 11.25"]
    records = {"a": {"figures": {"ready_us": 9.5}}, "b": {"figures": {}}}
    assert logic.ready_lines(runs, records) == ["ready_typical: not ready within 20 us"]


def test_every_case_name_is_reported_once():
    names = [name for run in logic_cases.bench_runs() for name in run.cases]
    assert len(names) == len(set(names))
    runs = [run.name for run in logic_cases.bench_runs()]
    assert len(runs) == len(set(runs))


# bench top

def test_split_bus_reads_each_field():
    fields = (("low", 2), ("mid", 3), ("high", 1))
    assert logic_cases.split_bus("1xz010", fields) == {"high": "1", "mid": "xz0", "low": "10"}
    assert logic_cases.field_offset(fields, "high") == 5
    with pytest.raises(ValueError):
        logic_cases.split_bus("10101", fields)
    with pytest.raises(KeyError):
        logic_cases.field_offset(fields, "none")


def bus_fields(text, bus):
    """Field names of a bus in logic_top.sv, LSB first."""
    match = re.search(rf"wire \[(\d+):0\] {bus} = \{{([^}}]*)\}};", text)
    assert match, f"{bus} not found"
    return int(match.group(1)) + 1, [name.strip() for name in match.group(2).split(",")][::-1]


def test_bench_top_buses_match_the_field_tables():
    text = (ROOT / "benches" / "logic" / "logic_top.sv").read_text()
    for bus, fields in (("status_bus", logic_cases.STATUS_FIELDS), ("data_bus", logic_cases.DATA_FIELDS)):
        width, names = bus_fields(text, bus)
        assert names == [name for name, _ in fields]
        assert width == sum(field_width for _, field_width in fields)


def test_every_output_of_the_bench_top_is_scanned():
    text = (ROOT / "benches" / "logic" / "logic_top.sv").read_text()
    outputs = text.split("// outputs", 1)[1].split("always", 1)[0]
    declared = set(re.findall(r"(\w+)\s*[,;]", outputs))
    scanned = {name for name, _ in logic_cases.STATUS_FIELDS + logic_cases.DATA_FIELDS}
    assert declared == scanned


def test_listed_miss_that_fails_is_not_counted_and_one_that_passes_is():
    run = {"name": "r", "cases": ["a", "b"]}
    failed = {"r": {"cases": {"a": {"passed": False, "reason": "x"}, "b": {"passed": True, "reason": "y"}}}}
    lines, failures = logic.case_lines([run], failed, misses={"a": "known"})
    assert failures == 0 and "listed miss: known" in lines[0]
    lines, failures = logic.case_lines([run], failed, misses={"b": "known"})
    assert failures == 2 and "take it off the list" in lines[1]


# host controls

def test_bring_up_edges_at_the_defaults_and_other_times():
    assert logic_cases.bring_up_edges() == {"path": 2083, "trims": 2725, "mute": 3206}
    assert logic_cases.bring_up_edges(1000, 40) == {"path": 1043, "trims": 1365, "mute": 1606}
    # DC_WAIT and the dwell each move every edge by their own share
    assert logic_cases.bring_up_edges(2001, 80)["path"] == 2084
    assert logic_cases.bring_up_edges(2000, 81)["mute"] == 3206 + 15


def test_first_search_step_is_half_the_range():
    assert logic_cases.first_step("path") == 32
    assert logic_cases.first_step("trim_o") == 16


def test_code_value_and_pin_value_are_sign_magnitude_for_the_offsets_only():
    assert logic_cases.code_value("path", 0x60) == -32
    assert logic_cases.code_value("trim_x", 0x28) == -8
    assert logic_cases.code_value("tap", 0x60) == 96
    assert logic_cases.pin_value("path", -36) == 0x64
    assert logic_cases.pin_value("thr", 10) == 10
    for name, value in (("path", -63), ("trim_e", 31), ("tau", 7)):
        assert logic_cases.code_value(name, logic_cases.pin_value(name, value)) == value


@pytest.mark.parametrize("name, current, target", [
    ("path", -32, -36), ("path", -61, -57), ("trim_o", -9, -12), ("trim_e", -30, -27),
    ("thr", 16, 10), ("tap", 3, 9), ("tau", 2, 5), ("tau", 5, 2), ("peak", 1, 3), ("peak", 2, 0),
])
def test_override_target_moves_more_than_a_code_inside_the_range(name, current, target):
    assert logic_cases.override_target(name, current) == target


def test_override_target_refuses_a_value_outside_the_range():
    for name, value in (("path", 64), ("trim_e", -32), ("thr", 64), ("peak", -1)):
        with pytest.raises(ValueError):
            logic_cases.override_target(name, value)


def test_code_walk_accepts_unit_steps_from_the_start():
    assert logic_cases.code_walk([10, 10, 11, 12, 11], 10) == (None, 2)
    assert logic_cases.code_walk([-4, -4], -4) == (None, None)
    assert logic_cases.code_walk([9, 8], 10) == (None, 0)


def test_code_walk_catches_a_jump_or_a_wrong_start():
    problem, first = logic_cases.code_walk([10, 12], 10)
    assert "from 10 to 12" in problem and first is None
    problem, _ = logic_cases.code_walk([16, 16], 10)
    assert "from 10 to 16 at edge 1" in problem
    with pytest.raises(ValueError):
        logic_cases.code_walk([], 10)


def test_reset_pins_match_the_model_and_every_code_has_its_causes():
    assert logic_cases.RESET_PINS == model.START_CODES
    assert set(logic_cases.OWN_CAUSES) == set(logic_cases.CODE_NAMES)


def test_host_control_runs_follow_ringing_h3():
    names = [run.name for run in logic_cases.bench_runs()]
    start = names.index("ringing_h3") + 1
    assert names[start:start + 9] == ["restart", "hold", "freeze_calibration", "freeze_thr",
                                      "freeze_tap_peak", "freeze_tau", "override", "override_peak_tau",
                                      "reset_mid_adapt"]
    cases = {name for run in logic_cases.bench_runs() for name in run.cases}
    for code in logic_cases.CODE_NAMES:
        assert f"freeze_{code}" in cases and f"override_{code}" in cases
    assert set(logic_cases.LISTED_MISSES) <= cases
