"""Slicer decision thresholds from a bang-bang tracking loop at the bench boundary."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from ebetail.corner import UI, EDGE, SLICER_PINS, crossings, pwl
from ebetail.ngspice import SimulationError

# tracking loop for the slicer thresholds
TRACK_FIRST = (24, 60e-3, 0.8)     # cycles, first step, step ratio: reaches 300 mV from the start
TRACK_CODE = (7, 20e-3, 0.5)       # successive approximation over 40 mV about the last threshold, to 0.3 mV
TRACK_SIGN = (12, 20e-3, 0.6)      # after a sign change, while the array gate settles
SLICER_STEP = 3e-12
CLOCK_TO_Q_CYCLES = 8
CLOCK_TO_Q_DRIVE = 20e-3
CLOCK_RAMP = 25e-12


def track_schedule(period, first_edge, codes, first=TRACK_FIRST, normal=TRACK_CODE, after_sign=TRACK_SIGN, width=6):
    """Cycle plan of a tracking run: for each clock cycle its code and the step that
    the loop may take after that cycle's decision; and each code's cycles. The first
    code and a repeated one get the long search."""
    cycles, segments = [], []
    previous = None
    for index, code in enumerate(codes):
        count, step, ratio = first if code in codes[:index] or index == 0 else (
            after_sign if previous is not None and (code >> (width - 1)) != (previous >> (width - 1)) else normal)
        # The first decision after a code change can still see the old code, and a full
        # first step in the wrong direction left the search short of the new threshold, so
        # each code starts with one cycle that does not move the input.
        cycles.append((code, 0.0))
        begin = len(cycles)
        for k in range(count):
            cycles.append((code, step * ratio ** k))
        segments.append((code, begin, len(cycles)))
        previous = code
    return cycles, segments


def settled(moved, decided, segments, label):
    """(code, threshold) of each segment of a tracking run: the input after the last move
    of the segment, whose decisions must include both signs (else the threshold was out
    of the loop's reach)."""
    table, misses = [], []
    for code, begin, end in segments:
        if end - begin < 2 or end > len(moved):
            raise SimulationError(f"slicer run: {label} has too few cycles at code {code}")
        if decided[begin:end].all() or not decided[begin:end].any():
            misses.append(code)
        table.append((code, float(moved[end - 1])))
    if misses:
        raise SimulationError(f"slicer run: {label} did not settle about its threshold at codes {misses}")
    return table


def slicer_codes(width=6):
    """Trim codes in order of signed value from +max down to -max, so each step is small."""
    top = (1 << (width - 1)) - 1
    return [*range(top, 0, -1), 0, 1 << (width - 1), *((1 << (width - 1)) + m for m in range(1, top + 1))]


SLICER_PARTS = {"e": ("xsle", "cke", 0.0), "o": ("xslo", "cko", UI), "x": ("xslx", "cke", 0.0), "h": ("xslx", "cke", 0.0)}


def thresholds(corner, common, part, codes=None, clock_to_q=True):
    """Decision threshold of one slicer from a bang-bang tracking loop at the bench boundary:
    part 'e', 'o' or 'x' against the slicer's trim code (with its clock to q), part 'h' the
    error slicer against its threshold code. The slicer sits behind its own clock buffer,
    whose other clock pins are replaced by 6 fF each.

    CODES, if given, replaces the full code list; the run then gives {code: threshold}
    for those codes (a repeated code keeps its last value) and no repeat. clock_to_q=False
    leaves out the clock-to-q cycles and gives no clock to q."""
    vdd = corner.vdd
    period = 2 * UI
    first_edge = 0.2e-9
    if codes is not None:
        cycles, segments = track_schedule(period, first_edge, list(codes))
    elif part == "h":
        cycles, segments = track_schedule(period, first_edge, list(range(64)))
    else:
        cycles, segments = track_schedule(period, first_edge, slicer_codes() + [0])
    delay_cycles = CLOCK_TO_Q_CYCLES if clock_to_q else 0
    loops = {part: SLICER_PARTS[part]}
    names = ["xbias", "xckb", SLICER_PARTS[part][0]]
    loads = ["cckoload cko 0 12f"] if part == "o" else ["cckeload cke 0 6f", "cckoload cko 0 6f"]
    total = len(cycles) + delay_cycles + 2
    stop = first_edge + total * period

    def clock(inverted):
        low, high = (vdd, 0.0) if inverted else (0.0, vdd)
        points = [(0.0, low)]
        for k in range(2 * total + 2):
            t = first_edge + k * UI - CLOCK_RAMP / 2
            before, after = (low, high) if k % 2 == 0 else (high, low)
            points += [(t, before), (t + CLOCK_RAMP, after)]
        return pwl(points)

    rename = {}
    body = [*corner.supply(), f"vclkp clkp_src 0 {clock(False)}", "rclkp clkp_src clk8p 100",
            f"vclkn clkn_src 0 {clock(True)}", "rclkn clkn_src clk8n 100", "cckd ckd 0 20f", "cckdb ckdb 0 20f", *loads]
    # The loop moves the input only between 65 and 110 ps after each nominal edge. The
    # clock buffer and a flipping decision take about 60 ps, and a window opening at 50 ps
    # lost a third of the first step after each code change.
    window = (65e-12, 110e-12)
    for key, (instance, clock_net, delay) in loops.items():
        q, qb, trim = SLICER_PINS[instance]
        nets = {"sp": f"inp_{key}", "sn": f"inn_{key}", q: f"q_{key}", qb: f"qb_{key}"}
        for bit in range(6):
            nets[f"{trim}{bit}"] = f"trim_{key}{bit}"
            nets[f"thr{bit}"] = f"thr_{key}{bit}"
        rename[instance] = nets
        rate = [(0.0, 0.0)]
        code_points = {bit: [(0.0, 0.0)] for bit in range(6)}
        for k, (code, step) in enumerate(cycles):
            edge = first_edge + delay + k * period
            open_at, close_at = edge + window[0], edge + window[1]
            level = step / (close_at - open_at - 5e-12) * 1e-9
            rate += [(open_at, 0.0), (open_at + 5e-12, level), (close_at - 5e-12, level), (close_at, 0.0)]
            change = edge + 115e-12
            for bit in range(6):
                value = vdd if (code >> bit) & 1 else 0.0
                if code_points[bit][-1][1] != value:
                    code_points[bit] += [(change, code_points[bit][-1][1]), (change + EDGE, value)]

        # alternating drive about the last threshold, for clock to q
        drive = [(0.0, 0.0)]
        for k in range(delay_cycles):
            edge = first_edge + delay + (len(cycles) + k) * period
            level = CLOCK_TO_Q_DRIVE if k % 2 == 0 else -CLOCK_TO_Q_DRIVE
            drive += [(edge - 40e-12, drive[-1][1]), (edge - 30e-12, level)]

        coded, idle = (f"thr_{key}", f"trim_{key}") if part == "h" else (f"trim_{key}", f"thr_{key}")
        body += [f"vrate_{key} rate_{key} 0 {pwl(rate)}", f"vdrive_{key} drive_{key} 0 {pwl(drive)}",
                 f"ctrack_{key} track_{key} 0 1p", f"rtrack_{key} track_{key} 0 1e12",
                 f"btrack_{key} 0 track_{key} i = -1e-3 * v(rate_{key}) * (v(q_{key}) - v(qb_{key})) / {vdd}",
                 f"bp_{key} srcp_{key} 0 v = {common:.5f} + 0.5 * (v(track_{key}) + v(drive_{key}))",
                 f"bn_{key} srcn_{key} 0 v = {common:.5f} - 0.5 * (v(track_{key}) + v(drive_{key}))",
                 f"rp_{key} srcp_{key} inp_{key} 150", f"rn_{key} srcn_{key} inn_{key} 150",
                 f"cq_{key} q_{key} 0 4f", f"cqb_{key} qb_{key} 0 4f"]
        for bit in range(6):
            body += [f"vc_{coded}{bit} c_{coded}{bit} 0 {pwl(code_points[bit])}",
                     f"rc_{coded}{bit} c_{coded}{bit} {coded}{bit} 1k", f"vc_{idle}{bit} {idle}{bit} 0 0"]
    body += [".ic " + " ".join(f"v(track_{key})=0" for key in loops),
             ".save " + " ".join(f"v(track_{key}) v(q_{key}) v(qb_{key})" for key in loops) + " v(cke) v(cko)",
             f".tran 0.5p {stop:.6e} 0 {SLICER_STEP:.3e}"]
    plots = corner.run(f"slicer_{part}", corner.deck(f"slicer threshold by tracking, {part}", names, body, rename), stop=stop)
    tran = plots[-1]
    time = tran["time"]
    found, delays_q, repeat = {}, {}, {}
    for key, (instance, clock_net, delay) in loops.items():
        edges = crossings(time, tran[f"v({clock_net})"], vdd / 2)
        edges = edges[edges > first_edge + delay - period / 2]
        if len(edges) < len(cycles) + delay_cycles:
            raise SimulationError(f"slicer run: {len(edges)} clock edges at {instance}, {len(cycles)} wanted")
        nominal = first_edge + delay + np.arange(len(cycles)) * period
        moved = np.interp(nominal + window[1] + 3e-12, time, tran[f"v(track_{key})"])
        decided = np.interp(edges + period - 10e-12, time, tran[f"v(q_{key})"] - tran[f"v(qb_{key})"]) > 0
        table = settled(moved, decided, segments, f"{instance} ({key})")
        if codes is not None:
            found[key] = dict(table)
        else:
            found[key] = dict(table[:64])
            if len(table) > 64:
                repeat[key] = table[64][1] - found[key][table[64][0]]
        if not clock_to_q:
            continue

        q = tran[f"v(q_{key})"] - tran[f"v(qb_{key})"]
        delays = []
        for edge in edges[len(cycles) + 1:len(cycles) + CLOCK_TO_Q_CYCLES]:
            after = (time > edge) & (time < edge + period)
            changes = np.nonzero(np.diff(np.sign(q[after])) != 0)[0]
            if len(changes):
                delays.append(float(time[after][changes[0]] - edge))
        if len(delays) < CLOCK_TO_Q_CYCLES // 2:
            raise SimulationError(f"slicer run: {instance} ({key}) did not follow a {CLOCK_TO_Q_DRIVE * 1e3:.0f} mV alternating input")
        delays_q[key] = float(np.mean(delays))
    return found, delays_q, repeat



REFERENCE_SLICERS = {"e": ("xsle", "trim_e"), "o": ("xslo", "trim_o"), "x": ("xslx", "trim_x")}
# The reference nodes settle with about 10 kohm and 20 fF, 0.2 ns, and neighbouring codes
# differ by about 5 mV, so 1.2 ns leaves under 0.02 mV. A .dc sweep of the same deck
# needed gmin stepping at every point and cost 1.6 s a code. With the clocks low each
# slicer's tail node floats and stopped the transient, so every node gets 10 Gohm to
# ground, which moves the references by about 5 uV.
REFERENCE_DWELL = 1.2e-9


def reference_transfer(corner, common, name="references"):
    """refp - refn (V) of each slicer at every raw code, settled in slow transients of the
    three slicers with their inputs held at COMMON and their clocks low. Parts 'e', 'o' and
    'x' step their trim codes together, in order of signed value, with the threshold code
    at 0; part 'h' steps the error slicer's threshold code with its trim at 0, in a run of
    its own because a jump of every trim bit at once stopped the transient. Returns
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
        return corner.staircase(f"{name}_{label}", f"slicer reference nodes, every {label} code", ["xbias", *rename],
                                body, columns, saved, REFERENCE_DWELL, rename)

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
