# ----------------------------------------------------------------------
# model_agreement.py    Loop model against the settling run
# ----------------------------------------------------------------------
from __future__ import annotations

import math
from typing import NamedTuple

import numpy as np

from model.loop import dither_sequence, simulate
from model.plant import FineTable, Plant, Tdc
from model.step_response import logic_parameters
from rtl_params import reset_value

TRIM_CODE     = reset_value("TRIM_RESET")   # 1/64 step a dither code
ALIGN_MOVE    = 0.15           # steps, the first correction of the step is larger
DITHER_SEARCH = 256


class Agreement(NamedTuple):
    figure_pct:   float        # rms difference as a share of the step
    model:        np.ndarray   # phase error in steps, from the first judged conversion
    measured:     np.ndarray
    first:        int          # index of the first judged conversion in the run
    dither_start: int
    centre:       float        # phase error at the middle of code 16, steps
    step:         float        # initial phase error, steps


# ----------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------
def _trajectory(name, values) -> np.ndarray:
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError(f"{name} trajectory needs two or more cycles")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} trajectory holds NaN or infinite points")
    return values


def phase_step_error_pct(model, measured, step: float) -> float:
    """Rms difference of two phase-error trajectories as a percentage of the step."""
    model = _trajectory("model", model)
    measured = _trajectory("measured", measured)
    if model.size != measured.size:
        raise ValueError(f"model has {model.size} cycles and the run {measured.size}")
    if not math.isfinite(step) or step == 0:
        raise ValueError("step must be finite and nonzero")
    return 100 * math.sqrt(np.mean((model - measured) ** 2)) / abs(step)


def first_move(trajectory, threshold: float = ALIGN_MOVE) -> int:
    """First cycle that lies further than threshold from the first one."""
    trajectory = _trajectory("phase error", trajectory)
    moved = np.nonzero(np.abs(trajectory - trajectory[0]) > threshold)[0]
    if moved.size == 0:
        raise ValueError("the phase error never moves from its start")
    return int(moved[0])


# ----------------------------------------------------------------------
# Settling run
# ----------------------------------------------------------------------
def first_judged(fine) -> int:
    """Conversion that sets the first fine code away from the preset."""
    fine = np.asarray(fine)
    moved = np.nonzero(fine != fine[0])[0]
    if moved.size == 0 or moved[0] < 1:
        raise ValueError("the fine code never moves from the preset")
    return int(moved[0]) - 1


def find_dither_start(dither, search: int = DITHER_SEARCH) -> int:
    """Position in the dither sequence of the first code given."""
    dither = np.asarray(dither, dtype=np.int64)
    if dither.size < 16:
        raise ValueError("sixteen or more dither codes are needed to place the sequence")
    sequence = dither_sequence(search + dither.size)
    starts = [start for start in range(search)
              if np.array_equal(sequence[start:start + dither.size], dither)]
    if len(starts) != 1:
        raise ValueError(f"the run's dither codes fit {len(starts)} positions of the sequence")
    return starts[0]


def tdc_centre(lead, code, dither, trim: float = TRIM_CODE / 64) -> float:
    """Middle of code 16 for equal codes that read most of the run's conversions right.

    lead is the phase error of each conversion and trim the stop shift of
    one dither code, both in steps. Of the offsets that agree with the most
    conversions, the middle of the widest span is taken.
    """
    lead = _trajectory("lead", lead)
    code = np.asarray(code, dtype=float)
    dither = np.asarray(dither, dtype=float)
    if code.shape != lead.shape or dither.shape != lead.shape:
        raise ValueError("lead, code and dither differ in length")
    inside = (code > 0) & (code < 32)
    if np.count_nonzero(inside) < 2:
        raise ValueError("too few conversions inside the TDC range")
    low = (code - 16 - lead - dither * trim)[inside]
    high = low + 1
    edges = np.unique(np.concatenate([low, high]))
    middles = (edges[:-1] + edges[1:]) / 2
    counts = np.array([np.count_nonzero((low <= point) & (point < high)) for point in middles])
    best = np.nonzero(counts == counts.max())[0]
    runs = np.split(best, np.nonzero(np.diff(best) > 1)[0] + 1)
    widest = max(runs, key=lambda run: edges[run[-1] + 1] - edges[run[0]])
    return 0.5 - float((edges[widest[0]] + edges[widest[-1] + 1]) / 2)


