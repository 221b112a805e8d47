# ----------------------------------------------------------------------
# cold_start.py    Sequencer cold start and its lock figures
# ----------------------------------------------------------------------
from __future__ import annotations

import json
import math
import os
from pathlib import Path
from typing import NamedTuple

import numpy as np

from model.gain import register_response
from model.plant import BandMap, Plant, Tdc
from rtl_harness import STATUS, TRIM

SEQ  = 0x24
NORM = 0x28

STEP_FIRST  = 4
STEP_HOP    = 5
STEP_NORM   = 6
STEP_LOCK   = 8
STEP_RAIL   = 10
STEP_FAILED = 12

OUTSIDE     = 1 << 4
GAP         = 1 << 5
NORM_WINDOW = 1 << 6
CALIBRATED  = 1 << 7

LOCK_BUDGET = 40000        # reference cycles, the 400 us lock time limit
POLL        = 256          # cycles between SEQ reads
SIT_CYCLES  = 1024         # locked cycles whose codes give the local loop gain

MODEL_PLANT   = "MODEL_PLANT"
MODEL_RESULTS = "MODEL_RESULTS"
SWEEP_POINTS  = "SWEEP_POINTS"
SWEEP_RESULTS = "SWEEP_RESULTS"


class Calibration(NamedTuple):
    step:    int
    done:    int | None    # cycle at which SEQ first read lock or failure
    status:  int
    band:    int
    gain:    int
    slope:   int
    trim:    int
    steps:   tuple = ()    # steps read in SEQ, each once in the order first seen


# ----------------------------------------------------------------------
# Plant of the model bench
# ----------------------------------------------------------------------
def _finite(name: str, value, positive: bool = True) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} is not a number")
    value = float(value)
    if not math.isfinite(value) or (positive and value <= 0):
        raise ValueError(f"{name} = {value} is not a finite positive number")
    return value


def measured_plant(path) -> tuple[Plant, float]:
    """The plant and target of a plant.json that the model bench measured."""
    table = json.loads(Path(path).read_text())
    if not isinstance(table, dict):
        raise ValueError(f"{path}: not a table")
    try:
        band_map, tdc = table["band_map"], table["tdc"]
        target = _finite("target_hz", table["target_hz"])
        period = _finite("reference_period_s", table["reference_period_s"])
        ratio = table["divide_ratio"]
        coarse = band_map["coarse"]
        thresholds = tdc["thresholds_s"]
        highest = _finite("band_map.highest_hz", band_map["highest_hz"])
        fine = _finite("band_map.fine", band_map["fine"])
        step = _finite("tdc.mean_step_s", tdc["mean_step_s"])
        trim = _finite("tdc.trim_step_s", tdc["trim_step_s"])
    except (KeyError, TypeError) as error:
        raise ValueError(f"{path}: missing field {error}") from error
    if not isinstance(ratio, int) or isinstance(ratio, bool) or ratio < 1:
        raise ValueError(f"{path}: divide_ratio must be a positive integer")
    if not isinstance(coarse, list) or len(coarse) != 128:
        raise ValueError(f"{path}: band_map.coarse needs 128 capacitances")
    if not isinstance(thresholds, list) or len(thresholds) != 32:
        raise ValueError(f"{path}: tdc.thresholds_s needs 32 thresholds")
    coarse = [_finite(f"band_map.coarse[{index}]", value, positive=False)
              for index, value in enumerate(coarse)]
    thresholds = [_finite(f"tdc.thresholds_s[{index}]", value, positive=False)
                  for index, value in enumerate(thresholds)]
    plant = Plant(BandMap(highest, coarse, fine), Tdc(step, 0.0, 32, trim, thresholds),
                  period, ratio)
    return plant, target


# ----------------------------------------------------------------------
# Target across a band overlap
# ----------------------------------------------------------------------
def overlap_map(band_map, target: float, band: int, overlap: float, position: float):
    """band_map with the carry from band set to overlap, scaled so that target lies
    position Hz above the bottom of band, which is the low edge of the overlap."""
    if not math.isfinite(position):
        raise ValueError("position must be finite")
    narrow = band_map.with_carry(band, overlap)
    return narrow.scaled(target / (narrow.band(band)[-1] + position))


