"""Slicer decision thresholds from a bang-bang tracking loop at the bench boundary, and
the slicer tables from a few tracked codes on the settled reference nodes."""

from concurrent.futures import ThreadPoolExecutor
from typing import NamedTuple

import numpy as np

from ebetail.corner import UI, EDGE, SLICER_PINS, crossings, pwl, sign_magnitude
from ebetail.ngspice import SimulationError

# searches: waiting cycles, moving cycles, first step, step ratio, least step. Every ratio
# is at least 0.7, above the 0.64 a cycle at which the reference nodes settle at slow, so
# a search keeps up with a threshold that still moves after its code changed. With
# r + r^2 > 1 a search that has crossed the threshold cannot then decide three times one
# way, which settled() takes as a miss. The least step is four times the 0.05 mV by which
# late decisions of a typical run contradicted each other.
TRACK_FIRST = (1, 30, 60e-3, 0.8, 0.2e-3)    # reaches 300 mV from the start
TRACK_CODE = (1, 13, 5e-3, 0.7, 0.2e-3)      # 17 mV about the last threshold
TRACK_WIDE = (1, 20, 20e-3, 0.75, 0.2e-3)    # 80 mV, after a sign change or between anchors
# A code is applied once the last move of the code before is done, 115 ps after that
# cycle's edge, so the first decision on it comes 135 ps later.
CODE_CHANGE = 115e-12
# Largest tracking step. At 3 ps every fast slicer deck stopped with 'timestep too small'
# and ran again at 1.5 ps.
SLICER_STEPS = {"fast": 1.5e-12}
SLICER_STEP = 3e-12
CLOCK_TO_Q_CYCLES = 8
CLOCK_TO_Q_DRIVE = 20e-3
CLOCK_RAMP = 25e-12
FIRST_EDGE = 0.2e-9
# The loop moves the input only between 65 and 110 ps after each nominal edge. The
# clock buffer and a flipping decision take about 60 ps, and a window opening at 50 ps
# lost a third of the first step after each code change.
MOVE_WINDOW = (65e-12, 110e-12)
READ_AFTER = 113e-12


class Unsettled(SimulationError):
    """A tracking run with segments that did not close on their thresholds. TABLE holds
    every segment's (code, V) and MISSES the codes that did not settle; the others stand,
    since a segment is decided before the next code is applied."""

    def __init__(self, message, table, misses):
        super().__init__(message)
        self.table, self.misses = table, misses


class Plan(NamedTuple):
    """cycles: (code, move after that cycle's decision) a clock cycle; segments: (code,
    first and last + 1 moving cycle) a code; edges: nominal decision edges (s); changes:
    (time, code) as each code is applied, the first at 0."""
    cycles: list
    segments: list
    edges: np.ndarray
    changes: list


def track_schedule(period, first_edge, codes, first=TRACK_FIRST, normal=TRACK_CODE, after_sign=TRACK_WIDE, width=6,
                   change_delay=CODE_CHANGE):
    """Plan of a tracking run over CODES. The first code and a repeated one get the FIRST
    search, a change of sign bit AFTER_SIGN and any other code NORMAL. Each code after
    the first is applied CHANGE_DELAY after the edge of the cycle before its waiting
    cycles."""
    cycles, segments, changes = [], [], []
    previous = None
    for index, code in enumerate(codes):
        if index == 0 or code in codes[:index]:
            search = first
        elif (code >> (width - 1)) != (previous >> (width - 1)):
            search = after_sign
        else:
            search = normal
        wait, count, step, ratio, least = search
        changes.append((first_edge + (len(cycles) - 1) * period + change_delay if index else 0.0, code))
        cycles += [(code, 0.0)] * wait
        begin = len(cycles)
        cycles += [(code, max(least, step * ratio ** k)) for k in range(count)]
        segments.append((code, begin, len(cycles)))
        previous = code
    edges = first_edge + np.arange(len(cycles)) * period
    return Plan(cycles, segments, edges, changes)


def settled(moved, decided, segments, label):
    """(code, threshold) of each segment of a tracking run: the middle of its last move,
    between the input at its last decision and after it. The last three decisions must
    include both signs, else the search had not closed on the threshold."""
    table, misses = [], []
    for code, begin, end in segments:
        if end - begin < 3 or end > len(moved) or end > len(decided):
            raise SimulationError(f"slicer run: {label} has too few cycles at code {code}")
        last = decided[end - 3:end]
        if last.all() or not last.any():
            misses.append(code)
        table.append((code, float(moved[end - 2] + moved[end - 1]) / 2))
    if misses:
        raise Unsettled(f"slicer run: {label} did not settle about its threshold at codes {misses}", table, misses)
    return table


