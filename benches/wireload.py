#!/usr/bin/env python3
"""Wire-load bench: the lane at the corner with its nominal wire loads, with the summer
and IIR tap loads doubled, and with every load doubled. Each loading gets its own block
simulations and training on the model, since a part trains itself with its parasitics
in place, and then its own transistor lane deck; the three run side by side. Block decks
that hold no net whose load differs between two loadings run once for both."""

import json
import math
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ebetail import blocks, chain  # noqa: E402
from ebetail.bench import CpuClock, cpu_figures  # noqa: E402

# wire_summer multiplies the summer and tap nets on top of wire_all
LOADINGS = {
    "nominal": {"wire_all": 1.0, "wire_summer": 1.0},
    "summer": {"wire_all": 1.0, "wire_summer": 2.0},
    "all": {"wire_all": 2.0, "wire_summer": 1.0},
}
# One whole PRBS7 period after the settling bits. The transient has no noise, so a
# second period repeats the first and shows no other pattern; the lane bench keeps two
# for its bit count.
COMPARE_BITS = 127
SHOWN = ("errors", "bits", "eye_height_mv", "eye_width_ui", "h0_mv", "h1_pct", "energy_pj_bit")

_print_lock = threading.Lock()


def log(text):
    with _print_lock:
        chain.log(text)


def losses(found):
    """Eye width (UI) and height (mV) lost to each heavier loading: nominal minus loaded,
    so a loss is positive."""
    missing = [name for name in LOADINGS if name not in found]
    if missing:
        raise chain.StepFailed(f"no lane result for the loading {', '.join(missing)}")
    values = {}
    for name, result in found.items():
        for key in ("eye_width_ui", "eye_height_mv"):
            value = result.get(key)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise chain.StepFailed(f"{name}: {key} is {value!r}")
        values[name] = (float(result["eye_width_ui"]), float(result["eye_height_mv"]))
    width, height = values["nominal"]
    return {f"{name}_{kind}": width - values[name][0] if kind == "width_loss_ui" else height - values[name][1]
            for name in ("summer", "all") for kind in ("width_loss_ui", "height_loss_mv")}


def one_loading(name, wire, shared):
    """Block simulations, training and the transistor lane at one loading."""
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    bench = chain.Bench([], folder, wire)

    def note(text):
        log(f"{name}: {text}")

    params = chain.block_simulations(folder, wire, progress=note, shared=shared)
    params_path = folder / "model_params.json"
    params_path.write_text(json.dumps(params))
    codes, converge, trained = chain.train(params_path, folder / "train.json")
    note(f"ready after {trained['ready_us']:.2f} us with codes {codes}, converged at {converge:.2f} us")

    printed = {}

    def keep(key, value):
        value = float(value)
        if not math.isfinite(value):
            raise chain.StepFailed(f"{name}: {key} came out as {value}")
        printed[key] = value
        note(f"{key} = {value:.6g}")

    # the loadings are compared on their eyes; residuals under mute are the lane bench's
    found = chain.transistor_lane(bench, params, codes, figure=keep, compare_bits=COMPARE_BITS, track_residuals=False)
    summary = {"corner": bench.corner, "loading": name, **wire, "oma_ua": bench.oma * 1e6, "ui": chain.UI,
               "codes": codes, "converge_us": converge, **found}
    (folder / "chain.json").write_text(json.dumps(summary, indent=1))
    return {**printed, "converge_us": converge, "codes": codes}


def main():
    clock = CpuClock()
    shared = blocks.SharedDecks()
    with ThreadPoolExecutor(len(LOADINGS)) as pool:
        jobs = {name: pool.submit(one_loading, name, wire, shared) for name, wire in LOADINGS.items()}
        found = {name: job.result() for name, job in jobs.items()}

    for name, result in found.items():
        for key in SHOWN:
            chain.figure(f"{name}_{key}", result[key])
        chain.figure(f"{name}_tap_code", result["codes"]["tap"])
        chain.figure(f"{name}_converge_us", result["converge_us"])
    for key, value in losses(found).items():
        chain.figure(key, value)
    cpu_figures(clock.total())


if __name__ == "__main__":
    try:
        main()
    except (chain.SimulationError, chain.StepFailed, ValueError) as error:
        print(f"wire-load bench failed: {error}", file=sys.stderr)
        sys.exit(1)
