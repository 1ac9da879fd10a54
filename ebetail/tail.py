"""The effective tail of a front-end pulse, and the tau code nearest it."""

import numpy as np
from scipy.optimize import minimize_scalar

from ebetail.bench import BenchFailed
from ebetail.corner import UI

# The tail fit starts at h4. At h3 the CTLE's undershoot (peak codes 2 and 3) or the
# fast part (peak code 0 at fast) still sits 0.2 to 0.9% of h0 off the fitted decay,
# and from h4 on every peaking code stays within 0.1% of it at every corner. A start at
# h5 or h6 gives a tail 2 to 5% shorter, as the tail at the slicer input is not one
# exponential.
TAIL_FIRST = 4
TAIL_BOUNDS = (20e-12, 5e-9)


def pulse_peak(wave, error=BenchFailed):
    """The wave as an array and the index of its main cursor; ERROR if it has none."""
    wave = np.asarray(wave, dtype=float)
    if wave.ndim != 1 or not wave.size or not np.all(np.isfinite(wave)):
        raise error("the pulse is empty or not finite")
    peak = int(np.argmax(wave))
    if wave[peak] <= 0:
        raise error("the pulse has no positive main cursor")
    return wave, peak


def cursors(wave, oversample, count):
    """h0 (the wave's peak) and the COUNT - 1 cursors after it, one UI apart."""
    wave, peak = pulse_peak(wave)
    found = wave[peak::oversample][:count]
    if len(found) < count:
        raise BenchFailed(f"the pulse ends {len(found)} cursors after its peak, short of {count}")
    return found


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


def nearest_code(taus, target):
    """The tau code whose time constant is nearest TARGET; the lower code on a tie."""
    taus = np.asarray(taus, dtype=float)
    if not taus.size or not np.all(np.isfinite(taus)):
        raise BenchFailed(f"tau codes' time constants: {taus}")
    return int(np.argmin(np.abs(taus - target)))


def cover(tail, taus):
    """Distance (% of TAIL) from TAIL to the nearest tau code's time constant, and that code."""
    code = nearest_code(taus, tail)
    return 100 * abs(taus[code] - tail) / tail, code
