"""Offset bench: model tables, residuals and worst cases, the logic's result and failed seeds."""

import importlib.util
import json
import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches"), str(ROOT / "benches" / "logic")]

spec = importlib.util.spec_from_file_location("offset_bench", ROOT / "benches" / "offset.py")
offset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offset)

import offset_search  # noqa: E402

CASES = ROOT / "tests" / "cases"
SEEDS = (101, 102, 103)


def trim_code(value):
    return offset.raw(value, 6)


def path_code(value):
    return offset.raw(value, 7)


# residuals and worst cases

def test_residual_is_differential_less_threshold():
    found = offset.residuals(12.5, {"e": 10.0, "o": 15.0, "x": -2.5})
    assert found == pytest.approx({"e": 2.5, "o": -2.5, "x": 15.0})


def test_residual_refuses_nan_or_a_missing_slicer():
    with pytest.raises(offset.OffsetError):
        offset.residuals(math.nan, {"e": 1.0, "o": 1.0, "x": 1.0})
    with pytest.raises(offset.OffsetError):
        offset.residuals(1.0, {"e": 1.0, "o": math.inf, "x": 1.0})
    with pytest.raises(offset.OffsetError):
        offset.residuals(1.0, {"e": 1.0, "o": 1.0})


def small(seed):
    return {"e": 1.0, "o": -2.0, "x": 0.5}


@pytest.mark.parametrize("first, second", [(-9.0, 7.0), (7.0, -9.0)])
def test_worst_takes_the_largest_magnitude_in_both_orders(first, second):
    table = {seed: small(seed) for seed in SEEDS}
    table[101]["o"] = first
    table[103]["x"] = second
    value, seed, key = offset.worst(table, SEEDS)
    assert value == 9.0
    assert (seed, key) == ((101, "o") if first == -9.0 else (103, "x"))


def test_worst_refuses_a_missing_seed_or_nan():
    table = {seed: small(seed) for seed in SEEDS}
    del table[102]
    with pytest.raises(offset.OffsetError, match="102"):
        offset.worst(table, SEEDS)
    table = {seed: small(seed) for seed in SEEDS}
    table[102]["e"] = math.nan
    with pytest.raises(offset.OffsetError, match="102"):
        offset.worst(table, SEEDS)
    table = {seed: small(seed) for seed in SEEDS}
    del table[103]["x"]
    with pytest.raises(offset.OffsetError, match="103"):
        offset.worst(table, SEEDS)


# model tables

def linear_steps(step=5.0):
    return [step * offset.signed(code, 6) for code in range(64)]


def test_path_table_interpolates_between_measured_signed_codes():
    points = {path_code(v): 2.0 * v + 10.0 for v in (-63, -8, 0, 8, 63)}
    table = offset.path_table(points)
    assert table[path_code(4)] == pytest.approx(18.0)
    assert table[path_code(-4)] == pytest.approx(2.0)
    assert table[path_code(8)] == pytest.approx(26.0)
    assert table[path_code(-40)] == pytest.approx(-70.0)


def test_path_table_refuses_codes_outside_or_nan():
    with pytest.raises(offset.OffsetError):
        offset.path_table({path_code(v): v for v in (-8, 0, 8)})
    with pytest.raises(offset.OffsetError):
        offset.path_table({path_code(-63): 1.0, 0: math.nan, path_code(63): 1.0})


def references(step=5.1e-3, zero=-0.8e-3):
    return {key: [zero + step * offset.signed(code, 6) for code in range(64)] for key in "eoxh"}


def test_reference_steps_are_millivolts_from_code_zero():
    steps = offset.reference_steps(references())
    assert set(steps) == {"e", "o", "x"}
    assert steps["o"][0] == 0.0
    assert steps["o"][trim_code(3)] == pytest.approx(15.3)
    assert steps["x"][trim_code(-31)] == pytest.approx(-158.1)


