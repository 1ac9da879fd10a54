"""Block simulations under the mismatch draw, and the model's parameters from them at one corner."""

import copy
import math
import re
import time as clock
import threading
from concurrent.futures import Future, ThreadPoolExecutor

import numpy as np

from ebetail.bench import log
from ebetail.corner import (EDGE, OVERSAMPLE, UI, Corner, crossings, fit_decay, pwl, sign_magnitude,  # noqa: F401
                            signed)
from ebetail.ngspice import SimulationError, workers
from ebetail.tail import pulse_peak
from ebetail.tracking import SLICER_PARTS, slicer_codes, slicer_tables, thresholds  # noqa: F401

FORMAT = "ebetail-model-1"
GENERATOR = "benches/blocks.py (signoff sim signoff/ebetail.toml blocks)"
PEAK_CODES = 4
TAU_CODES = 8
TAP_FULL = 127
SAMPLE_PEAK_CODE = 1
PULSE_UI = 48
TAP_UI = 36
DCR_STOP = 6e-6
RELEASE_AT = 0.5e-9
RELEASE_STOP = 10e-9
PATH_DWELL = 0.6e-9
# Each sign of the path codes is walked in a staircase of its own, in order of
# magnitude, and the bits change 20 ps apart. At fast a change of the sign bit within a
# staircase stopped it with 'timestep too small' at the bias reference at 60, 30 and
# 15 ps largest steps, whether every bit changed with it or none was set.
PATH_BIT_SKEW = 20e-12
# Largest step of the tap pulses. At 4 ps six of the eight typical pulses stopped with
# 'timestep too small' and ran again at 2 ps, so typical starts at 2 ps.
TAP_STEPS = {"typical": 2e-12}
TAP_STEP = 4e-12
PULSE_STEP = 3e-12


FRONT = ["xbias", "xtia", "xrep", "xdcr", "xcpl", "xctle", "xpdac", "xgain", "xsum", "xtap", "xsle", "xslo", "xslx", "xckb"]
BACK = ["xbias", "xcpl", "xctle", "xpdac", "xgain", "xsum", "xtap", "xsle", "xslo", "xslx", "xckb"]
# At DC the slicers are only gates on sp/sn, so the operating-point sweeps leave them and
# their clocks out. With their latches in, nearly every sweep point needed gmin stepping.
STATIC = ["xbias", "xcpl", "xctle", "xpdac", "xgain", "xsum", "xtap"]
STATIC_LOADS = ["cde de 0 2f", "cdeb deb 0 2f", "cdo do 0 2f", "cdob dob 0 2f"]
LOADS = ["cde de 0 2f", "cdeb deb 0 2f", "cdo do 0 2f", "cdob dob 0 2f", "cex ex 0 2f", "cexb exb 0 2f"]


def path_transfer(corner, codes=range(128), steps=None):
    """Slicer-input differential under mute at each of CODES (raw pin codes, every code
    unless given), with the rest of the op at the first and the slicer common mode at each.
    STEPS ({'path' or 'path_negative': s}) sets a staircase's largest step."""
    vdd = corner.vdd
    tia = 0.483 * vdd
    body = [*corner.supply(), *corner.mute(vdd),
            f"vtia tia_out 0 {tia:.4f}", f"vrep rep_filt 0 {tia:.4f}",
            f"vde de 0 0", f"vdeb deb 0 {vdd}", "vdo do 0 0", f"vdob dob 0 {vdd}",
            *corner.codes({"tau": 3, "peak": SAMPLE_PEAK_CODE}, swept=("path",))]
    codes = list(codes)
    saved = ["v(sp)", "v(sn)", "v(gain_outp)", "v(gain_outn)", "v(ctle_outp)", "v(ctle_outn)"]
    skew = {f"c_path{bit}": bit * PATH_BIT_SKEW for bit in range(7)}
    plots, early = [None] * len(codes), [None] * len(codes)
    # A .dc sweep of this deck needed gmin or source stepping at nearly every point
    # (minutes a corner), so the codes step through one slow transient a sign instead.
    for name, negative in (("path", False), ("path_negative", True)):
        walk = sorted((index for index, code in enumerate(codes) if bool(code & 64) == negative),
                      key=lambda index: codes[index] & 63)
        if not walk:
            continue
        columns = {f"c_path{bit}": [vdd if (codes[index] >> bit) & 1 else 0 for index in walk] for bit in range(7)}
        walked, walked_early = corner.staircase(name, "path DAC under mute", STATIC, body, columns, saved, PATH_DWELL,
                                                skew=skew, step=(steps or {}).get(name))
        for position, index in enumerate(walk):
            plots[index], early[index] = walked[position], walked_early[position]
    diff = np.array([float(p["v(sp)"][0] - p["v(sn)"][0]) for p in plots])
    drift = np.max(np.abs(diff - np.array([float(p["v(sp)"][0] - p["v(sn)"][0]) for p in early])))
    first = plots[0]
    common = {"slicer": float(first["v(sp)"][0] + first["v(sn)"][0]) / 2,
              "gain": float(first["v(gain_outp)"][0] + first["v(gain_outn)"][0]) / 2}
    common["drift_mv"] = drift * 1e3
    common["slicer_each"] = [float(p["v(sp)"][0] + p["v(sn)"][0]) / 2 for p in plots]
    return diff, common


