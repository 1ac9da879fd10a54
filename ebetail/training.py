"""rx_logic in Icarus under cocotb around the bit-by-bit model: building it, one run of
the logic testbench, and bring-up on one parameter file.

    python3 -m ebetail.training PARAMS OUT [--pattern 7|31] [--seed N]

trains on PARAMS and writes to OUT the codes at ready and 20 us after it, the ready
time, every change of the codes and a periodic trace."""

import argparse
import copy
import json
import logging
import os
import shutil
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

from ebetail import convergence

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "benches" / "logic"
for folder in (TESTBENCH, ROOT):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

TOP = "logic_top"
TEST_MODULE = "rx_logic_bench"


class BenchError(Exception):
    """The bench cannot run: a missing tool or file, a crash or an unreadable result."""


def work_dir():
    base = os.environ.get("SIGNOFF_DIR")
    return Path(base) / "logic" if base else ROOT / "build" / "logic"


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise BenchError("no SystemVerilog sources in rtl/")

    # packages first, so that every module sees them
    return sorted(files, key=lambda path: (not path.stem.endswith("_pkg"), path.name))


def build(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")

    files = sources() + [TESTBENCH / "logic_top.sv"]
    runner = get_runner("icarus")
    try:
        runner.build(sources=files, hdl_toplevel=TOP, build_dir=folder / "sim_build",
                     timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
    except (Exception, SystemExit) as error:
        raise BenchError(f"Icarus could not build {TOP} ({error}); see {folder / 'build.log'}") from None
    return runner


def simulate(built, run, params, folder, seed=1):
    """One simulation of one run; returns its result record."""
    test_dir = folder / run["name"]
    test_dir.mkdir(parents=True, exist_ok=True)
    result = test_dir / "result.json"
    result.unlink(missing_ok=True)
    env = {
        "LOGIC_RUN": json.dumps(run),
        "LOGIC_PARAMS": params,
        "LOGIC_RESULT": str(result),
        "LOGIC_SEED": str(seed),
        "COCOTB_RANDOM_SEED": "1",
        # cocotb's default hands every module imported in the simulator (numpy and scipy
        # too) to pytest's assertion rewriting, which costs about 10 CPU s a run
        "COCOTB_REWRITE_ASSERTION_FILES": "",
    }
    # each thread takes its own copy of the built runner, which keeps its state in attributes
    runner = copy.copy(built)
    try:
        runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, build_dir=folder / "sim_build",
                    test_dir=test_dir, extra_env=env, results_xml="results.xml",
                    log_file=test_dir / "sim.log")
    except (Exception, SystemExit) as error:
        raise BenchError(f"run {run['name']}: simulator stopped ({error}); "
                         f"see {test_dir / 'sim.log'}") from None
    return read_result(result, run)


def read_result(path, run):
    """The result record of a run, holding exactly the cases it reports."""
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"run {run['name']}: no readable result ({error}); "
                         f"see {Path(path).parent / 'sim.log'}") from None
    if not isinstance(record, dict) or record.get("run") != run["name"]:
        raise BenchError(f"run {run['name']}: result belongs to another run")
    cases = record.get("cases")
    if not isinstance(cases, dict) or set(cases) != set(run["cases"]):
        raise BenchError(f"run {run['name']}: result does not hold its cases {', '.join(run['cases'])}")
    for name, case in cases.items():
        if not isinstance(case, dict) or not isinstance(case.get("passed"), bool):
            raise BenchError(f"run {run['name']}: case {name} has no verdict")
    return record


def train(args):
    folder = work_dir() / f"train_{Path(args.out).stem}"
    folder.mkdir(parents=True, exist_ok=True)
    params = Path(args.params).resolve()
    if not params.exists():
        raise BenchError(f"{args.params} not found")
    built = build(folder)
    run = {"name": "train", "kind": "train", "corner": "", "pattern": args.pattern, "changes": {},
           "cases": []}
    record = simulate(built, run, str(params), folder, seed=args.seed)
    trained = record["figures"].get("train")
    if not isinstance(trained, dict):
        raise BenchError("train run wrote no codes")
    Path(args.out).write_text(json.dumps(trained, indent=1) + "\n")
    if not trained["ready"]:
        state = "FAIL" if trained["fail"] else "not ready"
        print(f"train {args.params}: {state} (cause {trained['cause']}), codes {trained['codes']}")
        return
    print(f"train {args.params}: ready at {trained['ready_us']:.2f} us, codes {trained['codes']}, "
          f"20 us after ready {trained['settled_codes']}")
    try:
        found = convergence.convergence(trained["changes"], trained["end_cycle"], convergence.HALF_WIDTHS,
                                        since=trained["ready_cycle"])
    except convergence.ConvergenceError as error:
        print(f"train {args.params}: no convergence time: {error}")
        return
    cycle_us = trained["cycle_ps"] * 1e-6
    print(f"train {args.params}: converged at {found.time * cycle_us:.2f} us, {found.last} last, "
          f"bands centred on {found.centres}")


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("params")
    parser.add_argument("out")
    parser.add_argument("--pattern", type=int, choices=(7, 31), default=7)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    logging.getLogger("cocotb").setLevel(logging.WARNING)
    try:
        train(args)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()