@pytest.mark.parametrize("garble", ["sign", "short", "nan", "missing", "flat"])
def test_reference_steps_refuse_a_wrong_sign_or_a_garbled_table(garble):
    found = references()
    if garble == "sign":
        found["e"] = [-value for value in found["e"]]
    elif garble == "short":
        found["o"] = found["o"][:63]
    elif garble == "nan":
        found["x"][trim_code(-7)] = math.nan
    elif garble == "missing":
        del found["o"]
    else:
        found["x"][trim_code(12)] = found["x"][0]
    with pytest.raises(offset.OffsetError):
        offset.reference_steps(found)


def test_trim_table_with_code_zero_alone_follows_the_references_one_for_one():
    table = offset.trim_table({0: 20.0}, linear_steps())
    assert table[0] == 20.0
    assert table[trim_code(5)] == pytest.approx(-5.0)
    assert table[trim_code(-5)] == pytest.approx(45.0)


def test_trim_table_takes_the_weight_from_a_measured_code():
    # +2 moves the threshold by -20 mV against 10 mV of refp - refn: weight 2
    table = offset.trim_table({0: 0.0, trim_code(2): -20.0}, linear_steps())
    assert table[trim_code(2)] == -20.0
    assert table[trim_code(10)] == pytest.approx(-100.0)
    assert table[trim_code(-6)] == pytest.approx(60.0)
    half = offset.trim_table({0: 0.0, trim_code(2): -5.0}, linear_steps())
    assert half[trim_code(10)] == pytest.approx(-25.0)


def test_trim_table_follows_the_shape_of_the_references():
    steps = [value + (0.5 if offset.signed(code, 6) % 2 else 0.0) * (1 if code < 32 else -1)
             for code, value in enumerate(linear_steps())]
    table = offset.trim_table({0: 0.0, trim_code(2): -15.0}, steps)
    assert table[trim_code(3)] == pytest.approx(-1.5 * 15.5)
    assert table[trim_code(4)] == pytest.approx(-30.0)
    assert table[trim_code(-3)] == pytest.approx(1.5 * 15.5)


def test_trim_table_interpolates_the_weight_and_holds_it_beyond():
    measured = {0: 0.0, trim_code(2): -10.0, trim_code(-10): 100.0}
    table = offset.trim_table(measured, linear_steps())
    assert table[trim_code(-4)] == pytest.approx(1.5 * 20.0)
    assert table[trim_code(8)] == pytest.approx(-40.0)
    assert table[trim_code(-20)] == pytest.approx(200.0)
    assert table[trim_code(-10)] == 100.0


def test_trim_table_refuses_no_code_zero_nan_or_a_trim_that_moves_the_wrong_way():
    with pytest.raises(offset.OffsetError):
        offset.trim_table({trim_code(3): 1.0}, linear_steps())
    with pytest.raises(offset.OffsetError):
        offset.trim_table({0: 1.0, trim_code(2): math.nan}, linear_steps())
    with pytest.raises(offset.OffsetError, match="[+]2"):
        offset.trim_table({0: 0.0, trim_code(2): 10.0}, linear_steps())


def test_local_half_step_uses_the_signed_neighbours():
    table = [0.0] * 64
    for value in range(-31, 32):
        table[trim_code(value)] = -5.0 * value if value < 0 else -15.0 * value
    assert offset.local_half_step(table, 0) == pytest.approx(5.0)
    assert offset.local_half_step(table, trim_code(-4)) == pytest.approx(2.5)
    assert offset.local_half_step(table, trim_code(31)) == pytest.approx(7.5)
    assert offset.local_half_step(table, trim_code(-31)) == pytest.approx(2.5)


# the search on the model, step by step

def test_offset_binary_maps_to_sign_magnitude_pins():
    assert offset.offset_pins(64, 7) == 0
    assert offset.offset_pins(65, 7) == 1
    assert offset.offset_pins(63, 7) == path_code(-1)
    assert offset.offset_pins(0, 7) == path_code(-63)
    assert offset.offset_pins(1, 6) == trim_code(-31)


