"""Changes to a model parameter file for the logic's runs (tails, noise, scaling, offsets),
and the least-squares fit of the tap wave to a pulse's tail."""

import copy
import math

TAP_FULL_CODE = 127
FIT_FIRST_LAG = 3
FIT_LAGS = 40


def sample_index(params, cursor):
    """Index in a pulse wave of the sampling instant of cursor (0 the main cursor)."""
    step = params["ui_s"] / params["oversample"]
    index = round((params["sample_s"] - params["pulse"]["t0_s"]) / step) + cursor * params["oversample"]
    length = len(params["pulse"]["waves"][0])
    if not 0 <= index < length:
        raise ValueError(f"cursor {cursor} lies outside the pulse wave ({index} of {length})")
    return index


def cursor(params, peak, k):
    return params["pulse"]["waves"][peak][sample_index(params, k)]


def best_peak(params):
    """Peaking code whose pulse has the least abs(h1), and h1/h0 of each code."""
    ratios = [cursor(params, peak, 1) / cursor(params, peak, 0)
              for peak in range(len(params["pulse"]["waves"]))]
    best = min(range(len(ratios)), key=lambda peak: abs(ratios[peak]))
    return best, ratios


def nearest_tau(params, tail_s):
    """tau code whose fitted time constant lies nearest tail_s."""
    table = params["tap"]["tau_s"]
    return min(range(len(table)), key=lambda code: abs(table[code] - tail_s))


def with_path_offset(params, offset_mv):
    changed = copy.deepcopy(params)
    changed["dac"]["path_mv"] = [value + offset_mv for value in params["dac"]["path_mv"]]
    return changed


def with_trim_beyond(params, slicer, margin_mv=100.0):
    """Raise one slicer's threshold (even, odd or error) at every trim code above the whole
    path DAC reach."""
    changed = copy.deepcopy(params)
    path = params["dac"]["path_mv"]
    key = f"trim_{slicer}_mv"
    trim = params["dac"][key]
    shift = max(path) - min(trim) + margin_mv
    changed["dac"][key] = [value + shift for value in trim]
    return changed


def with_path_beyond(params, margin_mv=100.0):
    """Move the muted lane's level at every path code above every slicer's threshold at
    every trim code, so that the path search ends at its lowest code."""
    changed = copy.deepcopy(params)
    dac = params["dac"]
    path = dac["path_mv"]
    highest = max(max(dac[f"trim_{slicer}_mv"]) for slicer in ("even", "odd", "error"))
    shift = highest - min(path) + margin_mv
    changed["dac"]["path_mv"] = [value + shift for value in path]
    return changed


def with_signal_scale(params, scale):
    """Every pulse times scale."""
    changed = copy.deepcopy(params)
    changed["pulse"]["waves"] = [[scale * value for value in wave] for wave in params["pulse"]["waves"]]
    return changed


def with_h0(params, h0_mv):
    """Every pulse scaled alike, so that h0 at the peaking code of least abs(h1) is h0_mv."""
    peak, _ = best_peak(params)
    return with_signal_scale(params, h0_mv * 1e-3 / cursor(params, peak, 0))


def threshold_overdrive_scale(params, overdrive):
    """Pulse scale that puts the level of a 1 (half the main cursor, since the model's
    symbols are +-1/2) at overdrive times the threshold DAC's full scale, for the
    smallest main cursor over the peaking codes."""
    least = min(cursor(params, peak, 0) for peak in range(len(params["pulse"]["waves"])))
    if least <= 0:
        raise ValueError("a pulse has no positive main cursor")
    return overdrive * params["dac"]["thr_mv"][-1] * 1e-3 / (least / 2)


def with_tail(params, tail_s, start_cursor=2, share=None):
    """Replace every pulse from cursor start_cursor on by an exponential of time constant
    tail_s, starting at the pulse's own level there or, given SHARE, at share times its h0."""
    changed = copy.deepcopy(params)
    step = params["ui_s"] / params["oversample"]
    start = sample_index(params, start_cursor)
    for peak, wave in enumerate(changed["pulse"]["waves"]):
        level = wave[start] if share is None else share * cursor(params, peak, 0)
        for i in range(start, len(wave)):
            wave[i] = level * math.exp(-(i - start) * step / tail_s)
    return changed


def with_ringing(params, h3_ratio, decay_ui=1.5):
    """Add a damped ringing from h2 on that brings h3 to h3_ratio of h0 in every pulse.

    The ringing is A sin(pi (t - t2) / 2 UI) exp(-(t - t2) / decay), zero at h2 and h4,
    A exp(-1 / decay) at h3 and -A exp(-3 / decay) at h5.
    """
    changed = copy.deepcopy(params)
    oversample = params["oversample"]
    start = sample_index(params, 2)
    for peak, wave in enumerate(changed["pulse"]["waves"]):
        h0 = cursor(params, peak, 0)
        h3 = cursor(params, peak, 3)
        amplitude = (h3_ratio * h0 - h3) / math.exp(-1.0 / decay_ui)
        for i in range(start, len(wave)):
            phase = (i - start) / oversample
            wave[i] += amplitude * math.sin(math.pi * phase / 2) * math.exp(-phase / decay_ui)
    return changed


def with_noise(params, noise_mv):
    """The same rms noise at the slicer input at every peaking code."""
    changed = copy.deepcopy(params)
    changed["noise_v"] = [noise_mv * 1e-3] * len(params["noise_v"])
    return changed


