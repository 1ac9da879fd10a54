#!/usr/bin/env python3
"""Block decks and the tap bench at the specification's corner crossings, in one table."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ebetail.bench import source_commit  # noqa: E402

CONFIG = "signoff/ebetail.toml"
SWEEP = "benches/crossings.toml"
SWEEP_NAME = "sweep"
OUT = Path("build/crossings")

BLOCK_BENCHES = ["tia", "dc_restore", "couple", "ctle", "path_dac", "gain", "summer", "iir_tap", "slicer", "clocking"]
BENCHES = BLOCK_BENCHES + ["tap"]
CORNERS = ["typical", "slow", "fast"]
CROSSINGS = ["slow_cold", "fast_hot_low", "slow_rc_low", "fast_rc_high"]

# The Python benches pick time steps by the corner's name, so the tap bench runs a crossing
# as its locked corner with --at. The block decks take the sweep's own corners instead,
# because signoff refuses --at rscale or cscale on a deck whose text never names them.
AT = {
    "slow_cold": ("slow", ["temp=-10"]),
    "fast_hot_low": ("fast", ["temp=100", "vdd=0.665"]),
    "slow_rc_low": ("slow", ["rscale=0.85", "cscale=0.85"]),
    "fast_rc_high": ("fast", ["rscale=1.15", "cscale=1.15"]),
}

# Each block's aims, marked in the table where a figure misses them; they gate nothing.
AIMS = {
    ("tia", "zt_ohm"): (700, None),
    ("tia", "bw_ghz"): (8, None),
    ("dc_restore", "dcr_ugf_khz"): (200, 700),
    ("dc_restore", "dcr_pm_deg"): (60, None),
    ("couple", "low_corner_khz"): (None, 300),
    ("path_dac", "path_pos_full_mv"): (200, None),
    ("path_dac", "path_neg_full_mv"): (None, -200),
    ("gain", "gain_dc"): (3.5, None),
    ("gain", "gain_bw_ghz"): (15, None),
    ("summer", "sum_gain"): (0.9, 1.1),
    ("summer", "sum_bw_ghz"): (20, None),
    ("iir_tap", "tap_delay_ps"): (None, 40),
    ("slicer", "thr_63_mv"): (150, None),
    ("slicer", "trim_range_p31_mv"): (124, None),
    ("slicer", "trim_range_n31_mv"): (124, None),
    ("slicer", "bench_failures"): (None, 0),
    ("clocking", "demux_errors"): (None, 0),
    ("clocking", "word_delay_min_ps"): (200, None),
    ("clocking", "word_delay_max_ps"): (None, 300),
    ("tap", "range_pct"): (12, None),
    ("tap", "zero_pct"): (None, 0.25),
    ("tap", "step_pct"): (None, 0.5),
    ("tap", "cover_pct"): (None, 7),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S+)(.*)$")
NUMBER_FULL = re.compile(rf"({NUMBER})(?:,-?0\.0*e\+00)?")
FAILED_MEASURE = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)


class CrossingsFailed(RuntimeError):
    """A run failed, or its figures can't be read."""


# reading figures

def read_figures(text):
    """{name: [values]} of the 'name = number' lines of a run log, and the names whose measure failed."""
    if not text.strip():
        raise CrossingsFailed("the run log is empty")
    found, failed = {}, []
    for line in text.splitlines():
        measure = FAILED_MEASURE.match(line)
        if measure:
            failed.append((measure[1] or measure[2]).lower())
            continue
        match = FIGURE_LINE.match(line)
        if not match or match[3].strip() == "bytes.":
            continue
        value = NUMBER_FULL.fullmatch(match[2])
        if value:
            number = float(value[1])
            if math.isfinite(number):
                found.setdefault(match[1].lower(), []).append(number)
                continue
        if match[2].lower() in ("failed", "nan", "inf", "-inf") or re.match(r"[-+.\d]", match[2]):
            failed.append(match[1].lower())
    return found, sorted(set(failed))


def outside(value, aim):
    """True where VALUE misses the (least, greatest) AIM."""
    least, greatest = aim
    return (least is not None and value < least) or (greatest is not None and value > greatest)


