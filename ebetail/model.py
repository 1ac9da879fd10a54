"""Bit-by-bit model of the lane at one corner, from the block simulations' parameter file."""

import json
import math
import numbers
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import eye as eye_measure
from . import prbs

FORMAT = "ebetail-model-1"

# clock jitter applied to the sampling instants
RJ_RMS_S = 1.0e-12
DJ_PP_S = 3.0e-12
DJ_HZ = 100.0e6
JITTER_CLIP = 7.0
JITTER_MODEL = "Gaussian random jitter, dual-Dirac deterministic jitter"
NOISE_BAND_HZ = 16e9

# statistical eye: phases a UI, span either side of the sampling instant (UI) and voltage
# bins over the ISI distribution
STAT_PHASES = 256
STAT_SPAN = 0.75
STAT_BINS = 513
STAT_SMALL = 0.0025

PEAK_CODES = 4
TAU_CODES = 8
TAP_BITS = 7
CODE_LIMITS = {"mute": 1, "path": 127, "trim_e": 63, "trim_o": 63, "trim_x": 63, "thr": 63,
               "tap": 127, "tau": 7, "peak": 3}
START_CODES = {"mute": 1, "path": 0, "trim_e": 0, "trim_o": 0, "trim_x": 0, "thr": 0,
               "tap": 0, "tau": 3, "peak": 1}

# The tap wave is continued past its last sample with its own time constant until it is
# below this fraction of its largest value.
TAP_TAIL_FLOOR = 1e-3

WORD_BITS = 8
BLOCK_WORDS = 2048
PATTERN_CHUNK = 1 << 14
LEVEL_CHUNK = 1024
KEEP_SENT = 1 << 16


class ModelError(ValueError):
    pass


# Parameter file

def load(source):
    """Read and check a parameter file (a path, or a dict in the same layout).

    Returns a new dict holding plain lists and numbers, so a bench can change an entry
    and pass the dict on. Keys that the format does not name are carried along unchecked.
    Raises ModelError on a missing key, a wrong length, a value that is not a finite
    number, or a wrong format string.
    """
    if isinstance(source, (str, Path)):
        try:
            text = Path(source).read_text()
            # a first line naming the generator may precede the JSON
            if text.lstrip().startswith(("#", "//")):
                text = text.split("\n", 1)[1] if "\n" in text else ""
            data = json.loads(text)
        except (OSError, ValueError) as error:
            raise ModelError(f"cannot read model parameters from {source}: {error}") from None
    elif isinstance(source, dict):
        data = source
    else:
        raise ModelError(f"model parameters must be a path or a dict, got {type(source).__name__}")
    if not isinstance(data, dict):
        raise ModelError("model parameters must be a JSON object")

    checked = {}
    fmt = data.get("format")
    if fmt != FORMAT:
        raise ModelError(f"format must be '{FORMAT}', got {fmt!r}")
    checked["format"] = fmt
    for key in ("generator", "corner", "process"):
        checked[key] = _text(data, key)
    for key in ("vdd", "temp", "rscale", "cscale", "chain_gain", "clock_to_q_s", "sample_s",
                "oma_ua"):
        checked[key] = _number(data, key)
    checked["seed"] = _whole(data, "seed")
    checked["ui_s"] = _number(data, "ui_s", positive=True)
    checked["oversample"] = _whole(data, "oversample", least=1)

    pulse = _section(data, "pulse")
    checked["pulse"] = {"t0_s": _number(pulse, "t0_s", where="pulse"),
                        "waves": _waves(pulse, "waves", PEAK_CODES, "pulse")}
    checked["noise_v"] = _list(data, "noise_v", PEAK_CODES, least=0.0)
    checked["noise_ua"] = _list(data, "noise_ua", PEAK_CODES, least=0.0)

    tap = _section(data, "tap")
    checked["tap"] = {"t0_s": _number(tap, "t0_s", where="tap"),
                      "waves": _waves(tap, "waves", TAU_CODES, "tap"),
                      "bits_even_v": _list(tap, "bits_even_v", TAP_BITS, where="tap"),
                      "bits_odd_v": _list(tap, "bits_odd_v", TAP_BITS, where="tap"),
                      "tau_s": _list(tap, "tau_s", TAU_CODES, where="tap", positive=True)}
    if sum(checked["tap"]["bits_even_v"]) == 0.0:
        raise ModelError("tap.bits_even_v sums to zero, so no tap code can be scaled")

    dac = _section(data, "dac")
    checked["dac"] = {"path_mv": _list(dac, "path_mv", 128, where="dac"),
                      "trim_even_mv": _list(dac, "trim_even_mv", 64, where="dac"),
                      "trim_odd_mv": _list(dac, "trim_odd_mv", 64, where="dac"),
                      "trim_error_mv": _list(dac, "trim_error_mv", 64, where="dac"),
                      "thr_mv": _list(dac, "thr_mv", 64, where="dac")}
    if checked["dac"]["thr_mv"][0] != 0.0:
        raise ModelError(f"dac.thr_mv[0] must be 0, got {checked['dac']['thr_mv'][0]}")

    restore = _section(data, "dc_restore")
    checked["dc_restore"] = {"tau_s": _number(restore, "tau_s", where="dc_restore", positive=True),
                             "start_mv": _number(restore, "start_mv", where="dc_restore")}
    coupling = _section(data, "coupling")
    checked["coupling"] = {"corner_hz": _number(coupling, "corner_hz", where="coupling",
                                                positive=True),
                           "release_mv": _number(coupling, "release_mv", where="coupling")}

    # keys added by later generators are carried along unchecked
    for key, value in data.items():
        if key not in checked:
            checked[key] = value
        elif isinstance(value, dict):
            for inner, entry in value.items():
                checked[key].setdefault(inner, entry)
    return checked


def _section(data, key):
    if key not in data:
        raise ModelError(f"missing key '{key}'")
    if not isinstance(data[key], dict):
        raise ModelError(f"'{key}' must be an object")
    return data[key]


def _name(key, where):
    return f"{where}.{key}" if where else key


def _text(data, key, where=""):
    if key not in data:
        raise ModelError(f"missing key '{_name(key, where)}'")
    if not isinstance(data[key], str):
        raise ModelError(f"'{_name(key, where)}' must be a string")
    return data[key]


