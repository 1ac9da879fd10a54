"""Slicer tracking: the schedule, the settled check, the run's deck and its reading."""

import math
from pathlib import Path

import numpy as np
import pytest

from ebetail import blocks, tracking
from ebetail.ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent

UI = blocks.UI
PERIOD = 2 * UI
CELLS = ["tia", "dc_restore", "couple", "ctle", "path_dac", "gain", "summer", "iir_tap", "slicer",
         "clock_buffer", "divider", "demux", "bias"]
HEADER = "* typical\n.param vdd=0.7\n.param rscale=1\n.param cscale=1\n"

# The schedule before the fix: each code reached the slicer 115 ps after the edge of its
# idle cycle, 10 ps before the first decision on it, and the search halved its step.
OLD_SEARCHES = {"first": (1, 24, 60e-3, 0.8, 0.0), "normal": (1, 7, 20e-3, 0.5, 0.0),
                "after_sign": (1, 12, 20e-3, 0.6, 0.0)}
OLD_CHANGE = PERIOD + 115e-12

# A first-order lag of 200 ps between a code and the threshold, as on the reference nodes
# (about 10 kohm and 20 fF).
LAG = 200e-12
# A 6-bit DAC of 3.75 mV steps with bit weights off by up to 2%
WEIGHTS = 3.75e-3 * 2.0 ** np.arange(6) * (1 + 0.01 * np.array([1, -2, 1.5, -1, 2, -1.5]))


# half the least step, and what is left of the lag at the last decisions
RESOLUTION = tracking.TRACK_CODE[4] / 2 + 0.03e-3


def dac(code, base=0.08):
    return base + sum(WEIGHTS[bit] for bit in range(6) if (code >> bit) & 1)


@pytest.fixture
def corner(tmp_path):
    netlist = "\n".join((ROOT / f"analog/{cell}.sp").read_text() for cell in CELLS)
    return blocks.Corner(HEADER, netlist, tmp_path, 0.7)


def synthetic_run(plan, target, lag=LAG):
    """A bang-bang loop on a slicer whose threshold follows TARGET[code] through a
    first-order LAG: decisions at the plan's edges, codes from its change times and
    moves of its steps. Returns the input after each move and each decision."""
    index, code, since = 0, plan.changes[0][1], 0.0
    value = target[code]
    track, moved, decided = 0.0, [], []
    for edge, (_, step) in zip(plan.edges, plan.cycles):
        while index + 1 < len(plan.changes) and plan.changes[index + 1][0] <= edge:
            when, new = plan.changes[index + 1]
            value = target[code] + (value - target[code]) * math.exp(-(when - since) / lag)
            code, since, index = new, when, index + 1
        threshold = target[code] + (value - target[code]) * math.exp(-(edge - since) / lag)
        above = track > threshold
        decided.append(above)
        track += -step if above else step
        moved.append(track)
    return np.array(moved), np.array(decided)


# schedule

def test_slicer_codes_visit_every_code_once_in_signed_order():
    codes = tracking.slicer_codes()
    assert sorted(codes) == list(range(64))
    values = [blocks.signed(code, 6) for code in codes]
    assert values[0] == 31 and values[-1] == -31
    assert all(a - b in (0, 1) for a, b in zip(values, values[1:]))


def test_track_schedule_lengths_steps_and_code_changes():
    first, normal, sign = (1, 10, 40e-3, 0.7, 1e-3), (1, 4, 6e-3, 0.65, 1e-3), (2, 7, 8e-3, 0.65, 3e-3)
    plan = tracking.track_schedule(PERIOD, 0.2e-9, [1, 0, 32, 33], first, normal, sign)
    assert [(code, end - begin) for code, begin, end in plan.segments] == [(1, 10), (0, 4), (32, 7), (33, 4)]
    assert len(plan.cycles) == 30 and len(plan.edges) == 30
    assert plan.cycles[0] == (1, 0.0) and plan.cycles[1] == (1, 40e-3) and plan.cycles[2][1] == pytest.approx(28e-3)
    assert plan.cycles[11] == (0, 0.0) and plan.cycles[12] == (0, 6e-3) and plan.cycles[18] == (32, 8e-3)
    assert plan.cycles[16] == plan.cycles[17] == (32, 0.0)
    # steps stop falling at the least step
    assert [step for _, step in plan.cycles[18:22]] == pytest.approx([8e-3, 5.2e-3, 3.38e-3, 3e-3])
    assert plan.edges[5] == pytest.approx(0.2e-9 + 5 * PERIOD)
    assert [code for _, code in plan.changes] == [1, 0, 32, 33]
    assert plan.changes[0][0] == 0.0
    for (when, code), (_, begin, _) in zip(plan.changes[1:], plan.segments[1:]):
        waiting = begin - (2 if code == 32 else 1)
        # after the last read of the code before, ahead of the first waiting edge
        assert plan.edges[waiting - 1] + tracking.READ_AFTER < when < plan.edges[waiting]
        assert when == pytest.approx(plan.edges[waiting - 1] + tracking.CODE_CHANGE)


