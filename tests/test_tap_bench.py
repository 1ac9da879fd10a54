"""Figure arithmetic and choices of the tap bench."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("tap_bench", ROOT / "benches" / "tap.py")
tap = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tap)

UI = tap.UI
LSB = -0.2e-3
H0 = 0.1


def linear_steps():
    return LSB * np.arange(tap.TAP_CODES)


# range, zero and step

def test_code_figures_of_a_linear_tap():
    found = tap.code_figures(linear_steps(), H0)
    assert found["range_pct"] == pytest.approx(100 * 127 * 0.2e-3 / H0)
    assert found["zero_pct"] == pytest.approx(0.0)
    assert found["step_pct"] == pytest.approx(0.2)


def test_code_figures_find_the_worst_step_in_either_order():
    steps = linear_steps()
    steps[64:] += 2 * LSB
    steps[32:] += LSB
    found = tap.code_figures(steps, H0)
    assert found["step_pct"] == pytest.approx(0.6) and found["worst_code"] == 63
    steps = linear_steps()
    steps[32:] += 2 * LSB
    steps[64:] += LSB
    found = tap.code_figures(steps, H0)
    assert found["step_pct"] == pytest.approx(0.6) and found["worst_code"] == 31


def test_code_figures_take_a_step_back_by_its_magnitude():
    steps = linear_steps()
    steps[64:] -= 3 * LSB
    assert tap.code_figures(steps, H0)["step_pct"] == pytest.approx(0.4)


def test_code_figures_keep_the_sign_of_the_tap_and_the_zero_magnitude():
    steps = linear_steps() + 0.1e-3
    found = tap.code_figures(steps, H0)
    assert found["zero_pct"] == pytest.approx(0.1)
    assert found["range_pct"] == pytest.approx(100 * (127 * 0.2e-3 - 0.1e-3) / H0)
    assert tap.code_figures(-linear_steps(), H0)["range_pct"] == pytest.approx(-25.4)
    assert tap.code_figures(-linear_steps() - 0.1e-3, H0)["zero_pct"] == pytest.approx(0.1)


@pytest.mark.parametrize("steps", [linear_steps()[:127], np.append(linear_steps()[:127], np.nan), np.zeros((2, 64))])
def test_code_figures_of_a_short_or_nan_table_fail(steps):
    with pytest.raises(tap.BenchFailed):
        tap.code_figures(steps, H0)


@pytest.mark.parametrize("h0", [0.0, -0.1, float("nan")])
def test_code_figures_without_a_positive_h0_fail(h0):
    with pytest.raises(tap.BenchFailed):
        tap.code_figures(linear_steps(), h0)


# choices

def test_h2_figures_scale_each_half_by_the_even_pulse():
    tables = {"even": linear_steps(), "odd": 1.1 * linear_steps()}
    h2 = 0.15 * tables["even"][-1]
    found = tap.h2_figures(tables, h2, H0)
    assert found["scale"] == pytest.approx(0.15)
    assert found["range_pct"] == pytest.approx(0.15 * 100 * 127 * 0.2e-3 / H0)
    assert found["step_pct"] == pytest.approx(0.15 * 1.1 * 100 * 0.2e-3 / H0)
    assert found["worst_half"] == "odd"


def test_h2_figures_take_the_lesser_range_in_either_order():
    for weak in ("even", "odd"):
        tables = {"even": linear_steps(), "odd": linear_steps()}
        tables[weak] = 0.9 * linear_steps()
        found = tap.h2_figures(tables, 0.15 * tables["even"][-1], H0)
        assert found["range_pct"] == pytest.approx(0.9 * 0.15 * 100 * 127 * 0.2e-3 / H0)


def test_h2_figures_take_the_worse_zero():
    tables = {"even": linear_steps(), "odd": linear_steps() + 0.1e-3}
    found = tap.h2_figures(tables, 0.15 * tables["even"][-1], H0)
    assert found["zero_pct"] == pytest.approx(0.15 * 100 * 0.1e-3 / H0)


def test_h2_figures_take_the_larger_ratio_for_step_and_zero_in_either_order():
    tables = {"even": linear_steps(), "odd": 1.1 * linear_steps() + 0.1e-3}
    full = 0.12 * tables["even"][-1]
    found = tap.h2_figures(tables, full, H0, (16, 0.16 * tables["even"][16]))
    assert found["scale"] == pytest.approx(0.12) and found["step_scale"] == pytest.approx(0.16)
    assert found["range_pct"] == pytest.approx(0.12 * 100 * 127 * 0.2e-3 / H0)
    assert found["step_pct"] == pytest.approx(0.16 * 1.1 * 100 * 0.2e-3 / H0)
    assert found["zero_pct"] == pytest.approx(0.16 * 100 * 0.1e-3 / H0)
    found = tap.h2_figures(tables, 0.16 * tables["even"][-1], H0, (16, 0.12 * tables["even"][16]))
    assert found["step_scale"] == pytest.approx(0.16)
    assert found["step_pct"] == pytest.approx(0.16 * 1.1 * 100 * 0.2e-3 / H0)


@pytest.mark.parametrize("small", [(16, 0.0), (16, 1e-4), (16, float("nan")), (0, -1e-4)])
def test_h2_figures_of_a_garbled_small_code_pulse_fail(small):
    tables = {"even": linear_steps(), "odd": linear_steps()}
    with pytest.raises(tap.BenchFailed):
        tap.h2_figures(tables, 0.15 * tables["even"][-1], H0, small)


@pytest.mark.parametrize("h2, full", [(0.0, -25e-3), (1e-3, -25e-3), (float("nan"), -25e-3), (-3e-3, 0.0), (-3e-3, 25e-3)])
def test_h2_figures_of_a_wrong_signed_or_garbled_pulse_fail(h2, full):
    tables = {"even": linear_steps(), "odd": linear_steps()}
    tables["even"][-1] = full
    with pytest.raises(tap.BenchFailed):
        tap.h2_figures(tables, h2, H0)


def test_sample_reads_inside_the_run():
    time = np.array([0.0, 100e-12, 200e-12])
    response = np.array([0.0, -2e-3, -4e-3])
    assert tap.sample(time, response, 150e-12, "pulse") == pytest.approx(-3e-3)
    assert tap.sample(time, response, 200e-12, "pulse") == pytest.approx(-4e-3)


@pytest.mark.parametrize("time, instant", [([0.0, 100e-12], 150e-12), ([], 0.0), ([50e-12, 100e-12], 10e-12)])
def test_sample_outside_or_of_an_empty_run_fails(time, instant):
    with pytest.raises(tap.BenchFailed):
        tap.sample(time, np.zeros(len(time)), instant, "pulse")


def test_least_h1_code_compares_magnitudes_in_either_order():
    assert tap.least_h1_code([0.1, 0.1, 0.1], [0.02, -0.01, 0.015]) == 1
    assert tap.least_h1_code([0.1, 0.1, 0.1], [-0.01, 0.02, 0.015]) == 0
    assert tap.least_h1_code([0.05, 0.2], [0.002, 0.006]) == 1
    assert tap.least_h1_code([0.2, 0.05], [0.006, 0.002]) == 0


def test_least_h1_code_takes_the_lower_code_on_a_tie():
    assert tap.least_h1_code([0.1, 0.1], [0.01, -0.01]) == 0


@pytest.mark.parametrize("main, first", [([], []), ([0.1], [0.01, 0.02]), ([0.1, 0.0], [0.01, 0.0]),
                                         ([0.1, float("nan")], [0.01, 0.01])])
def test_least_h1_code_of_missing_or_garbled_cursors_fails(main, first):
    with pytest.raises(tap.BenchFailed):
        tap.least_h1_code(main, first)


# carries

def test_worst_carry_in_either_order():
    table = {101: {"even": {63: -0.1e-3}, "odd": {63: -0.3e-3}}, 102: {"even": {63: 0.2e-3}, "odd": {63: -0.1e-3}}}
    assert tap.worst_carry(table, H0) == (pytest.approx(0.3), 101, "odd", 63)
    table = {101: {"even": {63: -0.3e-3}, "odd": {63: -0.1e-3}}, 102: {"even": {63: 0.1e-3}, "odd": {63: 0.35e-3}}}
    assert tap.worst_carry(table, H0) == (pytest.approx(0.35), 102, "odd", 63)


@pytest.mark.parametrize("table", [{}, {101: {"even": {63: float("nan")}, "odd": {63: 0.0}}}])
def test_worst_carry_of_no_seed_or_a_nan_step_fails(table):
    with pytest.raises(tap.BenchFailed):
        tap.worst_carry(table, H0)


def test_worst_carry_of_a_missing_half_fails():
    with pytest.raises(tap.BenchFailed):
        tap.worst_carry({101: {"even": {63: 0.0}}}, H0)


def test_carry_lsb_of_a_binary_dac():
    lsb = -0.25e-3
    assert tap.carry_lsb(63 * lsb, 64 * lsb, 63) == pytest.approx(1.0)
    assert tap.carry_lsb(63 * lsb, 65 * lsb, 63) == pytest.approx(2 * 127 / 128)
    assert tap.carry_lsb(63 * lsb, 62 * lsb, 63) == pytest.approx(-127 / 125)
    assert tap.carry_lsb(-63 * lsb, -64 * lsb, 63) == pytest.approx(1.0)
    assert tap.carry_lsb(31 * lsb, 32 * lsb, 31) == pytest.approx(1.0)


@pytest.mark.parametrize("low, high", [(0.0, 0.0), (float("nan"), -1e-3), (-1e-3, 1e-3)])
def test_carry_lsb_of_no_current_fails(low, high):
    with pytest.raises(tap.BenchFailed):
        tap.carry_lsb(low, high, 63)


def test_least_carry_in_either_order():
    lsb = -0.25e-3
    table = {101: {"even": {63: (63 * lsb, 64 * lsb)}, "odd": {63: (63 * lsb, 62.5 * lsb)}},
             102: {"even": {63: (63 * lsb, 63.2 * lsb)}, "odd": {63: (63 * lsb, 62 * lsb)}}}
    found = tap.least_carry(table)
    assert found[0] == pytest.approx(-127 / 125) and found[1:] == (102, "odd", 63)
    table = {101: dict(table[102]), 102: dict(table[101])}
    found = tap.least_carry(table)
    assert found[0] == pytest.approx(-127 / 125) and found[1:] == (101, "odd", 63)


@pytest.mark.parametrize("table", [{}, {101: {"even": {63: (-1e-3, -1e-3)}}}])
def test_least_carry_of_no_seed_or_a_missing_half_fails(table):
    with pytest.raises(tap.BenchFailed):
        tap.least_carry(table)


def test_least_step_in_either_half():
    tables = {"even": linear_steps(), "odd": linear_steps()}
    tables["odd"][100:] -= 1.5 * LSB
    tables["even"][40:] -= 0.5 * LSB
    assert tap.least_step(tables) == (pytest.approx(-0.5 * 127 / 125.5), "odd", 99)
    tables = {"even": tables["odd"], "odd": tables["even"]}
    assert tap.least_step(tables) == (pytest.approx(-0.5 * 127 / 125.5), "even", 99)
    assert tap.least_step({"even": linear_steps(), "odd": linear_steps()})[0] == pytest.approx(1.0)


@pytest.mark.parametrize("bad", [np.zeros(128), np.full(128, np.nan), np.arange(127) * LSB])
def test_least_step_of_a_garbled_table_fails(bad):
    with pytest.raises(tap.BenchFailed):
        tap.least_step({"even": linear_steps(), "odd": bad})


# h0 over the parts

def test_largest_h0_in_either_order():
    assert tap.largest_h0({"nodraw": 0.139, "s101": 0.120, "s102": 0.141}) == ("s102", 0.141)
    assert tap.largest_h0({"nodraw": 0.141, "s101": 0.139}) == ("nodraw", 0.141)


@pytest.mark.parametrize("parts", [{}, {"nodraw": 0.1, "s101": float("nan")}, {"nodraw": -0.1}])
def test_largest_h0_of_no_part_or_a_bad_h0_fails(parts):
    with pytest.raises(tap.BenchFailed):
        tap.largest_h0(parts)


# peaking code walk

def walk(ratios, start):
    asked = []

    def h1_of(code):
        asked.append(code)
        return ratios[code]

    return tap.peak_walk(h1_of, start, len(ratios))[0], asked


@pytest.mark.parametrize("ratios, best", [([0.08, 0.027, -0.014, -0.064], 2), ([0.12, 0.093, 0.071, 0.041], 3),
                                          ([0.01, -0.03, -0.06, -0.09], 0), ([0.08, 0.05, -0.02, -0.06], 2),
                                          ([0.08, 0.02, -0.05, -0.06], 1)])
def test_peak_walk_finds_the_least_abs_h1_from_any_start(ratios, best):
    for start in range(len(ratios)):
        found, asked = walk(ratios, start)
        assert found == best == tap.least_h1_code([1.0] * len(ratios), ratios)
        assert len(set(asked)) == len(asked)


def test_peak_walk_runs_only_the_codes_it_needs():
    assert walk([0.08, 0.027, -0.014, -0.064], 2)[1] == [2, 1]
    assert walk([0.12, 0.093, 0.071, 0.041], 2)[1] == [2, 3]


def test_peak_walk_gives_none_where_h1_rises_with_peaking():
    found, asked = walk([0.30, 0.20, 0.418, 0.422], 2)
    assert found is None and asked == [2, 3]
    found, asked = walk([0.30, 0.20, 0.418, 0.422], 0)
    assert found is None and asked == [0, 1, 2]


def test_peak_walk_from_outside_the_codes_fails():
    with pytest.raises(tap.BenchFailed):
        walk([0.1, 0.0], 2)


def test_h1_monotonic():
    assert tap.h1_monotonic([0.08, 0.027, -0.014, -0.064])
    assert not tap.h1_monotonic([0.08, 0.09, -0.014, -0.064])


# path code search

def transfer(offset, slope=11.6e-3, limit=0.25):
    """Saturating slicer-input level of every path code under mute."""
    def level(code):
        magnitude = code & 63
        value = offset + slope * (-magnitude if code & 64 else magnitude)
        return float(limit * np.tanh(value / limit))
    return level


def search(level):
    levels = {code: level(code) for code in tap.coarse_codes(0)}
    if tap.nulling_choice(levels) == 0:
        levels.update({code: level(code) for code in tap.coarse_codes(64)})
    for _ in range(tap.PATH_WALKS):
        codes = tap.path_next(levels)
        if not codes:
            return tap.nulling_choice(levels), levels
        assert len({code & 64 for code in codes}) == 1 and not set(codes) & set(levels)
        levels.update({code: level(code) for code in codes})
    raise AssertionError("the search did not settle")


@pytest.mark.parametrize("offset", [0.21, -0.21, 0.0001, -0.0001, 0.005, -0.005, 0.418, -0.66, 0.9, -0.9, 0.0583])
def test_path_search_ends_on_the_nulling_code(offset):
    level = transfer(offset)
    every = [level(code) for code in range(128)]
    found, levels = search(level)
    assert abs(level(found)) == pytest.approx(min(abs(value) for value in every))
    assert len(levels) < 40


def test_coarse_codes_hold_both_ends():
    assert tap.coarse_codes(0)[0] == 0 and tap.coarse_codes(0)[-1] == 63
    assert tap.coarse_codes(64)[0] == 64 and tap.coarse_codes(64)[-1] == 127


def test_nulling_choice_of_no_code_or_a_nan_level_fails():
    with pytest.raises(tap.BenchFailed):
        tap.nulling_choice({})
    with pytest.raises(tap.BenchFailed):
        tap.nulling_choice({0: float("nan"), 1: 0.1})


# the tap's pole

def rc_transfer(tau, gain=-0.75, extra_tau=0.0, frequency=None):
    frequency = np.logspace(6, 10, 81) if frequency is None else frequency
    s = 2j * np.pi * frequency
    return frequency, gain / ((1 + s * tau) * (1 + s * extra_tau))


@pytest.mark.parametrize("tau", [308e-12, 440e-12, 625e-12])
def test_dominant_pole_of_an_rc(tau):
    frequency, transfer = rc_transfer(tau)
    assert tap.dominant_pole(frequency, transfer) == pytest.approx(tau, rel=1e-4)


def test_dominant_pole_tells_a_doubled_rc_and_ignores_the_sign():
    frequency, transfer = rc_transfer(440e-12)
    assert tap.dominant_pole(*rc_transfer(880e-12)) == pytest.approx(880e-12, rel=1e-4)
    assert tap.dominant_pole(frequency, -transfer) == pytest.approx(440e-12, rel=1e-4)
    assert tap.dominant_pole(frequency[::2], transfer[::2]) == pytest.approx(440e-12, rel=1e-4)


def test_dominant_pole_sees_little_of_a_fast_second_pole():
    assert tap.dominant_pole(*rc_transfer(440e-12, extra_tau=20e-12)) == pytest.approx(440e-12, rel=0.005)


@pytest.mark.parametrize("extra_tau, flat", [(300e-12, 0.0), (150e-12, 0.0), (0.0, 0.5)])
def test_dominant_pole_of_no_single_pole_fails(extra_tau, flat):
    frequency, transfer = rc_transfer(440e-12, gain=1.0, extra_tau=extra_tau)
    with pytest.raises(tap.BenchFailed):
        tap.dominant_pole(frequency, transfer + flat)


def garbled_transfers():
    frequency, transfer = rc_transfer(440e-12)
    nan = transfer.copy()
    nan[40] = np.nan
    return [(frequency[:5], transfer[:5]), (frequency, transfer[:-1]), (frequency, nan), (frequency[::-1], transfer),
            (frequency, np.zeros_like(transfer)), (frequency[:30], transfer[:30]), (frequency[50:], transfer[50:]),
            (np.array([]), np.array([]))]


@pytest.mark.parametrize("frequency, transfer", garbled_transfers())
def test_dominant_pole_of_a_short_garbled_or_clipped_sweep_fails(frequency, transfer):
    with pytest.raises(tap.BenchFailed):
        tap.dominant_pole(frequency, transfer)


class FakeCorner:
    """Deck pieces as text and a run that answers from the deck's sources."""

    vdd = 0.7
    seed = 101

    def __init__(self, answer):
        self.answer, self.decks, self.retries, self.starts = answer, [], [], []

    def supply(self):
        return ["vsup vdd 0 0.7", "iref vdd iref 20u", ".nodeset v(nbias)=0.4"]

    def codes(self, values, swept=()):
        lines = []
        for name, width in (("tap", 7), ("tau", 3)):
            for bit in range(width):
                lines += [f"vc_{name}{bit} c_{name}{bit} 0 {0.7 if (values.get(name, 0) >> bit) & 1 else 0}",
                          f"rc_{name}{bit} c_{name}{bit} {name}{bit} 1k"]
        return lines

    def deck(self, title, names, body, rename=None, extra=()):
        return {"title": title, "body": body, "rename": rename or {}, "extra": list(extra)}

    def run(self, name, deck, options=None):
        self.decks.append((name, deck))
        self.starts.append(options)
        return [self.answer(name, deck)]