def _real(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ModelError(f"'{name}' must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"'{name}' must be finite, got {value}")
    return value


def _number(data, key, where="", positive=False):
    if key not in data:
        raise ModelError(f"missing key '{_name(key, where)}'")
    value = _real(data[key], _name(key, where))
    if positive and value <= 0:
        raise ModelError(f"'{_name(key, where)}' must be positive, got {value}")
    return value


def _whole(data, key, least=None):
    if key not in data:
        raise ModelError(f"missing key '{key}'")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ModelError(f"'{key}' must be an integer, got {value!r}")
    if least is not None and value < least:
        raise ModelError(f"'{key}' must be at least {least}, got {value}")
    return int(value)


def _list(data, key, length, where="", least=None, positive=False):
    name = _name(key, where)
    if key not in data:
        raise ModelError(f"missing key '{name}'")
    values = data[key]
    if isinstance(values, np.ndarray):
        values = values.tolist()
    if not isinstance(values, (list, tuple)):
        raise ModelError(f"'{name}' must be a list")
    if length is not None and len(values) != length:
        raise ModelError(f"'{name}' must hold {length} values, got {len(values)}")
    if any(isinstance(value, (bool, str, bytes)) for value in values):
        raise ModelError(f"'{name}' must hold only numbers")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"'{name}' must hold only numbers") from None
    if array.ndim != 1:
        raise ModelError(f"'{name}' must be a flat list of numbers")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"'{name}' must hold only finite numbers")
    values = array.tolist()
    if least is not None and any(value < least for value in values):
        raise ModelError(f"'{name}' must not be below {least}")
    if positive and any(value <= 0 for value in values):
        raise ModelError(f"'{name}' must be positive")
    return values


def _waves(data, key, count, where):
    name = _name(key, where)
    if key not in data:
        raise ModelError(f"missing key '{name}'")
    waves = data[key]
    if isinstance(waves, np.ndarray):
        waves = waves.tolist()
    if not isinstance(waves, (list, tuple)) or len(waves) != count:
        raise ModelError(f"'{name}' must hold {count} lists")
    checked = [_list({key: wave}, key, None, where=f"{where}.{key}[{index}]")
               for index, wave in enumerate(waves)]
    if any(len(wave) < 2 for wave in checked):
        raise ModelError(f"every list of '{name}' must hold at least 2 samples")
    return checked


def check_codes(codes, partial=False):
    """Return codes as a dict of ints, raising ModelError on an unknown name or a code out of range."""
    checked = {}
    for key, value in codes.items():
        if key not in CODE_LIMITS:
            raise ModelError(f"unknown code '{key}'")
        if isinstance(value, bool) or not isinstance(value, numbers.Integral):
            raise ModelError(f"code {key} must be an integer, got {value!r}")
        if not 0 <= value <= CODE_LIMITS[key]:
            raise ModelError(f"code {key} = {value} is outside 0..{CODE_LIMITS[key]}")
        checked[key] = int(value)
    if not partial:
        missing = sorted(set(CODE_LIMITS) - set(checked) - {"mute"})
        if missing:
            raise ModelError(f"missing codes: {', '.join(missing)}")
    return checked


# Waves and steps

def tap_step(params, code, half):
    """Settled step (V) of one half ('even' or 'odd') at a tap code, summed over its bits."""
    bits = params["tap"][f"bits_{half}_v"]
    return sum(bits[bit] for bit in range(TAP_BITS) if code >> bit & 1)


def tap_scales(params, code):
    """Factors on the full-code wave for an even and an odd decision at this tap code.

    The wave is measured on the even half at full code, so both halves are scaled against
    the even half's full-code step and the odd half keeps its own gain.
    """
    full = tap_step(params, 127, "even")
    return tap_step(params, code, "even") / full, tap_step(params, code, "odd") / full


class _Wave:
    """A sampled wave with its first sample at t0 and zero before it."""

    def __init__(self, t0, step, samples, tail_tau=None):
        samples = np.asarray(samples, dtype=float)
        if tail_tau is not None:
            peak = np.max(np.abs(samples))
            last = samples[-1]
            if peak > 0 and abs(last) > TAP_TAIL_FLOOR * peak:
                count = int(math.ceil(tail_tau * math.log(abs(last) / (TAP_TAIL_FLOOR * peak))
                                      / step))
                samples = np.concatenate([samples,
                                          last * np.exp(-step * np.arange(1, count + 1) / tail_tau)])
        self.t0 = t0
        self.step = step
        self.samples = samples
        self.times = t0 + step * np.arange(samples.size)
        self.end = self.times[-1]

    def __call__(self, t):
        return np.interp(t, self.times, self.samples, left=0.0, right=0.0)


def pulse_wave(params, peak):
    ui = params["ui_s"]
    return _Wave(params["pulse"]["t0_s"], ui / params["oversample"], params["pulse"]["waves"][peak])


def tap_wave(params, tau):
    ui = params["ui_s"]
    return _Wave(params["tap"]["t0_s"], ui / params["oversample"], params["tap"]["waves"][tau],
                 tail_tau=params["tap"]["tau_s"][tau])


def cursors(params, peak, phase_s=0.0):
    """Pulse cursors at the sampling instant plus phase_s: (first index, values in V).

    Cursor m is the pulse at sample_s + phase_s + m*UI, and the first index is the most
    negative m (a pre-cursor) inside the wave.
    """
    wave = pulse_wave(params, peak)
    ui = params["ui_s"]
    at = params["sample_s"] + phase_s
    first = math.ceil((wave.t0 - at) / ui)
    last = math.floor((wave.end - at) / ui)
    index = np.arange(first, last + 1)
    return int(first), wave(at + index * ui)


def tap_cursors(params, tau, code=127, half="even", count=None):
    """Tap cursors m = 1, 2, ... (V): the change at the slicer input when one decision of
    that half is 1 instead of 0."""
    wave = tap_wave(params, tau)
    ui = params["ui_s"]
    last = int(math.floor(wave.end / ui)) if count is None else count
    scale = tap_step(params, code, half) / tap_step(params, 127, "even")
    return scale * wave(ui * np.arange(1, last + 1))


# Patterns

