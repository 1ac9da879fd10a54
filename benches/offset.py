#!/usr/bin/env python3
"""Offset bench: path and slicer offsets under mute over 20 mismatch seeds, with the codes that
rx_logic's calibration finds on a model built from transistor measurements of each seed.

Run by signoff as a command bench. Decks, raw files, the logic's runs and offset.json go to
$SIGNOFF_DIR."""

import copy
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ebetail import blocks, mismatch, tracking, training  # noqa: E402
from ebetail.bench import BenchFailed, cpu_figures, cpu_seconds, figure, log  # noqa: E402
from ebetail.ngspice import SimulationError, workers  # noqa: E402

SEEDS = tuple(range(101, 121))
SLICERS = {"e": "even", "o": "odd", "x": "error"}
PATH_WIDTH, TRIM_WIDTH = 7, 6
PATH_LIMIT, TRIM_LIMIT = 63, 31

# The staircase visits every fourth signed path code and both ends, a quarter of the CPU
# time of all 128 codes. Codes between are interpolated for the search, and the code it
# chooses is then measured in a run of its own.
PATH_SIGNED = sorted(set(range(-60, 61, 4)) | {-PATH_LIMIT, PATH_LIMIT})

# Each slicer's weight of refp - refn against its input pair spans 0.6 to 2.7 over the
# seeds at typical, so the start run tracks trim code +2 after code 0 to measure it. +2
# moves the threshold by under 28 mV at typical, inside the short search's reach after a
# code change. That search read up to 26% short of a run of its own, so the probe enters
# the model and never a residual.
PROBE = 2

# settled path runs that may move the predicted path code before the trims are predicted,
# and rounds of predicted trim codes measured before the search
PATH_TRIES = 4
TRIM_TRIES = 3

# searches a seed may take, the first and two more after a model miss
ROUNDS = 3

# The plan's trim LSB at the slicer input. The worst step over the seeds is judged
# against 1.5 times it.
NOMINAL_TRIM_STEP_MV = 4.0

# Reference walks of the reference seed that go straight to DC operating points. Seed
# 101's trim walk at fast stops with 'timestep too small' at 30 ps and at both retries
# (15 and 7.5 ps), as in a whole sign-off run (design notes) and again on commit 7f303fb
# at the change from code 24 to 23, before its operating points give the references.
REFERENCE_OPERATING_POINTS = {"fast": ("trim",)}

# Largest steps of path staircases that stop at the usual 60 ps. Seed 107's negative
# staircase at fast stopped with 'timestep too small' at 60 and 30 ps and ran at 15 ps, in
# the runs of commits 7f303fb and db72668.
PATH_STEPS = {("fast", 107): {"path_negative": 15e-12}}

# thresholds measured within this of a common mode count as measured at it (V)
COMMON_MATCH = 1e-3

# rms noise at the slicer input of the table model that the logic's search runs on (mV)
SEARCH_NOISE_MV = 4.0

# The no-draw part has no calibration, so its path code is the nearest to a zero
# differential of +0, +1 and -1, which holds it at every corner.
UNDRAWN_PATH_CODES = (0, 1, 65)

TOP = "logic_top"
SEARCH_MODULE = "offset_search"
SEARCH_KEYS = ("ended", "fail", "cause", "state", "codes")


class OffsetError(BenchFailed):
    """A measurement or the logic's result cannot be used."""


def signed(code, width):
    return blocks.signed(code, width)


def raw(value, width):
    return blocks.sign_magnitude(value, width)


# model tables

def path_table(points):
    """Slicer-input differential (mV) at all 128 raw path codes from measured {raw code: mV},
    linear in the signed code between measured codes."""
    if not points:
        raise OffsetError("no measured path code")
    by_value = {}
    for code, value in points.items():
        if not math.isfinite(value):
            raise OffsetError(f"path code {code} measured {value} mV")
        by_value.setdefault(signed(code, PATH_WIDTH), []).append(value)
    known = sorted(by_value)
    levels = [float(np.mean(by_value[v])) for v in known]
    table = []
    for code in range(1 << PATH_WIDTH):
        if code in points:
            table.append(float(points[code]))
            continue
        value = signed(code, PATH_WIDTH)
        if value < known[0] or value > known[-1]:
            raise OffsetError(f"path code {value:+d} lies outside the measured codes")
        table.append(float(np.interp(value, known, levels)))
    return table


