#!/usr/bin/env python3
"""Flow bench: rx_logic through the kit's stock OpenROAD flow (flow/run), its figures read
from the flow's own reports.

Prints slow_slack_ns and fast_slack_ns (the worse of setup and hold at each library
corner, on the extracted layout with the SDC's 5% derate), violations (detailed
routing's), the counts of unconstrained endpoints and unclocked registers, the setup
and hold slacks apart, cell count, area and power, and the bench's CPU seconds. With an
unconstrained endpoint or an unclocked register the slacks are not printed and the bench
fails.
"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ebetail import flow_reports  # noqa: E402
from ebetail.bench import BenchFailed, CpuClock, cpu_figures, figure, log  # noqa: E402

# figures in the order printed; the three rows first
FIGURES = ("slow_slack_ns", "fast_slack_ns", "violations", "unconstrained_endpoints",
           "unclocked_registers", "forwarded_clock_ports", "slow_setup_slack_ns", "slow_hold_slack_ns",
           "fast_setup_slack_ns", "fast_hold_slack_ns", "cells", "area_um2",
           "power_slow_mw", "power_fast_mw")


def work_dir():
    base = os.environ.get("SIGNOFF_DIR")
    return Path(base) / "flow" if base else ROOT / "build" / "flow"


def run_flow(work, cores):
    """flow/run into an empty WORK, its log beside it; a failed flow fails the bench."""
    # the flow's Makefile skips steps whose results exist, so nothing of an earlier run
    # may stay in the folder
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log_path = work / "flow.log"
    env = dict(os.environ, FLOW_CORES=str(cores))
    with open(log_path, "w") as out:
        status = subprocess.run([str(ROOT / "flow" / "run"), str(work)], stdout=out,
                                stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        tail = log_path.read_text().splitlines()[-15:]
        raise BenchFailed(f"flow/run exited {status}; the end of {log_path}:\n" + "\n".join(tail))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cores", type=int, default=2, help="threads the flow's tools may use")
    args = parser.parse_args()

    clock = CpuClock()
    try:
        work = work_dir()
        log(f"flow: running flow/run in {work}")
        run_flow(work, args.cores)
        figures = flow_reports.read(work)
    except (BenchFailed, flow_reports.FlowReportError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
    # A slack over a layout with untimed endpoints or registers is not the worst slack
    # of the design, so the slacks are printed only when everything is timed.
    untimed = figures["unconstrained_endpoints"] + figures["unclocked_registers"]
    for name in FIGURES:
        if not (untimed and "slack" in name):
            figure(name, figures[name])
    cpu_figures(clock.total())
    if untimed:
        print(f"error: {figures['unconstrained_endpoints']} unconstrained endpoints and "
              f"{figures['unclocked_registers']} unclocked registers, so no slack is printed; "
              f"check_setup -verbose on the final layout lists them", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()
