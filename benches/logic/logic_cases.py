"""Cases of the logic bench, the parameter changes they make and the checks on their results."""

from dataclasses import dataclass, field

from ebetail import prbs
from ebetail.pulse_changes import (  # noqa: F401
    sample_index, cursor, best_peak, nearest_tau, with_path_offset, with_trim_beyond,
    with_path_beyond, with_signal_scale, threshold_overdrive_scale, with_tail, with_ringing,
    with_noise, with_precursor, tap_cursor, tap_fit, least_squares_tap, best_fit_tau,
    with_tap_demand, apply_changes,
)

CORNERS = ("typical", "slow", "fast")
CLK2_PS = 500
LIMIT_US = 20.0
LIMIT_CYCLES = int(LIMIT_US * 1e6 / CLK2_PS)

# error-free window after ready, in 500 MHz words of 32 bits, and the shorter one over
# which the tail cases take the code held most often
CHECK_WORDS = 1000
SETTLE_WORDS = 500

# Cases that fail for a known reason not mended yet. Each stays in the bench and in
# signoff/pending until the reason is mended.
LISTED_MISSES = {
    "precursor_10pct_quiet_typical": "with a 10% pre-cursor and 2.0 mV rms of noise the tap ends at 26 against "
                                     "a least-squares 16.5 (+9.5 codes, tolerance 4), with ready, no errors and "
                                     "a model eye of 128.2 mV against 132.6 mV at the fit (design review 28)",
}

# Injected errors are spaced wider than the PRBS31 register, so each breaks the words'
# recurrence three times and the bench can tell that every flip reached the checker.
INJECTED_ERRORS = 12
INJECT_SPACING_CYCLES = 16

# the level of a 1 against the threshold DAC's full scale in the threshold range case,
# and the negative tail at h2 (share of h0) that parks the tap at code 0
THRESHOLD_OVERDRIVE = 1.5
NEGATIVE_TAIL_SHARE = -0.015

# light-removal case: words without light before the status bit is read, and with light
# again before it is cleared
DARK_WORDS = 1000
RELIT_WORDS = 2000

# a threshold overridden below THR_FLOOR after ready, in clk500 edges held and after release
LOW_THRESHOLD = 3
LOW_HOLD_EDGES = 200
LOW_AFTER_EDGES = 800

# PRBS generator and checker cases, in 500 MHz words. The checker needs up to a few words
# to drop lock on a constant stream, and the lane's pattern switch lands up to two pattern
# chunks (about 1,000 words) after the call.
CONSTANT_WORDS = 2000
CONSTANT_GRACE_WORDS = 16
GENERATOR_WORDS = 600
INSERT_TAIL_WORDS = 16
RELOCK_WORDS = 2000
SWITCH_WORDS = 1000

# Pre-cursor cases: h-1 as a share of h0, the plan's noise budget at the slicer input (mV
# rms), and how far the tap may end from its least-squares fit at the tau and peak it
# settles on. Without a pre-cursor the tap ended within 2.2 codes of that fit in runs by
# hand on these files (each corner, with and without the 10% tail, noise from the files'
# own down to 0.5 mV), so 4 codes leaves room for the loop's dither and still catches a
# tap a quarter off a small fit.
PRECURSOR_SHARE = 0.10
BUDGET_NOISE_MV = 2.0
PRECURSOR_TAP_TOLERANCE = 4

# tail level of the tap range case, as the least-squares tap code that it needs
TAP_DEMAND = 180

# trace of the codes for train, one row every 0.1 us, and the run on after ready (20 us)
TRACE_CYCLES = 200
TRAIN_SETTLE_CYCLES = 40000

CODE_NAMES = ("path", "trim_e", "trim_o", "trim_x", "thr", "tap", "tau", "peak")

# pin values after reset, and the FAIL causes that belong to each code's own loop
RESET_PINS = {"path": 0, "trim_e": 0, "trim_o": 0, "trim_x": 0, "thr": 0, "tap": 0, "tau": 3,
              "peak": 1, "mute": 1}
