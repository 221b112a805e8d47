# ----------------------------------------------------------------------
# test_spice_run.py    Tests of the shared core slots
# ----------------------------------------------------------------------
import threading
import time

import spice_run


def pool(monkeypatch, tmp_path, workers):
    monkeypatch.setattr(spice_run, "SLOT_FOLDER", tmp_path / "slots")
    monkeypatch.setattr(spice_run, "WORKERS", workers)
    monkeypatch.setattr(spice_run, "CRITICAL_SLOTS", 1 if workers > 4 else 0)
    monkeypatch.setattr(spice_run, "POLL", 0.01)


def wait_for(condition, limit=500):
    for _ in range(limit):
        if condition():
            return True
        time.sleep(0.01)
    return False


def test_other_runs_leave_the_critical_slots(monkeypatch, tmp_path):
    pool(monkeypatch, tmp_path, 8)
    held = [spice_run.core_slot().__enter__() for _ in range(7)]
    assert not spice_run.core_slot()._take()
    critical = spice_run.core_slot(critical=True).__enter__()
    for slot in held + [critical]:
        slot.__exit__(None, None, None)


def test_a_freed_slot_goes_to_the_waiting_critical_run(monkeypatch, tmp_path):
    pool(monkeypatch, tmp_path, 2)
    first = spice_run.core_slot().__enter__()
    second = spice_run.core_slot().__enter__()
    order = []

    def take(name, critical):
        with spice_run.core_slot(critical=critical):
            order.append(name)
            time.sleep(0.05)

    critical = threading.Thread(target=take, args=("critical", True))
    critical.start()
    assert wait_for(lambda: spice_run._critical_waiting())
    other = threading.Thread(target=take, args=("other", False))
    other.start()
    time.sleep(0.05)
    first.__exit__(None, None, None)
    critical.join(5)
    other.join(5)
    second.__exit__(None, None, None)
    assert order == ["critical", "other"]
    assert not spice_run._critical_waiting()


def test_a_marker_left_by_a_killed_run_blocks_nothing(monkeypatch, tmp_path):
    pool(monkeypatch, tmp_path, 2)
    folder = spice_run.SLOT_FOLDER / "waiting"
    folder.mkdir(parents=True)
    (folder / "12345-1").write_text("")
    assert not spice_run._critical_waiting()
    with spice_run.core_slot():
        pass
