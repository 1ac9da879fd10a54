#!/usr/bin/env python3
"""Tap bench: h0 at the slicer input and the IIR tap's settled step at every code, on transistors under the mismatch draw."""

import copy
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ebetail import blocks, mismatch  # noqa: E402
from ebetail.bench import BenchFailed, cpu_seconds, figure, log  # noqa: E402
from ebetail.ngspice import SimulationError, workers  # noqa: E402

UI = 62.5e-12
TAP_CODES = 128
TARGET_TAU = 440e-12
NOMINAL_TAU_CODE = 3
# The tail fit starts at h4. At h3 the CTLE's undershoot (peak codes 2 and 3) or the
# fast part (peak code 0 at fast) still sits 0.2 to 0.9% of h0 off the fitted decay,
# and from h4 on every peaking code stays within 0.1% of it at every corner. A start at
# h5 or h6 gives a tail 2 to 5% shorter, as the tail at the slicer input is not one
# exponential.
TAIL_FIRST = 4
TAIL_BOUNDS = (20e-12, 5e-9)
CARRY_SEEDS = range(101, 121)
# With the 15/16 and 31/32 carries, seed 101's sweep at typical took 22 CPU s against
# 6.7 s for the major carry alone, so only the major carry is run.
CARRIES = (63,)
HALVES = ("even", "odd")
CLOCK_CYCLES = 10
CLOCK_FIRST_EDGE = 0.2e-9
CLOCK_RAMP = 25e-12
SLICER_STEP = 3e-12
TAP_BLOCKS = ["xbias", "xsum", "xtap"]
# At the block simulations' 4 ps largest step, six of the eight typical tap pulses stopped
# with 'timestep too small' and ran again at 2 ps, so the bench starts them at 2 ps.
TAP_PULSE_STEP = 2e-12


# figure arithmetic

def cursors(wave, oversample, count):
    """h0 (the wave's peak) and the COUNT - 1 cursors after it, one UI apart."""
    wave = np.asarray(wave, dtype=float)
    if wave.ndim != 1 or not wave.size or not np.all(np.isfinite(wave)):
        raise BenchFailed("the pulse is empty or not finite")
    peak = int(np.argmax(wave))
    if wave[peak] <= 0:
        raise BenchFailed("the pulse has no positive main cursor")
    found = wave[peak::oversample][:count]
    if len(found) < count:
        raise BenchFailed(f"the pulse ends {len(found)} cursors after its peak, short of {count}")
    return found


def least_h1_code(main, first):
    """The peaking code whose pulse has the least abs(h1)/h0; the lower code on a tie."""
    if not main or len(main) != len(first):
        raise BenchFailed("no pulse, or unequal h0 and h1 lists, to choose a peaking code from")
    if not all(h0 > 0 for h0 in main):
        raise BenchFailed(f"main cursors of the peaking codes: {main}")
    ratios = [abs(h1) / h0 for h0, h1 in zip(main, first)]
    if not all(math.isfinite(r) for r in ratios):
        raise BenchFailed(f"h1/h0 of the peaking codes: {ratios}")
    return int(np.argmin(ratios))


def nearest_code(taus, target=TARGET_TAU):
    """The tau code whose time constant is nearest TARGET; the lower code on a tie."""
    taus = np.asarray(taus, dtype=float)
    if not taus.size or not np.all(np.isfinite(taus)):
        raise BenchFailed(f"tau codes' time constants: {taus}")
    return int(np.argmin(np.abs(taus - target)))


