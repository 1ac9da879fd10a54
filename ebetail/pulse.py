"""Cursors of a pulse response, and how far its tail rings about a smooth decay."""

import math

import numpy as np
from scipy.optimize import minimize_scalar

FIRST_TAIL = 2
LAST_TAIL = 12
SHORTEST_UI = 0.05
LONGEST_UI = 1000.0
GRID_POINTS = 200


class PulseError(ValueError):
    pass


def cursors(time, response, ui, first=-2, last=LAST_TAIL, after=None):
    """Cursors h[first..last] of a pulse response, one UI apart about its peak.

    time and response are matching arrays (s, V) with the level before the
    pulse already taken off. The peak is the largest sample at or after
    `after` (s, default the first sample), and cursor k is the response
    interpolated at the peak time plus k*ui. Every cursor must fall inside the
    waveform."""
    time = np.asarray(time, dtype=float)
    response = np.asarray(response, dtype=float)
    if time.ndim != 1 or time.shape != response.shape or time.size < 2:
        raise PulseError("time and response must be 1-D arrays of the same length, at least 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(response))):
        raise PulseError("the waveform holds a NaN or an infinity")
    if np.any(np.diff(time) <= 0):
        raise PulseError("time must rise strictly")
    if not (math.isfinite(ui) and ui > 0):
        raise PulseError(f"ui must be positive, got {ui}")
    start = time[0] if after is None else float(after)
    late = time >= start
    if not np.any(late):
        raise PulseError("no sample after the pulse start")
    peak = float(time[late][np.argmax(response[late])])
    if peak + first * ui < time[0] or peak + last * ui > time[-1]:
        raise PulseError(f"cursors {first}..{last} about the peak at {peak:.4g} s fall outside the waveform")
    return {k: float(np.interp(peak + k * ui, time, response)) for k in range(first, last + 1)}


def _checked(values, main=None, needed=range(0, LAST_TAIL + 1)):
    """{k: h_k} from a dict keyed by cursor, or from a sequence with the main cursor's index."""
    if isinstance(values, dict):
        if main is not None:
            raise PulseError("main applies to a sequence, not to a dict of cursors")
        try:
            table = {int(k): float(v) for k, v in values.items()}
        except (TypeError, ValueError) as error:
            raise PulseError(f"cursors must be numbers keyed by integers: {error}") from None
        if any(int(k) != k for k in values):
            raise PulseError("cursor keys must be integers")
    else:
        try:
            array = np.asarray(values, dtype=float)
        except (TypeError, ValueError) as error:
            raise PulseError(f"cursors must be numbers: {error}") from None
        if array.ndim != 1:
            raise PulseError("a sequence of cursors must be 1-D")
        if main is None or int(main) != main or not 0 <= main < array.size:
            raise PulseError(f"a sequence needs the index of its main cursor, got {main}")
        table = {k - int(main): float(v) for k, v in enumerate(array)}
    missing = [k for k in needed if k not in table]
    if missing:
        raise PulseError(f"cursors {missing} are missing")
    if not all(math.isfinite(v) for v in table.values()):
        raise PulseError("a cursor is NaN or infinite")
    if table[0] <= 0:
        raise PulseError(f"the main cursor must be positive, got {table[0]}")
    return table


def _fit(ks, hs):
    """Least-squares a*exp(-k/n) with a >= 0, as (a, n, residuals). For each n
    the best a is linear, so only n is searched: a log grid, then a bounded
    refinement about the best grid point."""
    def amplitude(n):
        basis = np.exp(-ks / n)
        return max(0.0, float(hs @ basis / (basis @ basis)))

    def cost(log_n):
        n = math.exp(log_n)
        return float(np.sum((hs - amplitude(n) * np.exp(-ks / n)) ** 2))

    grid = np.linspace(math.log(SHORTEST_UI), math.log(LONGEST_UI), GRID_POINTS)
    costs = [cost(g) for g in grid]
    best = int(np.argmin(costs))
    low, high = grid[max(0, best - 1)], grid[min(GRID_POINTS - 1, best + 1)]
    found = minimize_scalar(cost, bounds=(low, high), method="bounded", options={"xatol": 1e-6})
    log_n = found.x if found.fun <= costs[best] else grid[best]
    n = math.exp(log_n)
    a = amplitude(n)
    return a, n, hs - a * np.exp(-ks / n)


def decay(values, main=None, first=FIRST_TAIL, last=LAST_TAIL):
    """The decay a*exp(-k/n) fitted to h[first..last], as (a over h0, n in UI).

    a is held at or above zero because the tap that cancels the tail has one
    sign. A tail that falls below zero then fits with a = 0, and all of it
    counts as ringing."""
    table = _checked(values, main, range(0, last + 1))
    if last - first < 2:
        raise PulseError(f"the decay needs at least three cursors, got h{first}..h{last}")
    ks = np.arange(first, last + 1, dtype=float)
    hs = np.array([table[k] for k in range(first, last + 1)]) / table[0]
    a, n, _ = _fit(ks, hs)
    return a, n


def ringing_pct(values, main=None, first=FIRST_TAIL, last=LAST_TAIL):
    """Largest deviation of h[first..last] from the fitted decay, in percent of h0.

    The sign is kept, so -2.5 means a cursor 2.5% of h0 below the decay."""
    table = _checked(values, main, range(0, last + 1))
    if last - first < 2:
        raise PulseError(f"the decay needs at least three cursors, got h{first}..h{last}")
    ks = np.arange(first, last + 1, dtype=float)
    hs = np.array([table[k] for k in range(first, last + 1)]) / table[0]
    _, _, residuals = _fit(ks, hs)
    return 100.0 * float(residuals[np.argmax(np.abs(residuals))])


def summary(values, main=None):
    """h-1, h1, h2 and h3 over h0 (percent), the fitted decay constant (UI) and ringing_pct."""
    table = _checked(values, main, range(-1, LAST_TAIL + 1))
    h0 = table[0]
    _, tau = decay(table)
    return {"pre_pct": 100 * table[-1] / h0, "h1_pct": 100 * table[1] / h0,
            "h2_pct": 100 * table[2] / h0, "h3_pct": 100 * table[3] / h0,
            "decay_ui": tau, "ringing_pct": ringing_pct(table)}