def cell(values, aim=None):
    if not values:
        return "missing"
    distinct = list(dict.fromkeys(values))
    if len(distinct) > 3:
        shown = f"{len(values)} values, {min(values):.4g} to {max(values):.4g}"
    else:
        shown = " / ".join(f"{value:.4g}" for value in distinct)
    if aim and any(outside(value, aim) for value in values):
        shown += " (!)"
    return shown


def aim_text(aim):
    if not aim:
        return ""
    least, greatest = aim
    if least is not None and greatest is not None:
        return f"{least:g} to {greatest:g}"
    return f">= {least:g}" if least is not None else f"<= {greatest:g}"


def judge(bench, results, cases):
    """Figure rows of one bench over CASES, and what is wrong: a missing run, a failed run or measure,
    or a figure that one case printed and another did not."""
    problems = []
    names = []
    for case in cases:
        result = results.get(case)
        if result is None:
            problems.append(f"{bench} {case}: not run")
            continue
        if result["exit"] != 0:
            said = "; ".join(result.get("said", [])[:2]) or "no reason printed"
            problems.append(f"{bench} {case}: signoff sim exited with {result['exit']} ({said})")
        if result.get("error"):
            problems.append(f"{bench} {case}: {result['error']}")
        if result["failed"]:
            problems.append(f"{bench} {case}: failed measures {', '.join(result['failed'])}")
        if not result["figures"]:
            problems.append(f"{bench} {case}: no figure printed")
        names += [name for name in result["figures"] if name not in names]
    rows = []
    for name in names:
        row = []
        for case in cases:
            values = (results.get(case) or {}).get("figures", {}).get(name, [])
            if not values and results.get(case, {}).get("figures"):
                problems.append(f"{bench} {case}: {name} missing")
            row.append(values)
        rows.append((name, row))
    return rows, problems


def misses(bench, rows, cases):
    """Lines naming each case where a figure misses its aim."""
    found = []
    for name, row in rows:
        aim = AIMS.get((bench, name))
        missed = [f"{case} {cell(values)}" for case, values in zip(cases, row)
                  if aim and values and any(outside(value, aim) for value in values)]
        if missed:
            found.append(f"- {bench} {name} (aim {aim_text(aim)}): " + ", ".join(missed))
    return found


def table(bench, rows, cases):
    lines = [f"## {bench}", "", "| Figure | Aim | " + " | ".join(cases) + " |", "|---|---|" + "---|" * len(cases)]
    for name, row in rows:
        aim = AIMS.get((bench, name))
        lines.append(f"| {name} | {aim_text(aim)} | " + " | ".join(cell(values, aim) for values in row) + " |")
    return lines + [""]


# running

def command(bench, case):
    if case in CORNERS:
        return ["signoff", "sim", CONFIG, bench, "--corner", case]
    if bench == "tap":
        corner, settings = AT[case]
        return ["signoff", "sim", CONFIG, bench, "--corner", corner] + [item for at in settings for item in ("--at", at)]
    return ["signoff", "sim", SWEEP, bench, "--corner", case]


def commit():
    return source_commit(ROOT)


def sim_folder(bench, case):
    name = "ebetail" if case in CORNERS or bench == "tap" else SWEEP_NAME
    return ROOT / "build" / "signoff" / f"{name}.sim.{bench}" / "spec" / bench


def run_one(bench, case, out):
    folder = out / "runs" / bench / case
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    words = command(bench, case)
    env = dict(os.environ)
    env.setdefault("EBETAIL_WORKERS", "1")
    started = time.time()
    with open(folder / "signoff.log", "w") as log:
        process = subprocess.Popen(words, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, env=env)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    meta = {"bench": bench, "case": case, "command": " ".join(words), "commit": commit(), "exit": process.returncode,
            "cpu_s": round(usage.ru_utime + usage.ru_stime, 1), "wall_s": round(time.time() - started, 1)}
    made = sim_folder(bench, case)
    runs = sorted(path for path in made.glob("*") if path.is_dir()) if made.is_dir() else []
    if len(runs) == 1:
        shutil.copytree(runs[0], folder / "run", ignore=shutil.ignore_patterns("*.raw"))
    (folder / "meta.json").write_text(json.dumps(meta, indent=1) + "\n")
    return meta


