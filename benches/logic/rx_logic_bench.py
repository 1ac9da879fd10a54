"""cocotb runs of the logic bench; benches/logic.py starts one simulation per run."""

import gc
import json
import os
from pathlib import Path

import cocotb

import logic_cases
import logic_harness
import offset_search
from logic_cases import CHECK_WORDS, LIMIT_CYCLES, SETTLE_WORDS, CaseFailure
from logic_harness import LaneBench
from ebetail import model, prbs

TABLES = Path(__file__).resolve().parents[2] / "tests" / "cases"

# model eye of the pre-cursor case, in PRBS7 bits
EYE_SETTLE_BITS = 48
EYE_COMPARE_BITS = 254


class Results:
    def __init__(self, run):
        self.run = run
        self.cases = {}
        self.figures = {}

    def case(self, name, passed, reason=""):
        if name not in self.run["cases"]:
            raise KeyError(f"run {self.run['name']} does not report case {name}")
        self.cases[name] = {"passed": bool(passed), "reason": reason}

    def fail_all(self, reason):
        for name in self.run["cases"]:
            if name not in self.cases:
                self.case(name, False, reason)

    def write(self, path):
        record = {"run": self.run["name"], "cases": self.cases, "figures": self.figures}
        with open(path, "w") as stream:
            json.dump(record, stream, indent=1)


def load_params(source):
    return model.load(source)


async def bring_up(bench, pattern):
    """Reset, select the checker's pattern and start; step to ready, FAIL or the 20 us limit."""
    await bench.start()
    await bench.configure(pattern)
    await bench.run_until(lambda: bench.ready or bench.fail, LIMIT_CYCLES)
    return bench.ready and not bench.fail


async def error_free_window(bench, pattern, count=CHECK_WORDS):
    """Run count words after lock; the checker's count and the words' recurrence must stay at 0."""
    if not await bench.wait_lock():
        bench.words = []
        await bench.steps(4 * 64)
        bits = logic_cases.word_bits(bench.words)
        raise CaseFailure(f"PRBS{pattern} checker never locked after ready "
                          f"({logic_cases.recurrence_errors(bits, pattern)} recurrence breaks in 64 words)")
    await bench.clear_errors()
    bench.words = []
    bench.code_log = []
    await bench.steps(4 * count)
    words, bench.words = bench.words, None
    errors = await bench.error_count()
    locked = await bench.locked()
    broken = logic_cases.recurrence_errors(logic_cases.word_bits(words), pattern)
    return errors, locked, broken, len(words)


def settled(bench, name):
    """The code held most often over the bench's code log."""
    index = logic_harness.PIN_NAMES.index(name)
    return logic_cases.settled_code([codes[index] for codes in bench.code_log])


async def run_bringup(bench, run, params, results):
    pattern = run["pattern"]
    name = run["cases"][0]
    if not await bring_up(bench, pattern):
        reason = await bench.stop_reason()
        results.fail_all(reason)
        return
    ready_us = bench.ready_cycle * logic_cases.CLK2_PS * 1e-6
    results.figures["ready_us"] = ready_us

    errors, locked, broken, words = await error_free_window(bench, pattern)
    results.figures["codes"] = dict(zip(logic_harness.PIN_NAMES, bench.code_log[-1]))
    problems = []
    if errors:
        problems.append(f"checker counted {errors} errors")
    if not locked:
        problems.append("checker lost lock")
    if broken:
        problems.append(f"{broken} words' bits break the PRBS{pattern} recurrence")
    passed = f"ready at {ready_us:.2f} us, 0 errors in {words} words ({32 * words} bits)"
    results.case(name, not problems, "; ".join(problems or [passed]) + f", codes {bench.code_text()}")

    # peaking select
    peak_case = f"peak_select_{run['corner']}"
    if peak_case in run["cases"]:
        best, ratios = logic_cases.best_peak(params)
        peak = settled(bench, "peak")
        text = f"peak {peak}, least abs(h1) at {best} (h1/h0 " + \
            ", ".join(f"{ratio:+.3f}" for ratio in ratios) + ")"
        results.case(peak_case, peak == best, text)

    # injected errors
    count_case = f"prbs{pattern}_error_count"
    if count_case in run["cases"]:
        flipped, seen, (broken, breaks) = await bench.inject_errors(pattern)
        results.case(count_case, seen == flipped and broken == breaks,
                     f"{flipped} bits flipped, checker counted {seen}, expected one each "
                     f"({broken} recurrence breaks in the words, {breaks} expected)")


async def run_tail(bench, run, params, results):
    """Bring-up on a pulse with a replaced tail; tau must settle within a code of the tau
    whose tap wave fits the tail best, or exactly on an end code."""
    name = run["cases"][0]
    changes = run["changes"]
    exact = "tail_end" in changes
    if not await bring_up(bench, run["pattern"]):
        results.fail_all(await bench.stop_reason())
        return
    errors, locked, broken, words = await error_free_window(bench, run["pattern"], logic_cases.SETTLE_WORDS)
    tau = settled(bench, "tau")
    tap = settled(bench, "tap")
    peak = settled(bench, "peak")
    expected = changes["tail_end"] if exact else logic_cases.best_fit_tau(params, peak)
    fitted = logic_cases.least_squares_tap(params, peak, expected)
    table = ", ".join(f"{value * 1e12:.0f}" for value in params["tap"]["tau_s"])
    if exact:
        target = f"expected {expected}"
    else:
        target = (f"best fit {expected}, nearest tau_s "
                  f"{logic_cases.nearest_tau(params, changes['tail_s'])}")
    text = (f"tau {tau}, {target} (tau_s {table} ps); tap {tap}, least squares {fitted:.0f} "
            f"at tau {expected}; {errors} checker errors in {words} words")
    results.case(name, tau == expected if exact else abs(tau - expected) <= 1, text)