def overlap_positions(band_map, band: int, overlap: float, spacing: float) -> list:
    """Positions from the low edge of the overlap to its high edge, spacing Hz apart."""
    if not math.isfinite(spacing) or spacing <= 0:
        raise ValueError("spacing must be finite and positive")
    narrow = band_map.with_carry(band, overlap)
    width = narrow.band(band + 1)[0] - narrow.band(band)[-1]
    if width <= 0:
        raise ValueError(f"overlap {overlap} leaves no overlap")
    return [index * spacing for index in range(int(math.floor(width / spacing * (1 + 1e-9))) + 1)]


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------
def settled_cycle(leads, step: float) -> int | None:
    """Index of the first record from which the phase lead stays within one step to the end."""
    leads = np.asarray(leads, dtype=float)
    if leads.ndim != 1 or leads.size == 0:
        raise ValueError("no leads to search")
    if not math.isfinite(step) or step <= 0:
        raise ValueError("TDC step must be finite and positive")
    outside = np.nonzero(~(np.abs(leads) <= step))[0]
    if outside.size == 0:
        return 0
    first = int(outside[-1]) + 1
    return first if first < leads.size else None


def tdc_thresholds(tdc) -> list:
    """Thresholds of a Tdc, worked out from the step and offset when it has equal codes."""
    if tdc.thresholds is not None:
        return list(tdc.thresholds)
    return [(code - tdc.center + 1) * tdc.step - tdc.offset for code in range(tdc.codes)]


def lock_lead(thresholds, center: int) -> float:
    """Phase lead at the middle of the lock code, where the loop settles with the trim matched."""
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.ndim != 1 or not 0 < center < thresholds.size:
        raise ValueError("the lock code has no thresholds on both sides")
    return float(0.5 * (thresholds[center - 1] + thresholds[center]))


def sitting_width(codes, thresholds) -> float:
    """Width of the codes taken, as the loop's quantizer gain sees them.

    The count of a code over its width is the density of stops in it, and
    the gain is the density at the thresholds crossed, so the widths are
    averaged harmonically with the counts as weights.
    """
    thresholds = np.asarray(thresholds, dtype=float)
    codes = np.asarray(codes)
    if thresholds.ndim != 1 or thresholds.size < 2 or np.any(np.diff(thresholds) < 0):
        raise ValueError("thresholds must not fall with the code")
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("no codes")
    if np.any(codes < 1) or np.any(codes > thresholds.size - 1):
        raise ValueError("a saturated code has no width")
    widths = np.diff(thresholds)[codes - 1]
    if np.any(widths <= 0):
        raise ValueError("a code of no width was taken")
    return float(codes.size / np.sum(1.0 / widths))


def local_loop_gain(band_map, band: int, fine: int, width: float,
                    reference_period: float) -> float:
    """Feedback shift per fine unit and reference cycle at (band, fine), in codes of width."""
    if not math.isfinite(width) or width <= 0:
        raise ValueError("code width must be finite and positive")
    frequency = band_map.frequency(band, fine)
    return reference_period * band_map.fine_step(band, fine) / frequency / width


def fine_room(band_map, band: int, code: float) -> tuple[float, float]:
    """DCO drift in Hz that the fine code can follow from code, down and up.

    A DCO that drifts down needs lower fine codes, down to 0, and one that
    drifts up needs higher ones, up to the top code.
    """
    if not 0 <= code <= band_map.fine_codes:
        raise ValueError(f"fine code {code} is outside the bank")
    now = band_map.frequency(band, code)
    return (band_map.frequency(band, 0) - now,
            now - band_map.frequency(band, band_map.fine_codes))


def gain_error(register: int, loop_gain: float) -> float:
    """Normalized gain times the true loop gain, less one."""
    return register / 256 * loop_gain - 1.0


# ----------------------------------------------------------------------
# Sequencer runs
# ----------------------------------------------------------------------
async def calibrate(harness, limit: int = LOCK_BUDGET, poll: int = POLL) -> Calibration:
    """Wait for SEQ to read lock or failure, up to limit cycles from reset release."""
    done = None
    step = 0
    steps = []
    while harness.index < limit:
        await harness.wait(poll)
        step = (await harness.read(SEQ)) & 0xF
        if step not in steps:
            steps.append(step)
        if step in (STEP_LOCK, STEP_FAILED):
            done = harness.index
            break
    seq = await harness.read(SEQ)
    status = await harness.read(STATUS)
    norm = await harness.read(NORM)
    trim = await harness.read(TRIM)
    return Calibration(step, done, status, (seq >> 8) & 0x7F, norm & 0xFFFF,
                       (norm >> 16) & 0x7FF, trim & 0x3F, tuple(steps))