def nulling_code(path_mv):
    """The path code whose slicer-input differential under mute is nearest zero."""
    return int(np.argmin(np.abs(np.asarray(path_mv))))


def pulse_wave(corner, values, start, length, step, name, title, options="", nodeset=None):
    """Slicer-input differential (time, V) for one UI of high light inside low light,
    clocks still, over LENGTH seconds from START. NODESET replaces the front end's
    starting guesses."""
    stop = start + length
    body = [*corner.supply(), *corner.mute(0), *corner.light(corner.light_pulse(start)), *corner.still_clocks(), *LOADS,
            *corner.codes(values), *(nodeset or corner.front_nodeset()),
            ".save v(sp) v(sn)", f".tran 0.5p {stop:.6e} 0 {step:.3e}"]
    plots = corner.run(name, corner.deck(title, FRONT, body, options=options), stop=stop)
    tran = plots[-1]
    return tran["time"], tran["v(sp)"] - tran["v(sn)"]


def pulse(corner, values, peak, start=0.3e-9):
    """Slicer-input response to one UI of high light inside low light, clocks still."""
    time, diff = pulse_wave(corner, {**values, "peak": peak}, start, PULSE_UI * UI, PULSE_STEP,
                            f"pulse{peak}", f"front-end pulse, peak code {peak}")
    base = float(np.interp(start - 2e-12, time, diff))
    grid = np.arange(PULSE_UI * OVERSAMPLE) * UI / OVERSAMPLE
    return np.interp(start + grid, time, diff) - base


def noise(corner, values, peak, name=None):
    """rms noise at the slicer input, light to slicer, 1 MHz to 32 GHz."""
    body = [*corner.supply(), *corner.mute(0), *corner.light(f"dc {corner.mean * 1e3} ac 1"), *corner.still_clocks(), *LOADS,
            *corner.codes({**values, "peak": peak}), *corner.front_nodeset(),
            ".option sparse", ".noise v(sp, sn) vlight dec 20 1meg 32g"]
    name = name or f"noise{peak}"
    plots = corner.run(name, corner.deck(f"front-end noise, peak code {peak}", FRONT, body))
    total = next((p["onoise_total"] for p in plots if "onoise_total" in p), None)
    if total is None:
        total = next((p["v(onoise_total)"] for p in plots if "v(onoise_total)" in p), None)
    if total is None:
        raise SimulationError(f"{name}: the noise analysis gave no onoise_total")
    value = float(np.abs(total[0]))
    if not math.isfinite(value) or value <= 0:
        raise SimulationError(f"{name}: onoise_total is {value}")
    return value