def test_tap_pole_drives_the_reference_and_reads_the_rc():
    def answer(name, deck):
        frequency, transfer = rc_transfer(445e-12)
        nbias = 0.02 / (1 + 2j * np.pi * frequency * 2e-9)
        return {"frequency": frequency.astype(complex), "v(nbias)": nbias, "v(xtap.ra)": 0.5 * transfer * nbias,
                "v(xtap.rb)": -0.5 * transfer * nbias}

    corner = FakeCorner(answer)
    assert tap.tap_pole(corner, 3, 0.445) == pytest.approx(445e-12, rel=1e-4)
    name, deck = corner.decks[0]
    body = deck["body"]
    assert name == "pole3" and "iref vdd iref 20u ac 1u" in body
    assert {"vde de_src 0 0.7", "vdo do_src 0 0.7", "vdeb deb_src 0 0", "vdob dob_src 0 0"} <= set(body)
    assert {f"vc_tap{bit} c_tap{bit} 0 {0.7 if bit == 5 else 0}" for bit in range(7)} <= set(body)
    assert {"vc_tau0 c_tau0 0 0.7", "vc_tau1 c_tau1 0 0.7", "vc_tau2 c_tau2 0 0"} <= set(body)


def test_tap_pole_without_the_rc_nodes_or_a_reference_fails():
    corner = FakeCorner(lambda name, deck: {"frequency": np.logspace(6, 10, 81), "v(nbias)": np.ones(81)})
    with pytest.raises(tap.BenchFailed):
        tap.tap_pole(corner, 3, 0.445)
    corner.supply = lambda: ["vsup vdd 0 0.7"]
    with pytest.raises(tap.BenchFailed):
        tap.tap_pole(corner, 3, 0.445)


