"""The chain of the lane and model benches: block simulations under the mismatch draw,
rx_logic trained on the model they feed, and the transistor lane with the codes the
logic found."""

import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ebetail import blocks, convergence, eye, mismatch, model, prbs, pulse, slicer_noise, tail
from ebetail.bench import BenchFailed, log
from ebetail.bench import figure as print_figure
from ebetail.corner import OPERATING_POINT_OPTIONS as BLOCK_OPERATING_POINT_OPTIONS
from ebetail.ngspice import SimulationError, run_started, workers

ROOT = Path(__file__).resolve().parent.parent

UI = 62.5e-12
EXTINCTION_DB = 6.0
SETTLE_BITS = 48
COMPARE_BITS = 254
# Mean light before the PRBS, and bits sent after the last compared one. At typical the
# oldest bit of a word reaches its clk2 edge 17.5 UI after its light (1.5 UI to the
# slicer, 16 UI through the demultiplexers), so 24 trailing bits leave 7.5 UI for slower
# corners in the worst word alignment. The clocks, divider and tap settle inside the
# 48 settling bits whatever the lead.
LEAD_BITS = 4
TRAIL_BITS = 24
DEFAULT_OMA_UA = 100.0
EDGE = 10e-12              # light edges
CLOCK_RAMP = 25e-12        # 0 to 100 %, so 15 ps from 20 to 80 %
CLOCK_JITTER = 1e-12       # rms, one draw an edge
JITTER_SEED = 7
PULSE_START = 0.3e-9
TRAIN_PATTERN = 7
TRAIN_SEED = 1
TAP_CODES = 128
TAP_STRIDE = 4
# The opening's margins: the width at which the noise factor is read, and the residual
# offset that row 3 lets a trimmed slicer keep.
MARGIN_WIDTH_UI = 0.08
RESIDUAL_V = 12e-3
OPERATING_POINT_OPTIONS = [".option noopiter", "", ".option noopiter rshunt=1e12", ".option gmin=1e-13"]
# Largest steps of the PRBS7 deck, each the fallback of the one before on 'timestep too
# small'. At typical 3 ps gave the eye of 2 ps within 0.03 mV and the same width, with
# 0 errors, in 21% less CPU, and 2 ps the eye of 1 ps within 0.04 mV and 1/64 UI in 37%
# less. 5 ps stopped on a clock edge.
LANE_STEPS = (3e-12, 2e-12, 1e-12)
# At fast the 3 ps deck stopped with 'timestep too small' at both light levels in the
# whole sign-off run of 9d4b30e, so fast starts at 2 ps.
LANE_STEPS_BY_CORNER = {"fast": (2e-12, 1e-12)}
TIMESTEP_FAILED = re.compile(r"timestep too small", re.I)
# KLU gives the same waveforms as the default sparse solver (within 2 uV at the slicer
# input over the typical PRBS7 deck) in 8 to 13% less CPU there and half the CPU on the
# operating point under mute. It breaks .noise, and no lane deck runs one.
SOLVER = ".option klu"
OPERATING_POINT_FAILED = re.compile(r"operating point could not be simulated|initial timepoint|no convergence in the operating point", re.I)


def first_start(option):
    """OPTION, then every other start of the block decks in their order."""
    return [option, *(other for other in BLOCK_OPERATING_POINT_OPTIONS if other != option)]


# Starts of the clock deck's operating point by corner, each followed by the usual ones.
# At typical and 100 uA both gmin steppings failed before source stepping found the point,
# half of the deck's 70 CPU s. Started in source stepping the deck ran in 36 s at typical
# and 25 s at slow against 70 and 54 s at 100 uA. At fast source stepping fails, and at
# 60 uA the plain start and noopiter failed (57 CPU s) before a 1e12 ohm shunt on every
# node found the point, so fast starts with the shunt: 42 against 35 s at 100 uA and 34
# against 91 s at 60 uA. Every one of these starts gave the same delay and spacing as the
# usual starts within 1e-18 s at both light levels.
CLOCK_OPERATING_POINT_OPTIONS = {"typical": first_start(".option gminsteps=0"), "slow": first_start(".option gminsteps=0"),
                                 "fast": first_start(".option noopiter rshunt=1e12")}

# Slicer tracking in the lane under mute. The loop moves sp - sn only in a window after
# the tracked slicer's decision, so each step has settled by the next sample. The
# search starts at 20 mV and shrinks by 0.65 a cycle, which reaches 57 mV, and the last
# cycles dither at 0.2 mV about the threshold.
TRACK_FIRST_EDGE = 0.1e-9
TRACK_MUTE_CYCLES = 6
TRACK_READ = 3
TRACK_SEARCH = (11, 20e-3, 0.65)   # cycles, first step, ratio
TRACK_DITHER = (6, 0.2e-3)         # cycles, step
TRACK_AVERAGE = 4
TRACK_WINDOW = (65e-12, 110e-12)
TRACK_ORDER = ("even", "odd", "error")
TRACK_PHASE = {"even": 0.0, "odd": UI, "error": 0.0}
TRACK_PINS = {"even": ("cke", "de", "deb"), "odd": ("cko", "do", "dob"), "error": ("cke", "ex", "exb")}
# Into the summer's 150 ohm loads beside its PMOS sources, 1 V on the integrator moves
# sp - sn by about 0.9 V.
INJECTION_OHMS = 300
# The StrongARM's decision needs a fine step. At typical the thresholds at a 3, 2 and 1 ps
# largest step lay up to 9.0, 2.3 and 0.4 mV from those at 0.5 ps.
TRACK_STEP = 1e-12

CODE_WIDTHS = {"path": 7, "trim_e": 6, "trim_o": 6, "trim_x": 6, "thr": 6, "tap": 7, "tau": 3, "peak": 2}
LANE_PORTS = (["pd iref clk8p clk8n mute"] + [f"{name}{bit}" for name, width in CODE_WIDTHS.items() for bit in range(width)]
              + [f"d{bit}" for bit in range(8)] + [f"e{bit}" for bit in range(4)] + ["clk2 vdd 0"])
