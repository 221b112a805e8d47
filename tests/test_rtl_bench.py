# ----------------------------------------------------------------------
# test_rtl_bench.py    The logic bench command and its harness
# ----------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT  = Path(__file__).resolve().parents[1]
BENCH = ROOT / "sim" / "rtl_bench.py"
sys.path.insert(0, str(ROOT / "verif"))

from rtl_harness import CaseFailure, feedback_schedule, require_ports  # noqa: E402
from rtl_cases import RAIL_CYCLES, SATURATED_RUN, loss_rule, run_start  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\d+)$", re.MULTILINE)


def bench(folder, *arguments, **environment):
    return subprocess.run([sys.executable, str(BENCH), "--out", str(folder), *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=300,
                          env={**os.environ, **environment})


class Toplevel:
    ref_clk = rst_n = tdc_q = None


def test_case_needing_an_absent_port_fails():
    with pytest.raises(CaseFailure, match="fb_clk"):
        require_ports(Toplevel(), ("fb_clk",))
    require_ports(Toplevel(), ("ref_clk", "tdc_q"))


def test_one_case_prints_the_figures(tmp_path):
    result = bench(tmp_path, "--case", "step_up_tt")
    assert result.returncode == 0, result.stderr[-3000:]
    figures = dict(FIGURE.findall(result.stdout))
    assert figures == {"failures": "0", "passed": "1", "reset_unknowns": "0"}
    assert re.search(r"^step_up_tt +pass ", result.stderr, re.MULTILINE)


def test_garbled_plants_give_no_figures(tmp_path):
    plants = tmp_path / "plants.json"
    plants.write_text('{"corners": {"tt": {}}}')
    result = bench(tmp_path, RTL_BENCH_PLANTS=str(plants))
    assert result.returncode != 0
    assert not FIGURE.findall(result.stdout)


def test_unknown_case_gives_no_figures(tmp_path):
    result = bench(tmp_path, "--case", "no_such_case")
    assert result.returncode != 0
    assert not FIGURE.findall(result.stdout)


def test_feedback_schedule():
    schedule = feedback_schedule((3.125e-9, 13.125e-9), 5e-9, 2e-9)
    assert schedule == [(1125, 1), (5000, 0), (5000, 1), (5000, 0)]
    assert sum(wait for wait, _ in schedule) == 16125
    assert feedback_schedule((), 5e-9, 2e-9) == []


def test_run_start():
    cycles = [SimpleNamespace(index=index, fine=fine)
              for index, fine in enumerate((63, 64, 12, 64, 64, 64))]
    assert run_start(cycles, lambda cycle: cycle.fine == 64) == 3
    assert run_start(cycles[:3], lambda cycle: cycle.fine == 64) is None
    assert run_start([], lambda cycle: cycle.fine == 64) is None


def test_loss_rules():
    rail = 1000
    assert loss_rule(rail + RAIL_CYCLES + 1, rail, None) == "rail"
    assert loss_rule(rail + 129, rail, rail + 129 - SATURATED_RUN - 1) == "saturated"

    # Counts that match neither rule
    assert loss_rule(rail + 129, rail, None) is None
    assert loss_rule(rail + 129, rail, rail + 129 - 2 * SATURATED_RUN) is None
    assert loss_rule(rail + RAIL_CYCLES + 8, rail, rail + RAIL_CYCLES - 40) is None
