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

import rtl_bench  # noqa: E402
from rtl_bench import (LONG_CASES, MAX_SHARDS, BenchError, Shard, deal, merge,  # noqa: E402
                       run_shard, shard_count)
from rtl_harness import CaseFailure, feedback_schedule, require_ports  # noqa: E402
from rtl_cases import CASES, RAIL_CYCLES, SATURATED_RUN, loss_rule, run_start  # noqa: E402

FIGURE = re.compile(r"^(\w+) = ([\d.]+)$", re.MULTILINE)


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
    assert float(figures.pop("cpu_s")) > 0
    assert figures == {"failures": "0", "passed": "1", "reset_unknowns": "0"}
    assert re.search(r"^step_up_tt +pass ", result.stderr, re.MULTILINE)
    assert re.search(r"^shard0: 1 cases, CPU [\d.]+ s$", result.stderr, re.MULTILINE)
    assert not (tmp_path / "shard1").exists()


def test_one_case_runs_alone_though_another_ends_in_its_name(tmp_path):
    result = bench(tmp_path, "--case", "band_gap_ss_hot")
    assert result.returncode == 0, result.stderr[-3000:]
    assert dict(FIGURE.findall(result.stdout))["passed"] == "1"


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


# ----------------------------------------------------------------------
# Shards
# ----------------------------------------------------------------------
def test_shard_count_bounded_by_the_worker_limit():
    for workers in (1, 2, 3, 4, 5, 8, 64):
        count = shard_count(len(CASES), workers)
        assert 1 <= count <= min(MAX_SHARDS, workers)
    assert shard_count(len(CASES), 64) == MAX_SHARDS
    assert shard_count(1, 64) == 1
    assert shard_count(len(CASES)) <= MAX_SHARDS


def test_deal_places_every_case_once():
    for count in range(1, MAX_SHARDS + 1):
        groups = deal(CASES, count)
        dealt = [name for group in groups for name in group]
        assert len(groups) == count
        assert all(groups)
        assert sorted(dealt) == sorted(CASES)
        assert len(dealt) == len(set(dealt))
    assert deal(CASES, 4) == deal(CASES, 4)


def test_long_cases_are_listed_and_spread():
    assert set(LONG_CASES) <= set(CASES)
    groups = deal(CASES, MAX_SHARDS)
    homes = {index for index, group in enumerate(groups) for name in group if name in LONG_CASES}
    assert len(homes) == min(len(LONG_CASES), MAX_SHARDS)
    longest = max(LONG_CASES, key=LONG_CASES.get)
    assert [group for group in groups if longest in group] == [[longest]]


# ----------------------------------------------------------------------
# Merge
# ----------------------------------------------------------------------
def line(name, passed=True):
    return {"case": name, "passed": passed, "figures": {}, "reason": "" if passed else "off"}


def shard(name, cases, ran=None, tests=None, failed=None):
    lines = [line(case) for case in (cases if ran is None else ran)]
    misses = sum(1 for each in lines if not each["passed"])
    return Shard(name, list(cases), len(lines) if tests is None else tests,
                 misses if failed is None else failed, lines)


def test_merge_gives_every_case_in_list_order():
    shards = [shard("shard0", ["a", "c"]), shard("shard1", ["b"])]
    shards[1].lines = [line("b", passed=False)]
    shards[1].failed = 1
    merged = merge(["a", "b", "c"], shards)
    assert [each["case"] for each in merged] == ["a", "b", "c"]
    assert [each["passed"] for each in merged] == [True, False, True]


def test_merge_refuses_a_missing_case():
    with pytest.raises(BenchError, match=r"not run \['c'\]"):
        merge(["a", "b", "c"], [shard("shard0", ["a"]), shard("shard1", ["b"])])
    with pytest.raises(BenchError, match="shard1 ran"):
        merge(["a", "b"], [shard("shard0", ["a"]), shard("shard1", ["b"], ran=[], tests=1)])


def test_merge_refuses_a_case_twice():
    with pytest.raises(BenchError, match=r"run twice \['b'\]"):
        merge(["a", "b"], [shard("shard0", ["a", "b"]), shard("shard1", ["b"])])
    with pytest.raises(BenchError, match="shard0 ran"):
        merge(["a", "b"], [shard("shard0", ["a"], ran=["a", "a"]), shard("shard1", ["b"])])


def test_merge_refuses_an_unlisted_case():
    with pytest.raises(BenchError, match=r"not listed \['z'\]"):
        merge(["a"], [shard("shard0", ["a"]), shard("shard1", ["z"])])


def test_merge_refuses_counts_that_disagree():
    with pytest.raises(BenchError, match="counted 3 tests"):
        merge(["a", "b"], [shard("shard0", ["a", "b"], tests=3)])
    with pytest.raises(BenchError, match="and 1 failures, the cases 2 and 0"):
        merge(["a", "b"], [shard("shard0", ["a", "b"], failed=1)])


# ----------------------------------------------------------------------
# A shard without results
# ----------------------------------------------------------------------
def test_shard_without_results_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(rtl_bench, "run_cocotb", lambda *arguments: (1, 0))
    with pytest.raises(BenchError, match="shard2: cocotb left no results"):
        run_shard(tmp_path / "shard2", ["a"])


def test_shard_that_crashes_fails(tmp_path, monkeypatch):
    def crash(*arguments):
        raise BenchError("cocotb run stopped: 139")

    monkeypatch.setattr(rtl_bench, "run_cocotb", crash)
    with pytest.raises(BenchError, match="shard1: cocotb run stopped"):
        run_shard(tmp_path / "shard1", ["a"])
