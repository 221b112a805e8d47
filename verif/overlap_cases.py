# ----------------------------------------------------------------------
# overlap_cases.py    Cold starts with the target across a band overlap
# ----------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path

import cocotb

from cold_start import (CALIBRATED, GAP, LOCK_BUDGET, NORM_WINDOW, OUTSIDE, SIT_CYCLES, STEP_FIRST,
                        STEP_LOCK, STEP_RAIL, SequencerWatch, calibrate, follow, lock_figures,
                        overlap_map, sweep_tests)
from model.plant import load_corners
from rtl_harness import CaseFailure, Harness, check, require_ports

ROOT    = Path(__file__).resolve().parents[1]
PLANTS  = ROOT / "tests" / "cases" / "corner_plants.json"

CENTRE_LOW  = 8
CENTRE_HIGH = 56
RAIL_HOLD   = 256       # cycles at a rail that step the band


def rail_cycles(cycles, first: int) -> int:
    """Cycles from first on with the fine code at 0 or 64."""
    return sum(1 for cycle in cycles if cycle.index >= first and cycle.fine in (0, 64))


def longest_rail_run(cycles, first: int) -> int:
    """Longest run of cycles from first on with the fine code at 0 or 64."""
    longest = run = 0
    for cycle in cycles:
        if cycle.index < first:
            continue
        run = run + 1 if cycle.fine in (0, 64) else 0
        longest = max(longest, run)
    return longest


def rail_steps(cycles, steps, first: int) -> list:
    """Sequencer steps in which the fine code sat at 0 or 64, from first on."""
    found = []
    for cycle in cycles:
        if cycle.index >= first and cycle.fine in (0, 64):
            step = [seen for index, seen in steps if index <= cycle.index][-1]
            if step not in found:
                found.append(step)
    return found


async def overlap_point(dut, point: dict, figures: dict) -> None:
    corner = load_corners(PLANTS)[point["corner"]]
    designed = corner.band_map()
    band = point["band"]
    band_map = overlap_map(designed, corner.target, band, point["overlap"], point["position_hz"])
    figures.update(codes=[round(band_map.fine_code_at(band, corner.target), 2),
                          round(band_map.fine_code_at(band + 1, corner.target), 2)])

    require_ports(dut, ("fb_clk",))
    harness = Harness(dut, corner.plant(dco=band_map))
    watch = SequencerWatch(dut)
    await harness.start()
    cocotb.start_soon(follow(harness, watch))
    result = await calibrate(harness, LOCK_BUDGET)
    searched = watch.entered(STEP_FIRST)
    figures.update(step=result.step, steps=[step for _, step in watch.steps if step],
                   status=f"{result.status:#x}", band=result.band,
                   rail_cycles=None if searched is None else rail_cycles(harness.cycles, searched))
    check(result.step == STEP_LOCK,
          f"calibration ended in step {result.step} with STATUS {result.status:#x}")
    await harness.wait(SIT_CYCLES)
    check(watch.norm_start is not None, "lock without a normalization")
    try:
        lock = lock_figures(harness, result)
    except ValueError as error:
        raise CaseFailure(str(error)) from error
    figures.update(band=lock["band"], fine=lock["fine"], lock_time_us=round(lock["lock_time_us"], 1),
                   gain_error_pct=round(lock["gain_error_pct"], 1),
                   rail_cycles=rail_cycles(harness.cycles, searched),
                   rail_run=longest_rail_run(harness.cycles, searched),
                   rail_steps=rail_steps(harness.cycles, watch.steps, searched),
                   rail_from_norm=rail_cycles(harness.cycles, watch.norm_start))
    check(not result.status & (OUTSIDE | GAP | NORM_WINDOW) and result.status & CALIBRATED,
          f"STATUS {result.status:#x} at lock")
    check(lock["lock_time_us"] <= LOCK_BUDGET * corner.reference_period * 1e6,
          f"lock after {lock['lock_time_us']:.1f} us")
    check(CENTRE_LOW <= lock["fine"] <= CENTRE_HIGH, f"locked code {lock['fine']}")

    # A slew from the preset can overshoot onto a rail for a while, which is
    # listed. A hold is what the rail rule acts on, or a rail from
    # normalization on.
    check(not watch.seen(STEP_RAIL), "band stepped off a rail")
    check(figures["rail_run"] < RAIL_HOLD, f"fine code at a rail for {figures['rail_run']} cycles")
    check(figures["rail_from_norm"] == 0,
          f"fine code at a rail for {figures['rail_from_norm']} cycles from normalization on")


sweep_tests(globals(), overlap_point)