OWN_CAUSES = {"path": ("path_range",), "trim_e": ("trim_e_range",), "trim_o": ("trim_o_range",),
              "trim_x": ("trim_x_range",), "thr": ("thr_high", "thr_low"), "tap": ("tap_high",),
              "tau": (), "peak": ()}
CODE_WIDTHS = {"path": 7, "trim_e": 6, "trim_o": 6, "trim_x": 6, "thr": 6, "tap": 7, "tau": 3, "peak": 2}
SIGNED = ("path", "trim_e", "trim_o", "trim_x")

# host controls: register defaults, times in clk500 cycles
DC_WAIT_CYCLES = 2000
CAL_DWELL_CYCLES = 80
ADAPT_CYCLES = 3600
HOLD_PARK_CYCLES = 6000
HOLD_ADAPT_PARK_CYCLES = 1000
OVERRIDE_HOLD_CYCLES = 200
OVERRIDE_AFTER_CYCLES = 800
# The tap tracks in READY at 2^7 net samples, which brings it back from a few codes
# off at about a code every few microseconds, so it gets a longer look after release.
OVERRIDE_TAP_AFTER_CYCLES = 8000
# LOOP_GAIN after reset, and the largest shift, which the second quarter of ADAPT keeps
# rather than adding one to it
LOOP_GAIN_RESET = 0x7525
COARSE_SHIFT_MOST = 15
MUTE_OVERRIDE_CYCLES = 50
PEAK_OVERRIDE_CYCLES = 150
PEAK_RELEASED_CYCLES = 250

# the bench top's output buses, LSB first (logic_top.sv)
STATUS_FIELDS = (("path", 7), ("trim_e", 6), ("trim_o", 6), ("trim_x", 6), ("thr", 6), ("tap", 7),
                 ("tau", 3), ("peak", 2), ("mute", 1), ("fail", 1), ("ready", 1), ("clk500", 1))
DATA_FIELDS = (("word", 32), ("err_word", 16), ("host_rdata", 16), ("gen_word", 32))


class CaseFailure(Exception):
    """A check of the design failed; the bench reports it and goes on."""


@dataclass(frozen=True)
class Run:
    """One simulation: a parameter file, its changes, and the case lines it reports."""

    name: str
    kind: str
    corner: str = "typical"
    pattern: int = 7
    changes: dict = field(default_factory=dict)
    cases: tuple = ()


