import numpy as np
import pytest

from ebetail import eye, prbs

UI = 62.5e-12
START = 1.0e-9
HIGH, LOW = 0.040, -0.025


def nrz(bits, start, rise, shifts=None, lead=3.0, tail=3.0, before=None):
    """Piecewise-linear NRZ with linear edges of `rise` (0 to 100%) centred on each bit start plus its shift."""
    bits = np.asarray(bits)
    levels = np.where(bits == 1, HIGH, LOW)
    shifts = np.zeros(bits.size) if shifts is None else shifts
    before = (HIGH + LOW) / 2 if before is None else before
    centres = start + UI * np.arange(bits.size) + shifts

    time = [start - lead * UI]
    volts = [before]
    previous = before
    for centre, level in zip(centres, levels):
        time += [centre - rise / 2, centre + rise / 2]
        volts += [previous, level]
        previous = level
    time.append(start + (bits.size + tail) * UI)
    volts.append(previous)
    return np.array(time), np.array(volts)


def shaped(bits, shape, one=0.05, zero=0.03, offset=0.01):
    """Each bit is offset + amplitude * shape(fraction of the UI), amplitude +one or -zero.

    Points are placed every UI/640 from -0.009 to 0.989 UI of each bit, so
    every one of the 64 measuring phases sees its own bit, and bits change in
    the gap between 0.984 and 1 UI.
    """
    bits = np.asarray(bits)
    fractions = np.arange(-6, 634) / 640
    amplitude = np.where(bits == 1, one, -zero)
    time = START + UI * (np.arange(bits.size)[:, None] + fractions)
    volts = offset + amplitude[:, None] * shape(fractions)
    return time.ravel(), volts.ravel()


def tent(centre, half_width, peak=1.0):
    def shape(fraction):
        distance = np.abs((fraction - centre + 0.5) % 1 - 0.5)
        return peak * np.clip(1 - distance / half_width, 0, None)
    return shape


# Known openings

def test_nrz_with_edge_jitter():
    # Edges of 0.2 UI alternate 0.12 UI early and late, so the eye is open
    # between 0.12 and 0.88 UI (0.76 UI, 49 of the 64 phases) and flat at
    # the full 65 mV from 0.22 to 0.78 UI. The first flat phase is 15/64.
    bits = prbs.sequence(7, 254)
    shifts = np.where(np.arange(254) % 2, 0.12, -0.12) * UI
    time, volts = nrz(bits, START, 0.2 * UI, shifts)
    result = eye.measure(time, volts, bits, UI, START)
    assert result.height == pytest.approx(HIGH - LOW, abs=1e-12)
    assert result.width == 49 / 64
    assert result.phase == pytest.approx(15 / 64 * UI)


def test_wrong_polarity_is_closed():
    bits = prbs.sequence(7, 254)
    time, volts = nrz(bits, START, 0.2 * UI)
    result = eye.measure(time, volts, 1 - bits, UI, START)
    assert result.height == pytest.approx(LOW - HIGH, abs=1e-12)
    assert result.width == 0
    assert result.phase == 0


def test_late_start_cuts_the_eye():
    # Read 0.25 UI early, bit k is only seen from phase 0.25 UI on.
    bits = prbs.sequence(7, 254)
    time, volts = nrz(bits, START, 0.2 * UI)
    result = eye.measure(time, volts, bits, UI, START - 0.25 * UI)
    assert result.height == pytest.approx(HIGH - LOW, abs=1e-12)
    assert result.phase == pytest.approx(23 / 64 * UI)
    assert result.width == 47 / 64


@pytest.mark.parametrize("centre", [0.25, 0.75])
def test_tent_eye(centre):
    # open while the tent is above zero, 0.05 to 0.45 UI round the centre
    bits = prbs.sequence(7, 127)
    time, volts = shaped(bits, tent(centre, 0.2))
    result = eye.measure(time, volts, bits, UI, START)
    assert result.height == pytest.approx(0.08, abs=1e-12)
    assert result.phase == pytest.approx(centre * UI)
    assert result.width == 25 / 64


def test_open_run_wraps_round_the_ui():
    # tent at phase 0, open below 0.3 UI and above 0.7 UI: 20 + 19 phases
    bits = prbs.sequence(7, 127)
    time, volts = shaped(bits, tent(0.0, 0.3))
    result = eye.measure(time, volts, bits, UI, START)
    assert result.height == pytest.approx(0.08, abs=1e-12)
    assert result.phase == 0
    assert result.width == 39 / 64


@pytest.mark.parametrize("peaks, best", [((1.0, 0.6), 0.25), ((0.6, 1.0), 0.75)])
def test_larger_of_two_eyes(peaks, best):
    bits = prbs.sequence(7, 127)
    first, second = tent(0.25, 0.2, peaks[0]), tent(0.75, 0.2, peaks[1])
    time, volts = shaped(bits, lambda f: np.maximum(first(f), second(f)))
    result = eye.measure(time, volts, bits, UI, START)
    assert result.height == pytest.approx(0.08, abs=1e-12)
    assert result.phase == pytest.approx(best * UI)
    assert result.width == 25 / 64


@pytest.mark.parametrize("value", [1, 0])
@pytest.mark.parametrize("position", [0, -1])
def test_worst_bit_first_and_last(value, position):
    # one bit of the given value is 15 mV nearer the threshold than the rest
    bits = prbs.sequence(7, 127)
    worst = np.flatnonzero(bits == value)[position]
    one = np.full(127, 0.05)
    zero = np.full(127, 0.03)
    (one if value else zero)[worst] -= 0.015
    time, volts = shaped(bits, tent(0.5, 0.3), one, zero)
    result = eye.measure(time, volts, bits, UI, START)
    assert result.height == pytest.approx(0.065, abs=1e-12)
    assert result.phase == pytest.approx(0.5 * UI)


