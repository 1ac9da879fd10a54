"""rx_logic's offset calibration in Icarus on a table model of the muted lane, one seed after another."""

import json
import os

import cocotb

import logic_cases
import logic_harness
from logic_cases import CaseFailure
from logic_harness import LaneBench

# The table model has no DC restore to wait for, so DC_WAIT is cut to this many 500 MHz
# cycles through its register. The searches that follow run with their reset values.
DC_WAIT_CYCLES = 16

# pins held this many clk2 cycles after mute is released, to confirm the final codes
HOLD_CYCLES = 16

PATH_CODES = 128
TRIM_CODES = 64
SLICERS = ("e", "o", "x")


class ModelError(ValueError):
    """A table of the model is missing, of the wrong length or not finite."""


class MutedLane:
    """The lane under mute as tables: the slicer-input differential (mV) at each raw path
    code and each slicer's decision threshold (mV) at each raw trim code. A slicer decides
    1 when the differential exceeds its threshold."""

    def __init__(self, path_mv, trim_mv):
        self.path_mv = checked_table(path_mv, PATH_CODES, "path")
        self.trim_mv = {key: checked_table(trim_mv.get(key), TRIM_CODES, f"trim {key}") for key in SLICERS}
        self.codes = {"path": 0, "trim_e": 0, "trim_o": 0, "trim_x": 0, "thr": 0, "mute": 1}

    def set_codes(self, **codes):
        self.codes.update(codes)

    def decisions(self):
        """(even, odd, error) decisions at the present codes."""
        if self.codes.get("thr", 0):
            raise ModelError(f"threshold code {self.codes['thr']} during calibration; the tables hold thr 0 only")
        level = self.path_mv[self.codes["path"]]
        return tuple(level > self.trim_mv[key][self.codes[f"trim_{key}"]] for key in SLICERS)

    def word(self):
        """(d, e) of one 2 GHz word: even bits from the even slicer, odd bits from the odd one.
        Once mute is released the tables no longer apply, and every decision is 0."""
        if not self.codes.get("mute", 1):
            return 0, 0
        even, odd, error = self.decisions()
        d = (0x55 if even else 0) | (0xAA if odd else 0)
        e = 0xF if error else 0
        return d, e


def checked_table(values, length, name):
    if not isinstance(values, (list, tuple)) or len(values) != length:
        raise ModelError(f"the {name} table must hold {length} values")
    table = []
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value or abs(value) == float("inf"):
            raise ModelError(f"the {name} table holds {value!r}")
        table.append(float(value))
    return table


async def search(dut, lane):
    """Reset, start the sequencer and step until mute is released or FAIL; returns the record."""
    bench = LaneBench(dut, lane)
    await bench.start()
    await bench.write("dc_wait", DC_WAIT_CYCLES)
    mute = logic_harness.PIN_NAMES.index("mute")
    ended = await bench.run_until(lambda: bench.fail or not bench.codes[mute], logic_cases.LIMIT_CYCLES)
    released = bench.codes
    await bench.steps(HOLD_CYCLES)
    if bench.codes[:4] != released[:4]:
        raise CaseFailure(f"the codes moved after the calibration ended: {released[:4]} then {bench.codes[:4]}")
    status = await bench.status()
    codes = dict(zip(logic_harness.PIN_NAMES, bench.codes))
    return {
        "ended": bool(ended),
        "fail": bench.fail,
        "cause": logic_harness.CAUSE_NAMES.get(status["cause"], f"unknown {status['cause']}"),
        "state": logic_harness.STATE_NAMES.get(status["state"], f"unknown {status['state']}"),
        "codes": {name: codes[name] for name in ("path", "trim_e", "trim_o", "trim_x", "mute")},
        "cycles": bench.cycle,
    }


@cocotb.test()
async def offset_search(dut):
    models = json.loads(open(os.environ["OFFSET_MODELS"]).read())
    found = {}
    for seed, tables in models.items():
        try:
            lane = MutedLane(tables["path_mv"], tables["trim_mv"])
            found[seed] = await search(dut, lane)
        except (CaseFailure, ModelError) as error:
            found[seed] = {"error": str(error)}
    with open(os.environ["OFFSET_RESULT"], "w") as stream:
        json.dump({"seeds": found}, stream, indent=1)
