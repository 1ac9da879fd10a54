"""Cursors of a front-end pulse, its fitted tail and the tau code nearest it."""

import numpy as np
import pytest

from ebetail import tail
from ebetail.bench import BenchFailed

UI = tail.UI
H0 = 0.1


# cursors and the tail

def pulse_wave(tail_tau, oversample=8, count=48, ringing=0.0):
    time = np.arange(count * oversample) * UI / oversample
    peak = 2 * UI
    fast = np.exp(-((time - peak) / (0.6 * UI)) ** 2)
    decay = 0.03 * np.exp(-(time - peak) / tail_tau) * (time >= peak)
    ring = ringing * np.sin(2 * np.pi * (time - peak) / (2.5 * UI)) * np.exp(-(time - peak) / (1.2 * UI)) * (time >= peak)
    return H0 * (fast + decay + ring)


def test_cursors_start_at_the_peak_one_ui_apart():
    wave = pulse_wave(440e-12)
    found = tail.cursors(wave, 8, 10)
    assert found[0] == pytest.approx(wave.max())
    assert found[5] == pytest.approx(wave[16 + 40])


@pytest.mark.parametrize("wave", [-pulse_wave(440e-12), pulse_wave(440e-12)[:100], np.array([]),
                                  np.append(pulse_wave(440e-12), np.nan)])
def test_cursors_of_a_negative_short_or_garbled_pulse_fail(wave):
    with pytest.raises(BenchFailed):
        tail.cursors(wave, 8, 40)


@pytest.mark.parametrize("tail_tau", [440e-12, 220e-12])
def test_fit_tail_recovers_the_tail_past_the_fast_part(tail_tau):
    values = tail.cursors(pulse_wave(tail_tau), 8, 44)
    assert tail.fit_tail(values) == pytest.approx(tail_tau, rel=1e-3)


def test_fit_tail_from_h4_sees_little_of_ringing_that_dies_in_a_ui():
    values = tail.cursors(pulse_wave(440e-12, ringing=0.05), 8, 44)
    assert tail.fit_tail(values) == pytest.approx(440e-12, rel=0.05)
    assert tail.fit_tail(values, first=2) != pytest.approx(440e-12, rel=0.05)


def test_fit_tail_follows_a_tail_that_dips_below_zero():
    k = np.arange(44)
    values = 0.002 * np.exp(-k * UI / 370e-12) + 2e-6 * (-1.0) ** k
    values[0] = H0
    assert tail.fit_tail(values) == pytest.approx(370e-12, rel=0.01)
    assert np.any(values[4:] < 0)


@pytest.mark.parametrize("values", [np.r_[H0, -0.002 * np.exp(-np.arange(40) * UI / 400e-12)], np.full(44, 1e-3),
                                    np.r_[H0, 0.01, 0.005, 0.003, 0.002, 0.001], np.r_[H0, np.full(30, np.nan)]])
def test_fit_tail_of_a_negative_flat_short_or_nan_tail_fails(values):
    with pytest.raises(BenchFailed):
        tail.fit_tail(values)


# nearest code

def test_nearest_code_in_either_order():
    taus = [308e-12, 355e-12, 401e-12, 446e-12, 491e-12]
    assert tail.nearest_code(taus, 440e-12) == 3
    assert tail.nearest_code(taus[::-1], 440e-12) == 1
    assert tail.nearest_code([420e-12, 470e-12, 520e-12], 440e-12) == 0
    assert tail.nearest_code([520e-12, 470e-12, 420e-12], 440e-12) == 2


@pytest.mark.parametrize("taus", [[], [400e-12, float("nan")]])
def test_nearest_code_of_missing_or_nan_taus_fails(taus):
    with pytest.raises(BenchFailed):
        tail.nearest_code(taus, 440e-12)


def test_cover_gives_the_distance_to_the_nearest_code_as_a_share_of_the_tail():
    taus = [308e-12, 355e-12, 401e-12, 446e-12]
    distance, code = tail.cover(375e-12, taus)
    assert code == 1 and distance == pytest.approx(100 * 20 / 375)
    distance, code = tail.cover(430e-12, taus[::-1])
    assert code == 0 and distance == pytest.approx(100 * 16 / 430)