def test_bits_outside_the_waveform_are_skipped():
    bits = prbs.sequence(7, 200)
    time, volts = shaped(bits[40:167], tent(0.5, 0.3))
    result = eye.measure(time, volts, bits, UI, START - 40 * UI)
    assert result.height == pytest.approx(0.08, abs=1e-12)
    assert result.phase == pytest.approx(0.5 * UI)


def test_phase_count_sets_the_grid():
    bits = prbs.sequence(7, 127)
    time, volts = shaped(bits, tent(0.25, 0.2))
    result = eye.measure(time, volts, bits, UI, START, phases=16)
    assert result.phase == pytest.approx(0.25 * UI)
    assert result.width == 7 / 16


# Latency

def rc_filtered(bits, start, tau, lead=11, tail=3):
    """NRZ through a first-order low-pass of time constant tau, exact on a grid of UI/640."""
    step = UI / 640
    index = np.arange(-lead * 640, (bits.size + tail) * 640)
    bit = np.clip(index // 640, -1, bits.size - 1)
    target = np.where(bit < 0, (HIGH + LOW) / 2, np.where(bits[bit] == 1, HIGH, LOW))
    decay = np.exp(-step / tau)
    volts = np.empty(index.size)
    volts[0] = target[0]
    for j in range(1, index.size):
        volts[j] = target[j - 1] + (volts[j - 1] - target[j - 1]) * decay
    return start + index * step, volts


@pytest.mark.parametrize("delay", [3.7, 20.3])
def test_latency_of_jittered_nrz(delay):
    bits = prbs.sequence(7, 300)
    shifts = np.where(np.arange(300) % 2, 0.1, -0.1) * UI
    time, volts = nrz(bits, delay * UI, 0.3 * UI, shifts, lead=delay)
    assert time[0] == 0
    assert eye.latency(time, volts, bits, UI) == pytest.approx(delay * UI, abs=UI / 32)


def test_latency_centres_an_rc_eye():
    # After a long run the worst one is high - (high - low) exp(-t/tau), so
    # the eye of a bit opens tau ln 2 after its start and closes about as long
    # after the next bit starts (0.01 UI sooner with a single one). The
    # centred window therefore starts tau ln 2 late, 0.21 UI here.
    bits = prbs.sequence(7, 300)
    tau = 0.3 * UI
    delay = 11.4 * UI
    time, volts = rc_filtered(bits, delay, tau)
    expected = delay + tau * np.log(2)
    assert eye.latency(time, volts, bits, UI) == pytest.approx(expected, abs=UI / 32)


def test_latency_needs_the_right_sign():
    bits = prbs.sequence(7, 300)
    time, volts = nrz(bits, 9.5 * UI, 0.3 * UI, lead=9.5)
    assert abs(eye.latency(time, -volts, bits, UI) - 9.5 * UI) > UI / 2


def test_latency_of_a_short_waveform_raises():
    bits = prbs.sequence(7, 300)
    time, volts = nrz(bits[:5], 0.5 * UI, 0.2 * UI, lead=0.5, tail=1)
    with pytest.raises(ValueError):
        eye.latency(time, volts, bits, UI)


# Bad input

def garble(change):
    bits = prbs.sequence(7, 127)
    time, volts = shaped(bits, tent(0.5, 0.3))
    arguments = {"time": time, "volts": volts, "bits": bits, "ui": UI, "start": START}
    change(arguments)
    return arguments


def repeat_a_time(arguments):
    arguments["time"] = arguments["time"].copy()
    arguments["time"][10] = arguments["time"][9]


def set_nan(name):
    def change(arguments):
        arguments[name] = arguments[name].copy()
        arguments[name][50] = np.nan
    return change


def keep_five_zeros(arguments):
    bits = arguments["bits"].copy()
    bits[np.flatnonzero(bits == 0)[5:]] = 1
    arguments["bits"] = bits


BAD_INPUTS = {
    "short volts": lambda a: a.update(volts=a["volts"][:-1]),
    "repeated time": repeat_a_time,
    "reversed time": lambda a: a.update(time=a["time"][::-1], volts=a["volts"][::-1]),
    "nan volts": set_nan("volts"),
    "nan time": set_nan("time"),
    "zero ui": lambda a: a.update(ui=0.0),
    "negative ui": lambda a: a.update(ui=-UI),
    "nan ui": lambda a: a.update(ui=np.nan),
    "nan start": lambda a: a.update(start=np.nan),
    "bit of 2": lambda a: a.update(bits=np.where(a["bits"] == 1, 2, 0)),
    "no bits": lambda a: a.update(bits=[]),
    "five zeros": keep_five_zeros,
    "start past the end": lambda a: a.update(start=a["time"][-1] + UI),
    "empty waveform": lambda a: a.update(time=[], volts=[]),
    "two-dimensional": lambda a: a.update(time=a["time"][None, :], volts=a["volts"][None, :]),
}


@pytest.mark.parametrize("change", BAD_INPUTS.values(), ids=BAD_INPUTS.keys())
def test_bad_measure_input_raises(change):
    with pytest.raises(ValueError):
        eye.measure(**garble(change))


@pytest.mark.parametrize("phases", [0, -4, 2.5])
def test_bad_phase_count_raises(phases):
    with pytest.raises(ValueError):
        eye.measure(**garble(lambda a: None), phases=phases)


@pytest.mark.parametrize("name", ["short volts", "reversed time", "nan volts", "zero ui", "bit of 2"])
def test_bad_latency_input_raises(name):
    arguments = garble(BAD_INPUTS[name])
    del arguments["start"]
    with pytest.raises(ValueError):
        eye.latency(**arguments)
