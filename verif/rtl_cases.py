# ----------------------------------------------------------------------
# rtl_cases.py    Closed-loop cases of the logic bench
# ----------------------------------------------------------------------
from __future__ import annotations

import math
import os
from pathlib import Path

import cocotb
import numpy as np

from model.gain import gain_preset
from model.loop import dither_sequence, simulate
from model.plant import Plant, Tdc, load_corners
from model.step_response import logic_parameters, relative_difference, step_figures
from cold_start import (CALIBRATED, GAP, LOCK_BUDGET, NORM_WINDOW, OUTSIDE, SEQ, SIT_CYCLES,
                        STEP_FAILED, STEP_FIRST, STEP_HOP, STEP_LOCK, STEP_NORM, SequencerWatch,
                        calibrate, fine_room, follow, local_loop_gain, lock_figures, overlap_map)
from rtl_harness import (AT_RAIL, BAND, BIAS_EN, CTRL, DCO_EN, DITHER_EN, DIV_HOLD, FINE,
                         FINE_CODE, LOCKED, LOST, SATURATED, STATUS, CaseFailure, Harness, check,
                         close_loop, preset, record, require_ports)

ROOT    = Path(__file__).resolve().parents[1]
PLANTS  = Path(os.environ.get("RTL_BENCH_PLANTS", ROOT / "tests" / "cases" / "corner_plants.json"))
CORNERS = load_corners(PLANTS)
CASES   = []

# Step response (the L7 criterion)
STEP          = 12.0      # TDC codes
STEP_CYCLES   = 200
STEP_REST     = 64        # cycles in lock before the step
TOLERANCE     = 0.15

# Acquisition
LOCK_LIMIT    = 2000      # cycles, the 20 us acquisition budget
HOLD_CYCLES   = 2048
PRESET_OFFSET = 4         # fine units between the preset and the on-frequency code
PHASE_ERROR   = 6.0       # TDC steps at the divider release
CENTRE_LIMIT  = 0.05      # fine units, mean fine code against the on-frequency code

# Rail and bands outside the target
RAIL_CYCLES     = 256
RAIL_SLACK      = 4
SATURATED_RUN   = 16        # saturated samples that end lock, as esk_lock
SATURATED_SLACK = 2
DETECT_DELAY    = 2         # edges from a conversion to the lock detector's decision on it
DRIFT           = 5e3       # Hz per reference cycle
DRIFT_LIMIT     = 3000
SLOW_DRIFT      = 300.0     # Hz per reference cycle
SLOW_LIMIT      = 20000
RUN_CYCLES      = 1000


def case(*, needs=()):
    """A cocotb test that records its figures and fails when a port it needs is absent."""
    def wrap(body):
        name = body.__name__

        async def run(dut):
            figures = {}
            try:
                require_ports(dut, needs)
                await body(dut, figures)
            except BaseException as error:
                record(name, False, figures, f"{type(error).__name__}: {error}")
                raise
            record(name, True, figures)

        run.__name__ = run.__qualname__ = name
        CASES.append(name)
        return cocotb.test(run)
    return wrap


def presets(corner):
    gain = gain_preset(corner.fine_step, corner.tdc_step, corner.target,
                       corner.reference_period).register
    trim = min(max(round(64 * corner.dither_step / corner.tdc_step), 0), 63)
    return gain, trim


def run_start(cycles, test) -> int | None:
    """Index of the first of the cycles that end the list and all meet test, or None."""
    start = None
    for cycle in reversed(cycles):
        if not test(cycle):
            break
        start = cycle.index
    return start


def loss_rule(lost: int, rail_start: int, saturated_start: int | None) -> str | None:
    """The loss rule whose count, taken from its first sample, ends at lost, or None."""
    if abs(lost - rail_start - RAIL_CYCLES) <= RAIL_SLACK:
        return "rail"
    if saturated_start is not None and abs(lost - saturated_start - SATURATED_RUN) <= SATURATED_SLACK:
        return "saturated"
    return None


def lock_cycle(errors, good=128) -> int | None:
    """First sample after which the model's error stayed within a code for good samples."""
    run = 0
    for index, error in enumerate(errors):
        run = run + 1 if abs(error) <= 1 else 0
        if run == good:
            return index
    return None


# ----------------------------------------------------------------------
# Phase step in lock
# ----------------------------------------------------------------------
async def step_in_lock(dut, figures, corner_name: str, sign: float) -> None:
    # The DCO is trimmed onto the target at the preset and the dither is off,
    # so the loop rests at exactly zero phase until the step, as in tb_step.
    corner = CORNERS[corner_name]
    band_map = corner.band_map()
    band, fine = band_map.nearest(corner.target)
    gain, trim = presets(corner)

    def trimmed_plant():
        plant = corner.plant(dco=band_map, coarse=band)
        plant.offset = plant.nominal - band_map.frequency(band, fine)
        return plant

    plant = trimmed_plant()
    harness = Harness(dut, plant)
    await harness.start()
    await preset(harness, band, fine, gain, trim)
    closed = await close_loop(harness, dither=False)
    locked = await harness.wait_for(lambda cycle: cycle.lock, LOCK_LIMIT)
    figures.update(band=band, fine=fine, gain=f"0x{gain:04X}")
    check(locked is not None, f"no lock within {LOCK_LIMIT} cycles of closing the loop")
    figures["lock_cycles"] = locked - closed
    await harness.wait(STEP_REST)
    rest = harness.cycles[-STEP_REST:]
    check(all(cycle.code == 16 and cycle.fine == fine for cycle in rest),
          "loop not at rest before the step")

    step = sign * STEP
    plant.shift(step * corner.tdc_step)
    first = harness.index + 1
    await harness.wait(STEP_CYCLES)
    after = harness.since(first)[:STEP_CYCLES]
    logic = step_figures([cycle.lead / corner.tdc_step for cycle in after], step)

    params = logic_parameters(gain, corner.fine_step, corner.tdc_step, corner.target,
                              corner.reference_period, dither=False, fine_preset=fine)
    run = simulate(params, STEP_CYCLES, initial_phase_error=step * corner.tdc_step,
                   plant=trimmed_plant())
    model = step_figures((run.reference_edges - run.feedback_edges) / corner.tdc_step, step)
    difference = relative_difference(logic, model)
    figures.update(decay=round(float(logic.decay_cycle), 2),
                   model_decay=round(float(model.decay_cycle), 2),
                   overshoot_pct=round(100 * logic.overshoot, 2),
                   model_overshoot_pct=round(100 * model.overshoot, 2),
                   decay_diff_pct=round(100 * float(difference.decay_cycle), 1),
                   overshoot_diff_pct=round(100 * float(difference.overshoot), 1))

    status = await harness.read(STATUS)
    figures["status"] = status
    check(all(cycle.lock for cycle in harness.since(locked)), "lock dropped")
    check(status & LOCKED and not status & LOST, f"STATUS {status:#x} after the step")
    check(difference.decay_cycle <= TOLERANCE, "decay cycle differs from the model by over 15%")
    check(difference.overshoot <= TOLERANCE, "overshoot differs from the model by over 15%")


