"""One corner's block decks: the header, cells and draw, deck pieces and running ngspice."""

import os
import re
from pathlib import Path

import numpy as np

from ebetail import mismatch
from ebetail.ngspice import SimulationError, run, run_started

ROOT = Path(__file__).resolve().parent.parent

UI = 62.5e-12
OVERSAMPLE = 32
EXTINCTION_DB = 6.0
DEFAULT_OMA_UA = 100.0
EDGE = 10e-12
SEED = 1
OPERATING_POINT_OPTIONS = ["", ".option noopiter", ".option noopiter rshunt=1e12", ".option gmin=1e-13"]
# The bias block's dref node stops some transients with 'timestep too small' when the
# largest step is 4 or 5 ps; the same deck runs with a smaller one.
TIMESTEP_RETRIES = 2
TIMESTEP_FAILED = re.compile(r"timestep too small", re.I)
OPERATING_POINT_FAILED = re.compile(r"operating point could not be simulated|initial timepoint|"
                                    r"no convergence in the operating point|gmin stepping failed|source stepping failed", re.I)
CODE_WIDTHS = {"path": 7, "trim_e": 6, "trim_o": 6, "trim_x": 6, "thr": 6, "tap": 7, "tau": 3, "peak": 2}
SLICER_PINS = {"xsle": ("de", "deb", "trim_e"), "xslo": ("do", "dob", "trim_o"), "xslx": ("ex", "exb", "trim_x")}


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
        self.params = [f".param {name}={float(value):g}" for name, value in (("wire_all", wire_all), ("wire_summer", wire_summer))
                       if name not in defined]
        self.wire = {name: next((line.split("=", 1)[1].strip() for line in header.splitlines()
                                 if line.lower().replace(" ", "").startswith(f".param{name}=")), str(float(value)))
                     for name, value in (("wire_all", wire_all), ("wire_summer", wire_summer))}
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

    def run(self, name, text, stop=None, plots=None, options=None):
        """Run one deck, retrying a failed operating point with other start options (OPTIONS,
        or OPERATING_POINT_OPTIONS) and a transient that stops on 'timestep too small' with
        half its largest step."""
        for attempt in range(TIMESTEP_RETRIES + 1):
            try:
                return self.run_started(name, text, stop, plots, options)
            except SimulationError as error:
                log_text = (self.folder / f"{name}.log").read_text(errors="replace")
                tran = re.search(r"(?m)^\.tran (\S+) (\S+) (\S+) (\S+)$", text)
                if attempt == TIMESTEP_RETRIES or not tran or not TIMESTEP_FAILED.search(log_text):
                    raise
                step = float(tran[4]) / 2
                self.retries.append(f"{name}: {error}; again with a {step * 1e12:.3g} ps largest step")
                text = text.replace(tran[0], f".tran {tran[1]} {tran[2]} {tran[3]} {step:.3e}")

    def run_started(self, name, text, stop=None, plots=None, options=None):
        return run_started(text, self.folder, name, options or OPERATING_POINT_OPTIONS, OPERATING_POINT_FAILED,
                           stop=stop, plots=plots, cpu=self.cpu)[0]

    def run_once(self, name, text, stop, plots):
        return run(text, self.folder, name, stop=stop, plots=plots, cpu=self.cpu)[0]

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

    def staircase(self, name, title, names, body, columns, saved, dwell, rename=None, extra=(), skew=None, step=None):
        """Settled levels from one slow transient, point i with node N held at columns[N][i]
        for DWELL, its change delayed by SKEW[N] seconds where given, at a largest step of
        STEP (a tenth of a dwell unless given). Returns one
        {vector: [value]} a point, taken at the end of its dwell, and the same a fifth of
        a dwell earlier, to check the settling."""
        count = len(next(iter(columns.values())))
        sources = []
        for node, values in columns.items():
            if len(values) != count:
                raise ValueError(f"column {node} has {len(values)} points, not {count}")
            points = [(0.0, values[0])]
            delay = (skew or {}).get(node, 0.0)
            for i in range(1, count):
                if values[i] != values[i - 1]:
                    points += [(i * dwell + delay, values[i - 1]), (i * dwell + delay + 20e-12, values[i])]
            sources.append(f"v_{node} {node} 0 {pwl(points)}")
        stop = count * dwell
        text = self.deck(title, names, [*body, *sources, ".save " + " ".join(saved),
                                         f".tran 10p {stop:.6e} 0 {step or dwell / 10:.6e}"], rename, extra)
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