def bench_runs():
    runs = []

    # bring-up on each corner and pattern
    for corner in CORNERS:
        for pattern in (7, 31):
            cases = [f"bringup_{corner}_prbs{pattern}"]
            if pattern == 7:
                cases.append(f"peak_select_{corner}")
            if corner == "typical":
                cases.append(f"prbs{pattern}_error_count")
            runs.append(Run(f"bringup_{corner}_prbs{pattern}", "bringup", corner, pattern,
                            cases=tuple(cases)))

    # offsets, failures and the tap
    runs.append(Run("path_offset_150mv", "bringup", changes={"path_offset_mv": 150.0},
                    cases=("path_offset_150mv",)))
    runs.append(Run("trim_nearest_code", "nearest", changes={"table": "trim_nearest_code.json"},
                    cases=("trim_nearest_code",)))
    runs.append(Run("trim_out_of_range", "expected_fail",
                    changes={"trim_odd_beyond": True,
                             "expect": {"cause": "trim_o_range", "state": "trim_cal"}},
                    cases=("trim_out_of_range",)))
    runs.append(Run("timeout_dc_wait", "expected_fail",
                    changes={"registers": {"timeout": 1000},
                             "expect": {"cause": "timeout", "state": "dc_wait"}},
                    cases=("timeout_dc_wait",)))
    runs.append(Run("timeout_adapt", "expected_fail",
                    changes={"registers": {"adapt_time": 3000, "timeout": 2500},
                             "expect": {"cause": "timeout", "state": "adapt"}},
                    cases=("timeout_adapt",)))
    runs.append(Run("ringing_h3", "bringup", changes={"h3_ratio": -0.014}, cases=("ringing_h3",)))

    # host controls
    runs.append(Run("restart", "restart", cases=("restart",)))
    runs.append(Run("hold", "hold", cases=("hold",)))
    # A frozen tap below 4 also holds tau, so tau is frozen in a run of its own.
    for name, codes in (("freeze_calibration", ("path", "trim_e", "trim_o", "trim_x")),
                        ("freeze_thr", ("thr",)), ("freeze_tap_peak", ("peak", "tap")),
                        ("freeze_tau", ("tau",))):
        runs.append(Run(name, "freeze", changes={"freeze": list(codes)},
                        cases=tuple(f"freeze_{code}" for code in codes)))
    overridden = ("path", "trim_e", "trim_o", "trim_x", "thr", "tap")
    runs.append(Run("override", "override",
                    cases=tuple(f"override_{code}" for code in overridden) + ("mute_override",)))
    runs.append(Run("override_peak_tau", "override", cases=("override_peak", "override_tau")))
    runs.append(Run("reset_mid_adapt", "reset_adapt", cases=("reset_mid_adapt",)))
    runs.append(Run("loop_gain_coarse_15", "loop_gain",
                    changes={"loop_gain": LOOP_GAIN_RESET & ~0xF0 | COARSE_SHIFT_MOST << 4},
                    cases=("loop_gain_coarse_15",)))

    # every cause that STATUS names, where the earlier runs do not already give it
    runs.append(Run("path_out_of_range", "expected_fail",
                    changes={"path_beyond": True, "expect": {"cause": "path_range", "state": "path_cal"}},
                    cases=("path_out_of_range",)))
    for slicer, code in (("even", "trim_e"), ("error", "trim_x")):
        runs.append(Run(f"{code}_out_of_range", "expected_fail",
                        changes={"trim_beyond": slicer,
                                 "expect": {"cause": f"{code}_range", "state": "trim_cal"}},
                        cases=(f"{code}_out_of_range",)))
    runs.append(Run("thr_out_of_range", "expected_fail",
                    changes={"signal_over_threshold": THRESHOLD_OVERDRIVE,
                             "expect": {"cause": "thr_high", "state": "peak"}},
                    cases=("thr_out_of_range",)))

    # loss of signal: no light from the start, and light taken away after ready
    runs.append(Run("no_light", "expected_fail",
                    changes={"no_light": True, "expect": {"cause": "thr_low", "state": "peak"}},
                    cases=("loss_of_signal_start",)))
    runs.append(Run("light_removed", "light_removed", cases=("loss_of_signal_ready",)))
    runs.append(Run("thr_released_low", "thr_released_low", cases=("thr_released_low",)))

    # tails the tap does not cancel: none at all, and a negative one
    # With no tail the tap's balance is code 0 itself, so the sign-sign loop dithers
    # between 0 and 1; a negative tail puts the balance below 0, where it rests on 0.
    runs.append(Run("no_tail", "parked",
                    changes={"tail_s": 440e-12, "tail_h2_share": 0.0, "tap_most": 1},
                    cases=("no_tail",)))
    runs.append(Run("negative_tail", "parked",
                    changes={"tail_s": 440e-12, "tail_h2_share": NEGATIVE_TAIL_SHARE, "tap_most": 0},
                    cases=("negative_tail",)))

    # Tails against the tau trim, each within a code of the tau whose tap wave fits it best.
    # The file's tau_s comes from the tap's whole decay, but on the front end of 4b0ced5 the
    # wave decays faster over its first lags, where its weight lies. At typical a 400 ps tail
    # therefore fits code 3 best (0.050 mV rms left, 0.093 mV at code 2) although code 2's
    # 391 ps is the nearest tau_s.
    for tail_ps, corner, pattern in ((330, "typical", 7), (400, "typical", 7), (480, "typical", 7),
                                     (400, "fast", 7), (400, "typical", 31)):
        name = f"tail_{tail_ps}ps_{corner}" + ("_prbs31" if pattern == 31 else "")
        runs.append(Run(name, "tail", corner, pattern, changes={"tail_s": tail_ps * 1e-12},
                        cases=(name,)))

    # a tail that the tap must cancel at 10% of h0 at h2, within its range at every corner
    runs.append(Run("tail_h2_10pct_fast", "tail", "fast", changes={"tail_s": 440e-12, "tail_h2_share": 0.10},
                    cases=("tail_h2_10pct_fast",)))

    # Code 7 is the end that fast parts meet. At typical a tail beyond it needs more than
    # the tap's full code, which is the next case.
    runs.append(Run("tau_end_0", "tail", "typical", changes={"tail_end": 0}, cases=("tau_end_0",)))
    runs.append(Run("tau_end_7", "tail", "fast", changes={"tail_end": 7}, cases=("tau_end_7",)))
    runs.append(Run("tap_beyond_range", "expected_fail",
                    changes={"tap_demand": TAP_DEMAND,
                             "expect": {"cause": "tap_high", "state": "adapt"}},
                    cases=("tap_beyond_range",)))

    # A pre-cursor of 10% of h0 on the file's own pulse, with the 10% tail of the case above,
    # and on the own pulse at the plan's noise budget, where the two levels of a 1 that the
    # pre-cursor makes no longer overlap.
    runs.append(Run("precursor_10pct_typical", "precursor", "typical",
                    changes={"precursor_share": PRECURSOR_SHARE}, cases=("precursor_10pct_typical",)))
    runs.append(Run("precursor_10pct_tail_fast", "precursor", "fast",
                    changes={"precursor_share": PRECURSOR_SHARE, "tail_s": 440e-12, "tail_h2_share": 0.10},
                    cases=("precursor_10pct_tail_fast",)))
    runs.append(Run("precursor_10pct_quiet_typical", "precursor", "typical",
                    changes={"precursor_share": PRECURSOR_SHARE, "noise_mv": BUDGET_NOISE_MV},
                    cases=("precursor_10pct_quiet_typical",)))

    # PRBS generator and checker
    for name, level in (("constant_zeros", 0), ("constant_ones", 1)):
        runs.append(Run(name, "constant", changes={"constant": level}, cases=(name,)))
    for pattern in (7, 31):
        runs.append(Run(f"generator_prbs{pattern}", "generator", pattern=pattern,
                        cases=(f"generator_prbs{pattern}",)))
    runs.append(Run("prbs_switch", "switch", changes={"switch_to": 31}, cases=("prbs_switch",)))

    runs.append(Run("reset_xz", "reset", cases=("reset_xz",)))
    return runs


