#!/usr/bin/env python3
"""Tap bench: h0 at the slicer input and the IIR tap's cursor h2 at every code, on transistors under the mismatch draw."""

import copy
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ebetail import blocks, mismatch  # noqa: E402
from ebetail.bench import BenchFailed, cpu_figures, cpu_seconds, figure, log  # noqa: E402
from ebetail.corner import OPERATING_POINT_OPTIONS  # noqa: E402
from ebetail.ngspice import SimulationError, workers  # noqa: E402
from ebetail.tail import cover, cursors, fit_tail, nearest_code  # noqa: E402

UI = 62.5e-12
TAP_CODES = 128
TARGET_TAU = 440e-12
NOMINAL_TAU_CODE = 3
CARRY_SEEDS = range(101, 121)
# The five upper bits turn on 31 segments of four units as a thermometer, so every
# fourth step trades three units for four. The seeds run one of those steps, where the
# row buses change over as well, because three of them cost 170 CPU s a corner with the
# decoder in every copy. The lane's draw has every step in its code table.
CARRIES = (63,)
HALVES = ("even", "odd")
CLOCK_CYCLES = 10
CLOCK_FIRST_EDGE = 0.2e-9
CLOCK_RAMP = 25e-12
SLICER_STEP = 3e-12
# At 3 ps the fast clock-to-q deck stopped with 'timestep too small' and ran again at
# 1.5 ps, as the slicer tracking decks do, so fast starts at 1.5 ps.
SLICER_STEPS = {"fast": 1.5e-12}
TAP_BLOCKS = ["xbias", "xsum", "xtap"]
# At the block simulations' 4 ps largest step, six of the eight typical tap pulses stopped
# with 'timestep too small' and ran again at 2 ps, so the bench starts them at 2 ps.
TAP_PULSE_STEP = 2e-12
# Only h2 is read from the code-0 pulse, so it stops 4 UI after the switch. ngspice takes
# the same steps up to a stop whatever the stop: a tap pulse at typical stopped after 4 UI
# matched the first 4 UI of its 36 UI run exactly, in 6 of its 17 CPU s.
ZERO_PULSE_UI = 4
# h2 over the settled step is about 30% lower at full code than at small codes, where
# the transconductor is linear, so the step and zero figures take the larger of that
# ratio at full code and at this code.
SMALL_CODE = 16
# The sweep starts 200 times under the slowest pole that the RC spread allows (tau code 7
# at slow, about 200 MHz), so its first point stands for DC within 0.003%.
POLE_SWEEP = "dec 20 1meg 10g"
POLE_PHASE_DEG = (35.0, 55.0)
POLE_FLAT = 10
# The pole is read at a quarter of full code. At full code, with both decisions on one
# side, the input of the transconductor on that side is nearly off and the tail's AC
# reaches the RC node through its gate, and at slow code 3 read 440 ps where the
# transient pulse's tail gives 600 ps. At code 32 the two agree within 3%.
POLE_CODE = 32
CODES_PER_DECK = 8
# On 8 to 32 copies the sparse solver took 2 to 15 s a code for the operating point and
# KLU 0.6 s, with the same levels within 1 nV.
SOLVER = ".option klu"
# The settled tables go straight to source stepping. Their decks skip the plain start
# (noopiter), which meets a singular matrix at the neutralisation devices, and dynamic
# gmin stepping then took 90 to 200 s on six of the 16 fast decks. Source stepping
# takes 6 s a deck at slow and 11 to 16 s at fast. Its levels lie within 0.07 mV (0.05
# LSB, inside reltol) of the gmin-stepped ones, and at slow the step, zero and carry
# figures agreed to four digits. A deck where it fails runs again with the usual starts.
SETTLED_STARTS = [".option gminsteps=0", *OPERATING_POINT_OPTIONS]
# h0 of every part. The pulse peaks about 1.5 UI after the light steps up, so 4 UI hold
# h0 and h1. KLU halved the CPU of these decks (source stepping was needed without it)
# and moved h0 by under 2 uV (ebetail/blocks.py short_pulse, which starts the light
# 0.1 ns after the operating point).
H0_PULSE_UI = 4
# Path code of a part: a staircase of every eighth positive code (and of the negative
# ones when code 0 is the nearest), then the codes within PATH_WINDOW of the nearest.
# The slicer input saturates about 20 codes from the null, so the coarse levels place
# the null but cannot predict it.
PATH_STRIDE = 8
PATH_WINDOW = 4
PATH_MAGNITUDE = 63
PATH_SIGN = 64
PATH_WALKS = 4


# figure arithmetic

def sample(time, response, instant, label):
    """RESPONSE at INSTANT, which must lie inside the run."""
    time = np.asarray(time, dtype=float)
    if not time.size or not time[0] <= instant <= time[-1]:
        raise BenchFailed(f"{label} ends before {instant * 1e12:.1f} ps")
    return float(np.interp(instant, time, response))


def least_h1_code(main, first):
    """The peaking code whose pulse has the least abs(h1)/h0; the lower code on a tie."""
    if not main or len(main) != len(first):
        raise BenchFailed("no pulse, or unequal h0 and h1 lists, to choose a peaking code from")
    if not all(h0 > 0 for h0 in main):
        raise BenchFailed(f"main cursors of the peaking codes: {main}")
    ratios = [abs(h1) / h0 for h0, h1 in zip(main, first)]
    if not all(math.isfinite(r) for r in ratios):
        raise BenchFailed(f"h1/h0 of the peaking codes: {ratios}")
    return int(np.argmin(ratios))


