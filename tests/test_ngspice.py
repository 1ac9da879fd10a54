"""Machine-wide ngspice slots, the bench's worker count and the deck cache."""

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


# deck cache

def raw_file(path, values):
    header = ("Title: fake\nDate: now\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
              f"No. Points: {len(values)}\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n")
    data = np.array([[index * 1e-12, value] for index, value in enumerate(values)], dtype="<f8")
    path.write_bytes(header.encode() + data.tobytes())


def fake_ngspice(tmp_path, monkeypatch, action):
    """An ngspice on PATH that counts its runs and then runs the shell lines ACTION;
    returns the run count as a function."""
    tools = tmp_path / "tools"
    tools.mkdir()
    raw_file(tools / "prepared.raw", [0.1, 0.2, 0.3])
    script = tools / "ngspice"
    script.write_text(f"#!/bin/sh\necho run >> {tools}/count\n" + action.format(tools=tools))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setattr(ngspice, "HITS", [])

    def runs():
        count = tools / "count"
        return len(count.read_text().splitlines()) if count.is_file() else 0
    return runs


@pytest.fixture
def fake(tmp_path, monkeypatch):
    """One that copies a prepared raw file to -r after a little wait, so that two runs
    can overlap."""
    return fake_ngspice(tmp_path, monkeypatch, 'sleep 0.3\ncp {tools}/prepared.raw "$3"\necho done\n')


def test_a_deck_run_before_is_read_from_the_cache(tmp_path, fake):
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    plots, _ = ngspice.run("* deck\n.end\n", first, "one")
    again, log = ngspice.run("* deck\n.end\n", second, "other")
    assert fake() == 1
    assert np.array_equal(plots[-1]["v(a)"], again[-1]["v(a)"])
    assert "done" in log and (second / "other.raw").is_file() and (second / "other.sp").is_file()
    assert ngspice.cache_hits()[0] == 1


def test_another_deck_or_included_file_runs_again(tmp_path, fake):
    folder = tmp_path / "run"
    folder.mkdir()
    model = tmp_path / "model.lib"
    model.write_text("* one\n")
    deck = f".include {model}\n.end\n"
    ngspice.run(deck, folder, "a")
    ngspice.run(deck.replace(".end", "r9 x 0 1\n.end"), folder, "b")
    assert fake() == 2
    model.write_text("* two\n")
    ngspice.run(deck, folder, "c")
    assert fake() == 3
    ngspice.run(deck, folder, "d")
    assert fake() == 3


def test_two_runs_of_one_deck_at_once_run_it_once(tmp_path, fake):
    folders = [tmp_path / f"run{index}" for index in range(3)]
    for folder in folders:
        folder.mkdir()
    threads = [threading.Thread(target=ngspice.run, args=("* shared\n.end\n", folder, "deck")) for folder in folders]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert fake() == 1
    assert all((folder / "deck.raw").is_file() for folder in folders)


def test_a_run_killed_by_a_signal_is_not_kept(tmp_path, monkeypatch):
    runs = fake_ngspice(tmp_path, monkeypatch, "kill -9 $$\n")
    for name in ("a", "b"):
        with pytest.raises(ngspice.SimulationError, match="exited -9"):
            ngspice.run("* killed\n.end\n", tmp_path, name)
    assert runs() == 2


def test_a_failed_run_is_kept_with_its_log(tmp_path, monkeypatch):
    runs = fake_ngspice(tmp_path, monkeypatch, "echo 'Error: timestep too small'\n")
    for name in ("a", "b"):
        with pytest.raises(ngspice.SimulationError, match="printed .Error"):
            ngspice.run("* failing\n.end\n", tmp_path, name)
    assert runs() == 1
    assert "timestep too small" in (tmp_path / "b.log").read_text()


def test_the_cache_can_be_turned_off(tmp_path, fake, monkeypatch):
    monkeypatch.setenv("EBETAIL_DECK_CACHE", "off")
    for name in ("a", "b"):
        ngspice.run("* deck\n.end\n", tmp_path, name)
    assert fake() == 2


def test_title_comments_and_a_parameter_nothing_names_do_not_change_the_key(tmp_path):
    model = tmp_path / "model.lib"
    model.write_text(".model nch nmos level=1 vto={vt_shift}\n")
    deck = "* typical\n.include {model}\n* light 100 uA\n.param oma_ua=100\n.param vt_shift=0.1\nr1 a 0 {{scale}}\n.end\n"
    base = deck.format(model=model)
    other_light = base.replace("* light 100 uA\n", "").replace("oma_ua=100", "oma_ua=60").replace("* typical", "* slow")
    assert ngspice.deck_key(base, tmp_path) == ngspice.deck_key(other_light, tmp_path)
    assert ngspice.deck_key(base, tmp_path) != ngspice.deck_key(base.replace("vt_shift=0.1", "vt_shift=0.2"), tmp_path)
    named = base.replace("r1 a 0 {scale}", "r1 a 0 {oma_ua}")
    assert ngspice.deck_key(named, tmp_path) != ngspice.deck_key(named.replace("oma_ua=100", "oma_ua=60"), tmp_path)
    assert ngspice.deck_key(base, tmp_path) != ngspice.deck_key(base.replace("r1 a 0", "r1 b 0"), tmp_path)