@case()
async def step_up_tt(dut, figures):
    await step_in_lock(dut, figures, "tt", 1.0)


@case()
async def step_down_tt(dut, figures):
    await step_in_lock(dut, figures, "tt", -1.0)


@case()
async def step_up_ss_hot(dut, figures):
    await step_in_lock(dut, figures, "ss_hot", 1.0)


@case()
async def step_down_ss_hot(dut, figures):
    await step_in_lock(dut, figures, "ss_hot", -1.0)


@case()
async def step_up_ff_cold(dut, figures):
    await step_in_lock(dut, figures, "ff_cold", 1.0)


@case()
async def step_down_ff_cold(dut, figures):
    await step_in_lock(dut, figures, "ff_cold", -1.0)


# ----------------------------------------------------------------------
# Acquisition from a preset with the dither on
# ----------------------------------------------------------------------
async def acquire(dut, figures, corner):
    """Lock from a preset off frequency and a phase error, with the corner's own DCO."""
    band_map = corner.band_map()
    band, _ = band_map.nearest(corner.target)
    centre = band_map.fine_code_at(band, corner.target)
    fine = round(centre) + PRESET_OFFSET
    gain, trim = presets(corner)

    plant = corner.plant(dco=band_map, coarse=band)
    harness = Harness(dut, plant)
    await harness.start()
    await preset(harness, band, fine, gain, trim)
    phase_error = PHASE_ERROR * corner.tdc_step
    closed = await close_loop(harness, dither=True)
    plant.shift(phase_error)
    locked = await harness.wait_for(lambda cycle: cycle.lock, LOCK_LIMIT)
    figures.update(band=band, preset=fine, centre=round(centre, 3), gain=f"0x{gain:04X}",
                   trim=trim)
    check(locked is not None, f"no lock within {LOCK_LIMIT} cycles of closing the loop")
    figures["lock_cycles"] = locked - closed

    params = logic_parameters(gain, corner.fine_step, corner.tdc_step, corner.target,
                              corner.reference_period, fine_preset=fine,
                              dither_step=corner.dither_step)
    model = simulate(params, LOCK_LIMIT, initial_phase_error=phase_error,
                     plant=corner.plant(dco=band_map, coarse=band))
    figures["model_lock_cycles"] = lock_cycle(model.error)
    return harness, plant, band, centre, locked


async def acquisition(dut, figures, corner_name: str) -> None:
    corner = CORNERS[corner_name]
    harness, _, _, centre, locked = await acquire(dut, figures, corner)
    await harness.wait(HOLD_CYCLES)
    held = harness.since(locked)
    tail = held[-1024:]
    mean_fine = float(np.mean([cycle.fine for cycle in tail]))
    mean_phase = float(np.mean([cycle.lead for cycle in tail])) / corner.tdc_step
    status = await harness.read(STATUS)
    figures.update(mean_fine=round(mean_fine, 3), mean_phase_steps=round(mean_phase, 3),
                   status=status)
    check(all(cycle.lock for cycle in held), "lock dropped while held")
    check(not status & LOST, "STATUS reports lock lost")
    check(status & LOCKED, "STATUS does not report lock")
    check(abs(mean_fine - centre) <= CENTRE_LIMIT,
          f"mean fine code {mean_fine:.3f} is off the on-frequency code {centre:.3f}")
    check(abs(mean_phase) <= 1.0, f"mean phase {mean_phase:.2f} steps off the lock point")


@case()
async def acquire_tt(dut, figures):
    await acquisition(dut, figures, "tt")


@case()
async def acquire_ss_hot(dut, figures):
    await acquisition(dut, figures, "ss_hot")


@case()
async def acquire_ff_cold(dut, figures):
    await acquisition(dut, figures, "ff_cold")