def test_track_schedule_gives_a_repeated_code_the_long_search():
    first, normal, sign = (1, 10, 40e-3, 0.7, 1e-3), (1, 4, 6e-3, 0.65, 1e-3), (1, 7, 8e-3, 0.65, 1e-3)
    plan = tracking.track_schedule(PERIOD, 0.0, [1, 2, 1], first, normal, sign)
    assert [end - begin for _, begin, end in plan.segments] == [10, 4, 10]
    assert plan.cycles[17] == (1, 40e-3)


def test_every_search_keeps_its_steps_and_ends_on_its_least_step():
    for wait, count, step, ratio, least in (tracking.TRACK_FIRST, tracking.TRACK_CODE, tracking.TRACK_WIDE):
        assert wait >= 1 and ratio + ratio ** 2 >= 1
        steps = [max(least, step * ratio ** k) for k in range(count)]
        assert steps[-3:] == [least] * 3 and least <= 0.2e-3


def test_old_schedule_ends_a_code_one_step_low_and_the_new_one_does_not():
    codes = list(range(64))
    target = {code: dac(code) for code in codes}
    old = tracking.track_schedule(PERIOD, 0.2e-9, codes, **OLD_SEARCHES, change_delay=OLD_CHANGE)
    moved, decided = synthetic_run(old, target)
    # the old reading: the input after the last move
    missed = [code for code, _, end in old.segments if abs(moved[end - 1] - target[code]) > 0.8 * WEIGHTS[0]]
    assert missed
    with pytest.raises(SimulationError, match="did not settle"):
        tracking.settled(moved, decided, old.segments, "old")

    plan = tracking.track_schedule(PERIOD, 0.2e-9, codes)
    moved, decided = synthetic_run(plan, target)
    for code, value in tracking.settled(moved, decided, plan.segments, "new"):
        assert value == pytest.approx(target[code], abs=RESOLUTION), code


@pytest.mark.parametrize("lag", [LAG, 1.4 * LAG])
def test_the_new_schedule_holds_trims_and_anchors_on_a_slower_lag_too(lag):
    codes = tracking.slicer_codes() + [0]
    target = {code: 0.02 - 7e-3 * blocks.signed(code, 6) for code in codes}
    plan = tracking.track_schedule(PERIOD, 0.2e-9, codes)
    for code, value in tracking.settled(*synthetic_run(plan, target, lag), plan.segments, "trims"):
        assert value == pytest.approx(target[code], abs=RESOLUTION), code

    codes = tracking.anchor_codes("e")
    plan = tracking.track_schedule(PERIOD, 0.2e-9, codes, normal=tracking.TRACK_WIDE)
    for code, value in tracking.settled(*synthetic_run(plan, target, lag), plan.segments, "anchors"):
        assert value == pytest.approx(target[code], abs=RESOLUTION), code


# settled

def test_settled_takes_the_middle_of_the_last_move_of_each_code():
    moved = np.array([0.010, 0.004, 0.006, 0.005, 0.0052, 0.020, 0.016, 0.018, 0.017])
    decided = np.array([True, False, True, False, True, False, True, False, True])
    table = tracking.settled(moved, decided, [(3, 0, 5), (4, 5, 9)], "test")
    assert table == [(3, pytest.approx(0.0051)), (4, pytest.approx(0.0175))]


@pytest.mark.parametrize("sign", [True, False])
def test_settled_fails_when_the_last_three_decisions_share_a_sign(sign):
    moved = np.linspace(0, 0.05, 9)
    decided = np.array([True, False, True, False, True, False, sign, sign, sign])
    with pytest.raises(tracking.Unsettled, match=r"did not settle .* codes \[4\]") as failed:
        tracking.settled(moved, decided, [(3, 0, 5), (4, 5, 9)], "test")
    assert failed.value.misses == [4]
    assert failed.value.table[0] == (3, pytest.approx((moved[3] + moved[4]) / 2))