SLICERS = {"even": "trim_e", "odd": "trim_o", "error": "trim_x"}


class StepFailed(BenchFailed):
    pass


def figure(name, value):
    try:
        print_figure(name, value)
    except BenchFailed as error:
        raise StepFailed(str(error)) from None


class Bench:
    def __init__(self, standins, folder=None, wire=None):
        """The lane at the corner that signoff sets, in FOLDER (default $SIGNOFF_DIR), with
        the wire loads of WIRE ({'wire_all': x, 'wire_summer': y}) or of the environment."""
        env = os.environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not env.get(name)]
        if missing:
            raise SystemExit(f"lane bench: {', '.join(missing)} not set; run it through signoff")
        self.folder = Path(folder or env["SIGNOFF_DIR"])
        self.folder.mkdir(parents=True, exist_ok=True)
        self.corner = env.get("SIGNOFF_CORNER", "")
        self.vdd = float(env["SIGNOFF_VDD"])
        self.oma = float(env.get("SIGNOFF_OMA_UA") or DEFAULT_OMA_UA) * 1e-6
        self.header = Path(env["SIGNOFF_HEADER"]).read_text()
        self.cells = Path(env["SIGNOFF_NETLIST"]).read_text()
        defined = {line.split()[1].split("=")[0].lower() for line in self.header.splitlines() if line.lower().startswith(".param")}
        self.wire = {name: float((wire or {}).get(name) or env.get("SIGNOFF_" + name.upper()) or 1)
                     for name in ("wire_all", "wire_summer")}
        self.params = [f".param {name}={value:g}" for name, value in self.wire.items() if name not in defined]
        ratio = 10 ** (EXTINCTION_DB / 10)
        self.mean = self.oma / 2 * (ratio + 1) / (ratio - 1)
        self.low, self.high = self.mean - self.oma / 2, self.mean + self.oma / 2
        self.operating = {}

        # every device of the lane gets its draw under its hierarchical name, as in the block decks
        cells = swap(self.cells, (ROOT / "benches/standins.sp").read_text(), standins)
        placement = mismatch.place(cells + "\n" + (ROOT / "analog/lane.sp").read_text(), "xlane " + " ".join(LANE_PORTS) + " lane")
        self.swapped = cells
        self.netlist, self.instance = placement.netlist, placement.instances.strip()
        (self.folder / "lane_draw.json").write_text(json.dumps(placement.draws, indent=0, sort_keys=True))

    # deck pieces

    def deck(self, title, body):
        return "\n".join([f"* {title}", self.header, self.netlist, (ROOT / "benches/photodiode.sp").read_text(),
                          *self.params, SOLVER, body, ".end", ""])

    def simulate(self, title, body, name, stop=None, first=False):
        """Run a deck, retrying its operating point with other start options.

        The plain Newton start can reach a NaN in the device model, after which
        no gmin or source stepping recovers, and which start succeeds moves with
        the corner and the light. Only a failed operating point is retried; the
        attempts are listed in NAME.attempts."""
        return run_started(self.deck(title, body), self.folder, name, OPERATING_POINT_OPTIONS, OPERATING_POINT_FAILED,
                           stop=stop, first=first)[0]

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
        clock_p, clock_n = clocks or ("dc 0", f"dc {self.vdd}")
        lines = [f"vsup vdd 0 {self.vdd}", "iref vdd iref 20u",
                 f"vlight light 0 {light}", f"vcathode cathode 0 {self.vdd}", "xpd light pd cathode photodiode",
                 f"vclkp clkp_src 0 {clock_p}", "rclkp clkp_src clk8p 100",
                 f"vclkn clkn_src 0 {clock_n}", "rclkn clkn_src clk8n 100",
                 f"vmute c_mute 0 {self.vdd if mute else 0}", "rmute c_mute mute 1k"]
        lines += self.codes(values)
        lines += [f"cload_{port} {port} 0 5f" for port in [f"d{bit}" for bit in range(8)] + [f"e{bit}" for bit in range(4)] + ["clk2"]]
        lines += [self.instance]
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

    def clock_pwl(self, first_rise, stop, inverted, jitter=CLOCK_JITTER):
        """8 GHz rail-to-rail clock with one seeded jitter draw (JITTER rms) an edge."""
        rng = np.random.default_rng(JITTER_SEED)
        low, high = (self.vdd, 0.0) if inverted else (0.0, self.vdd)
        points = [(0.0, low if first_rise > 0 else high)]
        t, rising_edge = first_rise % (2 * UI), True
        if t > CLOCK_RAMP:
            t -= 2 * UI
        while t < stop:
            centre = t + rng.normal(0.0, jitter)
            start = max(centre - CLOCK_RAMP / 2, points[-1][0] + 1e-13)
            before, after = (low, high) if rising_edge else (high, low)
            points += [(start, before), (start + CLOCK_RAMP, after)]
            t += UI
            rising_edge = not rising_edge
        points = [p for p in points if p[0] >= 0]
        if points[0][0] > 0:
            points.insert(0, (0.0, points[0][1]))
        return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"

    # transistor lane decks

    def mute_point(self, values):
        """Slicer-input differential (V) of the lane under mute, light at its mean."""
        plots = self.simulate("lane under mute, operating point", "\n".join(
            self.lane(values, mute=1, light=f"dc {self.mean * 1e3}") + [".op"]), "mute")
        op = plots[0]
        self.operating = {name: float(value[0]) for name, value in op.items()}
        return float(op["v(xlane.sp)"][0] - op["v(xlane.sn)"][0])

    def block_corner(self):
        """The block decks' view of the same corner, cells, draw, light and wire loads."""
        corner = blocks.Corner(self.header, self.swapped, self.folder, self.vdd, self.oma * 1e6,
                               self.wire["wire_all"], self.wire["wire_summer"])
        return blocks, corner

    def block_nodeset(self, corner, names):
        """Starting guesses for a block deck of the lane instances NAMES: the operating
        point under mute, on the deck's names. Without them the latches of the divider
        and demultiplexers sent the operating point into source stepping."""
        nets = {token for name in names for token in corner.lane[name].split()[1:] if "=" not in token}
        guesses = {}
        for key, value in self.operating.items():
            if not key.endswith(")") or "#" in key or not math.isfinite(value):
                continue
            if key.startswith("v(xlane."):
                node = key[len("v(xlane."):-1]
            elif key in ("v(pd)", "v(iref)"):
                node = key[2:-1]
            else:
                continue
            if node in nets or node.split(".")[0] in names:
                guesses[node] = value
        if not guesses:
            raise StepFailed("no operating point under mute to start the block deck from")
        items = [f"v({node})={value:.5f}" for node, value in sorted(guesses.items())]
        return [".nodeset " + " ".join(items[:8])] + ["+ " + " ".join(items[i:i + 8]) for i in range(8, len(items), 8)]

    def pulse(self, values):
        """Pulse response at the slicer input with the clocks stopped: cursors from
        the peak on (V) and the peak's delay after the light pulse starts.

        While the clocks are stopped the divider and demultiplexers only load the
        slicer outputs and clock nets, so the deck holds the front end, tap and
        slicers with those loads, as the block pulses do; the whole lane took 3 to 9
        times as long. The slicer latches keep the states that the operating point
        gives them, and the tap at its trained code adds its step for each half that
        holds a 1, so h0 moves with the chain's compression (1.8% at slow). Holding
        the latch outputs alone by .ic made them flip back after the start and put
        the tap's settling into the cursors, so the deck starts from the operating
        point under mute."""
        blocks, corner = self.block_corner()
        nodeset = self.block_nodeset(corner, blocks.FRONT)
        time, diff = blocks.pulse_wave(corner, values, PULSE_START, 24 * UI, 1e-12, "pulse",
                                       "front-end pulse at the trained codes, clocks stopped", options=SOLVER,
                                       nodeset=nodeset)
        return pulse_cursors(time, diff, PULSE_START)

    def clock_delay(self, values):
        """Delay from the clk8p source's mid-swing to the even slicers' clock, and the
        spacing from that edge to the odd slicer's.

        The deck holds the clock buffer with every block that it drives (slicers,
        divider, demultiplexers) and the tap's decision buffers as 2 fF, and holds the
        slicer inputs at their levels under mute; the front end does not load a clock."""
        stop = 1.0e-9
        first = 0.2e-9
        blocks, corner = self.block_corner()
        levels = {node: self.operating.get(f"v(xlane.{node})") for node in ("sp", "sn")}
        if any(value is None or not math.isfinite(value) for value in levels.values()):
            raise StepFailed("the clock deck needs the slicer-input levels of the operating point under mute")
        ports = [f"d{bit}" for bit in range(8)] + [f"e{bit}" for bit in range(4)] + ["clk2"]
        body = [*corner.supply(),
                f"vclkp clkp_src 0 {self.clock_pwl(first, stop, False)}", "rclkp clkp_src clk8p 100",
                f"vclkn clkn_src 0 {self.clock_pwl(first, stop, True)}", "rclkn clkn_src clk8n 100",
                *(f"v{node}_src {node}_src 0 {level:.5f}" for node, level in levels.items()),
                "rsp sp_src sp 100", "rsn sn_src sn 100", *blocks.STATIC_LOADS,
                *corner.codes(values), *(f"cload_{port} {port} 0 5f" for port in ports),
                ".save v(clkp_src) v(cke) v(cko)", f".tran 0.5p {stop:.6e} 0 1p"]
        names = ["xbias", "xckb", "xsle", "xslo", "xslx", "xdiv", "xdme", "xdmo", "xdmx"]
        body += self.block_nodeset(corner, names)
        tran = corner.run("clocks", corner.deck("clock delay to the slicers", names, body, options=SOLVER), stop=stop,
                          options=CLOCK_OPERATING_POINT_OPTIONS.get(self.corner))[-1]
        source = rising(tran["time"], tran["v(clkp_src)"], self.vdd / 2)
        even = rising(tran["time"], tran["v(cke)"], self.vdd / 2)
        odd = rising(tran["time"], tran["v(cko)"], self.vdd / 2)
        late = [t for t in even if t > 0.6e-9]
        if not late or not len(source) or not len(odd):
            raise SimulationError("the clock run shows no rising edge at the slicers")
        delay = min(late[0] - s for s in source if s < late[0])
        spacing = min(t for t in odd if t > late[0]) - late[0]
        return delay, spacing

    def track_slicers(self, values):
        """Each slicer's threshold and the differential under mute, both in mV at sp - sn
        and read at that slicer's sampling instants, from the lane's static chain and
        slicers under mute with the clocks running.

        A bench current into sp and out of sn, integrated on the tracked slicer's
        decisions, walks the input to one slicer's threshold after another. The front end
        only reaches the muted CTLE through the coupling capacitors, so its outputs are
        held at their levels under mute."""
        blocks, corner = self.block_corner()
        held = {node: self.operating.get(f"v(xlane.{node})") for node in ("tia_out", "rep_filt")}
        if any(value is None or not math.isfinite(value) for value in held.values()):
            raise StepFailed("the tracking deck needs the front-end levels of the operating point under mute")
        cycles, segments = track_plan()
        stop = TRACK_FIRST_EDGE + (len(cycles) + 1) * 2 * UI
        rates = {name: [(0.0, 0.0)] for name in TRACK_ORDER}
        for index, (name, step) in enumerate(cycles):
            if name is None:
                continue
            edge = TRACK_FIRST_EDGE + index * 2 * UI + TRACK_PHASE[name]
            opens, closes = edge + TRACK_WINDOW[0], edge + TRACK_WINDOW[1]
            level = step / (closes - opens - 5e-12) * 1e-9
            rates[name] += [(opens, 0.0), (opens + 5e-12, level), (closes - 5e-12, level), (closes, 0.0)]
        vdd = self.vdd
        drive = " + ".join(f"v(rate_{name}) * (v({pins[1]}) - v({pins[2]}))" for name, pins in TRACK_PINS.items())
        body = [*corner.supply(), *corner.mute(vdd), *(f"v{node} {node} 0 {level:.5f}" for node, level in held.items()),
                f"vclkp clkp_src 0 {self.clock_pwl(TRACK_FIRST_EDGE, stop, False, jitter=0.0)}", "rclkp clkp_src clk8p 100",
                f"vclkn clkn_src 0 {self.clock_pwl(TRACK_FIRST_EDGE, stop, True, jitter=0.0)}", "rclkn clkn_src clk8n 100",
                "cckd ckd 0 20f", "cckdb ckdb 0 20f", *blocks.LOADS, *corner.codes(values),
                *(f"vrate_{name} rate_{name} 0 {blocks.pwl(points)}" for name, points in rates.items()),
                "ctrack track 0 1p", "rtrack track 0 1e12",
                f"btrack 0 track i = -1e-3 * ({drive}) / {vdd}",
                f"binjp 0 sp i = v(track) / {INJECTION_OHMS}", f"binjn sn 0 i = v(track) / {INJECTION_OHMS}",
                ".ic v(track)=0",
                ".save v(sp) v(sn) v(cke) v(cko) v(de) v(deb) v(do) v(dob) v(ex) v(exb) v(track)",
                f".tran 0.5p {stop:.6e} 0 {TRACK_STEP:.3e}"]
        body += self.block_nodeset(corner, blocks.BACK)
        tran = corner.run("track", corner.deck("slicer thresholds in the lane under mute", blocks.BACK, body,
                                               options=SOLVER), stop=stop)[-1]
        log(f"tracking deck: {corner.cpu.get('track', 0.0):.0f} CPU s")
        return read_tracking(tran, vdd, TRACK_FIRST_EDGE, cycles, segments)

    def run_lane(self, values, clock_rise, bits, start, stop):
        """The PRBS7 deck; returns its transient and the largest step it ran with."""
        light = self.light_pwl(start, bits, self.mean)
        clocks = (self.clock_pwl(clock_rise, stop, False), self.clock_pwl(clock_rise, stop, True))
        saved = " ".join(f"v({port})" for port in [f"d{b}" for b in range(8)] + [f"e{b}" for b in range(4)] + ["clk2"])
        steps = LANE_STEPS_BY_CORNER.get(self.corner, LANE_STEPS)
        for attempt, step in enumerate(steps):
            body = self.lane(values, light=light, clocks=clocks) + [
                f".save {saved} v(xlane.sp) v(xlane.sn) v(xlane.cke) i(vsup)",
                f".tran 0.5p {stop:.6e} 0 {step:.0e}"]
            try:
                return self.simulate("lane, PRBS7", "\n".join(body), "lane", stop=stop, first=True)[-1], step
            except SimulationError as error:
                text = (self.folder / "lane.log").read_text(errors="replace")
                if step == steps[-1] or not TIMESTEP_FAILED.search(text):
                    raise
                log(f"lane deck: {error}; again with a largest step of {steps[attempt + 1] * 1e12:g} ps")