# settled steps

LEVEL_LSB = 0.2e-3


def copy_sources(deck):
    """{label: (code, even, odd)} of each copy, read back from the deck's sources."""
    level = {line.split()[1]: float(line.split()[3]) for line in deck["body"]
             if line.startswith("v") and len(line.split()) == 4}
    taps = [deck["rename"]["xtap"], *(nets for _, lane, nets in deck["extra"] if lane == "xtap")]
    found = {}
    for nets in taps:
        label = nets["sp"].removeprefix("sp_")
        code = sum(1 << bit for bit in range(7) if level["c_" + nets[f"tap{bit}"]] > 0.35)
        found[label] = (code, round(level[f"de_src_{label}"] / 0.7), round(level[f"do_src_{label}"] / 0.7))
    return found


def level_answer(bad_name=None):
    """sp - sn of each copy: a decision of 1 lowers it by the code's LSBs, each half alone."""
    def answer(name, deck):
        if name == bad_name:
            raise tap.SimulationError("no start option found the operating point")
        point = {}
        for label, (code, even, odd) in copy_sources(deck).items():
            point[f"v(sp_{label})"] = np.array([0.45 + 0.01 - LEVEL_LSB * code * (even + 1.5 * odd)])
            point[f"v(sn_{label})"] = np.array([0.45])
        return point
    return answer