@pytest.mark.parametrize("differential, ends", [(12.0, -3), (-12.0, 2), (10.0, -2), (200.0, -31)])
def test_search_ends_just_below_the_crossing(differential, ends):
    thresholds = linear_steps(-5.0)
    found = offset.successive_approximation(6, lambda code: differential > thresholds[code])
    assert found == trim_code(ends)


def test_path_follows_the_majority_then_each_trim_its_own_slicer():
    path = [2.0 * offset.signed(code, 7) for code in range(128)]
    trims = {"e": [10.0 - 5.0 * offset.signed(c, 6) for c in range(64)],
             "o": [-20.0 - 5.0 * offset.signed(c, 6) for c in range(64)],
             "x": [30.0 - 10.0 * offset.signed(c, 6) for c in range(64)]}
    codes = offset.predicted_codes({"path_mv": path, "trim_mv": trims})
    assert codes == {"path": path_code(5), "trim_e": 0, "trim_o": trim_code(-6), "trim_x": trim_code(2)}


@pytest.mark.parametrize("differential, ends", [(12.0, -2), (13.0, -3), (12.5, -3), (-153.0, 31), (-156.0, 31)])
def test_search_ends_on_the_nearer_of_its_last_two_codes(differential, ends):
    # c + 1 nearer, c nearer, a tie, c + 1 nearer at the top, and c at the top
    thresholds = linear_steps(-5.0)
    found = offset.successive_approximation(6, lambda code: differential > thresholds[code],
                                            lambda code: abs(differential - thresholds[code]))
    assert found == trim_code(ends)


def test_path_takes_the_nearer_code_on_the_pooled_density():
    # The even and error slicers sit over 40 mV either side of the odd one, so the pooled
    # density crosses one half where the path meets the odd threshold (8 mV). +6 is then
    # nearer as c + 1 (8.4 mV against 6.4 mV at +5), and again as c (7.6 mV against 9.6 mV).
    trims = {"e": [-40.0 - 5.0 * offset.signed(c, 6) for c in range(64)],
             "o": [8.0 - 5.0 * offset.signed(c, 6) for c in range(64)],
             "x": [48.0 - 5.0 * offset.signed(c, 6) for c in range(64)]}
    above = {"path_mv": [2.0 * offset.signed(code, 7) - 3.6 for code in range(128)], "trim_mv": trims}
    below = {"path_mv": [2.0 * offset.signed(code, 7) - 4.4 for code in range(128)], "trim_mv": trims}
    assert offset.predicted_codes(above)["path"] == path_code(6)
    assert offset.predicted_codes(below)["path"] == path_code(6)
    assert offset.predicted_codes(above, noise_mv=0.0)["path"] == path_code(5)
    assert offset.predicted_codes(below, noise_mv=0.0)["path"] == path_code(6)


def test_trims_take_the_nearer_code_and_keep_c_without_noise():
    # The path ends at -1 mV. The even slicer's c + 1 (+9) is nearer, the odd slicer's c (0),
    # and the error slicer's two codes lie 2.5 mV either side.
    path = [3.0 * offset.signed(code, 7) - 1.0 for code in range(128)]
    trims = {"e": [43.0 - 5.0 * offset.signed(c, 6) for c in range(64)],
             "o": [0.0 - 5.0 * offset.signed(c, 6) for c in range(64)],
             "x": [-38.5 - 5.0 * offset.signed(c, 6) for c in range(64)]}
    model = {"path_mv": path, "trim_mv": trims}
    assert offset.predicted_codes(model) == {"path": 0, "trim_e": trim_code(9), "trim_o": 0,
                                             "trim_x": trim_code(-8)}
    assert offset.predicted_codes(model, noise_mv=0.0) == {"path": 0, "trim_e": trim_code(8), "trim_o": 0,
                                                           "trim_x": trim_code(-8)}


# The logic's counts over one 72-cycle step at 4 mV rms tell the distances of c and c + 1
# from the input apart to about 0.22 mV (one standard deviation, at 2.4 mV from the
# threshold), so a pair whose distances differ by less than three of those may go either way.
NEAR_TIE_MV = 0.7


