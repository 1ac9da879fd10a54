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

from ebetail import blocks, mismatch, training  # noqa: E402
from ebetail.bench import BenchFailed, cpu_seconds, figure, log  # noqa: E402
from ebetail.ngspice import SimulationError, workers  # noqa: E402

SEEDS = tuple(range(101, 121))
SLICERS = {"e": "even", "o": "odd", "x": "error"}
PATH_WIDTH, TRIM_WIDTH = 7, 6
PATH_LIMIT, TRIM_LIMIT = 63, 31

# The staircase visits every fourth signed path code and both ends, a quarter of the CPU
# time of all 128 codes. Codes between are interpolated for the search, and the code it
# chooses is then measured in a run of its own.
PATH_SIGNED = sorted(set(range(-60, 61, 4)) | {-PATH_LIMIT, PATH_LIMIT})

# the trim's code-to-mV shape, from one full tracking run a corner
SHAPE_SEED = 101
SHAPE_PART = "e"

# searches a seed may take, the first and two more after a model miss
ROUNDS = 3

# thresholds measured within this of a common mode count as measured at it (V)
COMMON_MATCH = 1e-3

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


def trim_shape(reference):
    """Threshold change (mV) against trim code 0 at every raw trim code, from one full run."""
    missing = [code for code in range(1 << TRIM_WIDTH) if code not in reference]
    if missing:
        raise OffsetError(f"the trim shape lacks codes {missing}")
    return [float(reference[code] - reference[0]) for code in range(1 << TRIM_WIDTH)]


def trim_table(measured, shape):
    """One slicer's threshold (mV) at all 64 raw trim codes. Measured codes keep their value.
    Others take the threshold at code 0 plus the shape, corrected by the measured points'
    departure from it, linear in the signed code between them and proportional beyond."""
    if 0 not in measured:
        raise OffsetError("the slicer has no threshold at trim code 0")
    zero = measured[0]
    departure = {0: 0.0}
    for code, value in measured.items():
        if not math.isfinite(value):
            raise OffsetError(f"trim code {code} measured {value} mV")
        level = signed(code, TRIM_WIDTH)
        if level:
            departure[level] = value - zero - shape[code]
    known = sorted(departure)
    errors = [departure[v] for v in known]
    table = []
    for code in range(1 << TRIM_WIDTH):
        if code in measured:
            table.append(float(measured[code]))
            continue
        level = signed(code, TRIM_WIDTH)
        if level > known[-1]:
            error = errors[-1] * level / known[-1] if known[-1] > 0 else 0.0
        elif level < known[0]:
            error = errors[0] * level / known[0] if known[0] < 0 else 0.0
        else:
            error = float(np.interp(level, known, errors))
        table.append(float(zero + shape[code] + error))
    return table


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
        env = {"OFFSET_MODELS": str(models), "OFFSET_RESULT": str(result), "COCOTB_RANDOM_SEED": "1",
               "COCOTB_REWRITE_ASSERTION_FILES": ""}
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
    first runs take the common mode of the path code nearest a zero differential; the
    checks take that of the code the search chose."""

    def __init__(self, base, seed):
        self.number = seed
        self.base = base
        self.path = {}          # raw path code: mV, staircase
        self.path_common = {}   # raw path code: V, staircase
        self.settled = {}       # raw path code: (mV, common mode V), a run of its own
        self.trims = {key: [] for key in SLICERS}   # (raw trim code, common mode V, mV) in run order
        self.common = None
        self.outcome = None
        self.rounds = 0
        self.misses = []
        self.history = []
        self.model = None

    def corner(self, stage):
        corner = copy.copy(self.base)
        corner.seed = self.number
        corner.folder = self.base.folder / f"seed{self.number}" / stage
        corner.folder.mkdir(parents=True, exist_ok=True)
        corner.cpu, corner.retries = {}, []
        return corner

    def measure_path(self):
        codes = sorted(raw(value, PATH_WIDTH) for value in PATH_SIGNED)
        diff, common = blocks.path_transfer(self.corner("start"), codes)
        self.path = {code: float(value) * 1e3 for code, value in zip(codes, diff)}
        self.path_common = dict(zip(codes, common["slicer_each"]))
        nulling = min(self.path, key=lambda code: abs(self.path[code]))
        self.common = self.path_common[nulling]
        return common["drift_mv"]

    def measure_threshold(self, stage, key, codes, common):
        found = blocks.thresholds(self.corner(stage), common, key, codes=codes, clock_to_q=False)[0][key]
        for code in codes:
            if code not in found:
                raise OffsetError(f"seed {self.number}: no threshold of the {SLICERS[key]} slicer at code {code}")
            self.trims[key].append((code, common, float(found[code]) * 1e3))

    def threshold(self, key, code, common):
        """The last threshold measured at CODE within COMMON_MATCH of COMMON, or None."""
        found = [value for measured, level, value in self.trims[key]
                 if measured == code and abs(level - common) <= COMMON_MATCH]
        return found[-1] if found else None

    def points(self, key):
        """{code: mV} of a slicer for its model, the last run at each code."""
        return {code: value for code, _, value in self.trims[key]}

    def tables(self, shape):
        path = {**self.path, **{code: value for code, (value, _) in self.settled.items()}}
        self.model = {"path_mv": path_table(path),
                      "trim_mv": {key: trim_table(self.points(key), shape) for key in SLICERS}}
        return self.model

    def check(self, stage):
        """Measure the differential at the chosen path code, then each slicer at its chosen
        trim code and that path code's common mode; returns the number of runs."""
        codes = self.outcome["codes"]
        runs = 0
        if codes["path"] not in self.settled:
            diff, common = blocks.path_transfer(self.corner(stage), [codes["path"]])
            self.settled[codes["path"]] = (float(diff[0]) * 1e3, common["slicer"])
            runs += 1
        common = self.settled[codes["path"]][1]
        needed = [key for key in SLICERS if self.threshold(key, codes[f"trim_{key}"], common) is None]
        if needed:
            with ThreadPoolExecutor(len(needed)) as pool:
                futures = [pool.submit(self.measure_threshold, stage, key, [codes[f"trim_{key}"]], common)
                           for key in needed]
                for future in futures:
                    future.result()
        return runs + len(needed)

    def chosen(self):
        """(differential, {slicer: threshold}) in mV at the chosen codes, all measured."""
        codes = self.outcome["codes"]
        differential, common = self.settled[codes["path"]]
        return differential, {key: self.threshold(key, codes[f"trim_{key}"], common) for key in SLICERS}

    def model_misses(self, shape):
        """Measured values at the chosen codes that the model missed by more than half a
        trim step there (the slicer's own step in its updated table; for the path, the
        least of the three)."""
        codes = self.outcome["codes"]
        differential, thresholds = self.chosen()
        updated = {key: trim_table(self.points(key), shape) for key in SLICERS}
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

    def record(self):
        codes = self.outcome["codes"]
        differential, thresholds = self.chosen()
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
            "failed": failed(self.outcome),
            "cause": self.outcome["cause"],
            "searches": self.history,
            "model_misses": self.misses,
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


