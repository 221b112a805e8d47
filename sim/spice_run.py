# ----------------------------------------------------------------------
# spice_run.py    One checked ngspice batch run, for every command bench
# ----------------------------------------------------------------------
"""A deck runs in its own folder, so that runs can go side by side, and
fails on a non-zero exit, on any log line, other than a warning, that
reports an error, a failure, an abort, an interruption or a singular
matrix, and on an output file that it was to write and did not. ngspice
exits 0 after a failed meas and after wrdata of a missing vector, so
only the log shows those.

Every bench of the sign-off runs side by side, so ngspice runs take one of
the machine's cores from a pool shared by every bench process: a slot is
a lock file held for the length of the run. A freed slot goes to a waiting
run of the highest priority. The benches with short work and tight
time-outs (tdc, dco, rtl, pcalc) come first, the loop and model benches,
the sign-off's longest chains, next, and the runs outside the sign-off
last, which also leave RESERVED_SLOTS free for the others. A run of the
last kind waits while any other waits, so no sign-off bench may be one."""
import fcntl
import os
import re
import subprocess
import sys
import tempfile
import threading
import time
from pathlib import Path

FAILURE = re.compile(r"error|failed|aborted|interrupted|singular matrix", re.I)

# ----------------------------------------------------------------------
# Worker limit
# ----------------------------------------------------------------------
# CI runs the tests beside the sign-off on a pool of their own, one core wide
# (ESKSTEPCLOCK_CORES and ESKSTEPCLOCK_SLOTS), so that a test's run never
# waits behind the sign-off's benches.
WORKERS        = int(os.environ.get("ESKSTEPCLOCK_CORES", 0)) or len(os.sched_getaffinity(0))
RESERVED_SLOTS = 1 if WORKERS > 4 else 0
SLOT_FOLDER    = Path(os.environ.get("ESKSTEPCLOCK_SLOTS")
                      or Path(tempfile.gettempdir()) / f"eskstepclock-ngspice-{os.getuid()}")
POLL           = 0.25          # s between looks at the slots

# priorities
SHORT          = 2             # tdc, dco, rtl and pcalc benches
CHAIN          = 1             # loop and model benches
LAST           = 0             # make targets outside the sign-off
PRIORITY       = SHORT         # a bench that sets none, such as pcalc, is short


def set_priority(level):
    """Priority of every later run of this process."""
    global PRIORITY
    PRIORITY = level


class SpiceError(RuntimeError):
    """An ngspice run that did not finish cleanly."""


class _Ledger:
    """CPU seconds of every run of this bench process."""

    def __init__(self):
        self.lock = threading.Lock()
        self.runs = []

    def add(self, name, seconds):
        with self.lock:
            self.runs.append((name, seconds))

    def total(self):
        with self.lock:
            return sum(seconds for _, seconds in self.runs)


LEDGER = _Ledger()


def cpu_total():
    """CPU seconds of every ngspice run of this process so far."""
    return LEDGER.total()


def print_cpu():
    """The bench's ngspice total, as figure lines, after the per-run lines on stderr."""
    print(f"ngspice_runs = {len(LEDGER.runs)}")
    print(f"cpu_s = {LEDGER.total():.1f}")


class _Slot:
    def __init__(self, priority):
        self.priority = PRIORITY if priority is None else priority
        top = WORKERS if self.priority > LAST else max(1, WORKERS - RESERVED_SLOTS)
        self.order = range(top - 1, -1, -1)
        self.stream = None

    def __enter__(self):
        SLOT_FOLDER.mkdir(parents=True, exist_ok=True)
        marker = None
        try:
            while True:
                if not _waiting_above(self.priority) and self._take():
                    return self
                if marker is None:
                    marker = _mark_waiting(self.priority)
                time.sleep(POLL)
        finally:
            if marker is not None:
                stream, path = marker
                path.unlink(missing_ok=True)
                stream.close()

    def _take(self):
        for index in self.order:
            stream = open(SLOT_FOLDER / f"slot{index}", "a")
            try:
                fcntl.flock(stream, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                stream.close()
                continue
            self.stream = stream
            return True
        return False

    def __exit__(self, *exc):
        fcntl.flock(self.stream, fcntl.LOCK_UN)
        self.stream.close()


# A waiting run holds a lock on its own marker file, named by its priority.
# A marker left by a killed run holds no lock, so it is passed over.
# The marker is locked before it is moved into the folder, because a
# visible marker without its lock would be passed over as a dead one.
def _mark_waiting(priority):
    folder = SLOT_FOLDER / "waiting"
    folder.mkdir(parents=True, exist_ok=True)
    name = f"{priority}-{os.getpid()}-{threading.get_ident()}"
    marker = open(SLOT_FOLDER / f"marking-{name}", "a")
    fcntl.flock(marker, fcntl.LOCK_EX)
    os.replace(marker.name, folder / name)
    return marker, folder / name


def _waiting_above(priority):
    folder = SLOT_FOLDER / "waiting"
    if not folder.is_dir():
        return False
    for path in folder.iterdir():
        if int(path.name.split("-")[0]) <= priority:
            continue
        try:
            stream = open(path)
        except FileNotFoundError:
            continue
        try:
            fcntl.flock(stream, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            return True
        finally:
            stream.close()
    return False


def core_slot(priority=None):
    """A slot of the pool, for a run of another simulator that takes a core."""
    return _Slot(priority)


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------
def rule(title):
    line = "* " + "-" * 70
    return ["", line, f"* {title}", line]


def write_deck(path, lines, control):
    """Netlist lines, then the control block, run on one thread."""
    text = lines + rule("control") + [".control", "set num_threads=1"] + control + [".endc", ".end", ""]
    Path(path).write_text("\n".join(text))


def run_spice(deck, log=None, priority=None, outputs=()):
    """Runs deck in its folder once a slot is free; returns the log's text and the run's CPU seconds.

    outputs names the files that the deck writes, relative to its folder. They
    are removed before the run, so that a file of an earlier run is never read
    as this one's, and the run fails if one of them was not written."""
    deck = Path(deck)
    log = Path(log) if log else deck.with_suffix(".log")
    outputs = [deck.parent / name for name in outputs]
    for path in outputs:
        path.unlink(missing_ok=True)
    with _Slot(priority), open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent,
                                   stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    LEDGER.add(deck.name, cpu)
    print(f"ngspice {deck.parent.name}/{deck.name}: CPU {cpu:.1f} s", file=sys.stderr, flush=True)
    code = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    problems = [line.strip() for line in text.splitlines()
                if FAILURE.search(line) and not line.lstrip().lower().startswith("warning")]
    if code != 0 or problems:
        raise SpiceError(f"ngspice failed on {deck.name} (exit {code}, {problems[:3]}), see {log}")
    missing = [path.name for path in outputs if not path.is_file()]
    if missing:
        raise SpiceError(f"ngspice did not write {missing[:3]} on {deck.name}, see {log}")
    return text, cpu