def test_settled_passes_one_wrong_decision_before_the_last_three():
    moved = np.linspace(0, 0.05, 6)
    decided = np.array([True, True, True, False, True, False])
    assert len(tracking.settled(moved, decided, [(3, 0, 6)], "test")) == 1


def test_settled_fails_when_a_code_is_out_of_reach_or_short():
    moved = np.linspace(0, 0.05, 9)
    decided = np.array([True] * 5 + [False, True, False, True])
    with pytest.raises(SimulationError, match=r"did not settle .* codes \[3\]"):
        tracking.settled(moved, decided, [(3, 0, 5), (4, 5, 9)], "test")
    with pytest.raises(SimulationError, match="too few cycles"):
        tracking.settled(moved, decided, [(3, 0, 12)], "test")
    with pytest.raises(SimulationError, match="too few cycles"):
        tracking.settled(moved, decided, [(3, 0, 2)], "test")


# deck and reading

def refused_deck(corner, monkeypatch, part="e", **options):
    """(stop time, deck text) of the tracking deck that thresholds() writes, the run refused."""
    decks = []

    def refuse(name, text, stop=None, plots=None):
        decks.append((stop, text))
        raise SimulationError("not run")

    monkeypatch.setattr(corner, "run", refuse)
    with pytest.raises(SimulationError, match="not run"):
        tracking.thresholds(corner, 0.45, part, **options)
    return decks[0]


def test_thresholds_on_a_code_list_without_clock_to_q(corner, monkeypatch):
    first_edge = tracking.FIRST_EDGE
    full = tracking.track_schedule(PERIOD, first_edge, tracking.slicer_codes() + [0])
    assert refused_deck(corner, monkeypatch)[0] == pytest.approx(
        first_edge + (len(full.cycles) + tracking.CLOCK_TO_Q_CYCLES + 2) * PERIOD)
    short = tracking.track_schedule(PERIOD, first_edge, [0])
    assert refused_deck(corner, monkeypatch, codes=[0], clock_to_q=False)[0] == pytest.approx(
        first_edge + (len(short.cycles) + 2) * PERIOD)
    assert refused_deck(corner, monkeypatch, codes=[0])[0] == pytest.approx(
        first_edge + (len(short.cycles) + tracking.CLOCK_TO_Q_CYCLES + 2) * PERIOD)


def test_the_deck_applies_each_code_at_its_planned_time(corner, monkeypatch):
    _, text = refused_deck(corner, monkeypatch, part="h", codes=[0, 1, 3])
    plan = tracking.track_schedule(PERIOD, tracking.FIRST_EDGE, [0, 1, 3])
    bit0 = next(line for line in text.splitlines() if line.startswith("vc_thr0 "))
    bit1 = next(line for line in text.splitlines() if line.startswith("vc_thr1 "))
    assert f"{plan.changes[1][0]:.6e} 0.000000e+00" in bit0
    assert f"{plan.changes[2][0]:.6e} 0.000000e+00" in bit1
    assert "vc_trim0 trim0 0 0" in text


def test_the_largest_step_follows_the_corner(corner, monkeypatch):
    _, text = refused_deck(corner, monkeypatch, codes=[0])
    assert f"0 {tracking.SLICER_STEP:.3e}" in text.splitlines()[-2]
    corner.info = {"corner": "fast"}
    _, text = refused_deck(corner, monkeypatch, codes=[0])
    assert text.splitlines()[-2].endswith(f"0 {1.5e-12:.3e}")


def fake_tracking(corner, monkeypatch, delay_s=25e-12):
    """Stand in for ngspice in a tracking run: a clock rising on the nominal edges, a
    decision that changes sign DELAY_S after every edge, and a still loop input."""
    def run(name, text, stop=None, plots=None):
        time = np.arange(0.0, stop + 1e-12, 1e-12)
        clock = 0.35 * (1 + np.sin(2 * np.pi * (time - 0.2e-9) / PERIOD))
        cycle = np.floor((time - 0.2e-9 - delay_s) / PERIOD)
        q = np.where(cycle % 2 == 0, 0.7, 0.0)
        return [{"time": time, "v(cke)": clock, "v(cko)": clock, "v(track)": np.full_like(time, 0.01),
                 "v(q)": q, "v(qb)": 0.7 - q}]
    monkeypatch.setattr(corner, "run", run)