def tap_pulse(corner, tau, common, start=0.3e-9, step=None, code=TAP_FULL, length=TAP_UI):
    """Slicer-input response to one even decision of 1 held 2 UI, at a tau code and a tap
    code (full code unless given), over LENGTH UI from the switch. Returns the time of the
    switch and the response on a fine grid from it."""
    stop = start + length * UI
    step = step or TAP_STEPS.get(corner.info.get("corner"), TAP_STEP)
    vdd = corner.vdd

    def wave(low, high):
        return pwl([(0.0, low), (start, low), (start + EDGE, high), (start + 2 * UI, high), (start + 2 * UI + EDGE, low)])

    rename = {"xsle": {"de": "qe", "deb": "qeb"}, "xslo": {"do": "qo", "dob": "qob"}}
    body = [*corner.supply(), *corner.still_clocks(), f"vgp gain_outp 0 {common:.5f}", f"vgn gain_outn 0 {common:.5f}",
            f"vde de_src 0 {wave(0, vdd)}", "rde de_src de 100", f"vdeb deb_src 0 {wave(vdd, 0)}", "rdeb deb_src deb 100",
            "vdo do_src 0 0", "rdo do_src do 100", f"vdob dob_src 0 {vdd}", "rdob dob_src dob 100",
            "cqe qe 0 2f", "cqeb qeb 0 2f", "cqo qo 0 2f", "cqob qob 0 2f", "cex ex 0 2f", "cexb exb 0 2f",
            *corner.codes({"tap": code, "tau": tau}),
            ".save v(sp) v(sn)", f".tran 0.5p {stop:.6e} 0 {step:.3e}"]
    names = ["xbias", "xsum", "xtap", "xsle", "xslo", "xslx", "xckb"]
    name, title = (f"tap{tau}", f"IIR tap pulse, tau code {tau}") if code == TAP_FULL else \
        (f"tap{tau}_code{code}", f"IIR tap pulse, tau code {tau}, tap code {code}")
    plots = corner.run(name, corner.deck(title, names, body, rename), stop=stop)
    tran = plots[-1]
    time, diff = tran["time"], tran["v(sp)"] - tran["v(sn)"]
    base = float(np.interp(start - 2e-12, time, diff))
    return start, time, diff - base


def tap_bits(corner, common):
    """Settled step of every tap bit of each half, from DC operating points."""
    vdd = corner.vdd
    body = [*corner.supply(), f"vgp gain_outp 0 {common:.5f}", f"vgn gain_outn 0 {common:.5f}",
            "rde de_src de 100", "rdeb deb_src deb 100", "rdo do_src do 100", "rdob dob_src dob 100",
            *corner.codes({"tau": 3}, swept=("tap",))]
    states = {"zero": (0, 0), "even": (vdd, 0), "odd": (0, vdd)}
    columns = {name: [] for name in ["de_src", "deb_src", "do_src", "dob_src", *(f"c_tap{bit}" for bit in range(7))]}
    order = []
    for code in [1 << bit for bit in range(7)] + [TAP_FULL]:
        for state, (even_level, odd_level) in states.items():
            for node, level in (("de_src", even_level), ("deb_src", vdd - even_level),
                                ("do_src", odd_level), ("dob_src", vdd - odd_level)):
                columns[node].append(level)
            for bit in range(7):
                columns[f"c_tap{bit}"].append(vdd if (code >> bit) & 1 else 0)
            order.append((code, state))
    plots = corner.sweep("tapbits", "IIR tap bits, settled", ["xbias", "xsum", "xtap"], body, columns, ["v(sp)", "v(sn)"])
    level = {key: float(p["v(sp)"][0] - p["v(sn)"][0]) for key, p in zip(order, plots)}
    even = [level[(1 << bit, "even")] - level[(1 << bit, "zero")] for bit in range(7)]
    odd = [level[(1 << bit, "odd")] - level[(1 << bit, "zero")] for bit in range(7)]
    full = {half: level[(TAP_FULL, half)] - level[(TAP_FULL, "zero")] for half in ("even", "odd")}
    return even, odd, full


def dc_restore(corner):
    """TIA-output difference (tia_out - rep_filt) as the DC restore takes up the mean light,
    switched on from dark as after a reset."""
    light = pwl([(0.0, 0.0), (1e-9, 0.0), (2e-9, corner.mean)], 1e3)
    body = [*corner.supply(), *corner.mute(corner.vdd), *corner.light(light),
            "cctle_inp ctle_inp 0 10f", "cctle_inn ctle_inn 0 10f", *corner.front_nodeset(),
            ".save v(tia_out) v(rep_filt)", f".tran 1n {DCR_STOP:.6e} 0 5n"]
    names = ["xbias", "xtia", "xrep", "xdcr", "xcpl"]
    plots = corner.run("dcrestore", corner.deck("DC restore from reset", names, body), stop=DCR_STOP)
    tran = plots[-1]
    time, diff = tran["time"], tran["v(tia_out)"] - tran["v(rep_filt)"]
    return settling(time, diff)