def test_search_gives_the_codes_that_rx_logic_chose_on_stored_tables():
    stored = json.loads((CASES / "offset_search_typical.json").read_text())["seeds"]
    near_ties = []
    for seed, case in stored.items():
        predicted = offset.predicted_codes(case)
        assert predicted["path"] == case["codes"]["path"], seed
        level = case["path_mv"][case["codes"]["path"]]
        for key in "eox":
            name = f"trim_{key}"
            if predicted[name] == case["codes"][name]:
                continue
            chosen = case["trim_mv"][key][case["codes"][name]]
            other = case["trim_mv"][key][predicted[name]]
            assert abs(offset.signed(predicted[name], 6) - offset.signed(case["codes"][name], 6)) == 1, (seed, name)
            assert abs(abs(level - chosen) - abs(level - other)) < NEAR_TIE_MV, (seed, name)
            near_ties.append((seed, name))
    assert len(near_ties) <= 1, near_ties


# predicted codes on a synthetic seed

class Synthetic(offset.Seed):
    """A seed whose transistor runs are replaced by a known lane."""

    def __init__(self, differential, thresholds, weights):
        super().__init__(None, 101)
        self.truth = (differential, thresholds, weights)
        self.runs = []
        self.path = {path_code(v): differential(v) + (4.0 if v == 8 else 0.0) for v in range(-56, 57, 8)}
        self.path.update({path_code(-63): differential(-63), path_code(63): differential(63)})
        self.common = 0.40
        for key, value in thresholds.items():
            self.trims[key].append((0, self.common, value))
            self.probes[key][trim_code(2)] = value - weights[key] * 10.0

    def settle(self, stage, code):
        self.runs.append(("path", offset.signed(code, 7)))
        self.settled[code] = (self.truth[0](offset.signed(code, 7)), 0.40 + 1e-4 * offset.signed(code, 7))

    def measure_threshold(self, stage, key, code, common):
        self.runs.append((key, offset.signed(code, 6)))
        value = self.truth[1][key] - self.truth[2][key] * 5.0 * offset.signed(code, 6)
        self.trims[key].append((code, common, value))


def test_prediction_settles_the_path_and_measures_each_trim_at_its_common_mode():
    seed = Synthetic(lambda v: 3.0 * v, {"e": 25.0, "o": -30.0, "x": 60.0}, {"e": 1.0, "o": 1.0, "x": 2.0})
    runs = seed.predict({key: linear_steps() for key in "eox"})
    # The staircase reads 4 mV high at +8, so the model takes +7 (24.5 mV against 28 mV, for
    # 25 mV) and settles it at 21 mV, then takes and settles +8, which holds.
    assert seed.runs[:2] == [("path", 7), ("path", 8)]
    assert sorted(seed.runs[2:]) == [("o", -11), ("x", 4)]
    assert runs == 4
    assert seed.predicted == {"path": path_code(8), "trim_e": 0, "trim_o": trim_code(-11), "trim_x": trim_code(4)}
    common = seed.settled[path_code(8)][1]
    assert seed.threshold("o", trim_code(-11), common) == pytest.approx(25.0)
    assert seed.threshold("x", trim_code(4), common) == pytest.approx(20.0)
    assert seed.threshold("e", 0, common) == 25.0
    assert seed.stable({key: linear_steps() for key in "eox"})


def test_prediction_measures_again_where_the_probe_misled_the_model():
    # the probe reads the odd slicer's weight as 1, against 1.25 on transistors
    seed = Synthetic(lambda v: 3.0 * v, {"e": 25.0, "o": -30.0, "x": 60.0}, {"e": 1.0, "o": 1.25, "x": 2.0})
    seed.probes["o"][trim_code(2)] = -40.0
    steps = {key: linear_steps() for key in "eox"}
    seed.predict(steps)
    assert [run for run in seed.runs if run[0] == "o"] == [("o", -11), ("o", -9)]
    assert seed.predicted["trim_o"] == trim_code(-9)
    assert seed.stable(steps)


