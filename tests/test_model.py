"""Tests of the bit-by-bit model on example and hand-made parameters."""

import copy
import json
import math
import time

import numpy as np
import pytest
from scipy.special import ndtr, ndtri

from ebetail import model, prbs

UI = 62.5e-12


def base(corner="typical"):
    return copy.deepcopy(model.example_params(corner))


def flat_tables(params, path_mv=0.0):
    dac = params["dac"]
    dac["path_mv"] = [path_mv] * 128
    for key in ("trim_even_mv", "trim_odd_mv", "trim_error_mv"):
        dac[key] = [0.0] * 64
    dac["thr_mv"] = [0.0] * 64
    return params


def single_cursor(params, height, lag=0):
    """Every peak code gets a triangle of +-1 UI whose only nonzero cursor is `height` at `lag`."""
    aligned(params)
    step = params["ui_s"] / params["oversample"]
    time = step * np.arange(12 * params["oversample"])
    centre = params["sample_s"] + lag * params["ui_s"]
    wave = height * np.clip(1 - np.abs(time - centre) / params["ui_s"], 0, None)
    params["pulse"] = {"t0_s": 0.0, "waves": [wave.tolist()] * 4}
    return params


def aligned(params):
    # sampling instant on a wave sample, so the eye grid and the lane see the same points
    step = params["ui_s"] / params["oversample"]
    params["sample_s"] = 72 * step
    return params