def code_figures(steps, h0):
    """range, zero and step figures (% of h0) from the settled step of every code. The
    steps are signed as the tap makes them: a decision of 1 lowers sp - sn, so the
    range counts the step negated and a tap of the wrong sign gives a negative range."""
    steps = np.asarray(steps, dtype=float)
    if steps.shape != (TAP_CODES,) or not np.all(np.isfinite(steps)):
        raise BenchFailed(f"the step table holds {steps.size} values, not {TAP_CODES} finite ones")
    if not (math.isfinite(h0) and h0 > 0):
        raise BenchFailed(f"h0 is {h0}")
    jumps = np.abs(np.diff(steps))
    worst = int(np.argmax(jumps))
    return {"range_pct": -100 * steps[-1] / h0, "zero_pct": 100 * abs(steps[0]) / h0,
            "step_pct": 100 * jumps[worst] / h0, "worst_code": worst}


def fit_tail(values, first=TAIL_FIRST, ui=UI):
    """Time constant of a*exp(-t/tau) fitted by least squares to VALUES[first:], one UI apart.

    The fit is on the values themselves, not their log, because ringing about the decay
    can take a late cursor below zero."""
    values = np.asarray(values, dtype=float)[first:]
    if values.size < 4 or not np.all(np.isfinite(values)):
        raise BenchFailed(f"{values.size} tail cursors, or some not finite, to fit a decay to")
    time = np.arange(values.size) * ui

    def residual(tau):
        shape = np.exp(-time / tau)
        amplitude = values @ shape / (shape @ shape)
        return float(np.sum((values - amplitude * shape) ** 2))

    low, high = TAIL_BOUNDS
    best = minimize_scalar(residual, bounds=(low, high), method="bounded", options={"xatol": 1e-15})
    tau = float(best.x)
    shape = np.exp(-time / tau)
    if values @ shape <= 0:
        raise BenchFailed("the tail fits a negative decay")
    if not low * 1.01 < tau < high * 0.99:
        raise BenchFailed(f"the tail's fitted time constant {tau * 1e12:.4g} ps sits at the search bound")
    return tau


def cover(tail, taus):
    """Distance (% of TAIL) from TAIL to the nearest tau code's time constant, and that code."""
    code = nearest_code(taus, tail)
    return 100 * abs(taus[code] - tail) / tail, code


def worst_carry(table, h0):
    """(% of h0, seed, half, carry) of the largest step across a carry, from
    {seed: {half: {carry: step from code carry to carry + 1 (V)}}}."""
    worst = None
    for seed, halves in table.items():
        for half in HALVES:
            if half not in halves:
                raise BenchFailed(f"seed {seed} has no {half} half")
            for carry, jump in halves[half].items():
                share = 100 * abs(jump) / h0
                if not math.isfinite(share):
                    raise BenchFailed(f"seed {seed}, {half} half, carry {carry}: step {jump}")
                if worst is None or share > worst[0]:
                    worst = (share, seed, half, carry)
    if worst is None:
        raise BenchFailed("no carry step to judge")
    return worst


def differentials(points, count, label):
    """sp - sn of copy LABEL at each point of a sweep."""
    if len(points) != count:
        raise BenchFailed(f"{count} points wanted, {len(points)} found")
    plus, minus = f"v(sp_{label})", f"v(sn_{label})"
    found = []
    for index, point in enumerate(points):
        if plus not in point or minus not in point:
            raise BenchFailed(f"point {index} lacks {plus} or {minus}")
        value = float(point[plus][0] - point[minus][0])
        if not math.isfinite(value):
            raise BenchFailed(f"point {index} of {label} gives {value}")
        found.append(value)
    return np.array(found)


# simulations

def gray(count):
    return [code ^ (code >> 1) for code in range(count)]