# ----------------------------------------------------------------------
# Fine code at a rail
# ----------------------------------------------------------------------
async def fine_rail(dut, figures, drift: float, limit: int) -> None:
    # The DCO drifts up after lock and the loop raises the fine code to 64.
    # Lock must then fall by the rail rule, or by the saturated-code rule
    # where the loop trails the ramp far enough for the code to saturate first.
    corner = CORNERS["tt"]
    harness, plant, band, _, locked = await acquire(dut, figures, corner)
    await harness.wait(RAIL_CYCLES)
    drift_start = harness.index
    lost = None
    for _ in range(limit):
        plant.offset += drift
        await harness.wait()
        if not harness.cycles[-1].lock:
            lost = harness.index
            break
    check(lost is not None, f"lock held for {limit} cycles of drift")
    run = harness.since(drift_start)
    rail_start = run_start(run, lambda cycle: cycle.fine == 64)
    seen = [cycle for cycle in run if cycle.index <= lost - DETECT_DELAY]
    saturated_start = run_start(seen, lambda cycle: cycle.code in (0, 32))
    await harness.wait(4)
    status = await harness.read(STATUS)
    fine_code = (await harness.read(FINE_CODE)) & 0x7F
    figures.update(drift_khz_per_cycle=drift / 1e3, rail_start=rail_start,
                   saturated_start=saturated_start, lock_fell=lost, status=status,
                   fine_code=fine_code)
    check(rail_start is not None, "lock fell before the fine code reached 64")
    rule = loss_rule(lost, rail_start, saturated_start)
    figures.update(cycles_at_rail=lost - rail_start,
                   cycles_saturated=None if saturated_start is None else lost - saturated_start,
                   loss_rule=rule)
    check(all(cycle.lock for cycle in harness.since(locked) if cycle.index < rail_start),
          "lock fell before the rail")
    check(rule is not None,
          f"lock fell {lost - rail_start} cycles after the rail and "
          f"{figures['cycles_saturated']} after the code saturated, not {RAIL_CYCLES} "
          f"or {SATURATED_RUN}")
    if rule == "rail":
        check(status & LOST and status & AT_RAIL and not status & LOCKED,
              f"STATUS {status:#x} does not report the rail and the loss")
    else:
        check(status & LOST and status & SATURATED and not status & LOCKED,
              f"STATUS {status:#x} does not report the saturated code and the loss")
    check(fine_code == 64, f"FINE_CODE reads {fine_code}, not 64")
    check(all(cycle.coarse == band for cycle in harness.cycles[-8:]), "band moved")


# At 5 kHz a cycle the loop trails the ramp by about 4 codes, and the code
# saturates about 110 cycles after the rail. The saturated-code rule then
# ends the lock before the rail rule would.
@case()
async def fine_rail_tt(dut, figures):
    await fine_rail(dut, figures, DRIFT, DRIFT_LIMIT)


# At 300 Hz a cycle the phase stays within about 7 codes over the 256 cycles
# at the rail, so the rail rule and not the saturated code ends the lock.
@case()
async def fine_rail_slow_tt(dut, figures):
    await fine_rail(dut, figures, SLOW_DRIFT, SLOW_LIMIT)


# ----------------------------------------------------------------------
# Dither
# ----------------------------------------------------------------------
@case()
async def dither_to_plant(dut, figures):
    # Open loop, on frequency and 0.3 step early, so the trim alone moves the code.
    corner = CORNERS["tt"]
    band_map = corner.band_map()
    band, fine = band_map.nearest(corner.target)
    gain, trim = presets(corner)
    plant = corner.plant(dco=band_map, coarse=band, equal_codes=True)
    plant.offset = plant.nominal - band_map.frequency(band, fine)
    harness = Harness(dut, plant)
    await harness.start()
    await preset(harness, band, fine, gain, trim)
    await harness.write(CTRL, BIAS_EN | DCO_EN)
    await harness.wait(2)
    plant.shift(0.3 * corner.tdc_step)
    await harness.write(CTRL, BIAS_EN | DCO_EN | DITHER_EN)
    start = harness.index + 2
    await harness.wait(1026)
    await harness.write(CTRL, BIAS_EN | DCO_EN)
    stop = harness.index + 2
    await harness.wait(66)

    enabled = [cycle for cycle in harness.cycles if start <= cycle.index < start + 1024]
    disabled = [cycle for cycle in harness.cycles if cycle.index < start - 4 or cycle.index >= stop]
    values = np.array([cycle.dither for cycle in enabled])
    sequence = dither_sequence(start + 1024 + 16)
    matches = [shift for shift in range(-8, 9)
               if 0 <= start - shift and np.array_equal(
                   values, sequence[start - shift:start - shift + 1024])]
    by_code = [np.mean([cycle.code for cycle in enabled if cycle.dither == value] or [math.nan])
               for value in range(8)]
    figures.update(alignment=matches, trim=trim,
                   mean_code_by_dither=[round(float(value), 3) for value in by_code])
    check(len(values) == 1024, "dither window not recorded")
    check(len(matches) == 1, f"dither matches the model's sequence at shifts {matches}")
    check(not any(cycle.dither for cycle in disabled), "dither pins not at 0 with dither_en low")
    check(by_code[7] > by_code[0], "the trim does not reach the TDC")


# ----------------------------------------------------------------------
# Banks that cannot reach the target
# ----------------------------------------------------------------------
async def railed_run(harness, band: int, fine: int, rail: int, figures, label: str) -> None:
    await harness.write(CTRL, BIAS_EN | DCO_EN | DIV_HOLD)
    await harness.write(BAND, band)
    await harness.write(FINE, fine)
    await harness.wait(2)
    start = await close_loop(harness, dither=True)
    await harness.wait(RUN_CYCLES)
    run = harness.since(start)
    status = await harness.read(STATUS)
    figures[f"{label}_fine"] = run[-1].fine
    figures[f"{label}_status"] = status
    check(not any(cycle.lock for cycle in run), f"{label}: lock reported")
    check(all(cycle.fine == rail for cycle in run[-RAIL_CYCLES:]), f"{label}: fine code not at {rail}")
    check(status & AT_RAIL and not status & LOCKED, f"{label}: STATUS {status:#x}")