def settling(time, diff):
    """(largest departure from the final value, time constant, final value) of a settling
    waveform, the time constant fitted between 60% and 5% of that departure."""
    final = float(np.mean(diff[time > 0.9 * time[-1]]))
    start = float(diff[np.argmax(np.abs(diff - final))])
    size = abs(start - final)
    if size < 1e-3:
        raise SimulationError(f"dcrestore: the reset moved the TIA output by only {size * 1e3:.3g} mV")
    error = np.abs(diff - final)
    begin = np.nonzero(error >= 0.6 * size)[0][-1] + 1
    below = np.nonzero(error[begin:] <= 0.05 * size)[0]
    if not len(below):
        raise SimulationError("dcrestore: the TIA output did not settle to 5% of its start")
    end = begin + below[0]
    return start - final, fit_decay(time[begin:end], error[begin:end]), final


def release(corner, values):
    """CTLE-input differential after the mute opens, the DC restore settled."""
    vdd = corner.vdd
    mute = pwl([(0.0, vdd), (RELEASE_AT, vdd), (RELEASE_AT + 20e-12, 0.0)])
    body = [*corner.supply(), f"vmute c_mute 0 {mute}", "rmute c_mute mute 1k", *corner.light(f"dc {corner.mean * 1e3}"),
            *corner.codes(values), *corner.front_nodeset(),
            "cgop gain_outp 0 20f", "cgon gain_outn 0 20f",
            ".save v(ctle_inp) v(ctle_inn)", f".tran 0.5p {RELEASE_STOP:.6e} 0 5p"]
    names = ["xbias", "xtia", "xrep", "xdcr", "xcpl", "xctle", "xpdac", "xgain"]
    plots = corner.run("release", corner.deck("mute release", names, body), stop=RELEASE_STOP)
    tran = plots[-1]
    time, diff = tran["time"], tran["v(ctle_inp)"] - tran["v(ctle_inn)"]
    before = float(np.interp(RELEASE_AT - 10e-12, time, diff))
    late = time > RELEASE_STOP - 2e-9
    return float(np.mean(diff[late])) - before, float(np.max(np.abs(diff[time > RELEASE_AT] - before)))


def coupling(corner, values):
    """Coupling corner and the low-frequency gain from CTLE input to slicer input."""
    tia = 0.483 * corner.vdd
    body = [*corner.supply(), *corner.mute(0), *corner.still_clocks(), *LOADS,
            f"vtia tia_out 0 dc {tia:.4f} ac 0.5 180", f"vrep rep_filt 0 dc {tia:.4f} ac 0.5",
            *corner.codes(values), ".option sparse", ".ac dec 40 1k 1g"]
    plots = corner.run("coupling", corner.deck("coupling and chain gain", BACK, body))
    ac = plots[-1]
    frequency = np.real(ac["frequency"])
    ctle = ac["v(ctle_inp)"] - ac["v(ctle_inn)"]
    slicer = ac["v(sp)"] - ac["v(sn)"]
    at = np.argmin(np.abs(frequency - 1e7))
    gain = slicer[at] / ctle[at]
    return low_corner(frequency, np.abs(ctle), 1e8), float(np.sign(gain.real) * abs(gain))


def low_corner(frequency, magnitude, reference_hz):
    """Frequency below REFERENCE_HZ where MAGNITUDE falls 3 dB under its value there."""
    level = np.interp(reference_hz, frequency, magnitude) / math.sqrt(2)
    below = np.nonzero((magnitude < level) & (frequency < reference_hz))[0]
    if not len(below):
        raise SimulationError("coupling: no low-frequency corner in the sweep")
    k = below[-1]
    return float(np.exp(np.interp(level, magnitude[k:k + 2], np.log(frequency[k:k + 2]))))


def tail_tau(cursor, first=3, floor=0.03):
    """Time constant of a tap response's tail, from cursor FIRST on while it stays above
    FLOOR of its peak."""
    cursor = np.abs(np.asarray(cursor))
    keep = np.arange(first, len(cursor))
    keep = keep[cursor[keep] > floor * np.max(cursor)]
    return fit_decay(keep * UI, cursor[keep])


