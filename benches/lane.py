#!/usr/bin/env python3
"""Lane bench: block simulations at the corner, the codes they give, then the
whole transistor lane carrying PRBS7 from the photodiode to the 2 GHz word.

Run by signoff as a command bench. Every figure goes to stdout as
'name = number'; decks, logs and raw files stay in $SIGNOFF_DIR."""

import argparse
import json
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ebetail import eye, prbs  # noqa: E402
from ebetail.ngspice import SimulationError, run  # noqa: E402

UI = 62.5e-12
EXTINCTION_DB = 6.0
SETTLE_BITS = 48
COMPARE_BITS = 254
DEFAULT_OMA_UA = 100.0
EDGE = 10e-12              # light edges
CLOCK_RAMP = 25e-12        # 0 to 100 %, so 15 ps from 20 to 80 %
CLOCK_JITTER = 1e-12       # rms, one draw an edge
JITTER_SEED = 7
TAU_NOMINAL = 3            # 0.70 + 0.10 * 3 = 1.00 of the 440 ps RC
PEAK_CODE = 1
TAP_LSB_CODES = 127
THR_LSB = 150e-3 / 63
PATH_PROBE_CODE = 16
OPERATING_POINT_OPTIONS = [".option noopiter", "", ".option noopiter rshunt=1e12", ".option gmin=1e-13"]
OPERATING_POINT_FAILED = re.compile(r"operating point could not be simulated|initial timepoint|no convergence in the operating point", re.I)
TRIM_LSB = 4e-3

CODE_WIDTHS = {"path": 7, "trim_e": 6, "trim_o": 6, "trim_x": 6, "thr": 6, "tap": 7, "tau": 3, "peak": 2}


