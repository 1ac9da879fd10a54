"""cocotb runs of the logic bench; benches/logic.py starts one simulation per run."""

import gc
import json
import os
from pathlib import Path

import cocotb

import logic_cases
import logic_harness
import offset_search
from logic_cases import CHECK_WORDS, LIMIT_CYCLES, CaseFailure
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


async def run_parked(bench, run, params, results):
    """Bring-up on a pulse whose tail needs no tap or less than none: ready, the tap held at
    code 0 and tau at its reset code, because tau holds while the tap is near 0."""
    name = run["cases"][0]
    if not await bring_up(bench, run["pattern"]):
        results.fail_all(await bench.stop_reason())
        return
    ready_us = bench.time_us
    errors, locked, broken, words = await error_free_window(bench, run["pattern"], logic_cases.SETTLE_WORDS)
    tap = settled(bench, "tap")
    taus = {codes[logic_harness.PIN_NAMES.index("tau")] for codes in bench.code_log}
    text = (f"ready at {ready_us:.2f} us, tap held at {tap}, tau {sorted(taus)} after ready "
            f"(reset code {logic_harness.TAU_RESET}); {errors} checker errors in {words} words")
    results.case(name, tap == 0 and taus == {logic_harness.TAU_RESET} and not errors and not broken, text)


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


async def run_train(bench, run, params, results):
    trace = []
    bench.change_log = []
    await bench.start()
    await bench.configure(run["pattern"])
    end = LIMIT_CYCLES
    at_ready = None
    while bench.cycle < end and not bench.fail:
        await bench.step()
        if bench.cycle % logic_cases.TRACE_CYCLES == 0:
            trace.append([round(bench.time_us, 4), *bench.codes])
        if bench.ready and at_ready is None:
            at_ready = bench.codes
            end = bench.ready_cycle + logic_cases.TRAIN_SETTLE_CYCLES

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


RUNNERS = {
    "bringup": run_bringup,
    "tail": run_tail,
    "expected_fail": run_expected_fail,
    "parked": run_parked,
    "light_removed": run_light_removed,
    "reset": run_reset,
    "train": run_train,
    "nearest": run_nearest,
    "constant": run_constant,
    "generator": run_generator,
    "switch": run_switch,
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