async def run_precursor(bench, run, params, results):
    """Bring-up on a pulse with a pre-cursor: ready, no errors, the tap near its
    least-squares fit at the settled tau and peak, and an open model eye at the codes."""
    name = run["cases"][0]
    if not await bring_up(bench, run["pattern"]):
        results.fail_all(await bench.stop_reason())
        return
    ready_us = bench.time_us
    errors, locked, broken, words = await error_free_window(bench, run["pattern"])
    codes = {key: settled(bench, key) for key in logic_cases.CODE_NAMES}
    fitted = logic_cases.least_squares_tap(params, codes["peak"], codes["tau"])
    bits = prbs.sequence(7, EYE_SETTLE_BITS + EYE_COMPARE_BITS + 8)
    eye = model.eye(params, codes, bits, jitter=False, settle=EYE_SETTLE_BITS, compare=EYE_COMPARE_BITS)
    at_fit = model.eye(params, dict(codes, tap=min(127, max(0, round(fitted)))), bits, jitter=False,
                       settle=EYE_SETTLE_BITS, compare=EYE_COMPARE_BITS)
    h0 = logic_cases.cursor(params, codes["peak"], 0)
    off = codes["tap"] - fitted
    text = (f"ready at {ready_us:.2f} us, tap {codes['tap']} against a least-squares {fitted:.1f} "
            f"({off:+.1f}, tolerance {logic_cases.PRECURSOR_TAP_TOLERANCE}) at tau {codes['tau']} peak "
            f"{codes['peak']}, thr {codes['thr']}; model eye {1e3 * eye.height:.1f} mV "
            f"({1e3 * at_fit.height:.1f} mV at the fitted tap, h0 {1e3 * h0:.1f} mV); "
            f"{errors} checker errors in {words} words")
    passed = (abs(off) <= logic_cases.PRECURSOR_TAP_TOLERANCE and eye.height > 0
              and not errors and locked and not broken)
    results.case(name, passed, text)


async def run_parked(bench, run, params, results):
    """Bring-up on a pulse whose tail needs no tap or less than none: ready, the tap held at
    or below the run's tap_most and tau at its reset code, because tau holds while the tap
    is near 0."""
    name = run["cases"][0]
    if not await bring_up(bench, run["pattern"]):
        results.fail_all(await bench.stop_reason())
        return
    ready_us = bench.time_us
    errors, locked, broken, words = await error_free_window(bench, run["pattern"], logic_cases.SETTLE_WORDS)
    tap = settled(bench, "tap")
    taus = {codes[logic_harness.PIN_NAMES.index("tau")] for codes in bench.code_log}
    most = run["changes"]["tap_most"]
    text = (f"ready at {ready_us:.2f} us, tap held at {tap} (at most {most}), tau {sorted(taus)} after "
            f"ready (reset code {logic_harness.TAU_RESET}); {errors} checker errors in {words} words")
    results.case(name, tap <= most and taus == {logic_harness.TAU_RESET} and not errors and not broken, text)


async def run_light_removed(bench, run, params, results):
    """Ready, then the light goes: the sticky loss-of-signal bit must rise in READY, stay set
    once the light is back, and clear on CONTROL[5]."""
    name = run["cases"][0]
    if not await bring_up(bench, run["pattern"]):
        results.fail_all(await bench.stop_reason())
        return
    before = await bench.status()
    bench.lane.set_light(False)
    await bench.steps(4 * logic_cases.DARK_WORDS)
    dark = await bench.status()
    dark_thr = bench.codes[logic_harness.PIN_NAMES.index("thr")]
    bench.lane.set_light(True)
    await bench.steps(4 * logic_cases.RELIT_WORDS)
    relit = await bench.status()
    relit_thr = bench.codes[logic_harness.PIN_NAMES.index("thr")]
    await bench.clear_signal_lost()
    cleared = await bench.status()
    ready = logic_harness.STATE["ready"]
    text = (f"signal lost {before['signal_lost']} at ready, {dark['signal_lost']} after "
            f"{logic_cases.DARK_WORDS} words dark (thr {dark_thr}), {relit['signal_lost']} after "
            f"{logic_cases.RELIT_WORDS} words lit again (thr {relit_thr}), {cleared['signal_lost']} after "
            f"the clear; states {before['state']}, {dark['state']}, {relit['state']}, {cleared['state']}")
    passed = (before["signal_lost"] == 0 and dark["signal_lost"] == 1 and relit["signal_lost"] == 1
              and cleared["signal_lost"] == 0
              and all(status["state"] == ready for status in (before, dark, relit, cleared)))
    results.case(name, passed, text)


async def run_thr_released_low(bench, run, params, results):
    """Ready with light, then the threshold overridden below THR_FLOOR and released: the loop
    climbs back through the floor, and the signal-lost bit must stay clear throughout."""
    name = run["cases"][0]
    if not await bring_up(bench, run["pattern"]):
        results.fail_all(await bench.stop_reason())
        return
    await bench.write("thr", logic_cases.LOW_THRESHOLD)
    await bench.write("override", 1 << logic_harness.FREEZE_BIT["thr"])
    await bench.clk500_edges(logic_cases.LOW_HOLD_EDGES)
    held = await bench.status()
    held_thr = bench.codes[logic_harness.PIN_NAMES.index("thr")]
    await bench.write("override", 0)
    await bench.clk500_edges(logic_cases.LOW_AFTER_EDGES)
    after = await bench.status()
    after_thr = bench.codes[logic_harness.PIN_NAMES.index("thr")]
    ready = logic_harness.STATE["ready"]
    text = (f"thr held at {held_thr} for {logic_cases.LOW_HOLD_EDGES} edges, signal lost {held['signal_lost']}; "
            f"released: thr {after_thr} after {logic_cases.LOW_AFTER_EDGES} edges, signal lost "
            f"{after['signal_lost']}; states {held['state']}, {after['state']}")
    passed = (held_thr == logic_cases.LOW_THRESHOLD and held["signal_lost"] == 0 and after["signal_lost"] == 0
              and after_thr > logic_cases.LOW_THRESHOLD and held["state"] == ready and after["state"] == ready)
    results.case(name, passed, text)


