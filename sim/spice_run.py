# ----------------------------------------------------------------------
# spice_run.py    One checked ngspice batch run, for every command bench
# ----------------------------------------------------------------------
"""A deck runs in its own folder, so that runs can go side by side, and
fails on a non-zero exit or on any log line, other than a warning, that
reports an error, a failure, an abort, an interruption or a singular
matrix."""
import os
import re
import subprocess
from pathlib import Path

FAILURE = re.compile(r"error|failed|aborted|interrupted|singular matrix", re.I)


class SpiceError(RuntimeError):
    """An ngspice run that did not finish cleanly."""


def rule(title):
    line = "* " + "-" * 70
    return ["", line, f"* {title}", line]


def write_deck(path, lines, control):
    """Netlist lines, then the control block, run on one thread."""
    text = lines + rule("control") + [".control", "set num_threads=1"] + control + [".endc", ".end", ""]
    Path(path).write_text("\n".join(text))


def run_spice(deck, log=None):
    """Runs deck in its folder; returns the log's text and the run's CPU seconds."""
    deck = Path(deck)
    log = Path(log) if log else deck.with_suffix(".log")
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent,
                                   stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    problems = [line.strip() for line in text.splitlines()
                if FAILURE.search(line) and not line.lstrip().lower().startswith("warning")]
    if code != 0 or problems:
        raise SpiceError(f"ngspice failed on {deck.name} (exit {code}, {problems[:3]}), see {log}")
    return text, usage.ru_utime + usage.ru_stime
