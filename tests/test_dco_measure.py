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
    assert bench.frequency_from_crossings(crossings) == pytest.approx(3.2e9, rel=1e-6, abs=0)
    assert crossings.size == 39


def test_rising_edge_is_taken_not_falling():
    time, value = sampled_sine(3.2e9, phase=math.pi / 2)
    first = bench.rising_crossings(time, value)[0]
    assert first == pytest.approx(0.75 / 3.2e9, rel=1e-3, abs=0)


def test_slow_sine_is_not_read_as_fast():
    time, value = sampled_sine(1.6e9)
    frequency = bench.frequency_from_crossings(bench.rising_crossings(time, value))
    assert frequency == pytest.approx(1.6e9, rel=1e-6, abs=0)


# window figures
def tank_wave(frequency, chirp=0.0, stop=6e-9):
    # tank_p swings 0.6 V and tank_n 0.5 V about 1.1 V, in opposite phase
    time = np.arange(0.0, stop, 1e-12)
    swing = np.sin(2 * math.pi * (frequency * time + 0.5 * chirp * time ** 2))
    return {"time": time, "tank_p": 1.1 + 0.6 * swing, "tank_n": 1.1 - 0.5 * swing,
            "i_dco": 4.2e-3 + 0.1e-3 * swing, "i_driver": np.full(time.size, 1.3e-3),
            "v(xdco.tail)": np.full(time.size, 0.41)}


def test_window_figures_of_a_known_tank_swing():
    # 16 whole cycles from 1 ns
    stop = 1e-9 + 16 / 3.2e9
    figures = bench.window_figures(tank_wave(3.2e9), 1e-9, stop)
    assert figures["frequency"] / 1e6 == pytest.approx(3200.0, abs=1e-3)
    assert figures["drift"] / 1e3 == pytest.approx(0.0, abs=1.0)
    assert figures["differential"] == pytest.approx(1.1, abs=1e-3)
    assert figures["amplitude"] == pytest.approx(0.6, abs=1e-3)
    assert figures["v_dc"] == pytest.approx(1.1, abs=2e-3)
    assert figures["i_dco"] * 1e3 == pytest.approx(4.2, abs=2e-3)
    assert figures["i_driver"] * 1e3 == pytest.approx(1.3, abs=1e-9)
    assert figures["v_tail"] == pytest.approx(0.41, abs=1e-9)
    assert figures["step"] * 1e12 == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("chirp", [1e14, -1e14])
def test_window_drift_has_the_sign_of_the_frequency_change(chirp):
    # The half windows lie about 10 ns apart, so 0.1 MHz/ns drifts 1 MHz. Their
    # centres fall on crossings, which moves the figure by a few percent.
    figures = bench.window_figures(tank_wave(3.2e9, chirp, stop=22e-9), 1e-9, 21e-9)
    assert figures["drift"] / 1e6 == pytest.approx(np.sign(chirp), rel=0.05, abs=0)


@pytest.mark.parametrize("drifts", [[1.5e3, -4.0e3, 2.5e3], [4.0e3, -1.5e3, 2.5e3]])
def test_largest_drift_is_the_largest_of_either_sign_in_both_orders(drifts):
    for values in (drifts, drifts[::-1]):
        assert bench.largest_drift([{"drift": value} for value in values]) / 1e3 == pytest.approx(4.0, abs=1e-9)


# overlap and worst case
def test_overlap_is_a_share_of_the_wider_band():
    # band k 3.300..3.310 GHz, band k+1 3.293..3.301 GHz
    assert bench.band_overlap_pct(3.310e9, 3.300e9, 3.301e9, 3.293e9) == pytest.approx(10.0, rel=1e-6, abs=0)
    assert bench.band_overlap_pct(3.310e9, 3.302e9, 3.305e9, 3.295e9) == pytest.approx(30.0, rel=1e-6, abs=0)


def test_worst_overlap_with_unequal_bands_in_both_orders():
    wide_then_narrow = {0: (3.52e9, 3.51e9), 1: (3.513e9, 3.505e9), 2: (3.5075e9, 3.4975e9)}
    narrow_then_wide = {0: (3.52e9, 3.512e9), 1: (3.5145e9, 3.5045e9), 2: (3.5065e9, 3.4985e9)}
    assert bench.worst_overlap_pct(wide_then_narrow, [0, 1]) == pytest.approx(25.0, rel=1e-6, abs=0)
    assert bench.worst_overlap_pct(wide_then_narrow, [1, 0]) == pytest.approx(25.0, rel=1e-6, abs=0)
    assert bench.worst_overlap_pct(narrow_then_wide, [0, 1]) == pytest.approx(20.0, rel=1e-6, abs=0)
    assert bench.worst_overlap_pct(narrow_then_wide, [1, 0]) == pytest.approx(20.0, rel=1e-6, abs=0)


