# ----------------------------------------------------------------------
# step_response.py    Phase-step figures of the loop
# ----------------------------------------------------------------------
from __future__ import annotations

import math
from typing import NamedTuple

import numpy as np

from model.gain import filter_gains, gain_preset
from model.loop import LoopParameters, simulate

DECAY_LEVEL = math.exp(-1)


class StepFigures(NamedTuple):
    decay_cycle: float   # cycles from the step to 1/e of it, interpolated
    overshoot:   float   # largest swing past zero after that, fraction of the step


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------
def step_figures(error, step: float) -> StepFigures:
    """Decay cycle and overshoot of a phase error that starts at a step.

    error[0] is the error that the first conversion after the step sees.
    """
    error = np.asarray(error, dtype=float)
    if error.ndim != 1 or error.size < 2:
        raise ValueError("step response needs two or more cycles")
    if not np.all(np.isfinite(error)):
        raise ValueError("step response holds NaN or infinite points")
    if not math.isfinite(step) or step == 0:
        raise ValueError("step must be finite and nonzero")

    relative = error / step
    if relative[0] <= DECAY_LEVEL:
        raise ValueError("response starts below 1/e of the step")
    below = np.nonzero(relative <= DECAY_LEVEL)[0]
    if below.size == 0:
        raise ValueError("response never falls to 1/e of the step")

    # linear between the two cycles around the crossing
    k = int(below[0])
    fraction = (relative[k - 1] - DECAY_LEVEL) / (relative[k - 1] - relative[k])
    overshoot = max(0.0, -float(relative[k:].min()))
    return StepFigures(k - 1 + fraction, overshoot)


def relative_difference(measured: StepFigures, reference: StepFigures) -> StepFigures:
    """Difference of each figure as a fraction of the reference."""
    if reference.decay_cycle <= 0 or reference.overshoot <= 0:
        raise ValueError("reference figures must be positive")
    return StepFigures(abs(measured.decay_cycle / reference.decay_cycle - 1),
                       abs(measured.overshoot / reference.overshoot - 1))


# ----------------------------------------------------------------------
# Model run
# ----------------------------------------------------------------------
LOGIC_FRACTION_BITS = 11   # the filter's sigma-delta residue below the fine code


def logic_parameters(register: int, fine_step: float, tdc_step: float,
                     dco_frequency: float, reference_period: float,
                     kt_scale: float = 1.0, ki_scale: float = 1.0,
                     plant_scale: float = 1.0, **changes) -> LoopParameters:
    """Model parameters with the filter gains rounded as in the logic.

    kt is the proportional plus the integral gain, as the logic holds it, and
    plant_scale multiplies the fine step while GAIN stays.
    """
    kp, ki = filter_gains(register)
    gain = register / 256
    kt = kt_scale * (kp + ki)
    ki = ki_scale * ki
    settings = dict(reference_period=reference_period, center_frequency=dco_frequency,
                    fine_step=plant_scale * fine_step, tdc_step=tdc_step, tdc_offset=tdc_step / 2,
                    gain=gain, alpha_p=(kt - ki) / gain, alpha_i=ki / gain,
                    fraction_bits=LOGIC_FRACTION_BITS)
    settings.update(changes)
    return LoopParameters(**settings)


def model_step(params: LoopParameters, step: float, cycles: int) -> np.ndarray:
    """Phase error in TDC codes at each conversion after a step of some codes."""
    run = simulate(params, cycles, initial_phase_error=step * params.tdc_step)
    return (run.reference_edges - run.feedback_edges) / params.tdc_step


def corner_parameters(plant: dict, dco_frequency: float, reference_period: float,
                      **changes) -> LoopParameters:
    """Model of a corner's plant with the GAIN preset that normalizes it."""
    preset = gain_preset(plant["fine_step_hz"], plant["tdc_step_s"], dco_frequency,
                         reference_period)
    return logic_parameters(preset.register, plant["fine_step_hz"], plant["tdc_step_s"],
                            dco_frequency, reference_period, **changes)


def linear_step(kp: float, ki: float, loop_gain: float, cycles: int) -> np.ndarray:
    """Unit phase step through the unquantized loop of latency 1.5 cycles.

    The fine code set from conversion n is held from edge n + 1 to n + 2, so
    it first moves the phase that conversion n + 2 sees.
    """
    if cycles < 2:
        raise ValueError("cycles must be at least 2")
    phase = np.zeros(cycles)
    phase[0] = 1.0
    integral = 0.0
    held = 0.0
    for n in range(cycles - 1):
        integral += ki * phase[n]
        control = kp * phase[n] + integral
        phase[n + 1] = phase[n] - loop_gain * held
        held = control
    return phase
