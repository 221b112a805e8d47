# ----------------------------------------------------------------------
# test_dco_noise.py    Tests of the phase and timing noise estimates
# ----------------------------------------------------------------------
import math
import pathlib
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import dco_noise as noise
from model.loop import period_jitter

FREQUENCY   = 3.2e9
PERIOD      = 1 / FREQUENCY
CAPACITANCE = 4.95e-12
AMPLITUDE   = 0.6
RESISTANCE  = 221.0
TEMPERATURE = 300.0
CASES       = Path(__file__).resolve().parent / "cases"


def ideal_tank_runs(kicks, cycles=400, relaxation=()):
    """Crossings of an ideal tank, unkicked and kicked, and the kick times.

    A charge q at phase x of A sin(x) moves the phase by q cos(x) / (C A),
    and every later crossing moves by minus that over omega. Each pair
    (share, ratio) of relaxation adds a decay of that share of the step,
    shrinking by the ratio each cycle, as the amplitude and tail give."""
    reference = 1e-9 + PERIOD * np.arange(cycles)
    times, delay = [], np.zeros(cycles)
    for index, (phase, charge) in enumerate(kicks):
        cycle = 10 * (index + 1)
        time = reference[cycle] + phase / (2 * math.pi) * PERIOD
        step = -charge * math.cos(phase) / (CAPACITANCE * AMPLITUDE) / (2 * math.pi * FREQUENCY)
        lag = np.arange(cycles - cycle - 1)
        delay[cycle + 1:] += step * (1 + sum(share * ratio ** lag for share, ratio in relaxation))
        times.append(time)
    return reference, reference + delay, np.array(times)


# impulse sensitivity from phase shifts
def test_ideal_tank_gives_cosine_sensitivity():
    phases = 2 * math.pi * np.arange(16) / 16 + 0.1
    reference, kicked, times = ideal_tank_runs([(x, 10e-15) for x in phases])
    measured = noise.kick_phases(reference, times)
    assert measured == pytest.approx(phases, abs=1e-9)
    shifts, _, misfit = noise.phase_shifts(reference, kicked, times)
    assert misfit < 1e-18
    coefficients = noise.isf_fit(measured, shifts / 10e-15, 4)
    peak = 1 / (CAPACITANCE * AMPLITUDE)
    assert coefficients[1] == pytest.approx(peak, rel=1e-6, abs=0)
    assert np.abs(np.delete(coefficients, 1)).max() < 1e-6 * peak


def test_unsettled_relaxation_is_fitted_out():
    # Kicks ten cycles apart, with a slow decay that is far from over when
    # the next kick comes; a plain before-and-after read would be a fifth off.
    phases = 2 * math.pi * np.arange(16) / 16 + 0.1
    reference, kicked, times = ideal_tank_runs([(x, 10e-15) for x in phases],
                                               relaxation=((-0.3, 0.6), (0.4, 0.9)))
    shifts, ratios, _ = noise.phase_shifts(reference, kicked, times)
    assert ratios == pytest.approx((0.6, 0.9), abs=1e-6)
    expected = 10e-15 * np.cos(phases) / (CAPACITANCE * AMPLITUDE)
    assert shifts == pytest.approx(expected, abs=1e-6 * np.abs(expected).max())
    # the same ratios given, as the doubled run finds them
    given, _, misfit = noise.phase_shifts(reference, kicked, times, ratios=(0.6, 0.9))
    assert misfit < 1e-18
    assert given == pytest.approx(shifts, abs=1e-6 * np.abs(expected).max())


def test_doubled_kick_doubles_the_shift():
    reference, kicked, times = ideal_tank_runs([(0.3, 10e-15), (0.3, 20e-15)])
    single, double = noise.phase_shifts(reference, kicked, times)[0]
    assert double / single == pytest.approx(2.0, rel=1e-9, abs=0)


def test_lag_reads_as_negative_phase():
    reference = 1e-9 + PERIOD * np.arange(60)
    kicked = reference.copy()
    kicked[21:] += 1e-12
    shift = noise.phase_shifts(reference, kicked, [reference[20] + 0.1 * PERIOD])[0][0]
    assert shift == pytest.approx(-2 * math.pi * 1e-12 / PERIOD, rel=1e-6, abs=0)