def reference_steps(references):
    """{slicer: change of refp - refn (mV) from trim code 0 at each raw code} from
    reference_transfer's {part: [V by raw code]}. A positive code must raise refp - refn
    and a negative one lower it."""
    steps = {}
    for key in SLICERS:
        values = references.get(key) if isinstance(references, dict) else None
        if not isinstance(values, (list, tuple)) or len(values) != 1 << TRIM_WIDTH:
            raise OffsetError(f"the {SLICERS[key]} slicer's reference nodes are not {1 << TRIM_WIDTH} values")
        if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
            raise OffsetError(f"the {SLICERS[key]} slicer's reference nodes hold {values!r}")
        change = [float(values[code] - values[0]) * 1e3 for code in range(1 << TRIM_WIDTH)]
        wrong = [signed(code, TRIM_WIDTH) for code in range(1, 1 << TRIM_WIDTH)
                 if code != 1 << (TRIM_WIDTH - 1) and not change[code] * signed(code, TRIM_WIDTH) > 0]
        if wrong:
            raise OffsetError(f"the {SLICERS[key]} slicer's refp - refn moves the wrong way at trim codes {wrong}")
        steps[key] = change
    return steps


def trim_table(measured, steps):
    """One slicer's threshold (mV) at all 64 raw trim codes from measured {raw code: mV} and
    STEPS, the change of refp - refn (mV) from code 0 at each raw code. The threshold falls
    by the weight times that change. Each measured code gives the weight there, codes
    between take it linear in the signed code and codes beyond the nearest. With code 0
    alone the weight is 1. Measured codes keep their value."""
    if 0 not in measured:
        raise OffsetError("the slicer has no threshold at trim code 0")
    for code, value in measured.items():
        if not math.isfinite(value):
            raise OffsetError(f"trim code {code} measured {value} mV")
    zero = measured[0]
    weights = {}
    for code, value in measured.items():
        level = signed(code, TRIM_WIDTH)
        if not level:
            continue
        weight = (zero - value) / steps[code]
        if not weight > 0:
            raise OffsetError(f"trim code {level:+d} moves the threshold by {value - zero:+.2f} mV, "
                              f"against {steps[code]:+.2f} mV of refp - refn")
        weights[level] = weight
    known = sorted(weights) or [0]
    gains = [weights[level] for level in known] if weights else [1.0]
    table = []
    for code in range(1 << TRIM_WIDTH):
        if code in measured:
            table.append(float(measured[code]))
            continue
        weight = float(np.interp(signed(code, TRIM_WIDTH), known, gains))
        table.append(float(zero - weight * steps[code]))
    return table


# the logic's search, step by step on the model

def offset_pins(offset, width):
    """Sign-magnitude pins of an offset-binary code; offset 0 clamps to the most negative."""
    half = 1 << (width - 1)
    if offset >= half:
        return offset - half
    return (1 << width) - 1 if offset == 0 else half | (half - offset)


def successive_approximation(width, ones, nearness=None):
    """Pin code where the search ends: from the middle, the trial bit is dropped when
    ONES(pins) holds (more ones than zeros) and kept otherwise. One more step then takes
    the nearer of the last two codes c and c + 1 (offset binary), by NEARNESS(pins), which
    grows with how far that code's ones density lies from one half. c + 1 must be strictly nearer, and at the
    top of the range, which has no c + 1, c stays. Without NEARNESS the densities are 0 or 1,
    as on a lane without noise, and the search keeps c."""
    offset = 1 << (width - 1)
    for bit in range(width - 1, -1, -1):
        if ones(offset_pins(offset, width)):
            offset &= ~(1 << bit)
        if bit:
            offset |= 1 << (bit - 1)
    if nearness is not None and offset < (1 << width) - 1:
        if nearness(offset_pins(offset + 1, width)) < nearness(offset_pins(offset, width)):
            offset += 1
    return offset_pins(offset, width)


def ones_density(margin_mv, noise_mv):
    """Chance that a slicer decides 1 with the input margin_mv above its threshold."""
    if noise_mv == 0:
        return float(margin_mv > 0)
    return 0.5 * (1.0 + math.erf(margin_mv / (noise_mv * math.sqrt(2.0))))


def predicted_codes(model, noise_mv=SEARCH_NOISE_MV):
    """The codes that rx_logic's calibration ends on for a table model whose slicers see
    Gaussian noise of noise_mv rms: the path on the pooled ones density of the three
    slicers at trim code 0, then each trim on its own slicer. A slicer decides 1 when the
    differential is above its threshold.

    For one slicer the density nearer one half belongs to the code whose threshold lies
    nearer the input, whatever the noise, so the trims take the nearer code by that
    distance. The path's three thresholds can lie within a few rms of each other, so its
    densities are added up with the noise. Without noise every search keeps c."""
    path, trims = model["path_mv"], model["trim_mv"]
    noisy = noise_mv > 0

    def pooled(code):
        return sum(ones_density(path[code] - trims[key][0], noise_mv) for key in SLICERS) / len(SLICERS)

    chosen = successive_approximation(PATH_WIDTH, lambda code: pooled(code) > 0.5,
                                      (lambda code: abs(pooled(code) - 0.5)) if noisy else None)
    level = path[chosen]
    codes = {"path": chosen}
    for key in SLICERS:
        table = trims[key]
        codes[f"trim_{key}"] = successive_approximation(
            TRIM_WIDTH, lambda code, table=table: level > table[code],
            (lambda code, table=table: abs(level - table[code])) if noisy else None)
    return codes