def start_seed(monkeypatch, thresholds):
    """A seed at a 0.4 V common mode whose tracking runs answer through THRESHOLDS."""
    monkeypatch.setattr(offset.blocks, "thresholds", thresholds)
    seed = offset.Seed(None, 101)
    seed.corner = lambda stage: None
    seed.common = 0.4
    return seed


def test_start_run_falls_back_to_code_zero_alone(monkeypatch):
    calls = []

    def thresholds(corner, common, key, codes, clock_to_q):
        calls.append(list(codes))
        if len(codes) > 1:
            raise offset.SimulationError("did not settle about its threshold at codes [2]")
        return {key: {0: 0.012}}, {}, {}

    seed = start_seed(monkeypatch, thresholds)
    seed.measure_start("o")
    assert calls == [[0, trim_code(2)], [0]]
    assert seed.threshold("o", 0, 0.4) == pytest.approx(12.0)
    assert seed.probes["o"] == {}


def test_start_run_keeps_code_zero_when_only_the_probe_missed(monkeypatch):
    calls = []

    def thresholds(corner, common, key, codes, clock_to_q):
        calls.append(list(codes))
        raise offset.tracking.Unsettled("did not settle about its threshold at codes [2]",
                                        [(0, 0.012), (trim_code(2), -0.005)], [trim_code(2)])

    seed = start_seed(monkeypatch, thresholds)
    seed.measure_start("o")
    assert calls == [[0, trim_code(2)]]
    assert seed.threshold("o", 0, 0.4) == pytest.approx(12.0)
    assert seed.probes["o"] == {}


def test_start_run_where_code_zero_missed_runs_it_again_alone(monkeypatch):
    calls = []

    def thresholds(corner, common, key, codes, clock_to_q):
        calls.append(list(codes))
        if len(codes) > 1:
            raise offset.tracking.Unsettled("did not settle about its threshold at codes [0]",
                                            [(0, 0.3), (trim_code(2), 0.29)], [0])
        return {key: {0: 0.012}}, {}, {}

    seed = start_seed(monkeypatch, thresholds)
    seed.measure_start("x")
    assert calls == [[0, trim_code(2)], [0]]
    assert seed.threshold("x", 0, 0.4) == pytest.approx(12.0)


def test_probe_enters_the_model_but_never_a_residual(monkeypatch):
    seed = start_seed(monkeypatch,
                      lambda corner, common, key, codes, clock_to_q: ({key: {0: 0.010, trim_code(2): -0.010}}, {}, {}))
    seed.measure_start("e")
    assert seed.points("e") == {0: pytest.approx(10.0), trim_code(2): pytest.approx(-10.0)}
    assert seed.threshold("e", trim_code(2), 0.4) is None
    seed.trims["e"].append((trim_code(-6), 0.41, 40.0))
    assert seed.points("e") == {0: pytest.approx(10.0), trim_code(-6): 40.0}


# the model that answers the search

def muted_lane(differential, thresholds, noise_mv=0.0, seed=1):
    return offset_search.MutedLane([differential] * 128, {key: [value] * 64 for key, value in thresholds.items()},
                                   noise_mv, seed)


def test_slicer_decides_one_above_its_threshold():
    lane = muted_lane(10.0, {"e": 5.0, "o": 15.0, "x": 10.0})
    assert lane.decisions() == (True, False, False)
    assert lane.word() == (0x55, 0x0)
    lane = muted_lane(10.0, {"e": 15.0, "o": 5.0, "x": 9.0})
    assert lane.word() == (0xAA, 0xF)


def test_model_reads_the_tables_at_the_pin_codes():
    path = [0.0] * 128
    path[path_code(-3)] = 30.0
    trims = {key: [100.0] * 64 for key in "eox"}
    trims["o"][trim_code(-2)] = 20.0
    lane = offset_search.MutedLane(path, trims, noise_mv=0.0)
    lane.set_codes(path=path_code(-3), trim_o=trim_code(-2))
    assert lane.decisions() == (False, True, False)
    lane.set_codes(trim_o=trim_code(2))
    assert lane.decisions() == (False, False, False)