# phase noise of an ideal tank
def test_ideal_tank_phase_noise_matches_leeson():
    # only the tank resistor is noisy: L = (2kT/P) (f0 / (2 Q offset))^2
    power = AMPLITUDE ** 2 / (2 * RESISTANCE)
    quality = 2 * math.pi * FREQUENCY * RESISTANCE * CAPACITANCE
    offset = 1e6
    expected = 2 * noise.BOLTZMANN * TEMPERATURE / power * (FREQUENCY / (2 * quality * offset)) ** 2
    value = noise.tank_phase_noise(TEMPERATURE, RESISTANCE, CAPACITANCE, AMPLITUDE, offset)
    assert value == pytest.approx(expected, rel=1e-6, abs=0)


def test_differential_source_counts_both_nodes_together():
    # A current pushed into one node and pulled from the other moves the
    # phase twice as much as either node alone, so its power counts four times.
    phases = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    isf = {"p": np.cos(phases), "n": -np.cos(phases)}
    own = np.full(phases.shape, 1e-22)
    correlated = {("p", "p"): own, ("n", "n"): own,
                  ("p", "n"): noise.cross_density(own, own, 4 * own)}
    independent = {("p", "p"): own, ("n", "n"): own}
    # cos^2 averages 1/2, so one node gives 0.5e-22 rad^2/s, two independent 1e-22, pushed and pulled 2e-22
    single = noise.white_drive({"p": isf["p"]}, {("p", "p"): own})
    assert single == pytest.approx(0.5e-22, rel=1e-9, abs=0)
    assert noise.white_drive(isf, correlated) == pytest.approx(2e-22, rel=1e-9, abs=0)
    assert noise.white_drive(isf, independent) == pytest.approx(1e-22, rel=1e-9, abs=0)
    # a pair given in the other order counts alike
    swapped = {("p", "p"): own, ("n", "n"): own, ("n", "p"): correlated[("p", "n")]}
    assert noise.white_drive(isf, swapped) == pytest.approx(2e-22, rel=1e-9, abs=0)


def test_flicker_corner_follows_the_mean_of_the_sensitivity():
    phases = np.linspace(0, 2 * math.pi, 128, endpoint=False)
    isf = {"tail": 0.3 + np.cos(phases)}
    white, flicker = 1e-22, 1e-17
    frequency = np.logspace(4, 7, 10)
    fitted = noise.flicker_fit(frequency, white + flicker / frequency)
    assert fitted == pytest.approx((white, flicker), rel=1e-6, abs=0)
    drive = noise.white_drive(isf, {("tail", "tail"): np.full(phases.shape, white)})
    slow = noise.flicker_drive(isf, {"tail": np.full(phases.shape, flicker)})
    corner = noise.flicker_corner(drive, slow)
    assert corner == pytest.approx(0.09 * flicker / ((0.09 + 0.5) * white), rel=1e-6, abs=0)


def test_low_frequency_noise_goes_through_the_mean_sensitivity():
    # A tail current that pushes the DCO by 12 MHz/mA has a mean sensitivity
    # of 2 pi 12e9 rad/C, and its noise at the offset moves the phase alone.
    phases = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    mean = 2 * math.pi * 12e9
    isf = {"tail": mean + 5e10 * np.cos(2 * phases)}
    density = noise.density_at([1e4, 1e5, 1e6, 1e7], [1e-14, 1e-15, 1e-16, 1e-17], 3e5)
    assert density == pytest.approx(1e-14 * 1e4 / 3e5, rel=1e-9, abs=0)
    drive = noise.low_drive(isf, {"tail": np.full(phases.shape, 9e-18)})
    assert drive == pytest.approx(mean ** 2 * 9e-18, rel=1e-9, abs=0)
    # FM of 12e9 Hz/A times 3 nA/rtHz is 36 Hz/rtHz, so L(1 MHz) = 36^2 / (2 (1e6)^2)
    assert noise.phase_noise(drive, 0.0, 1e6) == pytest.approx(36.0 ** 2 / 2e12, rel=1e-9, abs=0)
    # a flicker drive of 1e6 rad^2/s at 1 Hz adds 1 rad^2/s at 1 MHz, so L = 1 / (2 (2 pi 1e6)^2) = -139.0 dBc/Hz
    level = noise.phase_noise(0.0, 1e6, 1e6)
    assert 10 * math.log10(level) == pytest.approx(-138.97, abs=0.01)
    assert noise.phase_noise(1.0, 1e6, 1e6) == pytest.approx(2 * level, rel=1e-9, abs=0)
    with pytest.raises(noise.MeasureError):
        noise.density_at([1e4, 1e5], [1e-14, 1e-15], 1e6)


