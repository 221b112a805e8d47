# ----------------------------------------------------------------------
# loop.py    Edge-by-edge model of the integer-N loop
# ----------------------------------------------------------------------
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Callable, NamedTuple

import numpy as np
from scipy.optimize import brentq

from model.plant import FineTable, Plant, Tdc


# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------
@dataclass
class LoopParameters:
    reference_period:  float = 10e-9
    divide_ratio:      int   = 32
    center_frequency:  float = 3.2e9       # DCO at fine code 32, linear default
    fine_step:         float = 110e3       # Hz per fine unit, frequency falls with code
    dco_period:        Callable[[int], float] | None = None
    fine_codes:        int   = 64
    tdc_step:          float = 10e-12
    tdc_offset:        float = 5e-12       # half a step puts coincident edges mid code 16
    tdc_codes:         int   = 32
    dither:            bool  = True
    dither_step:       float | None = None  # None means tdc_step / 8
    dither_start:      int   = 0           # sequence position of the first conversion
    gain:              float = 29.07       # fine units per TDC code
    alpha_p:           float = 0.0994
    alpha_i:           float = 0.000618
    fine_preset:       float = 32.0
    fraction_bits:     int | None = None   # None keeps the filter output unrounded
    tdc_noise:         float = 0.0         # s rms at the TDC input, white
    dco_jitter:        float = 0.0         # s rms per DCO period, white FM

    @property
    def kp(self) -> float:
        return self.alpha_p * self.gain

    @property
    def ki(self) -> float:
        return self.alpha_i * self.gain

    @property
    def trim_step(self) -> float:
        return self.tdc_step / 8 if self.dither_step is None else self.dither_step

    def frequencies(self) -> np.ndarray:
        """DCO frequency for every fine code from 0 to fine_codes."""
        codes = np.arange(self.fine_codes + 1)
        if self.dco_period is None:
            return self.center_frequency + (self.fine_codes / 2 - codes) * self.fine_step
        return np.array([1.0 / self.dco_period(int(code)) for code in codes])

    def loop_gain(self, code: int | None = None) -> float:
        """Feedback edge shift per fine unit and reference cycle, in TDC codes."""
        if code is None:
            code = min(int(self.fine_preset), self.fine_codes - 1)
        frequency = self.frequencies()
        relative = (frequency[code] - frequency[code + 1]) / frequency[code]
        return self.reference_period * relative / self.tdc_step


# ----------------------------------------------------------------------
# Dither source
# ----------------------------------------------------------------------
LFSR_RESET = 1
TRIM_RESET = 8                 # subtracted trim, 1/64 step a dither code
BIT_REVERSED = (0, 4, 2, 6, 1, 5, 3, 7)


def lfsr_next(state: int) -> int:
    return ((state << 1) & 0x7FFF) | (((state >> 14) ^ (state >> 13)) & 1)


def lfsr_dither(state: int) -> int:
    return (((state >> 14) & 1) << 2) | (((state >> 9) & 1) << 1) | ((state >> 4) & 1)


def dither_sequence(cycles: int, enabled: bool = True, start: int = 0) -> np.ndarray:
    """Dither code used by each conversion, from the reset state on.

    Each block of eight conversions takes every code once, in bit-reversed
    order, XORed with the LFSR's bits at the block's first cycle. With a
    start, the sequence begins at that position after reset.
    """
    if start < 0:
        raise ValueError("dither start must not be negative")
    values = np.zeros(start + cycles, dtype=np.int64)
    if not enabled:
        return values[start:]
    state = LFSR_RESET
    mask = 0
    for n in range(start + cycles):
        if n % 8 == 0:
            mask = lfsr_dither(state)
        values[n] = BIT_REVERSED[n % 8] ^ mask
        state = lfsr_next(state)
    return values[start:]


def trim_code(params: LoopParameters) -> int:
    """TRIM as normalization writes it, the trim step rounded to 1/64 step."""
    if params.dither_step is None:
        return TRIM_RESET
    return min(max(round(64 * params.dither_step / params.tdc_step), 0), 63)


def period_jitter(phase_noise_dbc: float, offset: float, frequency: float) -> float:
    """Period jitter per cycle of white frequency noise at a given phase noise."""
    return math.sqrt(10 ** (phase_noise_dbc / 10) * offset ** 2 / frequency ** 3)