def test_thresholds_give_the_clock_to_q_by_default(corner, monkeypatch):
    fake_tracking(corner, monkeypatch)
    found, delays, _ = tracking.thresholds(corner, 0.4, "e", codes=[0])
    assert found["e"][0] == pytest.approx(0.01)
    assert delays["e"] == pytest.approx(25e-12, abs=1.5e-12)
    found, delays, _ = tracking.thresholds(corner, 0.4, "e", codes=[0], clock_to_q=False)
    assert delays == {}
    fake_tracking(corner, monkeypatch, delay_s=40e-12)
    assert tracking.thresholds(corner, 0.4, "e", codes=[0])[1]["e"] == pytest.approx(40e-12, abs=1.5e-12)


def test_a_run_short_of_clock_edges_fails(corner, monkeypatch):
    def run(name, text, stop=None, plots=None):
        time = np.arange(0.0, stop + 1e-12, 1e-12)
        return [{"time": time, "v(cke)": np.zeros_like(time), "v(track)": time * 0, "v(q)": time * 0,
                 "v(qb)": time * 0 + 0.7}]
    monkeypatch.setattr(corner, "run", run)
    with pytest.raises(SimulationError, match="clock edges"):
        tracking.thresholds(corner, 0.4, "e", codes=[0])


# tables from anchors

def trim_references():
    """refp - refn of a trim DAC of 5.15 mV steps, by raw code."""
    return np.array([-5.15e-3 * blocks.signed(code, 6) for code in range(64)])


def trim_thresholds(references):
    """A threshold with a gain of 1.2 and a different cubic on each sign of refp - refn."""
    x = references / 0.1
    return 0.03 - 1.2 * references + np.where(x > 0, 1.5e-3 * x ** 3, -0.8e-3 * x ** 2)


def test_fit_table_recovers_a_trim_with_a_cubic_on_each_side():
    references = trim_references()
    exact = trim_thresholds(references)
    anchors = {code: exact[code] for code in tracking.anchor_codes("e")[:-1]}
    table, residuals = tracking.fit_table("e", references, anchors, "test")
    assert table == pytest.approx(list(exact), abs=1e-9)
    assert max(abs(value) for value in residuals.values()) < 1e-9
    assert set(residuals) == set(anchors)


def test_fit_table_recovers_a_quadratic_threshold_code():
    references = np.array([-3.14e-3 * code for code in range(64)])
    exact = 0.08 - 1.19 * references + 0.4 * references ** 2
    anchors = {code: exact[code] for code in tracking.anchor_codes("h")}
    table, _ = tracking.fit_table("h", references, anchors, "test")
    assert table == pytest.approx(list(exact), abs=1e-9)
    assert table[63] - table[0] == pytest.approx(exact[63] - exact[0], abs=1e-9)


@pytest.mark.parametrize("shift", [2e-3, -2e-3])
def test_fit_table_fails_an_anchor_off_the_fit(shift):
    references = trim_references()
    exact = trim_thresholds(references)
    anchors = {code: exact[code] for code in tracking.anchor_codes("e")[:-1]}
    anchors[blocks.sign_magnitude(-12, 6)] += shift
    with pytest.raises(SimulationError, match=r"off the fit .*44: "):
        tracking.fit_table("e", references, anchors, "test")


def test_fit_table_keeps_a_small_miss_and_reports_it():
    references = trim_references()
    exact = trim_thresholds(references)
    anchors = {code: exact[code] for code in tracking.anchor_codes("e")[:-1]}
    anchors[12] += 0.3e-3
    _, residuals = tracking.fit_table("e", references, anchors, "test")
    assert 0.1e-3 < residuals[12] < 0.3e-3


def test_fit_table_refuses_garbled_input():
    references = trim_references()
    anchors = dict(zip(tracking.anchor_codes("e")[:-1], trim_thresholds(references)))
    with pytest.raises(SimulationError, match="64 finite"):
        tracking.fit_table("e", references[:63], anchors, "test")
    with pytest.raises(SimulationError, match="64 finite"):
        tracking.fit_table("e", np.where(np.arange(64) == 5, np.nan, references), anchors, "test")
    with pytest.raises(SimulationError, match="not a finite threshold"):
        tracking.fit_table("e", references, {**anchors, 8: math.nan}, "test")
    with pytest.raises(SimulationError, match="cannot check"):
        tracking.fit_table("e", references, {code: anchors[code] for code in list(anchors)[:7]}, "test")