async def outside_bands(dut, figures, corner_name, runs, wrap: bool = True) -> None:
    """Loop closed in each (bank, band, rail, label) of runs; the fine code must rail."""
    corner = CORNERS[corner_name]
    gain, trim = presets(corner)
    first = runs[0]
    plant = corner.plant(dco=first[0], wrap=wrap)
    harness = Harness(dut, plant)
    await harness.start()
    await preset(harness, first[1], 32, gain, trim)
    for band_map, band, rail, label in runs:
        plant.dco = band_map
        figures[f"{label}_band"] = band
        await railed_run(harness, band, 32, rail, figures, label)


@case()
async def band_gap_ss_hot(dut, figures):
    # Target in the middle of a gap of a tenth of a band above the nearest band
    corner = CORNERS["ss_hot"]
    designed = corner.band_map()
    band, _ = designed.nearest(corner.target)
    band_map = designed.with_gap_around(corner.target, 0.1)
    figures["gap_mhz"] = round((band_map.band(band)[-1] - band_map.band(band + 1)[0]) / 1e6, 3)
    await outside_bands(dut, figures, "ss_hot",
                        [(band_map, band, 64, "above"), (band_map, band + 1, 0, "below")])


@case()
async def target_missed_tt(dut, figures):
    # The whole bank 1% fast, then the whole bank 1% slow. A manual loop has no
    # divider restart, so a phase that slips 1% a cycle wraps and the fine code
    # wanders off the rail; the rail is judged on a TDC read unwrapped.
    corner = CORNERS["tt"]
    designed = corner.band_map()
    fast = designed.scaled(1.01 * corner.target / designed.band(127)[-1])
    slow = designed.scaled(0.99 * corner.target / designed.band(0)[0])
    figures.update(fast_lowest_ghz=round(fast.band(127)[-1] / 1e9, 4),
                   slow_highest_ghz=round(slow.band(0)[0] / 1e9, 4))
    await outside_bands(dut, figures, "tt", [(fast, 127, 64, "fast"), (slow, 0, 0, "slow")],
                        wrap=False)


# ----------------------------------------------------------------------
# Sequencer: cold start
# ----------------------------------------------------------------------
CENTRE_LOW       = 8
CENTRE_HIGH      = 56
HANDOVER_LOW     = 4
HANDOVER_HIGH    = 60
GAIN_ERROR       = 0.10
RELOCK_LIMIT     = 2000     # cycles, the 20 us acquisition budget
JUMP             = 1e-9     # s, reference phase jump in lock
JUMP_SATURATED   = 11       # saturated samples after the divider restart
RAIL_DRIFT       = 20e3     # Hz per reference cycle, beyond what the loop tracks
RAIL_RAMP        = 300      # cycles of drift, about 47 fine units at ff_cold
TEMPERATURE      = 500.0    # Hz per reference cycle, sped up for ramps in short runs
TEMPERATURE_RAMP = 19000    # cycles, about 9.5 MHz, two band hand-overs at ss_hot
SETTLE_AFTER     = 3000     # cycles watched after a drift stops
FULL_RANGE       = 35.4e6   # Hz, -40 to 125 C at fixed codes (dco-drift, tt)
FULL_RANGE_SPAN  = 165.0    # C
FULL_RANGE_RAMP  = 70800    # cycles, FULL_RANGE at TEMPERATURE
THERMAL_SLEW     = 1000.0   # C/s, 1 C/ms, a harsh die thermal transient
GAP_OVERLAP      = -0.1     # gap of a tenth of a band
GAP_NARROW       = 10e6     # Hz, beyond the loop's pull-in from either final band
MSB_CARRY        = 63
EDGE_OVERLAP     = 0.2
RECENTRING       = 5        # SEQ step
EDGE_CODE        = 57.0     # target's code in the lower band of the narrow carry
NORM_TDC_FAST    = 3.0e-12  # s, loop gain about 0.14 codes a unit at tt
NORM_TDC_SLOW    = 25e-12   # s, loop gain about 0.017 codes a unit at tt


async def sequencer_start(dut, plant, limit: int = LOCK_BUDGET, watch=None, steer=None):
    harness = Harness(dut, plant)
    await harness.start()
    if watch is not None:
        cocotb.start_soon(follow(harness, watch, steer))
    result = await calibrate(harness, limit)
    return harness, result


async def cold_lock(dut, figures, plant, target: float, watch=None, steer=None):
    """Cold start to lock, with the lock time, band, gain and locked code checked."""
    harness, result = await sequencer_start(dut, plant, watch=watch, steer=steer)
    figures.update(step=result.step, steps=list(result.steps), status=f"{result.status:#x}")
    check(result.step == STEP_LOCK,
          f"calibration ended in step {result.step} with STATUS {result.status:#x}")
    await harness.wait(SIT_CYCLES)
    try:
        lock = lock_figures(harness, result)
    except ValueError as error:
        raise CaseFailure(str(error)) from error
    expected, _ = plant.dco.nearest(target)
    figures.update(lock_time_us=round(lock["lock_time_us"], 1), band=lock["band"],
                   nearest_band=expected, fine=lock["fine"],
                   gain=f"0x{lock['gain_register']:04X}", slope_sum=lock["slope_sum"],
                   loop_gain=round(lock["loop_gain"], 5),
                   gain_error_pct=round(lock["gain_error_pct"], 1),
                   bandwidth_mhz=round(lock["bandwidth_mhz"], 3),
                   peaking_db=round(lock["peaking_db"], 3))
    check(lock["lock_time_us"] <= LOCK_BUDGET * plant.reference_period * 1e6,
          f"lock after {lock['lock_time_us']:.1f} us")
    check(not result.status & (OUTSIDE | GAP | NORM_WINDOW) and result.status & CALIBRATED,
          f"STATUS {result.status:#x} at lock")
    return harness, result, lock


