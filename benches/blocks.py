#!/usr/bin/env python3
"""Block simulations under the mismatch draw, writing the model's parameters at one corner."""

import json
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ebetail import blocks, mismatch  # noqa: E402
from ebetail.bench import cpu_figures, figure, log  # noqa: E402
from ebetail.ngspice import SimulationError  # noqa: E402


def main():
    corner = blocks.Corner.from_environment()
    params = blocks.measure(corner)
    (corner.folder / "model_params.json").write_text(json.dumps(params, indent=1))
    for name, value in blocks.summary(params):
        figure(name, value)
    for name, seconds in sorted(corner.cpu.items()):
        log(f"cpu {name}: {seconds:.1f} s")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_figures(usage.ru_utime + usage.ru_stime)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, mismatch.MismatchError) as error:
        print(f"blocks bench failed: {error}", file=sys.stderr)
        sys.exit(1)
