"""Long PRBS31 run on the model: the error count and the bound on the error ratio."""

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "model_typical.json"

# codes that rx_logic trained to on the typical parameter file (logic bench's PRBS31
# bring-up on the files that make cases wrote for commit 216e83e), in sign-magnitude
TYPICAL_CODES = {"path": 105, "trim_e": 0, "trim_o": 39, "trim_x": 9, "thr": 21, "tap": 17, "tau": 3, "peak": 1}


def load():
    spec = importlib.util.spec_from_file_location("prbs31_long", ROOT / "benches" / "prbs31_long.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load()


def test_bound_without_errors():
    assert bench.upper_ber(0, 1_000_000) == pytest.approx(2.996e-6, rel=1e-3)


def test_bound_with_errors_grows():
    # chi-square with 4 degrees of freedom at 95% is 9.488
    assert bench.upper_ber(1, 1_000_000) == pytest.approx(9.488 / 2e6, rel=1e-3)
    assert bench.upper_ber(1, 1000) > bench.upper_ber(0, 1000)
    assert bench.upper_ber(0, 1000) > bench.upper_ber(0, 2000)


@pytest.mark.parametrize("errors, bits", [(0, 0), (-1, 100), (0, -5)])
def test_bound_refuses_nonsense(errors, bits):
    with pytest.raises(ValueError):
        bench.upper_ber(errors, bits)


def test_trained_codes_carry_prbs31():
    errors, bits = bench.count_errors(str(CASE), TYPICAL_CODES, 16_000, seed=1)
    assert bits == 16_000
    assert errors == 0


def test_even_slicer_far_off_misses_the_even_ones():
    # the even trim at its far positive end holds every even decision at 0, so a quarter
    # of the bits (the even ones) are wrong
    codes = dict(TYPICAL_CODES, trim_e=31)
    errors, bits = bench.count_errors(str(CASE), codes, 16_000, seed=1, noise=False)
    assert errors == pytest.approx(bits / 4, rel=0.05)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(Exception):
        bench.count_errors(str(tmp_path / "none.json"), TYPICAL_CODES, 800, seed=1)