def peak_walk(h1_of, start, codes=None):
    """The peaking code with the least abs(h1)/h0, walking from START in the direction
    that lowers abs(h1). H1_OF(code) gives h1/h0; more peaking lowers h1, so abs(h1) has
    one minimum over the codes and the walk stops once it rises or changes sign.
    Returns the code, or None where h1/h0 did not fall with peaking over the codes that
    it ran, and {code: h1/h0} of every code that it ran."""
    codes = codes if codes is not None else blocks.PEAK_CODES
    if not 0 <= start < codes:
        raise BenchFailed(f"peaking code {start} is outside 0 to {codes - 1}")
    seen = {start: h1_of(start)}
    best = start
    direction = 1 if seen[start] > 0 else -1
    code = start + direction
    while 0 <= code < codes and seen[best] != 0:
        seen[code] = h1_of(code)
        if not math.isfinite(seen[code]):
            raise BenchFailed(f"h1/h0 at peaking code {code} is {seen[code]}")
        if abs(seen[code]) < abs(seen[best]) or (abs(seen[code]) == abs(seen[best]) and code < best):
            best = code
        if abs(seen[code]) >= abs(seen[code - direction]) or (seen[code] > 0) != (seen[start] > 0):
            break
        code += direction
    ran = [seen[code] for code in sorted(seen)]
    return (best if h1_monotonic(ran) else None), seen


def h1_monotonic(ratios):
    """Whether h1/h0 falls with every step of peaking, as the walk assumes."""
    return all(later < earlier for earlier, later in zip(ratios, ratios[1:]))


def coarse_codes(sign):
    """Every PATH_STRIDE-th code of one sign, and its end code."""
    return [sign | magnitude for magnitude in (*range(0, PATH_MAGNITUDE, PATH_STRIDE), PATH_MAGNITUDE)]


def window(center, sign):
    """Codes of one sign whose magnitude lies within PATH_WINDOW of CENTER."""
    middle = min(PATH_MAGNITUDE, max(0, int(round(center))))
    low, high = max(0, middle - PATH_WINDOW), min(PATH_MAGNITUDE, middle + PATH_WINDOW)
    return [sign | magnitude for magnitude in range(low, high + 1)]


def path_next(levels):
    """Codes still to walk so that the code nearest a null has both neighbours of its
    own sign measured (code 0 counts the negative zero's neighbours as its own), or []
    when the nearest code is settled."""
    best = nulling_choice(levels)
    magnitude, sign = best & (PATH_SIGN - 1), best & PATH_SIGN
    wanted = [sign | m for m in (magnitude - 1, magnitude + 1) if 0 <= m <= PATH_MAGNITUDE]
    if magnitude == 0:
        wanted.append((PATH_SIGN - sign) | 1)
    missing = [code for code in wanted if code not in levels]
    if not missing:
        return []
    codes = window(magnitude, sign) if any(code & PATH_SIGN == sign for code in missing) else window(0, PATH_SIGN - sign)
    return [code for code in codes if code not in levels]