def test_code_steps_take_each_half_against_zero_at_each_code():
    corner = FakeCorner(level_answer())
    found = tap.code_steps(corner, 0.445, 3, [8, 9, 10])
    assert found["even"] == pytest.approx({code: -LEVEL_LSB * code for code in (8, 9, 10)})
    assert found["odd"] == pytest.approx({code: -1.5 * LEVEL_LSB * code for code in (8, 9, 10)})
    assert copy_sources(corner.decks[0][1]) == {f"{state}{code}": (code, even, odd) for code in (8, 9, 10)
                                                for state, even, odd in (("zero", 0, 0), ("even", 1, 0), ("odd", 0, 1))}


def test_a_failed_deck_runs_again_a_code_at_a_time():
    corner = FakeCorner(level_answer(bad_name="tapcodes8"))
    found = tap.code_steps(corner, 0.445, 3, [8, 9])
    assert found["even"] == pytest.approx({8: -LEVEL_LSB * 8, 9: -LEVEL_LSB * 9})
    assert [name for name, _ in corner.decks] == ["tapcodes8", "tapcodes8_c8", "tapcodes8_c9"]
    assert tap.SOLVER in corner.decks[0][1]["body"] and tap.SOLVER not in corner.decks[1][1]["body"]
    assert len(corner.retries) == 1
    assert corner.starts == [tap.SETTLED_STARTS, None, None]