def test_gap_between_bands_reads_negative():
    assert bench.band_overlap_pct(3.31e9, 3.30e9, 3.299e9, 3.29e9) == pytest.approx(-10.0, rel=1e-6, abs=0)


# drift cancelling step
def test_step_cancels_linear_drift():
    drift = 40e3
    first, middle, last = 3.28e9, 3.28e9 + drift - 110e3, 3.28e9 + 2 * drift
    assert bench.step_between(first, middle, last) == pytest.approx(110e3, rel=1e-9, abs=0)


def test_trapezoidal_correction_at_50_steps():
    frequency = 3.2e9
    corrected = bench.trap_corrected(frequency, 1 / (50 * frequency))
    assert corrected / frequency - 1 == pytest.approx(1316e-6, rel=1e-3, abs=0)



# step bias
def test_trapezoidal_bias_at_50_steps_reads_slow():
    frequency = 3.2e9
    assert 1e6 * bench.trap_bias(frequency, 1 / (50 * frequency)) == pytest.approx(-1316, rel=1e-3, abs=0)


def test_step_bias_of_a_slow_full_step():
    full = {"frequency": 3.199e9, "step": 6.25e-12}
    half = {"frequency": 3.202e9, "step": 3.125e-12}
    figures = bench.step_bias_figures(full, half)
    assert figures["bias_mhz"] == pytest.approx(-3.0, rel=1e-9, abs=0)
    assert figures["bias_ppm"] == pytest.approx(-936.91, rel=1e-4, abs=0)
    assert figures["whole_bias_ppm"] == pytest.approx(-1249.22, rel=1e-4, abs=0)
    assert figures["trap_ppm"] == pytest.approx(-985.73, rel=1e-4, abs=0)


# varactor step parameters
def test_step_parameters_of_an_ideal_step():
    voltage = np.linspace(0, 2, 401)
    c_on = np.where(voltage < 0.6, 0.3e-15, 0.9e-15)
    c_off = np.full_like(voltage, 0.3e-15)
    v_switch, c_min, c_max = bench.unit_step_parameters(voltage, c_on, c_off, 0.3, 1.7)
    assert v_switch == pytest.approx(0.6, abs=0.01)
    assert c_min == pytest.approx(0.3e-15, rel=1e-6, abs=0)
    assert c_max == pytest.approx(0.9e-15, rel=1e-6, abs=0)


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


# raw files
def write_raw(path, names, table, flags="real"):
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    body = np.asarray(table, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + body)


def test_raw_file_gives_its_columns(tmp_path):
    path = tmp_path / "run.raw"
    table = [[k * 1e-12, 0.1 * k, -0.2 * k] for k in range(5)]
    write_raw(path, ["time", "v(tank_p)", "v(xdco.plate_p)"], table)
    wave = bench.read_raw(path)
    assert wave["time"][3] == pytest.approx(3e-12, rel=1e-6, abs=0)
    assert wave["v(tank_p)"][4] == pytest.approx(0.4, rel=1e-6, abs=0)
    assert wave["v(xdco.plate_p)"][2] == pytest.approx(-0.4, rel=1e-6, abs=0)


