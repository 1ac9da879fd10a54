"""Input-referred noise of the StrongARM slicer, estimated from its own transient and a .noise run.

ngspice's devices are silent in a transient, so the slicer's noise is estimated in two
parts that add as powers:

- Channel noise of the pairs while they integrate. A device whose drain current carries
  white noise of 4kT*gamma*gm puts a charge of variance 2kT*gamma*integral(gm dt) on its
  x node, while a differential input v moves the x nodes apart by v*integral(gm dt)/C.
  Referred to the input over the pairs on the x nodes (the input pair and the trim pair
  beside it), the variance is 2kT*gamma*sum(integral(gm_k dt)) / integral(gm_in dt)^2,
  and C drops out. Integration runs from the clock edge to the instant when the latch
  NMOS's gm first exceeds the input device's, where regeneration takes over. gm(t) comes
  from the device's own operating-point output in the transient.
- The reference nodes refp and refn, whose resistor noise adds straight to the
  threshold. It is the integrated noise of v(refp) - v(refn) in a .noise run with the
  clock low.

The latch, reset and output stages are left out: their noise is divided by the gain of
the integration before it reaches the decision."""

import math
from typing import NamedTuple

import numpy as np

from ebetail.corner import CODE_WIDTHS, crossings, pwl
from ebetail.ngspice import SimulationError

BOLTZMANN = 1.380649e-23
# Channel-noise factor of a short-channel FinFET. The kit's models carry no figure we
# can read in a transient, so it is stated here.
GAMMA = 1.0
UI = 62.5e-12
FIRST_EDGE = 0.2e-9
CLOCK_RAMP = 25e-12
CYCLES = 3
STEP = 0.5e-12
DEVICES = {"input": ("ninp", "ninn"), "trim": ("nrefp", "nrefn"), "latch": ("nlatp", "nlatn")}
INSTANCE = "xsle"
NOISE_SWEEP = "dec 20 1meg 32g"


class SlicerNoise(NamedTuple):
    sigma_v: float
    channel_v: float
    reference_v: float
    integration_s: float
    input_gm_s: float


def integration_window(time, start, input_gm, latch_gm):
    """End of integration: the first instant after START where the latch's gm exceeds
    the input device's."""
    time, input_gm, latch_gm = (np.asarray(a, dtype=float) for a in (time, input_gm, latch_gm))
    after = np.nonzero((time > start) & (latch_gm > input_gm))[0]
    if not after.size:
        raise SimulationError("slicer noise: the latch never took over from the input pair")
    index = int(after[0])
    if index == 0:
        return float(time[0])
    # linear crossing between the two samples
    before = index - 1
    gap0 = latch_gm[before] - input_gm[before]
    gap1 = latch_gm[index] - input_gm[index]
    fraction = 0.0 if gap1 == gap0 else -gap0 / (gap1 - gap0)
    return float(time[before] + min(max(fraction, 0.0), 1.0) * (time[index] - time[before]))


