"""Figures and failures of the crossings table."""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

LOG = """Circuit: * TIA block bench
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
xdcr.error                            0.342738
zt_mid              =  8.229094e+02
zt_peak             =  9.006664e+02 at=  5.690623e+09
bw_ghz = 16.8368
i_couple_ma = 3.85626E-07
Total DRAM available = 31.3 bytes.
"""


def result(figures, exit_code=0, failed=(), error=""):
    return {"command": "signoff sim", "commit": "abc1234", "exit": exit_code, "cpu_s": 1.0,
            "figures": figures, "failed": list(failed), "error": error}


# reading a run log

def test_known_figures_are_read():
    found, failed = crossings.read_figures(LOG)
    assert found == {"zt_mid": [822.9094], "zt_peak": [900.6664], "bw_ghz": [16.8368], "i_couple_ma": [3.85626e-07]}
    assert failed == []


def test_failed_measure_is_named_and_absent():
    found, failed = crossings.read_figures("bw_hz = failed\nmeas ac zt_mid find failed!\nzt_ohm = 700\n")
    assert found == {"zt_ohm": [700.0]}
    assert failed == ["bw_hz", "zt_mid"]


def test_garbled_value_is_a_failure():
    found, failed = crossings.read_figures("zt_ohm = nan\nbw_ghz = 1.2.3\n")
    assert found == {}
    assert failed == ["bw_ghz", "zt_ohm"]


def test_empty_log_fails():
    with pytest.raises(crossings.CrossingsFailed):
        crossings.read_figures("  \n")


# judging the cases of one bench

def test_figure_missing_in_one_case_is_a_problem():
    results = {"typical": result({"zt_ohm": [800.0], "bw_ghz": [12.0]}), "slow": result({"zt_ohm": [750.0]})}
    rows, problems = crossings.judge("tia", results, ["typical", "slow"])
    assert [name for name, _ in rows] == ["zt_ohm", "bw_ghz"]
    assert problems == ["tia slow: bw_ghz missing"]


def test_missing_run_failed_run_and_failed_measure_are_problems():
    results = {"typical": result({"zt_ohm": [800.0]}, exit_code=1), "fast": result({"zt_ohm": [600.0]}, failed=["bw_hz"])}
    _, problems = crossings.judge("tia", results, ["typical", "slow", "fast"])
    assert "tia slow: not run" in problems
    assert "tia typical: signoff sim exited with 1 (no reason printed)" in problems
    assert "tia fast: failed measures bw_hz" in problems


def test_run_without_figures_is_one_problem():
    results = {"typical": result({"zt_ohm": [800.0], "bw_ghz": [12.0]}), "slow": result({}, exit_code=1)}
    _, problems = crossings.judge("tia", results, ["typical", "slow"])
    assert problems == ["tia slow: signoff sim exited with 1 (no reason printed)", "tia slow: no figure printed"]


def test_run_without_figures_is_a_problem():
    _, problems = crossings.judge("tia", {"typical": result({}, error="no run folder with a run.log or command.log")}, ["typical"])
    assert problems == ["tia typical: no run folder with a run.log or command.log", "tia typical: no figure printed"]


def test_clean_runs_have_no_problem():
    results = {case: result({"zt_ohm": [800.0]}) for case in ("typical", "slow")}
    rows, problems = crossings.judge("tia", results, ["typical", "slow"])
    assert problems == []
    assert rows == [("zt_ohm", [[800.0], [800.0]])]


# aims

def test_aim_marks_only_the_side_missed():
    assert crossings.outside(606.0, (700, None))
    assert not crossings.outside(822.0, (700, None))
    assert crossings.outside(0.6, (None, 0.5))
    assert not crossings.outside(0.4, (None, 0.5))
    assert crossings.outside(150.0, (200, 700)) and crossings.outside(750.0, (200, 700))
    assert crossings.cell([606.0], (700, None)) == "606 (!)"
    assert crossings.cell([822.9], (700, None)) == "822.9"
    assert crossings.cell([], (700, None)) == "missing"
    assert crossings.cell([0.2, -0.1, 0.3, 0.1]) == "4 values, -0.1 to 0.3"
    assert crossings.cell([5.0, 5.0, 6.0]) == "5 / 6"