def copies_sweep(corner, name, title, common, tau, copies, codes):
    """sp - sn of the tap on its summer at each tap code of CODES, from DC operating
    points in one sweep in that order, for each copy of COPIES {label: (even decision,
    odd decision)}. Returns {label: levels (V)}.

    Every copy is the same summer and tap under the same draw with its decisions held,
    so the sweep changes only the code. A sweep that also flipped the decisions needed
    gmin stepping at every point, and its 256 points did not finish in 30 minutes.
    Transient staircases were faster but missed the operating points by 10 to 45 uV
    (trapezoidal integration kept the code buffers' outputs ringing by about 10 mV).
    The operating point of this deck always needed gmin stepping, so noopiter skips
    the 100 Newton iterations that fail before it."""
    vdd = corner.vdd
    body = [*corner.supply(), f"vgp gain_outp 0 {common:.5f}", f"vgn gain_outn 0 {common:.5f}",
            *corner.codes({"tau": tau}, swept=("tap",)), ".option noopiter"]
    rename, extra, saved = {}, [], []
    for index, (label, (even, odd)) in enumerate(copies.items()):
        nets = {pin: f"{pin}_{label}" for pin in ("sp", "sn", "de", "deb", "do", "dob")}
        for pin, level in (("de", even), ("deb", 1 - even), ("do", odd), ("dob", 1 - odd)):
            body += [f"v{pin}_{label} {pin}_src_{label} 0 {vdd * level}", f"r{pin}_{label} {pin}_src_{label} {nets[pin]} 100"]
        saved += [f"v({nets['sp']})", f"v({nets['sn']})"]
        if index == 0:
            rename = {"xsum": {"sp": nets["sp"], "sn": nets["sn"]}, "xtap": nets}
        else:
            extra += [(f"xsum_{label}", "xsum", {"sp": nets["sp"], "sn": nets["sn"]}), (f"xtap_{label}", "xtap", nets)]
    columns = {f"c_tap{bit}": [vdd if (code >> bit) & 1 else 0.0 for code in codes] for bit in range(7)}
    points = corner.sweep(name, title, TAP_BLOCKS, body, columns, saved, rename, extra)
    return {label: differentials(points, len(codes), label) for label in copies}


def code_steps(corner, common, tau):
    """Settled step (V) of every tap code, both halves steered to 1 against both at 0.
    Codes go in Gray order, so each point changes one bit."""
    order = gray(TAP_CODES)
    levels = copies_sweep(corner, "tapcodes", f"IIR tap, settled step of every code, tau code {tau}",
                          common, tau, {"zero": (0, 0), "one": (1, 1)}, order)
    steps = np.empty(TAP_CODES)
    steps[order] = levels["one"] - levels["zero"]
    return steps


def carry_steps(corner, common, tau):
    """{half: {carry: step(carry + 1) - step(carry)}} of each half alone, the other at 0."""
    codes = [code for carry in CARRIES for code in (carry, carry + 1)]
    levels = copies_sweep(corner, f"tapcarry_s{corner.seed}", f"IIR tap carries, seed {corner.seed}",
                          common, tau, {"zero": (0, 0), "even": (1, 0), "odd": (0, 1)}, codes)
    found = {}
    for half in HALVES:
        step = dict(zip(codes, levels[half] - levels["zero"]))
        found[half] = {carry: step[carry + 1] - step[carry] for carry in CARRIES}
    return found


def clock_pwl(vdd, inverted, edges):
    low, high = (vdd, 0.0) if inverted else (0.0, vdd)
    points = [(0.0, low)]
    for k in range(edges):
        t = CLOCK_FIRST_EDGE + k * UI - CLOCK_RAMP / 2
        before, after = (low, high) if k % 2 == 0 else (high, low)
        points += [(t, before), (t + CLOCK_RAMP, after)]
    return blocks.pwl(points)


