#!/usr/bin/env python3
"""Logic bench: rx_logic in Icarus under cocotb, closing its loops around the bit-by-bit model."""

import argparse
import logging
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches" / "logic"), str(ROOT)]

import logic_cases  # noqa: E402
from ebetail.training import BenchError, build, simulate, work_dir  # noqa: E402


def params_source(corner, notes):
    path = ROOT / "tests" / "cases" / f"model_{corner}.json"
    if not path.exists():
        raise BenchError(f"{path.relative_to(ROOT)} is missing; 'make cases' writes it from block simulations")
    notes.append(f"{corner} runs use {path.relative_to(ROOT)}")
    return str(path)


def as_dict(run):
    return {"name": run.name, "kind": run.kind, "corner": run.corner, "pattern": run.pattern,
            "changes": run.changes, "cases": list(run.cases)}


def case_lines(runs, records, misses=None):
    """The bench's printed lines and its failure count.

    A case in MISSES (name: reason) that fails is printed as a listed miss
    and not counted; one that passes is counted, so the list is kept exact."""
    misses = logic_cases.LISTED_MISSES if misses is None else misses
    lines = []
    failures = 0
    for run in runs:
        cases = records[run["name"]]["cases"]
        for name in run["cases"]:
            case = cases[name]
            if name in misses and not case["passed"]:
                lines.append(f"case {name}: FAIL {case['reason']} (listed miss: {misses[name]})")
            elif name in misses:
                failures += 1
                lines.append(f"case {name}: pass ({case['reason']}), but it is listed as a miss; "
                             f"take it off the list")
            elif case["passed"]:
                lines.append(f"case {name}: pass ({case['reason']})")
            else:
                failures += 1
                lines.append(f"case {name}: FAIL {case['reason']}")
    return lines, failures


def ready_lines(runs, records):
    """Time to ready at each corner, the slower of its two bring-up runs."""
    lines = []
    for corner in logic_cases.CORNERS:
        times = [records[run["name"]]["figures"].get("ready_us") for run in runs
                 if run["kind"] == "bringup" and run["corner"] == corner and not run["changes"]]
        if not times:
            continue
        if any(value is None for value in times):
            lines.append(f"ready_{corner}: not ready within {logic_cases.LIMIT_US:g} us")
        else:
            lines.append(f"ready_us_{corner} = {max(times):.2f}")
    return lines


def bench(args):
    start = time.time()
    folder = work_dir()
    folder.mkdir(parents=True, exist_ok=True)
    built = build(folder)
    notes = []
    sources = {corner: params_source(corner, notes) for corner in logic_cases.CORNERS}
    runs = [as_dict(run) for run in logic_cases.bench_runs()]
    if args.only:
        wanted = set(args.only.split(","))
        runs = [run for run in runs if wanted & ({run["name"]} | set(run["cases"]))]
        unknown = wanted - {name for run in runs for name in [run["name"], *run["cases"]]}
        if unknown:
            raise BenchError(f"no run or case named {', '.join(sorted(unknown))}")

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {run["name"]: pool.submit(simulate, built, run, sources[run["corner"]], folder)
                   for run in runs}
        records = {}
        errors = []
        for name, future in futures.items():
            try:
                records[name] = future.result()
            except BenchError as error:
                errors.append(str(error))

    for note in notes:
        print(note)
    lines, failures = case_lines([run for run in runs if run["name"] in records], records)
    for line in lines:
        print(line)
    if errors:
        for error in errors:
            print(f"error: {error}")
        raise BenchError(f"{len(errors)} of {len(runs)} runs gave no result, so no failure count is given")

    for line in ready_lines(runs, records):
        print(line)
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    cycles = sum(record["figures"].get("cycles", 0) for record in records.values())
    print(f"simulated {cycles} clk2 cycles in {len(runs)} runs in {time.time() - start:.0f} s")
    print(f"failures = {failures}")
    print(f"cpu_s = {cpu:.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    every = commands.add_parser("bench", help="every case, then 'failures = N'")
    every.add_argument("--jobs", type=int, default=min(4, os.cpu_count() or 1))
    every.add_argument("--only", help="comma-separated runs or cases, while designing")
    args = parser.parse_args()

    logging.getLogger("cocotb").setLevel(logging.WARNING)
    try:
        bench(args)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()