# residuals and worst cases

def residuals(differential_mv, thresholds_mv):
    """Each slicer's offset: the slicer-input differential less its threshold (mV)."""
    found = {}
    for key in SLICERS:
        if key not in thresholds_mv:
            raise OffsetError(f"no threshold of the {SLICERS[key]} slicer")
        value = float(differential_mv) - float(thresholds_mv[key])
        if not math.isfinite(value):
            raise OffsetError(f"the {SLICERS[key]} slicer's offset is {value}")
        found[key] = value
    return found


def worst(table, seeds=SEEDS):
    """(abs value, seed, slicer) of the largest abs offset in {seed: {slicer: mV}}; every
    seed and slicer must be there and finite."""
    missing = [seed for seed in seeds if seed not in table]
    if missing:
        raise OffsetError(f"no offsets for seeds {missing}")
    found = None
    for seed in seeds:
        for key in SLICERS:
            value = table[seed].get(key)
            if value is None or not math.isfinite(value):
                raise OffsetError(f"seed {seed}: the {SLICERS[key]} slicer's offset is {value}")
            if found is None or abs(value) > found[0]:
                found = (abs(value), seed, key)
    if found is None:
        raise OffsetError("no seeds")
    return found


def spread(table, seeds=SEEDS):
    """(least, median, most) of {seed: value}; every seed must be there and finite."""
    missing = [seed for seed in seeds if seed not in table]
    if missing:
        raise OffsetError(f"no value for seeds {missing}")
    values = [table[seed] for seed in seeds]
    if not values or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise OffsetError(f"values over the seeds: {values}")
    return min(values), float(np.median(values)), max(values)


def failed(outcome):
    """Why a seed's calibration failed, or None: the logic's FAIL, a code at its range
    limit, or a search that never ended."""
    codes = outcome["codes"]
    if not outcome["ended"]:
        return f"no end in state {outcome['state']}"
    if outcome["fail"]:
        return f"FAIL, cause {outcome['cause']}"
    if abs(signed(codes["path"], PATH_WIDTH)) >= PATH_LIMIT:
        return "path at its limit"
    for key in SLICERS:
        if abs(signed(codes[f"trim_{key}"], TRIM_WIDTH)) >= TRIM_LIMIT:
            return f"trim_{key} at its limit"
    return None


# the logic's search

def read_search(path, seeds):
    """{seed: outcome} from the search's result file, each outcome checked."""
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise OffsetError(f"no readable search result in {path} ({error})") from None
    found = record.get("seeds") if isinstance(record, dict) else None
    if not isinstance(found, dict):
        raise OffsetError(f"{path} holds no seeds")
    outcomes = {}
    for seed in seeds:
        outcome = found.get(str(seed))
        if not isinstance(outcome, dict):
            raise OffsetError(f"{path}: no result for seed {seed}")
        if "error" in outcome:
            raise OffsetError(f"{path}: seed {seed}: {outcome['error']}")
        if any(key not in outcome for key in SEARCH_KEYS):
            raise OffsetError(f"{path}: seed {seed} lacks one of {', '.join(SEARCH_KEYS)}")
        if not isinstance(outcome["ended"], bool) or not isinstance(outcome["fail"], bool):
            raise OffsetError(f"{path}: seed {seed} has no verdict")
        codes = outcome["codes"]
        for name, width in (("path", PATH_WIDTH), ("trim_e", TRIM_WIDTH), ("trim_o", TRIM_WIDTH),
                            ("trim_x", TRIM_WIDTH), ("mute", 1)):
            value = codes.get(name) if isinstance(codes, dict) else None
            if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value < 1 << width:
                raise OffsetError(f"{path}: seed {seed}: code {name} is {value!r}")
        outcomes[seed] = outcome
    return outcomes


