import math

import numpy as np
import pytest

from ebetail import pulse

UI = 62.5e-12


def tail(a=0.08, n=3.0, extra=None, h1=0.1, pre=0.02):
    """Cursors h-2..h14 with an exponential tail a*exp(-k/n) from h2 on, plus `extra` {k: value}."""
    values = {-2: 0.0, -1: pre, 0: 1.0, 1: h1}
    values.update({k: a * math.exp(-k / n) for k in range(2, 15)})
    for k, v in (extra or {}).items():
        values[k] += v
    return values


def test_pure_exponential_has_no_ringing():
    values = tail()
    assert abs(pulse.ringing_pct(values)) < 1e-4
    a, n = pulse.decay(values)
    assert a == pytest.approx(0.08, rel=1e-3)
    assert n == pytest.approx(3.0, rel=1e-3)


def test_scale_of_h0_divides_out():
    values = {k: 0.13 * v for k, v in tail(extra={5: 0.01}).items()}
    assert pulse.ringing_pct(values) == pytest.approx(pulse.ringing_pct(tail(extra={5: 0.01})), abs=1e-9)


def brute_force_ringing(values, first=2, last=12):
    """The same definition by a dense search over n, with a >= 0 in closed form."""
    ks = np.arange(first, last + 1, dtype=float)
    hs = np.array([values[k] for k in range(first, last + 1)]) / values[0]
    best = None
    for n in np.exp(np.linspace(np.log(0.05), np.log(1000), 20001)):
        basis = np.exp(-ks / n)
        a = max(0.0, hs @ basis / (basis @ basis))
        residuals = hs - a * basis
        cost = residuals @ residuals
        if best is None or cost < best[0]:
            best = (cost, residuals)
    residuals = best[1]
    return 100 * residuals[np.argmax(np.abs(residuals))]


@pytest.mark.parametrize("amplitude", [0.015, 0.03])
def test_known_cosine_gives_its_deviation(amplitude):
    # A cosine of 2 UI period alternates at every cursor, which no exponential
    # follows, so the deviation stays near the cosine's amplitude. The fit
    # takes up part of it (11 cursors, 6 of them high), hence the tolerance.
    values = tail(extra={k: amplitude * math.cos(math.pi * k) for k in range(2, 15)})
    ringing = pulse.ringing_pct(values)
    assert abs(ringing) == pytest.approx(100 * amplitude, rel=0.25)
    assert ringing == pytest.approx(brute_force_ringing(values), abs=2e-3)


def test_slow_cosine_gives_its_deviation():
    # A 10 UI period on a 4% tail of 6 UI
    values = tail(a=0.04, n=6.0, extra={k: 0.02 * math.cos(2 * math.pi * k / 10) for k in range(2, 15)})
    ringing = pulse.ringing_pct(values)
    assert abs(ringing) == pytest.approx(2.0, rel=0.1)
    assert ringing == pytest.approx(brute_force_ringing(values), abs=2e-3)


def test_largest_deviation_is_picked_either_way():
    up_first = tail(extra={4: 0.030, 8: -0.012})
    down_first = tail(extra={4: -0.012, 8: 0.030})
    assert pulse.ringing_pct(up_first) > 2.0
    assert pulse.ringing_pct(down_first) > 2.0
    negative_first = tail(extra={4: -0.030, 8: 0.012})
    negative_last = tail(extra={4: 0.012, 8: -0.030})
    assert pulse.ringing_pct(negative_first) < -2.0
    assert pulse.ringing_pct(negative_last) < -2.0


def test_undershoot_counts_in_full():
    values = {-1: 0.0, 0: 1.0, 1: 0.0}
    values.update({k: -0.03 * math.exp(-k / 4) for k in range(2, 13)})
    a, _ = pulse.decay(values)
    assert a == 0.0
    assert pulse.ringing_pct(values) == pytest.approx(-3.0 * math.exp(-0.5), rel=1e-6)


def test_sequence_with_main_index():
    values = tail()
    sequence = [values[k] for k in range(-2, 15)]
    assert pulse.ringing_pct(sequence, main=2) == pytest.approx(pulse.ringing_pct(values), abs=1e-9)
    with pytest.raises(pulse.PulseError):
        pulse.ringing_pct(sequence)


def test_summary_ratios():
    values = {k: 2 * v for k, v in tail(h1=-0.04, pre=0.06).items()}
    found = pulse.summary(values)
    assert found["pre_pct"] == pytest.approx(6.0)
    assert found["h1_pct"] == pytest.approx(-4.0)
    assert found["h2_pct"] == pytest.approx(8.0 * math.exp(-2 / 3))
    assert found["h3_pct"] == pytest.approx(8.0 * math.exp(-1))
    assert found["decay_ui"] == pytest.approx(3.0, rel=1e-3)


@pytest.mark.parametrize("garble", ["short", "h0_zero", "h0_negative", "nan", "key"])
def test_garbled_cursors_fail(garble):
    values = tail()
    if garble == "short":
        values = {k: v for k, v in values.items() if k <= 9}
    elif garble == "h0_zero":
        values[0] = 0.0
    elif garble == "h0_negative":
        values[0] = -1.0
    elif garble == "nan":
        values[6] = float("nan")
    else:
        values["six"] = 0.1
    with pytest.raises(pulse.PulseError):
        pulse.ringing_pct(values)


def test_summary_needs_the_precursor():
    values = tail()
    del values[-1]
    with pytest.raises(pulse.PulseError):
        pulse.summary(values)


def test_cursors_from_a_waveform():
    # a triangle peaking at 1 ns, 2 UI wide at the base, then nothing
    time = np.linspace(0.5e-9, 2.5e-9, 4001)
    response = np.clip(1 - np.abs(time - 1.0e-9) / (2 * UI), 0, None)
    found = pulse.cursors(time, response, UI, first=-2, last=12)
    assert found[0] == pytest.approx(1.0)
    assert found[-1] == pytest.approx(0.5, abs=1e-3)
    assert found[1] == pytest.approx(0.5, abs=1e-3)
    assert found[2] == pytest.approx(0.0, abs=1e-3)


def test_cursors_keep_the_edge_order():
    # a slow fall after a fast rise: the post-cursor must be the larger
    time = np.linspace(0.0, 2e-9, 8001)
    response = np.where(time < 0.5e-9, 0.0, np.where(time < 0.5e-9 + UI, (time - 0.5e-9) / UI,
                                                     np.exp(-(time - 0.5e-9 - UI) / (2 * UI))))
    found = pulse.cursors(time, response, UI)
    assert found[1] == pytest.approx(math.exp(-0.5), abs=1e-3)
    assert found[-1] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("garble", ["nan", "short", "length", "order"])
def test_garbled_waveform_fails(garble):
    time = np.linspace(0.0, 2e-9, 2001)
    response = np.exp(-((time - 0.5e-9) / UI) ** 2)
    if garble == "nan":
        response[100] = np.nan
    elif garble == "short":
        time, response = time[:900], response[:900]
    elif garble == "length":
        response = response[:-1]
    else:
        time = time[::-1]
    with pytest.raises(pulse.PulseError):
        pulse.cursors(time, response, UI)
