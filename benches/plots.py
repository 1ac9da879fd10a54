#!/usr/bin/env python3
"""Plots for the documents from one lane or model bench run folder.

usage: python3 benches/plots.py RUN_FOLDER OUT_FOLDER

A lane or model run gives the training trace, the model's bathtub and the front-end
pulse from the block decks with and without the trained tap; a lane run adds the eye
at the slicer input; a wire-load run gives its three eyes side by side. Each file is named after the
plot and the run's corner (pulse_typical.png, bathtub_slow.png)."""

import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ebetail import chain, model, prbs  # noqa: E402
from ebetail.ngspice import read_raw  # noqa: E402

TAIL_PS, FAST_POLE_HZ, TAIL_SHARE = 440.0, 4.62e9, 0.25
TRACE_COLUMNS = ["path", "trim_e", "trim_o", "trim_x", "thr", "tap", "tau", "peak", "mute"]
SIGNED_WIDTHS = {"path": 7, "trim_e": 6, "trim_o": 6, "trim_x": 6}
DPI = 100


def signed(code, width):
    magnitude = int(code) & ((1 << (width - 1)) - 1)
    return -magnitude if int(code) >> (width - 1) & 1 else magnitude


def photodiode_pulse(time, ui):
    """Pulse of the bench photodiode alone for one UI of light: two first-order responses."""
    def step(t, tau):
        return np.where(t > 0, 1 - np.exp(-np.clip(t, 0, None) / tau), 0.0)
    fast_tau, tail_tau = 1 / (2 * np.pi * FAST_POLE_HZ), TAIL_PS * 1e-12
    response = (1 - TAIL_SHARE) * (step(time, fast_tau) - step(time - ui, fast_tau))
    return response + TAIL_SHARE * (step(time, tail_tau) - step(time - ui, tail_tau))


def trace_table(trace):
    """{column: array} of the training trace, with the signed codes as signed values."""
    rows = np.asarray(trace, dtype=float)
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != len(TRACE_COLUMNS) + 1:
        raise ValueError(f"the training trace must hold rows of time and {len(TRACE_COLUMNS)} codes")
    if not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) < 0):
        raise ValueError("the training trace holds a NaN or runs back in time")
    table = {"time_us": rows[:, 0]}
    for index, name in enumerate(TRACE_COLUMNS, start=1):
        column = rows[:, index].astype(int)
        if name in SIGNED_WIDTHS:
            column = np.array([signed(code, SIGNED_WIDTHS[name]) for code in column])
        table[name] = column
    return table


def training_plot(run, out, corner):
    trained = json.loads((run / "train.json").read_text())
    table = trace_table(trained["trace"])
    time = table["time_us"]
    figure, axes = plt.subplots(3, 1, figsize=(6, 4.6), sharex=True)
    groups = [("path and trims (signed code)", ["path", "trim_e", "trim_o", "trim_x"]),
              ("threshold and tap", ["thr", "tap"]), ("tau and peaking", ["tau", "peak"])]
    muted = table["mute"] > 0
    for ax, (label, names) in zip(axes, groups):
        for name in names:
            ax.step(time, table[name], where="post", lw=1, label=name)
        if muted.any():
            ax.fill_between(time, 0, 1, where=muted, step="post", color="0.92", transform=ax.get_xaxis_transform(), zorder=0)
        ax.set_ylabel(label, fontsize=7)
        ax.legend(fontsize=6, loc="center right", ncol=2)
        ax.tick_params(labelsize=7)
    _, converge, extra = chain.read_training(run / "train.json")
    for ax in axes:
        ax.axvline(extra["ready_us"], color="k", lw=0.6, ls="--")
        ax.axvline(converge, color="k", lw=0.6, ls=":")
    axes[-1].set_xlabel("model time (µs), grey while muted, dashed at ready, dotted at convergence")
    axes[0].set_title(f"rx_logic training on the model, {corner}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / f"training_{corner}.png", dpi=DPI)
    plt.close(figure)


def bathtub_plot(run, out, corner, summary):
    params = json.loads((run / "model_params.json").read_text())
    codes = json.loads((run / "train.json").read_text())["codes"]
    opening = model.horizontal_opening(params, codes, noise_v=summary["noise"]["total_v"])
    tub = opening.bathtub
    figure, ax = plt.subplots(figsize=(5, 3.2))
    floor = 1e-30
    ax.semilogy(tub.phase_ui, np.clip(tub.ber_even, floor, None), lw=0.8, label="even slicer")
    ax.semilogy(tub.phase_ui, np.clip(tub.ber_odd, floor, None), lw=0.8, label="odd slicer")
    ax.axhline(opening.ber, color="k", lw=0.6, ls="--")
    ax.set_ylim(floor, 1)
    ax.set_xlabel("sampling phase from the trained instant (UI)")
    ax.set_ylabel("estimated BER")
    ax.set_title(f"Model bathtub, {corner}: {opening.width_ui:.3f} UI at {opening.ber:.0e}", fontsize=9)
    ax.text(0.02, 0.03, f"{opening.noise_v * 1e3:.2f} mV rms noise, slicer included, {opening.rj_ps:g} ps rms RJ, "
            f"{opening.dj_ps:g} ps pp DJ", transform=ax.transAxes, fontsize=7)
    ax.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(out / f"bathtub_{corner}.png", dpi=DPI)
    plt.close(figure)


def front_pulse(params, codes, lags=(-2, 16)):
    """The block decks' front-end pulse at the trained peaking code and the same pulse with
    the tap at its trained code and tau, as (UI from the sampling instant, pulse V, with
    the tap V). The tap adds its even half's wave from the decision's own sampling instant."""
    p = model.load(params)
    ui = p["ui_s"]
    axis = np.linspace(lags[0], lags[1], 32 * (lags[1] - lags[0]) + 1)
    time = p["sample_s"] + axis * ui
    pulse = model.pulse_wave(p, codes["peak"])(time)
    even, _ = model.tap_scales(p, codes["tap"])
    tap = np.where(axis > 0, even * model.tap_wave(p, codes["tau"])(np.clip(axis, 0, None) * ui), 0.0)
    return axis, pulse, pulse + tap


def pulse_plot(run, out, corner):
    params = json.loads((run / "model_params.json").read_text())
    codes = json.loads((run / "train.json").read_text())["codes"]
    axis, pulse, equalised = front_pulse(params, codes)
    h0 = float(np.interp(0.0, axis, pulse))
    figure, ax = plt.subplots(figsize=(6, 3.2))
    ax.plot(axis, 1e3 * pulse, lw=1, label=f"front end, peaking code {codes['peak']}, tap off")
    ax.plot(axis, 1e3 * equalised, lw=1, label=f"with the tap at code {codes['tap']}, tau code {codes['tau']}")
    lags = np.arange(int(np.ceil(axis[0])), int(np.floor(axis[-1])) + 1)
    ax.plot(lags, 1e3 * np.interp(lags, axis, equalised), "o", ms=2.5, color="C1")
    ax.axhline(0, color="0.6", lw=0.5)
    for k in lags:
        ax.axvline(k, color="0.92", lw=0.5, zorder=0)
    ax.set_xlabel("UI from the sampling instant")
    ax.set_ylabel("slicer input, mV differential")
    ax.set_title(f"Pulse response from the block decks, {corner}: h0 {1e3 * h0:.1f} mV", fontsize=9)
    ax.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / f"pulse_{corner}.png", dpi=DPI)
    plt.close(figure)


