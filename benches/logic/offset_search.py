"""rx_logic's offset calibration in Icarus on a table model of the muted lane, one seed after another."""

import json
import os

import cocotb
import numpy as np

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
WORD_BITS = 8

# The model's noise decks give 4.2 to 5.8 mV rms at the slicer input over the corners. We
# take 4.0 mV, just under the low end, because less noise leaves the densities at c and
# c + 1 nearer 0 and 1 and so harder to tell apart.
NOISE_MV = 4.0
NOISE_BLOCK = 1 << 16


class ModelError(ValueError):
    """A table of the model is missing, of the wrong length or not finite."""


class MutedLane:
    """The lane under mute as tables: the slicer-input differential (mV) at each raw path
    code and each slicer's decision threshold (mV) at each raw trim code. A slicer decides
    1 when the differential, plus Gaussian noise of noise_mv rms, exceeds its threshold.
    Each bit takes its own draw, which the error slicer shares with the even slicer on the
    even bits as it shares their input."""

    def __init__(self, path_mv, trim_mv, noise_mv=NOISE_MV, seed=1):
        self.path_mv = checked_table(path_mv, PATH_CODES, "path")
        self.trim_mv = {key: checked_table(trim_mv.get(key), TRIM_CODES, f"trim {key}") for key in SLICERS}
        if isinstance(noise_mv, bool) or not isinstance(noise_mv, (int, float)) or not 0 <= noise_mv < float("inf"):
            raise ModelError(f"the noise must be a finite rms of 0 mV or more, not {noise_mv!r}")
        self.noise_mv = float(noise_mv)
        self.rng = np.random.default_rng(seed)
        self.draws = []
        self.codes = {"path": 0, "trim_e": 0, "trim_o": 0, "trim_x": 0, "thr": 0, "mute": 1}

    def set_codes(self, **codes):
        self.codes.update(codes)

    def margins(self):
        """(even, odd, error): the differential less each threshold (mV) at the present codes."""
        if self.codes.get("thr", 0):
            raise ModelError(f"threshold code {self.codes['thr']} during calibration; the tables hold thr 0 only")
        level = self.path_mv[self.codes["path"]]
        return tuple(level - self.trim_mv[key][self.codes[f"trim_{key}"]] for key in SLICERS)

    def decisions(self):
        """(even, odd, error) decisions at the present codes without noise."""
        return tuple(margin > 0 for margin in self.margins())

    def noise(self):
        """The next word's eight draws (mV)."""
        if not self.draws:
            self.draws = (self.rng.standard_normal(NOISE_BLOCK) * self.noise_mv).tolist()[::-1]
        return [self.draws.pop() for _ in range(WORD_BITS)]

    def word(self):
        """(d, e) of one 2 GHz word: even bits from the even slicer, odd bits from the odd one.
        Once mute is released the tables no longer apply, and every decision is 0."""
        if not self.codes.get("mute", 1):
            return 0, 0
        even, odd, error = self.margins()
        d = e = 0
        for bit, draw in enumerate(self.noise()):
            if bit & 1:
                d |= (draw + odd > 0) << bit
            else:
                d |= (draw + even > 0) << bit
                e |= (draw + error > 0) << (bit >> 1)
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


async def search(bench):
    """Reset, start the sequencer and step until mute is released or FAIL; returns the record."""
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
    noise = float(os.environ.get("OFFSET_NOISE_MV", NOISE_MV))
    found = {}
    for seed, tables in models.items():
        try:
            lane = MutedLane(tables["path_mv"], tables["trim_mv"], noise, seed=int(seed))
            found[seed] = await search(LaneBench(dut, lane))
        except (CaseFailure, ModelError) as error:
            found[seed] = {"error": str(error)}
    with open(os.environ["OFFSET_RESULT"], "w") as stream:
        json.dump({"seeds": found}, stream, indent=1)