# commands

def test_tap_crossing_keeps_its_locked_corner_name():
    assert crossings.command("tap", "fast_hot_low")[-6:] == ["--corner", "fast", "--at", "temp=100", "--at", "vdd=0.665"]
    assert crossings.command("tia", "fast_hot_low")[2:] == [crossings.SWEEP, "tia", "--corner", "fast_hot_low"]
    assert crossings.command("tia", "slow")[2:] == [crossings.CONFIG, "tia", "--corner", "slow"]


# the table from runs on disk

def test_summary_fails_on_a_missing_run_folder(tmp_path):
    folder = tmp_path / "runs" / "tia" / "slow_cold"
    (folder / "run").mkdir(parents=True)
    (folder / "meta.json").write_text(json.dumps({"command": "x", "commit": "abc1234", "exit": 0, "cpu_s": 2.0}))
    (folder / "run" / "run.log").write_text("zt_ohm = 812.5\nbw_ghz = 14\n")
    problems = crossings.summary(["tia"], ["slow_cold", "fast_hot_low"], tmp_path)
    assert problems == ["tia fast_hot_low: not run"]
    text = (tmp_path / "summary.md").read_text()
    assert "| zt_ohm | >= 700 | 812.5 | missing |" in text
    assert "## Aims missed\n\nNone." in text


def test_missed_aims_are_listed_by_case(tmp_path):
    for case, value in (("typical", 711.8), ("fast", 606.2)):
        folder = tmp_path / "runs" / "tia" / case
        (folder / "run").mkdir(parents=True)
        (folder / "meta.json").write_text(json.dumps({"command": "x", "commit": "abc1234", "exit": 0, "cpu_s": 17.0}))
        (folder / "run" / "run.log").write_text(f"zt_ohm = {value}\n")
    assert crossings.summary(["tia"], ["typical", "fast"], tmp_path) == []
    assert "- tia zt_ohm (aim >= 700): fast 606.2\n" in (tmp_path / "summary.md").read_text()


def test_command_bench_log_is_read(tmp_path):
    folder = tmp_path / "runs" / "tap" / "typical"
    (folder / "run").mkdir(parents=True)
    (folder / "meta.json").write_text(json.dumps({"command": "x", "commit": "abc1234", "exit": 0, "cpu_s": 160.0}))
    (folder / "run" / "command.log").write_text("path code 100, slicer common 0.46 V\nrange_pct = 14.1225\nstep_pct = 0.249834\n")
    assert crossings.summary(["tap"], ["typical"], tmp_path) == []
    assert "| range_pct | >= 12 | 14.12 |" in (tmp_path / "summary.md").read_text()


def test_missed_row_is_given_as_the_reason(tmp_path):
    folder = tmp_path / "runs" / "tap" / "slow_cold"
    (folder / "run").mkdir(parents=True)
    (folder / "meta.json").write_text(json.dumps({"command": "x", "commit": "abc1234", "exit": 1, "cpu_s": 180.0}))
    (folder / "signoff.log").write_text("tap slow temp=-10.0: range_pct=9.1755\n"
                                        "row tap_range, missed on the schematic: 9.17553 % (at least 12) at slow temp=-10.0\n"
                                        "row tap_zero, met on the schematic: 1.9e-05 % (at most 0.25) at slow temp=-10.0\n")
    (folder / "run" / "command.log").write_text("range_pct = 9.17553\n")
    problems = crossings.summary(["tap"], ["slow_cold"], tmp_path)
    assert problems == ["tap slow_cold: signoff sim exited with 1 (row tap_range, missed on the schematic: "
                        "9.17553 % (at least 12) at slow temp=-10.0)"]
    assert "| range_pct | >= 12 | 9.176 (!) |" in (tmp_path / "summary.md").read_text()
