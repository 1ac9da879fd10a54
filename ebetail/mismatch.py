"""Threshold mismatch draw, keyed by each transistor's hierarchical name.

A device's delvtrand comes from a hash of the seed and its name alone, so the
same transistor gets the same value in every deck of a run, whatever else the
deck holds. place() copies each subcircuit once per placement under a new name
and writes the draw onto every N device line of the copy."""

import hashlib
import re
from dataclasses import dataclass, field
from statistics import NormalDist

SIGMA = 15e-3
SEED = 1

_NORMAL = NormalDist()
_SUBCKT = re.compile(r"(?ims)^[ \t]*\.subckt[ \t]+(\S+)(.*?)^[ \t]*\.ends\b[^\n]*")
_INLINE_COMMENT = re.compile(r"\s[$;].*$")


class MismatchError(ValueError):
    pass


def draw(name, seed=SEED, sigma=SIGMA):
    """delvtrand in volts for the transistor NAME (e.g. 'xlane.xsle.ninp')."""
    digest = hashlib.sha256(f"{seed}/{name.lower()}".encode()).digest()
    uniform = (int.from_bytes(digest[:8], "big") + 0.5) / 2 ** 64
    return sigma * _NORMAL.inv_cdf(uniform)


def logical_lines(text):
    """Lines with '+' continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = _INLINE_COMMENT.sub("", stripped)
        if stripped.startswith("+"):
            if not lines:
                raise MismatchError(f"continuation line with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuits(text):
    """{name: (.subckt line, [logical body lines])} of every .subckt in TEXT."""
    found = {}
    for match in _SUBCKT.finditer(text):
        name = match[1].lower()
        if name in found:
            raise MismatchError(f"subcircuit {name} is defined twice")
        lines = logical_lines(f".subckt {match[1]}{match[2]}")
        found[name] = (lines[0], lines[1:])
    return found


def instance_target(line):
    """(index of the subcircuit token, subcircuit name) of an X line."""
    tokens = line.split()
    index = len(tokens) - 1
    while index > 0 and ("=" in tokens[index] or tokens[index].lower() == "params:"):
        index -= 1
    if index < 1:
        raise MismatchError(f"no subcircuit named on {line!r}")
    return index, tokens[index].lower()


@dataclass
class Placement:
    netlist: str
    instances: str
    draws: dict = field(default_factory=dict)


def place(netlist, instances, prefixes=None, seed=SEED, sigma=SIGMA):
    """Uniquify NETLIST for the deck's top-level INSTANCES.

    PREFIXES maps a top-level instance name to the hierarchical name that it
    stands for (a block deck's 'xs' may be the lane's 'xlane.xsle'); an instance
    not listed stands for itself. Two instances may stand for the same one, and
    then carry the same draw. Returns the copied subcircuits, the instance
    lines rewritten to use them, and every draw by hierarchical name."""
    cells = subcircuits(netlist)
    prefixes = {name.lower(): prefix.lower() for name, prefix in (prefixes or {}).items()}
    copies, draws, used = [], {}, set()

    def copy_name(cell, prefix):
        base = f"{cell}__{re.sub(r'[^a-z0-9_]', '_', prefix)}"
        name, count = base, 1
        while name in used:
            count += 1
            name = f"{base}_{count}"
        used.add(name)
        return name

    def device(line, prefix, seen):
        tokens = line.split()
        if any(token.lower().startswith("delvtrand") for token in tokens):
            raise MismatchError(f"{prefix}: device already carries delvtrand: {line!r}")
        key = f"{prefix}.{tokens[0]}".lower() if prefix else tokens[0].lower()
        if key in seen:
            raise MismatchError(f"two devices named {key}")
        seen.add(key)
        draws[key] = draw(key, seed, sigma)
        return f"{line} delvtrand={draws[key]:.6e}"

    def instance(line, prefix):
        index, cell = instance_target(line)
        if cell not in cells:
            raise MismatchError(f"{prefix or 'top level'}: unknown subcircuit {cell} on {line!r}")
        tokens = line.split()
        here = f"{prefix}.{tokens[0]}".lower() if prefix else tokens[0].lower()
        tokens[index] = expand(cell, here)
        return " ".join(tokens)

    def expand(cell, prefix):
        header, body = cells[cell]
        name = copy_name(cell, prefix)
        ports = header.split(None, 2)
        lines = [f".subckt {name} {ports[2] if len(ports) > 2 else ''}".rstrip()]
        seen = set()
        for line in body:
            kind = line[0].lower()
            if kind == "n":
                lines.append(device(line, prefix, seen))
            elif kind == "x":
                lines.append(instance(line, prefix))
            else:
                lines.append(line)
        lines.append(f".ends {name}")
        copies.append("\n".join(lines))
        return name

    rewritten, top = [], set()
    for line in logical_lines(instances):
        kind = line[0].lower()
        if kind == "x":
            name = line.split()[0].lower()
            index, cell = instance_target(line)
            if cell not in cells:
                raise MismatchError(f"top level: unknown subcircuit {cell} on {line!r}")
            tokens = line.split()
            tokens[index] = expand(cell, prefixes.get(name, name))
            rewritten.append(" ".join(tokens))
        elif kind == "n":
            rewritten.append(device(line, "", top))
        else:
            rewritten.append(line)
    return Placement("\n".join(copies) + "\n", "\n".join(rewritten) + "\n", draws)
