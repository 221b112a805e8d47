#!/usr/bin/env python3
# ----------------------------------------------------------------------
# tdc_mismatch.py    TDC codes over fixed mismatch seeds at tt
# ----------------------------------------------------------------------
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tdc_bench as bench  # noqa: E402

ROOT = Path.cwd()
SEEDS = range(1, 11)
CELLS = ["tdc", "bias", "ref_buffer"]
VDD = 1.8
TEMP = 27

# The kit's device models draw a threshold offset (and a mobility and oxide
# term) for every instance from AGAUSS when MC_MM_SWITCH is 1. Global process
# spread stays off (MC_PR_SWITCH 0), so each seed is pure local mismatch.
MODEL_FILES = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]


def header_text(seed):
    combined = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    lines = [f"* tt, mismatch seed {seed}",
             ".param MC_MM_SWITCH=1",
             ".param MC_PR_SWITCH=0",
             ".param corner_factor=1",
             ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    for name in MODEL_FILES:
        path = combined / name
        if not path.is_file():
            raise bench.MeasureError(f"model file {path} is missing")
        lines.append(f".include {path}")
    lines += [f".option seed={seed}", f".temp {TEMP}", f".param vdd={VDD}", ""]
    return "\n".join(lines)


def run_seed(out, seed, bisections):
    work = out / f"seed{seed}"
    work.mkdir(parents=True, exist_ok=True)
    header = work / "header.spice"
    header.write_text(header_text(seed))
    netlist = work / "cells.spice"
    netlist.write_text("".join((ROOT / "spice" / f"{cell}.sp").read_text() + "\n" for cell in CELLS))
    try:
        figures = bench.run_bench(work, header, netlist, VDD, title=f"TDC code widths, mismatch seed {seed}",
                                  bisections=bisections, every_tap=True)
    except (bench.MeasureError, bench.SpiceError) as error:
        return seed, None, str(error)
    return seed, figures, None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/tdc_mismatch")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--bisections", type=int, default=3)
    args = parser.parse_args()
    out = (ROOT / args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda seed: run_seed(out, seed, args.bisections), SEEDS))

    rows = ["| Seed | Missing codes | Bubbles | Extra tap changes | Widest code (ps) | Widest of 2 to 30 (ps) "
            "| Mean step (ps) | DNL (LSB) | Codes 12 to 20 (%) |",
            "|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
    failed = 0
    for seed, figures, error in results:
        if figures is None:
            failed += 1
            rows.append(f"| {seed} | failed: {error} | | | | | | | |")
            continue
        rows.append(f"| {seed} | {figures['missing']} | {figures['bubbles']} | {figures['extra_flips']} "
                    f"| {figures['widest'] * 1e12:.2f} | {figures['step'] * 1e12:.2f} "
                    f"| {figures['mean_step'] * 1e12:.2f} | {figures['dnl']:.3f} | {figures['mid_spread']:.1f} |")
        widths = figures["widths"]
        bench.log(f"seed {seed} widths (ps): " + " ".join(f"{widths[k] * 1e12:.2f}" for k in range(1, bench.TAPS)))
    resolution = 12.5 / 2 ** args.bisections
    rows.append("")
    rows.append(f"Tap thresholds are bisected to {resolution:.2f} ps, so a width reads within {resolution:.2f} ps.")
    table = "\n".join(rows)
    print(table)
    (out / "table.md").write_text(table + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