def run(params, bits, codes, noise=False, jitter=False):
    lane = model.Lane(params, pattern=bits, noise=noise, jitter=jitter, settled=True)
    lane.set_codes(**codes)
    volts, decisions = [], []
    for _ in range(-(-len(bits) // 8)):
        d, _ = lane.word()
        volts += lane.volts
        decisions += [d >> i & 1 for i in range(8)]
    return np.array(volts[:len(bits)]), np.array(decisions[:len(bits)])


OPEN = dict(mute=0, path=0, trim_e=0, trim_o=0, trim_x=0, thr=0, tap=0, tau=3, peak=1)


# Pulse and offsets

def test_single_cursor_appears_exactly_at_the_sampling_instants():
    params = single_cursor(flat_tables(base(), path_mv=7.0), 0.150)
    bits = prbs.sequence(7, 120)
    volts, decisions = run(params, bits, OPEN)
    assert volts == pytest.approx((bits - 0.5) * 0.150 + 0.007, abs=1e-12)
    assert np.array_equal(decisions, bits)


def test_pre_cursor_reaches_back_from_the_next_bit():
    # a cursor one UI early is weighted by the bit after the one being sampled
    params = single_cursor(flat_tables(base()), 0.040, lag=-1)
    bits = prbs.sequence(7, 64)
    volts, _ = run(params, bits, OPEN)
    expected = (bits[1:] - 0.5) * 0.040
    assert volts[:56] == pytest.approx(expected[:56], abs=1e-12)


def test_mute_leaves_only_the_path_offset():
    params = flat_tables(base(), path_mv=-12.0)
    volts, decisions = run(params, prbs.sequence(7, 64), dict(OPEN, mute=1))
    assert volts == pytest.approx(np.full(64, -0.012), abs=1e-12)
    assert not decisions.any()


@pytest.mark.parametrize("even, odd, expected", [(-5.0, 5.0, 0x55), (5.0, -5.0, 0xAA)])
def test_each_data_slicer_uses_its_own_trim_table(even, odd, expected):
    params = flat_tables(base())
    params["dac"]["trim_even_mv"] = [even] * 64
    params["dac"]["trim_odd_mv"] = [odd] * 64
    lane = model.Lane(params, noise=False, jitter=False)
    d, _ = lane.word()
    assert d == expected


@pytest.mark.parametrize("thr, expected", [(0, 0xF), (3, 0x0)])
def test_error_slicer_adds_the_threshold_to_its_trim(thr, expected):
    params = flat_tables(base(), path_mv=10.0)
    params["dac"]["trim_error_mv"] = [4.0] * 64
    params["dac"]["thr_mv"] = [0.0, 1.0, 2.0, 8.0] + [20.0] * 60
    lane = model.Lane(params, noise=False, jitter=False)
    lane.set_codes(thr=thr)
    _, e = lane.word()
    assert e == expected


def test_path_code_indexes_the_table():
    params = flat_tables(base())
    params["dac"]["path_mv"] = [float(code) for code in range(128)]
    lane = model.Lane(params, noise=False, jitter=False)
    lane.set_codes(path=70)
    lane.word()
    assert lane.volts == pytest.approx([0.070] * 8, abs=1e-12)


# Tap

@pytest.mark.parametrize("position, half", [(40, "even"), (41, "odd")])
@pytest.mark.parametrize("code", [127, 48])
def test_tap_response_to_one_decision_is_its_wave_scaled_by_the_code(position, half, code):
    params = single_cursor(flat_tables(base()), 0.400)
    params["tap"]["bits_odd_v"] = [1.3 * value for value in params["tap"]["bits_even_v"]]
    codes = dict(OPEN, tap=code, tau=5)
    quiet = np.zeros(120, dtype=np.uint8)
    single = quiet.copy()
    single[position] = 1
    without, _ = run(params, quiet, codes)
    with_one, decisions = run(params, single, codes)
    assert np.array_equal(decisions, single)

    lags = np.arange(1, 60)
    wave = model.tap_wave(params, 5)(lags * UI)
    ratio = model.tap_step(params, code, half) / model.tap_step(params, 127, "even")
    assert ratio == pytest.approx(code / 127 * (1.3 if half == "odd" else 1.0))
    change = with_one - without
    assert change[position + lags] == pytest.approx(ratio * wave, abs=1e-12)
    assert change[:position] == pytest.approx(np.zeros(position), abs=1e-12)

    # a decision of 1 pulls the following samples down, as the tail it cancels pushes them up
    assert change[position + 3] < 0


def test_tap_halves_alternate_with_an_odd_count_of_lags():
    # a wave ending at zero on lag 41 gives 41 lags, so columns and decisions differ in parity
    params = single_cursor(flat_tables(base()), 0.400)
    step = UI / params["oversample"]
    time = step * np.arange(41 * params["oversample"] + 1)
    wave = -0.02 * np.exp(-time / 300e-12) * (time > 30e-12)
    wave[-1] = 0.0
    params["tap"]["waves"] = [wave.tolist()] * 8
    params["tap"]["bits_odd_v"] = [0.5 * value for value in params["tap"]["bits_even_v"]]
    codes = dict(OPEN, tap=127)
    quiet = np.zeros(120, dtype=np.uint8)
    for position, ratio in ((50, 1.0), (51, 0.5)):
        single = quiet.copy()
        single[position] = 1
        change = run(params, single, codes)[0] - run(params, quiet, codes)[0]
        assert change[position + 2] == pytest.approx(ratio * np.interp(2 * UI, time, wave), abs=1e-12)


def test_tap_cursors_follow_the_example_shape():
    params = base()
    cursors = model.tap_cursors(params, 3, 127)
    full = model.tap_step(params, 127, "even")
    assert cursors[:3] / full == pytest.approx([0.05, 0.176, 0.235], abs=0.01)


# Release and DC restore

def test_restore_seen_through_the_coupling_matches_integration():
    start, tau_d, tau_c = 25.0, 0.35e-6, 0.64e-6
    step = 1e-10
    capacitor, difference = start, []
    for index in range(40000):
        now = index * step
        source = start * math.exp(-now / tau_d)
        difference.append(source - capacitor)
        capacitor += (source - capacitor) * step / tau_c
    for now in (0.3e-6, 1.0e-6, 3.0e-6):
        expected = difference[int(round(now / step))]
        assert model._high_pass_restore(start, tau_d, tau_c, now) == pytest.approx(expected, rel=2e-3)
    assert model._high_pass_restore(start, tau_c, tau_c, 1e-6) == pytest.approx(
        model._high_pass_restore(start, tau_c * (1 + 1e-6), tau_c, 1e-6), rel=1e-4)


def test_release_adds_the_coupling_step_decaying_with_its_corner():
    params = flat_tables(base())
    params["pulse"]["waves"] = [[0.0] * 8] * 4
    params["dc_restore"]["start_mv"] = 0.0
    params["coupling"]["release_mv"] = 2.0
    lane = model.Lane(params, noise=False, jitter=False)
    lane.set_codes(tap=0)
    for _ in range(100):
        lane.word()
    released = lane.time_s
    lane.set_codes(mute=0)
    tau_c = 1 / (2 * math.pi * params["coupling"]["corner_hz"])
    for _ in range(2000):
        lane.word()
    middle = lane.time_s - 4 * UI - released
    expected = params["chain_gain"] * 2e-3 * math.exp(-middle / tau_c)
    assert lane.volts[0] == pytest.approx(expected, rel=1e-9)


# Noise, jitter and patterns

def test_noise_has_the_rms_of_the_peaking_code():
    params = flat_tables(base())
    params["noise_v"] = [1e-3, 2e-3, 3e-3, 6e-3]
    for peak in (3, 0):
        lane = model.Lane(params, jitter=False)
        lane.set_codes(peak=peak)
        samples = []
        for _ in range(3000):
            lane.word()
            samples += lane.volts
        assert np.std(samples) == pytest.approx(params["noise_v"][peak], rel=0.03)


def test_jitter_has_the_stated_random_and_deterministic_parts():
    lane = model.Lane(base(), noise=False)
    phases = []
    for _ in range(4000):
        lane.word()
        phases += lane.phases
    expected = math.sqrt(model.RJ_RMS_S ** 2 + (model.DJ_PP_S / 2) ** 2 / 2)
    assert np.std(phases) == pytest.approx(expected, rel=0.04)
    still = model.Lane(base(), noise=False, jitter=False)
    still.word()
    assert still.phases == [0.0] * 8


@pytest.mark.parametrize("order", [7, 31])
def test_sent_bits_are_the_prbs_and_the_decisions_match(order):
    lane = model.Lane(base(), pattern=order)
    lane.set_codes(**dict(OPEN, path=71, trim_e=3, trim_o=34, tap=92, thr=38))
    words = [lane.word()[0] for _ in range(2100)]
    assert np.array_equal(lane.sent(2100 * 8), prbs.sequence(order, 2100 * 8))
    decisions = np.array([[word >> i & 1 for i in range(8)] for word in words[-100:]]).ravel()
    assert np.array_equal(decisions, lane.sent(800))
    with pytest.raises(model.ModelError):
        lane.sent(2100 * 8 + 1)


def test_pattern_switch_starts_on_a_chunk_from_all_ones():
    lane = model.Lane(base(), pattern=7)
    lane.set_codes(**dict(OPEN, path=71, trim_e=3, trim_o=34, tap=92, thr=38))
    for _ in range(100):
        lane.word()
    lane.set_pattern(31)
    words = [lane.word()[0] for _ in range(4300)]

    # the bits made before the call stay PRBS7, two chunks at the start of the run
    sent = lane.sent(4400 * 8)
    start = 2 * model.PATTERN_CHUNK
    assert np.array_equal(sent[:start], prbs.sequence(7, start))
    assert np.array_equal(sent[start:], prbs.sequence(31, sent.size - start))
    decisions = np.array([[word >> i & 1 for i in range(8)] for word in words[-100:]]).ravel()
    assert np.array_equal(decisions, lane.sent(800))


@pytest.mark.parametrize("pattern", [9, 7.0, True, "31", [1, 0, 1]])
def test_unknown_pattern_switch_fails(pattern):
    lane = model.Lane(base(), pattern=7)
    with pytest.raises(model.ModelError):
        lane.set_pattern(pattern)


def test_word_is_fast():
    lane = model.Lane(base())
    lane.set_codes(**dict(OPEN, tap=92))
    lane.word()
    begin = time.perf_counter()
    for _ in range(2000):
        lane.word()
    assert (time.perf_counter() - begin) / 2000 < 1e-3


# Eye

def test_eye_of_a_single_cursor_is_its_height_and_nearly_a_whole_ui():
    params = single_cursor(flat_tables(base()), 0.120)
    found = model.eye(params, OPEN, prbs.sequence(7, 300), jitter=False)
    assert found.height == pytest.approx(0.120, rel=1e-6)
    assert found.width >= 0.95
    assert found.errors == 0


def test_eye_waveform_matches_the_lane_at_the_sampling_instants():
    params = aligned(base())
    codes = dict(OPEN, path=71, trim_e=3, trim_o=34, tap=92, thr=38)
    bits = prbs.sequence(7, 200)
    found = model.eye(params, codes, bits, jitter=False)
    volts, _ = run(params, bits, codes)
    instants = np.arange(200) * UI + params["sample_s"]
    assert np.interp(instants, found.time, found.volts)[:190] == pytest.approx(volts[:190], abs=1e-9)


def test_eye_noise_has_the_rms_of_the_peaking_code():
    params = base()
    params["noise_v"] = [1e-3, 2e-3, 4e-3, 8e-3]
    codes = dict(OPEN, path=71, trim_e=3, trim_o=34, tap=92, thr=38, peak=2)
    bits = prbs.sequence(7, 400)
    clean = model.eye(params, codes, bits, jitter=False)
    noisy = model.eye(params, codes, bits, jitter=False, noise=True)
    assert np.std(noisy.volts - clean.volts) == pytest.approx(4e-3, rel=0.1)
    assert noisy.height < clean.height


@pytest.mark.parametrize("bits", [prbs.sequence(7, 40), [0, 1, 2] * 40, "0101"])
def test_eye_rejects_too_few_or_garbled_bits(bits):
    with pytest.raises(model.ModelError):
        model.eye(base(), OPEN, bits)


# Bathtub and opening

def flat_top(params, amplitude, half_width_ui):
    """A pulse of height 2*amplitude over sample_s +- half_width_ui, 256 samples a UI."""
    params["oversample"] = 256
    step = UI / 256
    time = step * np.arange(4 * 256)
    params["sample_s"] = 128 * step
    inside = np.abs(time - params["sample_s"]) <= half_width_ui * UI + step / 4
    params["pulse"] = {"t0_s": 0.0, "waves": [np.where(inside, 2 * amplitude, 0.0).tolist()] * 4}
    params["tap"]["waves"] = [[0.0] * 8] * 8
    return params


def test_bathtub_centre_is_the_gaussian_tail():
    amplitude, sigma = 0.010, 0.002
    params = flat_top(flat_tables(base()), amplitude, 0.4375)
    params["noise_v"] = [sigma] * 4
    tub = model.bathtub(params, dict(OPEN, tap=0), rj_s=0, dj_s=0)
    centre = int(np.argmin(np.abs(tub.phase_ui)))
    assert tub.ber[centre] == pytest.approx(ndtr(-amplitude / sigma), rel=1e-6)
    assert tub.noise_v == sigma


@pytest.mark.parametrize("offset", [0.0, 0.004, -0.004])
def test_isi_folding_matches_the_binomial_sum(offset):
    # eleven cursors of 10 mV under a 60 mV main cursor: the ISI is 5 mV times (2k - 11)
    # with k binomial, so the BER is a finite sum of Gaussian tails
    main = np.array([0.060])
    others = np.full((1, 12), 0.010)
    others[0, 0] = 0.0
    sigma = 0.003
    exact = sum(math.comb(11, k) / 2 ** 11 * 0.5 * (
        ndtr(-(0.030 + 0.005 * (2 * k - 11) + offset) / sigma)
        + ndtr((-0.030 + 0.005 * (2 * k - 11) + offset) / sigma)) for k in range(12))
    assert model._voltage_ber(main, others, offset, sigma)[0] == pytest.approx(exact, rel=0.01)


def test_opening_of_a_flat_top_loses_the_jitter_at_each_side():
    params = flat_top(flat_tables(base()), 0.050, 0.4375)
    params["noise_v"] = [1e-4] * 4
    opening = model.horizontal_opening(params, dict(OPEN, tap=0), ber=1e-12)
    # outside the flat top half the bits fail, and one Dirac of the two sits nearer the edge
    reach = model.DJ_PP_S / 2 + model.RJ_RMS_S * -ndtri(4e-12)
    assert opening.width_ui == pytest.approx(0.875 - 2 * reach / UI, abs=0.01)
    assert opening.centre_ui == pytest.approx(0.0, abs=0.005)
    assert (opening.rj_ps, opening.dj_ps) == (1.0, 3.0)
    assert "dual-Dirac" in opening.jitter


@pytest.mark.parametrize("even, odd", [(-8.0, 1.0), (1.0, -8.0)])
def test_bathtub_takes_the_worse_slicer_in_either_order(even, odd):
    params = flat_top(flat_tables(base()), 0.010, 0.4375)
    params["noise_v"] = [0.002] * 4
    params["dac"]["trim_even_mv"] = [even] * 64
    params["dac"]["trim_odd_mv"] = [odd] * 64
    tub = model.bathtub(params, dict(OPEN, tap=0), rj_s=0, dj_s=0)
    centre = int(np.argmin(np.abs(tub.phase_ui)))
    worst = 0.5 * (ndtr(-0.018 / 0.002) + ndtr(-0.002 / 0.002))
    assert tub.ber[centre] == pytest.approx(worst, rel=1e-6)
    assert tub.ber[centre] == max(tub.ber_even[centre], tub.ber_odd[centre])
    assert tub.ber_even[centre] != pytest.approx(tub.ber_odd[centre])


@pytest.mark.parametrize("deep, shallow", [(0.2, -0.2), (-0.2, 0.2)])
def test_opening_follows_the_deeper_of_two_dips_in_either_order(deep, shallow):
    # log10 BER falls 200 decades a UI into a dip of 1e-20 and another of 1e-14, so the
    # deeper one is below 1e-12 for 0.04 UI either side of its centre
    phase = np.linspace(-0.5, 0.5, 1001)
    logs = np.minimum(-20 + 200 * np.abs(phase - deep), -14 + 200 * np.abs(phase - shallow))
    width, centre = model._opening(phase, 10.0 ** np.minimum(logs, math.log10(0.5)), 1e-12)
    assert centre == pytest.approx(deep, abs=1e-9)
    assert width == pytest.approx(0.08, abs=1e-9)


def test_bathtub_gives_each_slicer_the_tap_of_the_other_half_at_lag_one():
    # the tap wave is 4 mV at lag 1 and nothing else; the odd half is three times the even,
    # so the even slicer (whose last decision was odd) sees 12 mV and the odd slicer 4 mV
    amplitude, sigma = 0.010, 0.002
    params = flat_top(flat_tables(base()), amplitude, 0.4375)
    params["noise_v"] = [sigma] * 4
    samples = np.arange(2 * 256)
    params["tap"]["waves"] = [np.where((samples >= 128) & (samples < 384), 0.004, 0.0).tolist()] * 8
    params["tap"]["bits_odd_v"] = [3 * value for value in params["tap"]["bits_even_v"]]
    tub = model.bathtub(params, dict(OPEN, tap=127), rj_s=0, dj_s=0)
    centre = int(np.argmin(np.abs(tub.phase_ui)))
    for ber, cursor in ((tub.ber_even, 0.012), (tub.ber_odd, 0.004)):
        expected = 0.5 * (ndtr(-(amplitude - cursor / 2) / sigma) + ndtr(-(amplitude + cursor / 2) / sigma))
        assert ber[centre] == pytest.approx(expected, rel=0.01)


def test_opening_closes_when_noise_swamps_the_eye():
    params = flat_top(flat_tables(base()), 0.010, 0.4375)
    params["noise_v"] = [0.004] * 4
    assert model.horizontal_opening(params, dict(OPEN, tap=0)).width_ui == 0.0


def test_noise_given_replaces_the_peaking_codes_noise():
    params = flat_top(flat_tables(base()), 0.010, 0.4375)
    params["noise_v"] = [0.004] * 4
    codes = dict(OPEN, tap=0)
    assert model.horizontal_opening(params, codes, noise_v=1e-4).width_ui > 0.5
    params["noise_v"] = [1e-4] * 4
    assert model.horizontal_opening(params, codes, noise_v=0.004).width_ui == 0.0
    with pytest.raises(model.ModelError):
        model.bathtub(params, codes, noise_v=-1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_residual_offset_moves_both_slicers(sign):
    # a 10 mV flat top with 2 mV of noise: 6 mV more offset leaves 4 mV to the nearer rail
    params = flat_top(flat_tables(base()), 0.010, 0.4375)
    params["noise_v"] = [0.002] * 4
    tub = model.bathtub(params, dict(OPEN, tap=0), rj_s=0, dj_s=0, offset_v=sign * 0.006)
    centre = int(np.argmin(np.abs(tub.phase_ui)))
    expected = 0.5 * (ndtr(-0.016 / 0.002) + ndtr(-0.004 / 0.002))
    assert tub.ber_even[centre] == pytest.approx(expected, rel=1e-6)
    assert tub.ber_odd[centre] == pytest.approx(expected, rel=1e-6)


def test_noise_factor_finds_the_width_asked_for():
    # a triangle of +-1 UI, whose opening narrows steadily as the noise grows
    params = single_cursor(flat_tables(base()), 0.030)
    params["noise_v"] = [0.002] * 4
    codes = dict(OPEN, tap=0)
    factor = model.noise_factor(params, codes, 0.08, 0.002)
    assert model.horizontal_opening(params, codes, noise_v=factor * 0.002).width_ui >= 0.08
    assert model.horizontal_opening(params, codes, noise_v=1.01 * factor * 0.002).width_ui < 0.08
    # twice the noise to start from halves the factor
    assert model.noise_factor(params, codes, 0.08, 0.004) == pytest.approx(factor / 2, rel=0.01)
    # an eye already narrower than asked gives a factor under one
    assert model.noise_factor(params, codes, 0.8, 0.002) < 1
    with pytest.raises(model.ModelError):
        model.noise_factor(params, codes, 0.08, 0.0)


def test_opening_of_the_example_lane_is_fast_and_sensible():
    begin = time.perf_counter()
    opening = model.horizontal_opening(base("slow"), dict(OPEN, path=10, trim_e=34, trim_o=3,
                                                          tap=84, tau=1, peak=2, thr=38))
    assert time.perf_counter() - begin < 10
    assert 0.5 < opening.width_ui < 0.75


# Bad inputs

def test_example_parameters_survive_a_file(tmp_path):
    for corner in ("typical", "slow", "fast"):
        path = tmp_path / f"{corner}.json"
        path.write_text(json.dumps(model.example_params(corner)))
        assert model.load(path) == model.example_params(corner)


def test_a_generator_line_and_extra_keys_are_kept(tmp_path):
    params = base()
    params["tap"]["effective_tau_s"] = 4.1e-10
    params["blocks_cpu_s"] = 12.0
    path = tmp_path / "model_typical.json"
    path.write_text("# written by example_params\n" + json.dumps(params))
    loaded = model.load(path)
    assert loaded["tap"]["effective_tau_s"] == 4.1e-10
    assert loaded["blocks_cpu_s"] == 12.0


def drop(key):
    def change(params):
        section, _, name = key.rpartition(".")
        del (params[section] if section else params)[name]
    return change


def setter(key, value):
    def change(params):
        section, _, name = key.rpartition(".")
        (params[section] if section else params)[name] = value
    return change


@pytest.mark.parametrize("change", [
    drop("sample_s"), drop("tap.tau_s"), drop("dac"), drop("coupling.release_mv"),
    setter("format", "ebetail-model-0"), setter("dac.path_mv", [0.0] * 127),
    setter("noise_v", [1e-3, 1e-3, 1e-3]), setter("chain_gain", float("nan")),
    setter("ui_s", -1.0), setter("oversample", 32.5), setter("sample_s", "140p"),
    setter("chain_gain", True), setter("dac.thr_mv", [1.0] * 64),
    setter("tap.bits_even_v", [0.0] * 7), setter("pulse", [1, 2]),
    setter("noise_v", [1e-3, "2e-3", 1e-3, 1e-3]), setter("noise_v", [1e-3, None, 1e-3, 1e-3]),
    setter("noise_v", [1e-3, True, 1e-3, 1e-3]), setter("noise_v", [1e-3, -1e-3, 1e-3, 1e-3]),
])
def test_garbled_parameters_fail(change):
    params = base()
    change(params)
    with pytest.raises(model.ModelError):
        model.load(params)


def test_nan_inside_a_wave_fails():
    params = base()
    params["pulse"]["waves"][2][100] = float("nan")
    with pytest.raises(model.ModelError):
        model.Lane(params)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"format": "ebetail-model-1", ')
    with pytest.raises(model.ModelError):
        model.load(garbled)


@pytest.mark.parametrize("codes", [dict(tau=8), dict(peak=-1), dict(path=128), dict(gain=1),
                                   dict(tap=1.5), dict(mute=True)])
def test_unknown_codes_fail(codes):
    lane = model.Lane(base())
    with pytest.raises(model.ModelError):
        lane.set_codes(**codes)


def test_statistics_need_every_code():
    with pytest.raises(model.ModelError):
        model.horizontal_opening(base(), dict(tap=3))


def test_unknown_pattern_and_corner_fail():
    with pytest.raises(model.ModelError):
        model.Lane(base(), pattern=9)
    with pytest.raises(model.ModelError):
        model.example_params("nominal")


def test_eye_tap_by_convolution_matches_the_tap_one_decision_at_a_time():
    params = base()
    codes = dict(OPEN, path=71, trim_e=3, trim_o=34, tap=92, thr=38)
    bits = prbs.sequence(7, 160)
    still = model.eye(params, codes, bits, jitter=False)
    # a jitter far below a femtosecond takes the other route
    nearly = model.eye(params, codes, bits, rj_s=1e-21, dj_s=0.0)
    assert nearly.volts == pytest.approx(still.volts, abs=1e-9)
    assert nearly.height == pytest.approx(still.height, abs=1e-9)


def test_least_h1_peak_picks_the_smallest_magnitude_in_either_order():
    params = single_cursor(flat_tables(base()), 0.150)
    step = UI / params["oversample"]
    time = step * np.arange(12 * params["oversample"])

    main = np.array(params["pulse"]["waves"][0])
    bump = np.clip(1 - np.abs(time - params["sample_s"] - UI) / UI, 0, None)

    def with_h1(h1):
        return (main + h1 * bump).tolist()

    for values, expected in (([0.02, -0.004, 0.006, -0.03], 1), ([-0.03, 0.006, -0.004, 0.02], 2)):
        params["pulse"]["waves"] = [with_h1(value) for value in values]
        assert model.least_h1_peak(params) == expected


def test_best_tap_code_sits_near_the_least_squares_code():
    params = base()
    codes = dict(OPEN, path=71, trim_e=3, trim_o=34, thr=38)
    code, heights = model.best_tap_code(params, codes, prbs.sequence(7, 240), coarse=16)
    assert heights[code] == max(heights.values())
    assert 80 <= code <= 105


def test_bathtub_agrees_with_errors_counted_on_the_lane():
    # noise raised until about 4e-3 of the bits fail, so 160,000 bits give about 600 errors
    params = base()
    params["noise_v"] = [0.035] * 4
    codes = dict(OPEN, path=71, trim_e=3, trim_o=34, tap=92, thr=38)
    tub = model.bathtub(params, codes, rj_s=0, dj_s=0)
    centre = int(np.argmin(np.abs(tub.phase_ui)))
    lane = model.Lane(params, pattern=31, jitter=False, settled=True)
    lane.set_codes(**codes)
    errors = bits = 0
    for index in range(20000):
        d, _ = lane.word()
        if index >= 10:
            sent = lane.sent(8)
            errors += sum(int(d >> i & 1) != sent[i] for i in range(8))
            bits += 8
    assert errors / bits == pytest.approx(0.5 * (tub.ber_even[centre] + tub.ber_odd[centre]), rel=0.15)


def test_cursors_fitted_to_the_lane_match_the_pulse_and_tap():
    # noise-free and error-free, the slicer input is linear in the symbols, and each lag's
    # coefficient is the pulse cursor plus the tap cursor averaged over the two halves
    params = base()
    codes = dict(OPEN, path=71, trim_e=3, trim_o=34, tap=68, tau=1, thr=38)
    lane = model.Lane(params, pattern=31, noise=False, jitter=False, settled=True)
    lane.set_codes(**codes)
    volts = []
    for _ in range(1500):
        lane.word()
        volts += lane.volts
    volts = np.array(volts)
    symbols = 2.0 * lane.sent(volts.size) - 1
    lags = np.arange(-2, 30)
    rows = np.arange(40, volts.size - 3)
    fit = np.linalg.lstsq(np.column_stack([np.ones(rows.size)] + [symbols[rows - m] for m in lags]),
                          volts[rows], rcond=None)[0][1:]
    first, pulse = model.cursors(params, 1)
    even, odd = model.tap_scales(params, 68)
    tap = model.tap_cursors(params, 1, 127)
    expected = np.array([pulse[m - first] + (0.5 * (even + odd) * tap[m - 1] if m >= 1 else 0.0)
                         for m in lags]) / 2
    assert fit == pytest.approx(expected, abs=2e-5)
