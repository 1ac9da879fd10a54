"""Machine-wide ngspice slots, the bench's worker count and the checks of a run."""

import os
import sys
import threading
import time
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ebetail import ngspice  # noqa: E402


def test_slots_hold_the_count(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "SLOT_POLL_S", 0.01)
    held, most, lock = [0], [0], threading.Lock()

    def job():
        with ngspice.slot(2, tmp_path):
            with lock:
                held[0] += 1
                most[0] = max(most[0], held[0])
            time.sleep(0.05)
            with lock:
                held[0] -= 1

    threads = [threading.Thread(target=job) for _ in range(6)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert most[0] == 2
    assert held[0] == 0


def test_slot_is_freed_on_error(tmp_path):
    with pytest.raises(ValueError):
        with ngspice.slot(1, tmp_path):
            raise ValueError("deck failed")
    with ngspice.slot(1, tmp_path) as index:
        assert index == 0


def test_second_slot_while_first_is_held(tmp_path):
    with ngspice.slot(2, tmp_path) as first:
        with ngspice.slot(2, tmp_path) as second:
            assert {first, second} == {0, 1}


def test_workers(monkeypatch):
    monkeypatch.setenv("EBETAIL_WORKERS", "3")
    assert ngspice.workers() == 3
    monkeypatch.setenv("EBETAIL_WORKERS", "0")
    assert ngspice.workers() == 1
    monkeypatch.delenv("EBETAIL_WORKERS")
    assert ngspice.workers() == ngspice.cores()
    monkeypatch.setenv("EBETAIL_WORKERS", "many")
    with pytest.raises(ValueError):
        ngspice.workers()


def test_first_deck_takes_the_next_slot(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "SLOT_POLL_S", 0.01)
    order, lock = [], threading.Lock()

    def job(name, first):
        with ngspice.slot(1, tmp_path, first=first):
            with lock:
                order.append(name)

    with ngspice.slot(1, tmp_path):
        plain = threading.Thread(target=job, args=("plain", False))
        plain.start()
        time.sleep(0.05)
        urgent = threading.Thread(target=job, args=("first", True))
        urgent.start()
        while not list((tmp_path / "first").iterdir()):
            time.sleep(0.01)
    plain.join()
    urgent.join()
    assert order == ["first", "plain"]
    assert not list((tmp_path / "first").iterdir())


def test_ticket_of_a_dead_process_blocks_nobody(tmp_path):
    queue = tmp_path / "first"
    queue.mkdir()
    (queue / "999999999-1").touch()
    assert not ngspice.waiting_first(queue)
    assert not (queue / "999999999-1").exists()
    with ngspice.slot(1, tmp_path) as index:
        assert index == 0



# runs

def fake_ngspice(tmp_path, monkeypatch, action):
    """An ngspice on PATH that counts its runs and then runs the shell lines ACTION;
    returns the run count as a function."""
    tools = tmp_path / "tools"
    tools.mkdir()
    header = ("Title: fake\nDate: now\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
              "No. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n")
    data = np.array([[0.0, 0.1], [1e-12, 0.2], [2e-12, 0.3]], dtype="<f8")
    (tools / "prepared.raw").write_bytes(header.encode() + data.tobytes())
    script = tools / "ngspice"
    script.write_text(f"#!/bin/sh\necho run >> {tools}/count\n" + action.format(tools=tools))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")

    def runs():
        count = tools / "count"
        return len(count.read_text().splitlines()) if count.is_file() else 0
    return runs


def test_every_run_of_a_deck_runs_ngspice(tmp_path, monkeypatch):
    runs = fake_ngspice(tmp_path, monkeypatch, 'cp {tools}/prepared.raw "$3"\necho done\n')
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    plots, _ = ngspice.run("* deck\n.end\n", first, "one")
    again, log = ngspice.run("* deck\n.end\n", second, "one")
    assert runs() == 2
    assert np.array_equal(plots[-1]["v(a)"], [0.1, 0.2, 0.3])
    assert np.array_equal(again[-1]["v(a)"], [0.1, 0.2, 0.3])
    assert "done" in log and (second / "one.sp").is_file()


def test_a_printed_error_fails_the_run(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'cp {tools}/prepared.raw "$3"\necho "Error: timestep too small"\n')
    with pytest.raises(ngspice.SimulationError, match="printed .Error"):
        ngspice.run("* failing\n.end\n", tmp_path, "a")
    assert "timestep too small" in (tmp_path / "a.log").read_text()


def test_a_run_killed_by_a_signal_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "kill -9 $$\n")
    with pytest.raises(ngspice.SimulationError, match="exited -9"):
        ngspice.run("* killed\n.end\n", tmp_path, "a")


def test_a_run_stopped_short_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'cp {tools}/prepared.raw "$3"\n')
    with pytest.raises(ngspice.SimulationError, match="stopped at"):
        ngspice.run("* short\n.end\n", tmp_path, "a", stop=1e-9)
    result, _ = ngspice.run("* long enough\n.end\n", tmp_path, "b", stop=2e-12)
    assert len(result) == 1
