# ----------------------------------------------------------------------
# test_logic_sweep.py    Points, rail counts and tables of the logic sweeps
# ----------------------------------------------------------------------
import sys
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parents[1]
for folder in ("sim", "verif"):
    sys.path.insert(0, str(ROOT / folder))

from overlap_cases import longest_rail_run, rail_cycles, rail_steps  # noqa: E402
from logic_sweep import normalization_points, overlap_points, overlap_table  # noqa: E402

from model.plant import load_corners  # noqa: E402

CORNER = load_corners(ROOT / "tests" / "cases" / "corner_plants.json")["tt"]


def cycles(fines, first=0):
    return [SimpleNamespace(index=first + index, fine=fine) for index, fine in enumerate(fines)]


def test_rail_cycles_count_both_rails_from_the_search_on():
    run = cycles([64, 64, 30, 0, 0, 0, 12, 64])
    assert rail_cycles(run, 2) == 4
    assert rail_cycles(run, 0) == 6
    assert rail_cycles(run, 8) == 0


def test_longest_rail_run_restarts_off_the_rail():
    run = cycles([64, 64, 30, 0, 0, 0, 12, 64])
    assert longest_rail_run(run, 0) == 3
    assert longest_rail_run(run, 4) == 2
    assert longest_rail_run(cycles([64, 0, 64]), 0) == 3
    assert longest_rail_run(cycles([1, 63]), 0) == 0


def test_rail_steps_name_the_step_of_each_rail():
    run = cycles([30, 0, 0, 20, 64, 40])
    steps = [(0, 4), (2, 5), (4, 6)]
    assert rail_steps(run, steps, 0) == [4, 5, 6]
    assert rail_steps(run, steps, 2) == [5, 6]
    assert rail_steps(cycles([30, 31]), steps, 0) == []


def test_sweep_points_cover_each_overlap_once():
    points = overlap_points(CORNER)
    names = [point["name"] for point in points]
    assert len(names) == len(set(names))
    counts = {overlap: sum(1 for point in points if point["overlap"] == overlap)
              for overlap in (0.20, 0.30, 0.33)}
    assert counts[0.20] < counts[0.30] < counts[0.33]
    assert 60 <= len(points) <= 80
    spaced = [point["position_hz"] for point in points if point["overlap"] == 0.30]
    assert spaced[:3] == [0.0, 0.1e6, 0.2e6]


def test_table_counts_and_names_the_failures():
    rows = [{"name": "a", "band": 56, "overlap": 0.2, "position_hz": 0.1e6, "passed": True,
             "reason": "", "figures": {"codes": [63.2, 12.1], "band": 57, "fine": 12,
                                       "lock_time_us": 213.0, "rail_cycles": 0, "status": "0x81",
                                       "steps": [1, 2, 3, 4, 6, 7, 8]}},
            {"name": "b", "band": 56, "overlap": 0.2, "position_hz": 0.0, "passed": False,
             "reason": "CaseFailure: locked code 7",
             "figures": {"codes": [64.0, 12.8], "rail_cycles": 100, "rail_run": 60,
                                       "rail_steps": [5]}}]
    text = overlap_table(rows)
    assert "1 of 2 points pass" in text
    assert "| 0.0 |" in text.split("| 0.1 |")[0]
    assert "FAIL (CaseFailure: locked code 7)" in text
    assert "100, run 60 (in 5)" in text


def test_normalization_points_leave_out_the_bench_gain():
    points = normalization_points()
    assert len(points) == 40
    assert {(point["corner"], point["gain"]) for point in points} == {
        ("tt", 0.023), ("tt", 0.094), ("ss_hot", None), ("ff_cold", None)}
    assert {point["side"] for point in points} == {1, -1}
    assert len({point["name"] for point in points}) == 40
    names = {point["name"] for point in points}
    assert {"norm_gain094_code62_below", "norm_ss_hot_code02_above"} <= names
    assert not any(name.startswith("norm_gain047") for name in names)


def test_sweep_with_a_point_missing_gives_no_figures(tmp_path, monkeypatch, capsys):
    import logic_sweep
    from concurrent.futures import ThreadPoolExecutor

    def short_worker(folder, module, points):
        return [{**point, "passed": True, "figures": {}, "reason": ""} for point in points[1:]]

    monkeypatch.setattr(logic_sweep, "ProcessPoolExecutor", ThreadPoolExecutor)
    monkeypatch.setattr(logic_sweep, "run_worker", short_worker)
    assert logic_sweep.main(["overlap", "--out", str(tmp_path), "--workers", "2"]) == 1
    assert "failures" not in capsys.readouterr().out
    assert not (tmp_path / "table.md").exists()


def test_sweep_with_every_point_writes_the_table(tmp_path, monkeypatch, capsys):
    import logic_sweep
    from concurrent.futures import ThreadPoolExecutor

    def worker(folder, module, points):
        return [{**point, "passed": point["overlap"] != 0.2, "figures": {}, "reason": "miss"}
                for point in points]

    monkeypatch.setattr(logic_sweep, "ProcessPoolExecutor", ThreadPoolExecutor)
    monkeypatch.setattr(logic_sweep, "run_worker", worker)
    assert logic_sweep.main(["overlap", "--out", str(tmp_path), "--workers", "2"]) == 1
    out = capsys.readouterr().out
    misses = sum(1 for point in overlap_points(CORNER) if point["overlap"] == 0.2)
    assert f"failures = {misses}" in out
    assert "0 of" in (tmp_path / "table.md").read_text()