class Logic:
    """rx_logic built once for Icarus, and one search run a round over several seeds."""

    def __init__(self, folder):
        self.folder = folder
        try:
            self.built = training.build(folder)
        except training.BenchError as error:
            raise OffsetError(str(error)) from None

    def search(self, name, tables):
        """Run the calibration on each {seed: {"path_mv": [...], "trim_mv": {...}}}."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        models, result = folder / "models.json", folder / "result.json"
        models.write_text(json.dumps({str(seed): table for seed, table in tables.items()}))
        result.unlink(missing_ok=True)
        env = {"OFFSET_MODELS": str(models), "OFFSET_RESULT": str(result), "OFFSET_NOISE_MV": str(SEARCH_NOISE_MV),
               "COCOTB_RANDOM_SEED": "1", "COCOTB_REWRITE_ASSERTION_FILES": ""}
        runner = copy.copy(self.built)
        try:
            runner.test(test_module=SEARCH_MODULE, hdl_toplevel=TOP, build_dir=self.folder / "sim_build",
                        test_dir=folder, extra_env=env, results_xml="results.xml", log_file=folder / "sim.log")
        except (Exception, SystemExit) as error:
            raise OffsetError(f"search {name}: simulator stopped ({error}); see {folder / 'sim.log'}") from None
        return read_search(result, tables)


# transistor runs of one seed

def local_half_step(table, code):
    """Half the mean step (mV) between a trim code and its signed neighbours in TABLE."""
    level = signed(code, TRIM_WIDTH)
    steps = [abs(table[raw(level + move, TRIM_WIDTH)] - table[code])
             for move in (-1, 1) if abs(level + move) <= TRIM_LIMIT]
    return float(np.mean(steps)) / 2


class Seed:
    """One seed's corner, its measured points and its calibration.

    The slicer thresholds depend on the slicer-input common mode, which moves with the
    path code, so every threshold is kept with the common mode it was measured at. The
    start runs take the common mode of the path code nearest a zero differential; the
    predicted codes and the checks take that of the path code in question."""

    def __init__(self, base, seed):
        self.number = seed
        self.base = base
        self.path = {}          # raw path code: mV, staircase
        self.path_common = {}   # raw path code: V, staircase
        self.settled = {}       # raw path code: (mV, common mode V), a run of its own
        self.trims = {key: [] for key in SLICERS}   # (raw trim code, common mode V, mV), each the first code of its run
        self.probes = {key: {} for key in SLICERS}  # raw trim code: mV, for the model only
        self.common = None
        self.predicted = None
        self.outcome = None
        self.rounds = 0
        self.misses = []
        self.history = []
        self.model = None
        self.cpu = {}
        self.cursors = {}   # peaking code: (h0, h1) in V
        self.peak = None
        self.gain = None

    def corner(self, stage):
        corner = copy.copy(self.base)
        corner.seed = self.number
        corner.folder = self.base.folder / f"seed{self.number}" / stage
        corner.folder.mkdir(parents=True, exist_ok=True)
        corner.cpu, corner.retries = {}, []
        self.cpu.setdefault(stage, []).append(corner.cpu)
        return corner

    def cpu_by_stage(self):
        return {stage: sum(sum(run.values()) for run in runs) for stage, runs in self.cpu.items()}

    def measure_path(self):
        codes = sorted(raw(value, PATH_WIDTH) for value in PATH_SIGNED)
        corner = self.corner("start")
        diff, common = blocks.path_transfer(corner, codes, PATH_STEPS.get((corner.info.get("corner"), self.number)))
        self.path = {code: float(value) * 1e3 for code, value in zip(codes, diff)}
        self.path_common = dict(zip(codes, common["slicer_each"]))
        nulling = min(self.path, key=lambda code: abs(self.path[code]))
        self.common = self.path_common[nulling]
        return common["drift_mv"]

    def measure_start(self, key):
        """Track one slicer at trim code 0 and then at the probe code, at the start's common
        mode. If the probe does not settle, code 0 stands from the same run and the model
        takes a weight of 1; if code 0 does not, it runs again alone."""
        probe = raw(PROBE, TRIM_WIDTH)
        try:
            found = blocks.thresholds(self.corner("start"), self.common, key, codes=[0, probe], clock_to_q=False)[0][key]
        except SimulationError as error:
            if isinstance(error, tracking.Unsettled) and 0 not in error.misses:
                # code 0 is decided before the probe's code is applied, so it stands
                log(f"seed {self.number}: {SLICERS[key]} slicer at trim code {PROBE:+d}: {error}; code 0 kept from the same run")
                self.trims[key].append((0, self.common, float(dict(error.table)[0]) * 1e3))
                return
            log(f"seed {self.number}: {SLICERS[key]} slicer at trim codes 0 and {PROBE:+d}: {error}; code 0 again alone")
            self.measure_threshold("start_alone", key, 0, self.common)
            return
        for code in (0, probe):
            if code not in found:
                raise OffsetError(f"seed {self.number}: no threshold of the {SLICERS[key]} slicer at code {code}")
        self.trims[key].append((0, self.common, float(found[0]) * 1e3))
        self.probes[key][probe] = float(found[probe]) * 1e3

    def measure_threshold(self, stage, key, code, common):
        found = blocks.thresholds(self.corner(stage), common, key, codes=[code], clock_to_q=False)[0][key]
        if code not in found:
            raise OffsetError(f"seed {self.number}: no threshold of the {SLICERS[key]} slicer at code {code}")
        self.trims[key].append((code, common, float(found[code]) * 1e3))

    def settle(self, stage, code):
        diff, common = blocks.path_transfer(self.corner(stage), [code])
        self.settled[code] = (float(diff[0]) * 1e3, common["slicer"])

    def threshold(self, key, code, common):
        """The last threshold measured at CODE within COMMON_MATCH of COMMON, or None."""
        found = [value for measured, level, value in self.trims[key]
                 if measured == code and abs(level - common) <= COMMON_MATCH]
        return found[-1] if found else None

    def points(self, key):
        """{code: mV} of a slicer for its model: the last run at each code, and the probe
        while no run has measured a code other than 0."""
        found = {code: value for code, _, value in self.trims[key]}
        if any(signed(code, TRIM_WIDTH) for code in found):
            return found
        return {**self.probes[key], **found}

    def tables(self, steps):
        path = {**self.path, **{code: value for code, (value, _) in self.settled.items()}}
        self.model = {"path_mv": path_table(path),
                      "trim_mv": {key: trim_table(self.points(key), steps[key]) for key in SLICERS}}
        return self.model

    def measure_slicers(self, stage, codes, common):
        """Track each slicer at its trim code in CODES at COMMON, where no run has yet;
        returns the number of runs."""
        needed = [key for key in SLICERS if self.threshold(key, codes[f"trim_{key}"], common) is None]
        if needed:
            with ThreadPoolExecutor(len(needed)) as pool:
                futures = [pool.submit(self.measure_threshold, stage, key, codes[f"trim_{key}"], common)
                           for key in needed]
                for future in futures:
                    future.result()
        return len(needed)

    def predict(self, steps):
        """Measure the codes that the search is expected to choose before it runs: the path
        code, settled, until the model's choice holds, then each slicer at its trim code and
        that path code's common mode, until the model with those points chooses them again.
        Returns the number of runs."""
        runs = 0
        for _ in range(PATH_TRIES):
            codes = predicted_codes(self.tables(steps))
            if codes["path"] in self.settled:
                break
            self.settle(f"path{signed(codes['path'], PATH_WIDTH):+d}", codes["path"])
            runs += 1
        for attempt in range(1, TRIM_TRIES + 1):
            codes = predicted_codes(self.tables(steps))
            if codes["path"] not in self.settled:
                self.settle(f"path{signed(codes['path'], PATH_WIDTH):+d}", codes["path"])
                runs += 1
            self.predicted = codes
            measured = self.measure_slicers(f"predicted{attempt}", codes, self.settled[codes["path"]][1])
            if not measured:
                break
            runs += measured
        return runs

    def stable(self, steps):
        """Whether the model chooses the predicted codes again now they are measured."""
        return self.predicted is not None and predicted_codes(self.tables(steps)) == self.predicted

    def check(self, stage):
        """Measure the differential at the chosen path code, then each slicer at its chosen
        trim code and that path code's common mode; returns the number of runs."""
        codes = self.outcome["codes"]
        runs = 0
        if codes["path"] not in self.settled:
            self.settle(stage, codes["path"])
            runs += 1
        return runs + self.measure_slicers(stage, codes, self.settled[codes["path"]][1])

    def chosen(self):
        """(differential, {slicer: threshold}) in mV at the chosen codes, all measured."""
        codes = self.outcome["codes"]
        differential, common = self.settled[codes["path"]]
        return differential, {key: self.threshold(key, codes[f"trim_{key}"], common) for key in SLICERS}

    def model_misses(self, steps):
        """Measured values at the chosen codes that the model missed by more than half a
        trim step there (the slicer's own step in its updated table; for the path, the
        least of the three)."""
        codes = self.outcome["codes"]
        differential, thresholds = self.chosen()
        updated = {key: trim_table(self.points(key), steps[key]) for key in SLICERS}
        halves = {key: local_half_step(updated[key], codes[f"trim_{key}"]) for key in SLICERS}
        misses = []
        error = differential - self.model["path_mv"][codes["path"]]
        if abs(error) > min(halves.values()):
            misses.append(f"path {signed(codes['path'], PATH_WIDTH):+d} by {error:+.2f} mV")
        for key in SLICERS:
            code = codes[f"trim_{key}"]
            error = thresholds[key] - self.model["trim_mv"][key][code]
            if abs(error) > halves[key]:
                misses.append(f"trim_{key} {signed(code, TRIM_WIDTH):+d} by {error:+.2f} mV")
        self.history.append({"search": self.rounds, "path_code": signed(codes["path"], PATH_WIDTH),
                             "trim_codes": {SLICERS[key]: signed(codes[f"trim_{key}"], TRIM_WIDTH) for key in SLICERS},
                             "misses": misses})
        return misses

    def trim_steps(self, steps):
        """{slicer: trim step (mV) at its chosen code}, the mean of the steps to its signed
        neighbours in the slicer's table, whose weights come from the measured codes."""
        codes = self.outcome["codes"]
        return {key: 2 * local_half_step(trim_table(self.points(key), steps[key]), codes[f"trim_{key}"])
                for key in SLICERS}

    def raw_offsets(self):
        """Offsets before any trim: the differential at path code 0 less each threshold at
        trim code 0, measured at the start's common mode."""
        return residuals(self.path[0], {key: self.start_threshold(key) for key in SLICERS})

    def start_threshold(self, key):
        value = self.threshold(key, 0, self.common)
        if value is None:
            raise OffsetError(f"seed {self.number}: no threshold of the {SLICERS[key]} slicer at trim code 0")
        return value

    def trimmed_offsets(self):
        differential, thresholds = self.chosen()
        for key, value in thresholds.items():
            if value is None:
                raise OffsetError(f"seed {self.number}: the {SLICERS[key]} slicer was not measured at its code")
        return residuals(differential, thresholds)

    def held(self):
        """Whether the search chose exactly the predicted codes."""
        return self.predicted is not None and all(self.predicted[name] == self.outcome["codes"][name]
                                                  for name in ("path", *(f"trim_{key}" for key in SLICERS)))

    def trained(self):
        """The codes that calibration chose, with the tap at 0 and tau at its nominal code."""
        codes = self.outcome["codes"]
        return {"path": codes["path"], "trim_e": codes["trim_e"], "trim_o": codes["trim_o"],
                "trim_x": codes["trim_x"], "tap": 0, "tau": 3}

    def measure_pulse(self, peak):
        self.cursors[peak] = blocks.short_pulse(self.corner("front"), self.trained(), peak, f"seed{self.number}")

    def measure_gain(self):
        """The summer's gain in place at the trained codes and the least-h1 peaking code."""
        self.peak = blocks.least_h1(self.cursors)
        self.gain = blocks.summer_gain(self.corner("front"), {**self.trained(), "peak": self.peak},
                                       f"seed{self.number}")

    def record(self):
        codes = self.outcome["codes"]
        differential, thresholds = self.chosen()
        probe = raw(PROBE, TRIM_WIDTH)
        predicted = self.predicted or {}
        return {
            "seed": self.number,
            "path_code": signed(codes["path"], PATH_WIDTH),
            "trim_codes": {SLICERS[key]: signed(codes[f"trim_{key}"], TRIM_WIDTH) for key in SLICERS},
            "differential_mv": differential,
            "common_mode_v": self.settled[codes["path"]][1],
            "thresholds_mv": {SLICERS[key]: value for key, value in thresholds.items()},
            "residual_mv": {SLICERS[key]: value for key, value in self.trimmed_offsets().items()},
            "raw_mv": {SLICERS[key]: value for key, value in self.raw_offsets().items()},
            "path_code0_mv": self.path[0],
            "start_common_mode_v": self.common,
            "thresholds_code0_mv": {SLICERS[key]: self.start_threshold(key) for key in SLICERS},
            "probe_mv": {SLICERS[key]: self.probes[key].get(probe) for key in SLICERS},
            "predicted_path_code": signed(predicted["path"], PATH_WIDTH) if predicted else None,
            "predicted_trim_codes": {SLICERS[key]: signed(predicted[f"trim_{key}"], TRIM_WIDTH)
                                     for key in SLICERS} if predicted else None,
            "failed": failed(self.outcome),
            "cause": self.outcome["cause"],
            "searches": self.history,
            "model_misses": self.misses,
            "pulse_cursors_mv": {str(peak): [value * 1e3 for value in pair] for peak, pair in sorted(self.cursors.items())},
            "peak_code": self.peak,
            "h0_mv": self.cursors[self.peak][0] * 1e3 if self.peak is not None else None,
            "summer_gain": self.gain,
            "cpu_s": self.cpu_by_stage(),
        }

    def line(self):
        codes = self.outcome["codes"]
        trims = " ".join(f"{key} {signed(codes[f'trim_{key}'], TRIM_WIDTH):+d}" for key in SLICERS)
        offsets = " ".join(f"{key} {value:+.2f}" for key, value in self.trimmed_offsets().items())
        text = f"seed {self.number}: path {signed(codes['path'], PATH_WIDTH):+d}, trims {trims}, residuals {offsets} mV"
        if self.rounds > 1:
            text += f", {self.rounds} searches"
        if self.misses:
            text += f", model still off ({'; '.join(self.misses)})"
        reason = failed(self.outcome)
        return text + (f", calibration failed ({reason})" if reason else "")