def slicer_codes(width=6):
    """Trim codes in order of signed value from +max down to -max, so each step is small."""
    top = (1 << (width - 1)) - 1
    return [*range(top, 0, -1), 0, 1 << (width - 1), *((1 << (width - 1)) + m for m in range(1, top + 1))]


SLICER_PARTS = {"e": ("xsle", "cke", 0.0), "o": ("xslo", "cko", UI), "x": ("xslx", "cke", 0.0), "h": ("xslx", "cke", 0.0)}


def track(corner, common, part, codes, clock_to_q=True, normal=TRACK_CODE):
    """One tracking run of a slicer over CODES (raw): part 'e', 'o' or 'x' against its
    trim code, part 'h' the error slicer against its threshold code. The slicer sits
    behind its own clock buffer, whose other clock pins are replaced by 6 fF each.
    NORMAL is the search of a code that follows a code of the same sign.
    Returns the (code, V) table in run order and the clock to q (s), or None."""
    vdd = corner.vdd
    period = 2 * UI
    instance, clock_net, delay = SLICER_PARTS[part]
    plan = track_schedule(period, FIRST_EDGE + delay, list(codes), normal=normal)
    delay_cycles = CLOCK_TO_Q_CYCLES if clock_to_q else 0
    names = ["xbias", "xckb", instance]
    # 6 fF for each slicer clock pin the deck leaves out: cke drives the even and error
    # slicers, cko the odd one
    loads = ["cckeload cke 0 12f"] if part == "o" else ["cckeload cke 0 6f", "cckoload cko 0 6f"]
    total = len(plan.cycles) + delay_cycles + 2
    stop = FIRST_EDGE + total * period
    step = SLICER_STEPS.get(corner.info.get("corner"), SLICER_STEP)

    def clock(inverted):
        low, high = (vdd, 0.0) if inverted else (0.0, vdd)
        points = [(0.0, low)]
        for k in range(2 * total + 2):
            t = FIRST_EDGE + k * UI - CLOCK_RAMP / 2
            before, after = (low, high) if k % 2 == 0 else (high, low)
            points += [(t, before), (t + CLOCK_RAMP, after)]
        return pwl(points)

    q, qb, trim = SLICER_PINS[instance]
    nets = {"sp": "inp", "sn": "inn", q: "q", qb: "qb"}
    for bit in range(6):
        nets[f"{trim}{bit}"] = f"trim{bit}"
        nets[f"thr{bit}"] = f"thr{bit}"

    # move rate: a step spread over each cycle's window, signed by the decision
    rate = [(0.0, 0.0)]
    for edge, (_, move) in zip(plan.edges, plan.cycles):
        open_at, close_at = edge + MOVE_WINDOW[0], edge + MOVE_WINDOW[1]
        level = move / (close_at - open_at - 5e-12) * 1e-9
        rate += [(open_at, 0.0), (open_at + 5e-12, level), (close_at - 5e-12, level), (close_at, 0.0)]

    # code bits
    first_code = plan.changes[0][1]
    code_points = {bit: [(0.0, vdd if (first_code >> bit) & 1 else 0.0)] for bit in range(6)}
    for when, code in plan.changes[1:]:
        for bit in range(6):
            value = vdd if (code >> bit) & 1 else 0.0
            if code_points[bit][-1][1] != value:
                code_points[bit] += [(when, code_points[bit][-1][1]), (when + EDGE, value)]

    # alternating drive about the last threshold, for clock to q
    drive = [(0.0, 0.0)]
    for k in range(delay_cycles):
        edge = FIRST_EDGE + delay + (len(plan.cycles) + k) * period
        level = CLOCK_TO_Q_DRIVE if k % 2 == 0 else -CLOCK_TO_Q_DRIVE
        drive += [(edge - 40e-12, drive[-1][1]), (edge - 30e-12, level)]

    coded, idle = ("thr", "trim") if part == "h" else ("trim", "thr")
    body = [*corner.supply(), f"vclkp clkp_src 0 {clock(False)}", "rclkp clkp_src clk8p 100",
            f"vclkn clkn_src 0 {clock(True)}", "rclkn clkn_src clk8n 100", "cckd ckd 0 20f", "cckdb ckdb 0 20f", *loads,
            f"vrate rate 0 {pwl(rate)}", f"vdrive drive 0 {pwl(drive)}",
            "ctrack track 0 1p", "rtrack track 0 1e12",
            f"btrack 0 track i = -1e-3 * v(rate) * (v(q) - v(qb)) / {vdd}",
            f"bp srcp 0 v = {common:.5f} + 0.5 * (v(track) + v(drive))",
            f"bn srcn 0 v = {common:.5f} - 0.5 * (v(track) + v(drive))",
            "rp srcp inp 150", "rn srcn inn 150", "cq q 0 4f", "cqb qb 0 4f"]
    for bit in range(6):
        body += [f"vc_{coded}{bit} c_{coded}{bit} 0 {pwl(code_points[bit])}",
                 f"rc_{coded}{bit} c_{coded}{bit} {coded}{bit} 1k", f"vc_{idle}{bit} {idle}{bit} 0 0"]
    body += [".ic v(track)=0", f".save v(track) v(q) v(qb) v({clock_net})",
             f".tran 0.5p {stop:.6e} 0 {step:.3e}"]
    label = f"{instance} ({part})"
    deck = corner.deck(f"slicer threshold by tracking, {part}", names, body, {instance: nets})
    tran = corner.run(f"slicer_{part}", deck, stop=stop)[-1]
    time = tran["time"]
    edges = crossings(time, tran[f"v({clock_net})"], vdd / 2)
    edges = edges[edges > FIRST_EDGE + delay - period / 2]
    if len(edges) < len(plan.cycles) + delay_cycles:
        raise SimulationError(f"slicer run: {len(edges)} clock edges at {instance}, {len(plan.cycles)} wanted")
    moved = np.interp(plan.edges + READ_AFTER, time, tran["v(track)"])
    decision = tran["v(q)"] - tran["v(qb)"]
    decided = np.interp(edges[:len(plan.cycles)] + period - 10e-12, time, decision) > 0
    table = settled(moved, decided, plan.segments, label)
    if not clock_to_q:
        return table, None

    delays = []
    for edge in edges[len(plan.cycles) + 1:len(plan.cycles) + CLOCK_TO_Q_CYCLES]:
        after = (time > edge) & (time < edge + period)
        changes = np.nonzero(np.diff(np.sign(decision[after])) != 0)[0]
        if len(changes):
            delays.append(float(time[after][changes[0]] - edge))
    if len(delays) < CLOCK_TO_Q_CYCLES // 2:
        raise SimulationError(f"slicer run: {label} did not follow a {CLOCK_TO_Q_DRIVE * 1e3:.0f} mV alternating input")
    return table, float(np.mean(delays))