def log(text):
    print(text, file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


class Bench:
    def __init__(self, standins):
        env = os.environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not env.get(name)]
        if missing:
            raise SystemExit(f"lane bench: {', '.join(missing)} not set; run it through signoff")
        self.folder = Path(env["SIGNOFF_DIR"])
        self.vdd = float(env["SIGNOFF_VDD"])
        self.oma = float(env.get("SIGNOFF_OMA_UA") or DEFAULT_OMA_UA) * 1e-6
        self.header = Path(env["SIGNOFF_HEADER"]).read_text()
        netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
        self.cells = swap(netlist, (ROOT / "benches/standins.sp").read_text(), standins)
        defined = {line.split()[1].split("=")[0].lower() for line in self.header.splitlines() if line.lower().startswith(".param")}
        self.params = [f".param {name}={env.get('SIGNOFF_' + name.upper()) or 1}" for name in ("wire_all", "wire_summer") if name not in defined]
        ratio = 10 ** (EXTINCTION_DB / 10)
        self.mean = self.oma / 2 * (ratio + 1) / (ratio - 1)
        self.low, self.high = self.mean - self.oma / 2, self.mean + self.oma / 2
        self.operating = {}

    # deck pieces

    def deck(self, title, body, options=""):
        return "\n".join([f"* {title}", self.header, self.cells, (ROOT / "analog/lane.sp").read_text(),
                          (ROOT / "benches/photodiode.sp").read_text(), *self.params, options, body, ".end", ""])

    def simulate(self, title, body, name, stop=None):
        """Run a deck, retrying its operating point with other start options.

        The plain Newton start can reach a NaN in the device model, after which
        no gmin or source stepping recovers, and which start succeeds moves with
        the corner and the light. Only a failed operating point is retried; the
        attempts are listed in NAME.attempts."""
        failures = []
        for options in OPERATING_POINT_OPTIONS:
            try:
                plots, _ = run(self.deck(title, body, options), self.folder, name, stop=stop)
            except SimulationError as error:
                text = (self.folder / f"{name}.log").read_text(errors="replace")
                if not OPERATING_POINT_FAILED.search(text):
                    raise
                failures.append(f"{options or 'no option'}: {error}")
                continue
            (self.folder / f"{name}.attempts").write_text("\n".join([*failures, f"{options or 'no option'}: converged"]) + "\n")
            return plots
        raise SimulationError(f"no start option found the operating point of {name}: " + "; ".join(failures))

    def codes(self, values):
        lines = []
        for name, width in CODE_WIDTHS.items():
            value = values.get(name, 0)
            for bit in range(width):
                level = self.vdd if (value >> bit) & 1 else 0
                lines += [f"vc_{name}{bit} c_{name}{bit} 0 {level}", f"rc_{name}{bit} c_{name}{bit} {name}{bit} 1k"]
        return lines

    def lane(self, values, mute=0, light="dc 0", clocks=None):
        """The lane with its sources: supply, iref, light, clocks, codes and output loads."""
        ports = ["pd iref clk8p clk8n mute"] + [f"{name}{bit}" for name, width in CODE_WIDTHS.items() for bit in range(width)]
        ports += [f"d{bit}" for bit in range(8)] + [f"e{bit}" for bit in range(4)] + ["clk2 vdd 0"]
        clock_p, clock_n = clocks or ("dc 0", f"dc {self.vdd}")
        lines = [f"vsup vdd 0 {self.vdd}", "iref vdd iref 20u",
                 f"vlight light 0 {light}", f"vcathode cathode 0 {self.vdd}", "xpd light pd cathode photodiode",
                 f"vclkp clkp_src 0 {clock_p}", "rclkp clkp_src clk8p 100",
                 f"vclkn clkn_src 0 {clock_n}", "rclkn clkn_src clk8n 100",
                 f"vmute c_mute 0 {self.vdd if mute else 0}", "rmute c_mute mute 1k"]
        lines += self.codes(values)
        lines += [f"cload_{port} {port} 0 5f" for port in [f"d{bit}" for bit in range(8)] + [f"e{bit}" for bit in range(4)] + ["clk2"]]
        lines += ["xlane " + " ".join(ports) + " lane"]
        lines += self.nodeset()
        return lines

    def nodeset(self):
        """Starting guesses for the operating point. Without them the first Newton
        steps of the TIA can give the device model NaN, and neither gmin nor
        source stepping recovers. The first deck guesses the front-end nodes;
        every later deck starts from the whole operating point under mute."""
        if self.operating:
            guesses = {name[2:-1]: value for name, value in self.operating.items()
                       if (name.startswith("v(xlane.") or name in ("v(pd)", "v(iref)"))
                       and "#" not in name and math.isfinite(value)}
        else:
            vdd = self.vdd
            guesses = {"pd": 0.483 * vdd, "xlane.tia_out": 0.483 * vdd, "xlane.rep_in": 0.483 * vdd,
                       "xlane.rep_out": 0.483 * vdd, "xlane.rep_filt": 0.483 * vdd,
                       "xlane.xdcr.tia_filt": 0.483 * vdd, "xlane.xdcr.error": 0.4, "xlane.xdcr.mirror": 0.4,
                       "xlane.xdcr.control": 0.3, "xlane.xdcr.gate": 0.3, "xlane.xdcr.tail": 0.1,
                       "iref": 0.40, "xlane.nbias": 0.40, "xlane.vcm": 0.44, "xlane.pbias": vdd - 0.44}
        items = [f"v({node})={value:.5f}" for node, value in guesses.items()]
        return [".nodeset " + " ".join(items[:8])] + ["+ " + " ".join(items[i:i + 8]) for i in range(8, len(items), 8)]

    def light_pwl(self, start, bits, before):
        """Light at BEFORE until START, then the bits as NRZ with EDGE transitions."""
        points = [(0.0, before)]
        level = before
        for index, bit in enumerate(bits):
            value = self.high if bit else self.low
            t = start + index * UI
            if value != level:
                points += [(t, level), (t + EDGE, value)]
                level = value
        return "pwl(" + " ".join(f"{t:.6e} {v * 1e3:.6e}" for t, v in points) + ")"

    def clock_pwl(self, first_rise, stop, inverted):
        """8 GHz rail-to-rail clock with one seeded jitter draw an edge."""
        rng = np.random.default_rng(JITTER_SEED)
        low, high = (self.vdd, 0.0) if inverted else (0.0, self.vdd)
        points = [(0.0, low if first_rise > 0 else high)]
        t, rising = first_rise % (2 * UI), True
        if t > CLOCK_RAMP:
            t -= 2 * UI
        while t < stop:
            jitter = rng.normal(0.0, CLOCK_JITTER)
            centre = t + jitter
            start = max(centre - CLOCK_RAMP / 2, points[-1][0] + 1e-13)
            before, after = (low, high) if rising else (high, low)
            points += [(start, before), (start + CLOCK_RAMP, after)]
            t += UI
            rising = not rising
        points = [p for p in points if p[0] >= 0]
        if points[0][0] > 0:
            points.insert(0, (0.0, points[0][1]))
        return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"

    # block simulations

    def path_offset(self):
        """Slicer-input offset under mute, and the path DAC's step there."""
        found = {}
        for code in (0, PATH_PROBE_CODE):
            plots = self.simulate("lane under mute, operating point", "\n".join(
                self.lane({"path": code, "tau": TAU_NOMINAL, "peak": PEAK_CODE}, mute=1, light=f"dc {self.mean * 1e3}") + [".op"]),
                f"mute_path{code}")
            op = plots[0]
            found[code] = float(op["v(xlane.sp)"][0] - op["v(xlane.sn)"][0])
            if code == 0:
                self.operating = {name: float(value[0]) for name, value in op.items()}
        step = (found[PATH_PROBE_CODE] - found[0]) / PATH_PROBE_CODE
        if abs(step) < 1e-5:
            raise SimulationError(f"the path DAC moved the slicer input by {step * 1e3:.3g} mV a code")
        return found[0], step

    def pulse(self, values):
        """Pulse response at the slicer input, clocks stopped, and its noise."""
        start, span = 0.3e-9, 48 * UI
        light = f"{self.light_pwl(start, [1, 0], self.low)} ac 1"
        stop = start + span
        body = self.lane(values, light=light) + [".save v(xlane.sp) v(xlane.sn)", f".tran 0.5p {stop:.6e} 0 1p"]
        plots = self.simulate("front-end pulse", "\n".join(body), "pulse", stop=stop)
        tran = plots[-1]
        body = self.lane(values, light=light) + [".noise v(xlane.sp, xlane.sn) vlight dec 20 1meg 32g"]
        plots = self.simulate("front-end noise", "\n".join(body), "noise")
        noise = next((p["v(onoise_total)"] for p in plots if "v(onoise_total)" in p), None)
        if noise is None:
            raise SimulationError("the noise analysis gave no onoise_total")
        time, diff = tran["time"], tran["v(xlane.sp)"] - tran["v(xlane.sn)"]
        base = float(np.interp(start - 5e-12, time, diff))
        response = diff - base
        late = time > start
        peak_time = float(time[late][np.argmax(response[late])])
        cursors = {k: float(np.interp(peak_time + k * UI, time, response)) for k in range(-2, 40)}
        return cursors, peak_time - start, float(np.abs(noise[0]))

    def clock_delay(self, values):
        """Delay from the clk8p source's mid-swing to the even slicers' clock, and the
        spacing from that edge to the odd slicer's."""
        stop = 1.0e-9
        first = 0.2e-9
        body = self.lane(values, light=f"dc {self.mean * 1e3}",
                         clocks=(self.clock_pwl(first, stop, False), self.clock_pwl(first, stop, True))) + [
            ".save v(clkp_src) v(xlane.cke) v(xlane.cko)", f".tran 0.5p {stop:.6e} 0 1p"]
        plots = self.simulate("clock delay", "\n".join(body), "clocks", stop=stop)
        tran = plots[-1]
        source = rising(tran["time"], tran["v(clkp_src)"], self.vdd / 2)
        even = rising(tran["time"], tran["v(xlane.cke)"], self.vdd / 2)
        odd = rising(tran["time"], tran["v(xlane.cko)"], self.vdd / 2)
        late = [t for t in even if t > 0.6e-9]
        if not late or not len(source) or not len(odd):
            raise SimulationError("the clock run shows no rising edge at the slicers")
        delay = min(late[0] - s for s in source if s < late[0])
        spacing = min(t for t in odd if t > late[0]) - late[0]
        return delay, spacing

    def block(self, values, lines):
        """Sources for a block deck: supply, iref, bias block and the codes."""
        return [f"vsup vdd 0 {self.vdd}", "iref vdd iref 20u", "xbias iref nbias pbias vcm vdd 0 bias",
                f".nodeset v(iref)=0.40 v(nbias)=0.40 v(vcm)=0.44 v(pbias)={self.vdd - 0.44:.4f}",
                *self.codes(values), *lines]

    def slicer(self, common):
        """One slicer behind the clock buffer: clock to q, then its offset from a slow ramp."""
        cycles_fast, cycles_ramp, ramp = 8, 64, 12e-3
        first = 0.2e-9
        stop = first + (cycles_fast + cycles_ramp + 1) * 2 * UI
        points = [(0.0, 0.0)]
        for cycle in range(cycles_fast):
            level = 20e-3 if cycle % 2 else -20e-3
            t = first + cycle * 2 * UI + UI
            points += [(t, points[-1][1]), (t + EDGE, level)]
        ramp_start = first + cycles_fast * 2 * UI + UI
        points += [(ramp_start, points[-1][1]), (ramp_start + EDGE, -ramp),
                   (ramp_start + cycles_ramp * 2 * UI, ramp), (stop, ramp)]
        wave = " ".join(f"{t:.6e} {v:.6e}" for t, v in points)
        trims = " ".join(["0"] * 12)
        lines = self.block({}, [
            f"vclkp clkp_src 0 {self.clock_pwl(first, stop, False)}", "rclkp clkp_src clk8p 100",
            f"vclkn clkn_src 0 {self.clock_pwl(first, stop, True)}", "rclkn clkn_src clk8n 100",
            "xckb clk8p clk8n cke cko ckd ckdb vdd 0 clock_buffer",
            "cko cko 0 6f", "cckd ckd 0 20f", "cckdb ckdb 0 20f",
            f"vin in 0 pwl({wave})",
            f"einp inp_src 0 in 0 0.5", f"vcmp cmp inp_src {common}", "rinp cmp inp 150",
            f"einn inn_src 0 in 0 -0.5", f"vcmn cmn inn_src {common}", "rinn cmn inn 150",
            f"xs inp inn cke q qb {trims} nbias vdd 0 slicer", "cq q 0 4f", "cqb qb 0 4f",
            f".tran 0.5p {stop:.6e} 0 1p"])
        plots = self.simulate("slicer: clock to q and offset", "\n".join(lines), "slicer", stop=stop)
        tran = plots[-1]
        time, clock, q, volts = tran["time"], tran["v(cke)"], tran["v(q)"], tran["v(in)"]
        edges = rising(time, clock, self.vdd / 2)
        delays = []
        for edge in edges[(edges > first + 2 * UI) & (edges < ramp_start)]:
            after = (time > edge) & (time < edge + 2 * UI)
            crossing = np.nonzero(np.abs(np.diff(np.sign(q[after] - self.vdd / 2))) > 0)[0]
            if len(crossing):
                delays.append(time[after][crossing[0]] - edge)
        if len(delays) < 4:
            raise SimulationError("the slicer did not toggle on an alternating 20 mV input")
        decisions = [(float(np.interp(edge, time, volts)), float(np.interp(edge + 2 * UI - 5e-12, time, q)) > self.vdd / 2)
                     for edge in edges[(edges > ramp_start + 2 * UI) & (edges < ramp_start + (cycles_ramp - 1) * 2 * UI)]]
        ones = [level for level, bit in decisions if bit]
        zeros = [level for level, bit in decisions if not bit]
        if not ones or not zeros:
            raise SimulationError("the slicer's decisions did not change over the offset ramp")
        return float(np.mean(delays)), -(min(ones) + max(zeros)) / 2

    def tap(self, values, common, switch_after):
        """Tap at the slicer input: one even decision of 1 held 2 UI, then both
        halves held at 1, with the summer and three idle slicers as its load."""
        sample = 0.3e-9
        step_at = sample + 40 * UI
        stop = step_at + 40 * UI
        switch = sample + switch_after

        def wave(pulse, low, high):
            points = [(0.0, low)]
            if pulse:
                points += [(switch, low), (switch + EDGE, high), (switch + 2 * UI, high), (switch + 2 * UI + EDGE, low)]
            points += [(step_at + switch_after, low), (step_at + switch_after + EDGE, high)]
            return "pwl(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in points) + ")"

        vdd = self.vdd
        idle = " ".join(["0"] * 12)
        lines = self.block(values, [
            f"vgp gp 0 {common[0]}", f"vgn gn 0 {common[1]}",
            "xsum gp gn sp sn nbias vdd 0 summer",
            "xtap de deb do dob " + " ".join(f"tap{b}" for b in range(7)) + " " + " ".join(f"tau{b}" for b in range(3)) + " sp sn nbias vdd 0 iir_tap",
            *[f"xload{n} sp sn 0 q{n} qb{n} {idle} nbias vdd 0 slicer" for n in range(3)],
            f"vde de_src 0 {wave(True, 0, vdd)}", "rde de_src de 100", f"vdeb deb_src 0 {wave(True, vdd, 0)}", "rdeb deb_src deb 100",
            f"vdo do_src 0 {wave(False, 0, vdd)}", "rdo do_src do 100", f"vdob dob_src 0 {wave(False, vdd, 0)}", "rdob dob_src dob 100",
            ".save v(sp) v(sn)", f".tran 0.5p {stop:.6e} 0 1p"])
        plots = self.simulate("IIR tap pulse and step", "\n".join(lines), "tap", stop=stop)
        tran = plots[-1]
        time, diff = tran["time"], tran["v(sp)"] - tran["v(sn)"]
        base = float(np.interp(sample, time, diff))
        pulse = {k: float(np.interp(sample + k * UI, time, diff)) - base for k in range(0, 38)}
        settled = float(np.interp(stop - 1e-12, time, diff)) - float(np.interp(step_at, time, diff))
        return pulse, settled

    # the lane

    def run_lane(self, values, clock_rise, bits, start, stop):
        light = self.light_pwl(start, bits, self.mean)
        clocks = (self.clock_pwl(clock_rise, stop, False), self.clock_pwl(clock_rise, stop, True))
        saved = " ".join(f"v({port})" for port in [f"d{b}" for b in range(8)] + [f"e{b}" for b in range(4)] + ["clk2"])
        body = self.lane(values, light=light, clocks=clocks) + [
            f".save {saved} v(xlane.sp) v(xlane.sn) v(xlane.cke) i(vsup)",
            f".tran 0.5p {stop:.6e} 0 1p"]
        plots = self.simulate("lane, PRBS7", "\n".join(body), "lane", stop=stop)
        return plots[-1]