def run_jobs(pool, jobs):
    futures = [pool.submit(function, *arguments) for function, arguments in jobs]
    for future in futures:
        future.result()


def references(seed):
    """refp - refn steps of every slicer from one seed's reference nodes at its start common
    mode. They are resistor ratios, and seeds 101 and 105 and common modes 70 mV apart
    differed by under 0.03 mV at any code at typical, so one seed serves the corner."""
    corner = seed.corner("references")
    found, drift = tracking.reference_transfer(corner, seed.common,
                                               operating_points=REFERENCE_OPERATING_POINTS.get(corner.info.get("corner"), ()))
    log(f"reference nodes of seed {seed.number} at {seed.common:.4f} V: largest drift over the last fifth "
        f"of a step {drift * 1e3:.4f} mV")
    return reference_steps(found)


def undrawn(base):
    """(h0 in V, peaking code, summer gain, path code, CPU s) of the part with no draw, its
    decks run one after another beside the seeds' own."""
    corner = blocks.without_draw(base)
    corner.folder = base.folder / "nodraw"
    corner.folder.mkdir(parents=True, exist_ok=True)
    corner.cpu, corner.retries = {}, []
    diff, _ = blocks.path_transfer(corner, UNDRAWN_PATH_CODES)
    path = UNDRAWN_PATH_CODES[blocks.nulling_code(diff)]
    log(f"no draw: path codes +0, +1, -1 give {', '.join(f'{v * 1e3:+.2f}' for v in diff)} mV, path code "
        f"{signed(path, PATH_WIDTH):+d}")
    values = {"path": path, "tap": 0, "tau": 3}
    cursors = {peak: blocks.short_pulse(corner, values, peak, "nodraw") for peak in range(blocks.PEAK_CODES)}
    peak = blocks.least_h1(cursors)
    gain = blocks.summer_gain(corner, {**values, "peak": peak}, "nodraw")
    return cursors[peak][0], peak, gain, path, sum(corner.cpu.values())