def clock_to_q(corner, common, drive):
    """Mean clock to q of the even slicer behind its clock buffer, its input stepping
    between +DRIVE and -DRIVE each cycle about the slicer common mode, trim code 0."""
    vdd = corner.vdd
    period = 2 * UI
    stop = CLOCK_FIRST_EDGE + (CLOCK_CYCLES + 1) * period
    signs = [1 if k % 2 == 0 else -1 for k in range(CLOCK_CYCLES)]
    points = [(0.0, signs[0] * drive)]
    for k in range(1, CLOCK_CYCLES):
        edge = CLOCK_FIRST_EDGE + k * period
        points += [(edge - 40e-12, signs[k - 1] * drive), (edge - 30e-12, signs[k] * drive)]
    rename = {"xsle": {"sp": "inp", "sn": "inn", "de": "q", "deb": "qb", **{f"trim_e{bit}": "0" for bit in range(6)}}}
    body = [*corner.supply(), f"vclkp clkp_src 0 {clock_pwl(vdd, False, 2 * CLOCK_CYCLES + 2)}", "rclkp clkp_src clk8p 100",
            f"vclkn clkn_src 0 {clock_pwl(vdd, True, 2 * CLOCK_CYCLES + 2)}", "rclkn clkn_src clk8n 100",
            "cckd ckd 0 20f", "cckdb ckdb 0 20f", "cckeload cke 0 6f", "cckoload cko 0 6f",
            f"vdrive drive 0 {blocks.pwl(points)}",
            f"bp srcp 0 v = {common:.5f} + 0.5 * v(drive)", f"bn srcn 0 v = {common:.5f} - 0.5 * v(drive)",
            "rp srcp inp 150", "rn srcn inn 150", "cq q 0 4f", "cqb qb 0 4f",
            ".save v(cke) v(q) v(qb)", f".tran 0.5p {stop:.6e} 0 {SLICER_STEP:.3e}"]
    plots = corner.run("clocktoq", corner.deck("even slicer, clock to q", ["xbias", "xckb", "xsle"], body, rename), stop=stop)
    tran = plots[-1]
    return delays(tran["time"], tran["v(cke)"], tran["v(q)"] - tran["v(qb)"], vdd, signs)


def delays(time, clock, q, vdd, signs):
    """Mean time from each rising clock edge to the decision's zero crossing, from the
    second edge on; every decision must follow the sign its cycle was given."""
    edges = blocks.crossings(time, clock, vdd / 2)
    edges = edges[edges > CLOCK_FIRST_EDGE - UI]
    if len(edges) < len(signs):
        raise BenchFailed(f"clock to q: {len(edges)} clock edges, {len(signs)} wanted")
    found = []
    for k in range(1, len(signs)):
        edge = edges[k]
        after = (time > edge) & (time < edge + 2 * UI)
        if not np.any(after):
            raise BenchFailed(f"clock to q: no samples after edge {k}")
        settled_sign = np.sign(float(np.interp(edge + 2 * UI - 10e-12, time, q)))
        if settled_sign != signs[k]:
            raise BenchFailed(f"clock to q: the slicer decided {settled_sign:+.0f} at edge {k}, not {signs[k]:+d}")
        turned = np.nonzero(np.diff(np.sign(q[after])) != 0)[0]
        if not len(turned):
            raise BenchFailed(f"clock to q: the decision did not change after edge {k}")
        i = np.nonzero(after)[0][turned[0]]
        found.append(float(time[i] + (0 - q[i]) * (time[i + 1] - time[i]) / (q[i + 1] - q[i]) - edge))
    return float(np.mean(found))


def with_seed(corner, seed):
    """The same corner placed under another mismatch seed."""
    other = copy.copy(corner)
    other.seed = seed
    return other


