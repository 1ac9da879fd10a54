#!/usr/bin/env python3
"""Lane bench: block simulations under the mismatch draw, rx_logic trained on the
model they feed, then the transistor lane with the codes the logic found.

    python3 benches/lane.py                  the whole chain (bench lane)
    python3 benches/lane.py --stop model     up to the model's figures (bench model)

Both run through signoff, and leave their decks, raw files, model parameters
and training trace in $SIGNOFF_DIR."""

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ebetail.bench import CpuClock, cpu_figures  # noqa: E402
from ebetail.chain import (DEFAULT_OMA_UA, UI, Bench, SimulationError, StepFailed, block_simulations,  # noqa: E402
                           figure, log, model_figures, train, trained_noise, transistor_lane)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--stop", choices=["model"], help="stop after the training and the model's figures")
    parser.add_argument("--standins", default="", help="lane blocks to replace by behavioural stand-ins, comma-separated, or all")
    args = parser.parse_args()
    bench = Bench([name for name in args.standins.lower().split(",") if name])
    clock = CpuClock()
    as_model_bench = args.stop == "model"

    # block simulations under the draw
    params = block_simulations()
    params_path = bench.folder / "model_params.json"
    params_path.write_text(json.dumps(params))
    figure("cpu_s_blocks", clock.lap())

    # rx_logic around the model
    # The codes at ready are what the logic hands the lane. The codes 20 us after ready
    # are printed beside them to show how far the tracking loops move.
    codes, converge, trained = train(params_path, bench.folder / "train.json")
    figure("converge_us", converge)
    figure("ready_us", trained["ready_us"])
    log(f"codes converged at {converge:.2f} us, {trained['last']} last")
    for name, value in codes.items():
        figure(f"{name}_code", value)
    for name, value in trained["settled"].items():
        figure(f"settled_{name}", value)
    summary = {"corner": bench.corner, "oma_ua": bench.oma * 1e6, "ui": UI, "codes": codes, "converge_us": converge,
               "ready_us": trained["ready_us"], "settled_codes": trained["settled"]}
    figure("cpu_s_training", clock.lap())

    # noise at the trained codes, slicer included, and the model's figures on it
    noise = trained_noise(params, codes)
    summary["noise"] = noise
    summary.update(model_figures(params, codes, as_model_bench, noise))
    figure("cpu_s_noise", clock.lap())
    if as_model_bench:
        (bench.folder / "model.json").write_text(json.dumps(summary, indent=1))
        cpu_figures(clock.total())
        return

    # Calibration runs under mute, where the light does not reach the slicers, so the
    # slicers are tracked in the lane at the default light only.
    track = abs(bench.oma * 1e6 - DEFAULT_OMA_UA) < 1e-6
    if not track:
        log(f"slicers not tracked in the lane at {bench.oma * 1e6:g} uA: their residuals under mute are the "
            f"{DEFAULT_OMA_UA:g} uA run's; the block tables' residuals are printed")
    summary.update(transistor_lane(bench, params, codes, track_residuals=track))
    (bench.folder / "lane.json").write_text(json.dumps(summary, indent=1))
    figure("cpu_s_lane", clock.lap())
    cpu_figures(clock.total())


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, StepFailed, ValueError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