def test_slow_noise_of_two_nodes_adds_in_power():
    # means 2e10 and 1e10 rad/C against 1e-20 and 4e-20 A^2/Hz give 4 + 4 = 8 rad^2/s
    isf = {"a": np.full(8, 2e10), "b": np.full(8, 1e10)}
    values = {"a": np.full(8, 1e-20), "b": np.full(8, 4e-20)}
    assert noise.low_drive(isf, values) == pytest.approx(8.0, rel=1e-9, abs=0)
    assert noise.flicker_drive(isf, values) == pytest.approx(8.0, rel=1e-9, abs=0)
    # a sensitivity of one sign over half the cycle and none over the rest keeps half its mean
    half = {"a": np.r_[np.full(4, 2e10), np.zeros(4)]}
    assert noise.low_drive(half, {"a": np.full(8, 1e-20)}) == pytest.approx(1.0, rel=1e-9, abs=0)


def test_period_jitter_agrees_with_the_loop_model():
    expected = period_jitter(-110.0, 1e6, FREQUENCY)
    assert noise.period_jitter(-110.0, 1e6, FREQUENCY) == pytest.approx(expected, rel=1e-6, abs=0)
    # white FM: L = f0^3 sigma^2 / offset^2
    sigma = noise.period_jitter(-110.0, 1e6, FREQUENCY)
    assert 10 * math.log10(FREQUENCY ** 3 * sigma ** 2 / 1e12) == pytest.approx(-110.0, rel=1e-6, abs=0)


# timing noise
def test_timing_noise_is_voltage_over_slope():
    assert noise.timing_noise(2e-3, -40e9) == pytest.approx(50e-15, rel=1e-6, abs=0)
    assert noise.integrated_rms([0, 1e9], [1e-18, 1e-18]) == pytest.approx(math.sqrt(1e-9), rel=1e-6, abs=0)


def test_edge_slope_of_a_ramp():
    time = np.arange(0, 200e-12, 1e-12)
    value = np.clip((time - 50e-12) * 18e9, 0, 1.8)
    assert noise.edge_slope(time, value, 0.9, 10e-12) == pytest.approx(18e9, rel=1e-6, abs=0)


def test_edge_window_of_rising_and_falling_ramps():
    time = np.arange(0, 300e-12, 0.5e-12)
    rising = np.clip((time - 50e-12) * 20e9, 0, 1.8)
    cross, window = noise.edge_window(time, rising, 1.8, 10e-12)
    assert cross == pytest.approx(50e-12 + 0.9 / 20e9, rel=1e-6, abs=0)
    assert window == pytest.approx(0.81 / 20e9, rel=1e-6, abs=0)
    falling = 1.8 - np.clip((time - 80e-12) * 10e9, 0, 1.8)
    cross, window = noise.edge_window(time, falling, 1.8, 10e-12)
    assert cross == pytest.approx(80e-12 + 0.9 / 10e9, rel=1e-6, abs=0)
    assert window == pytest.approx(0.81 / 10e9, rel=1e-6, abs=0)


def test_edge_timing_noise_of_an_integrated_current():
    # variance of the charge is S T / 2, so 1e-22 A^2/Hz over 20 ps at 100 uA gives 316 fs
    sigma = math.sqrt(1e-33) / 100e-6
    assert noise.edge_timing_noise(1e-22, 20e-12, 100e-6) == pytest.approx(sigma, rel=1e-6, abs=0)
    assert noise.edge_timing_noise(4e-22, 20e-12, -100e-6) == pytest.approx(2 * sigma, rel=1e-6, abs=0)
    assert noise.edge_timing_noise(1e-22, 20e-12, 200e-6) == pytest.approx(0.5 * sigma, rel=1e-6, abs=0)