def collect(bench, case, out):
    folder = out / "runs" / bench / case
    if not (folder / "meta.json").is_file():
        return None
    meta = json.loads((folder / "meta.json").read_text())
    result = {**meta, "figures": {}, "failed": [], "error": "", "said": []}
    if (folder / "signoff.log").is_file():
        result["said"] = said(folder / "signoff.log")
    # a deck bench's log, or a command bench's
    logs = [path for path in (folder / "run" / "run.log", folder / "run" / "command.log") if path.is_file()]
    if not logs:
        result["error"] = "no run folder with a run.log or command.log"
        return result
    try:
        result["figures"], result["failed"] = read_figures(logs[0].read_text(errors="replace"))
    except CrossingsFailed as error:
        result["error"] = str(error)
    return result


def said(path):
    """The lines of a signoff sim log that tell why it failed, shortened."""
    found = []
    for line in path.read_text(errors="replace").splitlines():
        if re.match(r"row \S+, (missed|not measured)", line) or "SIGNOFF ERROR" in line or "exited with" in line:
            found.append(line.split("; see ")[0][:160])
    return list(dict.fromkeys(found))


def run_bench(bench, cases, out):
    for case in cases:
        meta = run_one(bench, case, out)
        print(f"{bench} {case}: exit {meta['exit']}, {meta['cpu_s']} CPU s, {meta['wall_s']} s", flush=True)


def summary(benches, cases, out):
    lines = ["# Block decks at the corners and crossings", ""]
    runs = ["| Bench | Case | Command | Commit | Exit | CPU s |", "|---|---|---|---|---|---|"]
    problems, report, missed = [], {}, []
    tables = []
    for bench in benches:
        results = {case: found for case in cases if (found := collect(bench, case, out)) is not None}
        rows, wrong = judge(bench, results, cases)
        problems += wrong
        missed += misses(bench, rows, cases)
        tables += table(bench, rows, cases)
        for case, result in results.items():
            runs.append(f"| {bench} | {case} | `{result['command']}` | {result['commit']} | {result['exit']} | {result['cpu_s']} |")
        report[bench] = {case: {key: result[key] for key in ("command", "commit", "exit", "cpu_s", "figures", "failed", "error")}
                         for case, result in results.items()}
    lines += ["## Aims missed", ""] + (missed or ["None."]) + [""] + tables
    lines += ["## Runs", ""] + runs + [""]
    if problems:
        lines += ["## Problems", ""] + [f"- {problem}" for problem in problems] + [""]
    out.mkdir(parents=True, exist_ok=True)
    (out / "summary.md").write_text("\n".join(lines))
    (out / "summary.json").write_text(json.dumps({"cases": cases, "benches": report, "problems": problems}, indent=1) + "\n")
    return problems


def choose(given, known, label):
    chosen = given.split(",") if given else known
    unknown = [item for item in chosen if item not in known]
    if unknown:
        raise SystemExit(f"unknown {label}: {', '.join(unknown)}")
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--benches", help="comma-separated, default every block deck and the tap bench")
    parser.add_argument("--cases", help="comma-separated corners and crossings, default the four crossings")
    parser.add_argument("--corners", action="store_true", help="add the three locked corners")
    parser.add_argument("--jobs", type=int, default=1, help="benches run side by side; the runs of one bench never are")
    parser.add_argument("--collect", action="store_true", help="only write the table from the runs already in build/crossings")
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    benches = choose(args.benches, BENCHES, "bench")
    cases = choose(args.cases, CORNERS + CROSSINGS, "case") if args.cases else (CORNERS if args.corners else []) + CROSSINGS
    out = args.out if args.out.is_absolute() else ROOT / args.out

    if not args.collect:
        with ThreadPoolExecutor(max(1, args.jobs)) as pool:
            for done in [pool.submit(run_bench, bench, cases, out) for bench in benches]:
                done.result()

    problems = summary(benches, cases, out)
    print(f"table in {out / 'summary.md'}")
    if problems:
        print("crossings failed:\n  " + "\n  ".join(problems), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
