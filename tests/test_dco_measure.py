# ----------------------------------------------------------------------
# test_dco_measure.py    Tests of the DCO bench measurements
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

import dco as bench


def sampled_sine(frequency, cycles=40, points=50, phase=0.0):
    time = np.arange(int(cycles * points)) / (frequency * points)
    return time, 0.6 * np.sin(2 * math.pi * frequency * time + phase)


# frequency from crossings
def test_sine_gives_its_frequency():
    time, value = sampled_sine(3.2e9)
    crossings = bench.rising_crossings(time, value)
    assert bench.frequency_from_crossings(crossings) == pytest.approx(3.2e9, rel=1e-6)
    assert crossings.size == 39


def test_rising_edge_is_taken_not_falling():
    time, value = sampled_sine(3.2e9, phase=math.pi / 2)
    first = bench.rising_crossings(time, value)[0]
    assert first == pytest.approx(0.75 / 3.2e9, rel=1e-3)


def test_slow_sine_is_not_read_as_fast():
    time, value = sampled_sine(1.6e9)
    frequency = bench.frequency_from_crossings(bench.rising_crossings(time, value))
    assert frequency == pytest.approx(1.6e9, rel=1e-6)


# overlap and worst case
def test_overlap_is_a_share_of_the_wider_band():
    # band k 3.300..3.310 GHz, band k+1 3.293..3.301 GHz
    assert bench.band_overlap_pct(3.310e9, 3.300e9, 3.301e9, 3.293e9) == pytest.approx(10.0)
    assert bench.band_overlap_pct(3.310e9, 3.302e9, 3.305e9, 3.295e9) == pytest.approx(30.0)


def test_worst_overlap_with_unequal_bands_in_both_orders():
    wide_then_narrow = {0: (3.52e9, 3.51e9), 1: (3.513e9, 3.505e9), 2: (3.5075e9, 3.4975e9)}
    narrow_then_wide = {0: (3.52e9, 3.512e9), 1: (3.5145e9, 3.5045e9), 2: (3.5065e9, 3.4985e9)}
    assert bench.worst_overlap_pct(wide_then_narrow, [0, 1]) == pytest.approx(25.0)
    assert bench.worst_overlap_pct(wide_then_narrow, [1, 0]) == pytest.approx(25.0)
    assert bench.worst_overlap_pct(narrow_then_wide, [0, 1]) == pytest.approx(20.0)
    assert bench.worst_overlap_pct(narrow_then_wide, [1, 0]) == pytest.approx(20.0)


def test_gap_between_bands_reads_negative():
    assert bench.band_overlap_pct(3.31e9, 3.30e9, 3.299e9, 3.29e9) == pytest.approx(-10.0)


# drift cancelling step
def test_step_cancels_linear_drift():
    drift = 40e3
    first, middle, last = 3.28e9, 3.28e9 + drift - 110e3, 3.28e9 + 2 * drift
    assert bench.step_between(first, middle, last) == pytest.approx(110e3, rel=1e-9)


def test_trapezoidal_correction_at_50_steps():
    frequency = 3.2e9
    corrected = bench.trap_corrected(frequency, 1 / (50 * frequency))
    assert corrected / frequency - 1 == pytest.approx(1316e-6, rel=1e-3)


# varactor step parameters
def test_step_parameters_of_an_ideal_step():
    voltage = np.linspace(0, 2, 401)
    c_on = np.where(voltage < 0.6, 0.3e-15, 0.9e-15)
    c_off = np.full_like(voltage, 0.3e-15)
    v_switch, c_min, c_max = bench.unit_step_parameters(voltage, c_on, c_off, 0.3, 1.7)
    assert v_switch == pytest.approx(0.6, abs=0.01)
    assert c_min == pytest.approx(0.3e-15)
    assert c_max == pytest.approx(0.9e-15)


def test_swapped_curves_raise():
    voltage = np.linspace(0, 2, 401)
    c_on = np.where(voltage < 0.6, 0.3e-15, 0.9e-15)
    with pytest.raises(bench.MeasureError):
        bench.unit_step_parameters(voltage, np.full_like(voltage, 0.3e-15), c_on, 0.3, 1.7)


# band for the fine step
def test_band_for_top_of_range():
    inductance = 0.5e-9
    bands = {}
    for code in [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64]:
        capacitance = 4.089e-12 + code * 14.7e-15
        bands[code] = (1 / (2 * math.pi * math.sqrt(inductance * capacitance)), 0.0)
    code = bench.band_for_top(bands, 3.28e9)
    top = 1 / (2 * math.pi * math.sqrt(inductance * (4.089e-12 + code * 14.7e-15)))
    above = 1 / (2 * math.pi * math.sqrt(inductance * (4.089e-12 + (code + 1) * 14.7e-15)))
    assert top >= 3.28e9 > above


# garbled or missing input
def test_garbled_waveforms_raise():
    with pytest.raises(bench.MeasureError):
        bench.rising_crossings([], [])
    with pytest.raises(bench.MeasureError):
        bench.rising_crossings([0, 1, 2], [0, np.nan, 1])
    with pytest.raises(bench.MeasureError):
        bench.rising_crossings([0, 2, 1], [-1, 1, -1])
    with pytest.raises(bench.MeasureError):
        bench.frequency_from_crossings([1e-9, 2e-9])
    with pytest.raises(bench.MeasureError):
        bench.frequency_from_crossings([1e-9, 3e-9, 2e-9, 4e-9])


def test_missing_band_or_carry_raises():
    bands = {0: (3.52e9, 3.51e9), 1: (3.513e9, 3.505e9)}
    with pytest.raises(bench.MeasureError):
        bench.worst_overlap_pct(bands, [0, 1])
    with pytest.raises(bench.MeasureError):
        bench.worst_overlap_pct(bands, [])
    with pytest.raises(bench.MeasureError):
        bench.band_overlap_pct(3.51e9, 3.52e9, 3.513e9, 3.505e9)
    with pytest.raises(bench.MeasureError):
        bench.band_overlap_pct(3.52e9, float("nan"), 3.513e9, 3.505e9)


def test_incomplete_cv_sweep_raises():
    with pytest.raises(bench.MeasureError):
        bench.parse_cv("cvpoint 0 0.0 3e-16\ncvpoint 1.8 0.0 2e-16\n", 1.8)


def test_unreadable_waveform_file_raises(tmp_path):
    path = tmp_path / "bands.txt"
    path.write_text("0 1 2\nnot numbers\n")
    with pytest.raises(bench.MeasureError):
        bench.load_waveforms(path)
    with pytest.raises(bench.MeasureError):
        bench.load_waveforms(tmp_path / "missing.txt")
