"""Helpers of the block-simulation bench: fits, code orders and deck pieces."""

import os
import stat
from pathlib import Path

import numpy as np
import pytest

from ebetail import blocks
from ebetail.ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent

UI = blocks.UI
CELLS = ["tia", "dc_restore", "couple", "ctle", "path_dac", "gain", "summer", "iir_tap", "slicer",
         "clock_buffer", "divider", "demux", "bias"]
HEADER = "* typical\n.param vdd=0.7\n.param rscale=1\n.param cscale=1\n"


@pytest.fixture
def corner(tmp_path):
    netlist = "\n".join((ROOT / f"analog/{cell}.sp").read_text() for cell in CELLS)
    return blocks.Corner(HEADER, netlist, tmp_path, 0.7)


def test_fit_decay_finds_a_known_time_constant():
    time = np.linspace(0, 2e-9, 50)
    assert blocks.fit_decay(time, 3e-3 * np.exp(-time / 440e-12)) == pytest.approx(440e-12, rel=1e-6)
    assert blocks.fit_decay(time, 3e-3 * np.exp(-time / 220e-12)) == pytest.approx(220e-12, rel=1e-6)


def test_fit_decay_refuses_growth_and_empty_input():
    time = np.linspace(0, 1e-9, 20)
    with pytest.raises(SimulationError):
        blocks.fit_decay(time, np.exp(time / 1e-9))
    with pytest.raises(SimulationError):
        blocks.fit_decay(time, -np.ones_like(time))


def test_tail_tau_skips_the_first_cursors_and_keeps_the_sign_out():
    k = np.arange(39)
    cursor = -2e-3 * np.exp(-k * UI / 400e-12)
    cursor[:3] = [0.0, -5e-3, -9e-3]
    assert blocks.tail_tau(cursor) == pytest.approx(400e-12, rel=1e-6)


def test_settling_gives_step_time_constant_and_final_value():
    time = np.linspace(0, 6e-6, 3001)
    diff = 0.002 + 0.07 * np.exp(-time / 0.5e-6)
    step, tau, final = blocks.settling(time, diff)
    assert step == pytest.approx(0.07, rel=1e-3)
    assert tau == pytest.approx(0.5e-6, rel=1e-3)
    assert final == pytest.approx(0.002, abs=1e-5)
    step, tau, final = blocks.settling(time, 0.002 - 0.07 * np.exp(-time / 0.25e-6))
    assert step == pytest.approx(-0.07, rel=1e-3)
    assert tau == pytest.approx(0.25e-6, rel=1e-3)


def test_settling_refuses_a_flat_or_unsettled_waveform():
    time = np.linspace(0, 6e-6, 301)
    with pytest.raises(SimulationError):
        blocks.settling(time, np.full_like(time, 0.01))
    with pytest.raises(SimulationError):
        blocks.settling(time, 0.07 * np.exp(-time / 20e-6) + 0.07 * (time > 5.5e-6))


def test_low_corner_of_a_first_order_high_pass():
    frequency = np.logspace(3, 9, 241)
    for corner_hz in (160e3, 40e3):
        response = np.abs(1j * frequency / corner_hz / (1 + 1j * frequency / corner_hz))
        assert blocks.low_corner(frequency, response, 1e8) == pytest.approx(corner_hz, rel=0.01)
    with pytest.raises(SimulationError):
        blocks.low_corner(frequency, np.ones_like(frequency), 1e8)


def test_crossings_by_direction():
    time = np.arange(6.0)
    volts = np.array([0.0, 1.0, 0.0, 0.5, 2.0, 0.0])
    assert blocks.crossings(time, volts, 0.7) == pytest.approx([0.7, 3.0 + 0.2 / 1.5])
    assert blocks.crossings(time, volts, 0.7, rising=False) == pytest.approx([1.3, 4.0 + 1.3 / 2])


def test_sign_magnitude_both_ways():
    assert blocks.sign_magnitude(-5, 7) == 69
    assert blocks.sign_magnitude(5, 7) == 5
    assert [blocks.signed(code, 6) for code in (0, 5, 32, 37, 63)] == [0, 5, 0, -5, -31]


def test_nulling_code_picks_the_smallest_magnitude():
    assert blocks.nulling_code([5.0, -0.4, 0.3, 2.0]) == 2
    assert blocks.nulling_code([0.3, -0.2]) == 1


def test_block_deck_keys_the_draw_by_lane_name(corner):
    netlist, instances = corner.blocks(["xsum", "xsle"], rename={"xsle": {"de": "q_e", "sp": "inp_e"}})
    lines = instances.splitlines()
    assert lines[0].split()[-1] == "summer__xlane_xsum"
    slicer = lines[1].split()
    assert slicer[:6] == ["xsle", "inp_e", "sn", "cke", "q_e", "deb"]
    assert "vss" not in slicer and "0" in slicer
    from ebetail import mismatch
    value = mismatch.draw("xlane.xsle.ninp")
    assert f"delvtrand={value:.6e}" in netlist


