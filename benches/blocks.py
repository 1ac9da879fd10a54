#!/usr/bin/env python3
"""Block simulations under the mismatch draw, writing the model's parameters at one corner.

Run by signoff as a command bench, or import it and call measure() with a Corner."""

import json
import math
import os
import re
import resource
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ebetail import mismatch  # noqa: E402
from ebetail.ngspice import ERROR, SimulationError, read_raw, slot, workers  # noqa: E402

FORMAT = "ebetail-model-1"
GENERATOR = "benches/blocks.py (signoff sim signoff/ebetail.toml blocks)"
UI = 62.5e-12
OVERSAMPLE = 32
EXTINCTION_DB = 6.0
DEFAULT_OMA_UA = 100.0
EDGE = 10e-12
SEED = 1
WORKERS = 3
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
TAP_STEP = 4e-12
PULSE_STEP = 3e-12
OPERATING_POINT_OPTIONS = ["", ".option noopiter", ".option noopiter rshunt=1e12", ".option gmin=1e-13"]
# The bias block's dref node stops some transients with 'timestep too small' when the
# largest step is 4 or 5 ps; the same deck runs with a smaller one.
TIMESTEP_RETRIES = 2
TIMESTEP_FAILED = re.compile(r"timestep too small", re.I)
OPERATING_POINT_FAILED = re.compile(r"operating point could not be simulated|initial timepoint|"
                                    r"no convergence in the operating point|gmin stepping failed|source stepping failed", re.I)
CODE_WIDTHS = {"path": 7, "trim_e": 6, "trim_o": 6, "trim_x": 6, "thr": 6, "tap": 7, "tau": 3, "peak": 2}
SLICER_PINS = {"xsle": ("de", "deb", "trim_e"), "xslo": ("do", "dob", "trim_o"), "xslx": ("ex", "exb", "trim_x")}

# tracking loop for the slicer thresholds
TRACK_FIRST = (24, 60e-3, 0.8)     # cycles, first step, step ratio: reaches 300 mV from the start
TRACK_CODE = (7, 20e-3, 0.5)       # successive approximation over 40 mV about the last threshold, to 0.3 mV
TRACK_SIGN = (12, 20e-3, 0.6)      # after a sign change, while the array gate settles
SLICER_STEP = 3e-12
CLOCK_TO_Q_CYCLES = 8
CLOCK_TO_Q_DRIVE = 20e-3
CLOCK_RAMP = 25e-12


