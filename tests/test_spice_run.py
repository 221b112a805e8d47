# ----------------------------------------------------------------------
# test_spice_run.py    Tests of the shared core slots
# ----------------------------------------------------------------------
import math
import pathlib
import re
import shutil
import threading
import time

import pytest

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
    assert wait_for(lambda: len(order) == 3)
    for thread in threads:
        thread.join()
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


# ----------------------------------------------------------------------
# Checked runs
# ----------------------------------------------------------------------
CASES = pathlib.Path(__file__).resolve().parent / "cases"


def case_run(folder, name, outputs=()):
    # a copy of the case deck, so that its outputs stay out of the tree
    deck = folder / name
    shutil.copy(CASES / name, deck)
    return spice_run.run_spice(deck, outputs=outputs)


def test_a_clean_run_passes(tmp_path):
    text, _ = case_run(tmp_path, "rc_clean.sp", outputs=["out.txt"])
    settled = float(re.search(r"settled\s*=\s*(\S+)", text).group(1))
    assert settled == pytest.approx(1 - (1 - math.exp(-1)) * math.exp(-4), abs=1e-4)
    assert (tmp_path / "out.txt").is_file()


def test_a_failed_meas_fails_although_ngspice_exits_0(tmp_path):
    with pytest.raises(spice_run.SpiceError, match=r"exit 0.*failed"):
        case_run(tmp_path, "rc_unmet_meas.sp", outputs=["out.txt"])
    assert (tmp_path / "out.txt").is_file()


def test_wrdata_of_a_missing_vector_fails_although_ngspice_exits_0(tmp_path):
    with pytest.raises(spice_run.SpiceError, match=r"exit 0.*no such vector"):
        case_run(tmp_path, "rc_missing_vector.sp")


def test_a_run_with_warnings_only_passes(tmp_path):
    # the floating capacitor's warnings name a singular matrix and failed gmin steps
    text, _ = case_run(tmp_path, "rc_warning.sp", outputs=["out.txt"])
    warnings = [line for line in text.splitlines() if line.lstrip().lower().startswith("warning")]
    assert any(spice_run.FAILURE.search(line) for line in warnings)


def test_a_non_zero_exit_fails(tmp_path):
    with pytest.raises(spice_run.SpiceError, match=r"exit 3, \[\]"):
        case_run(tmp_path, "rc_exit.sp", outputs=["out.txt"])
    assert (tmp_path / "out.txt").is_file()


def test_an_output_of_an_earlier_run_is_removed_first(tmp_path):
    (tmp_path / "other.txt").write_text("earlier run\n")
    with pytest.raises(spice_run.SpiceError, match="did not write.*other.txt"):
        case_run(tmp_path, "rc_clean.sp", outputs=["out.txt", "other.txt"])
    assert not (tmp_path / "other.txt").exists()