# measurements

def pulse_cursors(time, diff, start, before=2, after=20):
    """Cursors h[-before..after] (V) of a pulse that starts at START, each UI from
    the peak, less the level just before the pulse, and the peak's delay (s)."""
    time, diff = np.asarray(time, dtype=float), np.asarray(diff, dtype=float)
    if time.size < 2 or time.shape != diff.shape or not np.all(np.isfinite(diff)):
        raise StepFailed("the pulse waveform is empty or not finite")
    if time[0] > start - 5e-12 or time[-1] <= start:
        raise StepFailed("the pulse waveform does not span the light pulse")
    response = diff - float(np.interp(start - 5e-12, time, diff))
    late = time > start
    peak_time = float(time[late][np.argmax(response[late])])
    if response[late].max() <= 0:
        raise StepFailed("the pulse at the slicer input has no positive peak")
    if time[-1] < peak_time + (after - 1) * UI:
        raise StepFailed(f"the pulse waveform ends at {time[-1]:.4g} s, short of {after - 1} UI after its peak")
    cursors = {k: float(np.interp(peak_time + k * UI, time, response)) for k in range(-before, after)}
    return cursors, peak_time - start


def residuals(differential_mv, thresholds_mv):
    """Each slicer's residual offset: the slicer-input differential under mute (one
    value, or {slicer: mV}) less its decision threshold, and the name of the worst."""
    found = {}
    for name, threshold in thresholds_mv.items():
        if isinstance(differential_mv, dict):
            if name not in differential_mv:
                raise StepFailed(f"no differential under mute for the {name} slicer")
            level = differential_mv[name]
        else:
            level = differential_mv
        value = float(level) - float(threshold)
        if not math.isfinite(value):
            raise StepFailed(f"the residual of the {name} slicer is {value}")
        found[name] = value
    if not found:
        raise StepFailed("no slicer threshold to compare")
    worst = max(found, key=lambda name: abs(found[name]))
    return found, worst