def subcircuits(text):
    """{name: text} of each .subckt ... .ends block."""
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text):
        found[match[1].lower()] = match[0]
    return found


def swap(netlist, standins, names):
    """The netlist with the named blocks replaced by their stand-ins ('all' for every one)."""
    if not names:
        return netlist
    spare = subcircuits(standins)
    chosen = list(spare) if names == ["all"] else names
    unknown = [name for name in chosen if name not in spare]
    if unknown:
        raise SystemExit(f"lane bench: no stand-in for {', '.join(unknown)}")
    kept = {name: body for name, body in subcircuits(netlist).items() if name not in chosen}
    return "\n".join([*kept.values(), *(spare[name] for name in chosen)])


def rising(time, volts, level):
    above = volts > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (level - volts[index]) * (time[index + 1] - time[index]) / (volts[index + 1] - volts[index])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--standins", default="", help="blocks to replace by behavioural stand-ins, comma-separated, or all")
    args = parser.parse_args()
    bench = Bench([name for name in args.standins.lower().split(",") if name])
    vdd = bench.vdd

    # path offset under mute
    offset, path_step = bench.path_offset()
    path_code = int(round(-offset / path_step))
    path_code = max(-63, min(63, path_code))
    log(f"slicer-input offset under mute {offset * 1e3:.3f} mV, path step {path_step * 1e3:.3f} mV a code")
    figure("path_offset_mv", offset * 1e3)
    figure("path_code", path_code)
    values = {"path": sign_magnitude(path_code, 7), "tau": TAU_NOMINAL, "peak": PEAK_CODE}

    # front-end pulse and noise
    cursors, latency, noise = bench.pulse(values)
    h0 = cursors[0]
    if h0 <= 0:
        raise SimulationError(f"the pulse response at the slicer input has no positive peak ({h0 * 1e3:.3g} mV)")
    figure("h0_mv", h0 * 1e3)
    figure("h_pre_pct", 100 * cursors[-1] / h0)
    figure("h1_pct", 100 * cursors[1] / h0)
    figure("h2_pct", 100 * cursors[2] / h0)
    figure("h3_pct", 100 * cursors[3] / h0)
    figure("noise_mv", noise * 1e3)

    # slicer clock to q and offset, one instance behind the clock buffer
    common = (bench.operating["v(xlane.sp)"] + bench.operating["v(xlane.sn)"]) / 2
    clock_to_q, slicer_offset = bench.slicer(common)
    trim = max(-31, min(31, int(round(-slicer_offset / TRIM_LSB))))
    figure("slicer_offset_mv", slicer_offset * 1e3)
    figure("clock_to_q_ps", clock_to_q * 1e12)
    figure("trim_code", trim)
    for name in ("trim_e", "trim_o", "trim_x"):
        values[name] = sign_magnitude(trim, 6)

    # tap fitted to the tail from h3 on
    gain_common = (bench.operating["v(xlane.gain_outp)"] + bench.operating["v(xlane.gain_outn)"]) / 2
    tap_pulse, tap_step = bench.tap({"tap": TAP_LSB_CODES, "tau": TAU_NOMINAL}, (gain_common, gain_common), clock_to_q)
    if tap_step == 0:
        raise SimulationError("the tap gave no settled step at full code")
    figure("tap_full_step_pct", 100 * abs(tap_step) / h0)
    for k in (1, 2, 3, 4):
        figure(f"tap_g{k}", tap_pulse[k] / tap_step)
    tail = range(3, 30)
    weight = sum(tap_pulse[k] ** 2 for k in tail)
    if weight <= 0:
        raise SimulationError("the tap gave no pulse at full code")
    tap_code = -TAP_LSB_CODES * sum(cursors[k] * tap_pulse[k] for k in tail) / weight
    values["tap"] = max(0, min(TAP_LSB_CODES, int(round(tap_code))))

    # error threshold at half the main cursor
    thr_code = max(0, min(63, int(round(h0 / 2 / THR_LSB))))
    values["thr"] = thr_code
    figure("thr_code", thr_code)

    # clock phase: the even slicer samples bit 0's peak
    delay, spacing = bench.clock_delay(values)
    figure("clock_delay_ps", delay * 1e12)
    figure("clock_spacing_ps", spacing * 1e12)

    # the lane
    total_bits = SETTLE_BITS + COMPARE_BITS + 40
    bits = prbs.sequence(7, total_bits)
    start = 1.0e-9
    stop = start + total_bits * UI
    clock_rise = start + latency - delay
    figure("tap_code", values["tap"])
    figure("tau_code", values["tau"])
    figure("peak_code", values["peak"])
    tran = bench.run_lane(values, clock_rise, bits, start, stop)

    time = tran["time"]
    edges = rising(time, tran["v(clk2)"], vdd / 2)
    edges = edges[edges > start]
    received = []
    for edge in edges:
        word = [float(np.interp(edge, time, tran[f"v(d{b})"])) > vdd / 2 for b in range(8)]
        received += [int(bit) for bit in word]
    received = np.array(received, dtype=np.uint8)
    compared = bits[SETTLE_BITS:SETTLE_BITS + COMPARE_BITS]
    comparison = prbs.compare(compared, received, max_lag=len(received) - COMPARE_BITS)
    log(f"received {len(received)} bits, lag {comparison.lag}")
    figure("errors", comparison.errors)
    figure("bits", comparison.bits)

    # eye at the slicer input over the compared bits
    diff = tran["v(xlane.sp)"] - tran["v(xlane.sn)"]
    first = start + SETTLE_BITS * UI + latency - UI
    keep = time >= first
    found_start = eye.latency(time[keep], diff[keep], compared, UI)
    opening = eye.measure(time[keep], diff[keep], compared, UI, found_start)
    figure("eye_height_mv", opening.height * 1e3)
    figure("eye_width_ui", opening.width)
    window_start = start + SETTLE_BITS * UI + latency - UI / 2
    window_stop = window_start + COMPARE_BITS * UI
    inside = (time >= window_start) & (time <= window_stop)
    figure("mean_diff_mv", 1e3 * np.trapezoid(diff[inside], time[inside]) / (time[inside][-1] - time[inside][0]))

    # supply energy over the compared bits
    current = -tran["i(vsup)"]
    energy = vdd * np.trapezoid(current[inside], time[inside])
    figure("energy_pj_bit", energy / COMPARE_BITS * 1e12)
    figure("supply_ma", 1e3 * np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))

    summary = {"start": start, "latency": latency, "eye_start": found_start, "settle_bits": SETTLE_BITS,
               "compare_bits": COMPARE_BITS, "total_bits": total_bits, "ui": UI, "clock_rise": clock_rise,
               "codes": values, "cursors": cursors, "tap_pulse": tap_pulse, "tap_step": tap_step,
               "errors": comparison.errors, "lag": comparison.lag}
    (bench.folder / "lane.json").write_text(json.dumps(summary, indent=1))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_s", usage.ru_utime + usage.ru_stime)


def sign_magnitude(value, width):
    magnitude = min(abs(value), (1 << (width - 1)) - 1)
    return magnitude | ((1 << (width - 1)) if value < 0 else 0)


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