def nulling_choice(levels):
    """The measured path code whose level is nearest zero; the lower code on a tie."""
    if not levels:
        raise BenchFailed("no path code measured")
    codes = sorted(levels)
    values = np.array([levels[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(values)):
        raise BenchFailed(f"path levels {values}")
    return codes[int(np.argmin(np.abs(values)))]


def largest_h0(parts):
    """(label, h0) of the part with the largest main cursor, from {label: h0 (V)}."""
    if not parts:
        raise BenchFailed("no part's h0 to judge against")
    for label, h0 in parts.items():
        if not (math.isfinite(h0) and h0 > 0):
            raise BenchFailed(f"part {label} has h0 {h0}")
    label = max(parts, key=lambda name: parts[name])
    return label, parts[label]


def carry_lsb(step_low, step_high, low):
    """Step across a carry in LSB, from the settled steps at codes LOW and LOW + 1: the
    two codes hold 2 LOW + 1 units between them, which sets the LSB. A positive result
    means the higher code steers more current."""
    units = 2 * low + 1
    lsb = (step_low + step_high) / units
    if not (math.isfinite(lsb) and lsb != 0):
        raise BenchFailed(f"steps {step_low} and {step_high} across the carry give no LSB")
    return (step_high - step_low) / lsb


def least_step(tables):
    """(LSB, half, code) of the most negative step between adjacent codes, from {half:
    settled step of every code}, the LSB being a half's step at full code over 127."""
    least = None
    for half in HALVES:
        steps = np.asarray(tables[half], dtype=float)
        if steps.shape != (TAP_CODES,) or not np.all(np.isfinite(steps)) or steps[-1] == 0:
            raise BenchFailed(f"the {half} half's step table is not {TAP_CODES} finite values with a full step")
        jumps = np.diff(steps) / (steps[-1] / (TAP_CODES - 1))
        code = int(np.argmin(jumps))
        if least is None or jumps[code] < least[0]:
            least = (float(jumps[code]), half, code)
    return least


def least_carry(table):
    """(LSB, seed, half, carry) of the most negative step across a carry, from
    {seed: {half: {carry: (step at carry, step at carry + 1)}}}."""
    least = None
    for seed, halves in table.items():
        for half in HALVES:
            if half not in halves:
                raise BenchFailed(f"seed {seed} has no {half} half")
            for carry, (low, high) in halves[half].items():
                value = carry_lsb(low, high, carry)
                if least is None or value < least[0]:
                    least = (value, seed, half, carry)
    if least is None:
        raise BenchFailed("no carry step to judge")
    return least


def code_figures(steps, h0, scale=1.0):
    """range, zero and step figures (% of h0) from the settled step of every code of one
    half, each times SCALE, the ratio of the half's h2 for one decision to its settled
    step. The steps are signed as the tap makes them: a decision of 1 lowers sp - sn, so
    the range counts the step negated and a tap of the wrong sign gives a negative range."""
    steps = np.asarray(steps, dtype=float)
    if steps.shape != (TAP_CODES,) or not np.all(np.isfinite(steps)):
        raise BenchFailed(f"the step table holds {steps.size} values, not {TAP_CODES} finite ones")
    if not (math.isfinite(h0) and h0 > 0):
        raise BenchFailed(f"h0 is {h0}")
    if not (math.isfinite(scale) and scale > 0):
        raise BenchFailed(f"the ratio of h2 to the settled step is {scale}")
    cursor = scale * steps
    jumps = np.abs(np.diff(cursor))
    worst = int(np.argmax(jumps))
    return {"range_pct": -100 * cursor[-1] / h0, "zero_pct": 100 * abs(cursor[0]) / h0,
            "step_pct": 100 * jumps[worst] / h0, "worst_code": worst}


def h2_figures(tables, h2, h0, small=None):
    """Row 4's figures on the cursor h2 of one decision of one half, from {half: settled
    step of every code} and H2, the even half's h2 at full code. A half's h2 at a code is
    its settled step there times the even half's h2 over its settled step at full code,
    because the RC and the transconductor give both halves the same pulse shape. range
    is the lesser half's, zero and step the worse half's. SMALL, (code, the even half's
    h2 there), gives a second ratio, and zero and step take the larger of the two."""
    full = float(tables["even"][-1])
    if not (math.isfinite(full) and full < 0):
        raise BenchFailed(f"the even half's settled step at full code is {full * 1e3:.4g} mV, not negative")
    if not (math.isfinite(h2) and h2 < 0):
        raise BenchFailed(f"the even half's h2 at full code is {h2 * 1e3:.4g} mV, not negative")
    scale = h2 / full
    step_scale = scale
    if small is not None:
        code, h2_small = small
        settled = float(tables["even"][code])
        if not (math.isfinite(settled) and settled < 0 and math.isfinite(h2_small) and h2_small < 0):
            raise BenchFailed(f"the even half at code {code}: h2 {h2_small * 1e3:.4g} mV, settled step {settled * 1e3:.4g} mV")
        step_scale = max(scale, h2_small / settled)
    found = {half: code_figures(tables[half], h0, scale) for half in HALVES}
    small_found = {half: code_figures(tables[half], h0, step_scale) for half in HALVES}
    lesser = min(HALVES, key=lambda half: found[half]["range_pct"])
    zero = max(HALVES, key=lambda half: small_found[half]["zero_pct"])
    step = max(HALVES, key=lambda half: small_found[half]["step_pct"])
    return {"range_pct": found[lesser]["range_pct"], "zero_pct": small_found[zero]["zero_pct"],
            "step_pct": small_found[step]["step_pct"], "worst_code": small_found[step]["worst_code"],
            "worst_half": step, "scale": scale, "step_scale": step_scale}


def worst_carry(table, h0):
    """(% of h0, seed, half, carry) of the largest step across a carry, from
    {seed: {half: {carry: step from code carry to carry + 1 (V)}}}."""
    worst = None
    for seed, halves in table.items():
        for half in HALVES:
            if half not in halves:
                raise BenchFailed(f"seed {seed} has no {half} half")
            for carry, jump in halves[half].items():
                share = 100 * abs(jump) / h0
                if not math.isfinite(share):
                    raise BenchFailed(f"seed {seed}, {half} half, carry {carry}: step {jump}")
                if worst is None or share > worst[0]:
                    worst = (share, seed, half, carry)
    if worst is None:
        raise BenchFailed("no carry step to judge")
    return worst


def dominant_pole(frequency, transfer):
    """Time constant (s) of the pole that sets TRANSFER's roll-off, where its magnitude
    falls 3 dB under that at the lowest frequency. The two points about the crossing
    each give sqrt(1/m^2 - 1)/w, and a phase there far from 45 degrees means the
    roll-off is no single dominant pole."""
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != transfer.shape or frequency.size < 8:
        raise BenchFailed(f"{frequency.size} frequencies and {transfer.size} transfer values, at least 8 of each wanted")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(transfer))):
        raise BenchFailed("the transfer or its frequencies are not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise BenchFailed("the frequencies are not positive and rising")
    if transfer[0] == 0:
        raise BenchFailed("the transfer is zero at the lowest frequency")
    relative = transfer / transfer[0]
    magnitude = np.abs(relative)
    below = np.nonzero(magnitude < 2 ** -0.5)[0]
    if not below.size:
        raise BenchFailed(f"the transfer stays within 3 dB up to {frequency[-1]:.3g} Hz")
    k = int(below[0])
    if frequency[k] < POLE_FLAT * frequency[0]:
        raise BenchFailed(f"the transfer is 3 dB down by {frequency[k]:.3g} Hz, too near the sweep's start")
    pair = slice(k - 1, k + 1)
    omega = 2 * np.pi * frequency[pair]
    taus = np.sqrt(1 / magnitude[pair] ** 2 - 1) / omega
    share = (np.log(magnitude[k - 1]) - np.log(2 ** -0.5)) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    tau = float(taus[0] + share * (taus[1] - taus[0]))
    corner_hz = 1 / (2 * np.pi * tau)
    phase = -np.degrees(np.interp(np.log(corner_hz), np.log(frequency[pair]), np.unwrap(np.angle(relative[pair]))))
    low, high = POLE_PHASE_DEG
    if not low <= phase <= high:
        raise BenchFailed(f"the phase at the -3 dB point is {phase:.1f} degrees, not one dominant pole")
    return tau


def levels(point, labels):
    """sp - sn of each copy of LABELS in one operating point."""
    found = {}
    for label in labels:
        plus, minus = f"v(sp_{label})", f"v(sn_{label})"
        if plus not in point or minus not in point:
            raise BenchFailed(f"the operating point lacks {plus} or {minus}")
        value = float(np.real(point[plus][0] - point[minus][0]))
        if not math.isfinite(value):
            raise BenchFailed(f"copy {label} gives {value}")
        found[label] = value
    return found


# simulations

def tap_pole(corner, tau, common):
    """Time constant of the tap's RC at a tau code, from its dominant pole.

    Both decisions steer POLE_CODE into one side of the RC and an AC part on the
    reference current moves every DAC unit, so the steering stays switched as in use.
    We read the RC nodes against nbias, because at sp - sn the same drive reaches the
    summer and transconductor tails, a path about as large as the tap's with no RC."""
    vdd = corner.vdd
    supply = corner.supply()
    references = [index for index, line in enumerate(supply) if line.split()[:1] == ["iref"]]
    if len(references) != 1:
        raise BenchFailed(f"the supply lines hold {len(references)} reference sources, not one to drive")
    supply[references[0]] += " ac 1u"
    body = [*supply, f"vgp gain_outp 0 {common:.5f}", f"vgn gain_outn 0 {common:.5f}",
            f"vde de_src 0 {vdd}", "rde de_src de 100", "vdeb deb_src 0 0", "rdeb deb_src deb 100",
            f"vdo do_src 0 {vdd}", "rdo do_src do 100", "vdob dob_src 0 0", "rdob dob_src dob 100",
            *corner.codes({"tap": POLE_CODE, "tau": tau}), SOLVER,
            ".save v(nbias) v(xtap.ra) v(xtap.rb)", f".ac {POLE_SWEEP}"]
    plots = corner.run(f"pole{tau}", corner.deck(f"IIR tap pole, tau code {tau}", TAP_BLOCKS, body))
    sweep = plots[-1]
    missing = [name for name in ("frequency", "v(nbias)", "v(xtap.ra)", "v(xtap.rb)") if name not in sweep]
    if missing:
        raise BenchFailed(f"pole{tau}: the AC sweep lacks {', '.join(missing)}")
    transfer = (sweep["v(xtap.ra)"] - sweep["v(xtap.rb)"]) / sweep["v(nbias)"]
    return dominant_pole(np.real(sweep["frequency"]), transfer)


def settled_levels(corner, name, title, common, tau, copies, solver=SOLVER):
    """sp - sn of the tap on its summer for each copy {label: (tap code, even decision,
    odd decision)}, all under the same draw, from one DC operating point.

    A .dc sweep of the codes needed gmin stepping at every point (1.6 s a point on two
    copies), because Newton did not follow a code buffer through its trip even in
    1 mV steps. Transient staircases missed the operating points by 10 to 45 uV, and
    still by 18 to 26 uV with Gear integration. A deck that fails with KLU runs again
    a code at a time with the default solver."""
    vdd = corner.vdd
    body = [*corner.supply(), f"vgp gain_outp 0 {common:.5f}", f"vgn gain_outn 0 {common:.5f}",
            *(line for line in corner.codes({"tau": tau}) if not line.startswith(("vc_tap", "rc_tap"))),
            ".option noopiter", solver]
    rename, extra, saved = {}, [], []
    for code in sorted({code for code, _, _ in copies.values()}):
        for bit in range(7):
            level = vdd if (code >> bit) & 1 else 0.0
            body += [f"vc_tap{bit}_{code} c_tap{bit}_{code} 0 {level}", f"rc_tap{bit}_{code} c_tap{bit}_{code} tap{bit}_{code} 1k"]
    for index, (label, (code, even, odd)) in enumerate(copies.items()):
        nets = {pin: f"{pin}_{label}" for pin in ("sp", "sn", "de", "deb", "do", "dob")}
        nets.update({f"tap{bit}": f"tap{bit}_{code}" for bit in range(7)})
        for pin, level in (("de", even), ("deb", 1 - even), ("do", odd), ("dob", 1 - odd)):
            body += [f"v{pin}_{label} {pin}_src_{label} 0 {vdd * level}", f"r{pin}_{label} {pin}_src_{label} {nets[pin]} 100"]
        saved += [f"v({nets['sp']})", f"v({nets['sn']})"]
        if index == 0:
            rename = {"xsum": {"sp": nets["sp"], "sn": nets["sn"]}, "xtap": nets}
        else:
            extra += [(f"xsum_{label}", "xsum", {"sp": nets["sp"], "sn": nets["sn"]}), (f"xtap_{label}", "xtap", nets)]
    text = corner.deck(title, TAP_BLOCKS, [*body, ".save " + " ".join(saved), ".op"], rename, extra)
    try:
        plots = corner.run(name, text, options=SETTLED_STARTS if solver == SOLVER else None)
    except SimulationError as error:
        codes = sorted({code for code, _, _ in copies.values()})
        if solver != SOLVER or len(codes) < 2:
            raise
        corner.retries.append(f"{name}: {error}; again a code at a time with the default solver")
        found = {}
        for code in codes:
            alone = {label: entry for label, entry in copies.items() if entry[0] == code}
            found.update(settled_levels(corner, f"{name}_c{code}", f"{title}, code {code}", common, tau, alone, solver=""))
        return found
    return levels(plots[-1], copies)


def code_groups(count=TAP_CODES, size=CODES_PER_DECK):
    return [list(range(start, min(start + size, count))) for start in range(0, count, size)]


def code_steps(corner, common, tau, codes):
    """{half: {code: settled step (V)}} of each of CODES, one half steered to 1 and the
    other held at 0, against both at 0."""
    copies = {}
    for code in codes:
        copies[f"zero{code}"] = (code, 0, 0)
        copies[f"even{code}"] = (code, 1, 0)
        copies[f"odd{code}"] = (code, 0, 1)
    found = settled_levels(corner, f"tapcodes{codes[0]}", f"IIR tap, settled step of codes {codes[0]} to {codes[-1]}, "
                           f"tau code {tau}", common, tau, copies)
    return {half: {code: found[f"{half}{code}"] - found[f"zero{code}"] for code in codes} for half in HALVES}


def step_table(parts):
    """{half: the step of every code in code order} from {half: {code: step}} parts."""
    tables = {half: {} for half in HALVES}
    for part in parts:
        for half in HALVES:
            if half not in part:
                raise BenchFailed(f"a part of the step table has no {half} half")
            for code, step in part[half].items():
                if code in tables[half]:
                    raise BenchFailed(f"code {code} of the {half} half was measured twice")
                tables[half][code] = step
    for half, table in tables.items():
        if sorted(table) != list(range(TAP_CODES)):
            raise BenchFailed(f"{len(table)} codes of the {half} half measured, not the {TAP_CODES} codes 0 to {TAP_CODES - 1}")
    return {half: np.array([table[code] for code in range(TAP_CODES)]) for half, table in tables.items()}


def carry_steps(corner, common, tau):
    """{half: {carry: (step(carry), step(carry + 1))}} of each half alone, the other at 0."""
    codes = [code for carry in CARRIES for code in (carry, carry + 1)]
    copies = {}
    for code in codes:
        for state, (even, odd) in (("zero", (0, 0)), ("even", (1, 0)), ("odd", (0, 1))):
            copies[f"{state}{code}"] = (code, even, odd)
    found = settled_levels(corner, f"tapcarry_s{corner.seed}", f"IIR tap carries, seed {corner.seed}", common, tau, copies)
    steps = {}
    for half in HALVES:
        step = {code: found[f"{half}{code}"] - found[f"zero{code}"] for code in codes}
        steps[half] = {carry: (step[carry], step[carry + 1]) for carry in CARRIES}
    return steps


def path_levels(corner, name, codes):
    """{code: slicer-input differential under mute} of CODES, all of one sign, from one
    staircase as in the block simulations' path sweep, and the common modes at the first."""
    vdd = corner.vdd
    if len({code & PATH_SIGN for code in codes}) != 1:
        raise BenchFailed(f"{name}: path codes {codes} mix signs in one staircase")
    tia = 0.483 * vdd
    body = [*corner.supply(), *corner.mute(vdd), f"vtia tia_out 0 {tia:.4f}", f"vrep rep_filt 0 {tia:.4f}",
            "vde de 0 0", f"vdeb deb 0 {vdd}", "vdo do 0 0", f"vdob dob 0 {vdd}",
            *corner.codes({"tau": 3, "peak": blocks.SAMPLE_PEAK_CODE}, swept=("path",)), SOLVER]
    saved = ["v(sp)", "v(sn)", "v(gain_outp)", "v(gain_outn)"]
    skew = {f"c_path{bit}": bit * blocks.PATH_BIT_SKEW for bit in range(7)}
    order = sorted(codes, key=lambda code: code & (PATH_SIGN - 1))
    columns = {f"c_path{bit}": [vdd if (code >> bit) & 1 else 0 for code in order] for bit in range(7)}
    walked, _ = corner.staircase(name, "path DAC under mute", blocks.STATIC, body, columns, saved, blocks.PATH_DWELL,
                                 skew=skew)
    found = {code: float(point["v(sp)"][0] - point["v(sn)"][0]) for code, point in zip(order, walked)}
    first = walked[0]
    common = {"slicer": float(first["v(sp)"][0] + first["v(sn)"][0]) / 2,
              "gain": float(first["v(gain_outp)"][0] + first["v(gain_outn)"][0]) / 2}
    return found, common


def path_search(corner, label):
    """(nulling path code, common modes at code 0) of one part."""
    levels, common = path_levels(corner, f"h0path_{label}", coarse_codes(0))
    if nulling_choice(levels) == 0:
        found, _ = path_levels(corner, f"h0path_{label}_n", coarse_codes(PATH_SIGN))
        levels.update(found)
    for walk in range(PATH_WALKS):
        codes = path_next(levels)
        if not codes:
            return nulling_choice(levels), common
        for sign in sorted({code & PATH_SIGN for code in codes}):
            found, _ = path_levels(corner, f"h0path_{label}_{walk}{'n' if sign else 'p'}",
                                   [code for code in codes if code & PATH_SIGN == sign])
            levels.update(found)
    raise BenchFailed(f"part {label}: no settled nulling path code after {PATH_WALKS} walks")


def part_h0(corner, label, start=None):
    """h0 of one part at its own nulling path code and its least-abs(h1) peaking code.
    With no START every peaking code runs; otherwise the peaking codes are walked from it."""
    path_code, common = path_search(corner, label)
    values = {"path": path_code, "tap": 0, "tau": NOMINAL_TAU_CODE}
    pulses = {}

    def ratio(peak):
        pulses[peak] = blocks.short_pulse(corner, values, peak, label, H0_PULSE_UI)
        return pulses[peak][1] / pulses[peak][0]

    peak = None if start is None else peak_walk(ratio, start)[0]
    if peak is None:
        for code in range(blocks.PEAK_CODES):
            if code not in pulses:
                ratio(code)
        peak = least_h1_code([pulses[code][0] for code in range(blocks.PEAK_CODES)],
                             [pulses[code][1] for code in range(blocks.PEAK_CODES)])
    monotonic = h1_monotonic([pulses[code][1] / pulses[code][0] for code in sorted(pulses)])
    return {"path_code": path_code, "common": common, "peak_code": peak, "h0": pulses[peak][0], "monotonic": monotonic,
            "pulses": {p: list(v) for p, v in sorted(pulses.items())}}


def clock_pwl(vdd, inverted, edges):
    low, high = (vdd, 0.0) if inverted else (0.0, vdd)
    points = [(0.0, low)]
    for k in range(edges):
        t = CLOCK_FIRST_EDGE + k * UI - CLOCK_RAMP / 2
        before, after = (low, high) if k % 2 == 0 else (high, low)
        points += [(t, before), (t + CLOCK_RAMP, after)]
    return blocks.pwl(points)


def clock_to_q(corner, common, drive):
    """Mean clock to q of the even slicer behind its clock buffer, its input stepping
    between +DRIVE and -DRIVE each cycle about the slicer common mode, trim code 0."""
    vdd = corner.vdd
    period = 2 * UI
    stop = CLOCK_FIRST_EDGE + (CLOCK_CYCLES + 1) * period
    signs = [1 if k % 2 == 0 else -1 for k in range(CLOCK_CYCLES)]
    step = SLICER_STEPS.get(corner.info.get("corner"), SLICER_STEP)
    points = [(0.0, signs[0] * drive)]
    for k in range(1, CLOCK_CYCLES):
        edge = CLOCK_FIRST_EDGE + k * period
        points += [(edge - 40e-12, signs[k - 1] * drive), (edge - 30e-12, signs[k] * drive)]
    rename = {"xsle": {"sp": "inp", "sn": "inn", "de": "q", "deb": "qb", **{f"trim_e{bit}": "0" for bit in range(6)}}}
    body = [*corner.supply(), f"vclkp clkp_src 0 {clock_pwl(vdd, False, 2 * CLOCK_CYCLES + 2)}", "rclkp clkp_src clk8p 100",
            f"vclkn clkn_src 0 {clock_pwl(vdd, True, 2 * CLOCK_CYCLES + 2)}", "rclkn clkn_src clk8n 100",
            "cckd ckd 0 20f", "cckdb ckdb 0 20f", "cckeload cke 0 6f", "cckoload cko 0 6f",
            f"vdrive drive 0 {blocks.pwl(points)}",
            f"bp srcp 0 v = {common:.5f} + 0.5 * v(drive)", f"bn srcn 0 v = {common:.5f} - 0.5 * v(drive)",
            "rp srcp inp 150", "rn srcn inn 150", "cq q 0 4f", "cqb qb 0 4f",
            ".save v(cke) v(q) v(qb)", f".tran 0.5p {stop:.6e} 0 {step:.3e}"]
    plots = corner.run("clocktoq", corner.deck("even slicer, clock to q", ["xbias", "xckb", "xsle"], body, rename), stop=stop)
    tran = plots[-1]
    return delays(tran["time"], tran["v(cke)"], tran["v(q)"] - tran["v(qb)"], vdd, signs)


def delays(time, clock, q, vdd, signs):
    """Mean time from each rising clock edge to the decision's zero crossing, from the
    second edge on; every decision must follow the sign its cycle was given."""
    edges = blocks.crossings(time, clock, vdd / 2)
    edges = edges[edges > CLOCK_FIRST_EDGE - UI]
    if len(edges) < len(signs):
        raise BenchFailed(f"clock to q: {len(edges)} clock edges, {len(signs)} wanted")
    found = []
    for k in range(1, len(signs)):
        edge = edges[k]
        after = (time > edge) & (time < edge + 2 * UI)
        if not np.any(after):
            raise BenchFailed(f"clock to q: no samples after edge {k}")
        settled_sign = np.sign(float(np.interp(edge + 2 * UI - 10e-12, time, q)))
        if settled_sign != signs[k]:
            raise BenchFailed(f"clock to q: the slicer decided {settled_sign:+.0f} at edge {k}, not {signs[k]:+d}")
        turned = np.nonzero(np.diff(np.sign(q[after])) != 0)[0]
        if not len(turned):
            raise BenchFailed(f"clock to q: the decision did not change after edge {k}")
        i = np.nonzero(after)[0][turned[0]]
        found.append(float(time[i] + (0 - q[i]) * (time[i + 1] - time[i]) / (q[i + 1] - q[i]) - edge))
    return float(np.mean(found))


def with_seed(corner, seed):
    """The same corner placed under another mismatch seed."""
    other = copy.copy(corner)
    other.seed = seed
    return other


def main():
    corner = blocks.Corner.from_environment()
    count = workers()
    folder = corner.folder
    report = {"corner": corner.info}

    with ThreadPoolExecutor(count) as pool:
        # the lane's part and the part with no draw run every peaking code
        main_job = pool.submit(part_h0, corner, "s1")
        bare_job = pool.submit(part_h0, blocks.without_draw(corner), "nodraw")
        main_part = main_job.result()
        path_code, common, peak_code = main_part["path_code"], main_part["common"], main_part["peak_code"]
        values = {"path": path_code, "tap": 0, "tau": NOMINAL_TAU_CODE}
        log(f"path code {path_code}, slicer common {common['slicer']:.4f} V, gain common {common['gain']:.4f} V")
        long_job = pool.submit(blocks.pulse, corner, values, peak_code)
        pole_jobs = [pool.submit(tap_pole, corner, tau, common["gain"]) for tau in range(blocks.TAU_CODES)]

        # tau code nearest the bench photodiode's 440 ps tail
        taus = [job.result() for job in pole_jobs]
        tau_code = nearest_code(taus, TARGET_TAU)
        tap_job = pool.submit(blocks.tap_pulse, corner, tau_code, common["gain"], step=TAP_PULSE_STEP)
        zero_job = pool.submit(blocks.tap_pulse, corner, tau_code, common["gain"], step=TAP_PULSE_STEP, code=0,
                               length=ZERO_PULSE_UI)
        small_job = pool.submit(blocks.tap_pulse, corner, tau_code, common["gain"], step=TAP_PULSE_STEP, code=SMALL_CODE,
                                length=ZERO_PULSE_UI)
        step_jobs = [pool.submit(code_steps, corner, common["gain"], tau_code, group) for group in code_groups()]
        carry_jobs = {seed: pool.submit(carry_steps, with_seed(corner, seed), common["gain"], tau_code)
                      for seed in CARRY_SEEDS}

        # h0 of every seed, the peaking codes walked from the lane part's own code when
        # h1 falls with peaking in both parts that ran them all
        bare_part = bare_job.result()
        start = peak_code if main_part["monotonic"] and bare_part["monotonic"] else None
        if start is None:
            log("h1/h0 does not fall with every peaking step, so every seed runs every peaking code")
        seed_jobs = {seed: pool.submit(part_h0, with_seed(corner, seed), f"s{seed}", start) for seed in CARRY_SEEDS}

        # h0 at the least-h1 peaking code
        main_cursors = [main_part["pulses"][peak][0] for peak in range(blocks.PEAK_CODES)]
        first_cursors = [main_part["pulses"][peak][1] for peak in range(blocks.PEAK_CODES)]
        h0 = main_part["h0"]
        # clock to q at +-h0/2 differential, the slicer's input at the centre of the eye
        c2q_job = pool.submit(clock_to_q, corner, common["slicer"], h0 / 2)

        long_pulse = long_job.result()
        switch, time, response = tap_job.result()
        zero_switch, zero_time, zero_response = zero_job.result()
        small_switch, small_time, small_response = small_job.result()
        steps = step_table(job.result() for job in step_jobs)
        carries = {seed: job.result() for seed, job in carry_jobs.items()}
        seed_parts = {seed: job.result() for seed, job in seed_jobs.items()}
        c2q = c2q_job.result()

    long_cursors = cursors(long_pulse, blocks.OVERSAMPLE, blocks.PULSE_UI - 4)
    if abs(long_cursors[0] - h0) > 5e-3 * h0:
        raise BenchFailed(f"h0 of the full pulse, {long_cursors[0] * 1e3:.4f} mV, is not that of the short one, "
                          f"{h0 * 1e3:.4f} mV")
    parts = {"s1": h0, "nodraw": bare_part["h0"], **{f"s{seed}": part["h0"] for seed, part in seed_parts.items()}}
    largest_label, largest = largest_h0(parts)
    seed_h0 = [part["h0"] for part in seed_parts.values()]
    figure("h0_mv_no_draw", bare_part["h0"] * 1e3)
    figure("h0_mv_seed_least", min(seed_h0) * 1e3)
    figure("h0_mv_seed_largest", max(seed_h0) * 1e3)
    figure("h0_mv_largest", largest * 1e3)
    log(f"largest h0 in part {largest_label}; no draw at path code {bare_part['path_code']}, peak code "
        f"{bare_part['peak_code']}; seeds at peak codes " + " ".join(str(part["peak_code"]) for part in seed_parts.values()))

    figure("h0_mv", h0 * 1e3)
    figure("peak_code", peak_code)
    for peak, (cursor0, cursor1) in enumerate(zip(main_cursors, first_cursors)):
        figure(f"h0_mv_peak{peak}", cursor0 * 1e3)
        figure(f"h1_pct_peak{peak}", 100 * cursor1 / cursor0)
    figure("path_code", path_code)

    for code, tau in enumerate(taus):
        figure(f"tau{code}_ps", tau * 1e12)
    figure("tau_code", tau_code)
    tap_cursor = np.array([np.interp(switch + k * UI, time, response) for k in range(blocks.TAP_UI - 1)])
    pulse_tau = blocks.tail_tau(tap_cursor)
    figure("tau_pulse_ps", pulse_tau * 1e12)
    log(f"tau code {tau_code}: pulse tail {100 * (pulse_tau / taus[tau_code] - 1):+.2f}% off the pole")

    # Row 4 is judged on the tap's h2 for one decision of one half, read from the
    # sampling instant of the decision on the pulse that a single even 1 gives at full
    # code, over the largest h0 of the parts. The settled step of both halves, the sum
    # of all the tap's cursors, is printed beside it under other names.
    h2 = float(np.interp(switch - c2q + 2 * UI, time, response))
    figure("clock_to_q_ps", c2q * 1e12)
    small_h2 = sample(small_time, small_response, small_switch - c2q + 2 * UI, f"the code-{SMALL_CODE} pulse")
    found = h2_figures(steps, h2, largest, (SMALL_CODE, small_h2))
    # At code 0 no DAC current flows, and what is left at h2 is the steering gates'
    # feedthrough, which only a transient shows, so the zero figure takes the larger of
    # the code-0 pulse and the settled tables.
    zero_h2 = sample(zero_time, zero_response, zero_switch - c2q + 2 * UI, "the code-0 pulse")
    found["zero_pct"] = max(found["zero_pct"], 100 * abs(zero_h2) / largest)
    for name in ("range_pct", "zero_pct", "step_pct"):
        figure(name, found[name])
    figure("zero_pulse_pct", 100 * abs(zero_h2) / largest)
    log(f"largest h2 step in the {found['worst_half']} half, between codes {found['worst_code']} and "
        f"{found['worst_code'] + 1}; h2 is {found['scale']:.4f} of the settled step at full code and "
        f"{found['step_scale']:.4f} for the step and zero figures")
    settled = code_figures(steps["even"] + steps["odd"], largest)
    for name in ("range_pct", "zero_pct", "step_pct"):
        figure(f"settled_{name}", settled[name])
    figure("h1_pct_full", -100 * float(np.interp(switch - c2q + UI, time, response)) / h0)

    tail = fit_tail(long_cursors)
    distance, cover_code = cover(tail, taus)
    figure("tail_ps", tail * 1e12)
    figure("cover_pct", distance)
    log(f"tail nearest tau code {cover_code}")

    jumps = {number: {half: {c: high - low for c, (low, high) in table.items()} for half, table in halves.items()}
             for number, halves in carries.items()}
    share, seed, half, carry = worst_carry(jumps, largest / found["scale"])
    figure("carry_pct", share)
    log(f"largest carry step: seed {seed}, {half} half, codes {carry} to {carry + 1}")
    least, seed, half, carry = least_carry(carries)
    table_least, table_half, table_code = least_step(steps)
    log(f"least carry step over the seeds: {least:.3f} LSB, seed {seed}, {half} half, codes {carry} to {carry + 1}; "
        f"least step of the lane's draw: {table_least:.3f} LSB, {table_half} half, codes {table_code} to {table_code + 1}")
    figure("carry_step_lsb_least", min(least, table_least))

    report.update({"path_code": path_code, "common": common, "h0_v": h0, "peak_code": peak_code,
                   "pulse_cursors_v": list(map(float, long_cursors)), "taus_s": taus, "tau_code": tau_code,
                   "parts": {"s1": main_part, "nodraw": bare_part, **{f"s{seed}": part for seed, part in seed_parts.items()}},
                   "h0_largest_v": largest, "h0_largest_part": largest_label,
                   "tau_pulse_s": pulse_tau,
                   "steps_v": {half: list(map(float, table)) for half, table in steps.items()}, "h2_scale": found["scale"],
                   "zero_h2_v": zero_h2, "small_h2_v": small_h2, "clock_to_q_s": c2q, "h2_v": h2, "tail_s": tail,
                   "carries_v": {str(number): {half: {str(c): list(pair) for c, pair in table.items()}
                                               for half, table in halves.items()} for number, halves in carries.items()},
                   "cpu_s": dict(corner.cpu),
                   "retries": list(corner.retries)})
    (folder / "tap.json").write_text(json.dumps(report, indent=1))
    for name, seconds in sorted(corner.cpu.items()):
        log(f"cpu {name}: {seconds:.1f} s")
    cpu_figures(cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, mismatch.MismatchError, BenchFailed, ValueError, OSError) as error:
        print(f"tap bench failed: {error}", file=sys.stderr)
        sys.exit(1)