def main():
    base = blocks.Corner.from_environment()
    seeds = {number: Seed(base, number) for number in SEEDS}
    before = cpu_seconds()
    logic = Logic(base.folder / "logic")
    logic_cpu = cpu_seconds() - before

    with ThreadPoolExecutor(workers()) as pool:
        # path staircase, then each slicer at trim code 0 and the probe, and the reference nodes
        drifts = dict(zip(SEEDS, pool.map(lambda seed: seed.measure_path(), seeds.values())))
        log(f"path staircases: largest drift over the last fifth of a step {max(drifts.values()):.3f} mV")
        reference_job = pool.submit(references, seeds[SEEDS[0]])
        run_jobs(pool, [(seed.measure_start, (key,)) for seed in seeds.values() for key in SLICERS])
        steps = reference_job.result()
        log("refp - refn at trim codes -31 and +31: " + ", ".join(
            f"{SLICERS[key]} {steps[key][raw(-TRIM_LIMIT, TRIM_WIDTH)]:+.1f} and {steps[key][raw(TRIM_LIMIT, TRIM_WIDTH)]:+.1f} mV"
            for key in SLICERS))

        # the codes the search should choose, measured before it runs
        runs = sum(pool.map(lambda seed: seed.predict(steps), seeds.values()))
        log(f"predicted codes: {runs} runs, measured and chosen again on "
            f"{sum(seed.stable(steps) for seed in seeds.values())} of {len(SEEDS)} seeds")

        # search, measure what it chose beyond the prediction, search again where the model missed
        pending = list(SEEDS)
        for round_number in range(1, ROUNDS + 1):
            tables = {number: seeds[number].tables(steps) for number in pending}
            before = cpu_seconds()
            outcomes = logic.search(f"search{round_number}", tables)
            logic_cpu += cpu_seconds() - before
            for number in pending:
                seeds[number].outcome = outcomes[number]
                seeds[number].rounds = round_number
            if round_number == 1:
                log(f"search 1 chose the predicted codes on {sum(seeds[n].held() for n in SEEDS)} of {len(SEEDS)} seeds")
            runs = sum(pool.map(lambda number: seeds[number].check(f"check{round_number}"), pending))
            missed = []
            for number in pending:
                seeds[number].misses = seeds[number].model_misses(steps)
                if seeds[number].misses:
                    missed.append(number)
            log(f"search {round_number}: {len(pending)} seeds, {runs} check runs, model missed on {len(missed)}")
            pending = missed
            if not pending:
                break

        # h0 and the summer's gain of every seed at its trained codes, and of the part with no draw
        undrawn_job = pool.submit(undrawn, base)
        run_jobs(pool, [(seeds[number].measure_pulse, (peak,)) for number in SEEDS for peak in range(blocks.PEAK_CODES)])
        run_jobs(pool, [(seeds[number].measure_gain, ()) for number in SEEDS])
        undrawn_h0, undrawn_peak, undrawn_gain, undrawn_path, undrawn_cpu = undrawn_job.result()

    records = []
    for number in SEEDS:
        log(seeds[number].line())
        records.append(seeds[number].record())
    failures = [number for number in SEEDS if failed(seeds[number].outcome)]
    if failures:
        log(f"calibration failed on seeds {', '.join(map(str, failures))}")
    raw_worst = worst({number: seeds[number].raw_offsets() for number in SEEDS})
    trimmed_worst = worst({number: seeds[number].trimmed_offsets() for number in SEEDS})
    step_worst = worst({number: seeds[number].trim_steps(steps) for number in SEEDS})
    log(f"worst raw offset {raw_worst[0]:.2f} mV (seed {raw_worst[1]}, {SLICERS[raw_worst[2]]} slicer), "
        f"worst residual {trimmed_worst[0]:.2f} mV (seed {trimmed_worst[1]}, {SLICERS[trimmed_worst[2]]} slicer), "
        f"largest trim step {step_worst[0]:.2f} mV (seed {step_worst[1]}, {SLICERS[step_worst[2]]} slicer)")

    stages = {}
    for seed in seeds.values():
        for stage, value in seed.cpu_by_stage().items():
            kind = stage.rstrip("0123456789").rstrip("+-")
            stages[kind] = stages.get(kind, 0.0) + value
    stages["logic"] = logic_cpu
    stages["nodraw"] = undrawn_cpu
    log("CPU by stage: " + ", ".join(f"{stage} {value:.0f} s" for stage, value in stages.items()))

    h0_least, h0_median, h0_most = spread({number: seeds[number].cursors[seeds[number].peak][0] for number in SEEDS})
    gain_least, _, gain_most = spread({number: seeds[number].gain for number in SEEDS})
    log("summer gain and h0 over the seeds: " + ", ".join(
        f"{number} {seeds[number].gain:.3f} {seeds[number].cursors[seeds[number].peak][0] * 1e3:.1f} mV "
        f"(peak {seeds[number].peak})" for number in SEEDS))
    log(f"no draw: h0 {undrawn_h0 * 1e3:.2f} mV at peak code {undrawn_peak}, summer gain {undrawn_gain:.4f}")

    cpu = cpu_seconds()
    summary = {"corner": base.info, "seeds": list(SEEDS), "path_codes_measured": PATH_SIGNED, "trim_probe_code": PROBE,
               "reference_seed": SEEDS[0], "reference_common_mode_v": seeds[SEEDS[0]].common,
               "reference_steps_mv": {SLICERS[key]: steps[key] for key in SLICERS},
               "raw_mv": raw_worst[0], "trimmed_mv": trimmed_worst[0], "trim_step_mv": step_worst[0],
               "trim_steps_mv": {str(number): seeds[number].trim_steps(steps) for number in SEEDS},
               "failed_seeds": failures, "cpu_s": cpu,
               "cpu_by_stage_s": stages, "table": records,
               "no_draw": {"h0_mv": undrawn_h0 * 1e3, "peak_code": undrawn_peak, "summer_gain": undrawn_gain,
                           "path_code": signed(undrawn_path, PATH_WIDTH)}}
    (base.folder / "offset.json").write_text(json.dumps(summary, indent=1))
    figure("raw_mv", raw_worst[0])
    figure("trimmed_mv", trimmed_worst[0])
    figure("samples", len(records))
    figure("trim_step_mv", step_worst[0])
    figure("trim_step_ratio", step_worst[0] / NOMINAL_TRIM_STEP_MV)
    figure("failed_seeds", len(failures))
    figure("summer_gain_least", gain_least)
    figure("summer_gain_most", gain_most)
    figure("summer_gain_no_draw", undrawn_gain)
    figure("h0_mv_least", h0_least * 1e3)
    figure("h0_mv_median", h0_median * 1e3)
    figure("h0_mv_most", h0_most * 1e3)
    figure("h0_mv_no_draw", undrawn_h0 * 1e3)
    cpu_figures(cpu)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, mismatch.MismatchError, OffsetError, ValueError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