async def run_expected_fail(bench, run, params, results):
    """Bring-up that must stop in FAIL with the run's cause, in the run's state."""
    name = run["cases"][0]
    expect = run["changes"]["expect"]
    await bench.start()
    for register, value in run["changes"].get("registers", {}).items():
        await bench.write(register, value)
    await bench.configure(run["pattern"])
    await bench.run_until(lambda: bench.ready or bench.fail, LIMIT_CYCLES)
    status = await bench.status()
    cause = logic_harness.CAUSE_NAMES.get(status["cause"], str(status["cause"]))
    state = logic_harness.STATE_NAMES.get(status["fail_state"], str(status["fail_state"]))
    text = (f"ready {int(bench.ready)}, fail {int(bench.fail)} at {bench.time_us:.2f} us, cause {cause} "
            f"in state {state}, expected {expect['cause']} in {expect['state']}, codes {bench.code_text()}")
    passed = (bench.fail and not bench.ready and cause == expect["cause"] and state == expect["state"])
    results.case(name, passed, text)


async def run_constant(bench, run, params, results):
    """Constant words replace the lane's after ready and lock; the checker must drop lock,
    never lock again over CONSTANT_WORDS words and count nothing more."""
    name = run["cases"][0]
    level = run["changes"]["constant"]
    if not await bring_up(bench, run["pattern"]):
        results.fail_all(await bench.stop_reason())
        return
    if not await bench.wait_lock():
        raise CaseFailure(f"PRBS{run['pattern']} checker never locked after ready, "
                          f"before the constant stream")

    bench.constant = 0xFFF if level else 0
    await bench.steps(4 * logic_cases.CONSTANT_GRACE_WORDS)
    before = await bench.error_count()
    # A read takes three words, and lock, once set, lasts at least four, so no lock is missed.
    bench.words = []
    reads = locks = 0
    end = bench.cycle + 4 * logic_cases.CONSTANT_WORDS
    while bench.cycle < end:
        reads += 1
        locks += await bench.locked()
    after = await bench.error_count()
    words, bench.words = bench.words, None

    constant_word = 0xFFFF_FFFF if level else 0
    other = sum(word != constant_word for word in words)
    text = (f"{len(words)} words of all {'ones' if level else 'zeros'} ({other} other), "
            f"lock read {locks} of {reads} times, counter {before} then {after}")
    passed = len(words) >= logic_cases.CONSTANT_WORDS and not other and not locks and after == before
    results.case(name, passed, text)


async def run_generator(bench, run, params, results):
    """The generator enabled from the host port, then one inserted error; gen_word must follow
    the pattern from all ones, with bit 0 of one word flipped after the insert."""
    name = run["cases"][0]
    order = run["pattern"]
    setting = logic_harness.GENERATOR_ENABLE | (logic_harness.GENERATOR_PATTERN31 if order == 31 else 0)
    await bench.start()
    bench.generated = []
    await bench.write("generator", setting)
    await bench.steps(4 * (logic_cases.GENERATOR_WORDS + 8))
    await bench.write("generator", setting | logic_harness.GENERATOR_INSERT)
    await bench.steps(4 * logic_cases.INSERT_TAIL_WORDS)
    readback = await bench.read("generator")
    generated, bench.generated = bench.generated, None

    try:
        start, flips = logic_cases.generator_flips(generated, order)
    except ValueError as error:
        results.case(name, False, str(error))
        return
    sent = generated[start:]
    clean = logic_cases.recurrence_errors(logic_cases.word_bits(sent[:logic_cases.GENERATOR_WORDS]), order)
    breaks = logic_cases.recurrence_errors(logic_cases.word_bits(sent), order)
    inserted = (len(flips) == 1 and flips[0][1] == 0 and flips[0][0] >= logic_cases.GENERATOR_WORDS)
    text = (f"{len(sent)} words of PRBS{order}: {len(flips)} of {32 * len(sent)} bits differ from the sequence "
            f"(word, bit {flips[:4]}), recurrence breaks {clean} in the first "
            f"{logic_cases.GENERATOR_WORDS} words and {breaks} in all (3 expected), "
            f"GENERATOR reads 0x{readback:X}")
    passed = (inserted and clean == 0 and breaks == 3 and readback == setting
              and len(sent) >= logic_cases.GENERATOR_WORDS + logic_cases.INSERT_TAIL_WORDS)
    results.case(name, passed, text)


async def run_switch(bench, run, params, results):
    """Ready and locked on PRBS7, then the lane and the checker's pattern go to PRBS31 while
    running; the checker must drop lock, relock and count no error over SWITCH_WORDS words."""
    name = run["cases"][0]
    target = run["changes"]["switch_to"]
    if not await bring_up(bench, run["pattern"]):
        results.fail_all(await bench.stop_reason())
        return
    if not await bench.wait_lock():
        raise CaseFailure(f"PRBS{run['pattern']} checker never locked after ready, before the switch")

    switch = bench.cycle
    bench.lane.set_pattern(target)
    await bench.configure(target)
    dropped = not await bench.locked()
    relock = None
    while relock is None and bench.cycle < switch + 4 * logic_cases.RELOCK_WORDS:
        if await bench.locked():
            relock = bench.cycle
    if relock is None:
        results.case(name, False, f"lock {'dropped' if dropped else 'held'} on the pattern change, "
                                  f"no lock on PRBS{target} within {logic_cases.RELOCK_WORDS} words")
        return

    errors, locked, broken, words = await error_free_window(bench, target, logic_cases.SWITCH_WORDS)
    text = (f"lock {'dropped' if dropped else 'held'} on the pattern change, relocked "
            f"{(relock - switch) // 4} words after the switch, {errors} errors in {words} words, "
            f"{broken} PRBS{target} recurrence breaks, {'still' if locked else 'not'} locked")
    results.case(name, dropped and locked and not errors and not broken, text)


def muted_lane(name, seed):
    """The table model of the muted lane in tests/cases/NAME, with the default noise."""
    tables = json.loads((TABLES / name).read_text())
    return offset_search.MutedLane(tables["path_mv"], tables["trim_mv"], seed=seed)