def test_model_refuses_a_threshold_code_and_gives_zeros_after_mute():
    lane = muted_lane(10.0, {"e": 5.0, "o": 5.0, "x": 5.0})
    lane.set_codes(thr=3)
    with pytest.raises(offset_search.ModelError):
        lane.word()
    lane.set_codes(thr=0, mute=0)
    assert lane.word() == (0, 0)


def ones_fraction(words):
    d_ones = [sum(d >> bit & 1 for d, _ in words for bit in range(start, 8, 2)) / (4 * len(words))
              for start in (0, 1)]
    return (*d_ones, sum(e >> bit & 1 for _, e in words for bit in range(4)) / (4 * len(words)))


def test_noise_grades_the_ones_density_about_the_threshold():
    # 2 mV above the even threshold, 2 mV under the odd one and on the error one, at 4 mV rms
    lane = muted_lane(10.0, {"e": 8.0, "o": 12.0, "x": 10.0}, noise_mv=4.0, seed=7)
    even, odd, error = ones_fraction([lane.word() for _ in range(4000)])
    assert even == pytest.approx(0.6915, abs=0.02)
    assert odd == pytest.approx(0.3085, abs=0.02)
    assert error == pytest.approx(0.5, abs=0.02)


def test_noise_is_fixed_by_the_seed_and_shared_by_the_even_and_error_slicers():
    words = [[lane.word() for _ in range(200)]
             for lane in (muted_lane(10.0, {"e": 9.0, "o": 11.0, "x": 9.0}, 4.0, seed)
                          for seed in (3, 3, 4))]
    assert words[0] == words[1]
    assert words[0] != words[2]
    for d, e in words[0]:
        assert all((d >> (2 * k) & 1) == (e >> k & 1) for k in range(4))


@pytest.mark.parametrize("noise", [-1.0, math.nan, math.inf, "4"])
def test_model_refuses_a_noise_that_is_negative_or_not_a_number(noise):
    with pytest.raises(offset_search.ModelError):
        offset_search.MutedLane([0.0] * 128, {k: [0.0] * 64 for k in "eox"}, noise)


@pytest.mark.parametrize("path, trims", [([0.0] * 127, {k: [0.0] * 64 for k in "eox"}),
                                         ([0.0] * 128, {"e": [0.0] * 64, "o": [0.0] * 64}),
                                         ([math.nan] * 128, {k: [0.0] * 64 for k in "eox"})])
def test_model_refuses_short_missing_or_nan_tables(path, trims):
    with pytest.raises(offset_search.ModelError):
        offset_search.MutedLane(path, trims)


# the logic's result

def outcome(**changes):
    record = {"ended": True, "fail": False, "cause": "none", "state": "settle", "cycles": 4301,
              "codes": {"path": path_code(-5), "trim_e": trim_code(3), "trim_o": 0, "trim_x": trim_code(-7), "mute": 0}}
    record.update(changes)
    return record


def write_result(folder, seeds):
    path = folder / "result.json"
    path.write_text(json.dumps({"seeds": {str(seed): value for seed, value in seeds.items()}}))
    return path


def test_result_is_read_for_every_seed(tmp_path):
    shutil.copy(CASES / "offset_result.json", tmp_path / "result.json")
    found = offset.read_search(tmp_path / "result.json", SEEDS)
    assert set(found) == set(SEEDS)
    assert found[101]["codes"]["trim_x"] == trim_code(-7)
    assert found[103]["cause"] == "trim_o_range"