def main():
    corner = blocks.Corner.from_environment()
    count = workers()
    folder = corner.folder
    report = {"corner": corner.info}

    # path code and common modes
    path_diff, common = blocks.path_transfer(corner)
    path_code = blocks.nulling_code(path_diff * 1e3)
    values = {"path": path_code, "tap": 0, "tau": NOMINAL_TAU_CODE}
    log(f"path code {path_code}, slicer common {common['slicer']:.4f} V, gain common {common['gain']:.4f} V")

    with ThreadPoolExecutor(count) as pool:
        pulse_jobs = [pool.submit(blocks.pulse, corner, values, peak) for peak in range(blocks.PEAK_CODES)]
        tap_jobs = [pool.submit(blocks.tap_pulse, corner, tau, common["gain"], step=TAP_PULSE_STEP) for tau in range(blocks.TAU_CODES)]

        # tau code nearest the bench photodiode's 440 ps tail
        taus, taps = [], []
        for job in tap_jobs:
            switch, time, response = job.result()
            taps.append((switch, time, response))
            tap_cursor = np.array([np.interp(switch + k * UI, time, response) for k in range(blocks.TAP_UI - 1)])
            taus.append(blocks.tail_tau(tap_cursor))
        tau_code = nearest_code(taus)
        steps_job = pool.submit(code_steps, corner, common["gain"], tau_code)
        carry_jobs = {seed: pool.submit(carry_steps, with_seed(corner, seed), common["gain"], tau_code)
                      for seed in CARRY_SEEDS}

        # h0 at the least-h1 peaking code
        pulses = [job.result() for job in pulse_jobs]
        pulse_cursors = [cursors(p, blocks.OVERSAMPLE, blocks.PULSE_UI - 4) for p in pulses]
        main_cursors = [float(c[0]) for c in pulse_cursors]
        first_cursors = [float(c[1]) for c in pulse_cursors]
        peak_code = least_h1_code(main_cursors, first_cursors)
        h0 = main_cursors[peak_code]
        # clock to q at +-h0/2 differential, the slicer's input at the centre of the eye
        c2q_job = pool.submit(clock_to_q, corner, common["slicer"], h0 / 2)

        steps = steps_job.result()
        carries = {seed: job.result() for seed, job in carry_jobs.items()}
        c2q = c2q_job.result()

    figure("h0_mv", h0 * 1e3)
    figure("peak_code", peak_code)
    for peak, (cursor0, cursor1) in enumerate(zip(main_cursors, first_cursors)):
        figure(f"h0_mv_peak{peak}", cursor0 * 1e3)
        figure(f"h1_pct_peak{peak}", 100 * cursor1 / cursor0)
    figure("path_code", path_code)

    for code, tau in enumerate(taus):
        figure(f"tau{code}_ps", tau * 1e12)
    figure("tau_code", tau_code)

    found = code_figures(steps, h0)
    for name in ("range_pct", "zero_pct", "step_pct"):
        figure(name, found[name])
    log(f"largest step between codes {found['worst_code']} and {found['worst_code'] + 1}")

    # tap at h2 from the sampling instant of the decision; the tap pulse is one even
    # decision at full code, the pulse that a single 1 gives in the lane
    switch, time, response = taps[tau_code]
    h2 = float(np.interp(switch - c2q + 2 * UI, time, response))
    figure("clock_to_q_ps", c2q * 1e12)
    figure("h2_range_pct", -100 * h2 / h0)

    tail = fit_tail(pulse_cursors[peak_code])
    distance, cover_code = cover(tail, taus)
    figure("tail_ps", tail * 1e12)
    figure("cover_pct", distance)
    log(f"tail nearest tau code {cover_code}")

    share, seed, half, carry = worst_carry(carries, h0)
    figure("carry_pct", share)
    log(f"worst carry: seed {seed}, {half} half, codes {carry} to {carry + 1}")

    report.update({"path_code": path_code, "common": common, "h0_v": h0, "peak_code": peak_code,
                   "pulse_cursors_v": [list(map(float, c)) for c in pulse_cursors], "taus_s": taus, "tau_code": tau_code,
                   "steps_v": list(map(float, steps)), "clock_to_q_s": c2q, "h2_v": h2, "tail_s": tail,
                   "carries_v": {str(s): v for s, v in carries.items()}, "cpu_s": dict(corner.cpu),
                   "retries": list(corner.retries)})
    (folder / "tap.json").write_text(json.dumps(report, indent=1))
    for name, seconds in sorted(corner.cpu.items()):
        log(f"cpu {name}: {seconds:.1f} s")
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, mismatch.MismatchError, BenchFailed, ValueError, OSError) as error:
        print(f"tap bench failed: {error}", file=sys.stderr)
        sys.exit(1)
