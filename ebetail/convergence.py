"""Convergence time of the logic's codes, taken from the log of their changes."""

from dataclasses import dataclass

# thr and tap keep tracking in READY at the fine step, so they dither by a code or two
HALF_WIDTHS = {"path": 0, "trim_e": 0, "trim_o": 0, "trim_x": 0, "thr": 2, "tap": 2, "tau": 0, "peak": 0}


class ConvergenceError(ValueError):
    """The log gives no convergence time: it is empty or garbled, or a code ends outside its band."""


@dataclass(frozen=True)
class Convergence:
    time: int
    last: str
    entered: dict
    centres: dict


def check_log(changes, names):
    """The change log as a list of (time, codes) with integer times rising strictly."""
    if not isinstance(changes, (list, tuple)) or not changes:
        raise ConvergenceError("the change log is empty")
    rows = []
    for index, row in enumerate(changes):
        if not isinstance(row, (list, tuple)) or len(row) != len(names) + 1:
            raise ConvergenceError(f"change {index} is not a time and {len(names)} codes: {row!r}")
        if any(not isinstance(value, int) or isinstance(value, bool) or value < 0 for value in row):
            raise ConvergenceError(f"change {index} holds a value that is not a count or a code: {row!r}")
        if rows and row[0] <= rows[-1][0]:
            raise ConvergenceError(f"change {index} at {row[0]} does not come after {rows[-1][0]}")
        rows.append((row[0], tuple(row[1:])))
    return rows


def held_longest(rows, index, start, end):
    """The code that column INDEX held longest between START and END, the lower on a tie."""
    durations = {}
    for number, (time, codes) in enumerate(rows):
        until = rows[number + 1][0] if number + 1 < len(rows) else end
        overlap = min(until, end) - max(time, start)
        if overlap > 0:
            durations[codes[index]] = durations.get(codes[index], 0) + overlap
    return max(durations, key=lambda code: (durations[code], -code))


def convergence(changes, end, half_widths, since):
    """When every code entered its final band for good.

    CHANGES holds rows of a time and the codes named in HALF_WIDTHS (in its
    order), one for the first codes and one for each change after. The log
    ends at END. Each code's band is centred on the code it held longest from
    SINCE to END, HALF_WIDTHS codes either side. Times are in the log's own
    unit (clk2 cycles from the logic bench)."""
    names = tuple(half_widths)
    rows = check_log(changes, names)
    for name, width in half_widths.items():
        if not isinstance(width, int) or isinstance(width, bool) or width < 0:
            raise ConvergenceError(f"band half-width of {name} is {width!r}")
    if not all(isinstance(value, int) and not isinstance(value, bool) for value in (end, since)):
        raise ConvergenceError(f"since {since!r} and end {end!r} must be counts")
    if not rows[0][0] <= since < end or end <= rows[-1][0]:
        raise ConvergenceError(f"the window {since} to {end} does not lie within the log, "
                               f"which starts at {rows[0][0]} and changes last at {rows[-1][0]}")

    centres, entered = {}, {}
    for index, name in enumerate(names):
        centre = held_longest(rows, index, since, end)
        inside_since = None
        for time, codes in rows:
            if abs(codes[index] - centre) > half_widths[name]:
                inside_since = None
            elif inside_since is None:
                inside_since = time
        if inside_since is None:
            raise ConvergenceError(f"{name} ends at {rows[-1][1][index]}, outside its band "
                                   f"{centre} ± {half_widths[name]}, so the codes have not converged")
        centres[name] = centre
        entered[name] = inside_since

    last = max(names, key=lambda name: entered[name])
    return Convergence(time=entered[last], last=last, entered=entered, centres=centres)
