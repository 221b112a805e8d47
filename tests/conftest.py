# ----------------------------------------------------------------------
# conftest.py    Import paths of the project's tests
# ----------------------------------------------------------------------
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "sim"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))
