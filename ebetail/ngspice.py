"""Running ngspice in batch and reading its binary raw files."""

import contextlib
import fcntl
import os
import re
import subprocess
import tempfile
import threading
import time
from pathlib import Path

import numpy as np

ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                   r"no such command|unable to open|too (few|many) parameters|undefined parameter|"
                   r"could not find a valid modelname|unknown subckt", re.I | re.M)


class SimulationError(RuntimeError):
    pass


SLOT_FOLDER = Path(tempfile.gettempdir()) / f"ebetail-slots-{os.getuid()}"
SLOT_POLL_S = 0.2


def cores():
    return len(os.sched_getaffinity(0))


@contextlib.contextmanager
def slot(count=None, folder=None, first=False):
    """Hold one of COUNT machine-wide slots (one a core by default) while ngspice runs.

    signoff runs every corner and bench side by side, and each may run several decks
    at once, so the slots keep the ngspice processes of all of them to the core count.
    A slot is an flock on a file, so a process that dies frees its slot. A deck that
    asks to go FIRST (the long lane transients, which set the length of the whole run)
    takes the next free slot before any other deck that is waiting."""
    count = count or cores()
    folder = Path(folder or SLOT_FOLDER)
    folder.mkdir(parents=True, exist_ok=True)
    queue = folder / "first"
    queue.mkdir(exist_ok=True)
    ticket = None
    if first:
        ticket = queue / f"{os.getpid()}-{threading.get_ident()}"
        ticket.touch()
    try:
        while True:
            if ticket is None and waiting_first(queue):
                time.sleep(SLOT_POLL_S)
                continue
            for index in range(count):
                handle = open(folder / f"slot{index}", "a")
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    handle.close()
                    continue
                if ticket is not None:
                    ticket.unlink(missing_ok=True)
                    ticket = None
                try:
                    yield index
                finally:
                    fcntl.flock(handle, fcntl.LOCK_UN)
                    handle.close()
                return
            time.sleep(SLOT_POLL_S)
    finally:
        if ticket is not None:
            ticket.unlink(missing_ok=True)


def waiting_first(queue):
    """Whether a live process waits for a slot with a deck that goes first. Tickets of
    processes that are gone are removed, so a killed run blocks nobody."""
    for ticket in queue.iterdir():
        try:
            pid = int(ticket.name.split("-")[0])
            os.kill(pid, 0)
        except (ValueError, ProcessLookupError):
            ticket.unlink(missing_ok=True)
            continue
        except PermissionError:
            pass
        return True
    return False


def workers():
    """Decks a bench may start at once: EBETAIL_WORKERS, or one a core, since the
    slots bound the machine's load."""
    asked = os.environ.get("EBETAIL_WORKERS")
    return max(1, int(asked)) if asked else cores()


def run(deck_text, folder, name, stop=None, first=False):
    """Write NAME.sp in FOLDER, run it, and return the vectors of NAME.raw.

    A run that prints an error, leaves no raw file, or stops short of STOP
    (seconds, for a transient) raises SimulationError, because ngspice can
    abort and still exit 0. FIRST puts the deck ahead of others waiting for a slot."""
    folder = Path(folder)
    deck, raw, log = folder / f"{name}.sp", folder / f"{name}.raw", folder / f"{name}.log"
    deck.write_text(deck_text)
    raw.unlink(missing_ok=True)
    with open(log, "w") as out, slot(first=first):
        done = subprocess.run(["ngspice", "-b", "-r", str(raw), str(deck)], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT, env=os.environ.copy())
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited {done.returncode} on {deck}; see {log}")
    if found := ERROR.search(text):
        raise SimulationError(f"ngspice printed '{found[0].strip()}' on {deck}; see {log}")
    if not raw.is_file():
        raise SimulationError(f"ngspice wrote no raw file for {deck}; see {log}")
    plots = read_raw(raw)
    if stop is not None:
        time = plots[-1]["time"]
        if time[-1] < stop * (1 - 1e-6):
            raise SimulationError(f"{deck} stopped at {time[-1]:.4g} s of {stop:.4g} s; see {log}")
    return plots, text


def read_raw(path):
    """Every plot of a binary raw file, as a list of {vector name: numpy array}."""
    data = Path(path).read_bytes()
    plots, at = [], 0
    if b"Binary:" not in data:
        raise SimulationError(f"{path} is no binary raw file")
    while at < len(data):
        header = {}
        names = []
        while True:
            end = data.index(b"\n", at)
            line = data[at:end].decode("latin-1")
            at = end + 1
            if line.startswith("Variables:"):
                count = int(header["No. Variables"])
                for _ in range(count):
                    end = data.index(b"\n", at)
                    names.append(data[at:end].decode("latin-1").split()[1].lower())
                    at = end + 1
                continue
            if line.startswith("Binary:"):
                break
            if ":" in line:
                key, value = line.split(":", 1)
                header[key.strip()] = value.strip()
        points = int(header["No. Points"])
        complex_values = "complex" in header.get("Flags", "")
        width = 16 if complex_values else 8
        size = points * len(names) * width
        if at + size > len(data):
            raise SimulationError(f"{path} ends inside its data: {len(data) - at} of {size} bytes")
        values = np.frombuffer(data[at:at + size], dtype="<f8")
        at += size
        if complex_values:
            values = values.reshape(points, len(names), 2)
            table = values[:, :, 0] + 1j * values[:, :, 1]
        else:
            table = values.reshape(points, len(names))
        plots.append({name: table[:, index].copy() for index, name in enumerate(names)})
    if not plots:
        raise SimulationError(f"{path} holds no plot")
    return plots
