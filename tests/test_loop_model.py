# ----------------------------------------------------------------------
# test_loop_model.py    Tests of the edge-by-edge loop model
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from model.jitter import integrated_jitter, time_error_spectrum
from model.loop import (LFSR_RESET, LoopParameters, closed_loop_response, closed_loop_transfer,
                        dither_sequence, lfsr_dither, lfsr_next, parameter_plant, period_jitter,
                        response_of, simulate)
from spec_rows import ROWS

STEP        = 10e-12
SETTLE      = 5000
MEASURED    = 25000
POSITIONS   = (0.0, 0.2, 0.4, 0.6, 0.8)
R1_JITTER   = 2.9e-12
BANDWIDTH   = ROWS["bandwidth"]
PEAKING     = ROWS["peaking"]


def settling_cycle(run, tolerance=1.0):
    outside = np.nonzero(np.abs(run.error) > tolerance)[0]
    return int(outside[-1]) + 1 if len(outside) else 0


def locked_jitter(params):
    run = simulate(params, SETTLE + MEASURED, initial_phase_error=6 * STEP, output=True)
    edges = run.output_edges[run.output_edges > SETTLE * params.reference_period]
    return integrated_jitter(edges), run


def between_codes(position, **changes):
    base = LoopParameters()
    return LoopParameters(center_frequency=base.center_frequency + position * base.fine_step,
                          **changes)


# ----------------------------------------------------------------------
# Dither source
# ----------------------------------------------------------------------
def test_lfsr_matches_the_logic():
    states = [LFSR_RESET]
    for _ in range(15):
        states.append(lfsr_next(states[-1]))
    assert states[:4] == [1, 2, 4, 8]
    assert states[13:16] == [0x2000, 0x4001, 0x0003]

    state, period = lfsr_next(LFSR_RESET), 1
    while state != LFSR_RESET:
        state, period = lfsr_next(state), period + 1
    assert period == 32767

    assert lfsr_dither(1 << 14) == 4
    assert lfsr_dither(1 << 9) == 2
    assert lfsr_dither(1 << 4) == 1
    assert lfsr_dither(0x7FFF ^ (1 << 14) ^ (1 << 9) ^ (1 << 4)) == 0


def test_dither_sequence_is_flat_and_can_be_disabled():
    values = dither_sequence(32767)
    assert values[0] == lfsr_dither(LFSR_RESET)
    counts = np.bincount(values, minlength=8)
    assert counts.min() >= 4095 and counts.max() <= 4096
    assert not dither_sequence(100, enabled=False).any()


# ----------------------------------------------------------------------
# TDC and subtractive dither, loop open
# ----------------------------------------------------------------------
@pytest.mark.parametrize("phase_steps", [-2.3, -0.7, -0.2, 0.3, 0.45, 1.6])
def test_open_loop_error_follows_phase(phase_steps):
    cycles = 32767
    dithered = simulate(LoopParameters(gain=0.0), cycles, initial_phase_error=phase_steps * STEP)
    plain = simulate(LoopParameters(gain=0.0, dither=False), cycles,
                     initial_phase_error=phase_steps * STEP)

    assert np.all(dithered.fine_code == 32)
    assert np.allclose(dithered.reference_edges - dithered.feedback_edges, phase_steps * STEP, rtol=1e-6, atol=0)

    # Every dither code lifts the stop by an eighth of a step and the logic takes the
    # same back, so the mean error is the phase rounded to an eighth of a step.
    mean_error = dithered.error.mean()
    assert mean_error == pytest.approx(math.floor(8 * phase_steps + 4) / 8 - 7 / 16, abs=1e-3)
    assert abs(mean_error - phase_steps) <= 1 / 16 + 1e-3

    assert np.all(plain.error == math.floor(phase_steps + 0.5))


def test_code_saturates_at_both_ends():
    early = simulate(LoopParameters(gain=0.0, dither=False), 10, initial_phase_error=400e-12)
    late = simulate(LoopParameters(gain=0.0, dither=False), 10, initial_phase_error=-400e-12)
    assert np.all(early.code == 32)
    assert np.all(late.code == 0)


# ----------------------------------------------------------------------
# Phase step and sign
# ----------------------------------------------------------------------
@pytest.mark.parametrize("dither", [False, True])
@pytest.mark.parametrize("codes", [6, -6])
def test_six_code_phase_error_settles(dither, codes):
    run = simulate(between_codes(0.37, dither=dither), 1000, initial_phase_error=codes * STEP)
    assert run.code[0] == 16 + codes
    assert settling_cycle(run) < 100


