# ----------------------------------------------------------------------
# test_device_count.py    Device counts through the hierarchy
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sim"))

from device_count import CountError, count, main, read_cells  # noqa: E402

CASE = ROOT / "tests" / "cases" / "device_count.sp"


def test_counts_instances_and_multipliers():
    cells = read_cells([CASE])
    totals = count(cells, "device_count")
    assert totals["mosfet"] == [3, 3 + 4 + 2 * 2]
    assert totals["capacitor"] == [2, 3]
    assert totals["resistor"] == [2, 3]


def test_unknown_subcircuit_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text(".subckt broken a VSS\nxa a VSS missing_cell\n.ends broken\n")
    with pytest.raises(CountError):
        count(read_cells([deck]), "broken")


def test_unclosed_subcircuit_fails(tmp_path):
    deck = tmp_path / "open.sp"
    deck.write_text(".subckt open a VSS\nxn a a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    assert main([str(deck)]) == 1


def test_project_netlists_count():
    cells = read_cells(sorted((ROOT / "spice").glob("*.sp")))
    top = count(cells, "eskstepclock")
    parts = sum(count(cells, name)["mosfet"][0] for name in
                ("dco", "dco_fine_driver", "dco_buffer", "div2_tspc", "div16", "out_div2",
                 "ref_buffer", "tdc", "bias", "duty_detector"))
    assert top["mosfet"][0] == parts
