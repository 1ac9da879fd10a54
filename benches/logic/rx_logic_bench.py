"""cocotb runs of the logic bench; benches/logic.py starts one simulation per run."""

import gc
import json
import os

import cocotb

import logic_cases
import logic_harness
from logic_cases import CHECK_WORDS, LIMIT_CYCLES, CaseFailure
from logic_harness import LaneBench
from ebetail import model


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


RUNNERS = {
    "bringup": run_bringup,
    "tail": run_tail,
    "expected_fail": run_expected_fail,
    "reset": run_reset,
    "train": run_train,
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
