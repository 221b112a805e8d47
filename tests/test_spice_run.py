# ----------------------------------------------------------------------
# test_spice_run.py    Tests of the shared core slots
# ----------------------------------------------------------------------
import threading
import time

import spice_run
from spice_run import CHAIN, LAST, SHORT


def pool(monkeypatch, tmp_path, workers):
    monkeypatch.setattr(spice_run, "SLOT_FOLDER", tmp_path / "slots")
    monkeypatch.setattr(spice_run, "WORKERS", workers)
    monkeypatch.setattr(spice_run, "RESERVED_SLOTS", 1 if workers > 4 else 0)
    monkeypatch.setattr(spice_run, "POLL", 0.01)


def wait_for(condition, limit=500):
    for _ in range(limit):
        if condition():
            return True
        time.sleep(0.01)
    return False


def test_the_last_runs_leave_the_reserved_slot(monkeypatch, tmp_path):
    pool(monkeypatch, tmp_path, 8)
    held = [spice_run.core_slot(LAST).__enter__() for _ in range(7)]
    assert not spice_run.core_slot(LAST)._take()
    held.append(spice_run.core_slot(CHAIN).__enter__())
    assert not spice_run.core_slot(SHORT)._take()
    for slot in held:
        slot.__exit__(None, None, None)


def test_a_freed_slot_goes_to_the_highest_waiting_priority(monkeypatch, tmp_path):
    pool(monkeypatch, tmp_path, 1)
    blocker = spice_run.core_slot(LAST).__enter__()
    order = []

    def take(priority):
        with spice_run.core_slot(priority):
            order.append(priority)
            time.sleep(0.05)

    threads = []
    for priority in (LAST, CHAIN, SHORT):
        threads.append(threading.Thread(target=take, args=(priority,)))
        threads[-1].start()
        assert wait_for(lambda: len(list((spice_run.SLOT_FOLDER / "waiting").glob(f"{priority}-*"))) == 1)
    blocker.__exit__(None, None, None)
    for thread in threads:
        thread.join(5)
    assert order == [SHORT, CHAIN, LAST]
    assert not list((spice_run.SLOT_FOLDER / "waiting").iterdir())


def test_the_process_priority_is_the_default(monkeypatch, tmp_path):
    pool(monkeypatch, tmp_path, 8)
    monkeypatch.setattr(spice_run, "PRIORITY", LAST)
    spice_run.set_priority(SHORT)
    assert spice_run.core_slot().priority == SHORT


def test_a_marker_left_by_a_killed_run_blocks_nothing(monkeypatch, tmp_path):
    pool(monkeypatch, tmp_path, 2)
    folder = spice_run.SLOT_FOLDER / "waiting"
    folder.mkdir(parents=True)
    (folder / f"{SHORT}-12345-1").write_text("")
    assert not spice_run._waiting_above(LAST)
    with spice_run.core_slot(LAST):
        pass