# checks

def bring_up_edges(dc_wait=DC_WAIT_CYCLES, cal_dwell=CAL_DWELL_CYCLES):
    """clk500 edges, counted from the one that takes a restart or the clearing of hold, at
    which the path pins first move, the trim pins first move and the mute pin falls."""
    # The control register and the sequencer's state take an edge each, and the start
    # pulse of a search one more. Every pin is a flop behind its loop register.
    path_start = 1 + dc_wait + 1
    path_done = path_start + 8 * cal_dwell
    trim_start = path_done + 2
    trim_done = trim_start + 7 * cal_dwell
    return {"path": path_start + cal_dwell + 1, "trims": trim_start + cal_dwell + 1,
            "mute": trim_done + 2}


def first_step(name):
    """Size of the signed code that the first bit step of a search leaves, half the range."""
    return 1 << (CODE_WIDTHS[name] - 2)


def code_value(name, raw):
    """A pin's value as a number: signed for path and the trims."""
    return signed_code(raw, CODE_WIDTHS[name]) if name in SIGNED else raw


def pin_value(name, value):
    """The pin (and register) form of a code value."""
    return raw_code(value, CODE_WIDTHS[name]) if name in SIGNED else value


def override_target(name, current):
    """A code value for an override, away from current by more than one code and inside
    the range: 4 codes for path, 3 for the trims and tau, 6 for thr and tap, 2 for peak."""
    distance = {"path": 4, "trim_e": 3, "trim_o": 3, "trim_x": 3, "thr": 6, "tap": 6, "tau": 3,
                "peak": 2}[name]
    width = CODE_WIDTHS[name]
    if name in SIGNED:
        bottom, top = -((1 << (width - 1)) - 1), (1 << (width - 1)) - 1
    else:
        bottom, top = 0, (1 << width) - 1
    if not bottom <= current <= top:
        raise ValueError(f"{name} value {current} lies outside its range")
    lower = current - distance
    return lower if lower >= bottom else current + distance