def integral(time, values, start, stop):
    """Trapezoidal integral of VALUES over [START, STOP]."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if stop <= start:
        raise SimulationError(f"slicer noise: empty integration window ({start:.4g} to {stop:.4g} s)")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return float(np.trapezoid(np.interp(grid, time, values), grid))


def channel_sigma(input_charges, other_charges, kelvin, gamma=GAMMA):
    """Input-referred rms (V) from integral(gm dt) of the two input devices and of the
    other devices on the x nodes."""
    inputs = [float(c) for c in input_charges]
    others = [float(c) for c in other_charges]
    if len(inputs) != 2 or min(inputs) <= 0 or any(c < 0 for c in others) or kelvin <= 0:
        raise SimulationError(f"slicer noise: bad integrals {inputs}, {others} or temperature {kelvin}")
    gain = sum(inputs) / 2
    return math.sqrt(2 * BOLTZMANN * kelvin * gamma * (sum(inputs) + sum(others))) / gain


def vector(plot, device, field="gm"):
    name = f"@n.{INSTANCE}.{device}[{field}]"
    if name not in plot:
        raise SimulationError(f"slicer noise: {name} missing from the transient")
    return np.asarray(plot[name], dtype=float)


def clock(vdd, inverted):
    low, high = (vdd, 0.0) if inverted else (0.0, vdd)
    points = [(0.0, low)]
    for k in range(2 * CYCLES):
        t = FIRST_EDGE + k * UI - CLOCK_RAMP / 2
        before, after = (low, high) if k % 2 == 0 else (high, low)
        points += [(t, before), (t + CLOCK_RAMP, after)]
    return pwl(points)


def deck_body(corner, common, trim, clocks):
    vdd = corner.vdd
    codes = [f"vc_trim_e{bit} c_trim_e{bit} 0 {vdd if (trim >> bit) & 1 else 0}" for bit in range(CODE_WIDTHS["trim_e"])]
    codes += [f"rc_trim_e{bit} c_trim_e{bit} trim_e{bit} 1k" for bit in range(CODE_WIDTHS["trim_e"])]
    return [*corner.supply(), *clocks, "cckd ckd 0 20f", "cckdb ckdb 0 20f", "cckoload cko 0 6f",
            f"vin src 0 {common:.5f}", "rp src sp 150", "rn src sn 150", "cq de 0 4f", "cqb deb 0 4f", *codes]


def estimate(corner, common, trim):
    """Input-referred noise of the even slicer under the corner's draw, its inputs at
    COMMON through 150 ohm and its trim at code TRIM (signed-magnitude pin code)."""
    vdd = corner.vdd
    kelvin = corner.info.get("temp", float("nan")) + 273.15
    if not math.isfinite(kelvin):
        raise SimulationError("slicer noise: the corner has no temperature")
    names = ["xbias", "xckb", INSTANCE]

    # integration: gm of the pairs and the latch over a few clock cycles
    running = [f"vclkp clkp_src 0 {clock(vdd, False)}", "rclkp clkp_src clk8p 100",
               f"vclkn clkn_src 0 {clock(vdd, True)}", "rclkn clkn_src clk8n 100"]
    saved = ["v(cke)"] + [f"@n.{INSTANCE}.{device}[gm]" for pair in DEVICES.values() for device in pair]
    stop = FIRST_EDGE + 2 * CYCLES * UI
    body = [*deck_body(corner, common, trim, running), ".save " + " ".join(saved), f".tran 0.5p {stop:.6e} 0 {STEP:.3e}"]
    tran = corner.run("slicer_noise_tran", corner.deck("even slicer, gm during integration", names, body), stop=stop)[-1]
    time = tran["time"]
    edges = [t for t in crossings(time, tran["v(cke)"], vdd / 2) if t > FIRST_EDGE + UI]
    if not edges:
        raise SimulationError("slicer noise: no rising edge of the slicer clock after the first cycle")
    start = edges[0]
    windows = []
    for side in (0, 1):
        window = integration_window(time, start, vector(tran, DEVICES["input"][side]), vector(tran, DEVICES["latch"][side]))
        windows.append(window - start)
    end = start + min(windows)
    inputs = [integral(time, vector(tran, device), start, end) for device in DEVICES["input"]]
    others = [integral(time, vector(tran, device), start, end) for device in DEVICES["trim"]]
    channel = channel_sigma(inputs, others, kelvin)
    mean_gm = sum(inputs) / 2 / (end - start)

    # reference nodes, clock low
    still = [f"vclkp clkp_src 0 0", "rclkp clkp_src clk8p 100", f"vclkn clkn_src 0 {vdd}", "rclkn clkn_src clk8n 100"]
    reference = reference_noise(corner, names, deck_body(corner, common, trim, still))
    sigma = math.hypot(channel, reference)
    return SlicerNoise(sigma, channel, reference, end - start, mean_gm)


def reference_noise(corner, names, body):
    """Integrated noise (V rms) of refp - refn of the even slicer with the clock low."""
    deck = corner.deck("even slicer, reference-node noise", names,
                       [*body, "vac acin 0 dc 0 ac 1", "rac acin sp 1g", ".option sparse",
                        f".noise v({INSTANCE}.refp, {INSTANCE}.refn) vac {NOISE_SWEEP}"])
    plots = corner.run("slicer_noise_ref", deck)
    total = next((p[key] for p in plots for key in ("onoise_total", "v(onoise_total)") if key in p), None)
    if total is None:
        raise SimulationError("slicer noise: the .noise run gave no onoise_total")
    value = float(np.abs(total[0]))
    if not math.isfinite(value) or value <= 0:
        raise SimulationError(f"slicer noise: onoise_total is {value}")
    return value

