#!/usr/bin/env python3
# ----------------------------------------------------------------------
# logic_sweep.py    Cold-start sweeps of the logic, outside CI
# ----------------------------------------------------------------------
import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "sim", ROOT / "verif"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from cold_start import SWEEP_POINTS, SWEEP_RESULTS, overlap_positions  # noqa: E402
from model.plant import load_corners  # noqa: E402
from rtl_bench import BenchError  # noqa: E402

PLANTS   = ROOT / "tests" / "cases" / "corner_plants.json"
CORNER   = "tt"
OVERLAPS = (0.20, 0.30, 0.33)
SPACING  = 0.1e6          # Hz between target positions


class SweepError(RuntimeError):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


# ----------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------
def overlap_points(corner, overlaps=OVERLAPS, spacing=SPACING) -> list:
    band_map = corner.band_map()
    band, _ = band_map.nearest(corner.target)
    points = []
    for overlap in overlaps:
        for index, position in enumerate(overlap_positions(band_map, band, overlap, spacing)):
            points.append({"name": f"overlap{round(100 * overlap):02d}_point{index:02d}",
                           "corner": corner.name, "band": band, "overlap": overlap,
                           "position_hz": position})
    return points


def normalization_points(corner=None) -> list:
    """Normalization cases that the logic bench leaves out: the outer loop gains on the tt
    DCO, and the ss_hot and ff_cold plants as they are."""
    import rtl_cases

    scales = [("tt", gain) for gain in rtl_cases.NORM_GAINS if gain != rtl_cases.BENCH_GAIN]
    scales += [(name, None) for name in ("ss_hot", "ff_cold")]
    return [{"name": rtl_cases.normalization_name(gain, code, side, name), "corner": name,
             "gain": gain, "code": code, "side": side}
            for name, gain in scales for code in rtl_cases.NORM_CODES for side in rtl_cases.NORM_SIDES]


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------
def result(row: dict) -> str:
    return "pass" if row["passed"] else f"FAIL ({row['reason']})"


def overlap_table(rows: list) -> str:
    lines = ["# Target across the band overlap", "",
             "Cold starts of the logic around the tt plant, with the carry from the band nearest the "
             "target set to each overlap and the target moved from the low edge of the overlap to its "
             "high edge. A point passes with lock within 400 us, no flag, the locked code within 8 "
             "to 56 and no rail hold, which is a band step by the rail rule, 256 cycles in a row at "
             "0 or 64, or any cycle there from normalization on. Rail cycles are those at 0 or 64 "
             "after the band search, with the longest run and the steps they fell in.", ""]
    for overlap in sorted({row["overlap"] for row in rows}):
        chosen = [row for row in rows if row["overlap"] == overlap]
        passed = sum(1 for row in chosen if row["passed"])
        band = chosen[0]["band"]
        lines += [f"## {round(100 * overlap)}% overlap", "",
                  f"{passed} of {len(chosen)} points pass. Codes are the target's fine code in bands "
                  f"{band} and {band + 1}.", "",
                  "| Position (MHz) | Codes | Band | Locked code | Lock (us) | Rail cycles "
                  "| Status | Steps | Result |",
                  "|---:|---|---:|---:|---:|---:|---|---|---|"]
        for row in sorted(chosen, key=lambda row: row["position_hz"]):
            figures = row["figures"]
            codes = " / ".join(f"{code:.2f}" for code in figures.get("codes", []))
            steps = " ".join(str(step) for step in figures.get("steps", []))
            rail = figures.get("rail_cycles", "")
            if figures.get("rail_steps"):
                rail = (f"{rail}, run {figures.get('rail_run', '')} "
                        f"(in {', '.join(str(step) for step in figures['rail_steps'])})")
            lines.append(f"| {row['position_hz'] / 1e6:.1f} | {codes} | {figures.get('band', '')} "
                         f"| {figures.get('fine', '')} | {figures.get('lock_time_us', '')} "
                         f"| {rail} | {figures.get('status', '')} | {steps} | {result(row)} |")
        lines.append("")
    return "\n".join(lines)


