"""The lane bench's own helpers: edge times, code words, stand-in swaps and raw files."""

import importlib.util
import struct
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)

from ebetail.ngspice import SimulationError, read_raw  # noqa: E402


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