class SharedDecks:
    """Results of decks that several loadings in one bench run would simulate alike, each
    computed once by the first loading that asks and waited for by the others."""

    def __init__(self):
        self.lock = threading.Lock()
        self.futures = {}

    def result(self, key, function, *arguments):
        with self.lock:
            future = self.futures.get(key)
            owner = future is None
            if owner:
                future = self.futures[key] = Future()
        if owner:
            try:
                future.set_result(function(*arguments))
            except BaseException as error:
                future.set_exception(error)
        return future.result()


def measure(corner, progress=log, workers_count=None, shared=None):
    """Every block simulation of the corner; returns the model's parameter dictionary."""
    started = clock.time()
    with ThreadPoolExecutor(workers_count or workers()) as pool:
        path_job = pool.submit(path_transfer, corner)
        # The DC restore and slicer decks hold no summer or tap net, so loadings that
        # differ only there can share them.
        def once(name, function, *arguments):
            if shared is None:
                return function(*arguments)
            return shared.result((name, corner.wire["wire_all"]), function, *arguments)

        dcr_job = pool.submit(once, "dcrestore", dc_restore, corner)
        path_diff, common = path_job.result()
        progress(f"path sweep done, slicer common mode {common['slicer']:.4f} V")
        path_mv = path_diff * 1e3
        code = nulling_code(path_mv)
        values = {"path": code, "tau": 3, "tap": 0}
        slicer_job = pool.submit(once, "slicers", slicer_tables, corner, common["slicer"])
        pulse_jobs = [pool.submit(pulse, corner, values, peak) for peak in range(PEAK_CODES)]
        noise_jobs = [pool.submit(noise, corner, values, peak) for peak in range(PEAK_CODES)]
        tap_jobs = [pool.submit(tap_pulse, corner, tau, common["gain"]) for tau in range(TAU_CODES)]
        bits_job = pool.submit(tap_bits, corner, common["gain"])
        release_job = pool.submit(release, corner, {**values, "peak": SAMPLE_PEAK_CODE})
        coupling_job = pool.submit(coupling, corner, {**values, "peak": SAMPLE_PEAK_CODE})
        pulses = [job.result() for job in pulse_jobs]
        noises = [job.result() for job in noise_jobs]
        taps = [job.result() for job in tap_jobs]
        even, odd, full = bits_job.result()
        slicers = slicer_job.result()
        dcr_step, dcr_tau, dcr_final = dcr_job.result()
        release_mv, release_peak = release_job.result()
        corner_hz, chain_gain = coupling_job.result()

    # pulse and sampling instant
    grid = np.arange(PULSE_UI * OVERSAMPLE) * UI / OVERSAMPLE
    reference = pulses[SAMPLE_PEAK_CODE]
    peak_index = int(np.argmax(reference))
    if reference[peak_index] <= 0:
        raise SimulationError("the front-end pulse has no positive peak")
    sample = float(grid[peak_index])
    h0 = float(reference[peak_index])
    oma_ua = corner.oma * 1e6

    # tap waves from the sampling instant of the switching decision
    tap_grid = np.arange(TAP_UI * OVERSAMPLE - OVERSAMPLE) * UI / OVERSAMPLE
    c2q = slicers.clock_to_q["e"]
    waves, taus = [], []
    for switch, time, response in taps:
        wave = np.interp(switch - c2q + tap_grid, time, response, left=0.0)
        waves.append(wave)
        cursor = np.array([np.interp(switch - c2q + k * UI, time, response) for k in range(TAP_UI - 1)])
        taus.append(tail_tau(cursor))

    # slicer tables
    found = slicers.found
    trims = {key: [found[key][c] * 1e3 for c in range(64)] for key in ("e", "o", "x")}
    thr = [(found["h"][c] - found["h"][0]) * 1e3 for c in range(64)]
    fit_mv = {part: max(abs(value) for value in residuals.values()) * 1e3 for part, residuals in slicers.residuals.items()}
    progress("slicer fits, largest anchor residual: " + ", ".join(f"{part} {value:.3f} mV" for part, value in fit_mv.items()))
    params = {
        "format": FORMAT, "generator": GENERATOR, **corner.info, "seed": corner.seed,
        "ui_s": UI, "oversample": OVERSAMPLE, "oma_ua": oma_ua,
        "pulse": {"t0_s": 0.0, "waves": [list(map(float, p)) for p in pulses]},
        "sample_s": sample,
        "noise_v": noises,
        "noise_ua": [n / (h0 / oma_ua) for n in noises],
        "tap": {"t0_s": 0.0, "waves": [list(map(float, w)) for w in waves], "bits_even_v": even, "bits_odd_v": odd,
                "tau_s": taus},
        "dac": {"path_mv": list(map(float, path_mv)), "trim_even_mv": trims["e"], "trim_odd_mv": trims["o"],
                "trim_error_mv": trims["x"], "thr_mv": thr},
        "dc_restore": {"tau_s": dcr_tau, "start_mv": dcr_step * 1e3},
        "coupling": {"corner_hz": corner_hz, "release_mv": release_mv * 1e3},
        "chain_gain": chain_gain,
        "clock_to_q_s": c2q,
        "extra": {"path_code": code, "slicer_common_v": common["slicer"], "gain_common_v": common["gain"],
                  "tap_full_even_v": full["even"], "tap_full_odd_v": full["odd"],
                  "clock_to_q_odd_s": slicers.clock_to_q["o"], "clock_to_q_error_s": slicers.clock_to_q["x"],
                  "release_peak_mv": release_peak * 1e3, "dc_restore_final_mv": dcr_final * 1e3,
                  "trim_repeat_mv": max(abs(v) for v in slicers.repeat.values()) * 1e3, "slicer_fit_mv": fit_mv,
                  "slicer_anchor_residual_mv": {part: {code: value * 1e3 for code, value in residuals.items()}
                                                for part, residuals in slicers.residuals.items()},
                  "slicer_reference_drift_mv": slicers.drift * 1e3, "wall_s": clock.time() - started,
                  "retries": list(corner.retries),
                  "cpu_s": dict(corner.cpu)},
    }
    return params