def test_truncated_or_complex_raw_file_raises(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(a)"], [[0, 1], [1, 2], [2, 3]])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(bench.MeasureError):
        bench.read_raw(path)
    write_raw(path, ["time", "v(a)"], [[0, 1], [1, 2]], flags="complex")
    with pytest.raises(bench.MeasureError):
        bench.read_raw(path)


# device voltages
NETLIST = """\
.subckt leaf a b VSS
xn a b mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp mid b a a sky130_fd_pr__pfet_01v8 w=1 l=0.15 m={2}
xc a VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends leaf
.subckt dco p n
+ VDD VSS
xleaf0 p n VSS leaf
xcore p n VDD VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 $ inline note
.ends dco
"""


def test_devices_are_named_as_ngspice_flattens_them(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    devices = bench.dco_devices(path, ["tank_p", "tank_n", "vdd", "0"])
    assert sorted(devices) == sorted([
        ("xdco.xleaf0.xn", "tank_p", "tank_n", "xdco.xleaf0.mid"),
        ("xdco.xleaf0.xp", "xdco.xleaf0.mid", "tank_n", "tank_p"),
        ("xdco.xcore", "tank_p", "tank_n", "vdd"),
    ])


def test_netlist_that_does_not_fit_raises(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    with pytest.raises(bench.MeasureError):
        bench.dco_devices(path, ["tank_p", "tank_n", "vdd"])
    path.write_text(NETLIST.replace(".ends dco\n", ""))
    with pytest.raises(bench.MeasureError):
        bench.dco_devices(path, ["tank_p", "tank_n", "vdd", "0"])
    path.write_text(NETLIST.replace("xleaf0 p n VSS leaf", "xleaf0 p n leaf"))
    with pytest.raises(bench.MeasureError):
        bench.dco_devices(path, ["tank_p", "tank_n", "vdd", "0"])


def stress_wave(gate_peak, drain_peak):
    time = np.linspace(0, 1e-9, 201)
    swing = np.sin(2 * math.pi * 3.2e9 * time)
    return {"time": time,
            "v(g1)": np.zeros_like(time), "v(d1)": 1.0 + drain_peak * swing, "v(s1)": np.full_like(time, 1.0),
            "v(g2)": 1.8 + gate_peak * swing, "v(d2)": np.zeros_like(time)}


def test_stress_is_the_largest_voltage_of_any_device_in_both_orders():
    devices = [("first", "d1", "g1", "s1"), ("second", "d2", "g2", "0")]
    wave = stress_wave(gate_peak=0.05, drain_peak=0.9)
    mask = np.ones(wave["time"].shape, dtype=bool)
    value, path, kind = bench.device_stress(wave, devices, mask)
    assert value == pytest.approx(1.9, abs=2e-3) and path == "first" and kind == "gd"
    assert bench.device_stress(wave, devices[::-1], mask)[:2] == (value, "first")
    wave = stress_wave(gate_peak=0.3, drain_peak=0.5)
    value, path, kind = bench.device_stress(wave, devices, mask)
    assert value == pytest.approx(2.1, abs=2e-3) and path == "second"
    assert bench.device_stress(wave, devices[::-1], mask)[:2] == (value, "second")


def test_stress_is_judged_inside_the_windows_only():
    devices = [("first", "d1", "g1", "s1")]
    wave = stress_wave(gate_peak=0.0, drain_peak=0.9)
    wave["v(d1)"][150:] = 3.0
    mask = wave["time"] < 0.7e-9
    assert bench.device_stress(wave, devices, mask)[0] == pytest.approx(1.9, abs=2e-3)


def test_stress_with_a_missing_node_or_no_sample_raises():
    wave = stress_wave(0.1, 0.1)
    mask = np.ones(wave["time"].shape, dtype=bool)
    with pytest.raises(bench.MeasureError):
        bench.device_stress(wave, [("third", "d3", "g1", "s1")], mask)
    with pytest.raises(bench.MeasureError):
        bench.device_stress(wave, [("first", "d1", "g1", "s1")], np.zeros_like(mask))


# worst over the tail codes
LOWS = {8: 3.10e9, 15: 3.13e9}
HIGHS = {8: 3.31e9, 15: 3.29e9}
OVERLAPS = {8: 31.0, 15: 24.0}
STEPS = [128e3, 141e3]
STRESSES = [(1.71, "xdco.xm1", "gd"), (1.86, "xdco.xm2", "ds"), (1.64, "xdco.xm3", "gs")]


def reversed_order(values):
    return dict(reversed(values.items())) if isinstance(values, dict) else values[::-1]


@pytest.mark.parametrize("flip", [False, True])
def test_range_figures_take_the_worst_of_unequal_codes_in_both_orders(flip):
    inputs = [LOWS, HIGHS, OVERLAPS, STEPS, STRESSES]
    if flip:
        inputs = [reversed_order(values) for values in inputs]
    figures = bench.range_figures(*inputs)
    assert figures["low_ghz"] * 1e3 == pytest.approx(3130, abs=1e-6)
    assert figures["high_ghz"] * 1e3 == pytest.approx(3290, abs=1e-6)
    assert figures["overlap_pct"] == pytest.approx(24.0, abs=1e-9)
    assert figures["fine_step_khz"] == pytest.approx(141.0, abs=1e-9)
    assert figures["stress_v"] == pytest.approx(1.86, abs=1e-9)
    assert bench.worst_stress(inputs[4])[1:] == ("xdco.xm2", "ds")


def test_range_figures_pick_in_the_sense_of_each_row(spec_rows):
    figures = bench.range_figures(LOWS, HIGHS, OVERLAPS, STEPS, STRESSES)
    picks = {"low_ghz": [v / 1e9 for v in LOWS.values()], "high_ghz": [v / 1e9 for v in HIGHS.values()],
             "overlap_pct": list(OVERLAPS.values()), "fine_step_khz": [v / 1e3 for v in STEPS],
             "stress_v": [item[0] for item in STRESSES]}
    rows = {row["figure"]: row for row in spec_rows.values()}
    for name, values in picks.items():
        row = rows[f"dco.{name}"]
        assert ("max" in row) != ("min" in row)
        worst = max(values) if "max" in row else min(values)
        assert figures[name] == pytest.approx(worst, rel=1e-12, abs=0)


@pytest.mark.parametrize("bad", [-12e3, 0.0])
def test_a_fine_step_that_is_not_positive_fails(bad):
    with pytest.raises(bench.MeasureError, match="not positive"):
        bench.range_figures(LOWS, HIGHS, OVERLAPS, [bad, 141e3], STRESSES)
    with pytest.raises(bench.MeasureError, match="not positive"):
        bench.range_figures(LOWS, HIGHS, OVERLAPS, [141e3, bad], STRESSES)


def test_range_figures_with_missing_or_unmatched_codes_fail():
    with pytest.raises(bench.MeasureError):
        bench.range_figures(LOWS, {8: 3.31e9}, OVERLAPS, STEPS, STRESSES)
    with pytest.raises(bench.MeasureError):
        bench.range_figures(LOWS, HIGHS, {}, STEPS, STRESSES)
    with pytest.raises(bench.MeasureError):
        bench.range_figures(LOWS, HIGHS, OVERLAPS, STEPS, [])
    with pytest.raises(bench.MeasureError):
        bench.range_figures({8: 3.10e9, 15: float("nan")}, HIGHS, OVERLAPS, STEPS, STRESSES)


# pushing and tail codes
def test_pushing_over_a_drifting_baseline():
    # 4 MHz up for 0.5 mA more, with 30 kHz of drift a window
    frequency = [3.2e9, 3.2e9 + 30e3 + 4e6, 3.2e9 + 60e3]
    current = [5.0e-3, 5.5e-3, 5.0e-3]
    assert bench.pushing(*frequency, *current) == pytest.approx(8e9, rel=1e-6, abs=0)
    falling = [3.2e9, 3.2e9 - 2e6, 3.2e9]
    supply = [1.8, 1.75, 1.8]
    assert bench.pushing(*falling, *supply) == pytest.approx(40e6, rel=1e-6, abs=0)


def test_pushing_with_no_cause_raises():
    with pytest.raises(bench.MeasureError):
        bench.pushing(3.2e9, 3.21e9, 3.2e9, 5e-3, 5e-3, 5e-3)
    with pytest.raises(bench.MeasureError):
        bench.pushing(3.2e9, float("nan"), 3.2e9, 5e-3, 5.5e-3, 5e-3)


def test_tail_codes_span_the_codes_in_use():
    assert bench.tail_codes(10) == [8, 10, 15]
    assert bench.tail_codes(15) == [8, 15]
    for code in (16, -1, 3):
        with pytest.raises(bench.MeasureError):
            bench.tail_codes(code)


def test_sweeps_run_at_both_ends_of_the_span():
    assert bench.sweep_codes() == [8, 15]
    assert bench.between_sweeps({8: 3.5e9, 15: 3.43e9}, 10) == pytest.approx(3.48e9, rel=1e-6, abs=0)
    assert bench.between_sweeps({8: 3.5e9, 15: 3.43e9}, 15) == pytest.approx(3.43e9, rel=1e-6, abs=0)
    with pytest.raises(bench.MeasureError):
        bench.between_sweeps({8: 3.5e9, 10: 3.48e9}, 10)


# band schedule
def test_every_carry_band_is_measured_at_both_fine_ends():
    coarse, fine, windows, stop = bench.band_schedule()
    measured = {(code, units) for code, units, _, _ in windows}
    for code in bench.BAND_CODES:
        assert (code, 0) in measured and (code, bench.UNITS) in measured
    assert (127, bench.UNITS) in measured
    assert len(windows) == 2 * len(bench.BAND_CODES) + 1
    assert stop == pytest.approx(windows[-1][3], rel=1e-6, abs=0)


def test_windows_hold_enough_crossings_at_the_slowest_band():
    assert bench.WINDOW * 2.7e9 >= bench.MIN_CROSSINGS


def test_windows_follow_their_settles_and_never_overlap():
    coarse, fine, windows, _ = bench.band_schedule()
    changes = sorted(t for t, _ in coarse[1:] + fine[1:])
    previous_end = 0.0
    for _, _, start, end in windows:
        before = [t for t in changes if t < start]
        settled = start - (before[-1] if before else 0.0)
        assert settled >= min(bench.FINE_SETTLE, bench.CODE_SETTLE) - 1e-15
        assert start >= previous_end and end - start == pytest.approx(bench.WINDOW, rel=1e-6, abs=0)
        previous_end = end


def test_settle_grows_with_the_units_switched():
    assert bench.code_settle(0, 1) == pytest.approx(bench.CODE_SETTLE, rel=1e-6, abs=0)
    assert bench.code_settle(63, 64) > bench.code_settle(31, 32) > bench.code_settle(1, 2)
    assert bench.code_settle(64, 63) == bench.code_settle(63, 64)
    with pytest.raises(bench.MeasureError):
        bench.code_settle(5, 5)


def test_step_schedule_ends_with_the_range_ends_when_asked():
    *_, windows, stop = bench.step_schedule(41, 10, 1.8)
    assert [w[0] for w in windows[-2:]] == ["range", "range"]
    assert [w[1] for w in windows[-2:]] == [0, 127]
    *_, plain, _ = bench.step_schedule(41, 10, 1.8, range_ends=False)
    assert len(plain) == len(windows) - 2 and "range" not in [w[0] for w in plain]


# band choice and tail preset at the reset code
def tank_bands(offset=0.0):
    inductance = 0.5e-9
    bands = {}
    for code in bench.BAND_CODES:
        capacitance = 4.089e-12 + code * 14.7e-15
        bands[code] = (1 / (2 * math.pi * math.sqrt(inductance * capacitance)) + offset, 0.0)
    return bands


def test_band_choice_holds_for_the_measured_top():
    bands = tank_bands()
    code = bench.band_for_top(bands, 3.28e9)
    top = bench.predicted_tops(bands)[code]
    bench.check_band_choice(bands, code, top, 3.28e9)
    with pytest.raises(bench.MeasureError):
        bench.check_band_choice(bands, code, 3.279e9, 3.28e9)
    with pytest.raises(bench.MeasureError):
        bench.check_band_choice(bands, code, top + 20e6, 3.28e9)


def test_tail_preset_is_interpolated_between_bands():
    figures = [{"code": 32, "v_tail": 0.386}, {"code": 32, "v_tail": 0.388},
               {"code": 63, "v_tail": 0.398}, {"code": 63, "v_tail": 0.400}]
    assert bench.tail_preset(figures, 32) == pytest.approx(0.387, rel=1e-6, abs=0)
    assert bench.tail_preset(figures, 41) == pytest.approx(0.387 + 9 / 31 * 0.012, rel=1e-6, abs=0)


# files of an earlier run
ENV = {"header": "header.sp", "netlist": "netlist.sp", "vdd": 1.8}
DEVICES = [("xdco.xtail", "xdco.tail", "ibias", "0")]


def test_band_runs_never_read_the_file_of_an_earlier_run(tmp_path, idle_ngspice):
    earlier = idle_ngspice(tmp_path, ["dco_bands_tail8.raw"])
    with pytest.raises(bench.SpiceError, match="did not write"):
        bench.run_bands(ENV, tmp_path, 8, DEVICES)
    assert not earlier[0].exists()


def test_the_step_run_never_reads_the_file_of_an_earlier_run(tmp_path, idle_ngspice):
    earlier = idle_ngspice(tmp_path, ["dco_step.raw"])
    with pytest.raises(bench.SpiceError, match="did not write"):
        bench.run_step(ENV, tmp_path, 57, 12, 0.3, DEVICES, True)
    assert not earlier[0].exists()


def test_drift_runs_never_read_the_file_of_an_earlier_run(tmp_path, idle_ngspice):
    earlier = idle_ngspice(tmp_path, ["dco_drift_fixed_85.raw"])
    with pytest.raises(bench.SpiceError, match="did not write"):
        bench.run_drift(ENV, tmp_path, 85, False, 57, 32, 12)
    assert not earlier[0].exists()