def test_phase_step_follows_linear_loop():
    params = LoopParameters(dither=False)
    cycles = 40
    run = simulate(params, cycles, initial_phase_error=6 * STEP)
    measured = (run.reference_edges - run.feedback_edges) / STEP

    # linear loop, one cycle register and one cycle of held frequency
    loop_gain = params.loop_gain()
    phase = np.zeros(cycles)
    phase[0] = 6.0
    control = np.zeros(cycles)
    integral = 0.0
    for n in range(cycles - 1):
        integral += params.ki * phase[n]
        control[n] = params.kp * phase[n] + integral
        phase[n + 1] = phase[n] - loop_gain * (control[n - 1] if n else 0.0)

    assert np.max(np.abs(measured - phase)) < 1.0
    assert measured[1] == pytest.approx(measured[0], abs=1e-6)
    assert measured[2] < measured[1] - 0.3


def test_reversed_sign_does_not_settle():
    params = between_codes(0.37, gain=-LoopParameters().gain)
    plant = parameter_plant(params)
    plant.wrap = False
    run = simulate(params, 2000, initial_phase_error=6 * STEP, plant=plant)
    assert settling_cycle(run) == 2000
    assert np.all(run.code[-100:] == 32)
    assert np.all(run.fine_code[-100:] == 0)


def test_reversed_sign_slips_on_both_rails_of_a_wrapping_tdc():
    params = between_codes(0.37, gain=-LoopParameters().gain)
    run = simulate(params, 2000, initial_phase_error=6 * STEP)
    assert settling_cycle(run) == 2000
    assert np.all((run.code[-100:] == 0) | (run.code[-100:] == 32))
    assert np.any(run.code[-100:] == 0) and np.any(run.code[-100:] == 32)


# ----------------------------------------------------------------------
# Closed-loop response
# ----------------------------------------------------------------------
def test_loop_gain_of_the_default_dco():
    assert LoopParameters().loop_gain() == pytest.approx(0.0344, rel=0.005, abs=0)


def test_period_callable_replaces_the_linear_dco():
    linear = LoopParameters()
    frequency = linear.frequencies()
    tabled = LoopParameters(dco_period=lambda code: 1.0 / frequency[code])
    assert tabled.loop_gain() == pytest.approx(linear.loop_gain(), rel=1e-9, abs=0)
    first = simulate(linear, 300, initial_phase_error=6 * STEP)
    second = simulate(tabled, 300, initial_phase_error=6 * STEP)
    assert np.array_equal(first.code, second.code)


# At a quarter of the reference rate z = j. With unit gain and no integral
# path, latency 1.5 holds z^-1 / (z - 1), latency 2.5 one cycle more, and
# latency 2.0 the mean of the two.
@pytest.mark.parametrize("latency, expected", [(1.5, 1j), (2.0, 0.2 + 0.4j), (2.5, 0.4 + 0.2j)])
def test_closed_loop_transfer_at_a_quarter_of_the_reference_rate(latency, expected):
    value = closed_loop_transfer(25e6, 1.0, 0.0, 1.0, latency, 100e6)
    assert value.real == pytest.approx(expected.real, abs=1e-12)
    assert value.imag == pytest.approx(expected.imag, abs=1e-12)


def test_bandwidth_at_nominal_gain():
    response = response_of(LoopParameters())
    assert response.bandwidth_mhz == pytest.approx(2.0, rel=0.05, abs=0)
    assert 0 < response.peaking_db < PEAKING["max"]


@pytest.mark.parametrize("scale", [0.8, 1.2])
def test_bandwidth_inside_window_for_twenty_percent_gain_error(scale):
    params = LoopParameters()
    response = closed_loop_response(params.kp, params.ki, scale * params.loop_gain())
    assert BANDWIDTH["min"] <= response.bandwidth_mhz <= BANDWIDTH["max"]
    assert response.peaking_db < 0.7