def lock_figures(harness, result: Calibration) -> dict:
    """Lock time, locked band and code and the plant's local loop gain after a cold start."""
    plant = harness.plant
    period = plant.reference_period
    step = plant.tdc.step
    thresholds = tdc_thresholds(plant.tdc)
    if result.step != STEP_LOCK:
        raise ValueError(f"calibration ended in step {result.step}, status {result.status:#x}")
    locked = [cycle for cycle in harness.cycles if cycle.lock]
    if not locked:
        raise ValueError("SEQ reads lock but the lock pin never rose")
    first_lock = locked[0].index
    centre = lock_lead(thresholds, plant.tdc.center)
    settled = settled_cycle([cycle.lead - centre for cycle in harness.cycles], step)
    if settled is None or harness.cycles[settled].index > first_lock:
        raise ValueError("the phase error did not stay within one step from before lock")
    sitting = harness.cycles[-min(SIT_CYCLES, len(harness.cycles)):]
    band = sitting[-1].coarse
    fine = int(round(float(np.mean([cycle.fine for cycle in sitting]))))
    if any(cycle.coarse != band for cycle in sitting):
        raise ValueError("the band moved while the loop gain was measured")
    width = sitting_width([cycle.code for cycle in sitting], thresholds)
    loop_gain = local_loop_gain(plant.dco, band, fine, width, period)
    response = register_response(result.gain, loop_gain)

    # rst_n is released on a falling edge, half a cycle before record 0
    return {"lock_time_us": (harness.cycles[settled].index + 0.5) * period * 1e6, "locked": True,
            "lock_cycle": first_lock, "band": band, "fine": fine,
            "gain_register": result.gain, "slope_sum": result.slope, "trim": result.trim,
            "loop_gain": loop_gain, "code_width_ps": width * 1e12,
            "gain_error_pct": 100 * gain_error(result.gain, loop_gain),
            "bandwidth_mhz": response.bandwidth_mhz, "peaking_db": response.peaking_db}


def unlocked_figures(harness, result: Calibration, limit: int) -> dict:
    """Lock time of a cold start that never locked, as the run's length from reset release.

    The logic never reports lock after a calibration flag, so a run that
    ended flagged or timed out and then ran on to limit without the lock pin
    rising gives a lower bound on the lock time.
    """
    if result.step == STEP_LOCK:
        raise ValueError("calibration reached lock")
    if harness.index < limit:
        raise ValueError(f"the run stopped at cycle {harness.index}, short of {limit}")
    if any(cycle.lock for cycle in harness.cycles):
        raise ValueError("the lock pin rose while SEQ never read lock")
    return {"lock_time_us": (harness.index + 0.5) * harness.plant.reference_period * 1e6,
            "locked": False, "run_cycles": harness.index}


def band_search_path(cycles, plant) -> list:
    """The DCO's settings from reset release to the first lock, one row per band and tail held.

    Each row gives the first and last cycle, band, tail, the fine code and
    DCO frequency at the first cycle, and the lowest and highest of both
    over the row. Cycles with the DCO stopped are left out.
    """
    rows = []
    for cycle in cycles:
        if cycle.running:
            frequency = plant.table(cycle.coarse, cycle.tail)[0][cycle.fine]
            row = rows[-1] if rows else None
            if row is None or (row["band"], row["tail"]) != (cycle.coarse, cycle.tail) \
                    or row["last_cycle"] != cycle.index - 1:
                rows.append({"first_cycle": cycle.index, "last_cycle": cycle.index,
                             "band": cycle.coarse, "tail": cycle.tail,
                             "fine": cycle.fine, "fine_low": cycle.fine, "fine_high": cycle.fine,
                             "frequency_hz": frequency, "low_hz": frequency, "high_hz": frequency})
            else:
                row.update(last_cycle=cycle.index,
                           fine_low=min(row["fine_low"], cycle.fine),
                           fine_high=max(row["fine_high"], cycle.fine),
                           low_hz=min(row["low_hz"], frequency), high_hz=max(row["high_hz"], frequency))
        if cycle.lock:
            break
    return rows


def band_search_table(rows) -> list:
    """Lines of a table of band_search_path's rows, clk_out at half the DCO frequency."""
    lines = [f"{'cycles':>13} {'band':>5} {'tail':>5} {'fine':>5} {'DCO GHz':>9} {'clk_out GHz':>12} "
             f"{'fine range':>11} {'DCO range GHz':>20}"]
    for row in rows:
        lines.append(f"{row['first_cycle']:>6}-{row['last_cycle']:<6} {row['band']:>5} {row['tail']:>5} "
                     f"{row['fine']:>5} {row['frequency_hz'] / 1e9:>9.5f} {row['frequency_hz'] / 2e9:>12.5f} "
                     f"{row['fine_low']:>4} to {row['fine_high']:<2} "
                     f"{row['low_hz'] / 1e9:>9.5f} to {row['high_hz'] / 1e9:.5f}")
    return lines