def test_settled_tables_start_at_source_stepping_then_the_usual_starts():
    assert tap.SETTLED_STARTS[0] == ".option gminsteps=0"
    assert tap.SETTLED_STARTS[1:] == tap.OPERATING_POINT_OPTIONS


def test_a_single_code_that_fails_stops_the_bench():
    corner = FakeCorner(level_answer(bad_name="tapcodes8"))
    with pytest.raises(tap.SimulationError):
        tap.code_steps(corner, 0.445, 3, [8])


def test_code_groups_cover_every_code_once():
    groups = tap.code_groups()
    assert sorted(code for group in groups for code in group) == list(range(tap.TAP_CODES))
    assert all(len(group) <= tap.CODES_PER_DECK for group in groups)


def halves(part, odd=None):
    return {"even": part, "odd": part if odd is None else odd}


def test_step_table_puts_the_parts_in_code_order():
    parts = [halves({code: 1e-4 * code for code in group}, {code: 2e-4 * code for code in group})
             for group in tap.code_groups()[::-1]]
    tables = tap.step_table(parts)
    assert tables["even"] == pytest.approx(1e-4 * np.arange(tap.TAP_CODES))
    assert tables["odd"] == pytest.approx(2e-4 * np.arange(tap.TAP_CODES))


@pytest.mark.parametrize("parts", [[halves({code: 0.0 for code in range(127)})],
                                   [halves({code: 0.0 for code in range(128)}), halves({5: 0.0})],
                                   [halves({code: 0.0 for code in range(128)}, {code: 0.0 for code in range(127)})],
                                   [{"even": {code: 0.0 for code in range(128)}}]])