def main():
    base = blocks.Corner.from_environment()
    seeds = {number: Seed(base, number) for number in SEEDS}
    logic = Logic(base.folder / "logic")

    with ThreadPoolExecutor(workers()) as pool:
        # path staircase, then each slicer at trim code 0 and one slicer at every code
        drifts = dict(zip(SEEDS, pool.map(lambda seed: seed.measure_path(), seeds.values())))
        log(f"path staircases: largest drift over the last fifth of a step {max(drifts.values()):.3f} mV")
        jobs = []
        for number, seed in seeds.items():
            for key in SLICERS:
                codes = blocks.slicer_codes() if (number, key) == (SHAPE_SEED, SHAPE_PART) else [0]
                jobs.append((seed.measure_threshold, ("start", key, codes, seed.common)))
        run_jobs(pool, jobs)
        shape = trim_shape(seeds[SHAPE_SEED].points(SHAPE_PART))
        log(f"trim shape from seed {SHAPE_SEED}, {SLICERS[SHAPE_PART]} slicer: {shape[raw(-TRIM_LIMIT, TRIM_WIDTH)]:+.1f} "
            f"to {shape[raw(TRIM_LIMIT, TRIM_WIDTH)]:+.1f} mV")

        # search, measure at the chosen codes, search again where the model missed
        pending = list(SEEDS)
        for round_number in range(1, ROUNDS + 1):
            tables = {number: seeds[number].tables(shape) for number in pending}
            outcomes = logic.search(f"search{round_number}", tables)
            for number in pending:
                seeds[number].outcome = outcomes[number]
                seeds[number].rounds = round_number
            runs = sum(pool.map(lambda number: seeds[number].check(f"check{round_number}"), pending))
            missed = []
            for number in pending:
                seeds[number].misses = seeds[number].model_misses(shape)
                if seeds[number].misses:
                    missed.append(number)
            log(f"search {round_number}: {len(pending)} seeds, {runs} check runs, model missed on {len(missed)}")
            pending = missed
            if not pending:
                break

    records = []
    for number in SEEDS:
        log(seeds[number].line())
        records.append(seeds[number].record())
    failures = [number for number in SEEDS if failed(seeds[number].outcome)]
    if failures:
        log(f"calibration failed on seeds {', '.join(map(str, failures))}")
    raw_worst = worst({number: seeds[number].raw_offsets() for number in SEEDS})
    trimmed_worst = worst({number: seeds[number].trimmed_offsets() for number in SEEDS})
    log(f"worst raw offset {raw_worst[0]:.2f} mV (seed {raw_worst[1]}, {SLICERS[raw_worst[2]]} slicer), "
        f"worst residual {trimmed_worst[0]:.2f} mV (seed {trimmed_worst[1]}, {SLICERS[trimmed_worst[2]]} slicer)")

    cpu = cpu_seconds()
    summary = {"corner": base.info, "seeds": list(SEEDS), "shape_seed": SHAPE_SEED, "shape_slicer": SLICERS[SHAPE_PART],
               "trim_shape_mv": shape, "path_codes_measured": PATH_SIGNED,
               "raw_mv": raw_worst[0], "trimmed_mv": trimmed_worst[0], "failed_seeds": failures, "cpu_s": cpu,
               "table": records}
    (base.folder / "offset.json").write_text(json.dumps(summary, indent=1))
    figure("raw_mv", raw_worst[0])
    figure("trimmed_mv", trimmed_worst[0])
    figure("samples", len(records))
    figure("failed_seeds", len(failures))
    figure("cpu_s", cpu)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, mismatch.MismatchError, OffsetError, ValueError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