# ----------------------------------------------------------------------
# Sequencer signals
# ----------------------------------------------------------------------
class SequencerWatch:
    """Steps, first lock and normalization of the sequencer, read every cycle.

    slope_total is the sum that the logic clamps to 0..2047 when it writes
    slope_sum, so it is read inside the sequencer and not through NORM.
    """

    def __init__(self, dut):
        try:
            self.sequencer = dut.sequencer
            self.norm = dut.sequencer.norm
            for handle in (self.sequencer.step, self.sequencer.first_code, self.norm.state,
                           self.norm.slope_total, self.norm.locked_code, self.norm.loop_en,
                           self.norm.preset):
                _ = handle.value
        except AttributeError as error:
            raise ValueError(f"sequencer signal missing: {error}") from error
        self.steps = []            # (cycle, step) at every change of step
        self.first_code = None     # integral read at the end of first lock
        self.norm_codes = []       # locked codes of the pairs, in order
        self.slope_low = None
        self.slope_high = None
        self.slope_final = None
        self.preset_clamps = 0     # open-loop pair cycles with the preset at 0 or 64
        self.norm_start = None

    def _integer(self, handle, signed: bool = False) -> int:
        value = handle.value
        if not value.is_resolvable:
            raise ValueError(f"{getattr(handle, '_path', 'a sequencer signal')} is unknown")
        return value.to_signed() if signed else int(value)

    def sample(self, index: int) -> None:
        step = self._integer(self.sequencer.step)
        if self.steps and self.steps[-1][1] == STEP_FIRST and step != STEP_FIRST \
                and self.first_code is None:
            self.first_code = self._integer(self.sequencer.first_code)
        if not self.steps or self.steps[-1][1] != step:
            self.steps.append((index, step))
        if step != STEP_NORM:
            return
        if self.norm_start is None:
            self.norm_start = index
        if self._integer(self.norm.state) == 0:
            return
        code = self._integer(self.norm.locked_code)
        if not self.norm_codes or self.norm_codes[-1] != code:
            self.norm_codes.append(code)
        total = self._integer(self.norm.slope_total, signed=True)
        self.slope_low = total if self.slope_low is None else min(self.slope_low, total)
        self.slope_high = total if self.slope_high is None else max(self.slope_high, total)
        self.slope_final = total
        if not self._integer(self.norm.loop_en) and self._integer(self.norm.preset) in (0, 64):
            self.preset_clamps += 1

    def seen(self, step: int) -> bool:
        return any(seen == step for _, seen in self.steps)

    def entered(self, step: int) -> int | None:
        return next((index for index, seen in self.steps if seen == step), None)


async def follow(harness, watch: SequencerWatch, steer=None) -> None:
    """Sample the sequencer after every plant cycle, and steer the plant if asked."""
    while True:
        await harness.wait()
        watch.sample(harness.index)
        if steer is not None:
            steer(harness, watch)


# ----------------------------------------------------------------------
# Sweeps outside CI
# ----------------------------------------------------------------------
def sweep_tests(namespace: dict, body) -> None:
    """One cocotb test in namespace for every point listed in SWEEP_POINTS.

    body(dut, point, figures) runs a point, and every point writes one line
    to SWEEP_RESULTS, with the reason when it failed.
    """
    import cocotb

    listing = os.environ.get(SWEEP_POINTS)
    if not listing:
        return
    for point in json.loads(Path(listing).read_text()):
        namespace[point["name"]] = cocotb.test(_point_test(point, body))


def _point_test(point: dict, body):
    async def run(dut):
        figures = {}
        try:
            await body(dut, point, figures)
        except BaseException as error:
            _write_point(point, False, figures, f"{type(error).__name__}: {error}")
            raise
        _write_point(point, True, figures, "")

    run.__name__ = run.__qualname__ = point["name"]
    return run


def _write_point(point: dict, passed: bool, figures: dict, reason: str) -> None:
    clean = {key: (None if isinstance(value, float) and not math.isfinite(value) else value)
             for key, value in figures.items()}
    with open(os.environ[SWEEP_RESULTS], "a") as stream:
        stream.write(json.dumps({**point, "passed": passed, "figures": clean,
                                 "reason": reason}) + "\n")


def write_result(path, result: dict) -> None:
    clean = {key: (None if isinstance(value, float) and not math.isfinite(value) else value)
             for key, value in result.items()}
    Path(path).write_text(json.dumps(clean, indent=1) + "\n")


def results_path() -> Path:
    path = os.environ.get(MODEL_RESULTS)
    if not path:
        raise ValueError(f"{MODEL_RESULTS} is not set")
    return Path(path)
