"""Tests of the slicer's input-referred noise estimate on signals with known answers."""

import math

import numpy as np
import pytest

from ebetail import slicer_noise
from ebetail.ngspice import SimulationError

KELVIN = 373.15


def ramps(span=20e-12, points=201):
    time = np.linspace(0, span, points)
    return time, np.full(points, 1e-3), 2e-3 * time / 10e-12


def test_integration_ends_where_the_latch_overtakes_the_input():
    time, input_gm, latch_gm = ramps()
    assert slicer_noise.integration_window(time, 0.0, input_gm, latch_gm) == pytest.approx(5e-12, abs=1e-15)
    # from a later start the same crossing is found
    assert slicer_noise.integration_window(time, 2e-12, input_gm, latch_gm) == pytest.approx(5e-12, abs=1e-15)


def test_integration_window_fails_when_the_latch_never_takes_over():
    time, input_gm, latch_gm = ramps()
    with pytest.raises(SimulationError):
        slicer_noise.integration_window(time, 0.0, input_gm, latch_gm / 10)


def test_integral_of_a_constant_and_a_ramp():
    time = np.linspace(0, 10e-12, 11)
    assert slicer_noise.integral(time, np.full(11, 2e-3), 1e-12, 6e-12) == pytest.approx(1e-14)
    assert slicer_noise.integral(time, time, 0.0, 10e-12) == pytest.approx(50e-24)
    with pytest.raises(SimulationError):
        slicer_noise.integral(time, time, 5e-12, 5e-12)


def test_channel_sigma_of_one_pair_is_4kt_gamma_over_g():
    charge = 1e-3 * 10e-12
    expected = math.sqrt(4 * slicer_noise.BOLTZMANN * KELVIN * slicer_noise.GAMMA / charge)
    assert slicer_noise.channel_sigma([charge, charge], [], KELVIN) == pytest.approx(expected, rel=1e-9)
    # a trim pair as large as the input pair adds its noise and no signal
    assert slicer_noise.channel_sigma([charge, charge], [charge, charge], KELVIN) == pytest.approx(
        expected * math.sqrt(2), rel=1e-9)
    # four times the integration halves the noise
    assert slicer_noise.channel_sigma([4 * charge] * 2, [], KELVIN) == pytest.approx(expected / 2, rel=1e-9)


@pytest.mark.parametrize("first, second", [(1e-14, 3e-14), (3e-14, 1e-14)])
def test_channel_sigma_takes_the_pair_in_either_order(first, second):
    sigma = slicer_noise.channel_sigma([first, second], [2e-14], KELVIN)
    expected = math.sqrt(2 * slicer_noise.BOLTZMANN * KELVIN * 6e-14) / 2e-14
    assert sigma == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("inputs, others, kelvin", [([0.0, 1e-14], [], KELVIN), ([1e-14], [], KELVIN),
                                                    ([1e-14, 1e-14], [-1e-15], KELVIN), ([1e-14, 1e-14], [], 0.0)])
def test_channel_sigma_refuses_garbled_integrals(inputs, others, kelvin):
    with pytest.raises(SimulationError):
        slicer_noise.channel_sigma(inputs, others, kelvin)


def test_a_missing_gm_vector_fails():
    with pytest.raises(SimulationError):
        slicer_noise.vector({"time": np.zeros(3)}, "ninp")
    found = slicer_noise.vector({"@n.xsle.ninp[gm]": [1e-3, 2e-3]}, "ninp")
    assert list(found) == [1e-3, 2e-3]