async def cold_start(dut, figures, corner_name: str) -> None:
    corner = CORNERS[corner_name]
    plant = corner.plant()
    _, _, lock = await cold_lock(dut, figures, plant, corner.target)
    expected, _ = plant.dco.nearest(corner.target)
    check(lock["band"] == expected, f"band {lock['band']}, the nearest is {expected}")
    check(abs(lock["gain_error_pct"]) <= 100 * GAIN_ERROR,
          f"normalized gain {lock['gain_error_pct']:+.1f}% off the plant's loop gain")
    check(CENTRE_LOW <= lock["fine"] <= CENTRE_HIGH, f"locked code {lock['fine']}")


@case(needs=("fb_clk",))
async def cold_start_tt(dut, figures):
    await cold_start(dut, figures, "tt")


@case(needs=("fb_clk",))
async def cold_start_ss_hot(dut, figures):
    await cold_start(dut, figures, "ss_hot")


@case(needs=("fb_clk",))
async def cold_start_ff_cold(dut, figures):
    await cold_start(dut, figures, "ff_cold")


# ----------------------------------------------------------------------
# Sequencer: calibration failures
# ----------------------------------------------------------------------
async def calibration_fails(dut, figures, plant, flag: int, restart_with=None, watch=None,
                            steer=None) -> None:
    """Calibration must end in step 12 with flag set and no lock on the pin."""
    harness, result = await sequencer_start(dut, plant, watch=watch, steer=steer)
    runs = [result]
    if restart_with is not None:
        await harness.write(SEQ, 1)
        plant.dco = restart_with
        start = harness.index
        runs.append(await calibrate(harness, start + LOCK_BUDGET))
    for index, run in enumerate(runs):
        figures[f"run{index}"] = (f"steps {list(run.steps)} band {run.band} "
                                  f"status {run.status:#x} after {run.done} cycles")
    check(not any(cycle.lock for cycle in harness.cycles), "lock pin rose")
    for run in runs:
        check(run.step == STEP_FAILED, f"calibration ended in step {run.step}")
        check(run.status & flag, f"STATUS {run.status:#x} lacks {flag:#x}")
        check(not run.status & (LOCKED | CALIBRATED), f"STATUS {run.status:#x} reports lock")


@case(needs=("fb_clk",))
async def seq_band_gap_ss_hot(dut, figures):
    corner = CORNERS["ss_hot"]
    designed = corner.band_map()
    band, _ = designed.nearest(corner.target)
    band_map = designed.with_gap_around(corner.target, -GAP_OVERLAP)
    figures["gap_mhz"] = round((band_map.band(band)[-1] - band_map.band(band + 1)[0]) / 1e6, 3)
    await calibration_fails(dut, figures, corner.plant(dco=band_map), GAP)


def gap_map(corner, gap: float):
    """The corner's map with gap Hz between bands 63 and 64, scaled so that the
    target lies in the middle of the gap, as a heavy coarse MSB leaves it."""
    designed = corner.band_map()
    lower = designed.band(MSB_CARRY)
    return overlap_map(designed, corner.target, MSB_CARRY, -gap / (lower[0] - lower[-1]),
                       -gap / 2)


async def wide_gap(dut, figures, gap: float, wider_than_msb: bool = False) -> None:
    # The target lies beyond the loop's pull-in in both final bands, so first
    # lock and re-centring must rail on opposite sides and never normalize.
    corner = CORNERS["tt"]
    band_map = gap_map(corner, gap)
    width = band_map.band(MSB_CARRY)[-1] - band_map.band(MSB_CARRY + 1)[0]
    msb = msb_weight(band_map, corner.target)
    figures.update(gap_mhz=round(width / 1e6, 3), msb_mhz=round(msb / 1e6, 1))
    check(width >= msb or not wider_than_msb, "the gap is narrower than coarse bit 6")
    watch = SequencerWatch(dut)
    try:
        await calibration_fails(dut, figures, corner.plant(dco=band_map), GAP, watch=watch)
    finally:
        figures.update(first_code=watch.first_code,
                       steps=[step for _, step in watch.steps])
    check(not watch.seen(STEP_NORM), "normalization ran on a loop that never locked")


def msb_weight(band_map, target: float) -> float:
    """Frequency step of coarse bit 6 alone at the target, on the designed unit."""
    unit = band_map.coarse[1] - band_map.coarse[0]
    capacitance = (band_map.highest / target) ** 2
    return band_map.highest * (capacitance ** -0.5 - (capacitance + 64 * unit) ** -0.5)


@case(needs=("fb_clk",))
async def seq_gap_10mhz_tt(dut, figures):
    await wide_gap(dut, figures, GAP_NARROW)


@case(needs=("fb_clk",))
async def seq_gap_msb_tt(dut, figures):
    corner = CORNERS["tt"]
    await wide_gap(dut, figures, msb_weight(corner.band_map(), corner.target), wider_than_msb=True)


@case(needs=("fb_clk",))
async def seq_target_outside_tt(dut, figures):
    # The whole bank 1% fast, then 1% slow after a restart
    corner = CORNERS["tt"]
    designed = corner.band_map()
    fast = designed.scaled(1.01 * corner.target / designed.band(127)[-1])
    slow = designed.scaled(0.99 * corner.target / designed.band(0)[0])
    await calibration_fails(dut, figures, corner.plant(dco=fast), OUTSIDE, restart_with=slow)


