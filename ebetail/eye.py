"""Eye opening of a waveform against the bits sent, and the start time that lines them up."""

from typing import NamedTuple

import numpy as np

from .prbs import as_bits, as_integer

PHASES = 64
MIN_BITS = 8


class Eye(NamedTuple):
    height: float
    width: float
    phase: float


def measure(time, volts, bits, ui, start, phases=PHASES):
    """Measure the inner eye of a waveform sampled against the bits sent.

    Bit k occupies [start + k*ui, start + (k+1)*ui). At each phase p*ui/phases
    the waveform is interpolated at start + k*ui + phase for every bit whose
    sample lies inside it, and the opening is the lowest one minus the highest
    zero. height (V) is the largest opening and phase (s from the bit start)
    the earliest phase that reaches it. width (UI) is the number of phases in
    the run around that phase, wrapping round the UI, whose opening is
    positive, divided by phases. A closed eye has a negative height and zero
    width.
    """
    time, volts, bits, ui = _inputs(time, volts, bits, ui)
    start = float(start)
    if not np.isfinite(start):
        raise ValueError("start must be finite")
    phases = as_integer(phases, "phases")
    if phases < 1:
        raise ValueError(f"phases must be at least 1, got {phases}")

    openings = _openings(time, volts, bits, ui, start, np.arange(phases) * ui / phases)
    best = int(np.argmax(openings))
    width = _open_length(openings, best) / phases
    return Eye(float(openings[best]), width, best * ui / phases)


def latency(time, volts, bits, ui):
    """Return the start time of bit 0 that best lines the waveform up with the bits.

    Coarse search: the waveform, less its mean, is sampled on a grid of
    ui/PHASES over its span. Each candidate start puts the sample of bit k at
    start + (k + 1/2)*ui, and its score is the sum over k of (2*b[k] - 1)
    times that sample, counting the samples inside the waveform. The largest
    score wins (the earliest on a tie), so a waveform of the wrong sign does
    not line up. Candidates that leave fewer than 8 bits inside are skipped.

    Refinement: bit k is then paired with samples from half a UI before to
    one and a half UI after that start, in steps of ui/PHASES, so the whole
    eye is seen with both of its crossings. The start is moved to put the
    centre of the run of open steps around the best one at ui/2 (the best
    step itself if the eye is closed).
    """
    time, volts, bits, ui = _inputs(time, volts, bits, ui)
    step = ui / PHASES

    # waveform on the grid, one row a phase
    rows = int((time[-1] - time[0]) / ui)
    if rows < MIN_BITS or bits.size < MIN_BITS:
        raise ValueError(f"the waveform and the bits must span at least {MIN_BITS} UI")
    grid = time[0] + step * np.arange(rows * PHASES)
    samples = np.interp(grid, time, volts)
    samples = (samples - samples.mean()).reshape(rows, PHASES).T

    # correlation with the symbols at every lag, by FFT
    symbols = 2.0 * bits - 1.0
    size = rows + bits.size
    spectrum = np.fft.rfft(samples, size) * np.conj(np.fft.rfft(symbols, size))
    scores = np.fft.irfft(spectrum, size)[:, :rows - MIN_BITS + 1]
    best = int(np.argmax(scores.T))
    start = time[0] + best * step - ui / 2

    # centre the eye, seen over two UI
    offsets = step * np.arange(-PHASES // 2, 3 * PHASES // 2)
    openings = _openings(time, volts, bits, ui, start, offsets)
    is_open = openings > 0
    first = last = int(np.argmax(openings))
    if is_open[first]:
        while first > 0 and is_open[first - 1]:
            first -= 1
        while last < offsets.size - 1 and is_open[last + 1]:
            last += 1
    return start + (offsets[first] + offsets[last]) / 2 - ui / 2


def _inputs(time, volts, bits, ui):
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2:
        raise ValueError("time and volts must be 1-D, of equal length and at least 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise ValueError("time and volts must be finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must be strictly increasing")
    ui = float(ui)
    if not (np.isfinite(ui) and ui > 0):
        raise ValueError(f"ui must be positive, got {ui}")
    return time, volts, as_bits(bits, "bits"), ui


def _openings(time, volts, bits, ui, start, offsets):
    bit_starts = start + ui * np.arange(bits.size)
    ones = bits == 1
    openings = np.empty(offsets.size)
    for index, offset in enumerate(offsets):
        instants = bit_starts + offset
        inside = (instants >= time[0]) & (instants <= time[-1])
        high, low = inside & ones, inside & ~ones
        if np.count_nonzero(high) < MIN_BITS or np.count_nonzero(low) < MIN_BITS:
            raise ValueError(f"fewer than {MIN_BITS} ones or zeros sampled "
                             f"at {offset:.4g} s into the bit")
        levels = np.interp(instants, time, volts)
        openings[index] = levels[high].min() - levels[low].max()
    return openings


def _open_length(openings, best):
    """Count the open phases in the run through best, wrapping round the UI."""
    count = openings.size
    is_open = openings > 0
    if not is_open[best]:
        return 0
    if is_open.all():
        return count
    after = 0
    while is_open[(best + after + 1) % count]:
        after += 1
    before = 0
    while is_open[(best - before - 1) % count]:
        before += 1
    return before + after + 1
