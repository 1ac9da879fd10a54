"""Offset bench: h0 and the summer's gain over the seeds, and their pieces in ebetail.blocks."""

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches"), str(ROOT / "benches" / "logic")]

from ebetail import blocks  # noqa: E402
from ebetail.ngspice import SimulationError  # noqa: E402

spec = importlib.util.spec_from_file_location("offset_bench_front", ROOT / "benches" / "offset.py")
offset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offset)

STEP = blocks.OVERSAMPLE


def pulse(h0, h1, peak_at=40, length=5):
    """A pulse sampled STEP points a UI with its peak H0 at PEAK_AT and H1 one UI later."""
    wave = np.zeros(length * STEP)
    wave[peak_at - 3:peak_at + 4] = np.linspace(0.5, 0.9, 7) * h0
    wave[peak_at] = h0
    wave[peak_at + STEP] = h1
    return wave


# main cursors

def test_main_cursors_read_the_peak_and_one_ui_later():
    assert blocks.main_cursors(pulse(0.120, 0.018)) == pytest.approx((0.120, 0.018))
    assert blocks.main_cursors(pulse(0.120, -0.006)) == pytest.approx((0.120, -0.006))


def test_main_cursors_refuse_a_pulse_that_cannot_give_them():
    with pytest.raises(SimulationError):
        blocks.main_cursors([])
    with pytest.raises(SimulationError):
        blocks.main_cursors(-pulse(0.1, 0.01))
    garbled = pulse(0.1, 0.01)
    garbled[5] = math.nan
    with pytest.raises(SimulationError):
        blocks.main_cursors(garbled)
    late = np.zeros(5 * STEP)
    late[-10] = 0.1
    with pytest.raises(SimulationError):
        blocks.main_cursors(late)


# peaking code

@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_least_h1_takes_the_smallest_ratio_in_either_order(order):
    cursors = {0: (0.140, 0.028), 1: (0.130, 0.009), 2: (0.110, -0.004), 3: (0.100, -0.012)}
    assert blocks.least_h1({code: cursors[code] for code in order}) == 2


def test_least_h1_weighs_h1_against_its_own_h0():
    # h1 of code 1 is the smaller number, but code 0 has the smaller ratio
    assert blocks.least_h1({0: (0.200, 0.006), 1: (0.050, 0.004)}) == 0
    assert blocks.least_h1({1: (0.050, 0.004), 0: (0.200, 0.006)}) == 0


def test_least_h1_takes_the_lower_code_on_a_tie():
    assert blocks.least_h1({2: (0.1, -0.01), 1: (0.1, 0.01)}) == 1


def test_least_h1_refuses_an_empty_or_garbled_set():
    with pytest.raises(SimulationError):
        blocks.least_h1({})
    with pytest.raises(SimulationError):
        blocks.least_h1({0: (0.0, 0.01), 1: (0.1, 0.01)})
    with pytest.raises(SimulationError):
        blocks.least_h1({0: (0.1, math.nan)})


# summer gain

def ac_point(gain, drive=2e-4 + 1e-5j, common=0.3):
    output = gain * drive
    return {"v(gain_outp)": np.array([common + drive / 2]), "v(gain_outn)": np.array([common - drive / 2]),
            "v(sp)": np.array([0.5 + output / 2]), "v(sn)": np.array([0.5 - output / 2])}


@pytest.mark.parametrize("gain", [0.95, 1.9, -0.95])
def test_gain_ratio_gives_output_over_drive_with_its_sign(gain):
    assert blocks.gain_ratio(ac_point(gain)) == pytest.approx(gain)


def test_gain_ratio_refuses_a_missing_vector_or_no_drive():
    point = ac_point(1.0)
    del point["v(sn)"]
    with pytest.raises(SimulationError):
        blocks.gain_ratio(point)
    with pytest.raises(SimulationError):
        blocks.gain_ratio(ac_point(1.0, drive=0j))
    with pytest.raises(SimulationError):
        blocks.gain_ratio({**ac_point(1.0), "v(sp)": np.array([])})


# the part with no draw

def test_without_draw_zeroes_every_draw_and_keeps_the_corner():
    netlist = "\n".join((ROOT / "analog" / f"{cell}.sp").read_text() for cell in ("bias", "summer"))
    corner = blocks.Corner(".param vdd=0.7\n", netlist, ROOT / "build", 0.7, seed=112)
    drawn, _ = corner.blocks(["xbias", "xsum"])
    bare = blocks.without_draw(corner)
    undrawn, _ = bare.blocks(["xbias", "xsum"])
    values = [float(token.split("=")[1]) for token in drawn.split() if token.startswith("delvtrand=")]
    assert values and any(abs(value) > 1e-3 for value in values)
    assert undrawn.count("delvtrand=0") == len(values)
    assert "delvtrand=0." not in undrawn.replace("delvtrand=0\n", "").replace("delvtrand=0 ", "")
    assert (bare.seed, bare.vdd, bare.folder) == (corner.seed, corner.vdd, corner.folder)
    assert type(corner) is blocks.Corner


# spread over the seeds

@pytest.mark.parametrize("values", [(0.91, 1.02, 0.97), (1.02, 0.97, 0.91)])
def test_spread_gives_least_median_and_most_in_any_order(values):
    table = dict(zip((101, 102, 103), values))
    assert offset.spread(table, (101, 102, 103)) == pytest.approx((0.91, 0.97, 1.02))


def test_spread_refuses_a_missing_seed_or_a_bad_value():
    with pytest.raises(offset.OffsetError):
        offset.spread({101: 1.0, 103: 1.0}, (101, 102, 103))
    with pytest.raises(offset.OffsetError):
        offset.spread({101: 1.0, 102: math.nan}, (101, 102))
    with pytest.raises(offset.OffsetError):
        offset.spread({101: 1.0, 102: None}, (101, 102))
    with pytest.raises(offset.OffsetError):
        offset.spread({}, ())