def code_walk(values, start):
    """Check a code's values, one a clk500 edge, against a loop that starts from start and
    moves one code at a time. Returns (problem or None, index of the first change or None)."""
    if not values:
        raise ValueError("no values of the code")
    last = start
    first = None
    for index, value in enumerate(values):
        if value == last:
            continue
        if abs(value - last) != 1:
            return f"jumped from {last} to {value} at edge {index + 1}", first
        if first is None:
            first = index
        last = value
    return None, first


def signed_code(raw, width):
    """Sign-magnitude pin code (top bit set = negative) as an int."""
    magnitude = raw & ((1 << (width - 1)) - 1)
    return -magnitude if raw >> (width - 1) & 1 else magnitude


def raw_code(value, width):
    """Sign-magnitude pin code of a signed value."""
    return (1 << (width - 1)) | -value if value < 0 else value


def last_two_codes(width, margin):
    """(c, c + 1, nearer) in signed codes for a search on MARGIN(signed code), the input less
    the threshold (mV), above zero where the slicers give more ones and rising with the code.
    c is the highest code whose margin is not above zero, where a search that keeps c ends.
    c + 1 is nearer only if its margin is smaller in size; at the top it is None."""
    top = (1 << (width - 1)) - 1
    zeros = [code for code in range(-top, top + 1) if not margin(code) > 0]
    low = max(zeros) if zeros else -top
    if low == top:
        return low, None, low
    high = low + 1
    return low, high, high if abs(margin(high)) < abs(margin(low)) else low


def settled_code(samples):
    """The code held most often over samples, the lower on a tie."""
    if not samples:
        raise ValueError("no samples of the code")
    counts = {}
    for value in samples:
        counts[value] = counts.get(value, 0) + 1
    return min(counts, key=lambda value: (-counts[value], value))


def field_offset(fields, name):
    offset = 0
    for field_name, width in fields:
        if field_name == name:
            return offset
        offset += width
    raise KeyError(name)


def split_bus(text, fields):
    """A bus's binary string (MSB first) as one string a field."""
    width = sum(width for _, width in fields)
    if len(text) != width:
        raise ValueError(f"bus reads {len(text)} bits, its fields hold {width}")
    values = {}
    end = len(text)
    for name, field_width in fields:
        values[name] = text[end - field_width:end]
        end -= field_width
    return values


def unknown_bits(values):
    """Names and bit indices of x or z bits; values maps a port to its binary string, MSB first."""
    found = []
    for name, text in values.items():
        if not text:
            raise ValueError(f"no value read for {name}")
        width = len(text)
        for position, char in enumerate(text):
            if char in "xXzZuUwW-":
                found.append((name, width - 1 - position))
            elif char not in "01":
                raise ValueError(f"unexpected character {char!r} in {name} = {text}")
    return found


def recurrence_errors(bits, order):
    """Bits of a received PRBS that break its recurrence a[n] = a[n - tap] ^ a[n - order].

    A single flipped bit breaks it three times (at n, n + tap and n + order).
    """
    taps = {7: 6, 31: 28}
    if order not in taps:
        raise ValueError(f"order must be 7 or 31, got {order}")
    if len(bits) <= order:
        raise ValueError(f"{len(bits)} bits are too few for PRBS{order}")
    tap = taps[order]
    return sum(bits[n] ^ bits[n - tap] ^ bits[n - order] for n in range(order, len(bits)))


def word_bits(words):
    """Bits of 32-bit words, bit 0 first in time."""
    return [word >> i & 1 for word in words for i in range(32)]


def generator_flips(words, order):
    """Where sampled gen_word values differ from PRBS7 or PRBS31 from the all-ones state.

    The generator's output is 0 while it is disabled, and the first word of either pattern
    holds a 1, so the sequence is taken to start at the first nonzero word. Returns that
    word's index and the differing bits as (word, bit), counting words from the start.
    """
    start = next((index for index, word in enumerate(words) if word), None)
    if start is None:
        raise ValueError("the generator sent only zeros")
    sent = word_bits(words[start:])
    expected = prbs.sequence(order, len(sent))
    flips = [divmod(n, 32) for n in range(len(sent)) if sent[n] != expected[n]]
    return start, flips