class _Pattern:
    """Bits sent, as PRBS7, PRBS31 or a given array followed by the mean light."""

    def __init__(self, pattern):
        self.given = None
        if isinstance(pattern, (int, np.integer)) and not isinstance(pattern, bool):
            if pattern not in prbs.TAPS:
                raise ModelError(f"pattern must be 7 or 31, got {pattern}")
            self.order = int(pattern)
            self.state = (1 << self.order) - 1
        else:
            try:
                self.given = prbs.as_bits(pattern, "pattern")
            except ValueError as error:
                raise ModelError(str(error)) from None
            self.at = 0

    def take(self, count):
        """Return (bits, symbols) for the next count bits; symbols are bit - 1/2, 0 after a given array."""
        if self.given is not None:
            bits = np.zeros(count, dtype=np.uint8)
            symbols = np.zeros(count)
            part = self.given[self.at:self.at + count]
            bits[:part.size] = part
            symbols[:part.size] = part - 0.5
            self.at += count
            return bits, symbols
        bits = prbs.sequence(self.order, count, self.state)
        previous = [(self.state >> (self.order - 1 - j)) & 1 for j in range(self.order)]
        register = np.concatenate([previous, bits])[-self.order:]
        self.state = int("".join(str(int(bit)) for bit in register), 2)
        return bits, bits - 0.5


class _History:
    """A growing record indexed by bit number, keeping at least `keep` entries behind."""

    def __init__(self, keep, dtype=float, spare=1 << 15):
        self.data = np.zeros(keep + spare, dtype=dtype)
        self.keep = keep
        self.base = -keep
        self.end = 0

    def append(self, values):
        values = np.asarray(values)
        used = self.end - self.base
        if used + values.size > self.data.size:
            start = used - self.keep
            self.data[:self.keep] = self.data[start:used]
            self.data[self.keep:] = 0
            self.base += start
            used = self.keep
            if used + values.size > self.data.size:
                grown = np.zeros(used + values.size, dtype=self.data.dtype)
                grown[:used] = self.data[:used]
                self.data = grown
        self.data[used:used + values.size] = values
        self.end += values.size

    def view(self, first, count):
        start = first - self.base
        if start < 0 or first + count > self.end:
            raise ModelError(f"bits {first} to {first + count - 1} are not held")
        return self.data[start:start + count]


# The lane

