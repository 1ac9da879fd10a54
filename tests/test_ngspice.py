"""Machine-wide ngspice slots and the bench's worker count."""

import sys
import threading
import time
from pathlib import Path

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