# ----------------------------------------------------------------------
# Edge-by-edge run
# ----------------------------------------------------------------------
@dataclass
class LoopRun:
    reference_edges: np.ndarray
    feedback_edges:  np.ndarray
    code:            np.ndarray
    dither:          np.ndarray
    error:           np.ndarray
    control:         np.ndarray
    fine_code:       np.ndarray   # registered at reference edge n+1, held to n+2
    output_edges:    np.ndarray | None


def parameter_plant(params: LoopParameters) -> Plant:
    """Plant of one band with the DCO law, TDC and trim of the parameters."""
    tdc = Tdc(params.tdc_step, params.tdc_offset, params.tdc_codes, params.trim_step)
    return Plant(FineTable(params.frequencies()), tdc, params.reference_period,
                 params.divide_ratio)


def simulate(params: LoopParameters, cycles: int, initial_phase_error: float = 0.0,
             initial_integral: float = 0.0, output: bool = False,
             seed: int = 1, plant: Plant | None = None) -> LoopRun:
    """Run the loop for a number of reference cycles.

    initial_phase_error is the time by which the feedback edge leads the
    reference edge at the first conversion (positive raises the code). A
    plant that is given replaces the DCO and TDC of the parameters, and the
    phase error is added to its own.
    """
    if cycles < 1:
        raise ValueError("cycles must be at least 1")

    # plant
    if plant is None:
        plant = parameter_plant(params)
    plant.shift(initial_phase_error)
    ratio = plant.divide_ratio
    period = plant.reference_period
    nominal = plant.nominal
    frequency = np.asarray(plant.table()[0])
    fine_max = len(frequency) - 1
    code_center = plant.tdc.center
    subtracted = trim_code(params)
    kp = params.kp
    ki = params.ki
    resolution = None if params.fraction_bits is None else 2.0 ** params.fraction_bits

    # noise sources
    tdc_stream, dco_stream = (np.random.default_rng(child)
                              for child in np.random.SeedSequence(seed).spawn(2))
    if params.tdc_noise > 0:
        tdc_noise = (params.tdc_noise * tdc_stream.standard_normal(cycles)).tolist()
    else:
        tdc_noise = [0.0] * cycles
    if params.dco_jitter > 0:
        # Walk the delay of every DCO edge, so feedback and output edges share it.
        kicks = params.dco_jitter * dco_stream.standard_normal(ratio * cycles + 1)
        kicks[0] = 0.0
        dco_delay = np.cumsum(kicks) * nominal
    else:
        dco_delay = np.zeros(ratio * cycles + 1)
    feedback_delay = dco_delay[::ratio][:cycles].tolist()

    dither = dither_sequence(cycles, params.dither, params.dither_start)
    dither_list = dither.tolist()

    code_out = np.empty(cycles, dtype=np.int64)
    error_out = np.empty(cycles)
    control_out = np.empty(cycles)
    fine_out = np.empty(cycles, dtype=np.int64)
    delta_out = np.empty(cycles)
    lead_out = np.empty(cycles + 1)
    interval_code = np.empty(cycles, dtype=np.int64)

    # initial state
    integral = initial_integral
    residue = 0.0
    fine_now = min(max(math.floor(params.fine_preset + initial_integral), 0), fine_max)

    for n in range(cycles):
        lead_out[n] = plant.lead
        interval_code[n] = fine_now

        # feedback edge against reference edge n, then DCO phase over interval n
        conversion = plant.cycle(fine_now, dither_list[n], timing_noise=tdc_noise[n],
                                 feedback_delay=feedback_delay[n])
        delta_out[n] = conversion.lead
        code = conversion.code

        # PI filter
        error = code - code_center - dither_list[n] * subtracted / 64
        integral += ki * error
        control = kp * error + integral

        # sigma-delta to the fine code
        target = min(max(params.fine_preset + control, 0.0), float(fine_max))
        if resolution is not None:
            target = math.floor(target * resolution) / resolution
        total = target + residue
        fine = math.floor(total)
        residue = total - fine

        code_out[n] = code
        error_out[n] = error
        control_out[n] = control
        fine_out[n] = fine
        fine_now = fine

    lead_out[cycles] = plant.lead
    reference = np.arange(cycles) * period
    feedback = reference - delta_out

    output_edges = None
    if output:
        output_edges = _output_edges(reference, lead_out, interval_code, frequency,
                                     dco_delay, ratio)

    return LoopRun(reference, feedback, code_out, dither, error_out, control_out,
                   fine_out, output_edges)