class Lane:
    """The lane at one corner, advanced one 2 GHz word (8 UI) at a time.

    Model time 0 is the lane's reset: the DC restore settles from it and the lane stays
    muted until set_codes releases mute. pattern is 7 or 31 (PRBS from the all-ones state)
    or an array of bits followed by the mean light. seed fixes the noise and the random
    jitter. Jitter is 1 ps rms random and 3 ps peak-to-peak sinusoidal (100 MHz) on every
    sampling instant unless given otherwise.
    """

    def __init__(self, params, pattern=7, seed=1, noise=True, jitter=True,
                 rj_s=RJ_RMS_S, dj_s=DJ_PP_S, settled=False):
        self.params = p = load(params)
        self.seed = int(seed)
        self.noise = bool(noise)
        self.jitter = bool(jitter)
        self.rj_s = float(rj_s) if jitter else 0.0
        self.dj_s = float(dj_s) if jitter else 0.0
        if self.rj_s < 0 or self.dj_s < 0:
            raise ModelError("jitter must not be negative")
        self.settled = bool(settled)
        self._pattern = _Pattern(pattern)
        self.ui = p["ui_s"]
        self._step = self.ui / p["oversample"]
        self._noise_rng = np.random.default_rng([self.seed, 0])
        self._jitter_rng = np.random.default_rng([self.seed, 1])

        # pulse cursor span, wide enough for every peak code and sampling phase
        reach = JITTER_CLIP * self.rj_s + self.dj_s / 2
        self._reach = int(math.ceil(reach / self._step)) + 1
        span = self._reach * self._step
        self._pulse_waves = [pulse_wave(p, peak) for peak in range(PEAK_CODES)]
        sample = p["sample_s"]
        self._first = min(0, min(math.ceil((w.t0 - sample - span) / self.ui)
                                 for w in self._pulse_waves))
        self._last = max(0, max(math.floor((w.end - sample + span) / self.ui)
                                for w in self._pulse_waves))
        self._pulse_tables = {}

        # tap lags 1..count, the same for every tau code
        self._tap_waves = [tap_wave(p, tau) for tau in range(TAU_CODES)]
        self._tap_count = max(WORD_BITS, max(int(math.floor(w.end / self.ui))
                                             for w in self._tap_waves))
        self._tap_shapes = {}
        self._tap_matrices = {}
        count = self._tap_count
        columns = np.arange(count + WORD_BITS)
        rows = np.arange(WORD_BITS)[:, None]
        self._tap_lag = count + rows - columns[None, :]
        self._tap_odd = (columns[None, :] - count + 0 * rows) & 1

        # histories, shifted at each block of words
        self._history = count
        self._block_words = BLOCK_WORDS
        if self._pattern.given is not None:
            self._block_words = min(BLOCK_WORDS, self._pattern.given.size // WORD_BITS + 2)
        size = count + self._block_words * WORD_BITS
        self._decisions = np.zeros((size, 2))
        self._symbols = _History(-self._first + self._last + self._block_words * WORD_BITS
                                 + PATTERN_CHUNK + WORD_BITS)
        self._bits = _History(KEEP_SENT + PATTERN_CHUNK + self._block_words * WORD_BITS,
                              dtype=np.uint8)
        self._block_first = None
        self._levels = {}
        self._words = 0
        self._release_time = None
        self.volts = []
        self.phases = []
        self.codes = {}
        self.light = True
        self.set_codes(**START_CODES)

    def set_pattern(self, pattern):
        """Send PRBS7 or PRBS31 (pattern 7 or 31) from the all-ones state, from the next
        pattern chunk on.

        The lane makes its bits PATTERN_CHUNK at a time ahead of the block that needs them,
        so the bits already made are sent first in the old pattern. The new one therefore
        starts on a multiple of PATTERN_CHUNK bits, up to two chunks (about 2 us) after
        the call.
        """
        if isinstance(pattern, bool) or not isinstance(pattern, (int, np.integer)):
            raise ModelError(f"pattern must be 7 or 31, got {pattern!r}")
        self._pattern = _Pattern(pattern)

    # codes

    def set_codes(self, **codes):
        """Apply raw pin codes (any subset); ModelError on an unknown name or a code out of range."""
        codes = check_codes(codes, partial=True)
        was_muted = self.codes.get("mute", 1)
        self.codes.update(codes)
        c = self.codes
        if was_muted and not c["mute"]:
            self._release_time = self.time_s

            # after the last time on a grid that the transient exceeds 0.1 uV it is left out
            self._release_quiet = math.inf
            p = self.params
            slowest = max(1.0 / (2 * math.pi * p["coupling"]["corner_hz"]), p["dc_restore"]["tau_s"])
            grid = self.time_s + slowest * np.linspace(0, 60, 3001)
            loud = [time for time in grid if abs(self._release_v(time)) > 1e-7]
            self._release_quiet = loud[-1] + slowest / 50 if loud else self.time_s
        elif c["mute"]:
            self._release_time = None

        dac = self.params["dac"]
        self._path_v = dac["path_mv"][c["path"]] * 1e-3
        self._thresholds = (dac["trim_even_mv"][c["trim_e"]] * 1e-3,
                            dac["trim_odd_mv"][c["trim_o"]] * 1e-3,
                            (dac["trim_error_mv"][c["trim_x"]] + dac["thr_mv"][c["thr"]]) * 1e-3)
        self._tap_matrix = self._tap_matrix_for(c["tap"], c["tau"])

    def set_light(self, on):
        """Turn the light on or off from the next word on. Without light the slicers see
        only the noise, the offsets and the tap's own feedback, as with an unplugged fibre
        once the DC restore has taken the mean away."""
        self.light = bool(on)

    def _tap_matrix_for(self, tap, tau):
        """Weights of the decision history on the 8 samples of a word, and their slopes.

        Column k holds decision first - count + k, so the last 8 columns are the word's own.
        A decision's weight is half the scaled wave at its lag, because it is +-1.
        """
        key = (tap, tau)
        if key not in self._tap_matrices:
            if tau not in self._tap_shapes:
                wave = self._tap_waves[tau]
                lags = self.ui * np.arange(self._tap_count + 2)
                values = wave(lags)
                slopes = (wave(lags + self._step / 2) - wave(lags - self._step / 2)) / self._step
                values[0] = slopes[0] = 0.0
                self._tap_shapes[tau] = values, slopes
            values, slopes = self._tap_shapes[tau]
            even, odd = tap_scales(self.params, tap)
            scale = np.where(self._tap_odd == 1, odd / 2, even / 2)
            lag = self._tap_lag
            valid = (lag >= 1) & (lag <= self._tap_count)
            lag = np.clip(lag, 0, self._tap_count)
            weights = np.where(valid, values[lag] * scale, 0.0)
            gradients = np.where(valid, slopes[lag] * scale, 0.0)
            count = self._tap_count
            self._tap_matrices[key] = (np.vstack([weights[:, :count], gradients[:, :count]]),
                                       weights[:, count:].tolist(), gradients[:, count:].tolist())
        return self._tap_matrices[key]

    # time, blocks and random draws

    @property
    def time_s(self):
        return self._words * WORD_BITS * self.ui

    def _start_block(self):
        first = self._words * WORD_BITS
        size = self._block_words * WORD_BITS
        self._block_first = first
        self._noise = self._noise_rng.standard_normal(size)
        jitter = np.clip(self._jitter_rng.standard_normal(size), -JITTER_CLIP, JITTER_CLIP)
        times = (first + np.arange(size)) * self.ui + self.params["sample_s"]
        self._block_phases = (self.rj_s * jitter
                              + self.dj_s / 2 * np.sin(2 * math.pi * DJ_HZ * times))
        history = self._history
        self._decisions[:history] = self._decisions[-history:]
        self._decisions[history:] = 0.0
        while self._symbols.end < first + size - self._first + 1:
            bits, symbols = self._pattern.take(PATTERN_CHUNK)
            self._symbols.append(symbols)
            self._bits.append(bits)
        self._levels = {}
        self._shifts = self._block_phases.tolist()

    def _isi_for(self, peak, start, stop):
        """Pulse part of the slicer input for the block's bits start to stop."""
        if peak not in self._pulse_tables:
            shifts = (np.arange(2 * self._reach + 2) - self._reach) * self._step
            lags = np.arange(self._last, self._first - 1, -1) * self.ui
            at = self.params["sample_s"] + shifts[:, None] + lags[None, :]
            self._pulse_tables[peak] = self._pulse_waves[peak](at)
        table = self._pulse_tables[peak]
        count = self._last - self._first + 1
        first = self._block_first + start
        symbols = self._symbols.view(first - self._last, stop - start + count - 1)
        position = self._block_phases[start:stop] / self._step + self._reach
        row = np.floor(position).astype(int)
        fraction = position - row

        # Each tabulated phase that a bit uses is convolved with the symbols, then every bit
        # takes the two phases around its own. np.convolve is used rather than a matrix
        # product because a threaded BLAS stalls for milliseconds on a busy machine.
        low = int(row.min())
        sums = np.array([np.convolve(symbols, table[used][::-1], mode="valid")
                         for used in range(low, int(row.max()) + 2)])
        index = np.arange(row.size)
        return sums[row - low, index] * (1 - fraction) + sums[row + 1 - low, index] * fraction

    def _release_v(self, time):
        """Coupling transient at the slicer input, a time after reset, once mute is released."""
        if self.settled or self._release_time is None or time > self._release_quiet:
            return 0.0
        p = self.params
        tau_c = 1.0 / (2 * math.pi * p["coupling"]["corner_hz"])
        tau_d = p["dc_restore"]["tau_s"]
        since = time - self._release_time
        held = p["coupling"]["release_mv"] * math.exp(-since / tau_c)
        return p["chain_gain"] * 1e-3 * (held + _high_pass_restore(
            p["dc_restore"]["start_mv"], tau_d, tau_c, time))

    # one word

    def _levels_for(self, at):
        """Pulse part plus noise for a chunk of the block's bits under the present codes.

        Returns the chunk's first index and its levels as a list.
        """
        start = at - at % LEVEL_CHUNK
        key = (self.codes["peak"], self.codes["mute"], self.light, start)
        if key not in self._levels:
            peak, muted, light = key[0], key[1], key[2]
            stop = min(start + LEVEL_CHUNK, self._block_words * WORD_BITS)
            values = self._noise[start:stop] * (self.params["noise_v"][peak] if self.noise else 0.0)
            if light and not muted:
                values = values + self._isi_for(peak, start, stop)
            self._levels[key] = values.tolist()
        return start, self._levels[key]

    def word(self):
        """Advance 8 UI; return (d, e): d bit i is the decision on bit i of the word, e[k] with d[2k]."""
        if self._block_first is None or self._words % self._block_words == 0:
            self._start_block()
        first = self._words * WORD_BITS
        at = first - self._block_first
        here = self._history + at
        start, levels = self._levels_for(at)
        levels = levels[at - start:at - start + WORD_BITS]
        shifts = self._shifts[at:at + WORD_BITS]
        even, odd, error = self._thresholds
        decided = [0.0] * WORD_BITS
        d = e = 0

        if self.codes["mute"]:
            volts = [level + self._path_v for level in levels]
            for n in range(WORD_BITS):
                level = volts[n]
                if level > (odd if n & 1 else even):
                    decided[n] = 1.0
                    d |= 1 << n
                else:
                    decided[n] = -1.0
                if not n & 1 and level > error:
                    e |= 1 << (n >> 1)
        else:
            offset = self._path_v + self._release_v(self.time_s + WORD_BITS * self.ui / 2)

            # tap from earlier words, to first order in the sampling phases
            matrix, word_weights, word_gradients = self._tap_matrix
            history = (matrix @ self._decisions[here - self._history:here]).tolist()

            # decisions in time order, each one steering the tap for the later bits
            volts = [0.0] * WORD_BITS
            for n in range(WORD_BITS):
                phase = shifts[n]
                past, slope = history[n], history[WORD_BITS + n]
                level = levels[n] + offset + past[0] + phase * slope[0] - slope[1]
                weights, gradients = word_weights[n], word_gradients[n]
                for j in range(n):
                    level += (weights[j] + (phase - shifts[j]) * gradients[j]) * decided[j]
                volts[n] = level
                if level > (odd if n & 1 else even):
                    decided[n] = 1.0
                    d |= 1 << n
                else:
                    decided[n] = -1.0
                if not n & 1 and level > error:
                    e |= 1 << (n >> 1)

        record = self._decisions[here:here + WORD_BITS]
        record[:, 0] = decided
        record[:, 1] = record[:, 0] * self._block_phases[at:at + WORD_BITS]
        self.volts = volts
        self.phases = shifts
        self._words += 1
        return d, e

    def sent(self, n):
        """The last n bits sent whose decisions word() has returned, oldest first."""
        try:
            n = prbs.as_integer(n, "n")
        except ValueError as error:
            raise ModelError(str(error)) from None
        end = self._words * WORD_BITS
        if n < 0 or n > end:
            raise ModelError(f"only {end} bits have been sent, asked for {n}")
        return self._bits.view(end - n, n).copy()


def _high_pass_restore(start_mv, tau_d, tau_c, time):
    """The DC restore's settling seen through the coupling: start_mv*exp(-t/tau_d) high-passed
    by tau_c, with the capacitors charged to the start difference at reset."""
    if abs(tau_d - tau_c) < 1e-9 * tau_c:
        return -start_mv * time / tau_c * math.exp(-time / tau_c)
    return -start_mv * tau_c * (math.exp(-time / tau_d) - math.exp(-time / tau_c)) / (tau_d - tau_c)


# Eye on given bits

class ModelEye(NamedTuple):
    height: float
    width: float
    phase: float
    start: float
    errors: int
    compared: int
    time: np.ndarray
    volts: np.ndarray


def eye(params, codes, bits, jitter=True, noise=False, settle=48, compare=None, seed=1,
        rj_s=RJ_RMS_S, dj_s=DJ_PP_S):
    """The slicer-input waveform over the given bits and its eye, measured by ebetail.eye.

    The light sits at its mean before bit 0 (bit k starts at k*UI of model time). The tap
    is driven by the model's own decisions at the sampling instants, which equal the bits
    when the lane is error-free, and jitter moves those instants and so the tap's switching.
    The coupling and DC restore are taken as settled. The eye is measured over bits
    settle .. settle + compare (by default all but the last 8), as the lane bench measures
    the transistor lane. noise adds the corner's rms noise, low-passed at 16 GHz.
    """
    p = load(params)
    codes = check_codes(codes)
    if codes.get("mute", 0):
        raise ModelError("the eye needs mute released")
    codes["mute"] = 0
    try:
        bits = prbs.as_bits(bits, "bits")
        settle = prbs.as_integer(settle, "settle")
        if compare is None:
            compare = bits.size - settle - WORD_BITS
        compare = prbs.as_integer(compare, "compare")
    except ValueError as error:
        raise ModelError(str(error)) from None
    if settle < 0 or compare < 2 * eye_measure.MIN_BITS or settle + compare > bits.size:
        raise ModelError(f"cannot compare {compare} bits after {settle} of {bits.size}")

    # decisions and sampling phases from the lane
    lane = Lane(p, pattern=bits, seed=seed, noise=noise, jitter=jitter, rj_s=rj_s, dj_s=dj_s,
                settled=True)
    lane.set_codes(**codes)
    decisions, phases = [], []
    for _ in range(-(-bits.size // WORD_BITS)):
        d, _ = lane.word()
        decisions += [d >> i & 1 for i in range(WORD_BITS)]
        phases += lane.phases
    decisions = np.array(decisions[:bits.size], dtype=np.uint8)
    phases = np.array(phases[:bits.size])

    # pulse part on a grid of wave steps
    ui = p["ui_s"]
    oversample = p["oversample"]
    step = ui / oversample
    pulse = pulse_wave(p, codes["peak"])
    lead = int(math.floor(pulse.t0 / step))
    length = int(math.ceil((pulse.end - lead * step) / step)) + 1
    shape = pulse(step * (lead + np.arange(length)))
    train = np.zeros(bits.size * oversample)
    train[::oversample] = bits - 0.5
    volts = np.convolve(train, shape)
    time = step * (lead + np.arange(volts.size))

    # tap part, by convolution when the clock is still, else one decision at a time
    wave = tap_wave(p, codes["tau"])
    scales = np.array(tap_scales(p, codes["tap"])) / 2
    weights = (2.0 * decisions - 1.0) * scales[np.arange(bits.size) & 1]
    if not phases.any():
        delay = p["sample_s"] - lead * step
        first = int(math.floor((delay + wave.t0) / step))
        last = int(math.ceil((delay + wave.end) / step))
        kernel = wave(step * np.arange(first, last + 1) - delay)
        train[:] = 0.0
        train[::oversample] = weights
        tap = np.convolve(train, kernel)
        if first >= 0:
            tap = np.concatenate([np.zeros(first), tap])
        else:
            tap = tap[-first:]
        size = min(volts.size, tap.size)
        volts[:size] += tap[:size]
    else:
        for j in range(bits.size):
            instant = j * ui + p["sample_s"] + phases[j]
            low = max(0, int(math.ceil((instant + wave.t0) / step)) - lead)
            high = min(volts.size, int(math.floor((instant + wave.end) / step)) - lead + 1)
            if high > low:
                volts[low:high] += weights[j] * wave(time[low:high] - instant)

    volts += p["dac"]["path_mv"][codes["path"]] * 1e-3
    if noise:
        volts += _band_noise(volts.size, step, p["noise_v"][codes["peak"]], seed)

    # eye over the compared bits
    compared = bits[settle:settle + compare]
    keep = ((time >= settle * ui + p["sample_s"] - ui)
            & (time <= (settle + compare + 1) * ui + p["sample_s"]))
    try:
        start = eye_measure.latency(time[keep], volts[keep], compared, ui)
        found = eye_measure.measure(time[keep], volts[keep], compared, ui, start)
    except ValueError as error:
        raise ModelError(f"eye measurement failed: {error}") from None
    errors = int(np.count_nonzero(decisions[settle:settle + compare] != compared))
    return ModelEye(found.height, found.width, found.phase, start, errors, compare, time, volts)


def least_h1_peak(params):
    """The peaking code whose pulse has the least abs(h1) at the sampling instant."""
    p = load(params)
    ones = []
    for peak in range(PEAK_CODES):
        first, values = cursors(p, peak)
        ones.append(abs(values[1 - first]) if 1 - first < values.size else 0.0)
    return int(np.argmin(ones))


def best_tap_code(params, codes, bits, settle=48, compare=None, coarse=8):
    """The tap code with the highest model eye on the given bits, other codes held.

    Codes are tried every `coarse` codes, then one by one around the best of those, with
    the clock still and no noise. Returns (code, {code: eye height in V}).
    """
    heights = {}

    def height(code):
        if code not in heights:
            found = eye(params, dict(codes, tap=code), bits, jitter=False, settle=settle,
                        compare=compare)
            heights[code] = found.height
        return heights[code]

    best = max(range(0, 128, coarse), key=height)
    for code in range(max(0, best - coarse + 1), min(127, best + coarse - 1) + 1):
        height(code)
    best = max(heights, key=lambda code: (heights[code], -code))
    return best, dict(sorted(heights.items()))


def _band_noise(count, step, rms, seed):
    from scipy.signal import lfilter

    pole = math.exp(-2 * math.pi * NOISE_BAND_HZ * step)
    white = np.random.default_rng([int(seed), 2]).standard_normal(count)
    coloured = lfilter([1 - pole], [1, -pole], white)
    return rms * coloured / math.sqrt((1 - pole) / (1 + pole))


# Statistical eye

def _ndtr(values):
    # scipy is imported here, not at the top, because every logic-bench run imports this
    # module for the lane alone and scipy.special and scipy.signal cost seconds to load
    from scipy.special import ndtr

    return ndtr(values)


class Bathtub(NamedTuple):
    phase_ui: np.ndarray
    ber: np.ndarray
    ber_even: np.ndarray
    ber_odd: np.ndarray
    noise_v: float
    rj_ps: float
    dj_ps: float
    jitter: str


class Opening(NamedTuple):
    width_ui: float
    centre_ui: float
    ber: float
    noise_v: float
    rj_ps: float
    dj_ps: float
    jitter: str
    bathtub: Bathtub


def bathtub(params, codes, noise=True, rj_s=RJ_RMS_S, dj_s=DJ_PP_S, noise_v=None, offset_v=0.0):
    """BER against the sampling phase (UI from sample_s) of the even and odd slicers.

    At each phase the ISI of every other cursor is folded in as an independent +-1/2 symbol
    (pulse cursors at that phase, plus the tap at the trained codes driven by correct
    decisions and switching with the clock), with each slicer's offset from the DAC
    tables and Gaussian noise of noise_v rms at the peaking code. Clock jitter is then
    folded in as Gaussian random jitter (rj_s rms) and dual-Dirac deterministic jitter
    (dj_s peak to peak). ber is the worse of the two slicers at each phase. noise_v, where
    given, replaces the noise of the peaking code, and offset_v adds to both slicers'
    offsets (a residual left by the trim).
    """
    p = load(params)
    codes = check_codes(codes)
    rj_s, dj_s = float(rj_s), float(dj_s)
    if rj_s < 0 or dj_s < 0:
        raise ModelError("jitter must not be negative")
    ui = p["ui_s"]
    sigma = (p["noise_v"][codes["peak"]] if noise_v is None else float(noise_v)) if noise else 0.0
    if not math.isfinite(sigma) or sigma < 0:
        raise ModelError(f"noise must be a finite rms not below 0, got {sigma}")

    # voltage-domain BER at each phase, then the jitter
    phases = np.arange(-STAT_SPAN * STAT_PHASES, STAT_SPAN * STAT_PHASES + 1) / STAT_PHASES
    dac = p["dac"]
    path = dac["path_mv"][codes["path"]] * 1e-3
    offsets = (path - dac["trim_even_mv"][codes["trim_e"]] * 1e-3 + float(offset_v),
               path - dac["trim_odd_mv"][codes["trim_o"]] * 1e-3 + float(offset_v))
    main, others = _stat_cursors(p, codes, phases * ui)
    tubs = [_fold_jitter(_voltage_ber(main, others[half], offsets[half], sigma),
                         ui / STAT_PHASES, rj_s, dj_s) for half in (0, 1)]
    ber = np.maximum(tubs[0], tubs[1])
    return Bathtub(phases, ber, tubs[0], tubs[1], sigma, rj_s * 1e12, dj_s * 1e12, JITTER_MODEL)


def horizontal_opening(params, codes, ber=1e-12, noise=True, rj_s=RJ_RMS_S, dj_s=DJ_PP_S, noise_v=None, offset_v=0.0):
    """Width (UI) of the bathtub below ber around its best phase, with what it assumes."""
    ber = float(ber)
    if not 0 < ber < 0.5:
        raise ModelError(f"ber must lie between 0 and 0.5, got {ber}")
    tub = bathtub(params, codes, noise=noise, rj_s=rj_s, dj_s=dj_s, noise_v=noise_v, offset_v=offset_v)
    width, centre = _opening(tub.phase_ui, tub.ber, ber)
    return Opening(width, centre, ber, tub.noise_v, tub.rj_ps, tub.dj_ps, tub.jitter, tub)


def noise_factor(params, codes, width_ui, noise_v, ber=1e-12, largest=100.0, steps=40):
    """Largest factor on NOISE_V at which the opening at BER is still WIDTH_UI wide, by
    bisection on the factor (the opening narrows as the noise grows). The factor is below
    1 where the opening is already narrower, and LARGEST where it stays wider even there."""
    noise_v = float(noise_v)
    if noise_v <= 0:
        raise ModelError(f"the noise to scale must be positive, got {noise_v}")

    def width(factor):
        return horizontal_opening(params, codes, ber=ber, noise_v=factor * noise_v).width_ui

    low, high = 0.0, float(largest)
    if width(high) >= width_ui:
        return high
    if width(low) < width_ui:
        return 0.0
    for _ in range(steps):
        middle = (low + high) / 2
        if width(middle) >= width_ui:
            low = middle
        else:
            high = middle
    return low


def _opening(phase, ber, target):
    logs = np.log(np.clip(ber, 1e-300, None))
    level = math.log(target)
    best = int(np.argmin(logs))
    if logs[best] > level:
        return 0.0, float(phase[best])

    def edge(direction):
        index = best
        while 0 <= index + direction < logs.size and logs[index + direction] <= level:
            index += direction
        if not 0 <= index + direction < logs.size:
            return float(phase[index])
        outside = index + direction
        fraction = (level - logs[index]) / (logs[outside] - logs[index])
        return float(phase[index] + fraction * (phase[outside] - phase[index]))

    left, right = edge(-1), edge(1)
    return right - left, (left + right) / 2


def _stat_cursors(p, codes, shifts):
    """Main cursor (phases) and the other cursors (phases x cursors) for each slicer half."""
    ui = p["ui_s"]
    pulse = pulse_wave(p, codes["peak"])
    sample = p["sample_s"]
    first = math.floor((pulse.t0 - sample - shifts.max()) / ui)
    last = math.ceil((pulse.end - sample - shifts.min()) / ui)
    lags = np.arange(first, last + 1)
    values = pulse(sample + shifts[:, None] + lags[None, :] * ui)

    # the tap switches with the same clock, so its cursors do not move with the phase
    wave = tap_wave(p, codes["tau"])
    count = int(math.floor(wave.end / ui))
    tap_lags = np.arange(1, count + 1)
    even, odd = tap_scales(p, codes["tap"])
    tap = wave(tap_lags * ui)
    main = values[:, lags == 0][:, 0]
    others = []
    for half in (0, 1):
        scale = np.where((half + tap_lags) % 2 == 0, even, odd)
        size = max(last, count) - first + 1
        table = np.zeros((shifts.size, size))
        table[:, :lags.size] = values
        table[:, tap_lags - first] += (scale * tap)[None, :]
        table[:, -first] = 0.0
        others.append(table)
    return main, others


def _voltage_ber(main, others, offset, sigma):
    """BER at each phase from the main cursor, the ISI cursors, the offset and Gaussian noise."""
    halves = np.abs(others) / 2
    keep = halves.max(axis=0) > 0

    # With noise present, cursors below STAT_SMALL of the main cursor join the noise as a
    # Gaussian of their own variance, which keeps the exact folding to a few cursors.
    sigma = np.full((main.size, 1), float(sigma))
    if sigma[0, 0] > 0:
        small = keep & (halves.max(axis=0) <= STAT_SMALL * np.abs(main).max() / 2)
        sigma = np.sqrt(sigma ** 2 + np.sum(halves[:, small] ** 2, axis=1, keepdims=True))
        keep &= ~small
    halves = halves[:, keep]

    # ISI distribution on a voltage grid, one +-1/2 symbol a cursor, split linearly between
    # bins. The linear split can carry mass one bin past the reach for every cursor, so the
    # grid is that much wider, and the pad keeps every shifted read inside its own row.
    reach = halves.sum(axis=1).max()
    width = 2 * reach / (STAT_BINS - 1) if reach > 0 else 1.0
    span = (STAT_BINS - 1) // 2 + halves.shape[1] + 2
    pad = int(halves.max() / width) + 2 if halves.size else 2
    bins = 2 * (span + pad) + 1
    centre = bins // 2
    rows = main.size
    pdf = np.zeros((rows, bins))
    pdf[:, centre] = 1.0
    base = (np.arange(rows) * bins)[:, None] + np.arange(pad, bins - pad)[None, :]
    for column in range(halves.shape[1]):
        shift = halves[:, column] / width
        whole = np.floor(shift)
        fraction = (shift - whole)[:, None]
        whole = whole.astype(int)[:, None]
        flat = pdf.ravel()
        moved = np.zeros_like(pdf)
        inner = moved[:, pad:bins - pad]
        inner += flat[base - whole] * (1 - fraction) + flat[base - whole - 1] * fraction
        inner += flat[base + whole] * (1 - fraction) + flat[base + whole + 1] * fraction
        pdf = 0.5 * moved
    lost = np.max(np.abs(pdf.sum(axis=1) - 1))
    if lost > 1e-9:
        raise ModelError(f"the ISI distribution lost {lost:.3g} of its probability")
    volts = (np.arange(bins) - centre) * width
    level_one = main[:, None] / 2 + volts[None, :] + offset
    level_zero = -main[:, None] / 2 + volts[None, :] + offset
    if sigma[0, 0] > 0:
        wrong_one = _ndtr(-level_one / sigma)
        wrong_zero = _ndtr(level_zero / sigma)
    else:
        wrong_one = (level_one < 0) + 0.5 * (level_one == 0)
        wrong_zero = (level_zero > 0) + 0.5 * (level_zero == 0)
    return 0.5 * np.sum(pdf * (wrong_one + wrong_zero), axis=1)


def _fold_jitter(ber, step, rj_s, dj_s):
    """Average ber over the sampling-phase error, bins outside the grid counting as 0.5."""
    if rj_s == 0 and dj_s == 0:
        return ber
    reach = int(math.ceil((JITTER_CLIP * rj_s + dj_s / 2) / step)) + 1
    offsets = np.arange(-reach, reach + 1) * step
    kernel = np.zeros(offsets.size)
    for centre in (-dj_s / 2, dj_s / 2):
        if rj_s > 0:
            upper = _ndtr((offsets + step / 2 - centre) / rj_s)
            lower = _ndtr((offsets - step / 2 - centre) / rj_s)
            kernel += 0.5 * (upper - lower)
        else:
            kernel[int(np.argmin(np.abs(offsets - centre)))] += 0.5
    padded = np.concatenate([np.full(reach, 0.5), ber, np.full(reach, 0.5)])
    return np.convolve(padded, kernel[::-1], mode="valid")


# Example parameters

EXAMPLE_CORNERS = {
    # process, vdd, temp, rscale=cscale, h0 (V), h1 at peak 0 over h0, tap full scale over h0,
    # noise at peak 0 (V), path offset (mV), slicer offsets even, odd, error (mV), chain gain,
    # clock to q (s)
    "typical": ("tt", 0.70, 25, 1.00, 0.186, 0.06, 0.20, 2.5e-3, 40.0, (12.0, -9.0, 5.0), 2.45, 37e-12),
    "slow": ("ss", 0.665, 100, 1.15, 0.170, 0.11, 0.22, 3.0e-3, -55.0, (-7.0, 14.0, 9.0), 2.20, 47e-12),
    "fast": ("ff", 0.735, -10, 0.85, 0.195, 0.04, 0.22, 2.2e-3, 25.0, (6.0, 10.0, -12.0), 2.60, 30e-12),
}
EXAMPLE_UI_S = 62.5e-12
EXAMPLE_OVERSAMPLE = 32
EXAMPLE_SAMPLE_S = 140e-12
EXAMPLE_TAIL_S = 440e-12
EXAMPLE_WAVE_UI = 64


def _sign_magnitude(code, bits):
    magnitude = code & ((1 << (bits - 1)) - 1)
    return -magnitude if code >> (bits - 1) & 1 else magnitude


def example_params(corner="typical", tail_s=EXAMPLE_TAIL_S):
    """A plausible parameter dict built from a few numbers, for tests and early bench work.

    The pulse is a raised-cosine main cursor with a 3% pre-cursor, an h1 that falls by 5%
    of h0 a peaking code, and an exponential tail (tail_s, 4% of h0 at h2). The tap waves
    are a 2-UI current pulse 40 ps after the decision into an RC of (0.7 + 0.1*tau) times
    440 ps, scaled by the corner's R and C. The DAC tables are linear at the nominal steps:
    path 5.6 mV a code at the slicer input (1.6 mV at the gain-stage input), trim 4 mV and
    threshold 2.4 mV.
    """
    if corner not in EXAMPLE_CORNERS:
        raise ModelError(f"corner must be one of {', '.join(EXAMPLE_CORNERS)}, got {corner!r}")
    (process, vdd, temp, spread, h0, h1_first, tap_full, noise, path_offset, offsets, gain,
     clock_to_q) = EXAMPLE_CORNERS[corner]
    ui = EXAMPLE_UI_S
    step = ui / EXAMPLE_OVERSAMPLE
    time = step * np.arange(EXAMPLE_WAVE_UI * EXAMPLE_OVERSAMPLE)
    sample = EXAMPLE_SAMPLE_S

    def bump(centre):
        x = (time - centre) / ui
        return np.where(np.abs(x) < 1, np.cos(np.pi * x / 2) ** 2, 0.0)

    # pulse a peaking code
    rise = 25e-12
    onset = np.clip(time - (sample - ui), 0, None)
    tail_shape = np.exp(-(time - sample) / tail_s) * (1 - np.exp(-onset / rise))

    def tail_at(cursor):
        return math.exp(-cursor * ui / tail_s) * (1 - math.exp(-(cursor + 1) * ui / rise))

    waves = []
    for peak in range(PEAK_CODES):
        main = h0 * (1 - 0.02 * (peak - 1))
        tail = 0.04 * h0 * (1 - 0.05 * (peak - 1)) / tail_at(2)
        h1 = (h1_first - 0.05 * peak) * h0
        wave = ((main - tail * tail_at(0)) * bump(sample) + 0.03 * h0 * bump(sample - ui)
                + (h1 - tail * tail_at(1)) * bump(sample + ui) + tail * tail_shape)
        waves.append(wave.tolist())

    # tap waves at full code
    delay = 40e-12
    full = -tap_full * h0
    taus = [(0.7 + 0.1 * code) * EXAMPLE_TAIL_S * spread * spread for code in range(TAU_CODES)]
    tap_waves = []
    for tau in taus:
        def charge(start):
            x = np.clip(time - start, 0, None)
            return 1 - np.exp(-x / tau)
        tap_waves.append((full * (charge(delay) - charge(delay + 2 * ui))).tolist())
    bits_even = [full * (1 << bit) / 127 for bit in range(TAP_BITS)]
    bits_odd = [1.01 * value for value in bits_even]

    noise_v = [noise * (1 + 0.15 * peak) for peak in range(PEAK_CODES)]
    volts_per_ua = h0 / 100.0
    even, odd, error = offsets
    return load({
        "format": FORMAT,
        "generator": f"ebetail.model.example_params('{corner}')",
        "corner": corner, "process": process, "vdd": vdd, "temp": temp,
        "rscale": spread, "cscale": spread, "seed": 1,
        "ui_s": ui, "oversample": EXAMPLE_OVERSAMPLE, "oma_ua": 100.0,
        "pulse": {"t0_s": 0.0, "waves": waves},
        "sample_s": sample,
        "noise_v": noise_v,
        "noise_ua": [value / volts_per_ua for value in noise_v],
        "tap": {"t0_s": 0.0, "waves": tap_waves, "bits_even_v": bits_even,
                "bits_odd_v": bits_odd, "tau_s": taus},
        "dac": {"path_mv": [path_offset + 5.6 * _sign_magnitude(c, 7) for c in range(128)],
                "trim_even_mv": [even - 4.0 * _sign_magnitude(c, 6) for c in range(64)],
                "trim_odd_mv": [odd - 4.0 * _sign_magnitude(c, 6) for c in range(64)],
                "trim_error_mv": [error - 4.0 * _sign_magnitude(c, 6) for c in range(64)],
                "thr_mv": [2.4 * c for c in range(64)]},
        "dc_restore": {"tau_s": 0.35e-6, "start_mv": 25.0},
        "coupling": {"corner_hz": 250e3, "release_mv": 0.8},
        "chain_gain": gain,
        "clock_to_q_s": clock_to_q,
    })
