#!/usr/bin/env python3
"""Plots for the documents from one lane run folder: the front-end pulse at the
slicer input against the photodiode's own pulse, and the eye at the slicer input.

usage: python3 benches/plots.py RUN_FOLDER OUT_FOLDER"""

import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ebetail import prbs  # noqa: E402
from ebetail.ngspice import read_raw  # noqa: E402

TAIL_PS, FAST_POLE_HZ, TAIL_SHARE = 440.0, 4.62e9, 0.25


def photodiode_pulse(time, ui):
    """Pulse of the bench photodiode alone for one UI of light: two first-order responses."""
    def step(t, tau):
        return np.where(t > 0, 1 - np.exp(-np.clip(t, 0, None) / tau), 0.0)
    fast_tau, tail_tau = 1 / (2 * np.pi * FAST_POLE_HZ), TAIL_PS * 1e-12
    response = (1 - TAIL_SHARE) * (step(time, fast_tau) - step(time - ui, fast_tau))
    return response + TAIL_SHARE * (step(time, tail_tau) - step(time - ui, tail_tau))


def main(run, out):
    run, out = Path(run), Path(out)
    out.mkdir(parents=True, exist_ok=True)
    summary = json.loads((run / "lane.json").read_text())
    ui = summary["ui"]

    # pulse
    tran = read_raw(run / "pulse.raw")[-1]
    time = tran["time"]
    diff = tran["v(xlane.sp)"] - tran["v(xlane.sn)"]
    start = 0.3e-9
    base = np.interp(start - 5e-12, time, diff)
    pulse = diff - base
    keep = (time > start - 2 * ui) & (time < start + 16 * ui)
    axis = (time[keep] - start) / ui
    own = photodiode_pulse(time[keep] - start, ui)
    figure, ax = plt.subplots(figsize=(6, 3.2))
    ax.plot(axis, 1e3 * pulse[keep], label="slicer input, lane with clocks stopped")
    scale = pulse[keep].max() / own.max()
    ax.plot(axis, 1e3 * own * scale, "--", label="photodiode alone, scaled to the same peak")
    peak = start + summary["latency"]
    for k in range(-1, 15):
        ax.axvline((peak - start) / ui + k, color="0.9", lw=0.5, zorder=0)
    ax.set_xlabel("time from the light pulse (UI)")
    ax.set_ylabel("mV")
    ax.set_title("Pulse response, one UI of 100 µA OMA, typical")
    ax.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "pulse_typical.png", dpi=110)

    # eye over the compared bits
    tran = read_raw(run / "lane.raw")[-1]
    time = tran["time"]
    diff = tran["v(xlane.sp)"] - tran["v(xlane.sn)"]
    bits = prbs.sequence(7, summary["total_bits"])[summary["settle_bits"]:summary["settle_bits"] + summary["compare_bits"]]
    eye_start = summary["eye_start"]
    figure, ax = plt.subplots(figsize=(5, 3.4))
    grid = np.linspace(-0.5, 1.5, 161)
    for index, bit in enumerate(bits):
        t = eye_start + (index + grid) * ui
        if t[0] < time[0] or t[-1] > time[-1]:
            continue
        ax.plot(grid, 1e3 * np.interp(t, time, diff), color="C0" if bit else "C3", lw=0.4, alpha=0.5)
    ax.set_xlabel("UI")
    ax.set_ylabel("slicer input, mV differential")
    ax.set_title(f"Eye at the slicer input, {len(bits)} bits, typical")
    figure.tight_layout()
    figure.savefig(out / "eye_typical.png", dpi=110)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
