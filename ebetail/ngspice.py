"""Running ngspice in batch and reading its binary raw files."""

import contextlib
import fcntl
import functools
import hashlib
import json
import os
import re
import shutil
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


ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"(?im)^\s*\.(?:include|inc|lib)\s+(\S+)")
OSDI = re.compile(r"(?im)^\s*osdi\s+(\S+)")
WORD = re.compile(r"[a-z_][a-z0-9_]*")
LONE_PARAM = re.compile(r"(?i)^\s*\.param\s+([a-z_][a-z0-9_]*)\s*=\s*[^\s{}]+\s*$")
HITS = []
_hits_lock = threading.Lock()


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


def cache_folder():
    """Where finished decks are kept: EBETAIL_DECK_CACHE, none if that is 'off', else
    build/decks of the project."""
    asked = os.environ.get("EBETAIL_DECK_CACHE", "")
    if asked == "off":
        return None
    return Path(asked) if asked else ROOT / "build" / "decks"


def stamp(path):
    """(path, modification time, size) of a file, so that what is read from it can be
    kept until it changes, or None where there is no such file."""
    try:
        stat = os.stat(path)
    except OSError:
        return None
    return str(path), stat.st_mtime_ns, stat.st_size


@functools.lru_cache(maxsize=256)
def _digest(stamped):
    return hashlib.sha256(Path(stamped[0]).read_bytes()).hexdigest()


@functools.lru_cache(maxsize=64)
def _words(stamped):
    return frozenset(WORD.findall(Path(stamped[0]).read_text(errors="replace").lower()))


def file_digest(path):
    stamped = stamp(path)
    return _digest(stamped) if stamped else "missing"


def file_words(path):
    stamped = stamp(path)
    return _words(stamped) if stamped else frozenset()


def effective_text(deck_text, included):
    """The deck without what ngspice does nothing with: its title line, comment lines,
    and a .param line of one name that nothing else in the deck or in the INCLUDED
    files names. signoff's header for a light level has such a line."""
    body = [line for line in deck_text.splitlines()[1:] if not line.lstrip().startswith("*")]
    counts = {}
    for line in body:
        for word in set(WORD.findall(line.lower())):
            counts[word] = counts.get(word, 0) + 1
    kept = []
    for line in body:
        found = LONE_PARAM.match(line)
        if found:
            name = found[1].lower()
            if counts.get(name, 0) == 1 and not any(name in file_words(path) for path in included):
                continue
        kept.append(line)
    return "\n".join(kept)


def deck_key(deck_text, folder):
    """A digest of everything a batch run reads: the deck as effective_text() gives it,
    the files it includes, the start-up file that loads the device models, and the
    ngspice binary."""
    included = []
    for name in INCLUDE.findall(deck_text):
        path = Path(name.strip("'\""))
        included.append(path if path.is_absolute() else Path(folder) / path)
    digest = hashlib.sha256(effective_text(deck_text, included).encode())
    for path in included:
        digest.update(f"\0{path}\0{file_digest(path)}".encode())
    for init in (Path(os.environ.get("SPICE_USERINIT_DIR") or Path.home()) / ".spiceinit", Path(folder) / ".spiceinit"):
        digest.update(f"\0{file_digest(init)}".encode())
        text = init.read_text(errors="replace") if init.is_file() else ""
        for model in OSDI.findall(text):
            digest.update(f"\0{model}\0{file_digest(model)}".encode())
    binary = shutil.which("ngspice") or "missing"
    digest.update(f"\0{binary}\0{file_digest(binary)}".encode())
    return digest.hexdigest()


def launch(deck, raw, log, first):
    """Run ngspice in batch on DECK in a slot; returns its exit code and CPU seconds."""
    with open(log, "w") as out, slot(first=first):
        process = subprocess.Popen(["ngspice", "-b", "-r", str(raw), str(deck)], cwd=deck.parent, stdout=out,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def execute(deck_text, folder, name, first=False):
    """Write NAME.sp in FOLDER and run it, leaving NAME.log and NAME.raw beside it.

    A deck that ran before with the same effective text, included files and ngspice is
    not run again: its log and raw file come from the deck cache, so benches that simulate the
    same block at the same corner share one run. A run of a deck that another bench
    has started waits for it to end. An exit by a signal is not kept."""
    folder = Path(folder)
    deck, raw, log = folder / f"{name}.sp", folder / f"{name}.raw", folder / f"{name}.log"
    deck.write_text(deck_text)
    raw.unlink(missing_ok=True)
    store = cache_folder()
    if store is None:
        returncode, cpu = launch(deck, raw, log, first)
        return Outcome(returncode, log.read_text(errors="replace"), cpu)

    store.mkdir(parents=True, exist_ok=True)
    key = deck_key(deck_text, folder)
    entry = store / key
    with open(store / f"{key}.lock", "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (entry / "outcome.json").is_file():
            kept = json.loads((entry / "outcome.json").read_text())
            shutil.copyfile(entry / "log", log)
            if (entry / "raw").is_file():
                shutil.copyfile(entry / "raw", raw)
            with _hits_lock:
                HITS.append((name, float(kept["cpu_s"])))
            return Outcome(int(kept["returncode"]), log.read_text(errors="replace"), 0.0)

        returncode, cpu = launch(deck, raw, log, first)
        if returncode >= 0:
            staging = store / f"{key}.{os.getpid()}.{threading.get_ident()}"
            shutil.rmtree(staging, ignore_errors=True)
            staging.mkdir()
            shutil.copyfile(log, staging / "log")
            if raw.is_file():
                shutil.copyfile(raw, staging / "raw")
            (staging / "outcome.json").write_text(json.dumps({"returncode": returncode, "cpu_s": cpu, "deck": name}))
            os.rename(staging, entry)
        return Outcome(returncode, log.read_text(errors="replace"), cpu)


def cache_hits():
    """(decks read from the deck cache, the CPU seconds they took when they ran)."""
    with _hits_lock:
        return len(HITS), sum(cpu for _, cpu in HITS)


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
