# ----------------------------------------------------------------------
# conftest.py    Import paths and shared fixtures of the tests
# ----------------------------------------------------------------------
import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "sim", ROOT / "tests"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))


# rows of the specification, by name
@pytest.fixture(scope="session")
def spec_rows():
    from spec_rows import ROWS

    return ROWS


# An ngspice that runs nothing, exits 0 and writes only the files named in
# NGSPICE_WRITES, on core slots of its own. A reader run on it must fail rather
# than read the files that an earlier run left in its folder. The fixture
# returns the call that leaves such files.
@pytest.fixture
def idle_ngspice(tmp_path, monkeypatch):
    import spice_run

    folder = tmp_path / "idle_ngspice"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text('#!/bin/sh\nfor name in $NGSPICE_WRITES; do echo written > "$name"; done\n')
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("NGSPICE_WRITES", "")
    monkeypatch.setattr(spice_run, "SLOT_FOLDER", tmp_path / "idle_slots")

    def leave(work, names):
        work.mkdir(parents=True, exist_ok=True)
        paths = [work / name for name in names]
        for path in paths:
            path.write_text("earlier run\n")
        return paths

    return leave