def test_step_table_of_a_missing_or_twice_measured_code_fails(parts):
    with pytest.raises(tap.BenchFailed):
        tap.step_table(parts)


def test_carry_steps_take_each_half_against_the_zero_copy():
    corner = FakeCorner(level_answer())
    found = tap.carry_steps(corner, 0.445, 3)
    for carry in tap.CARRIES:
        assert found["even"][carry] == pytest.approx((-carry * LEVEL_LSB, -(carry + 1) * LEVEL_LSB))
        assert found["odd"][carry] == pytest.approx((-1.5 * carry * LEVEL_LSB, -1.5 * (carry + 1) * LEVEL_LSB))
    assert corner.decks[0][0] == "tapcarry_s101"


def test_levels_read_each_copy():
    point = {"v(sp_one)": np.array([0.50]), "v(sn_one)": np.array([0.45]), "v(sp_zero)": np.array([0.4]),
             "v(sn_zero)": np.array([0.4])}
    assert tap.levels(point, ["one", "zero"]) == pytest.approx({"one": 0.05, "zero": 0.0})


@pytest.mark.parametrize("point", [{"v(sp_one)": np.array([0.5])}, {"v(sp_one)": np.array([np.nan]), "v(sn_one)": np.array([0.4])}])
def test_levels_of_a_missing_or_nan_copy_fail(point):
    with pytest.raises(tap.BenchFailed):
        tap.levels(point, ["one"])