def fine_frequencies(codes, table, fine_codes: int = 64) -> np.ndarray:
    """DCO frequency of every fine code, linear between the measured points."""
    codes = np.asarray(codes, dtype=float)
    table = np.asarray(table, dtype=float)
    if codes.shape != table.shape or codes.size < 2 or np.any(np.diff(codes) <= 0):
        raise ValueError("fine table needs rising codes and a frequency for each")
    return np.interp(np.arange(fine_codes + 1), codes, table)


# ----------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------
def model_phase_error(register: int, codes, table, tdc_step: float, fine_preset: int,
                      initial_steps: float, cycles: int, dither_start: int = 0,
                      centre: float = 0.0, reference_period: float = 10e-9,
                      divide_ratio: int = 32, kp_scale: float = 1.0, ki_scale: float = 1.0,
                      plant_scale: float = 1.0) -> np.ndarray:
    """Phase error in steps at each conversion of the edge-by-edge model.

    centre is the phase error at the middle of code 16, in steps. The
    scales multiply the proportional gain, the integral gain and the fall of
    frequency with the fine code about the preset.
    """
    frequency = fine_frequencies(codes, table)
    frequency = frequency[fine_preset] + plant_scale * (frequency - frequency[fine_preset])
    target = divide_ratio / reference_period
    fine_step = (frequency[0] - frequency[-1]) / (frequency.size - 1)
    params = logic_parameters(register, fine_step, tdc_step, target, reference_period,
                              fine_preset=fine_preset,
                              dither_start=dither_start)
    params.alpha_p *= kp_scale
    params.alpha_i *= ki_scale
    tdc = Tdc(tdc_step, (0.5 - centre) * tdc_step, 32, TRIM_CODE / 64 * tdc_step)
    plant = Plant(FineTable(frequency), tdc, reference_period, divide_ratio)
    run = simulate(params, cycles, initial_phase_error=initial_steps * tdc_step, plant=plant)
    return (run.reference_edges - run.feedback_edges) / tdc_step


def settling_agreement(figures: dict, register: int, codes, table, tdc_step: float,
                       fine_preset: int, reference_period: float = 10e-9,
                       divide_ratio: int = 32, in_run_centre: bool = True,
                       initial_steps: float | None = None) -> Agreement:
    """The model's step response against the settling run's cycle figures.

    figures holds per conversion the TDC code, the dither, the fine code
    after it and the phase error from the edges (true_error, in steps).
    Cycle 0 is the first conversion that the filter takes, and the step is
    the run's phase error there unless initial_steps is given. With
    in_run_centre, code 16 is placed where the run's own conversions put it
    instead of at zero phase error.
    """
    for key in ("code", "dither", "fine", "true_error"):
        if key not in figures:
            raise ValueError(f"settling figures hold no {key}")
    measured_all = _trajectory("measured", figures["true_error"])
    first = first_judged(figures["fine"])
    measured = measured_all[first:]
    if measured.size < 16:
        raise ValueError(f"only {measured.size} cycles after the first judged conversion")
    start = find_dither_start(np.asarray(figures["dither"])[first:])
    centre = 0.0
    if in_run_centre:
        centre = tdc_centre(measured_all, figures["code"], figures["dither"])
    step = measured[0] if initial_steps is None else initial_steps
    model = model_phase_error(register, codes, table, tdc_step, fine_preset, step,
                              measured.size, start, centre, reference_period, divide_ratio)

    # The first correction must show in the same cycle of both.
    model_move, run_move = first_move(model), first_move(measured_all)
    if model_move != run_move - first:
        raise ValueError(f"the model first moves at cycle {model_move} and the run at "
                         f"{run_move - first}")
    return Agreement(phase_step_error_pct(model, measured, step), model, measured, first,
                     start, centre, float(step))