def normalization_table(rows: list) -> str:
    passed = sum(1 for row in rows if row["passed"])
    lines = ["# Normalization across the fine range", "",
             "Cold starts of the logic with the target at each code of the band that the search "
             "keeps, reached from above and from below. On the tt DCO the TDC has equal codes with "
             "the step set for each loop gain at the target's code, and the ss_hot and ff_cold plants "
             "keep their own TDC and centre code. A case passes with the normalized gain within 10% "
             "of the plant's, a bandwidth of 1.5 to 2.5 MHz, peaking under 1 dB, the slope sum inside "
             "0 to 2047 and no open-loop preset at a rail.", "",
             f"{passed} of {len(rows)} cases pass.", "",
             "| Plant | Code | Approach | First code | Re-centred | Normalized at | Slope sum "
             "| Gain error (%) | Bandwidth (MHz) | Peaking (dB) | Lock (us) | Result |",
             "|---|---:|---|---:|---|---:|---:|---:|---:|---:|---:|---|"]
    for row in sorted(rows, key=lambda row: (row["corner"], row["gain"] or 0, row["code"],
                                             -row["side"])):
        figures = row["figures"]
        plant = row["corner"] if row["gain"] is None else f"tt, {row['gain']:.3f}"
        lines.append(f"| {plant} | {row['code']} | {figures.get('approach', '')} "
                     f"| {figures.get('first_code', '')} | {figures.get('recentred', '')} "
                     f"| {figures.get('norm_codes', '')} | {figures.get('slope_total', '')} "
                     f"| {figures.get('gain_error_pct', '')} | {figures.get('bandwidth_mhz', '')} "
                     f"| {figures.get('peaking_db', '')} | {figures.get('lock_time_us', '')} "
                     f"| {result(row)} |")
    lines.append("")
    return "\n".join(lines)


SWEEPS = {
    "overlap":       ("overlap_cases", overlap_points, overlap_table, "overlap_sweep"),
    "normalization": ("norm_cases", normalization_points, normalization_table, "norm_sweep"),
}


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
def run_worker(folder: Path, module: str, points: list) -> list:
    import rtl_bench

    folder.mkdir(parents=True, exist_ok=True)
    listing = folder / "points.json"
    listing.write_text(json.dumps(points, indent=1) + "\n")
    results = folder / "points.jsonl"
    results.unlink(missing_ok=True)
    rtl_bench.run_cocotb(folder, module, {SWEEP_POINTS: str(listing), SWEEP_RESULTS: str(results)},
                         "points.log")
    if not results.exists():
        raise SweepError(f"{folder.name} left no results; see points.log")
    return [json.loads(line) for line in results.read_text().splitlines() if line.strip()]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Cold-start sweeps of the logic")
    parser.add_argument("sweep", choices=sorted(SWEEPS))
    parser.add_argument("--out", type=Path, help="run folder (default build/<sweep>_sweep)")
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error("--workers must be 1 or more")

    module, points_of, table_of, default = SWEEPS[arguments.sweep]
    folder = (arguments.out or ROOT / "build" / default).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        points = points_of(load_corners(PLANTS)[CORNER])
        if not points:
            raise SweepError("no points to run")
        shares = [points[index::arguments.workers] for index in range(arguments.workers)]
        shares = [share for share in shares if share]
        with ProcessPoolExecutor(max_workers=len(shares)) as pool:
            jobs = [pool.submit(run_worker, folder / f"worker{index}", module, share)
                    for index, share in enumerate(shares)]
            rows = [row for job in jobs for row in job.result()]
        wanted = sorted(point["name"] for point in points)
        found = sorted(row["name"] for row in rows)
        if found != wanted:
            raise SweepError(f"{len(found)} results for {len(wanted)} points")
    except (SweepError, BenchError, OSError, ValueError, KeyError) as error:
        log(f"{arguments.sweep} sweep failed: {error}")
        return 1

    (folder / "table.md").write_text(table_of(rows))
    failures = sum(1 for row in rows if not row["passed"])
    log(f"{arguments.sweep} sweep: {len(rows) - failures} of {len(rows)} pass, table in "
        f"{folder / 'table.md'}")
    print(f"points = {len(rows)}")
    print(f"failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