def test_codes_drive_each_bit_at_rail_level(corner):
    lines = corner.codes({"path": 64 + 5, "tau": 3})
    assert "vc_path0 c_path0 0 0.7" in lines and "vc_path1 c_path1 0 0" in lines
    assert "vc_path6 c_path6 0 0.7" in lines and "vc_tau1 c_tau1 0 0.7" in lines
    swept = corner.codes({}, swept=("path",))
    assert not any(line.startswith("vc_path") for line in swept)
    assert "rc_path3 c_path3 path3 1k" in swept


def test_summary_reads_the_main_cursor_at_the_sampling_instant():
    params = synthetic_params()
    rows = dict(blocks.summary(params))
    assert rows["h0_mv"] == pytest.approx(120.0)
    assert rows["h1_pct_peak1"] == pytest.approx(100 * 6 / 120)
    assert rows["h1_pct_peak0"] == pytest.approx(100 * 12 / 100)
    assert rows["path_step_mv"] == pytest.approx(1.5)
    assert rows["trim_even_reach_mv"] == pytest.approx(-100.0)


def synthetic_params():
    step = blocks.OVERSAMPLE
    sample = 3 * step
    waves = []
    for main, post in ((0.100, 0.012), (0.120, 0.006), (0.125, 0.0), (0.128, -0.004)):
        wave = [0.0] * (48 * step)
        wave[sample], wave[sample + step] = main, post
        waves.append(wave)
    trim = [-50.0 + 0 * c for c in range(64)]
    trim[31], trim[63] = -50.0, 50.0
    return {"ui_s": UI, "oversample": step, "sample_s": 3 * UI, "pulse": {"waves": waves},
            "noise_v": [1e-3] * 4, "noise_ua": [1.0] * 4,
            "tap": {"bits_even_v": [-0.1e-3 * 2 ** b for b in range(7)], "tau_s": [400e-12] * 8},
            "dac": {"path_mv": [10.0 + 1.5 * c for c in range(128)], "trim_even_mv": trim, "trim_odd_mv": trim,
                    "trim_error_mv": trim, "thr_mv": [2.4 * c for c in range(64)]},
            "extra": {"path_code": 3}, "dc_restore": {"tau_s": 0.4e-6, "start_mv": 70.0},
            "coupling": {"corner_hz": 160e3, "release_mv": 0.5}, "chain_gain": 2.4, "clock_to_q_s": 25e-12}


def fake_ngspice(folder, script):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return {"PATH": f"{folder}:{os.environ['PATH']}"}


def test_a_run_that_writes_no_raw_file_fails(corner, tmp_path, monkeypatch):
    for name, value in fake_ngspice(tmp_path, "echo done\n").items():
        monkeypatch.setenv(name, value)
    with pytest.raises(SimulationError, match="no raw file"):
        corner.run_once("empty", "* empty\n.end\n", None, None)


def test_a_run_that_prints_an_error_fails_even_with_exit_zero(corner, tmp_path, monkeypatch):
    for name, value in fake_ngspice(tmp_path, "echo 'Error: unknown subckt: x1'\n").items():
        monkeypatch.setenv(name, value)
    with pytest.raises(SimulationError, match="printed .Error"):
        corner.run_once("bad", "* bad\n.end\n", None, None)


def test_a_deck_starts_with_its_own_options_and_falls_back_to_the_next(corner, tmp_path, monkeypatch):
    # a stand-in ngspice whose operating point fails unless the deck holds the noopiter option
    script = ('grep -q "^.option noopiter$" "$4" || { echo "Error: operating point could not be simulated"; exit 0; }\n'
              'cp prepared.raw "$3"\necho done\n')
    header = ("Title: fake\nDate: now\nPlotname: Operating Point\nFlags: real\nNo. Variables: 1\n"
              "No. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\nBinary:\n")
    (tmp_path / "prepared.raw").write_bytes(header.encode() + np.array([0.25], dtype="<f8").tobytes())
    for name, value in fake_ngspice(tmp_path, script.replace("prepared.raw", str(tmp_path / "prepared.raw"))).items():
        monkeypatch.setenv(name, value)
    plots = corner.run("op", "* op\n.op\n.end\n", options=[".option gminsteps=0", ".option noopiter"])
    assert plots[-1]["v(a)"][0] == 0.25
    assert (tmp_path / "op.attempts").read_text().splitlines() == [
        ".option gminsteps=0: ngspice printed 'Error' on %s; see %s" % (tmp_path / "op.sp", tmp_path / "op.log"),
        ".option noopiter: converged"]
    assert ".option noopiter\n.end" in (tmp_path / "op.sp").read_text()
    with pytest.raises(SimulationError, match="no start option"):
        corner.run("again", "* op\n.op\n.end\n", options=[".option gminsteps=0"])