# clock to q

def decision_run(delay, signs, vdd=0.7):
    time = np.arange(0, tap.CLOCK_FIRST_EDGE + (len(signs) + 1) * 2 * UI, 0.5e-12)
    clock = np.zeros_like(time)
    q = np.full_like(time, -0.7 * signs[0])
    for k, sign in enumerate(signs):
        edge = tap.CLOCK_FIRST_EDGE + 10e-12 + k * 2 * UI
        clock = np.where((time >= edge - 5e-12) & (time < edge + UI), vdd, clock)
        q = np.where(time >= edge + delay, 0.7 * sign, q)
    return time, clock, q


def test_delays_give_the_mean_clock_to_q():
    signs = [1 if k % 2 == 0 else -1 for k in range(tap.CLOCK_CYCLES)]
    for delay in (20e-12, 40e-12):
        time, clock, q = decision_run(delay, signs)
        assert tap.delays(time, clock, q, 0.7, signs) == pytest.approx(delay + 5e-12, abs=0.6e-12)


def test_delays_fail_when_the_slicer_does_not_follow():
    signs = [1 if k % 2 == 0 else -1 for k in range(tap.CLOCK_CYCLES)]
    time, clock, q = decision_run(20e-12, [1] * tap.CLOCK_CYCLES)
    with pytest.raises(tap.BenchFailed):
        tap.delays(time, clock, q, 0.7, signs)
    with pytest.raises(tap.BenchFailed):
        tap.delays(time[:200], clock[:200], q[:200], 0.7, signs)


# the bench itself

def bench(env):
    clean = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, str(ROOT / "benches/tap.py")], cwd=ROOT, env={**clean, **env},
                          capture_output=True, text=True, timeout=60)


def test_the_bench_stops_without_its_environment():
    done = bench({})
    assert done.returncode != 0 and " = " not in done.stdout


def test_the_bench_stops_on_a_missing_header(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    done = bench({"SIGNOFF_HEADER": str(tmp_path / "missing.spice"), "SIGNOFF_NETLIST": str(netlist),
                  "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.7"})
    assert done.returncode == 1 and "tap bench failed" in done.stderr and " = " not in done.stdout


@pytest.mark.parametrize("name, step", [("typical", "3.000e-12"), ("slow", "3.000e-12"), ("fast", "1.500e-12")])
def test_clock_to_q_deck_takes_the_corner_largest_step(name, step):
    class Refused(Exception):
        pass

    def refuse(run_name, deck):
        raise Refused(deck["body"][-1])

    corner = FakeCorner(refuse)
    corner.info = {"corner": name}
    corner.run = lambda run_name, deck, stop=None: refuse(run_name, deck)
    with pytest.raises(Refused) as found:
        tap.clock_to_q(corner, 0.45, 0.05)
    assert str(found.value).endswith(f" 0 {step}")