@pytest.mark.parametrize("change", [
    {"codes": {"path": 5, "trim_e": 0, "trim_o": 0, "mute": 0}},
    {"codes": {"path": 128, "trim_e": 0, "trim_o": 0, "trim_x": 0, "mute": 0}},
    {"codes": {"path": "5", "trim_e": 0, "trim_o": 0, "trim_x": 0, "mute": 0}},
    {"fail": "no"},
    {"ended": None},
])
def test_garbled_outcome_fails(tmp_path, change):
    path = write_result(tmp_path, {seed: outcome(**change) if seed == 102 else outcome() for seed in SEEDS})
    with pytest.raises(offset.OffsetError, match="102"):
        offset.read_search(path, SEEDS)


def test_missing_seed_error_or_file_fails(tmp_path):
    path = write_result(tmp_path, {101: outcome(), 103: outcome()})
    with pytest.raises(offset.OffsetError, match="102"):
        offset.read_search(path, SEEDS)
    path = write_result(tmp_path, {101: outcome(), 102: {"error": "unknown code output"}, 103: outcome()})
    with pytest.raises(offset.OffsetError, match="unknown code output"):
        offset.read_search(path, SEEDS)
    (tmp_path / "broken.json").write_text('{"seeds": {"101": ')
    with pytest.raises(offset.OffsetError):
        offset.read_search(tmp_path / "broken.json", SEEDS)
    with pytest.raises(offset.OffsetError):
        offset.read_search(tmp_path / "absent.json", SEEDS)


# failed seeds

def test_failed_seeds_are_named_by_cause():
    assert offset.failed(outcome()) is None
    assert "path_range" in offset.failed(outcome(fail=True, cause="path_range"))
    assert "no end" in offset.failed(outcome(ended=False, state="trim_cal"))
    limit = outcome()
    limit["codes"]["trim_o"] = trim_code(-31)
    assert "trim_o" in offset.failed(limit)
    limit = outcome()
    limit["codes"]["path"] = path_code(63)
    assert "path" in offset.failed(limit)


def seed_with(number, outcome_record, differential, thresholds, common=0.4):
    seed = offset.Seed(None, number)
    codes = outcome_record["codes"]
    seed.outcome = outcome_record
    seed.path = {0: differential + 50.0}
    seed.common = common
    seed.settled = {codes["path"]: (differential, common + 0.02)}
    for key, value in thresholds.items():
        seed.trims[key] = [(0, common, 0.0), (codes[f"trim_{key}"], common, value + 100.0),
                           (codes[f"trim_{key}"], common + 0.02, value)]
    seed.rounds = 1
    return seed


def test_thresholds_are_taken_at_the_chosen_path_codes_common_mode():
    seed = seed_with(101, outcome(), 5.0, {"e": 4.0, "o": 6.0, "x": 5.5})
    differential, thresholds = seed.chosen()
    assert differential == 5.0
    assert thresholds == {"e": 4.0, "o": 6.0, "x": 5.5}
    assert seed.threshold("e", 0, 0.4 + offset.COMMON_MATCH / 2) == 0.0
    assert seed.threshold("e", 0, 0.4 + 2 * offset.COMMON_MATCH) is None
    seed.trims["o"] = seed.trims["o"][:2]
    with pytest.raises(offset.OffsetError, match="odd"):
        seed.trimmed_offsets()


def test_a_failed_seed_is_counted_and_its_residual_enters_the_worst():
    good = outcome()
    bad = outcome(fail=True, cause="trim_o_range")
    bad["codes"]["trim_o"] = trim_code(-31)
    seeds = {101: seed_with(101, good, 5.0, {"e": 4.0, "o": 6.0, "x": 5.5}),
             102: seed_with(102, bad, 5.0, {"e": 4.0, "o": -40.0, "x": 5.5}),
             103: seed_with(103, good, -3.0, {"e": -2.0, "o": -4.0, "x": -3.0})}
    records = [seeds[number].record() for number in SEEDS]
    assert [record["seed"] for record in records if record["failed"]] == [102]
    value, seed, key = offset.worst({number: seeds[number].trimmed_offsets() for number in SEEDS}, SEEDS)
    assert (value, seed, key) == (45.0, 102, "o")
    assert "calibration failed" in seeds[102].line()
    assert records[0]["raw_mv"]["even"] == pytest.approx(55.0)