def _output_edges(reference, lead, interval_code, frequency, dco_delay, ratio):
    """Rising edges of the DCO divided by two, placed on the piecewise-linear phase."""
    cycles = len(reference)
    phase_start = lead[:cycles] + ratio * np.arange(cycles)
    first = math.ceil(max(lead[0], 0.0) / 2)
    last = math.floor((lead[cycles] + ratio * cycles) / 2)
    dco_edge = 2 * np.arange(first, last)
    dco_edge = dco_edge[dco_edge < len(dco_delay)]
    target = dco_edge + dco_delay[dco_edge]
    segment = np.clip(np.searchsorted(phase_start, target, side="right") - 1, 0, cycles - 1)
    phase_inside = (dco_edge - ratio * segment) + dco_delay[dco_edge] - lead[segment]
    return reference[segment] + phase_inside / frequency[interval_code[segment]]


# ----------------------------------------------------------------------
# Discrete-time closed loop
# ----------------------------------------------------------------------
class LoopResponse(NamedTuple):
    bandwidth_mhz: float
    peaking_db:    float


def _latency_split(latency: float) -> tuple[int, float]:
    # The fine code acts over one whole reference cycle that starts latency - 0.5
    # cycles after the sample, so latency 1.5 is a code registered one cycle later.
    if latency < 0.5:
        raise ValueError("latency must be at least half a reference cycle")
    start = latency - 0.5
    whole = math.floor(start + 1e-12)
    return whole, max(start - whole, 0.0)


def closed_loop_transfer(frequency, kp: float, ki: float, loop_gain: float,
                         latency: float = 1.5,
                         reference_frequency: float = 100e6) -> np.ndarray:
    """Reference phase to feedback phase, sampled at the reference edges."""
    whole, fraction = _latency_split(latency)
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / reference_frequency)
    hold = ((1 - fraction) * z ** -whole + fraction * z ** -(whole + 1)) / (z - 1)
    filter_gain = kp + ki * z / (z - 1)
    open_loop = loop_gain * hold * filter_gain
    return open_loop / (1 + open_loop)


def closed_loop_poles(kp: float, ki: float, loop_gain: float,
                      latency: float = 1.5) -> np.ndarray:
    whole, fraction = _latency_split(latency)
    hold, delay = ([1.0], whole) if fraction == 0 else ([1 - fraction, fraction], whole + 1)

    # z^m (z - 1)^2 + Kg ((1 - d) z + d) ((Kp + Ki) z - Kp) = 0, with m = delay
    left = np.polymul(np.r_[1.0, np.zeros(delay)], [1.0, -2.0, 1.0])
    right = loop_gain * np.polymul(hold, [kp + ki, -kp])
    return np.roots(np.polyadd(left, right))


def closed_loop_response(kp: float, ki: float, loop_gain: float,
                         latency: float = 1.5,
                         reference_frequency: float = 100e6) -> LoopResponse:
    """-3 dB bandwidth and peaking of the closed loop."""
    if np.any(np.abs(closed_loop_poles(kp, ki, loop_gain, latency)) >= 1):
        raise ValueError("closed loop is unstable")

    def magnitude(frequency):
        return np.abs(closed_loop_transfer(frequency, kp, ki, loop_gain, latency,
                                           reference_frequency))

    grid = np.logspace(2, math.log10(reference_frequency / 2), 4000)
    gain = magnitude(grid)
    below = np.nonzero(gain < 1 / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("no -3 dB crossing below half the reference frequency")
    index = below[0]
    bandwidth = brentq(lambda f: magnitude(f) - 1 / math.sqrt(2), grid[index - 1], grid[index])
    peaking = 20 * math.log10(gain.max())
    return LoopResponse(bandwidth / 1e6, peaking)


def response_of(params: LoopParameters, latency: float = 1.5) -> LoopResponse:
    return closed_loop_response(params.kp, params.ki, params.loop_gain(), latency,
                                1 / params.reference_period)