async def norm_window(dut, figures, tdc_step: float) -> None:
    corner = CORNERS["tt"]
    band_map = corner.band_map()
    plant = Plant(band_map, Tdc(tdc_step, trim_step=corner.dither_step), corner.reference_period,
                  corner.divide_ratio)
    band, fine = band_map.nearest(corner.target)
    loop_gain = local_loop_gain(band_map, band, fine, tdc_step, corner.reference_period)
    figures["loop_gain"] = round(loop_gain, 4)
    await calibration_fails(dut, figures, plant, NORM_WINDOW)


@case(needs=("fb_clk",))
async def seq_norm_high_tt(dut, figures):
    await norm_window(dut, figures, NORM_TDC_FAST)


@case(needs=("fb_clk",))
async def seq_norm_low_tt(dut, figures):
    await norm_window(dut, figures, NORM_TDC_SLOW)


# ----------------------------------------------------------------------
# Sequencer: disturbances in lock
# ----------------------------------------------------------------------
def band_moves(cycles) -> list:
    return [(after.index, after.coarse - before.coarse)
            for before, after in zip(cycles, cycles[1:]) if after.coarse != before.coarse]


@case(needs=("fb_clk",))
async def seq_phase_jump_tt(dut, figures):
    corner = CORNERS["tt"]
    plant = corner.plant()
    harness, _, lock = await cold_lock(dut, figures, plant, corner.target)
    plant.shift(JUMP)
    jump = harness.index + 1
    lost = await harness.wait_for(lambda cycle: not cycle.lock, RELOCK_LIMIT)
    check(lost is not None, "lock held through the jump")
    relocked = await harness.wait_for(lambda cycle: cycle.lock, RELOCK_LIMIT)
    check(relocked is not None, f"no lock within {RELOCK_LIMIT} cycles of the loss")
    await harness.wait(SIT_CYCLES)
    after = harness.since(jump)
    status = await harness.read(STATUS)
    held = [cycle.index for cycle in after if cycle.div_hold]
    check(held, "no divider restart after the jump")
    restarted = held[-1] + 1
    saturated = sum(1 for cycle in harness.since(restarted)
                    if cycle.code in (0, 32) and math.isfinite(cycle.lead))
    figures.update(lost_after=lost - jump, relocked_after=relocked - jump,
                   status_after=f"{status:#x}", restart_after=restarted - jump,
                   saturated_after_restart=saturated)
    check(saturated <= JUMP_SATURATED, f"{saturated} saturated samples after the restart")
    check(all(cycle.coarse == lock["band"] for cycle in after), "band moved")
    check(all(cycle.lock for cycle in harness.since(relocked)), "lock dropped again")
    check(status & LOCKED and status & LOST and status & CALIBRATED, f"STATUS {status:#x}")


async def drift_in_lock(dut, figures, corner_name: str, rate: float, cycles: int):
    corner = CORNERS[corner_name]
    plant = corner.plant()
    harness, _, lock = await cold_lock(dut, figures, plant, corner.target)
    start = harness.index + 1
    for _ in range(cycles):
        plant.offset += rate
        await harness.wait()
    await harness.wait(SETTLE_AFTER)
    run = harness.since(start)
    moves = band_moves(run)
    status = await harness.read(STATUS)
    tail = run[-SIT_CYCLES:]
    figures.update(drift_mhz=round(rate * cycles / 1e6, 2), moves=moves,
                   unlocked_cycles=sum(1 for cycle in run if not cycle.lock),
                   fine_end=tail[-1].fine, status_after=f"{status:#x}")
    check(all(cycle.lock for cycle in tail), "not locked at the end")
    check(all(HANDOVER_LOW <= cycle.fine <= HANDOVER_HIGH for cycle in tail),
          "fine code outside 4 to 60 at the end")
    check(all(step == 1 for _, step in moves), f"band steps {moves} not all up by one")
    return run, moves, status


# The drift outruns the loop, so lock falls on saturated codes, the integral
# rails in acquisition and the band steps from the rail.
@case(needs=("fb_clk",))
async def seq_rail_drift_ff_cold(dut, figures):
    run, moves, _ = await drift_in_lock(dut, figures, "ff_cold", RAIL_DRIFT, RAIL_RAMP)
    check(len(moves) == 1, f"{len(moves)} band steps")
    stepped = moves[0][0]
    at_rail = [cycle.index for cycle in run if cycle.fine in (0, 64) and cycle.index < stepped]

    # Saturation is counted from the divider release after the step. The
    # conversions before it still carry the phase that the drift built up.
    released = next((cycle.index for before, cycle in zip(run, run[1:])
                     if cycle.index > stepped and before.div_hold and not cycle.div_hold), None)
    check(released is not None, "no divider release after the band step")
    saturated = [cycle.index for cycle in run if cycle.code in (0, 32) and cycle.index >= released
                 and math.isfinite(cycle.lead)]
    figures.update(rail_cycles=len(at_rail), released_after_step=released - stepped,
                   saturated_after_release=len(saturated))
    check(at_rail, "the fine code never reached a rail")
    check(not saturated, f"saturated codes after the band step at cycles {saturated[:4]}")


# Two band hand-overs at ss_hot. The ramp runs at TEMPERATURE, far faster
# than a die heats, to cover the range in a short run.
@case(needs=("fb_clk",))
async def seq_handover_ss_hot(dut, figures):
    run, moves, status = await drift_in_lock(dut, figures, "ss_hot", TEMPERATURE,
                                             TEMPERATURE_RAMP)
    check(len(moves) == 2, f"{len(moves)} band steps")
    check(all(cycle.lock for cycle in run), "lock dropped during the drift")
    check(not status & LOST, f"STATUS {status:#x} reports a loss")