def prbs_plan(compare_bits=COMPARE_BITS):
    """(start of the bits s, bits sent, stop s) of the PRBS7 deck."""
    if not isinstance(compare_bits, int) or isinstance(compare_bits, bool) or compare_bits < prbs.MIN_OVERLAP:
        raise StepFailed(f"{compare_bits!r} bits to compare is no bit count")
    total = SETTLE_BITS + compare_bits + TRAIL_BITS
    start = LEAD_BITS * UI
    return start, total, start + total * UI


def received_bits(tran, start, vdd):
    """d0 to d7 at each rising clk2 edge after START, d0 first, as one bit stream."""
    missing = [name for name in ["time", "v(clk2)", *(f"v(d{bit})" for bit in range(8))] if name not in tran]
    if missing:
        raise StepFailed(f"the lane run lacks {', '.join(missing)}")
    time = tran["time"]
    edges = rising(time, tran["v(clk2)"], vdd / 2)
    edges = edges[edges > start]
    received = []
    for edge in edges:
        received += [int(float(np.interp(edge, time, tran[f"v(d{b})"])) > vdd / 2) for b in range(8)]
    return np.array(received, dtype=np.uint8)


def track_plan(order=TRACK_ORDER, mute=TRACK_MUTE_CYCLES, search=TRACK_SEARCH, dither=TRACK_DITHER):
    """Clock cycles of the tracking deck as (slicer or None, step after that cycle's
    decision), and {segment: (first cycle, end)}: first 'mute' with no injection, then
    one segment a slicer in ORDER."""
    cycles = [(None, 0.0)] * mute
    segments = {"mute": (0, mute)}
    count, first, ratio = search
    for name in order:
        begin = len(cycles)
        cycles += [(name, first * ratio ** k) for k in range(count)]
        cycles += [(name, dither[1])] * dither[0]
        segments[name] = (begin, len(cycles))
    return cycles, segments


