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
from ebetail import model

TABLES = Path(__file__).resolve().parents[2] / "tests" / "cases"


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
        bits = [word >> i & 1 for word in bench.words for i in range(32)]
        raise CaseFailure(f"PRBS{pattern} checker never locked after ready "
                          f"({logic_cases.recurrence_errors(bits, pattern)} recurrence breaks in 64 words)")
    await bench.clear_errors()
    bench.words = []
    bench.code_log = []
    await bench.steps(4 * count)
    words, bench.words = bench.words, None
    errors = await bench.error_count()
    locked = await bench.locked()
    bits = [word >> i & 1 for word in words for i in range(32)]
    broken = logic_cases.recurrence_errors(bits, pattern)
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
    converge_us = bench.ready_cycle * logic_cases.CLK2_PS * 1e-6
    results.figures["converge_us"] = converge_us

    errors, locked, broken, words = await error_free_window(bench, pattern)
    results.figures["codes"] = dict(zip(logic_harness.PIN_NAMES, bench.code_log[-1]))
    problems = []
    if errors:
        problems.append(f"checker counted {errors} errors")
    if not locked:
        problems.append("checker lost lock")
    if broken:
        problems.append(f"{broken} words' bits break the PRBS{pattern} recurrence")
    passed = f"ready at {converge_us:.2f} us, 0 errors in {words} words ({32 * words} bits)"
    results.case(name, not problems, "; ".join(problems or [passed]) + f", codes {bench.code_text()}")

    # peaking select
    peak_case = f"peak_select_{run['corner']}"
    if peak_case in run["cases"]:
        best, ratios = logic_cases.best_peak(params)
        peak = settled(bench, "peak")
        text = f"peak {peak}, least abs(h1) at {best} (h1/h0 " + \
            ", ".join(f"{ratio:+.3f}" for ratio in ratios) + ")"
        results.case(peak_case, abs(peak - best) <= 1, text)

    # injected errors
    count_case = f"prbs{pattern}_error_count"
    if count_case in run["cases"]:
        expected, seen, broken = await bench.inject_errors(pattern)
        results.case(count_case, seen == expected,
                     f"{logic_cases.INJECTED_ERRORS} bits flipped, checker counted {seen}, "
                     f"expected {expected} ({broken} recurrence breaks in the words)")


async def run_tail(bench, run, params, results):
    """Bring-up on a pulse with a replaced tail; tau must settle by the code nearest the tail."""
    name = run["cases"][0]
    changes = run["changes"]
    exact = "tail_end" in changes
    expected = changes["tail_end"] if exact else logic_cases.nearest_tau(params, changes["tail_s"])
    if not await bring_up(bench, run["pattern"]):
        results.fail_all(await bench.stop_reason())
        return
    errors, locked, broken, words = await error_free_window(bench, run["pattern"], logic_cases.SETTLE_WORDS)
    tau = settled(bench, "tau")
    tap = settled(bench, "tap")
    peak = settled(bench, "peak")
    fitted = logic_cases.least_squares_tap(params, peak, expected)
    table = ", ".join(f"{value * 1e12:.0f}" for value in params["tap"]["tau_s"])
    text = (f"tau {tau}, expected {expected} (tau_s {table} ps); tap {tap}, least squares {fitted:.0f} "
            f"at tau {expected}; {errors} checker errors in {words} words")
    results.case(name, tau == expected if exact else abs(tau - expected) <= 1, text)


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


async def run_train(bench, run, params, results):
    trace = []
    await bench.start()
    await bench.configure(run["pattern"])
    end = LIMIT_CYCLES
    while bench.cycle < end and not bench.fail:
        await bench.step()
        if bench.cycle % logic_cases.TRACE_CYCLES == 0:
            trace.append([round(bench.time_us, 4), *bench.codes])
        if bench.ready and end == LIMIT_CYCLES:
            end = bench.cycle + logic_cases.TRAIN_SETTLE_CYCLES

    status = await bench.status()
    results.figures["train"] = {
        "ready": bench.ready and not bench.fail,
        "fail": bench.fail,
        "cause": status["cause"],
        "converge_us": None if bench.ready_cycle is None else bench.ready_cycle * logic_cases.CLK2_PS * 1e-6,
        "codes": dict(zip(logic_cases.CODE_NAMES, bench.codes)),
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
    """After ready, CONTROL restart goes back through DC_WAIT to a second ready."""
    name = run["cases"][0]
    pattern = run["pattern"]
    if not await bring_up(bench, pattern):
        results.fail_all(f"first bring-up: {await bench.stop_reason()}")
        return
    problems = []
    first = us(bench.ready_cycle)
    before = bench.code_text()

    write_edge = await bench.write("control", bench.control | logic_harness.CONTROL_RESTART)
    start = bench.cycle
    cleared = await clear_to_reset(bench, write_edge, problems, "restart")
    state = await state_is(bench, "dc_wait", problems, "after restart")
    edges = await watch_calibration(bench, write_edge, problems)
    again = await ready_after(bench, start, problems, "after restart")
    window = ""
    if again is not None:
        window = await clean_window(bench, pattern, CHECK_WORDS, problems, "after restart")
    text = (f"ready at {first:.2f} us ({before}); restart: {cleared}, state {state}; {edges}; "
            f"ready again {again if again is None else f'{again:.2f}'} us after it, {window}")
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
    first = await ready_after(bench, start, problems, "after hold cleared")
    window = ""
    if first is not None:
        window = await clean_window(bench, pattern, SETTLE_WORDS, problems, "after hold cleared")
    text = (f"parked {logic_cases.HOLD_PARK_CYCLES} cycles in {parked_state} with mute and reset codes; "
            f"cleared: {edges}, ready {first if first is None else f'{first:.2f}'} us later, {window}")

    # again, held in the middle of ADAPT
    await bench.write("control", bench.control | logic_harness.CONTROL_RESTART)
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
    start = bench.cycle
    second = await ready_after(bench, start, problems, "after hold from ADAPT cleared")
    window = ""
    if second is not None:
        window = await clean_window(bench, pattern, SETTLE_WORDS, problems, "after hold from ADAPT cleared")
    text += (f"; hold in mid-ADAPT ({before}): {cleared}, state {held_state} for "
             f"{logic_cases.HOLD_ADAPT_PARK_CYCLES} cycles, ready {second if second is None else f'{second:.2f}'} "
             f"us after clearing, {window}")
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
    write_edge = await bench.write("control", bench.control | logic_harness.CONTROL_RESTART)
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
        original, target, values, first, text = await override_code(
            bench, code, logic_cases.OVERRIDE_HOLD_CYCLES, logic_cases.OVERRIDE_AFTER_CYCLES, problems[code])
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
    converge = await ready_after(bench, start, problems, "after reset")
    window = ""
    if converge is not None:
        window = await clean_window(bench, pattern, CHECK_WORDS, problems, "after reset")
    text = (f"reset at {reset_at:.2f} us in ADAPT ({before}), pins at reset after it; ready "
            f"{converge if converge is None else f'{converge:.2f}'} us after release, {window}, "
            f"codes {bench.code_text()}")
    report(results, name, problems, text)


RUNNERS = {
    "bringup": run_bringup,
    "tail": run_tail,
    "expected_fail": run_expected_fail,
    "reset": run_reset,
    "train": run_train,
    "nearest": run_nearest,
    "restart": run_restart,
    "hold": run_hold,
    "freeze": run_freeze,
    "override": run_override,
    "reset_adapt": run_reset_adapt,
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