def test_missing_environment_stops_the_bench(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="not set"):
        blocks.Corner.from_environment()


def test_shared_decks_run_each_key_once_for_every_caller():
    import threading

    shared = blocks.SharedDecks()
    calls = []
    gate = threading.Event()

    def deck(value):
        calls.append(value)
        gate.wait(5)
        return value * 2

    results = []
    threads = [threading.Thread(target=lambda: results.append(shared.result(("slicers", "1.0"), deck, 21)))
               for _ in range(3)]
    for thread in threads:
        thread.start()
    gate.set()
    for thread in threads:
        thread.join()
    assert results == [42, 42, 42] and calls == [21]
    assert shared.result(("slicers", "2.0"), deck, 5) == 10 and calls == [21, 5]


def test_shared_decks_hand_a_failure_to_every_caller():
    shared = blocks.SharedDecks()

    def broken():
        raise SimulationError("deck failed")

    for _ in range(2):
        with pytest.raises(SimulationError, match="deck failed"):
            shared.result(("dcrestore", "1.0"), broken)


def test_corner_wire_loads_come_from_the_header_where_it_sets_them(tmp_path):
    plain = blocks.Corner("* typical\n.param vdd=0.7\n", "", tmp_path, 0.7, wire_all=2.0)
    assert plain.wire == {"wire_all": "2.0", "wire_summer": "1.0"}
    assert ".param wire_all=2" in plain.params
    fixed = blocks.Corner("* typical\n.param wire_all = 3\n", "", tmp_path, 0.7, wire_all=2.0)
    assert fixed.wire["wire_all"] == "3" and not any("wire_all" in line for line in fixed.params)


class StaircaseCorner:
    """Answers the path staircases with sp - sn equal to the signed code in mV, and keeps
    the codes that each staircase walked."""

    vdd = 0.7

    def __init__(self):
        self.walked = {}

    def supply(self):
        return []

    def mute(self, level):
        return []

    def codes(self, values, swept=()):
        return []

    def staircase(self, name, title, names, body, columns, saved, dwell, skew=None, step=None):
        points = []
        for step in range(len(columns["c_path0"])):
            code = sum(1 << bit for bit in range(7) if columns[f"c_path{bit}"][step] > 0.35)
            signed = -(code & 63) if code & 64 else code
            self.walked.setdefault(name, []).append(code)
            points.append({"v(sp)": [0.45 + signed * 0.5e-3], "v(sn)": [0.45 - signed * 0.5e-3],
                           "v(gain_outp)": [0.45], "v(gain_outn)": [0.45]})
        return points, points


def test_path_staircases_keep_one_sign_each_and_answer_in_the_callers_order():
    corner = StaircaseCorner()
    codes = [0, 63, 64, 127, 65, 5]
    diff, common = blocks.path_transfer(corner, codes)
    assert corner.walked == {"path": [0, 5, 63], "path_negative": [64, 65, 127]}
    assert list(diff * 1e3) == pytest.approx([0, 63, 0, -63, -1, 5])
    assert common["slicer_each"] == pytest.approx([0.45] * 6)


def test_path_staircase_of_one_sign_runs_one_deck():
    corner = StaircaseCorner()
    diff, _ = blocks.path_transfer(corner, [70])
    assert corner.walked == {"path_negative": [70]}
    assert list(diff * 1e3) == pytest.approx([-6])


def test_path_staircases_take_a_step_given_by_name(corner, monkeypatch):
    asked = {}

    def staircase(name, title, names, body, columns, saved, dwell, rename=None, extra=(), skew=None, step=None):
        asked[name] = step
        count = len(next(iter(columns.values())))
        points = [{"v(sp)": [0.3 + 1e-3 * index], "v(sn)": [0.3], "v(gain_outp)": [0.4], "v(gain_outn)": [0.4],
                   "v(ctle_outp)": [0.4], "v(ctle_outn)": [0.4]} for index in range(count)]
        return points, points

    monkeypatch.setattr(corner, "staircase", staircase)
    blocks.path_transfer(corner, [0, 1, 65], steps={"path_negative": 15e-12})
    assert asked == {"path": None, "path_negative": 15e-12}
    blocks.path_transfer(corner, [0, 1, 65])
    assert asked == {"path": None, "path_negative": None}