def sampling_instants(edges, first_edge, phase, cycles):
    """The rising clock edge of each cycle at a slicer whose clock follows the source
    edge at FIRST_EDGE + PHASE + 2 UI a cycle; one edge a cycle, or StepFailed."""
    found = []
    for index in range(cycles):
        nominal = first_edge + index * 2 * UI + phase
        near = edges[(edges > nominal - 20e-12) & (edges < nominal + UI - 5e-12)]
        if len(near) != 1:
            raise StepFailed(f"{len(near)} slicer clock edges in tracking cycle {index}, not one")
        found.append(float(near[0]))
    return np.array(found)


def read_tracking(tran, vdd, first_edge, cycles, segments, read=TRACK_READ, average=TRACK_AVERAGE):
    """({slicer: mV under mute with no injection}, {slicer: threshold mV}) from a tracking
    run, both sp - sn at the slicer's own sampling instants. A segment whose last
    AVERAGE decisions share a sign, or whose last three do, has not found its slicer's
    threshold and fails."""
    needed = ["time", "v(sp)", "v(sn)", *(f"v({pin})" for pins in TRACK_PINS.values() for pin in pins)]
    missing = [name for name in needed if name not in tran]
    if missing:
        raise StepFailed(f"the tracking run lacks {', '.join(missing)}")
    time = np.asarray(tran["time"], dtype=float)
    diff = np.asarray(tran["v(sp)"], dtype=float) - np.asarray(tran["v(sn)"], dtype=float)
    if time.size < 2 or not np.all(np.isfinite(diff)) or np.any(np.diff(time) <= 0):
        raise StepFailed("the tracking run's waveforms are empty, not finite or out of order")
    end = first_edge + len(cycles) * 2 * UI
    if time[-1] < end:
        raise StepFailed(f"the tracking run ends at {time[-1]:.4g} s, short of {end:.4g} s")
    begin, stop = segments["mute"]
    if stop - begin < read:
        raise StepFailed("the tracking plan reads fewer mute cycles than it needs")
    under_mute, thresholds = {}, {}
    for name, (clock, q, qb) in TRACK_PINS.items():
        if name not in segments:
            raise StepFailed(f"the tracking plan has no segment for the {name} slicer")
        edges = rising(time, np.asarray(tran[f"v({clock})"], dtype=float), vdd / 2)
        instants = sampling_instants(edges, first_edge, TRACK_PHASE[name], len(cycles))
        sampled = np.interp(instants, time, diff) * 1e3
        under_mute[name] = float(np.mean(sampled[stop - read:stop]))
        first, last = segments[name]
        if last - first < average:
            raise StepFailed(f"the {name} slicer's segment is shorter than its average")
        window = first_edge + np.arange(first, last) * 2 * UI + TRACK_PHASE[name] + np.mean(TRACK_WINDOW)
        decided = np.interp(window, time, np.asarray(tran[f"v({q})"], dtype=float)
                            - np.asarray(tran[f"v({qb})"], dtype=float)) > 0
        if decided[-average:].all() or not decided[-average:].any() or len(set(decided[-3:])) == 1:
            raise StepFailed(f"the {name} slicer did not settle about its threshold "
                             f"(last decisions {''.join(str(int(d)) for d in decided[-average:])})")
        thresholds[name] = float(np.mean(sampled[last - average:last]))
    return under_mute, thresholds


def wave_at(waves, t0, step, time):
    """Value of a sampled wave (first sample at t0, spacing step) at TIME, by interpolation."""
    waves = np.asarray(waves, dtype=float)
    position = (time - t0) / step
    if position < 0 or position > waves.size - 1:
        raise StepFailed(f"{time:.4g} s lies outside the sampled wave")
    return float(np.interp(position, np.arange(waves.size), waves))


def peak_cursors(params):
    """h0 and h1 (V) of each peaking code's block pulse at the model's sampling instant."""
    pulse, ui = params["pulse"], params["ui_s"]
    step = ui / params["oversample"]
    found = []
    for wave in pulse["waves"]:
        h0 = wave_at(wave, pulse["t0_s"], step, params["sample_s"])
        h1 = wave_at(wave, pulse["t0_s"], step, params["sample_s"] + ui)
        if h0 <= 0:
            raise StepFailed(f"a block pulse has no positive main cursor ({h0 * 1e3:.3g} mV)")
        found.append((h0, h1))
    return found


def least_h1_code(cursors):
    """The peaking code whose pulse has the least abs(h1/h0); the lower code on a tie."""
    if not cursors:
        raise StepFailed("no block pulse to choose a peaking code from")
    ratios = [abs(h1 / h0) for h0, h1 in cursors]
    return int(np.argmin(ratios))


def tail_code(params, peak):
    """(tail s, tau code, distance % of the tail) of the effective tail fitted to the block
    pulse at peaking code PEAK and the tau code whose block time constant is nearest it."""
    wave = params["pulse"]["waves"][peak]
    try:
        values = tail.cursors(wave, params["oversample"], blocks.PULSE_UI - 4)
        fitted = tail.fit_tail(values, ui=params["ui_s"])
        distance, code = tail.cover(fitted, params["tap"]["tau_s"])
    except BenchFailed as error:
        raise StepFailed(f"the tail at peaking code {peak}: {error}") from None
    return fitted, code, distance