def thresholds(corner, common, part, codes=None, clock_to_q=True):
    """Decision threshold of one slicer at every code by tracking: {part: {code: V}},
    {part: clock to q (s)} and {part: V} by which the first code, tracked again at the
    end, moved (trims only). CODES, if given, replaces the full code list; the run then
    gives the threshold of those codes (a repeated code keeps its last value) and no
    repeat. clock_to_q=False leaves out the clock-to-q cycles and gives no clock to q."""
    if codes is None:
        order = list(range(64)) if part == "h" else slicer_codes() + [0]
    else:
        order = list(codes)
    table, delay = track(corner, common, part, order, clock_to_q)
    found, repeat = dict(table), {}
    if codes is None:
        found = dict(table[:64])
        if part != "h":
            repeat[part] = table[-1][1] - found[0]
    return {part: found}, ({part: delay} if clock_to_q else {}), repeat


REFERENCE_SLICERS = {"e": ("xsle", "trim_e"), "o": ("xslo", "trim_o"), "x": ("xslx", "trim_x")}
# The reference nodes settle with about 10 kohm and 20 fF, 0.2 ns (0.26 ns at slow), and
# neighbouring codes differ by about 5 mV, so 1.5 ns leaves well under 0.05 mV. A .dc sweep of the same deck
# needed gmin stepping at every point and cost 1.6 s a code. With the clocks low each
# slicer's tail node floats and stopped the transient, so every node gets 10 Gohm to
# ground, which moves the references by about 5 uV.
REFERENCE_DWELL = 1.5e-9
# Bits that switch together stopped the transient at fast (timestep too small in a DAC
# gate's stack node at 24 to 23), so each bit changes 10 ps after the one below it.
BIT_SKEW = 10e-12
# At 120 ps the threshold walk at fast stopped in the same way and ran again at 60 ps,
# and with a 1.5 ns dwell the fast trim walk needed 30 ps.
REFERENCE_STEPS = {"fast": 30e-12}
REFERENCE_STEP = 60e-12