# The whole DCO drift from -40 to 125 C at fixed codes. The ramp runs at
# TEMPERATURE, sped up from a real thermal slew to cover the range in a short run.
@case(needs=("fb_clk",))
async def seq_full_temperature_tt(dut, figures):
    run, moves, status = await drift_in_lock(dut, figures, "tt", TEMPERATURE, FULL_RANGE_RAMP)
    check(moves, "no band step over the whole drift")
    check(all(cycle.lock for cycle in run), "lock dropped during the drift")
    check(not status & LOST, f"STATUS {status:#x} reports a loss")


# ----------------------------------------------------------------------
# Sequencer: target near a band edge
# ----------------------------------------------------------------------
@case(needs=("fb_clk",))
async def seq_recentre_ss_hot(dut, figures):
    # A narrow carry between bands c and c + 1 puts the target near a fine end
    # of both, so first lock lands outside 8 to 56 whichever band the search picks.
    corner = CORNERS["ss_hot"]
    designed = corner.band_map()
    lower, _ = designed.nearest(corner.target)
    narrow = designed.with_carry(lower, EDGE_OVERLAP)
    place = narrow.frequency(lower, EDGE_CODE) / corner.target
    band_map = narrow.scaled(1 / place)
    codes = {band: band_map.fine_code_at(band, corner.target) for band in (lower, lower + 1)}
    figures["codes"] = {band: round(code, 2) for band, code in codes.items()}
    plant = corner.plant(dco=band_map)
    _, result, lock = await cold_lock(dut, figures, plant, corner.target)
    check(RECENTRING in result.steps, "no re-centring step was seen")
    check(lock["band"] in codes, f"band {lock['band']} is neither final band")
    nearer = min(abs(code - 32) for code in codes.values())
    distance = abs(lock["fine"] - 32)
    check(CENTRE_LOW <= lock["fine"] <= CENTRE_HIGH or distance <= nearer + 1,
          f"locked code {lock['fine']}, and the nearer band's code is {32 - nearer:.1f} "
          f"or {32 + nearer:.1f}")


# ----------------------------------------------------------------------
# Sequencer: normalization across the fine range
# ----------------------------------------------------------------------
NORM_GAINS     = (0.023, 0.047, 0.094)   # codes a fine unit at the target's code
BENCH_GAIN     = 0.047      # the others run in make norm-sweep, for the bench's run time
NORM_CODES     = (2, 8, 32, 56, 62)
NORM_SIDES     = {1: "above", -1: "below"}
APPROACH       = 8          # fine units past the target's code, on the side it is approached from
APPROACH_HOLD  = 300        # cycles of first lock with the plant moved
APPROACH_RAMP  = 256        # cycles over which the move is taken away
BANDWIDTH_LOW  = 1.5        # MHz
BANDWIDTH_HIGH = 2.5
PEAKING_LIMIT  = 1.0        # dB
SLOPE_TOP      = 2047
SLOPE_LOW      = 120        # normalization window of the slope sum
SLOPE_HIGH     = 690
NORM_CODE_SLIP = 1.5        # fine units, normalized code against the kept band's on-frequency code
NARROW_CARRY   = 0.16       # overlap that leaves the far band's code beyond 59
RECENTRED_CODE = 6.0


def approach(target: float, band_map, band: int, code: int, side: int):
    """Plant steering of a normalization case.

    Through the band search the plant runs with the target at the middle of
    band, so the search keeps band wherever the target's code lies in it.
    First lock then starts with the target APPROACH units past code on side
    (+1 above, -1 below), and the move is ramped away before the locked
    code is read, so the loop reaches code from that side.
    """
    search = target - band_map.frequency(band, 32)
    past = target - band_map.frequency(band, code + side * APPROACH)

    def steer(harness, watch) -> None:
        first = watch.entered(STEP_FIRST)
        if first is None:
            harness.plant.offset = search
            return
        elapsed = harness.index - first
        fraction = min(max((elapsed - APPROACH_HOLD) / APPROACH_RAMP, 0.0), 1.0)
        harness.plant.offset = past * (1.0 - fraction)
    return steer


def check_normalization(figures, watch, lock, band_map, target) -> None:
    """Normalized gain, response and clamps of a locked cold start."""
    kept = lock["band"]
    on_frequency = band_map.fine_code_at(kept, target)
    codes = watch.norm_codes
    figures.update(first_code=watch.first_code, recentred=watch.seen(STEP_HOP),
                   kept_code=round(on_frequency, 2), norm_code=codes[0] if codes else None,
                   norm_codes=f"{min(codes)} to {max(codes)}" if codes else None,
                   slope_total=watch.slope_final,
                   slope_range=f"{watch.slope_low} to {watch.slope_high}",
                   preset_clamps=watch.preset_clamps)
    check(codes, "normalization never ran a pair")
    check(all(abs(code - on_frequency) <= NORM_CODE_SLIP for code in codes),
          f"normalization ran at codes {codes}, the kept band's code is {on_frequency:.2f}")
    check(watch.slope_final is not None and 0 < watch.slope_final < SLOPE_TOP,
          f"slope sum {watch.slope_final} reaches the clamp")
    check(watch.slope_final == lock["slope_sum"],
          f"NORM reads slope sum {lock['slope_sum']}, the logic summed {watch.slope_final}")
    check(watch.preset_clamps == 0, f"{watch.preset_clamps} open-loop cycles with the preset at a rail")
    check(abs(lock["gain_error_pct"]) <= 100 * GAIN_ERROR,
          f"normalized gain {lock['gain_error_pct']:+.1f}% off the plant's loop gain")
    check(BANDWIDTH_LOW <= lock["bandwidth_mhz"] <= BANDWIDTH_HIGH,
          f"bandwidth {lock['bandwidth_mhz']:.2f} MHz")
    check(lock["peaking_db"] < PEAKING_LIMIT, f"peaking {lock['peaking_db']:.2f} dB")