def best_code(evaluate, count=TAP_CODES, stride=TAP_STRIDE):
    """The code in 0..count-1 with the largest score, searched every STRIDE codes
    and then code by code around the best. Returns (code, {code: score})."""
    scores = {}
    for code in sorted(set(range(0, count, stride)) | {count - 1}):
        scores[code] = float(evaluate(code))
    centre = max(scores, key=lambda code: (scores[code], -code))
    for code in range(max(0, centre - stride + 1), min(count, centre + stride)):
        if code not in scores:
            scores[code] = float(evaluate(code))
    for code, score in scores.items():
        if not math.isfinite(score):
            raise StepFailed(f"tap code {code} gave a score of {score}")
    return max(scores, key=lambda code: (scores[code], -code)), scores


def error_pct(modelled, transistor, name):
    """100 * abs(modelled - transistor) / abs(transistor); a zero transistor figure fails."""
    if not (math.isfinite(modelled) and math.isfinite(transistor)):
        raise StepFailed(f"{name}: model {modelled}, transistors {transistor}")
    if transistor == 0:
        raise StepFailed(f"{name}: the transistor figure is zero, so there is nothing to compare with")
    return 100 * abs(modelled - transistor) / abs(transistor)


# chain steps

TRAINED_KEYS = ("ready", "fail", "codes", "settled_codes", "ready_cycle", "end_cycle", "columns", "changes")
CLK2_US = model.WORD_BITS * UI * 1e6
SETTLED_CYCLES = round(20.0 / CLK2_US)