def log(text):
    print(text, file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def sign_magnitude(value, width):
    magnitude = min(abs(value), (1 << (width - 1)) - 1)
    return magnitude | ((1 << (width - 1)) if value < 0 else 0)


def signed(code, width):
    magnitude = code & ((1 << (width - 1)) - 1)
    return -magnitude if code >> (width - 1) else magnitude


def lane_lines(text):
    """{instance name: logical line} of the lane subcircuit."""
    body = mismatch.subcircuits(text)["lane"][1]
    return {line.split()[0].lower(): line for line in body if line[0].lower() == "x"}


def pwl(points, scale=1.0):
    return "pwl(" + " ".join(f"{t:.6e} {v * scale:.6e}" for t, v in points) + ")"


def crossings(time, volts, level, rising=True):
    above = volts > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return time[index] + (level - volts[index]) * (time[index + 1] - time[index]) / (volts[index + 1] - volts[index])


def fit_decay(time, values):
    """Time constant of a decaying exponential by a straight-line fit of its log."""
    keep = values > 0
    if keep.sum() < 3:
        raise SimulationError("too few positive points to fit a decay")
    slope = np.polyfit(time[keep], np.log(values[keep]), 1)[0]
    if slope >= 0:
        raise SimulationError("the fitted response does not decay")
    return -1.0 / slope


class Corner:
    """One corner's header, cells and run folder, with the deck pieces every block deck shares."""

    def __init__(self, header, netlist, folder, vdd, oma_ua=DEFAULT_OMA_UA, wire_all=1.0, wire_summer=1.0,
                 seed=SEED, info=None):
        self.header, self.folder, self.vdd, self.seed = header, Path(folder), float(vdd), seed
        self.oma = float(oma_ua) * 1e-6
        self.cells = netlist
        self.photodiode = (ROOT / "benches/photodiode.sp").read_text()
        self.lane = lane_lines((ROOT / "analog/lane.sp").read_text())
        defined = {line.split()[1].split("=")[0].lower() for line in header.splitlines() if line.lower().startswith(".param")}
        self.params = [f".param {name}={value}" for name, value in (("wire_all", wire_all), ("wire_summer", wire_summer))
                       if name not in defined]
        ratio = 10 ** (EXTINCTION_DB / 10)
        self.mean = self.oma / 2 * (ratio + 1) / (ratio - 1)
        self.low, self.high = self.mean - self.oma / 2, self.mean + self.oma / 2
        self.info = info or {}
        self.cpu = {}
        self.retries = []

    @classmethod
    def from_environment(cls, folder=None, wire=None):
        """The corner that signoff sets; FOLDER and WIRE ({'wire_all': x, 'wire_summer': y})
        override the run folder and the wire loads."""
        env = os.environ
        wire = wire or {}
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not env.get(name)]
        if missing:
            raise SystemExit(f"blocks bench: {', '.join(missing)} not set; run it through signoff")
        info = {"corner": env.get("SIGNOFF_CORNER", ""), "process": env.get("SIGNOFF_PROCESS", ""),
                "vdd": float(env["SIGNOFF_VDD"]), "temp": float(env.get("SIGNOFF_TEMP") or "nan"),
                "rscale": float(env.get("SIGNOFF_RSCALE") or 1), "cscale": float(env.get("SIGNOFF_CSCALE") or 1)}
        return cls(Path(env["SIGNOFF_HEADER"]).read_text(), Path(env["SIGNOFF_NETLIST"]).read_text(),
                   folder or env["SIGNOFF_DIR"], env["SIGNOFF_VDD"], env.get("SIGNOFF_OMA_UA") or DEFAULT_OMA_UA,
                   wire.get("wire_all") or env.get("SIGNOFF_WIRE_ALL") or 1,
                   wire.get("wire_summer") or env.get("SIGNOFF_WIRE_SUMMER") or 1, info=info)

    # deck pieces

    def blocks(self, names, rename=None, extra=()):
        """Lane instances at the top level, keyed 'xlane.NAME' for the draw; RENAME maps
        an instance to {lane net: deck net}; EXTRA adds (deck name, lane name, {net: net})
        for a second placement of a lane instance."""
        lines, prefixes = [], {}
        for name, source, nets in [*((n, n, (rename or {}).get(n, {})) for n in names), *extra]:
            tokens = self.lane[source].split()
            tokens[0] = name
            tokens = [tokens[0]] + [nets.get(t, "0" if t == "vss" else t) if "=" not in t else t for t in tokens[1:]]
            lines.append(" ".join(tokens))
            prefixes[name] = f"xlane.{source}"
        placed = mismatch.place(self.cells, "\n".join(lines), prefixes, seed=self.seed)
        return placed.netlist, placed.instances

    def supply(self):
        return [f"vsup vdd 0 {self.vdd}", "iref vdd iref 20u",
                f".nodeset v(iref)=0.40 v(nbias)=0.40 v(vcm)=0.44 v(pbias)={self.vdd - 0.44:.4f}"]

    def codes(self, values, swept=()):
        """Static codes at rail level through 1 kohm; a swept code gets only its resistors."""
        lines = []
        for name, width in CODE_WIDTHS.items():
            value = values.get(name, 0)
            for bit in range(width):
                level = self.vdd if (value >> bit) & 1 else 0
                if name not in swept:
                    lines.append(f"vc_{name}{bit} c_{name}{bit} 0 {level}")
                lines.append(f"rc_{name}{bit} c_{name}{bit} {name}{bit} 1k")
        return lines

    def mute(self, level):
        return [f"vmute c_mute 0 {level}", "rmute c_mute mute 1k"]

    def light(self, spec):
        return [f"vlight light 0 {spec}", f"vcathode cathode 0 {self.vdd}", "xpd light pd cathode photodiode"]

    def still_clocks(self):
        return [f"vclkp clkp_src 0 0", "rclkp clkp_src clk8p 100", f"vclkn clkn_src 0 {self.vdd}", "rclkn clkn_src clk8n 100",
                "cckd ckd 0 20f", "cckdb ckdb 0 20f"]

    def front_nodeset(self):
        vdd = self.vdd
        guesses = {"pd": 0.483 * vdd, "tia_out": 0.483 * vdd, "rep_in": 0.483 * vdd, "rep_out": 0.483 * vdd,
                   "rep_filt": 0.483 * vdd, "xdcr.tia_filt": 0.483 * vdd, "xdcr.error": 0.4, "xdcr.mirror": 0.4,
                   "xdcr.control": 0.3, "xdcr.gate": 0.3, "xdcr.tail": 0.1}
        return [".nodeset " + " ".join(f"v({node})={value:.4f}" for node, value in guesses.items())]

    def deck(self, title, names, body, rename=None, extra=(), options=""):
        netlist, instances = self.blocks(names, rename, extra)
        return "\n".join([f"* {title}", self.header, *self.params, netlist, self.photodiode, instances, options, *body, ".end", ""])

    # running

    def run(self, name, text, stop=None, plots=None):
        """Run one deck, retrying a failed operating point with other start options and a
        transient that stops on 'timestep too small' with half its largest step."""
        for attempt in range(TIMESTEP_RETRIES + 1):
            try:
                return self.run_started(name, text, stop, plots)
            except SimulationError as error:
                log_text = (self.folder / f"{name}.log").read_text(errors="replace")
                tran = re.search(r"(?m)^\.tran (\S+) (\S+) (\S+) (\S+)$", text)
                if attempt == TIMESTEP_RETRIES or not tran or not TIMESTEP_FAILED.search(log_text):
                    raise
                step = float(tran[4]) / 2
                self.retries.append(f"{name}: {error}; again with a {step * 1e12:.3g} ps largest step")
                text = text.replace(tran[0], f".tran {tran[1]} {tran[2]} {tran[3]} {step:.3e}")

    def run_started(self, name, text, stop=None, plots=None):
        failures = []
        for options in OPERATING_POINT_OPTIONS:
            deck_text = text.replace("\n.end\n", f"\n{options}\n.end\n") if options else text
            try:
                result = self.run_once(name, deck_text, stop, plots)
            except SimulationError as error:
                log_text = (self.folder / f"{name}.log").read_text(errors="replace")
                if not OPERATING_POINT_FAILED.search(log_text):
                    raise
                failures.append(f"{options or 'no option'}: {error}")
                continue
            (self.folder / f"{name}.attempts").write_text("\n".join([*failures, f"{options or 'no option'}: converged"]) + "\n")
            return result
        raise SimulationError(f"no start option found the operating point of {name}: " + "; ".join(failures))

    def run_once(self, name, text, stop, plots):
        deck, raw, log_path = self.folder / f"{name}.sp", self.folder / f"{name}.raw", self.folder / f"{name}.log"
        deck.write_text(text)
        raw.unlink(missing_ok=True)
        command = ["ngspice", "-b", "-r", str(raw), str(deck)]
        with open(log_path, "w") as out, slot():
            process = subprocess.Popen(command, cwd=self.folder, stdout=out, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu[name] = self.cpu.get(name, 0.0) + usage.ru_utime + usage.ru_stime
        log_text = log_path.read_text(errors="replace")
        if process.returncode != 0:
            raise SimulationError(f"ngspice exited {process.returncode} on {deck}; see {log_path}")
        if found := ERROR.search(log_text):
            raise SimulationError(f"ngspice printed '{found[0].strip()}' on {deck}; see {log_path}")
        if not raw.is_file():
            raise SimulationError(f"ngspice wrote no raw file for {deck}; see {log_path}")
        result = read_raw(raw)
        if plots is not None and len(result) != plots:
            raise SimulationError(f"{raw} holds {len(result)} plots, not {plots}; see {log_path}")
        if stop is not None and result[-1]["time"][-1] < stop * (1 - 1e-6):
            raise SimulationError(f"{deck} stopped at {result[-1]['time'][-1]:.4g} s of {stop:.4g} s; see {log_path}")
        return result

    def sweep(self, name, title, names, body, columns, saved, rename=None, extra=()):
        """DC operating points in one run, point i with node N held at columns[N][i].

        A .dc sweep of an index source drives each node through a table, so every
        point starts from the last one. Separate op runs each needed gmin stepping
        from scratch, about 10 s apiece on the front end."""
        count = len(next(iter(columns.values())))
        sources = [f"vindex index 0 0"]
        for node, values in columns.items():
            if len(values) != count:
                raise ValueError(f"column {node} has {len(values)} points, not {count}")
            table = ", ".join(f"{i}, {v:.6g}" for i, v in enumerate(values))
            sources.append(f"b_{node} {node} 0 v = pwl(v(index), -1, {values[0]:.6g}, {table}, {count}, {values[-1]:.6g})")
        text = self.deck(title, names, [*body, *sources, ".save " + " ".join(saved), f".dc vindex 0 {count - 1} 1"],
                         rename, extra)
        plots = self.run(name, text)
        sweep = plots[-1]
        if len(sweep["v(index)"] if "v(index)" in sweep else next(iter(sweep.values()))) != count:
            raise SimulationError(f"{name}: the sweep stopped short of {count} points; see {name}.log")
        return [{key: values[i:i + 1] for key, values in sweep.items()} for i in range(count)]

    def staircase(self, name, title, names, body, columns, saved, dwell, rename=None, extra=()):
        """Settled levels from one slow transient, point i with node N held at columns[N][i]
        for DWELL. Returns one {vector: [value]} a point, taken at the end of its dwell,
        and the same a fifth of a dwell earlier, to check the settling."""
        count = len(next(iter(columns.values())))
        sources = []
        for node, values in columns.items():
            if len(values) != count:
                raise ValueError(f"column {node} has {len(values)} points, not {count}")
            points = [(0.0, values[0])]
            for i in range(1, count):
                if values[i] != values[i - 1]:
                    points += [(i * dwell, values[i - 1]), (i * dwell + 20e-12, values[i])]
            sources.append(f"v_{node} {node} 0 {pwl(points)}")
        stop = count * dwell
        text = self.deck(title, names, [*body, *sources, ".save " + " ".join(saved),
                                         f".tran 10p {stop:.6e} 0 {dwell / 10:.6e}"], rename, extra)
        tran = self.run(name, text, stop=stop)[-1]
        ends = (np.arange(count) + 1) * dwell - 1e-12
        checks = ends - dwell / 5
        levels = [{key: [float(np.interp(t, tran["time"], tran[key]))] for key in tran} for t in ends]
        early = [{key: [float(np.interp(t, tran["time"], tran[key]))] for key in tran} for t in checks]
        return levels, early

    # light

    def light_pulse(self, start):
        return pwl([(0.0, self.low), (start, self.low), (start + EDGE, self.high), (start + UI, self.high),
                    (start + UI + EDGE, self.low)], 1e3)


FRONT = ["xbias", "xtia", "xrep", "xdcr", "xcpl", "xctle", "xpdac", "xgain", "xsum", "xtap", "xsle", "xslo", "xslx", "xckb"]
BACK = ["xbias", "xcpl", "xctle", "xpdac", "xgain", "xsum", "xtap", "xsle", "xslo", "xslx", "xckb"]
# At DC the slicers are only gates on sp/sn, so the operating-point sweeps leave them and
# their clocks out. With their latches in, nearly every sweep point needed gmin stepping.
STATIC = ["xbias", "xcpl", "xctle", "xpdac", "xgain", "xsum", "xtap"]
STATIC_LOADS = ["cde de 0 2f", "cdeb deb 0 2f", "cdo do 0 2f", "cdob dob 0 2f"]
LOADS = ["cde de 0 2f", "cdeb deb 0 2f", "cdo do 0 2f", "cdob dob 0 2f", "cex ex 0 2f", "cexb exb 0 2f"]


def path_transfer(corner, codes=range(128)):
    """Slicer-input differential under mute at each of CODES (raw pin codes, every code
    unless given), with the rest of the op at the first and the slicer common mode at each."""
    vdd = corner.vdd
    tia = 0.483 * vdd
    body = [*corner.supply(), *corner.mute(vdd),
            f"vtia tia_out 0 {tia:.4f}", f"vrep rep_filt 0 {tia:.4f}",
            f"vde de 0 0", f"vdeb deb 0 {vdd}", "vdo do 0 0", f"vdob dob 0 {vdd}",
            *corner.codes({"tau": 3, "peak": SAMPLE_PEAK_CODE}, swept=("path",))]
    columns = {f"c_path{bit}": [vdd if (code >> bit) & 1 else 0 for code in codes] for bit in range(7)}
    saved = ["v(sp)", "v(sn)", "v(gain_outp)", "v(gain_outn)", "v(ctle_outp)", "v(ctle_outn)"]
    # A .dc sweep of this deck needed gmin or source stepping at nearly every point
    # (minutes a corner), so the codes step through one slow transient instead.
    plots, early = corner.staircase("path", "path DAC under mute", STATIC, body, columns, saved, PATH_DWELL)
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


def noise(corner, values, peak):
    """rms noise at the slicer input, light to slicer, 1 MHz to 32 GHz."""
    body = [*corner.supply(), *corner.mute(0), *corner.light(f"dc {corner.mean * 1e3} ac 1"), *corner.still_clocks(), *LOADS,
            *corner.codes({**values, "peak": peak}), *corner.front_nodeset(),
            ".option sparse", ".noise v(sp, sn) vlight dec 20 1meg 32g"]
    plots = corner.run(f"noise{peak}", corner.deck(f"front-end noise, peak code {peak}", FRONT, body))
    total = next((p["onoise_total"] for p in plots if "onoise_total" in p), None)
    if total is None:
        total = next((p["v(onoise_total)"] for p in plots if "v(onoise_total)" in p), None)
    if total is None:
        raise SimulationError(f"noise{peak}: the noise analysis gave no onoise_total")
    value = float(np.abs(total[0]))
    if not math.isfinite(value) or value <= 0:
        raise SimulationError(f"noise{peak}: onoise_total is {value}")
    return value


def tap_pulse(corner, tau, common, start=0.3e-9):
    """Slicer-input response to one even decision of 1 held 2 UI, full code, at a tau code.
    Returns the time of the switch and the response on a fine grid from it."""
    stop = start + TAP_UI * UI
    vdd = corner.vdd

    def wave(low, high):
        return pwl([(0.0, low), (start, low), (start + EDGE, high), (start + 2 * UI, high), (start + 2 * UI + EDGE, low)])

    rename = {"xsle": {"de": "qe", "deb": "qeb"}, "xslo": {"do": "qo", "dob": "qob"}}
    body = [*corner.supply(), *corner.still_clocks(), f"vgp gain_outp 0 {common:.5f}", f"vgn gain_outn 0 {common:.5f}",
            f"vde de_src 0 {wave(0, vdd)}", "rde de_src de 100", f"vdeb deb_src 0 {wave(vdd, 0)}", "rdeb deb_src deb 100",
            "vdo do_src 0 0", "rdo do_src do 100", f"vdob dob_src 0 {vdd}", "rdob dob_src dob 100",
            "cqe qe 0 2f", "cqeb qeb 0 2f", "cqo qo 0 2f", "cqob qob 0 2f", "cex ex 0 2f", "cexb exb 0 2f",
            *corner.codes({"tap": TAP_FULL, "tau": tau}),
            ".save v(sp) v(sn)", f".tran 0.5p {stop:.6e} 0 {TAP_STEP:.3e}"]
    names = ["xbias", "xsum", "xtap", "xsle", "xslo", "xslx", "xckb"]
    plots = corner.run(f"tap{tau}", corner.deck(f"IIR tap pulse, tau code {tau}", names, body, rename), stop=stop)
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


def track_schedule(period, first_edge, codes, first=TRACK_FIRST, normal=TRACK_CODE, after_sign=TRACK_SIGN, width=6):
    """Cycle plan of a tracking run: for each clock cycle its code and the step that
    the loop may take after that cycle's decision; and each code's cycles. The first
    code and a repeated one get the long search."""
    cycles, segments = [], []
    previous = None
    for index, code in enumerate(codes):
        count, step, ratio = first if code in codes[:index] or index == 0 else (
            after_sign if previous is not None and (code >> (width - 1)) != (previous >> (width - 1)) else normal)
        # The first decision after a code change can still see the old code, and a full
        # first step in the wrong direction left the search short of the new threshold, so
        # each code starts with one cycle that does not move the input.
        cycles.append((code, 0.0))
        begin = len(cycles)
        for k in range(count):
            cycles.append((code, step * ratio ** k))
        segments.append((code, begin, len(cycles)))
        previous = code
    return cycles, segments


def settled(moved, decided, segments, label):
    """(code, threshold) of each segment of a tracking run: the input after the last move
    of the segment, whose decisions must include both signs (else the threshold was out
    of the loop's reach)."""
    table, misses = [], []
    for code, begin, end in segments:
        if end - begin < 2 or end > len(moved):
            raise SimulationError(f"slicer run: {label} has too few cycles at code {code}")
        if decided[begin:end].all() or not decided[begin:end].any():
            misses.append(code)
        table.append((code, float(moved[end - 1])))
    if misses:
        raise SimulationError(f"slicer run: {label} did not settle about its threshold at codes {misses}")
    return table


def slicer_codes(width=6):
    """Trim codes in order of signed value from +max down to -max, so each step is small."""
    top = (1 << (width - 1)) - 1
    return [*range(top, 0, -1), 0, 1 << (width - 1), *((1 << (width - 1)) + m for m in range(1, top + 1))]


SLICER_PARTS = {"e": ("xsle", "cke", 0.0), "o": ("xslo", "cko", UI), "x": ("xslx", "cke", 0.0), "h": ("xslx", "cke", 0.0)}


def thresholds(corner, common, part, codes=None, clock_to_q=True):
    """Decision threshold of one slicer from a bang-bang tracking loop at the bench boundary:
    part 'e', 'o' or 'x' against the slicer's trim code (with its clock to q), part 'h' the
    error slicer against its threshold code. The slicer sits behind its own clock buffer,
    whose other clock pins are replaced by 6 fF each.

    CODES, if given, replaces the full code list; the run then gives {code: threshold}
    for those codes (a repeated code keeps its last value) and no repeat. clock_to_q=False
    leaves out the clock-to-q cycles and gives no clock to q."""
    vdd = corner.vdd
    period = 2 * UI
    first_edge = 0.2e-9
    if codes is not None:
        cycles, segments = track_schedule(period, first_edge, list(codes))
    elif part == "h":
        cycles, segments = track_schedule(period, first_edge, list(range(64)))
    else:
        cycles, segments = track_schedule(period, first_edge, slicer_codes() + [0])
    delay_cycles = CLOCK_TO_Q_CYCLES if clock_to_q else 0
    loops = {part: SLICER_PARTS[part]}
    names = ["xbias", "xckb", SLICER_PARTS[part][0]]
    loads = ["cckoload cko 0 12f"] if part == "o" else ["cckeload cke 0 6f", "cckoload cko 0 6f"]
    total = len(cycles) + delay_cycles + 2
    stop = first_edge + total * period

    def clock(inverted):
        low, high = (vdd, 0.0) if inverted else (0.0, vdd)
        points = [(0.0, low)]
        for k in range(2 * total + 2):
            t = first_edge + k * UI - CLOCK_RAMP / 2
            before, after = (low, high) if k % 2 == 0 else (high, low)
            points += [(t, before), (t + CLOCK_RAMP, after)]
        return pwl(points)

    rename = {}
    body = [*corner.supply(), f"vclkp clkp_src 0 {clock(False)}", "rclkp clkp_src clk8p 100",
            f"vclkn clkn_src 0 {clock(True)}", "rclkn clkn_src clk8n 100", "cckd ckd 0 20f", "cckdb ckdb 0 20f", *loads]
    # The loop moves the input only between 65 and 110 ps after each nominal edge. The
    # clock buffer and a flipping decision take about 60 ps, and a window opening at 50 ps
    # lost a third of the first step after each code change.
    window = (65e-12, 110e-12)
    for key, (instance, clock_net, delay) in loops.items():
        q, qb, trim = SLICER_PINS[instance]
        nets = {"sp": f"inp_{key}", "sn": f"inn_{key}", q: f"q_{key}", qb: f"qb_{key}"}
        for bit in range(6):
            nets[f"{trim}{bit}"] = f"trim_{key}{bit}"
            nets[f"thr{bit}"] = f"thr_{key}{bit}"
        rename[instance] = nets
        rate = [(0.0, 0.0)]
        code_points = {bit: [(0.0, 0.0)] for bit in range(6)}
        for k, (code, step) in enumerate(cycles):
            edge = first_edge + delay + k * period
            open_at, close_at = edge + window[0], edge + window[1]
            level = step / (close_at - open_at - 5e-12) * 1e-9
            rate += [(open_at, 0.0), (open_at + 5e-12, level), (close_at - 5e-12, level), (close_at, 0.0)]
            change = edge + 115e-12
            for bit in range(6):
                value = vdd if (code >> bit) & 1 else 0.0
                if code_points[bit][-1][1] != value:
                    code_points[bit] += [(change, code_points[bit][-1][1]), (change + EDGE, value)]

        # alternating drive about the last threshold, for clock to q
        drive = [(0.0, 0.0)]
        for k in range(delay_cycles):
            edge = first_edge + delay + (len(cycles) + k) * period
            level = CLOCK_TO_Q_DRIVE if k % 2 == 0 else -CLOCK_TO_Q_DRIVE
            drive += [(edge - 40e-12, drive[-1][1]), (edge - 30e-12, level)]

        coded, idle = (f"thr_{key}", f"trim_{key}") if part == "h" else (f"trim_{key}", f"thr_{key}")
        body += [f"vrate_{key} rate_{key} 0 {pwl(rate)}", f"vdrive_{key} drive_{key} 0 {pwl(drive)}",
                 f"ctrack_{key} track_{key} 0 1p", f"rtrack_{key} track_{key} 0 1e12",
                 f"btrack_{key} 0 track_{key} i = -1e-3 * v(rate_{key}) * (v(q_{key}) - v(qb_{key})) / {vdd}",
                 f"bp_{key} srcp_{key} 0 v = {common:.5f} + 0.5 * (v(track_{key}) + v(drive_{key}))",
                 f"bn_{key} srcn_{key} 0 v = {common:.5f} - 0.5 * (v(track_{key}) + v(drive_{key}))",
                 f"rp_{key} srcp_{key} inp_{key} 150", f"rn_{key} srcn_{key} inn_{key} 150",
                 f"cq_{key} q_{key} 0 4f", f"cqb_{key} qb_{key} 0 4f"]
        for bit in range(6):
            body += [f"vc_{coded}{bit} c_{coded}{bit} 0 {pwl(code_points[bit])}",
                     f"rc_{coded}{bit} c_{coded}{bit} {coded}{bit} 1k", f"vc_{idle}{bit} {idle}{bit} 0 0"]
    body += [".ic " + " ".join(f"v(track_{key})=0" for key in loops),
             ".save " + " ".join(f"v(track_{key}) v(q_{key}) v(qb_{key})" for key in loops) + " v(cke) v(cko)",
             f".tran 0.5p {stop:.6e} 0 {SLICER_STEP:.3e}"]
    plots = corner.run(f"slicer_{part}", corner.deck(f"slicer threshold by tracking, {part}", names, body, rename), stop=stop)
    tran = plots[-1]
    time = tran["time"]
    found, delays_q, repeat = {}, {}, {}
    for key, (instance, clock_net, delay) in loops.items():
        edges = crossings(time, tran[f"v({clock_net})"], vdd / 2)
        edges = edges[edges > first_edge + delay - period / 2]
        if len(edges) < len(cycles) + delay_cycles:
            raise SimulationError(f"slicer run: {len(edges)} clock edges at {instance}, {len(cycles)} wanted")
        nominal = first_edge + delay + np.arange(len(cycles)) * period
        moved = np.interp(nominal + window[1] + 3e-12, time, tran[f"v(track_{key})"])
        decided = np.interp(edges + period - 10e-12, time, tran[f"v(q_{key})"] - tran[f"v(qb_{key})"]) > 0
        table = settled(moved, decided, segments, f"{instance} ({key})")
        if codes is not None:
            found[key] = dict(table)
        else:
            found[key] = dict(table[:64])
            if len(table) > 64:
                repeat[key] = table[64][1] - found[key][table[64][0]]
        if not clock_to_q:
            continue

        q = tran[f"v(q_{key})"] - tran[f"v(qb_{key})"]
        delays = []
        for edge in edges[len(cycles) + 1:len(cycles) + CLOCK_TO_Q_CYCLES]:
            after = (time > edge) & (time < edge + period)
            changes = np.nonzero(np.diff(np.sign(q[after])) != 0)[0]
            if len(changes):
                delays.append(float(time[after][changes[0]] - edge))
        if len(delays) < CLOCK_TO_Q_CYCLES // 2:
            raise SimulationError(f"slicer run: {instance} ({key}) did not follow a {CLOCK_TO_Q_DRIVE * 1e3:.0f} mV alternating input")
        delays_q[key] = float(np.mean(delays))
    return found, delays_q, repeat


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


def measure(corner, progress=log):
    """Every block simulation of the corner; returns the model's parameter dictionary."""
    started = clock.time()
    with ThreadPoolExecutor(WORKERS) as pool:
        path_job = pool.submit(path_transfer, corner)
        dcr_job = pool.submit(dc_restore, corner)
        path_diff, common = path_job.result()
        progress(f"path sweep done, slicer common mode {common['slicer']:.4f} V")
        path_mv = path_diff * 1e3
        code = nulling_code(path_mv)
        values = {"path": code, "tau": 3, "tap": 0}
        slicer_jobs = {part: pool.submit(thresholds, corner, common["slicer"], part) for part in SLICER_PARTS}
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
        found, clock_to_q, repeat = {}, {}, {}
        for job in slicer_jobs.values():
            for collected, part in zip((found, clock_to_q, repeat), job.result()):
                collected.update(part)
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
    c2q = clock_to_q["e"]
    waves, taus = [], []
    for switch, time, response in taps:
        wave = np.interp(switch - c2q + tap_grid, time, response, left=0.0)
        waves.append(wave)
        cursor = np.array([np.interp(switch - c2q + k * UI, time, response) for k in range(TAP_UI - 1)])
        taus.append(tail_tau(cursor))

    trims = {key: [found[key][c] * 1e3 for c in range(64)] for key in ("e", "o", "x")}
    thr = [(found["h"][c] - found["h"][0]) * 1e3 for c in range(64)]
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
                  "clock_to_q_odd_s": clock_to_q["o"], "clock_to_q_error_s": clock_to_q["x"],
                  "release_peak_mv": release_peak * 1e3, "dc_restore_final_mv": dcr_final * 1e3,
                  "trim_repeat_mv": max(abs(v) for v in repeat.values()) * 1e3, "wall_s": clock.time() - started,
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


def main():
    global WORKERS
    WORKERS = workers()
    corner = Corner.from_environment()
    params = measure(corner)
    (corner.folder / "model_params.json").write_text(json.dumps(params, indent=1))
    for name, value in summary(params):
        figure(name, value)
    for name, seconds in sorted(corner.cpu.items()):
        log(f"cpu {name}: {seconds:.1f} s")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_s", usage.ru_utime + usage.ru_stime)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, mismatch.MismatchError) as error:
        print(f"blocks bench failed: {error}", file=sys.stderr)
        sys.exit(1)