async def run_nearest(bench, run, params, results):
    """Calibration on a table model; the path and each trim must end on the nearer of their
    last two codes, and the table must hold a slicer whose c is nearer and one whose c + 1 is."""
    name = run["cases"][0]
    outcome = await offset_search.search(bench)
    if not outcome["ended"] or outcome["fail"]:
        results.case(name, False, f"calibration did not end cleanly: state {outcome['state']}, "
                                  f"cause {outcome['cause']}, codes {bench.code_text()}")
        return
    lane = bench.lane
    codes = outcome["codes"]
    parts, wrong, sides = [], [], set()

    def check(code_name, width, margin):
        chosen = logic_cases.signed_code(codes[code_name], width)
        low, high, nearer = logic_cases.last_two_codes(width, margin)
        side = "c" if nearer == low else "c+1"
        if high is None:
            parts.append(f"{code_name} {chosen:+d} (c {low:+d} at the top)")
        else:
            parts.append(f"{code_name} {chosen:+d} (c {low:+d} {abs(margin(low)):.2f} mV, "
                         f"c+1 {high:+d} {abs(margin(high)):.2f} mV)")
        if chosen != nearer:
            wrong.append(code_name)
        return side

    # The pooled density crosses one half where the path meets the middle threshold, as
    # long as the other two slicers sit several noise rms away, as in the table.
    middle = sorted(lane.trim_mv[key][0] for key in offset_search.SLICERS)[1]
    check("path", 7, lambda code: lane.path_mv[logic_cases.raw_code(code, 7)] - middle)
    level = lane.path_mv[codes["path"]]
    for key in offset_search.SLICERS:
        table = lane.trim_mv[key]
        sides.add(check(f"trim_{key}", 6, lambda code, table=table: level - table[logic_cases.raw_code(code, 6)]))

    text = "; ".join(parts)
    if wrong:
        text += f"; not the nearer code: {', '.join(wrong)}"
    if sides != {"c", "c+1"}:
        text += "; the table no longer holds a slicer on each side"
    results.case(name, not wrong and sides == {"c", "c+1"}, text)


async def run_reset(bench, run, params, results):
    name = run["cases"][0]
    bench.scanning = True
    cocotb.start_soon(bench.scan_clk500())

    # reset, bring-up, a register sweep, then reset again in mid-run
    await bring_up(bench, run["pattern"])
    for address in range(32):
        await bench.read(address)
    await bench.pulse_reset()
    await bench.steps(2000)
    outputs = len(logic_cases.STATUS_FIELDS) + len(logic_cases.DATA_FIELDS)
    text = f"{bench.scans} scans of {outputs} outputs"
    if bench.unknowns:
        text += ", unknown: " + "; ".join(bench.unknowns)
    results.case(name, not bench.unknowns, text)


async def start_tau(bench, code):
    """Load tau with code through its override and release it in DC_WAIT.

    The release must come after IDLE, whose clear would put tau back to its reset code."""
    bit = 1 << logic_harness.FREEZE_BIT["tau"]
    await bench.write("tau", code)
    await bench.write("override", bit)
    if not await bench.wait_state("dc_wait", LIMIT_CYCLES):
        raise CaseFailure(f"no DC_WAIT to release tau in, {await bench.stop_reason()}")
    await bench.write("override", 0)
    if bench.pins()["tau"] != code:
        raise CaseFailure(f"tau reads {bench.pins()['tau']} after its release, not {code}")


async def run_train(bench, run, params, results):
    changes = run.get("changes", {})
    trace = []
    bench.change_log = []
    await bench.start()
    await bench.configure(run["pattern"])
    if "tau_start" in changes:
        await start_tau(bench, changes["tau_start"])
    after_ready = changes.get("after_ready_cycles", logic_cases.TRAIN_SETTLE_CYCLES)
    end = LIMIT_CYCLES
    at_ready = None
    while bench.cycle < end and not bench.fail:
        await bench.step()
        if bench.cycle % logic_cases.TRACE_CYCLES == 0:
            trace.append([round(bench.time_us, 4), *bench.codes])
        if bench.ready and at_ready is None:
            at_ready = bench.codes
            end = bench.ready_cycle + after_ready

    # the status read below steps on, so the log ends here
    end_cycle = bench.cycle
    changes, bench.change_log = bench.change_log, None
    settled_codes = bench.codes
    status = await bench.status()
    ready = at_ready is not None and not bench.fail
    results.figures["train"] = {
        "ready": ready,
        "fail": bench.fail,
        "cause": status["cause"],
        "cycle_ps": logic_cases.CLK2_PS,
        "ready_cycle": bench.ready_cycle,
        "ready_us": None if bench.ready_cycle is None else bench.ready_cycle * logic_cases.CLK2_PS * 1e-6,
        "end_cycle": end_cycle,
        "codes": dict(zip(logic_cases.CODE_NAMES, at_ready or settled_codes)),
        "settled_codes": dict(zip(logic_cases.CODE_NAMES, settled_codes)),
        "columns": ["cycle", *logic_cases.CODE_NAMES],
        "changes": changes,
        "trace": trace,
    }


# host controls

RESET_PINS = logic_cases.RESET_PINS
TRIMS = ("trim_e", "trim_o", "trim_x")


def us(cycles):
    return cycles * logic_cases.CLK2_PS * 1e-6


def reset_pin_problems(pins, names=logic_harness.PIN_NAMES):
    """Names whose pin is not at its reset value, with the value."""
    return [f"{name} {pins[name]}" for name in names if pins[name] != RESET_PINS[name]]


def first_edge(seen, test):
    """1-based index of the first edge in seen where test holds, or None."""
    return next((index + 1 for index, pins in enumerate(seen) if test(pins)), None)