# At a quarter of gain error the discrete loop gives 1.46 and 2.62 MHz, just outside
# the bandwidth row, so normalization has to hold the gain within about 20%.
@pytest.mark.parametrize("scale, bandwidth", [(0.75, 1.46), (1.25, 2.62)])
def test_bandwidth_for_quarter_gain_error(scale, bandwidth):
    params = LoopParameters()
    response = closed_loop_response(params.kp, params.ki, scale * params.loop_gain())
    assert response.bandwidth_mhz == pytest.approx(bandwidth, rel=0.02, abs=0)
    assert response.peaking_db < PEAKING["max"]


def test_bandwidth_rises_with_gain():
    params = LoopParameters()
    low = closed_loop_response(params.kp, params.ki, 0.9 * params.loop_gain())
    high = closed_loop_response(params.kp, params.ki, 1.1 * params.loop_gain())
    assert low.bandwidth_mhz < high.bandwidth_mhz


def test_unstable_loop_is_refused():
    params = LoopParameters()
    with pytest.raises(ValueError):
        closed_loop_response(params.kp, params.ki, 16 * params.loop_gain())
    with pytest.raises(ValueError):
        closed_loop_response(-params.kp, -params.ki, params.loop_gain())


# ----------------------------------------------------------------------
# Quantization jitter
# ----------------------------------------------------------------------
def test_undithered_limit_cycle_spans_a_whole_step():
    _, run = locked_jitter(between_codes(0.8, dither=False))
    phase = (run.reference_edges - run.feedback_edges)[SETTLE:]
    assert np.ptp(phase) > 0.95 * STEP
    assert set(np.unique(run.code[SETTLE:])) == {15, 16, 17}


# The noiseless limit cycle crosses a whole step (10 ps / sqrt(12) = 2.9 ps) but runs
# at only 8 to 40 kHz, paced by the integral's 0.018-unit steps, so part of it can fall
# under 10 kHz. One of the five positions gives 1.2 ps, and the worst gives 2.76 ps.
def test_r1_undithered_jitter_near_three_picoseconds():
    figures = [locked_jitter(between_codes(position, dither=False))[0]
               for position in POSITIONS]
    assert max(figures) == pytest.approx(R1_JITTER, rel=0.2, abs=0)
    assert min(figures) > 1.0e-12


def test_r1_dithered_jitter_under_one_picosecond():
    figures = [locked_jitter(between_codes(position))[0] for position in POSITIONS]
    assert max(figures) <= 1.0e-12
    assert min(figures) > 0.3e-12


def test_seeded_noise_run():
    jitter = period_jitter(-110, 1e6, 3.2e9)
    params = between_codes(0.37, tdc_noise=0.5e-12, dco_jitter=jitter)
    first, run = locked_jitter(params)
    again = simulate(params, 2000, initial_phase_error=6 * STEP)
    other = simulate(params, 2000, initial_phase_error=6 * STEP, seed=2)
    assert np.array_equal(again.code, run.code[:2000])
    assert not np.array_equal(other.code, run.code[:2000])
    assert 0.3e-12 < first < 1.0e-12


# ----------------------------------------------------------------------
# DCO noise source
# ----------------------------------------------------------------------
def test_period_jitter_of_white_frequency_noise():
    assert period_jitter(-110, 1e6, 3.2e9) == pytest.approx(17.47e-15, rel=1e-3, abs=0)


def test_open_loop_tdc_noise_spreads_the_codes():
    # With no gain the lead stays at zero, so the code follows the TDC noise alone: 2 steps rms
    # of noise and the step's own quantization give sqrt(2^2 + 1/12) = 2.021 codes rms.
    params = LoopParameters(gain=0.0, dither=False, tdc_noise=2 * LoopParameters().tdc_step)
    run = simulate(params, 20000, seed=5)
    assert np.std(run.code) == pytest.approx(2.021, rel=0.02, abs=0)
    assert np.mean(run.code) == pytest.approx(16.0, abs=0.05)


def test_open_loop_dco_noise_level():
    frequency = 3.2e9
    params = LoopParameters(gain=0.0, dither=False,
                            dco_jitter=period_jitter(-110, 1e6, frequency))
    run = simulate(params, 40000, output=True, seed=3)
    offset, density = time_error_spectrum(run.output_edges)
    band = (offset > 0.5e6) & (offset < 2e6)

    # refer the time-error density to the DCO carrier at 1 MHz
    level = np.mean(density[band] * offset[band] ** 2) / 1e12
    phase_noise = 10 * math.log10(level * (2 * math.pi * frequency) ** 2 / 2)
    assert phase_noise == pytest.approx(-110, abs=0.7)
