#!/usr/bin/env python3
"""Seed runs of rx_logic's tau loop on the model, run by hand (too long for the sign-off).

    python3 benches/tau_seeds.py                    both sets, every seed, 3 jobs
    python3 benches/tau_seeds.py --seeds 20         the first 20 seeds of each set
    python3 benches/tau_seeds.py --set weak_signal

The slow set repeats the run that design review 19 asks for. It uses the slow parameter
file on its own pulse, with 3 or 5 mV rms of noise at the slicer input at every peaking
code, and tau started at code 0 or 7, over seeds 1 to 50. The review names no tail for
this run, so we keep the corner's own pulse. We start tau by writing TAU and its OVERRIDE
bit, then clearing the bit in DC_WAIT. tau cannot move before its phase of ADAPT, so this
is the same as starting it there, which is what a host would do.

The weak set covers design review 26 and 29. It uses the typical file with every pulse
scaled so that h0 at the peaking code of least abs(h1) is 85 mV, with 5 mV rms of noise
and tau from its reset code 3, over seeds 1 to 40. Each seed runs once on the scaled
pulse as it is (finding 26) and once with the pulse from h2 on replaced by an exponential
at 1.5% of h0 (finding 29). The review gives no time constant for that tail, so we take
440 ps, which is code 3 at typical and the tail at which the loop's early and late lags
balance.

Every run trains on PRBS7 to ready and stops 1 us later, since tau holds in READY. The
end tau is compared with the tau code whose full-code tap wave leaves the least residual
against the run's own pulse from lag 3 on, at the peaking code the run ended on. The
logic bench's tail cases use the same expectation. A run that does not reach ready still
has its end tau compared."""

import argparse
import json
import logging
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ebetail import model, pulse_changes  # noqa: E402
from ebetail.bench import source_commit  # noqa: E402
from ebetail.training import BenchError, build, simulate, work_dir  # noqa: E402

CASES = ROOT / "tests" / "cases"
SLOW_SEEDS = 50
WEAK_SEEDS = 40
AFTER_READY_CYCLES = 2000
WEAK_H0_MV = 85.0
WEAK_NOISE_MV = 5.0
WEAK_TAIL_S = 440e-12
WEAK_TAIL_SHARE = 0.015
WITHIN_CODES = 1
SETS = ("slow_tau", "weak_signal")


def plan(sets=SETS, seeds=None):
    """Every run of the chosen sets, each a dict with its set, group, seed, file and changes."""
    runs = []
    if "slow_tau" in sets:
        for noise_mv in (3.0, 5.0):
            for start in (0, 7):
                group = f"slow_{noise_mv:.0f}mv_tau{start}"
                changes = {"noise_mv": noise_mv, "tau_start": start}
                for seed in range(1, min(SLOW_SEEDS, seeds or SLOW_SEEDS) + 1):
                    runs.append({"set": "slow_tau", "group": group, "seed": seed, "corner": "slow",
                                 "changes": changes})
    if "weak_signal" in sets:
        for tail in (False, True):
            group = "weak_85mv_tail1.5pct" if tail else "weak_85mv_own"
            changes = {"h0_mv": WEAK_H0_MV, "noise_mv": WEAK_NOISE_MV}
            if tail:
                changes.update(tail_s=WEAK_TAIL_S, tail_h2_share=WEAK_TAIL_SHARE)
            for seed in range(1, min(WEAK_SEEDS, seeds or WEAK_SEEDS) + 1):
                runs.append({"set": "weak_signal", "group": group, "seed": seed, "corner": "typical",
                             "changes": changes})
    for run in runs:
        run["name"] = f"{run['group']}_seed{run['seed']}"
    return runs


def judge(end_tau, best_tau):
    """Miss of the end tau against its best fit (signed codes), and whether it is within one code."""
    miss = end_tau - best_tau
    return miss, abs(miss) <= WITHIN_CODES