def test_timing_stages_follow_both_edges_to_tap_16():
    stages = noise.timing_stages()
    passes = {}
    for group, first, second, count in stages:
        passes[group] = passes.get(group, 0) + count
        for net in (first, second):
            if net.startswith("t_"):
                assert net[2:] in noise.TDC_INNER
            elif net.startswith("rb_"):
                assert net[3:] in noise.REF_INNER
    assert passes == {"reference buffer": 4, "stop side": 4 + 34, "start side": 6 + 34}


def test_phase_noise_spectrum_of_a_constant_sensitivity():
    offsets = np.array([1e5, 1e6])
    isf = {"tail": np.full(16, 2e10)}
    spectra = {"tail": np.tile([4e-20, 1e-20], (16, 1))}
    expected = [(2e10) ** 2 * s / (2 * (2 * math.pi * f) ** 2) for s, f in zip((4e-20, 1e-20), offsets)]
    assert noise.phase_noise_spectrum(isf, 0.0, offsets, spectra) == pytest.approx(expected, rel=1e-6, abs=0)
    # a white drive of 16 rad^2/s adds 16 / (2 (2 pi f)^2) at every offset
    white = [16.0 / (2 * (2 * math.pi * f) ** 2) for f in offsets]
    assert noise.phase_noise_spectrum(isf, 16.0, offsets, spectra) == pytest.approx(np.add(expected, white),
                                                                                     rel=1e-6, abs=0)


# garbled input
def test_garbled_inputs_fail():
    phases = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    values = np.cos(phases)
    with pytest.raises(noise.MeasureError):
        noise.isf_fit(phases, np.append(values[:-1], np.nan), 4)
    with pytest.raises(noise.MeasureError):
        noise.isf_fit(phases[:8] / 2, values[:8], 2)       # half the cycle unkicked
    with pytest.raises(noise.MeasureError):
        noise.isf_fit(phases, values[:-1], 4)
    reference = 1e-9 + PERIOD * np.arange(60)
    with pytest.raises(noise.MeasureError):
        noise.phase_shifts(reference, reference[:-1], [reference[20]])
    with pytest.raises(noise.MeasureError):
        noise.phase_shifts(reference, reference + 0.3 * PERIOD, [reference[20]])
    with pytest.raises(noise.MeasureError):
        noise.timing_noise(1e-3, 0.0)
    with pytest.raises(noise.MeasureError):
        noise.flicker_fit([1e4, 1e5, 1e6], [1e-20, -1e-21, 1e-22])
    with pytest.raises(noise.MeasureError):
        noise.edge_timing_noise(1e-22, 20e-12, 0.0)
    with pytest.raises(noise.MeasureError):
        noise.edge_timing_noise(float("nan"), 20e-12, 1e-4)
    time = np.arange(0, 100e-12, 1e-12)
    with pytest.raises(noise.MeasureError):
        noise.edge_window(time, np.full(time.shape, 0.2), 1.8, 0.0)      # no edge
    with pytest.raises(noise.MeasureError):
        noise.edge_window(time, np.full(time.size - 1, 0.2), 1.8, 0.0)


def test_garbled_spectrum_file_fails(tmp_path):
    path = tmp_path / "spectrum.dat"
    path.write_text(" frequency       inoise_spectrum\n 1.0e4 2.0e-12\n 1.0e5 garbled\n")
    with pytest.raises(noise.MeasureError):
        noise.read_spectrum(path)
    path.write_text(" frequency       onoise_spectrum\n 1.0e4 2.0e-12\n")
    with pytest.raises(noise.MeasureError):
        noise.read_spectrum(path)