def test_slicer_tables_fit_each_part_and_keep_the_repeat_and_clock_to_q(corner, monkeypatch):
    trims = trim_references()
    thr = np.array([-3.14e-3 * code for code in range(64)])
    exact = {"e": trim_thresholds(trims), "o": trim_thresholds(trims) - 0.01, "x": trim_thresholds(trims) + 0.02,
             "h": 0.08 - 1.19 * thr}
    runs = []

    def track(corner, common, part, codes, clock_to_q=True, normal=tracking.TRACK_CODE):
        runs.append((part, list(codes), clock_to_q, normal))
        table = [(code, float(exact[part][code])) for code in codes]
        if part != "h":
            table[-1] = (0, table[-1][1] + {"e": 0.2e-3, "o": -0.4e-3, "x": 0.1e-3}[part])
        return table, (20e-12 if part == "e" else 25e-12) if clock_to_q else None

    monkeypatch.setattr(tracking, "track", track)
    monkeypatch.setattr(tracking, "reference_transfer",
                        lambda corner, common: ({"e": trims, "o": trims, "x": trims, "h": thr}, 1e-5))
    tables = tracking.slicer_tables(corner, 0.45)
    for part in "eoxh":
        assert tables.found[part] == pytest.approx(list(exact[part]), abs=1e-9)
    assert tables.repeat == pytest.approx({"e": 0.2e-3, "o": -0.4e-3, "x": 0.1e-3})
    assert tables.clock_to_q == {"e": 20e-12, "o": 25e-12, "x": 25e-12}
    assert tables.drift == 1e-5
    assert sorted((part, clock_to_q, normal) for part, _, clock_to_q, normal in runs) == [
        ("e", True, tracking.TRACK_WIDE), ("h", False, tracking.TRACK_WIDE),
        ("o", True, tracking.TRACK_WIDE), ("x", True, tracking.TRACK_WIDE)]


# reference walks

def fake_walks(corner, monkeypatch, stopping=()):
    """Stand in for the reference walks: refp - refn of every slicer is its code's signed
    value in mV, whether walked or swept. A staircase named in STOPPING stops."""
    ran = []

    def points(columns):
        prefix = "c_thr" if "c_thr0" in columns else "c_trim_e"
        count = len(columns[f"{prefix}0"])
        found = []
        for index in range(count):
            code = sum(1 << bit for bit in range(6) if columns[f"{prefix}{bit}"][index] > 0)
            value = 1e-3 * blocks.signed(code, 6)
            found.append({f"v({instance}.{node})": [value / 2 if node == "refp" else -value / 2]
                          for instance in ("xsle", "xslo", "xslx") for node in ("refp", "refn")})
        return found

    def staircase(name, title, names, body, columns, saved, dwell, rename=None, extra=(), skew=None, step=None):
        ran.append(("staircase", name))
        if name in stopping:
            raise SimulationError(f"{name}: timestep too small")
        walked = points(columns)
        return walked, walked

    def sweep(name, title, names, body, columns, saved, rename=None, extra=()):
        ran.append(("sweep", name))
        return points(columns)

    monkeypatch.setattr(corner, "staircase", staircase)
    monkeypatch.setattr(corner, "sweep", sweep)
    return ran


def test_a_walk_named_for_operating_points_runs_no_staircase(corner, monkeypatch):
    ran = fake_walks(corner, monkeypatch)
    found, drift = tracking.reference_transfer(corner, 0.45, operating_points=("trim",))
    assert sorted(ran) == [("staircase", "references_thr"), ("sweep", "references_trim_dc")]
    assert found["e"][5] == pytest.approx(5e-3)
    assert found["o"][32 + 7] == pytest.approx(-7e-3)
    assert found["h"][40] == pytest.approx(-8e-3)
    assert drift == 0


def test_a_walk_that_stops_gives_the_same_references_from_operating_points(corner, monkeypatch):
    fake_walks(corner, monkeypatch)
    direct = tracking.reference_transfer(corner, 0.45, operating_points=("trim",))[0]
    ran = fake_walks(corner, monkeypatch, stopping=("references_trim",))
    fallen = tracking.reference_transfer(corner, 0.45)[0]
    assert sorted(ran) == [("staircase", "references_thr"), ("staircase", "references_trim"),
                           ("sweep", "references_trim_dc")]
    assert fallen == direct