def summary(params):
    """(name, value) of the figures the bench prints."""
    waves = params["pulse"]["waves"]
    step = params["oversample"]
    index = int(round(params["sample_s"] / params["ui_s"] * step))
    h0 = waves[SAMPLE_PEAK_CODE][index]
    rows = [("h0_mv", h0 * 1e3), ("sample_ps", params["sample_s"] * 1e12)]
    for peak, wave in enumerate(waves):
        rows.append((f"h1_pct_peak{peak}", 100 * wave[index + step] / wave[index]))
    rows += [(f"noise_mv_peak{peak}", value * 1e3) for peak, value in enumerate(params["noise_v"])]
    rows.append(("noise_ua", params["noise_ua"][SAMPLE_PEAK_CODE]))
    tap = params["tap"]
    rows.append(("tap_full_pct", 100 * sum(tap["bits_even_v"]) / h0))
    rows += [(f"tap_tau{code}_ps", value * 1e12) for code, value in enumerate(tap["tau_s"])]
    dac = params["dac"]
    rows += [("path_offset_mv", dac["path_mv"][0]), ("path_step_mv", (dac["path_mv"][16] - dac["path_mv"][0]) / 16),
             ("path_code", params["extra"]["path_code"])]
    for name in ("trim_even_mv", "trim_odd_mv", "trim_error_mv"):
        rows.append((name.replace("_mv", "_offset_mv"), dac[name][0]))
        rows.append((name.replace("_mv", "_reach_mv"), dac[name][31] - dac[name][63]))
    rows += [("thr_full_mv", dac["thr_mv"][63]), ("dc_restore_tau_us", params["dc_restore"]["tau_s"] * 1e6),
             ("dc_restore_start_mv", params["dc_restore"]["start_mv"]),
             ("coupling_corner_khz", params["coupling"]["corner_hz"] * 1e-3),
             ("release_mv", params["coupling"]["release_mv"]), ("chain_gain", params["chain_gain"]),
             ("clock_to_q_ps", params["clock_to_q_s"] * 1e12)]
    return rows



# Summer gain and h0 of one part, for the offset bench