def test_spectrum_file_reads_as_a_power_density(tmp_path):
    # ngspice writes rms densities, so 3, 2 and 1 pA/rtHz read as 9, 4 and 1e-24 A^2/Hz
    path = tmp_path / "spectrum.dat"
    path.write_text(" frequency       inoise_spectrum\n"
                    " 1.00000000e+04  3.00000000e-12 \n"
                    " 1.00000000e+05  2.00000000e-12 \n"
                    " 1.00000000e+06  1.00000000e-12 \n")
    frequency, density = noise.read_spectrum(path)
    assert list(frequency) == [1e4, 1e5, 1e6]
    assert density == pytest.approx([9e-24, 4e-24, 1e-24], rel=1e-9, abs=0)


def test_resistor_noise_from_ngspice_reads_as_4kt_over_r(tmp_path):
    # 4 k T / R at 300.15 K and 1 kohm is 4 * 1.380649e-23 * 300.15 / 1e3 = 1.6576e-23 A^2/Hz
    shutil.copy(CASES / "noise_resistor.sp", tmp_path)
    result = subprocess.run(["ngspice", "-b", "noise_resistor.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    frequency, density = noise.read_spectrum(tmp_path / "resistor.dat")
    assert list(frequency) == [1e4, 1e5, 1e6]
    assert density == pytest.approx(np.full(3, 1.6576e-23), rel=1e-4, abs=0)


def test_garbled_operating_point_file_fails(tmp_path):
    path = tmp_path / "current.dat"
    path.write_text(" i(vhold_t_f8)\n 1.5e-04\n")
    assert noise.read_value(path) == pytest.approx(1.5e-4, rel=1e-6, abs=0)
    path.write_text(" i(vhold_t_f8)\n nan\n")
    with pytest.raises(noise.MeasureError):
        noise.read_value(path)
    path.write_text(" i(vhold_t_f8)\n")
    with pytest.raises(noise.MeasureError):
        noise.read_value(path)
    with pytest.raises(noise.MeasureError):
        noise.read_value(tmp_path / "missing.dat")




def kicked_three_nodes(scale=1.0, tail_scale=None):
    """Ideal tank runs with four kicks on each node, the tail's at tail_scale."""
    kicks = []
    for node in noise.NODES:
        for phase in (0.2, 1.0, 2.5, 4.0):
            factor = tail_scale if node == "tail" and tail_scale is not None else scale
            kicks.append((phase, factor * 10e-15))
    reference, kicked, times = ideal_tank_runs(kicks, relaxation=((0.3, 0.8),))
    schedule = [(time, node, 10e-15) for time, node in zip(times, np.repeat(noise.NODES, 4))]
    return schedule, reference, kicked, times


def test_linearity_is_the_ratio_of_delay_increments():
    schedule, reference, kicked, times = kicked_three_nodes()
    _, _, doubled, _ = kicked_three_nodes(2.0)
    ratios = noise.linearity(schedule, reference, kicked, doubled, times)
    assert all(ratio == pytest.approx(2.0, rel=1e-6, abs=0) for ratio in ratios.values())


def test_linearity_fails_on_a_superlinear_missing_or_garbled_run():
    schedule, reference, kicked, times = kicked_three_nodes()
    _, _, superlinear, _ = kicked_three_nodes(2.0, tail_scale=2.6)
    with pytest.raises(noise.MeasureError, match="on tail gave 2.59"):
        noise.linearity(schedule, reference, kicked, superlinear, times)
    with pytest.raises(noise.MeasureError, match="no kick on tail"):
        noise.linearity(schedule[:8], reference, kicked, 2 * kicked - reference, times[:8])
    with pytest.raises(noise.MeasureError, match="crossings for"):
        noise.linearity(schedule, reference, kicked, kicked[:-5], times)
    # the single run given as the doubled one reads a ratio of 1
    with pytest.raises(noise.MeasureError, match="1.000 times"):
        noise.linearity(schedule, reference, kicked, kicked, times)


def test_linearity_of_the_leading_kicks_alone():
    # The doubled run stops as the seventh kick's pulse would start.
    kicks = [(phase, 10e-15) for phase in (0.2, 1.0, 2.5, 4.0) for _ in noise.NODES]
    reference, kicked, times = ideal_tank_runs(kicks, relaxation=((0.3, 0.8),))
    _, doubled, _ = ideal_tank_runs([(phase, 2 * charge) for phase, charge in kicks[:6]], relaxation=((0.3, 0.8),))
    schedule = [(time, node, 10e-15) for time, node in zip(times, noise.NODES * 4)]
    lead = int(np.searchsorted(doubled, times[6] - noise.KICK_LEAD))
    ratios = noise.linearity(schedule[:6], reference[:lead], kicked[:lead], doubled[:lead], times[:6])
    assert all(ratio == pytest.approx(2.0, rel=1e-6, abs=0) for ratio in ratios.values())


# kick schedule and start
def test_kick_across_a_crossing_counts_from_that_crossing():
    # A pulse that starts before a crossing moves it by part of the step;
    # read as unkicked, that crossing would leave a misfit of fs.
    charges = 1e-15 * np.arange(1, 9)
    reference, kicked, times = ideal_tank_runs([(0.003, q) for q in charges])
    first = np.searchsorted(reference, times)
    assert np.all(times - noise.KICK_LEAD < reference[first - 1])
    delay = kicked - reference
    kicked[first - 1] += 0.5 * (delay[first] - delay[first - 1])
    shifts, _, misfit = noise.phase_shifts(reference, kicked, times)
    assert misfit < 1e-18
    expected = charges * math.cos(0.003) / (CAPACITANCE * AMPLITUDE)
    assert shifts == pytest.approx(expected, rel=1e-6, abs=0)


def test_kick_schedule_takes_the_nodes_in_turn():
    schedule, stop = noise.kick_schedule(PERIOD)
    nodes = [node for _, node, _ in schedule]
    counts = {"tank_p": noise.TANK_PHASES, "tank_n": noise.TANK_PHASES, "tail": noise.TAIL_PHASES}
    assert {node: nodes.count(node) for node in noise.NODES} == counts
    leading = nodes[:noise.DOUBLED_KICKS]
    assert {node: leading.count(node) for node in noise.NODES} == {node: noise.DOUBLED_KICKS // 3 for node in noise.NODES}
    times = np.array([time for time, _, _ in schedule])
    assert np.all(np.diff(times) > (noise.KICK_SPACING - 1) * PERIOD)
    assert stop - times[-1] > noise.KICK_SPACING * PERIOD
    for node, count in counts.items():
        steps = sorted(round(((time - noise.KICK_WARM_UP) / PERIOD % 1) * count) % count
                       for time, name, _ in schedule if name == node)
        assert steps == list(range(count))
    # the leading kicks of a node lie far apart in phase
    assert noise.spread_order(12)[:3] == [0, 5, 10]
    assert noise.spread_order(10)[:3] == [0, 3, 6]


def test_start_state_of_a_steady_oscillation():
    # The tank leads its zero crossing by 0.05 rad at t = 0, so the coil
    # current is held at its peak times cos 0.05 and the tank A tan 0.05 apart.
    step = PERIOD / 50
    time = np.arange(0, 30 * PERIOD, step)
    angle = 2 * math.pi * FREQUENCY * time + 0.05
    wave = {"time": time, "v(tank_p)": 1.06 + 0.5 * AMPLITUDE * np.sin(angle),
            "v(tank_n)": 1.06 - 0.5 * AMPLITUDE * np.sin(angle),
            "v(dco_tail)": 0.40 + 0.02 * np.cos(2 * angle), "i(l.xcoil.lcoil)": 0.06 * np.cos(angle)}
    state = noise.start_state(wave, step)
    assert state["common"] == pytest.approx(1.06, abs=1e-4)
    assert state["tail"] == pytest.approx(0.40, abs=1e-3)
    # sampled 50 times a cycle, the coil's peak reads up to 0.2% low
    assert state["apart"] == pytest.approx(AMPLITUDE * math.tan(0.05), rel=3e-3, abs=0)
    # read back at 200 steps a cycle from 50
    expected = 1 + (2 * math.pi / 200) ** 2 / 12 - (2 * math.pi / 50) ** 2 / 12
    assert state["period"] == pytest.approx(PERIOD * expected, rel=1e-5, abs=0)
    del wave["i(l.xcoil.lcoil)"]
    with pytest.raises(noise.MeasureError, match="no i\\(l.xcoil.lcoil\\)"):
        noise.start_state(wave, step)


# files of an earlier run
ROOT = pathlib.Path(__file__).resolve().parents[1]


def noise_env(tmp_path):
    netlist = tmp_path / "netlist.sp"
    cells = ("dco", "ref_buffer", "tdc")
    netlist.write_text("".join((ROOT / "spice" / f"{cell}.sp").read_text() + "\n" for cell in cells))
    return {"header": "header.sp", "netlist": str(netlist), "vdd": 1.8}


def test_frequency_runs_never_read_the_files_of_an_earlier_run(tmp_path, idle_ngspice):
    earlier = idle_ngspice(tmp_path, ["search0.raw", "search1.raw"])
    with pytest.raises(noise.SpiceError, match="did not write"):
        noise.frequency_runs(noise_env(tmp_path), tmp_path, [(40, 32), (88, 32)], "search", 12)

    # The first failure cancels a run that has not started yet, and that run reads nothing.
    started = [path for path in earlier if path.with_suffix(".sp").exists()]
    assert started
    assert not any(path.exists() for path in started)


def test_the_settling_run_never_reads_the_file_of_an_earlier_run(tmp_path, idle_ngspice):
    earlier = idle_ngspice(tmp_path, ["dco_settle.raw"])
    with pytest.raises(noise.SpiceError, match="did not write"):
        noise.settle_run(noise_env(tmp_path), tmp_path, 57, 32, 12)
    assert not earlier[0].exists()


def test_a_kick_run_never_reads_the_file_of_an_earlier_run(tmp_path, idle_ngspice):
    earlier = idle_ngspice(tmp_path, ["dco_kicks.raw"])
    schedule, stop = noise.kick_schedule(PERIOD)
    start = {"common": 1.06, "apart": 0.02, "tail": 0.4}
    with pytest.raises(noise.SpiceError, match="did not write"):
        noise.kick_run(noise_env(tmp_path), tmp_path, "dco_kicks", 57, 32, 12, schedule, stop, 1.0, start)
    assert not earlier[0].exists()


def test_the_noise_run_never_reads_the_files_of_an_earlier_run(tmp_path, idle_ngspice):
    earlier = idle_ngspice(tmp_path, [f"noise_0_{first}_{second}_{kind}.dat" for first, second in noise.PAIRS
                                      for kind in ("low", "carrier")])
    voltages = {node: np.full(noise.BIAS_PHASES, 0.9) for node in noise.NODES}
    with pytest.raises(noise.SpiceError, match="did not write"):
        noise.noise_run(noise_env(tmp_path), tmp_path, 57, 32, 12, voltages, FREQUENCY)
    assert not any(path.exists() for path in earlier)


def test_the_timing_runs_never_read_the_files_of_an_earlier_run(tmp_path, idle_ngspice, monkeypatch):
    env = noise_env(tmp_path)
    earlier = idle_ngspice(tmp_path, ["tdc_edges.raw"])
    with pytest.raises(noise.SpiceError, match="did not write.*tdc_edges.sp"):
        noise.timing_noise_run(env, tmp_path)
    assert not earlier[0].exists()

    # edges written, stage files of an earlier run left
    time = np.linspace(0, noise.TDC_STOP, 3001)
    ramp = np.clip((time - 1.5e-9) / 100e-12, 0, 1) * 1.8
    monkeypatch.setenv("NGSPICE_WRITES", "tdc_edges.raw")
    monkeypatch.setattr(noise, "read_raw", lambda path: {"time": time, **{f"v({net})": ramp
                                                                           for net in noise.hold_nets()}})
    stages = len(noise.timing_stages())
    earlier = idle_ngspice(tmp_path, [f"stage{index}_{kind}.dat" for index in range(stages)
                                      for kind in ("current", "noise")])
    with pytest.raises(noise.SpiceError, match="did not write.*tdc_stage_noise.sp"):
        noise.timing_noise_run(env, tmp_path)
    assert not any(path.exists() for path in earlier)
