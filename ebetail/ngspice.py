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
from typing import NamedTuple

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


class Outcome(NamedTuple):
    returncode: int
    log: str
    cpu_s: float


def launch(deck, raw, log, first):
    """Run ngspice in batch on DECK in a slot; returns its exit code and CPU seconds."""
    with open(log, "w") as out, slot(first=first):
        process = subprocess.Popen(["ngspice", "-b", "-r", str(raw), str(deck)], cwd=deck.parent, stdout=out,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def execute(deck_text, folder, name, first=False):
    """Write NAME.sp in FOLDER and run it in a slot, leaving NAME.log and NAME.raw beside it."""
    folder = Path(folder)
    deck, raw, log = folder / f"{name}.sp", folder / f"{name}.raw", folder / f"{name}.log"
    deck.write_text(deck_text)
    raw.unlink(missing_ok=True)
    returncode, cpu = launch(deck, raw, log, first)
    return Outcome(returncode, log.read_text(errors="replace"), cpu)


def run(deck_text, folder, name, stop=None, first=False, plots=None, cpu=None):
    """Run a deck through execute() and return the plots of NAME.raw and the log.

    A run that prints an error, leaves no raw file, holds other than PLOTS plots, or
    stops short of STOP (seconds, for a transient) raises SimulationError, because
    ngspice can abort and still exit 0. FIRST puts the deck ahead of others waiting for
    a slot. CPU, a dict, gathers the deck's CPU seconds under NAME."""
    folder = Path(folder)
    deck, raw, log = folder / f"{name}.sp", folder / f"{name}.raw", folder / f"{name}.log"
    outcome = execute(deck_text, folder, name, first=first)
    if cpu is not None:
        cpu[name] = cpu.get(name, 0.0) + outcome.cpu_s
    if outcome.returncode != 0:
        raise SimulationError(f"ngspice exited {outcome.returncode} on {deck}; see {log}")
    if found := ERROR.search(outcome.log):
        raise SimulationError(f"ngspice printed '{found[0].strip()}' on {deck}; see {log}")
    if not raw.is_file():
        raise SimulationError(f"ngspice wrote no raw file for {deck}; see {log}")
    result = read_raw(raw)
    if plots is not None and len(result) != plots:
        raise SimulationError(f"{raw} holds {len(result)} plots, not {plots}; see {log}")
    if stop is not None and result[-1]["time"][-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{deck} stopped at {result[-1]['time'][-1]:.4g} s of {stop:.4g} s; see {log}")
    return result, outcome.log


def run_started(text, folder, name, options_list, failed, stop=None, first=False, plots=None, cpu=None):
    """run() with each of OPTIONS_LIST put in before .end in turn while the log matches
    FAILED, a failed operating point. The tries go to NAME.attempts."""
    failures = []
    for options in options_list:
        deck_text = text.replace("\n.end\n", f"\n{options}\n.end\n") if options else text
        try:
            result = run(deck_text, folder, name, stop=stop, first=first, plots=plots, cpu=cpu)
        except SimulationError as error:
            log_text = (Path(folder) / f"{name}.log").read_text(errors="replace")
            if not failed.search(log_text):
                raise
            failures.append(f"{options or 'no option'}: {error}")
            continue
        (Path(folder) / f"{name}.attempts").write_text("\n".join([*failures, f"{options or 'no option'}: converged"]) + "\n")
        return result
    raise SimulationError(f"no start option found the operating point of {name}: " + "; ".join(failures))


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
