#!/usr/bin/env python3
"""Long PRBS31 run on the model: rx_logic trains on a corner's parameter file, then the
model carries PRBS31 with its noise and clock jitter on, and every decision is compared
with the bit sent.

    python3 benches/prbs31_long.py                          every corner, 1e8 bits each
    python3 benches/prbs31_long.py --corner slow --bits 1e6

Parameter files are tests/cases/model_CORNER.json unless --params names one."""

import argparse
import json
import math
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ebetail import chain, model  # noqa: E402

CORNERS = ("typical", "slow", "fast")
SETTLE_BITS = 4096         # after the codes are applied, before the count starts
CHECK_WORDS = 4096         # words between comparisons
CONFIDENCE = 0.95


class RunFailed(RuntimeError):
    pass


def train(params_path, folder, seed):
    """The logic's codes on the parameter file, trained on PRBS31."""
    try:
        codes, converge, trained = chain.train(params_path, folder / "train.json", pattern=31, seed=seed)
    except chain.StepFailed as error:
        raise RunFailed(str(error)) from None
    return codes, converge, trained["ready_us"]


def upper_ber(errors, bits, confidence=CONFIDENCE):
    """One-sided upper bound on the bit error ratio after ERRORS in BITS (Poisson)."""
    if bits <= 0 or errors < 0:
        raise ValueError("need bits > 0 and errors >= 0")
    if errors == 0:
        return -math.log(1 - confidence) / bits
    from scipy.stats import chi2
    return chi2.ppf(confidence, 2 * (errors + 1)) / (2 * bits)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def count_errors(params, codes, bits, seed, noise=True):
    """Errors over BITS decisions of PRBS31 on the model, after SETTLE_BITS."""
    lane = model.Lane(params, pattern=31, seed=seed, noise=noise, jitter=True, settled=True)
    lane.set_codes(**dict(codes, mute=0))
    for _ in range(SETTLE_BITS // model.WORD_BITS):
        lane.word()
    words = -(-bits // model.WORD_BITS)
    errors = 0
    done = 0
    while done < words:
        chunk = min(CHECK_WORDS, words - done)
        decided = np.empty(chunk * model.WORD_BITS, dtype=np.uint8)
        for k in range(chunk):
            d, _ = lane.word()
            decided[k * model.WORD_BITS:(k + 1) * model.WORD_BITS] = (d >> np.arange(model.WORD_BITS)) & 1
        errors += int(np.count_nonzero(decided != lane.sent(decided.size)))
        done += chunk
    return errors, words * model.WORD_BITS


def run_corner(corner, params_path, bits, seed, folder):
    folder.mkdir(parents=True, exist_ok=True)
    started = cpu_seconds()
    params = model.load(params_path)
    codes, converge, ready = train(params_path, folder, seed)
    errors, counted = count_errors(params, codes, bits, seed)
    result = {"corner": corner, "params": str(params_path), "pattern": 31, "seed": seed,
              "codes": codes, "converge_us": converge, "ready_us": ready, "errors": errors, "bits": counted,
              "ber_upper": upper_ber(errors, counted), "confidence": CONFIDENCE,
              "noise_mv": 1e3 * params["noise_v"][codes["peak"]],
              "rj_ps": model.RJ_RMS_S * 1e12, "dj_ps": model.DJ_PP_S * 1e12,
              "cpu_s": cpu_seconds() - started}
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", action="append", choices=CORNERS, help="repeat for more; default every corner")
    parser.add_argument("--params", help="parameter file, with one --corner")
    parser.add_argument("--bits", type=float, default=1e8)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", default=str(ROOT / "build" / "prbs31_long"))
    args = parser.parse_args()
    corners = args.corner or list(CORNERS)
    if args.params and len(corners) != 1:
        parser.error("--params needs exactly one --corner")
    bits = int(args.bits)
    if bits < model.WORD_BITS:
        parser.error("--bits must be at least one word")

    jobs = {}
    with ProcessPoolExecutor(len(corners)) as pool:
        for corner in corners:
            params_path = Path(args.params or ROOT / "tests" / "cases" / f"model_{corner}.json")
            if not params_path.is_file():
                raise RunFailed(f"{params_path} is missing; 'make cases' writes it")
            jobs[corner] = pool.submit(run_corner, corner, params_path.resolve(), bits, args.seed,
                                       Path(args.out) / corner)
        results = [jobs[corner].result() for corner in corners]

    for result in results:
        print(f"{result['corner']}: {result['errors']} errors in {result['bits']} bits of PRBS31, "
              f"BER below {result['ber_upper']:.2g} at {result['confidence']:.0%} confidence, "
              f"{result['noise_mv']:.2f} mV rms noise, {result['rj_ps']:g} ps rms and {result['dj_ps']:g} ps "
              f"pp jitter, codes {result['codes']}, ready at {result['ready_us']:.2f} us, "
              f"converged at {result['converge_us']:.2f} us, "
              f"{result['cpu_s']:.0f} CPU s")
    (Path(args.out) / "summary.json").write_text(json.dumps(results, indent=1) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (RunFailed, model.ModelError) as error:
        print(f"prbs31 run failed: {error}", file=sys.stderr)
        sys.exit(1)