async def clear_to_reset(bench, write_edge, problems, what):
    """After a restart, hold or reset write at write_edge: mute by the second edge and every
    code at its reset value by the third. Returns the measured edges as text."""
    seen = await bench.clk500_edges(3)
    mute_edge = first_edge(seen, lambda pins: pins["mute"] == 1)
    codes_edge = first_edge(seen, lambda pins: not reset_pin_problems(pins, logic_cases.CODE_NAMES))
    ready_edge = first_edge(seen, lambda pins: pins["ready"] == 0)
    if mute_edge is None or mute_edge > 2:
        problems.append(f"mute not asserted by the second edge after {what}")
    if codes_edge is None or codes_edge > 3 or reset_pin_problems(seen[-1]):
        problems.append(f"codes not at reset by the third edge after {what} "
                        f"({', '.join(reset_pin_problems(seen[-1]))})")
    if ready_edge is None or ready_edge > 2:
        problems.append(f"ready still high on the second edge after {what}")
    return f"mute on edge {mute_edge}, codes at reset on edge {codes_edge}"


async def watch_calibration(bench, write_edge, problems):
    """Step from a restart or the clearing of hold until mute falls. The path pins must
    first move on the expected edge to half their range, the trims together on theirs, and
    mute must hold until its edge. Returns the measured edges as text."""
    expected = logic_cases.bring_up_edges()
    found = {}
    limit = write_edge + expected["mute"] + 200
    while bench.clk500_count < limit and "mute" not in found:
        await bench.clk500_rise()
        edge = bench.clk500_count - write_edge
        if edge < 3:
            continue
        pins = bench.pins()
        if "path" not in found and pins["path"] != 0:
            found["path"] = (edge, [logic_cases.code_value("path", pins["path"])])
        if "trims" not in found and any(pins[name] for name in TRIMS):
            found["trims"] = (edge, [logic_cases.code_value(name, pins[name]) for name in TRIMS])
        if pins["mute"] == 0:
            found["mute"] = (edge, [])
    parts = []
    for key, size in (("path", logic_cases.first_step("path")), ("trims", logic_cases.first_step("trim_e")),
                      ("mute", None)):
        if key not in found:
            problems.append(f"{key} did not move within {limit - write_edge} edges")
            parts.append(f"{key} never")
            continue
        edge, values = found[key]
        parts.append(f"{key} on edge {edge}" + "".join(f" {value:+d}" for value in values))
        if edge != expected[key]:
            problems.append(f"{key} moved on edge {edge}, not {expected[key]}")
        if size is not None and any(abs(value) != size for value in values):
            problems.append(f"{key} first moved to {values}, not to +-{size}")
    return ", ".join(parts) + " (expected " + ", ".join(f"{value}" for value in expected.values()) + ")"


async def ready_after(bench, start_cycle, problems, what):
    """Step to ready, FAIL or 20 us after start_cycle; the time to ready in us, or None."""
    bench.ready_cycle = None
    await bench.run_until(lambda: bench.ready or bench.fail, start_cycle + LIMIT_CYCLES)
    if bench.ready and not bench.fail:
        return us(bench.ready_cycle - start_cycle)
    problems.append(f"{what}: {await bench.stop_reason()}")
    return None


async def ready_and_clean(bench, start_cycle, pattern, count, problems, what):
    """Step to ready after start_cycle, then run count error-free words; returns the time to
    ready as text and the window's text."""
    ready = await ready_after(bench, start_cycle, problems, what)
    if ready is None:
        return "None", ""
    return f"{ready:.2f}", await clean_window(bench, pattern, count, problems, what)


async def clean_window(bench, pattern, count, problems, what):
    errors, locked, broken, words = await error_free_window(bench, pattern, count)
    if errors or not locked or broken:
        problems.append(f"{what}: {errors} checker errors, lock {int(locked)}, {broken} recurrence breaks")
    return f"{errors} errors in {words} words"


async def state_is(bench, name, problems, what):
    status = await bench.status()
    state = logic_harness.STATE_NAMES.get(status["state"], str(status["state"]))
    if state != name:
        problems.append(f"{what}: STATUS reads state {state}, not {name}")
    return state