async def normalization(dut, figures, gain, code: int, side: int, corner_name: str = "tt") -> None:
    """Cold start with the target at code of the searched band.

    With gain None the corner's own TDC is kept, centre code and all.
    Otherwise the TDC has equal codes with the step that gives gain at code.
    """
    corner = CORNERS[corner_name]
    designed = corner.band_map()
    band, _ = designed.nearest(corner.target)
    band_map = designed.scaled(corner.target / designed.frequency(band, code))
    if gain is None:
        plant = corner.plant(dco=band_map)
        step = corner.tdc_step
    else:
        step = local_loop_gain(band_map, band, code, 1.0, corner.reference_period) / gain
        plant = Plant(band_map, Tdc(step, trim_step=corner.dither_step), corner.reference_period,
                      corner.divide_ratio)
    figures.update(target_code=code, approach=NORM_SIDES[side],
                   tdc_step_ps=round(step * 1e12, 2), search_band=band)
    watch = SequencerWatch(dut)
    _, _, lock = await cold_lock(dut, figures, plant, corner.target, watch,
                                 approach(corner.target, band_map, band, code, side))
    check_normalization(figures, watch, lock, band_map, corner.target)


def normalization_name(gain, code: int, side: int, corner_name: str = "tt") -> str:
    scale = corner_name if gain is None else f"gain{round(gain * 1000):03d}"
    return f"norm_{scale}_code{code:02d}_{NORM_SIDES[side]}"


def normalization_case(gain: float, code: int, side: int) -> None:
    async def body(dut, figures):
        await normalization(dut, figures, gain, code, side)

    body.__name__ = normalization_name(gain, code, side)
    globals()[body.__name__] = case(needs=("fb_clk",))(body)


for _code in NORM_CODES:
    for _side in NORM_SIDES:
        normalization_case(BENCH_GAIN, _code, _side)


def code6_band_map(corner):
    """The lower of the two bands around the target, and a map in which the band
    above it holds the target at code 6 and the lower band at code 59.7."""
    designed = corner.band_map()
    lower, _ = designed.nearest(corner.target)
    narrow = designed.with_carry(lower, NARROW_CARRY)
    return lower, narrow.scaled(corner.target / narrow.frequency(lower + 1, RECENTRED_CODE))


# Drift margin at the lowest code re-centring keeps
# The carry below the target's band is narrowed until the band above has
# the target at code 59.7, which makes the code-6 band the one nearer 32.
# No band hand-over runs from normalization to lock, and the fine range on
# each side must hold what the DCO drifts over that span at THERMAL_SLEW.
@case(needs=("fb_clk",))
async def seq_recentre_code6_tt(dut, figures):
    corner = CORNERS["tt"]
    lower, band_map = code6_band_map(corner)
    codes = {band: band_map.fine_code_at(band, corner.target) for band in (lower, lower + 1)}
    figures["codes"] = {band: round(code, 2) for band, code in codes.items()}
    watch = SequencerWatch(dut)
    harness, _, lock = await cold_lock(dut, figures, corner.plant(dco=band_map), corner.target,
                                       watch)
    check(lock["band"] == lower + 1, f"band {lock['band']} kept, not {lower + 1}")
    check_normalization(figures, watch, lock, band_map, corner.target)

    kept = lock["band"]
    code = codes[kept]
    locked = next(cycle.index for cycle in harness.cycles if cycle.lock)
    span = locked - watch.norm_start
    rate = FULL_RANGE / FULL_RANGE_SPAN * THERMAL_SLEW * corner.reference_period
    drift = rate * span
    below, above = fine_room(band_map, kept, code)
    figures.update(unguarded_cycles=span, slew_c_per_s=THERMAL_SLEW,
                   drift_hz_per_cycle=round(rate, 3), drift_mhz=round(drift / 1e6, 4),
                   room_below_units=round(code, 2), room_below_mhz=round(below / 1e6, 3),
                   room_above_units=round(band_map.fine_codes - code, 2),
                   room_above_mhz=round(above / 1e6, 3))
    check(min(below, above) >= drift,
          f"{min(below, above) / 1e6:.3f} MHz of fine range left against a drift of "
          f"{drift / 1e6:.3f} MHz from normalization to lock")


# The same geometry with the DCO drifting down from the start of
# normalization. The locked code follows the drift to 0, so the steps below
# it are cut short at the rail and the slope sum reads a wrong gain that
# still lies inside the window. The rail must be flagged and calibration stop.
# The drift runs at TEMPERATURE, sped up to cover the range to the rail in a
# short run.
@case(needs=("fb_clk",))
async def seq_norm_rail_code6_tt(dut, figures):
    corner = CORNERS["tt"]
    lower, band_map = code6_band_map(corner)

    def steer(harness, watch) -> None:
        if watch.norm_start is not None and watch.steps[-1][1] not in (STEP_LOCK, STEP_FAILED):
            harness.plant.offset -= TEMPERATURE

    watch = SequencerWatch(dut)
    try:
        await calibration_fails(dut, figures, corner.plant(dco=band_map), NORM_WINDOW,
                                watch=watch, steer=steer)
    finally:
        codes = watch.norm_codes
        figures.update(norm_codes=f"{codes[0]} to {codes[-1]}" if codes else None,
                       slope_total=watch.slope_final, preset_clamps=watch.preset_clamps)
    check(watch.preset_clamps > 0, "the preset never reached a rail in normalization")
    check(watch.slope_final is not None and SLOPE_LOW < watch.slope_final < SLOPE_HIGH,
          f"slope sum {watch.slope_final} outside the window, so the rail is not what is flagged")