def checked_codes(codes, path, what):
    for name, width in CODE_WIDTHS.items():
        value = codes.get(name) if isinstance(codes, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value < 1 << width:
            raise StepFailed(f"{path}: {what} {name} is {value!r}, not a {width}-bit code")
    return {name: codes[name] for name in CODE_WIDTHS}


def codes_at(changes, cycle):
    """The codes of the change log in force at CYCLE."""
    held = None
    for row in changes:
        if row[0] > cycle:
            break
        held = dict(zip(CODE_WIDTHS, row[1:]))
    return held


def read_training(path):
    """Codes at ready, the convergence time taken from the log of code changes,
    and the rest of the logic bench's train output (ready_us, the codes 20 us
    after ready, the code that settled last). Anything but a clean ready with
    every code in its band at the end fails with the reason."""
    path = Path(path)
    try:
        result = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise StepFailed(f"no readable training result in {path}: {error}") from error
    if not isinstance(result, dict) or any(key not in result for key in TRAINED_KEYS):
        raise StepFailed(f"{path} lacks one of {', '.join(TRAINED_KEYS)}")
    if result["fail"] or not result["ready"]:
        raise StepFailed(f"the logic did not reach ready on the model (fail {result['fail']}, cause {result.get('cause')})")
    codes = checked_codes(result["codes"], path, "code")
    settled = checked_codes(result["settled_codes"], path, "code 20 us after ready")

    ready, end = result["ready_cycle"], result["end_cycle"]
    if any(not isinstance(value, int) or isinstance(value, bool) for value in (ready, end)):
        raise StepFailed(f"{path}: ready_cycle {ready!r} and end_cycle {end!r} must be cycle counts")
    if end - ready != SETTLED_CYCLES:
        raise StepFailed(f"{path}: the log runs {end - ready} clk2 cycles after ready, not {SETTLED_CYCLES} (20 us)")
    if result["columns"] != ["cycle", *convergence.HALF_WIDTHS] or list(convergence.HALF_WIDTHS) != list(CODE_WIDTHS):
        raise StepFailed(f"{path}: the change log's columns are {result['columns']!r}")
    try:
        found = convergence.convergence(result["changes"], end, convergence.HALF_WIDTHS, since=ready)
    except convergence.ConvergenceError as error:
        raise StepFailed(f"{path}: {error}") from None

    # the codes stated beside the log must be the log's own
    if codes_at(result["changes"], ready) != codes or codes_at(result["changes"], end) != settled:
        raise StepFailed(f"{path}: the codes at ready or 20 us after ready differ from the change log's")
    extra = {"ready_us": ready * CLK2_US, "settled": settled, "last": found.last, "centres": found.centres}
    return codes, found.time * CLK2_US, extra


def train(params_path, out_path, pattern=TRAIN_PATTERN, seed=TRAIN_SEED):
    out_path.unlink(missing_ok=True)
    command = [sys.executable, "-m", "ebetail.training", str(params_path), str(out_path),
               "--pattern", str(pattern), "--seed", str(seed)]
    with open(out_path.with_suffix(".log"), "w") as output:
        done = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise StepFailed(f"the logic bench exited {done.returncode}; see {out_path.with_suffix('.log')}")
    return read_training(out_path)


def block_simulations(folder=None, wire=None, progress=log, shared=None):
    """Block simulations at the corner under the draw, and the model's parameters from them.
    SHARED (blocks.SharedDecks) lets loadings of one bench run share the decks they hold alike."""
    params = blocks.measure(blocks.Corner.from_environment(folder, wire), progress=progress, workers_count=workers(),
                            shared=shared)
    for name, value in blocks.summary(params):
        progress(f"blocks: {name} = {value:.6g}")
    return params


def trained_noise(params, codes, folder=None, wire=None):
    """Noise at the slicer input at the trained codes (V rms): the front end's .noise with
    the tap at its trained code, and the even slicer's input-referred estimate at its
    trim code, which add as powers."""
    corner = blocks.Corner.from_environment(folder, wire)
    with ThreadPoolExecutor(2) as pool:
        front_job = pool.submit(blocks.noise, corner, codes, codes["peak"], "noise_trained")
        slicer_job = pool.submit(slicer_noise.estimate, corner, params["extra"]["slicer_common_v"], codes["trim_e"])
        front, slicer = front_job.result(), slicer_job.result()
    log(f"slicer noise: {slicer.channel_v * 1e3:.3f} mV from the pairs over {slicer.integration_s * 1e12:.2f} ps "
        f"of integration at {slicer.input_gm_s * 1e3:.3f} mS mean gm, {slicer.reference_v * 1e3:.3f} mV from the "
        f"reference nodes")
    return {"front_v": front, "slicer_v": slicer.sigma_v, "total_v": math.hypot(front, slicer.sigma_v),
            "slicer_channel_v": slicer.channel_v, "slicer_reference_v": slicer.reference_v,
            "slicer_integration_s": slicer.integration_s, "cpu_s": dict(corner.cpu)}


def model_figures(params, codes, as_model_bench, noise):
    """The model's horizontal opening at the trained codes, with the noise (NOISE, from
    trained_noise) and jitter that it assumes. The model bench also prints the opening's
    margins, the mute release, and checks the logic's peaking and tap codes against the
    model's own best."""
    prefix = "" if as_model_bench else "model_"
    sigma = noise["total_v"]
    estimate = model.horizontal_opening(params, codes, noise_v=sigma)
    h0_per_ua = params["noise_v"][codes["peak"]] / params["noise_ua"][codes["peak"]]
    noise_ua = sigma / h0_per_ua
    log(f"model: {estimate.jitter}, {estimate.noise_v * 1e3:.3f} mV rms at the slicer input, "
        f"eye centre {estimate.centre_ui:+.3f} UI from the sampling instant")
    figure(f"{prefix}horizontal_opening_ui", estimate.width_ui)
    figure(f"{prefix}noise_ua", noise_ua)
    figure(f"{prefix}noise_mv", estimate.noise_v * 1e3)
    figure(f"{prefix}noise_front_mv", noise["front_v"] * 1e3)
    figure(f"{prefix}noise_slicer_mv", noise["slicer_v"] * 1e3)
    figure(f"{prefix}rj_ps", estimate.rj_ps)
    figure(f"{prefix}dj_ps", estimate.dj_ps)
    found = {"horizontal_opening_ui": estimate.width_ui, "noise_ua": noise_ua, "noise_mv": estimate.noise_v * 1e3,
             "noise_front_mv": noise["front_v"] * 1e3, "noise_slicer_mv": noise["slicer_v"] * 1e3,
             "rj_ps": estimate.rj_ps, "dj_ps": estimate.dj_ps, "opening_centre_ui": estimate.centre_ui}
    if not as_model_bench:
        return found

    # margins of the opening: the noise factor that narrows it to 0.08 UI, the opening with
    # the residual offset that row 3 allows on both data slicers (the worse sign), and the
    # noise against the noise-free eye
    factor = model.noise_factor(params, codes, MARGIN_WIDTH_UI, sigma)
    residual = min(model.horizontal_opening(params, codes, noise_v=sigma, offset_v=sign * RESIDUAL_V).width_ui
                   for sign in (1, -1))
    bits = prbs.sequence(TRAIN_PATTERN, SETTLE_BITS + COMPARE_BITS + 8)
    height = model_eye(params, codes, bits)[0]
    figure("noise_factor", factor)
    figure("opening_residual_ui", residual)
    figure("eye_noise_ratio", height / sigma)
    found.update(noise_factor=factor, opening_residual_ui=residual, eye_noise_ratio=height / sigma,
                 noise_free_height_mv=height * 1e3)

    # ringing of the block decks' pulse at the trained peaking code about its fitted decay
    first, values = model.cursors(params, codes["peak"])
    table = {first + index: float(value) for index, value in enumerate(values)}
    found["front_ringing_pct"] = pulse.ringing_pct(table)
    figure("front_ringing_pct", found["front_ringing_pct"])

    # mute release, at the CTLE input
    release = float(params["coupling"]["release_mv"])
    log(f"CTLE-input differential at mute release {release:.3f} mV")
    figure("release_mv", abs(release))

    # peaking: the block pulse with the least h1 against the logic's code
    cursors = peak_cursors(params)
    for code, (h0, h1) in enumerate(cursors):
        figure(f"peak{code}_h1_pct", 100 * h1 / h0)
    found["best_peak_code"] = least_h1_code(cursors)
    figure("best_peak_code", found["best_peak_code"])

    # tau: the code nearest the effective tail at the logic's peaking code
    fitted, nearest, distance = tail_code(params, codes["peak"])
    taus = params["tap"]["tau_s"]
    log(f"tail {fitted * 1e12:.1f} ps at peaking code {codes['peak']}, {distance:.2f}% from tau code {nearest} "
        f"({taus[nearest] * 1e12:.1f} ps); the logic's tau code {codes['tau']} is {taus[codes['tau']] * 1e12:.1f} ps")
    found["tail_fit_ps"], found["tau_code_nearest_tail"] = fitted * 1e12, nearest
    figure("tail_fit_ps", fitted * 1e12)
    figure("tau_code_nearest_tail", nearest)

    # tap: the model's best noise-free eye against the logic's code
    def height(code):
        return model_eye(params, dict(codes, tap=code), bits)[0]

    found["best_tap_code"], scores = best_code(height)
    found["tap_sweep_mv"] = {code: 1e3 * score for code, score in sorted(scores.items())}
    figure("best_tap_code", found["best_tap_code"])
    figure("tap_code_distance", abs(found["best_tap_code"] - codes["tap"]))
    return found


def model_eye(params, codes, bits, compare=COMPARE_BITS):
    """Noise-free model eye (height V, width UI) over the COMPARE bits after SETTLE_BITS."""
    result = model.eye(params, codes, bits, jitter=True, noise=False, settle=SETTLE_BITS, compare=compare)
    return result.height, result.width


def slicer_thresholds(params, codes):
    """Each slicer's decision threshold (mV) at its trim code and threshold code 0,
    from the tracking runs of the block simulations on the same transistors and draw."""
    tables = {"even": "trim_even_mv", "odd": "trim_odd_mv", "error": "trim_error_mv"}
    return {name: float(params["dac"][tables[name]][codes[field]]) for name, field in SLICERS.items()}


def transistor_lane(bench, params, codes, figure=figure, compare_bits=COMPARE_BITS, track_residuals=True):
    """The trained codes on the transistor lane: residuals under mute, the pulse, the
    clock placement and the PRBS7 deck, each figure printed through FIGURE(name, value).
    Without TRACK_RESIDUALS the slicers are not tracked in the lane, and the residuals
    come from the block tables alone."""
    vdd = bench.vdd
    found = {}
    start, total_bits, stop = prbs_plan(compare_bits)

    # operating point under mute. The calibration runs with the tap and the threshold
    # at 0, and a static tap would add its whole step here.
    muted = dict(codes, tap=0, thr=0)
    differential = 1e3 * bench.mute_point(muted)
    log(f"path under mute: {differential:.3f} mV on the lane, {params['dac']['path_mv'][codes['path']]:.3f} mV in the block sweep")
    figure("mute_differential_mv", differential)

    # slicers tracked in the lane, the pulse and the clock placement, side by side
    with ThreadPoolExecutor(3) as pool:
        tracking = pool.submit(bench.track_slicers, muted) if track_residuals else None
        pulse_job = pool.submit(bench.pulse, codes)
        clock_job = pool.submit(bench.clock_delay, codes)
        cursors, latency = pulse_job.result()
        delay, spacing = clock_job.result()

    # residual offsets under mute, tracked in the lane and from the block tables
    if tracking is not None:
        under_mute, thresholds = tracking.result()
        values, worst = residuals(under_mute, thresholds)
        for name in SLICERS:
            figure(f"mute_sampled_{name}_mv", under_mute[name])
            figure(f"threshold_{name}_mv", thresholds[name])
        for name, value in values.items():
            figure(f"residual_{name}_mv", value)
        figure("residual_mv", abs(values[worst]))
        found.update(mute_sampled_mv=under_mute, thresholds_mv=thresholds, residuals_mv=values)
    tables = slicer_thresholds(params, codes)
    table_values, table_worst = residuals(differential, tables)
    for name, value in table_values.items():
        figure(f"table_residual_{name}_mv", value)
    figure("table_residual_mv", abs(table_values[table_worst]))
    found.update(mute_differential_mv=differential, table_thresholds_mv=tables, table_residuals_mv=table_values)

    # pulse at the logic's codes, clocks stopped
    h0 = cursors[0]
    figure("h0_mv", h0 * 1e3)
    for name, k in (("h_pre_pct", -1), ("h1_pct", 1), ("h2_pct", 2), ("h3_pct", 3)):
        figure(name, 100 * cursors[k] / h0)
    figure("ringing_pct", pulse.ringing_pct(cursors))
    found.update(cursors=cursors, latency=latency, pulse_start=PULSE_START)

    # even clock on the pulse's peak
    figure("clock_delay_ps", delay * 1e12)
    figure("clock_spacing_ps", spacing * 1e12)

    # PRBS7 from the mean light
    bits = prbs.sequence(7, total_bits)
    clock_rise = start + latency - delay
    tran, step = bench.run_lane(codes, clock_rise, bits, start, stop)
    figure("deck_step_ps", step * 1e12)
    time = tran["time"]
    received = received_bits(tran, start, vdd)
    compared = bits[SETTLE_BITS:SETTLE_BITS + compare_bits]
    if len(received) < compare_bits:
        raise StepFailed(f"the lane gave {len(received)} bits at its outputs, fewer than the {compare_bits} to compare")
    comparison = prbs.compare(compared, received, max_lag=len(received) - compare_bits)
    log(f"received {len(received)} bits, lag {comparison.lag}")
    figure("errors", comparison.errors)
    figure("bits", comparison.bits)

    # eye at the slicer input over the compared bits
    diff = tran["v(xlane.sp)"] - tran["v(xlane.sn)"]
    keep = time >= start + SETTLE_BITS * UI + latency - UI
    eye_start = eye.latency(time[keep], diff[keep], compared, UI)
    opening = eye.measure(time[keep], diff[keep], compared, UI, eye_start)
    figure("eye_height_mv", opening.height * 1e3)
    figure("eye_width_ui", opening.width)
    window_start = start + SETTLE_BITS * UI + latency - UI / 2
    inside = (time >= window_start) & (time <= window_start + compare_bits * UI)
    span = time[inside][-1] - time[inside][0]
    figure("mean_diff_mv", 1e3 * np.trapezoid(diff[inside], time[inside]) / span)

    # supply energy over the compared bits
    current = -tran["i(vsup)"]
    charge = np.trapezoid(current[inside], time[inside])
    figure("energy_pj_bit", vdd * charge / compare_bits * 1e12)
    figure("supply_ma", 1e3 * charge / span)

    # the model's noise-free eye on the same bits and codes
    model_height, model_width = model_eye(params, codes, bits, compare_bits)
    figure("model_eye_height_mv", model_height * 1e3)
    figure("model_eye_width_ui", model_width)
    figure("model_height_error_pct", error_pct(model_height, opening.height, "eye height"))
    figure("model_width_error_pct", error_pct(model_width, opening.width, "eye width"))

    found.update(start=start, eye_start=eye_start, settle_bits=SETTLE_BITS, compare_bits=compare_bits,
                 total_bits=total_bits, clock_rise=clock_rise, errors=comparison.errors, lag=comparison.lag,
                 eye_height_mv=opening.height * 1e3, eye_width_ui=opening.width,
                 model_eye_height_mv=model_height * 1e3, model_eye_width_ui=model_width, deck_step_ps=step * 1e12)
    return found


def rising(time, volts, level):
    above = volts > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (level - volts[index]) * (time[index + 1] - time[index]) / (volts[index + 1] - volts[index])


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


def sign_magnitude(value, width):
    magnitude = min(abs(value), (1 << (width - 1)) - 1)
    return magnitude | ((1 << (width - 1)) if value < 0 else 0)