def reference_transfer(corner, common, name="references", operating_points=()):
    """refp - refn (V) of each slicer at every raw code, settled in slow transients of the
    three slicers with their inputs held at COMMON and their clocks low. Parts 'e', 'o' and
    'x' step their trim codes together, in order of signed value, with the threshold code
    at 0; part 'h' steps the error slicer's threshold code with its trim at 0, in a run of
    its own because a jump of every trim bit at once stopped the transient. A walk named in
    OPERATING_POINTS ('trim', 'thr') goes straight to DC operating points. Returns
    {part: [64 values by raw code]} and the largest change over the last fifth of a dwell (V)."""
    trims = slicer_codes()
    walks = {"trim": {trim: trims for _, trim in REFERENCE_SLICERS.values()}, "thr": {"thr": list(range(64))}}
    rename = {instance: {"sp": "inp", "sn": "inn"} for instance, _ in REFERENCE_SLICERS.values()}
    saved = [f"v({instance}.{node})" for instance, _ in REFERENCE_SLICERS.values() for node in ("refp", "refn")]

    def walk(label):
        vdd = corner.vdd
        body = [*corner.supply(), f"vinp inp 0 {common:.5f}", f"vinn inn 0 {common:.5f}", "vcke cke 0 0", "vcko cko 0 0",
                ".option rshunt=1e10", *(f"c{pin} {pin} 0 4f" for pin in ("de", "deb", "do", "dob", "ex", "exb")),
                *corner.codes({}, swept=tuple(walks[label]))]
        columns = {f"c_{code}{bit}": [vdd if (value >> bit) & 1 else 0.0 for value in order]
                   for code, order in walks[label].items() for bit in range(6)}
        skew = {f"c_{code}{bit}": bit * BIT_SKEW for code in walks[label] for bit in range(6)}
        title = f"slicer reference nodes, every {label} code"
        if label in operating_points:
            points = corner.sweep(f"{name}_{label}_dc", title, ["xbias", *rename], body, columns, saved, rename)
            return points, points
        try:
            return corner.staircase(f"{name}_{label}", title, ["xbias", *rename], body, columns, saved,
                                    REFERENCE_DWELL, rename, skew=skew,
                                    step=REFERENCE_STEPS.get(corner.info.get("corner"), REFERENCE_STEP))
        except SimulationError as error:
            # Some draws stop the walk at one code change at every step (seed 101's trim walk
            # at fast, in a DAC gate's stack node). The DC operating points of the same deck
            # need gmin stepping at every code, about 1.6 s each, but do not stop.
            corner.retries.append(f"{name}_{label}: {error}; DC operating points instead")
            points = corner.sweep(f"{name}_{label}_dc", title, ["xbias", *rename], body, columns, saved, rename)
            return points, points

    def difference(point, instance):
        return float(point[f"v({instance}.refp)"][0] - point[f"v({instance}.refn)"][0])

    with ThreadPoolExecutor(2) as pool:
        runs = dict(zip(walks, pool.map(walk, walks)))
    found, drift = {}, 0.0
    for key, (instance, _) in REFERENCE_SLICERS.items():
        values = dict(zip(trims, (difference(p, instance) for p in runs["trim"][0])))
        found[key] = [values[code] for code in range(64)]
    found["h"] = [difference(p, REFERENCE_SLICERS["x"][0]) for p in runs["thr"][0]]
    for label, (levels, early) in runs.items():
        for instance, _ in REFERENCE_SLICERS.values():
            drift = max(drift, *(abs(difference(a, instance) - difference(b, instance)) for a, b in zip(levels, early)))
    for key, values in found.items():
        if len(values) != 64 or not all(np.isfinite(values)):
            raise SimulationError(f"{name}: the {key} references are not 64 finite values")
    return found, drift