def with_precursor(params, share):
    """Bring h-1 to share times h0 in every pulse.

    A sin^2 window from cursor -2 (or the start of the wave, if later) to the main cursor
    is added, so h0 and everything after it keep their values and the wave stays smooth.
    """
    changed = copy.deepcopy(params)
    main = sample_index(params, 0)
    start = max(0, main - 2 * params["oversample"])
    before = sample_index(params, -1)
    span = main - start
    window = [math.sin(math.pi * (i - start) / span) ** 2 for i in range(start, main)]
    for peak, wave in enumerate(changed["pulse"]["waves"]):
        h0 = cursor(params, peak, 0)
        amplitude = (share * h0 - cursor(params, peak, -1)) / window[before - start]
        for i in range(start, main):
            wave[i] += amplitude * window[i - start]
    return changed


def tap_cursor(params, tau, lag):
    """Full-code tap wave at lag UI after the sampling instant of its decision."""
    step = params["ui_s"] / params["oversample"]
    wave = params["tap"]["waves"][tau]
    index = round((lag * params["ui_s"] - params["tap"]["t0_s"]) / step)
    if not 0 <= index < len(wave):
        raise ValueError(f"lag {lag} lies outside the tap wave ({index} of {len(wave)})")
    return wave[index]


def tap_fit(params, peak, tau):
    """Least-squares fit of the tap wave to the pulse from lag 3 on: (code, rms residual in V).

    The tap wave is negative for a decision of 1, so the fit is of the pulse to minus the
    wave. The code is continuous and may lie beyond full code. The fit stops at FIT_LAGS
    lags or where the shorter wave ends.
    """
    step = params["ui_s"] / params["oversample"]
    pulse_end = ((len(params["pulse"]["waves"][peak]) - 1) * step + params["pulse"]["t0_s"]
                 - params["sample_s"])
    tap_end = (len(params["tap"]["waves"][tau]) - 1) * step + params["tap"]["t0_s"]
    last = min(FIT_FIRST_LAG + FIT_LAGS, int(min(pulse_end, tap_end) / params["ui_s"]))
    if last <= FIT_FIRST_LAG:
        raise ValueError("the pulse or tap wave ends before lag 3")
    lags = range(FIT_FIRST_LAG, last)
    pulse = [cursor(params, peak, lag) for lag in lags]
    tap = [-tap_cursor(params, tau, lag) for lag in lags]
    norm = sum(value * value for value in tap)
    if norm <= 0:
        raise ValueError(f"tap wave at tau code {tau} is empty")
    scale = sum(p * t for p, t in zip(pulse, tap)) / norm
    residual = math.sqrt(sum((p - scale * t) ** 2 for p, t in zip(pulse, tap)) / len(pulse))
    return TAP_FULL_CODE * scale, residual


def least_squares_tap(params, peak, tau):
    """Tap code whose wave best cancels the pulse from lag 3 on, in least squares."""
    return tap_fit(params, peak, tau)[0]


def best_fit_tau(params, peak):
    """tau code whose tap wave, at its least-squares code, leaves the least residual tail."""
    return min(range(len(params["tap"]["waves"])), key=lambda tau: tap_fit(params, peak, tau)[1])


def with_tap_demand(params, code, tail_s=440e-12, peak=1):
    """An exponential tail from h2 whose least-squares tap code, at the tau code nearest it, is code."""
    tau = nearest_tau(params, tail_s)
    shaped = with_tail(params, tail_s)
    scale = code / least_squares_tap(shaped, peak, tau)
    changed = copy.deepcopy(params)
    start = sample_index(params, 2)
    for wave, new in zip(changed["pulse"]["waves"], shaped["pulse"]["waves"]):
        for i in range(start, len(wave)):
            wave[i] = scale * new[i]
    return changed


def apply_changes(params, changes):
    changed = params
    if "path_offset_mv" in changes:
        changed = with_path_offset(changed, changes["path_offset_mv"])
    if changes.get("trim_odd_beyond"):
        changed = with_trim_beyond(changed, "odd")
    if "trim_beyond" in changes:
        changed = with_trim_beyond(changed, changes["trim_beyond"])
    if changes.get("path_beyond"):
        changed = with_path_beyond(changed)
    if "signal_over_threshold" in changes:
        changed = with_signal_scale(changed, threshold_overdrive_scale(changed, changes["signal_over_threshold"]))
    if changes.get("no_light"):
        changed = with_signal_scale(changed, 0.0)
    if "h0_mv" in changes:
        changed = with_h0(changed, changes["h0_mv"])
    if "h3_ratio" in changes:
        changed = with_ringing(changed, changes["h3_ratio"])
    if "tail_s" in changes:
        changed = with_tail(changed, changes["tail_s"], share=changes.get("tail_h2_share"))
    if "noise_mv" in changes:
        changed = with_noise(changed, changes["noise_mv"])
    if "precursor_share" in changes:
        changed = with_precursor(changed, changes["precursor_share"])
    if "tap_demand" in changes:
        changed = with_tap_demand(changed, changes["tap_demand"])
    if "tail_end" in changes:
        table = params["tap"]["tau_s"]
        tail = 0.8 * min(table) if changes["tail_end"] == 0 else 1.25 * max(table)
        changed = with_tail(changed, tail)
    return changed