# Only h0 and h1 are read from the short pulses, so they stop a few UI after the light's
# step. The peak arrives within 2 UI of it at every corner.
SHORT_PULSE_UI = 5
SHORT_PULSE_START = 0.1e-9
SHORT_PULSE_SOLVER = ".option klu"
SUMMER_GAIN_HZ = 10e6
DRAW = re.compile(r"delvtrand=\S+", re.I)


class Undrawn(Corner):
    """The corner with every threshold draw at zero."""

    def blocks(self, names, rename=None, extra=()):
        netlist, instances = super().blocks(names, rename, extra)
        return DRAW.sub("delvtrand=0", netlist), DRAW.sub("delvtrand=0", instances)


def without_draw(corner):
    other = copy.copy(corner)
    other.__class__ = Undrawn
    return other


def main_cursors(wave, oversample=OVERSAMPLE):
    """(h0, h1) of a pulse sampled OVERSAMPLE points a UI: its peak and one UI later."""
    wave, peak = pulse_peak(wave, SimulationError)
    if peak + oversample >= wave.size:
        raise SimulationError(f"the pulse ends {wave.size - 1 - peak} points after its peak, short of one UI")
    return float(wave[peak]), float(wave[peak + oversample])


def short_pulse(corner, values, peak, label, length_ui=SHORT_PULSE_UI):
    """(h0, h1) of the slicer-input pulse at a peaking code, run for LENGTH_UI."""
    start = SHORT_PULSE_START
    time, diff = pulse_wave(corner, {**values, "peak": peak}, start, length_ui * UI, PULSE_STEP,
                            f"h0pulse_{label}_p{peak}", f"front-end pulse, {label}, peak code {peak}",
                            options=SHORT_PULSE_SOLVER)
    base = float(np.interp(start - 2e-12, time, diff))
    grid = np.arange(length_ui * OVERSAMPLE) * UI / OVERSAMPLE
    return main_cursors(np.interp(start + grid, time, diff) - base)


def least_h1(cursors):
    """The peaking code whose (h0, h1) has the least abs(h1)/h0, from {code: (h0, h1)};
    the lower code on a tie."""
    if not cursors:
        raise SimulationError("no pulse to choose a peaking code from")
    ratios = {}
    for code, (h0, h1) in cursors.items():
        if not (math.isfinite(h0) and h0 > 0 and math.isfinite(h1)):
            raise SimulationError(f"peaking code {code}: h0 {h0}, h1 {h1}")
        ratios[code] = abs(h1) / h0
    return min(sorted(ratios), key=lambda code: ratios[code])


def summer_gain(corner, values, label):
    """Small-signal gain of the summer in place under mute, at SUMMER_GAIN_HZ: slicer-input
    differential over gain-stage output differential, with a differential current driven
    into the gain-stage outputs and the upstream blocks at their own operating point."""
    vdd = corner.vdd
    tia = 0.483 * vdd
    body = [*corner.supply(), *corner.mute(vdd), f"vtia tia_out 0 {tia:.4f}", f"vrep rep_filt 0 {tia:.4f}",
            "vde de 0 0", f"vdeb deb 0 {vdd}", "vdo do 0 0", f"vdob dob 0 {vdd}", *corner.codes(values),
            "igain gain_outp gain_outn dc 0 ac 1u",
            ".save v(sp) v(sn) v(gain_outp) v(gain_outn)", f".ac lin 1 {SUMMER_GAIN_HZ:.6e} {SUMMER_GAIN_HZ:.6e}"]
    plots = corner.run(f"summergain_{label}", corner.deck(f"summer gain in place, {label}", STATIC, body))
    return gain_ratio(plots[-1])


def gain_ratio(ac):
    """(sp - sn) / (gain_outp - gain_outn) of one AC point, signed by its real part."""
    try:
        output = complex(ac["v(sp)"][0] - ac["v(sn)"][0])
        drive = complex(ac["v(gain_outp)"][0] - ac["v(gain_outn)"][0])
    except (KeyError, IndexError, TypeError) as error:
        raise SimulationError(f"the summer gain run lacks a vector ({error})") from None
    if not (abs(drive) > 0 and math.isfinite(abs(drive)) and math.isfinite(abs(output))):
        raise SimulationError(f"summer gain: output {output}, drive {drive}")
    ratio = output / drive
    return float(math.copysign(abs(ratio), ratio.real))