def summarize(records):
    """Rows of runs, ready, tau within one code, the largest miss in codes and the latest
    ready time: each group in the order first met, then its set's total."""
    groups = {}
    totals = {}
    for record in records:
        for rows, key in ((groups, record["group"]), (totals, record["set"])):
            row = rows.setdefault(key, {"name": key, "set": record["set"], "runs": 0, "ready": 0,
                                        "within": 0, "worst_miss": 0, "latest_ready_us": None})
            row["runs"] += 1
            row["ready"] += bool(record["ready"])
            row["within"] += bool(record["within"])
            row["worst_miss"] = max(row["worst_miss"], abs(record["miss"]))
            if record["ready"]:
                row["latest_ready_us"] = max(record["ready_us"], row["latest_ready_us"] or 0.0)
    ordered = []
    for name, total in totals.items():
        ordered += [row for row in groups.values() if row["set"] == name]
        ordered.append(total)
    return ordered


def table(rows):
    lines = [f"{'set or group':<24} {'runs':>5} {'ready':>6} {'tau +-1':>8} {'worst':>6} {'ready by':>9}"]
    for row in rows:
        latest = "-" if row["latest_ready_us"] is None else f"{row['latest_ready_us']:.2f}"
        lines.append(f"{row['name']:<24} {row['runs']:>5} {row['ready']:>6} {row['within']:>8} "
                     f"{row['worst_miss']:>6} {latest:>9}")
    return lines


def commit():
    return source_commit(ROOT)


def evaluate(run, trained, params):
    codes = trained["settled_codes"]
    best = pulse_changes.best_fit_tau(params, codes["peak"])
    miss, within = judge(codes["tau"], best)
    return {
        "set": run["set"], "group": run["group"], "seed": run["seed"], "changes": run["changes"],
        "ready": bool(trained["ready"]), "ready_us": trained["ready_us"], "fail": trained["fail"],
        "cause": trained["cause"], "codes_at_ready": trained["codes"] if trained["ready"] else None,
        "end_codes": codes, "best_fit_tau": best, "miss": miss, "within": within,
    }


def one_run(built, folder, run):
    path = CASES / f"model_{run['corner']}.json"
    changes = dict(run["changes"], after_ready_cycles=AFTER_READY_CYCLES)
    sim_run = {"name": run["name"], "kind": "train", "corner": run["corner"], "pattern": 7,
               "changes": changes, "cases": []}
    record = simulate(built, sim_run, str(path), folder, seed=run["seed"])
    trained = record["figures"].get("train")
    if not isinstance(trained, dict):
        raise BenchError(f"run {run['name']} wrote no codes; see {folder / run['name'] / 'sim.log'}")
    params = pulse_changes.apply_changes(model.load(path), run["changes"])
    return evaluate(run, trained, params)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--set", choices=SETS, help="one set only")
    parser.add_argument("--seeds", type=int, help="the first N seeds of each set")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default=str(ROOT / "build" / "tau_seeds.json"))
    args = parser.parse_args()
    logging.getLogger("cocotb").setLevel(logging.WARNING)

    start = time.time()
    runs = plan((args.set,) if args.set else SETS, args.seeds)
    folder = work_dir() / "tau_seeds"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        built = build(folder)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)

    records = {}
    errors = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(one_run, built, folder, run): run for run in runs}
        for future in as_completed(futures):
            run = futures[future]
            try:
                record = future.result()
            except BenchError as error:
                errors.append(str(error))
                print(f"error: {error}", flush=True)
                continue
            records[run["name"]] = record
            ready = f"ready {record['ready_us']:.2f} us" if record["ready"] else f"not ready (cause {record['cause']})"
            print(f"[{len(records) + len(errors)}/{len(runs)}] {run['name']}: {ready}, tau "
                  f"{record['end_codes']['tau']} against {record['best_fit_tau']}", flush=True)

    ordered = [records[run["name"]] for run in runs if run["name"] in records]
    rows = summarize(ordered)
    print()
    for line in table(rows):
        print(line)
    elapsed = time.time() - start
    print(f"{len(ordered)} runs in {elapsed / 60:.1f} min on {args.jobs} jobs, commit {commit()}")

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"commit": commit(), "jobs": args.jobs, "seeds": args.seeds,
                               "wall_s": round(elapsed, 1), "summary": rows, "runs": ordered,
                               "errors": errors}, indent=1) + "\n")
    print(f"wrote {out}")
    if errors:
        print(f"error: {len(errors)} of {len(runs)} runs gave no result", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()