def test_model_miss_is_more_than_half_the_local_step():
    steps = {key: linear_steps(6.0) for key in "eox"}
    seed = offset.Seed(None, 101)
    seed.path = {path_code(v): 2.0 * v for v in (-63, -8, 0, 8, 63)}
    seed.common = 0.4
    for key in "eox":
        seed.trims[key] = [(0, 0.4, 1.0)]
    seed.tables(steps)
    record = outcome()
    record["codes"].update(path=path_code(-8), trim_e=trim_code(2), trim_o=trim_code(2), trim_x=trim_code(2))
    seed.outcome = record
    # measured steps near +2: even 5.5 mV, odd 8.5 mV, error 6 mV
    seed.settled = {path_code(-8): (-16.0 + 2.0, 0.41)}
    seed.trims["e"].append((trim_code(2), 0.41, -11.0 + 1.0))
    seed.trims["o"].append((trim_code(2), 0.41, -11.0 - 5.0))
    seed.trims["x"].append((trim_code(2), 0.41, -11.0))
    assert seed.model_misses(steps) == ["trim_o +2 by -5.00 mV"]
    seed.settled = {path_code(-8): (-16.0 - 3.0, 0.41)}
    assert seed.model_misses(steps)[0] == "path -8 by -3.00 mV"


def test_trim_step_is_the_weighted_step_at_the_chosen_code():
    steps = {key: linear_steps(6.0) for key in "eox"}
    seed = offset.Seed(None, 101)
    record = outcome()
    record["codes"].update(trim_e=trim_code(2), trim_o=trim_code(2), trim_x=trim_code(0))
    seed.outcome = record
    seed.trims = {"e": [(0, 0.4, 1.0), (trim_code(2), 0.4, 1.0 - 2 * 6.0)],
                  "o": [(0, 0.4, 1.0), (trim_code(2), 0.4, 1.0 - 2 * 9.0)],
                  "x": [(0, 0.4, 1.0)]}
    found = seed.trim_steps(steps)
    assert found["e"] == pytest.approx(6.0)
    assert found["o"] == pytest.approx(9.0)
    assert found["x"] == pytest.approx(6.0)
    assert offset.worst({101: found}, (101,))[:2] == (pytest.approx(9.0), 101)


class Base:
    def __init__(self, folder, corner):
        self.folder, self.info, self.cpu, self.retries, self.seed = folder, {"corner": corner}, {}, [], 1


@pytest.mark.parametrize("corner, expected", [("fast", ("trim",)), ("slow", ()), ("typical", ())])
def test_references_go_to_operating_points_only_where_the_walk_stops(tmp_path, monkeypatch, corner, expected):
    asked = []

    def transfer(corner, common, operating_points=()):
        asked.append(tuple(operating_points))
        steps = [1e-3 * offset.signed(code, 6) for code in range(64)]
        return {key: steps for key in "eoxh"}, 0.0

    monkeypatch.setattr(offset.tracking, "reference_transfer", transfer)
    seed = offset.Seed(Base(tmp_path, corner), 101)
    seed.common = 0.45
    found = offset.references(seed)
    assert asked == [expected]
    assert found["e"][trim_code(3)] == pytest.approx(3.0)


@pytest.mark.parametrize("corner, number, expected", [("fast", 107, {"path_negative": 15e-12}), ("fast", 106, None),
                                                      ("typical", 107, None)])
def test_path_staircases_of_a_seed_take_their_listed_step(tmp_path, monkeypatch, corner, number, expected):
    asked = []

    def transfer(corner, codes, steps=None):
        asked.append(steps)
        diff = [offset.signed(code, 7) * 1e-3 for code in codes]
        return diff, {"slicer_each": [0.45] * len(codes), "drift_mv": 0.0}

    monkeypatch.setattr(offset.blocks, "path_transfer", transfer)
    seed = offset.Seed(Base(tmp_path, corner), number)
    seed.measure_path()
    assert asked == [expected]
    assert seed.common == 0.45