def draw_eye(ax, run, summary):
    """The slicer-input eye of a lane run over its compared bits; returns the bit count."""
    ui = summary["ui"]
    tran = read_raw(run / "lane.raw")[-1]
    time = tran["time"]
    diff = tran["v(xlane.sp)"] - tran["v(xlane.sn)"]
    first = summary["settle_bits"]
    bits = prbs.sequence(7, summary["total_bits"])[first:first + summary["compare_bits"]]
    grid = np.linspace(-0.5, 1.5, 161)
    for index, bit in enumerate(bits):
        t = summary["eye_start"] + (index + grid) * ui
        if t[0] < time[0] or t[-1] > time[-1]:
            continue
        ax.plot(grid, 1e3 * np.interp(t, time, diff), color="C0" if bit else "C3", lw=0.4, alpha=0.5)
    ax.set_xlabel("UI")
    return len(bits)


def eye_plot(run, out, corner, summary):
    figure, ax = plt.subplots(figsize=(5, 3.4))
    count = draw_eye(ax, run, summary)
    ax.set_ylabel("slicer input, mV differential")
    ax.set_title(f"Eye at the slicer input, {count} bits, {corner}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / f"eye_{corner}.png", dpi=DPI)
    plt.close(figure)


WIRE_LOADINGS = {"nominal": "nominal wire loads", "summer": "summer and tap loads x2", "all": "every load x2"}


def wireload_plot(run, out):
    """The three eyes of a wire-load run side by side, on one scale."""
    figure, axes = plt.subplots(1, len(WIRE_LOADINGS), figsize=(9, 3.2), sharey=True)
    corner = "corner"
    for ax, (name, label) in zip(axes, WIRE_LOADINGS.items()):
        summary = json.loads((run / name / "chain.json").read_text())
        corner = summary["corner"] or corner
        draw_eye(ax, run / name, summary)
        ax.set_title(f"{label}: {summary['eye_height_mv']:.1f} mV, {summary['eye_width_ui']:.3f} UI", fontsize=8)
    axes[0].set_ylabel("slicer input, mV differential")
    figure.suptitle(f"Eyes at the slicer input with wire loads doubled, {corner}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / f"wireload_{corner}.png", dpi=80)
    plt.close(figure)


def main(run, out):
    run, out = Path(run), Path(out)
    if all((run / name / "chain.json").is_file() for name in WIRE_LOADINGS):
        out.mkdir(parents=True, exist_ok=True)
        wireload_plot(run, out)
        return
    found = [name for name in ("lane.json", "model.json") if (run / name).is_file()]
    if not found:
        raise SystemExit(f"{run} holds neither lane.json nor model.json: no lane or model run there")
    summary = json.loads((run / found[0]).read_text())
    corner = summary["corner"] or "corner"
    out.mkdir(parents=True, exist_ok=True)
    training_plot(run, out, corner)
    bathtub_plot(run, out, corner, summary)
    pulse_plot(run, out, corner)
    if found[0] == "lane.json":
        eye_plot(run, out, corner, summary)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