async def mid_adapt(bench, problems, what):
    """Step to the middle of ADAPT (read from STATUS); False if ADAPT was not reached."""
    if not await bench.wait_state("adapt", bench.cycle + LIMIT_CYCLES):
        problems.append(f"{what}: {await bench.stop_reason()}")
        return False
    await bench.clk500_edges(logic_cases.ADAPT_CYCLES // 2)
    return await state_is(bench, "adapt", problems, what) == "adapt"


def report(results, name, problems, text):
    results.case(name, not problems, "; ".join(problems + [text]) if problems else text)


async def run_restart(bench, run, params, results):
    """After ready, a COMMAND restart goes back through DC_WAIT to a second ready."""
    name = run["cases"][0]
    pattern = run["pattern"]
    if not await bring_up(bench, pattern):
        results.fail_all(f"first bring-up: {await bench.stop_reason()}")
        return
    problems = []
    first = us(bench.ready_cycle)
    before = bench.code_text()

    write_edge = await bench.write("command", logic_harness.COMMAND_RESTART)
    start = bench.cycle
    cleared = await clear_to_reset(bench, write_edge, problems, "restart")
    state = await state_is(bench, "dc_wait", problems, "after restart")
    edges = await watch_calibration(bench, write_edge, problems)
    again, window = await ready_and_clean(bench, start, pattern, CHECK_WORDS, problems, "after restart")
    text = (f"ready at {first:.2f} us ({before}); restart: {cleared}, state {state}; {edges}; "
            f"ready again {again} us after it, {window}")
    report(results, name, problems, text)


async def run_hold(bench, run, params, results):
    """CONTROL hold from the start parks in IDLE; hold in mid-ADAPT returns there with the
    codes at reset. Each clearing of hold must reach ready."""
    name = run["cases"][0]
    pattern = run["pattern"]
    problems = []
    await bench.start()
    bench.control = logic_harness.CONTROL_TRACK
    hold = bench.control | logic_harness.CONTROL_HOLD

    # parked from the start, longer than TIMEOUT
    await bench.write("control", hold)
    seen = await bench.clk500_edges(logic_cases.HOLD_PARK_CYCLES)
    moved = [index + 1 for index, pins in enumerate(seen)
             if reset_pin_problems(pins) or pins["ready"] or pins["fail"]]
    if moved:
        problems.append(f"parked: pins left reset on {len(moved)} edges, first {moved[0]} "
                        f"({', '.join(reset_pin_problems(seen[moved[0] - 1]))})")
    parked_state = await state_is(bench, "idle", problems, "parked")
    write_edge = await bench.write("control", bench.control)
    start = bench.cycle
    edges = await watch_calibration(bench, write_edge, problems)
    first, window = await ready_and_clean(bench, start, pattern, SETTLE_WORDS, problems, "after hold cleared")
    text = (f"parked {logic_cases.HOLD_PARK_CYCLES} cycles in {parked_state} with mute and reset codes; "
            f"cleared: {edges}, ready {first} us later, {window}")

    # again, held in the middle of ADAPT
    await bench.write("command", logic_harness.COMMAND_RESTART)
    if not await mid_adapt(bench, problems, "after restart"):
        report(results, name, problems, text)
        return
    before = bench.code_text()
    write_edge = await bench.write("control", hold)
    cleared = await clear_to_reset(bench, write_edge, problems, "hold in ADAPT")
    seen = await bench.clk500_edges(logic_cases.HOLD_ADAPT_PARK_CYCLES)
    moved = [index + 1 for index, pins in enumerate(seen) if reset_pin_problems(pins)]
    if moved:
        problems.append(f"held from ADAPT: pins left reset on {len(moved)} edges")
    held_state = await state_is(bench, "idle", problems, "held from ADAPT")
    await bench.write("control", bench.control)
    second, window = await ready_and_clean(bench, bench.cycle, pattern, SETTLE_WORDS, problems,
                                           "after hold from ADAPT cleared")
    text += (f"; hold in mid-ADAPT ({before}): {cleared}, state {held_state} for "
             f"{logic_cases.HOLD_ADAPT_PARK_CYCLES} cycles, ready {second} us after clearing, {window}")
    report(results, name, problems, text)


async def run_freeze(bench, run, params, results):
    """Codes frozen from the start hold their reset values through bring-up and never fail;
    released, with a restart, they move again."""
    codes = run["changes"]["freeze"]
    pattern = run["pattern"]
    problems = {code: [] for code in codes}
    mask = sum(1 << logic_harness.FREEZE_BIT[code] for code in codes)
    await bench.start()
    await bench.write("freeze", mask)
    await bench.configure(pattern)
    start = bench.cycle

    # frozen bring-up
    left = {}
    steps = 0
    while bench.cycle < start + LIMIT_CYCLES and not (bench.ready or bench.fail):
        await bench.step()
        steps += 1
        pins = bench.pins()
        for code in codes:
            if code not in left and pins[code] != RESET_PINS[code]:
                left[code] = (bench.time_us, pins[code])
    status = await bench.status()
    cause = logic_harness.CAUSE_NAMES.get(status["cause"], str(status["cause"]))
    where = logic_harness.STATE_NAMES.get(status["fail_state"], str(status["fail_state"]))
    outcome = (f"ready at {us(bench.ready_cycle - start):.2f} us" if bench.ready and not bench.fail
               else f"FAIL cause {cause} in {where}" if bench.fail
               else f"no ready within {logic_cases.LIMIT_US:g} us")
    frozen_codes = bench.code_text()
    for code in codes:
        if code in left:
            problems[code].append(f"frozen {code} left {RESET_PINS[code]} at {left[code][0]:.3f} us "
                                  f"for {left[code][1]}")
        if bench.fail and cause in logic_cases.OWN_CAUSES[code]:
            problems[code].append(f"frozen {code} failed the bring-up with cause {cause}")
        # ADAPT does not wait for a frozen tap or tau
        if code in ("tap", "tau") and not (bench.ready and not bench.fail):
            problems[code].append(f"frozen {code}: {outcome}")

    # released, then a restart
    await bench.write("freeze", 0)
    write_edge = await bench.write("command", logic_harness.COMMAND_RESTART)
    restart = bench.cycle
    shared = []
    calibration = await watch_calibration(bench, write_edge, shared)
    moved = {}
    bench.ready_cycle = None
    while bench.cycle < restart + LIMIT_CYCLES and not (bench.ready or bench.fail):
        await bench.step()
        pins = bench.pins()
        for code in codes:
            if code not in moved and pins[code] != RESET_PINS[code]:
                moved[code] = (us(bench.cycle - restart), logic_cases.code_value(code, pins[code]))
    if not (bench.ready and not bench.fail):
        shared.append(f"released: {await bench.stop_reason()}")
    released = (f"ready {us(bench.ready_cycle - restart):.2f} us after the restart"
                if bench.ready_cycle is not None else "no ready")

    for code in codes:
        own = problems[code]
        if code in logic_cases.SIGNED:
            keys = ("path" if code == "path" else "trims", "mute", "released")
            own += [problem for problem in shared if problem.startswith(keys)]
            after = calibration
        else:
            own += [problem for problem in shared if problem.startswith("released")]
            if code not in moved:
                own.append(f"released {code} stayed at {RESET_PINS[code]} through the second bring-up")
            after = (f"{code} moved to {moved[code][1]} at {moved[code][0]:.2f} us" if code in moved
                     else f"{code} never moved")
        text = (f"{code} held {RESET_PINS[code]} for {steps} clk2 cycles, bring-up {outcome} "
                f"({frozen_codes}); released and restarted: {after}, {released}")
        report(results, f"freeze_{code}", own, text)


async def override_code(bench, code, hold_edges, after_edges, problems):
    """Override code away from its value and release it. The value must reach the pins on
    the second edge after the OVERRIDE write and hold; after release the code must walk on
    from it a code at a time. Returns the value before, the value written, the values after
    release (one an edge), the index of the first move among them and the text."""
    original = logic_cases.code_value(code, bench.pins()[code])
    target = logic_cases.override_target(code, original)
    raw = logic_cases.pin_value(code, target)
    bit = 1 << logic_harness.FREEZE_BIT[code]

    # the value register alone does nothing
    await bench.write(code, raw)
    quiet = await bench.clk500_edges(4)
    if any(pins[code] == raw for pins in quiet):
        problems.append(f"{code} register alone drove the pin")

    await bench.write("override", bit)
    seen = await bench.clk500_edges(hold_edges)
    edge = first_edge(seen, lambda pins: pins[code] == raw)
    held = all(pins[code] == raw for pins in seen[1:])
    readback = await bench.read(code)
    if edge != 2 or not held or readback != raw:
        problems.append(f"override: pin reached {target} on edge {edge}, not 2, held {int(held)}, "
                        f"register reads 0x{readback:02X} for 0x{raw:02X}")

    await bench.write("override", 0)
    after = await bench.clk500_edges(after_edges)
    values = [logic_cases.code_value(code, pins[code]) for pins in after]
    problem, first = logic_cases.code_walk(values, target)
    if problem:
        problems.append(f"released: {problem}")
    moves = "no move" if first is None else f"first move on edge {first + 1}"
    text = (f"{original:+d}, override {target:+d} on edge {edge} after the write, held {len(seen) - 1} "
            f"edges; released: {moves}, at {values[-1]:+d} after {len(after)} edges")
    return original, target, values, first, text


async def put_back(bench, code, value, problems):
    """Override code to value and release it, to leave the lane as it was trained."""
    bit = 1 << logic_harness.FREEZE_BIT[code]
    await bench.write(code, logic_cases.pin_value(code, value))
    await bench.write("override", bit)
    await bench.clk500_edges(2)
    await bench.write("override", 0)
    await bench.clk500_edges(2)
    if logic_cases.code_value(code, bench.pins()[code]) != value:
        problems.append(f"{code} not put back to {value}")


async def run_override(bench, run, params, results):
    """Each code overridden after ready reaches the pins two edges after the OVERRIDE write,
    holds, and continues from its value when released. peak and tau are also overridden in
    their own phase of bring-up, where their loops run, and mute against the sequencer's
    mute in DC_WAIT and in READY."""
    pattern = run["pattern"]
    codes = [name[len("override_"):] for name in run["cases"] if name.startswith("override_")]
    problems = {code: [] for code in codes}
    texts = {code: [] for code in codes}
    mute_problems, mute_text = [], []
    await bench.start()
    await bench.configure(pattern)

    async def mute_override(value, state):
        own = 1 - value
        await bench.write("mute", value)
        quiet = await bench.clk500_edges(4)
        if any(pins["mute"] != own for pins in quiet):
            mute_problems.append(f"MUTE {value} alone moved the pin in {state}")
        await bench.write("override", logic_harness.OVERRIDE_MUTE)
        at_write = bench.pins()["mute"]
        seen = await bench.clk500_edges(logic_cases.MUTE_OVERRIDE_CYCLES)
        edge = first_edge(seen, lambda pins: pins["mute"] == value)
        if at_write != own or edge != 1 or any(pins["mute"] != value for pins in seen):
            mute_problems.append(f"in {state} the pin read {at_write} on the write edge and {value} from "
                                 f"edge {edge}, not 1, of {len(seen)}")
        seen_state = await state_is(bench, state, mute_problems, f"mute overridden in {state}")
        await bench.write("override", 0)
        after = await bench.clk500_edges(2)
        readback = await bench.read("mute")
        if after[0]["mute"] != own or readback != own:
            mute_problems.append(f"released in {state}: pin {after[0]['mute']}, MUTE reads {readback}, "
                                 f"sequencer's mute {own}")
        mute_text.append(f"MUTE {value} in {state}: pin {value} from edge {edge} for {len(seen)} edges, "
                         f"state {seen_state}, back to {after[0]['mute']} (MUTE reads {readback}) on release")

    if "mute_override" in run["cases"]:
        await mute_override(0, "dc_wait")

    # peak and tau in their own phase, released while their loops still run
    for code, state, hold_edges, after_edges in (
            ("peak", "peak", logic_cases.PEAK_OVERRIDE_CYCLES, logic_cases.PEAK_RELEASED_CYCLES),
            ("tau", "adapt", logic_cases.ADAPT_CYCLES // 2, logic_cases.ADAPT_CYCLES // 4)):
        if code not in codes:
            continue
        if not await bench.wait_state(state, bench.cycle + LIMIT_CYCLES):
            results.fail_all(f"bring-up before {state}: {await bench.stop_reason()}")
            return
        _, _, _, first, text = await override_code(bench, code, hold_edges, after_edges, problems[code])
        if first is None:
            problems[code].append(f"released in {state}, {code} did not move")
        texts[code].append(f"in {state} {text}")

    if not await ready_after(bench, bench.release_cycle, [], "bring-up"):
        results.fail_all(f"bring-up: {await bench.stop_reason()}")
        return

    for code in codes:
        after_edges = logic_cases.OVERRIDE_TAP_AFTER_CYCLES if code == "tap" else logic_cases.OVERRIDE_AFTER_CYCLES
        original, target, values, first, text = await override_code(
            bench, code, logic_cases.OVERRIDE_HOLD_CYCLES, after_edges, problems[code])
        texts[code].append(f"in ready {text}")
        if not bench.ready:
            problems[code].append("ready fell")
        if code in ("thr", "tap"):
            # tracking after ready carries them back toward their own codes
            if first is None:
                problems[code].append(f"released {code} did not move in {len(values)} edges")
            elif abs(values[-1] - original) >= abs(target - original):
                problems[code].append(f"released {code} ended at {values[-1]}, "
                                      f"no nearer {original} than {target}")
        else:
            await put_back(bench, code, original, problems[code])
        report(results, f"override_{code}", problems[code], "; ".join(texts[code]))

    if "mute_override" in run["cases"]:
        await mute_override(1, "ready")
        report(results, "mute_override", mute_problems, "; ".join(mute_text))


async def run_reset_adapt(bench, run, params, results):
    """rst_n pulsed in the middle of ADAPT; the second bring-up must reach ready error-free."""
    name = run["cases"][0]
    pattern = run["pattern"]
    problems = []
    await bench.start()
    await bench.configure(pattern)
    if not await mid_adapt(bench, problems, "first bring-up"):
        report(results, name, problems, "")
        return
    before = bench.code_text()
    reset_at = bench.time_us

    # start() holds rst_n low, releases it and reads the ID
    await bench.start()
    start = bench.release_cycle
    after = reset_pin_problems(bench.pins())
    if after or bench.ready or bench.fail:
        problems.append(f"after reset: {', '.join(after)} ready {int(bench.ready)} fail {int(bench.fail)}")
    await bench.configure(pattern)
    again, window = await ready_and_clean(bench, start, pattern, CHECK_WORDS, problems, "after reset")
    text = (f"reset at {reset_at:.2f} us in ADAPT ({before}), pins at reset after it; ready "
            f"{again} us after release, {window}, codes {bench.code_text()}")
    report(results, name, problems, text)


def internal(bench, *names):
    """A handle inside rx_logic, by its hierarchical names."""
    handle = bench.dut.dut
    try:
        for name in names:
            handle = getattr(handle, name)
    except AttributeError:
        raise CaseFailure(f"rx_logic has no {'.'.join(names)} to read") from None
    return handle


async def run_loop_gain(bench, run, params, results):
    """LOOP_GAIN written with the coarse tap shift at 15. The second quarter of ADAPT must
    use a shift of 15, not one that wrapped to 0, so the tap cannot step in the first half
    of ADAPT, and the part must still reach ready with the fine step alone."""
    name = run["cases"][0]
    value = run["changes"]["loop_gain"]
    coarse = value >> 4 & 0xF
    fine = value >> 8 & 0xF
    problems = []
    await bench.start()
    await bench.write("loop_gain", value)
    readback = await bench.read("loop_gain")
    if readback != value:
        problems.append(f"LOOP_GAIN reads 0x{readback:04X} for 0x{value:04X}")
    await bench.configure(run["pattern"])
    start = bench.release_cycle

    # shift and tap on every clk500 edge of ADAPT, by gear
    tap_run = internal(bench, "tap_run")
    gear_handle = internal(bench, "gear")
    shift_handle = internal(bench, "adaptation", "tap_shift")
    edges = {gear: 0 for gear in range(3)}
    shifts = {gear: set() for gear in range(3)}
    taps = {gear: set() for gear in range(3)}
    while bench.cycle < start + LIMIT_CYCLES and not (bench.ready or bench.fail):
        await bench.step()
        if not bench.clk500_rose or not tap_run.value:
            continue
        gear = gear_handle.value.to_unsigned()
        if gear not in edges:
            continue
        edges[gear] += 1
        shifts[gear].add(shift_handle.value.to_unsigned())
        taps[gear].add(bench.pins()["tap"])

    expected = {0: coarse, 1: min(coarse + 1, logic_cases.COARSE_SHIFT_MOST), 2: fine}
    for gear in range(3):
        if shifts[gear] != {expected[gear]}:
            problems.append(f"gear {gear} used shifts {sorted(shifts[gear])}, not {expected[gear]}")
    if edges[1] != logic_cases.ADAPT_CYCLES // 4:
        problems.append(f"the second quarter lasted {edges[1]} edges, not {logic_cases.ADAPT_CYCLES // 4}")
    held = taps[0] | taps[1]
    if not held:
        problems.append("no edge of ADAPT before the first half ended")
    elif held != {0}:
        problems.append(f"the tap moved to codes {min(held)} to {max(held)} in the first half of ADAPT, "
                        f"where it cannot step")

    if not (bench.ready and not bench.fail):
        problems.append(await bench.stop_reason())
        window = "no window"
    else:
        window = await clean_window(bench, run["pattern"], SETTLE_WORDS, problems, "after ready")
    if len(held) == 1:
        first_half = f"tap at {min(held)} through the first half"
    else:
        first_half = f"tap {min(held, default=0)} to {max(held, default=0)} in the first half"
    text = (f"LOOP_GAIN 0x{readback:04X}; ADAPT edges by gear {edges[0]}, {edges[1]}, {edges[2]} with shifts "
            f"{'/'.join(str(sorted(shifts[gear])) for gear in range(3))}; {first_half}, up to "
            f"{max(taps[2], default=0)} after it; ready "
            f"{'None' if bench.ready_cycle is None else f'{us(bench.ready_cycle - start):.2f}'} us after "
            f"reset, {window}, codes {bench.code_text()}")
    report(results, name, problems, text)


RUNNERS = {
    "bringup": run_bringup,
    "tail": run_tail,
    "expected_fail": run_expected_fail,
    "parked": run_parked,
    "precursor": run_precursor,
    "light_removed": run_light_removed,
    "thr_released_low": run_thr_released_low,
    "reset": run_reset,
    "train": run_train,
    "nearest": run_nearest,
    "constant": run_constant,
    "generator": run_generator,
    "switch": run_switch,
    "restart": run_restart,
    "hold": run_hold,
    "freeze": run_freeze,
    "override": run_override,
    "reset_adapt": run_reset_adapt,
    "loop_gain": run_loop_gain,
}


@cocotb.test()
async def logic_run(dut):
    run = json.loads(os.environ["LOGIC_RUN"])
    results = Results(run)
    base = load_params(os.environ["LOGIC_PARAMS"])
    try:
        params = logic_cases.apply_changes(base, run.get("changes", {}))
    except ValueError as error:
        results.fail_all(f"the parameter file does not allow this case: {error}")
        results.figures["cycles"] = 0
        results.write(os.environ["LOGIC_RESULT"])
        return

    seed = int(os.environ["LOGIC_SEED"])
    if run["kind"] == "nearest":
        lane = muted_lane(run["changes"]["table"], seed)
    else:
        lane = model.Lane(model.load(params), pattern=run["pattern"], seed=seed, noise=True, jitter=True)
    bench = LaneBench(dut, lane)

    # Move everything loaded so far (numpy, scipy, the model's tables) out of the collector's
    # reach. Its full collections otherwise walk them every few thousand cycles.
    gc.collect()
    gc.freeze()

    try:
        await RUNNERS[run["kind"]](bench, run, params, results)
    except CaseFailure as failure:
        results.fail_all(str(failure))

    results.figures["cycles"] = bench.cycle
    results.write(os.environ["LOGIC_RESULT"])