# Anchors of signed trim codes. Codes 27 and -27 keep the end anchors from fixing the fit
# on their own, so a bad one still shows in its residual.
TRIM_ANCHORS = (31, 27, 20, 12, 5, 0, -5, -12, -20, -27, -31)
THRESHOLD_ANCHORS = (0, 4, 8, 12, 16, 24, 32, 40, 48, 56, 63)
FIT_LIMIT = 0.5e-3


class SlicerTables(NamedTuple):
    """found: {part: threshold (V) at each raw code}; clock_to_q: {'e', 'o', 'x': s};
    repeat: {trim part: V by which code 0 moved when tracked again after the walk};
    residuals: {part: {anchor code: tracked less fitted V}}; drift: the references'
    largest change over the last fifth of a dwell (V)."""
    found: dict
    clock_to_q: dict
    repeat: dict
    residuals: dict
    drift: float


def anchor_codes(part):
    """Raw codes of a part's tracking run: the anchors, and for a trim code 0 again."""
    if part == "h":
        return list(THRESHOLD_ANCHORS)
    return [sign_magnitude(value, 6) for value in TRIM_ANCHORS] + [0]


def fit_terms(part, references):
    """Terms of the fit of the threshold against refp - refn. The threshold code gets a
    quartic: at slow its pair works near weak inversion, where a quadratic left anchors
    1 mV off and a cubic 0.54 mV. The trim DAC drives each sign through its own gates, and a single cubic
    across zero missed a typical full run by 1.3 mV, so a trim gets a cubic on each side
    of zero, the two meeting there."""
    x = np.asarray(references, dtype=float) / 0.1
    if part == "h":
        return np.column_stack([np.ones_like(x), x, x ** 2, x ** 3, x ** 4])
    size = np.abs(x)
    return np.column_stack([np.ones_like(x), x, x ** 2, x ** 3, size, x * size, size ** 3])


def fit_table(part, references, anchors, label):
    """Threshold (V) at each of the 64 codes from the fit of the tracked ANCHORS ({raw
    code: V}) against the settled REFERENCES (refp - refn at each raw code), and each
    anchor's residual (V). An anchor more than FIT_LIMIT off the fit fails."""
    references = np.asarray(references, dtype=float)
    if references.shape != (64,) or not np.all(np.isfinite(references)):
        raise SimulationError(f"{label}: the references are not 64 finite values")
    codes = sorted(anchors)
    values = np.array([anchors[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(values)) or any(code not in range(64) for code in codes):
        raise SimulationError(f"{label}: an anchor is not a finite threshold at a code from 0 to 63")
    terms = fit_terms(part, references)
    if len(codes) <= terms.shape[1]:
        raise SimulationError(f"{label}: {len(codes)} anchors cannot check a fit of {terms.shape[1]} terms")
    coefficients = np.linalg.lstsq(terms[codes], values, rcond=None)[0]
    table = terms @ coefficients
    residuals = {code: float(value - table[code]) for code, value in zip(codes, values)}
    off = {code: round(value * 1e3, 3) for code, value in residuals.items() if abs(value) > FIT_LIMIT}
    if off:
        raise SimulationError(f"{label}: anchors sit more than {FIT_LIMIT * 1e3:g} mV off the fit against "
                              f"refp - refn (code: mV) {off}")
    return [float(value) for value in table], residuals


def slicer_tables(corner, common):
    """Each part's threshold at every raw code, fitted against the settled reference
    nodes on a few tracked anchors, with the clock to q and the repeat of the trims."""
    with ThreadPoolExecutor(1 + len(SLICER_PARTS)) as pool:
        reference_job = pool.submit(reference_transfer, corner, common)
        jobs = {part: pool.submit(track, corner, common, part, anchor_codes(part), part != "h", TRACK_WIDE)
                for part in SLICER_PARTS}
        runs = {part: job.result() for part, job in jobs.items()}
        references, drift = reference_job.result()
    found, delays, repeat, residuals = {}, {}, {}, {}
    for part, (table, delay) in runs.items():
        count = len(THRESHOLD_ANCHORS if part == "h" else TRIM_ANCHORS)
        anchors = dict(table[:count])
        found[part], residuals[part] = fit_table(part, references[part], anchors, f"slicer {part}")
        if part != "h":
            delays[part] = delay
            repeat[part] = table[-1][1] - anchors[0]
    return SlicerTables(found, delays, repeat, residuals, drift)
