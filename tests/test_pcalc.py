# ----------------------------------------------------------------------
# test_pcalc.py    Period calculation and its ngspice comparison
# ----------------------------------------------------------------------

import importlib.util
import json
import math
import subprocess
from pathlib import Path

import pytest
from scipy.integrate import quad

from model import pcalc
from spec_rows import ROWS

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMIT = ROWS["pcalc"]["max"]

_spec = importlib.util.spec_from_file_location("pcalc_bench", ROOT / "sim" / "pcalc_bench.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

L = 10e-9
C_MAX = 4e-12
C_MIN = 1e-12
A_MIN = 0.5
V_DC = 0.9

# DCO example tank
COIL = 1.0e-9
C_SIDE = 4.95e-12
UNIT_MIN = 0.5e-15
UNIT_MAX = 1.0e-15


def ideal_period(inductance, capacitance):
    return 2 * math.pi * math.sqrt(inductance * capacitance)


# ----------------------------------------------------------------------
# Single-ended ends
# ----------------------------------------------------------------------

@pytest.mark.parametrize("v_switch", [-5.0, 0.0, V_DC - A_MIN])
def test_switch_below_swing_gives_cmax(v_switch):
    f = pcalc.frequency_single_ended(L, C_MIN, C_MAX, v_switch, V_DC, A_MIN)
    assert f == pytest.approx(1 / (2 * math.pi * math.sqrt(L * C_MAX)), rel=1e-14, abs=0)


@pytest.mark.parametrize("v_switch", [V_DC + 1.0, 2.5, 9.0])
def test_switch_above_swing_gives_cmin(v_switch):
    f = pcalc.frequency_single_ended(L, C_MIN, C_MAX, v_switch, V_DC, A_MIN)
    assert f == pytest.approx(1 / (2 * math.pi * math.sqrt(L * C_MIN)), rel=1e-14, abs=0)


def test_mirror_swaps_the_ends():
    low = pcalc.period_single_ended(L, C_MIN, C_MAX, -5.0, V_DC, A_MIN, mirror=True)
    high = pcalc.period_single_ended(L, C_MIN, C_MAX, 9.0, V_DC, A_MIN, mirror=True)
    assert low == pytest.approx(ideal_period(L, C_MIN), rel=1e-14, abs=0)
    assert high == pytest.approx(ideal_period(L, C_MAX), rel=1e-14, abs=0)


def test_curve_is_continuous_at_both_ends():
    for v_switch, capacitance in [(V_DC - A_MIN, C_MAX), (V_DC + 2 * A_MIN, C_MIN)]:
        for offset in (-1e-9, 1e-9):
            period = pcalc.period_single_ended(L, C_MIN, C_MAX, v_switch + offset, V_DC, A_MIN)
            assert period == pytest.approx(ideal_period(L, capacitance), rel=1e-9, abs=0)


def test_switch_at_dc_is_half_of_each_period():
    period = pcalc.period_single_ended(L, C_MIN, C_MAX, V_DC, V_DC, A_MIN)
    assert period == pytest.approx(0.5 * (ideal_period(L, C_MAX) + ideal_period(L, C_MIN)),
                                   rel=1e-14, abs=0)


def test_closed_form_matches_arc_sum():
    peak_current = A_MIN * math.sqrt(C_MAX / L)
    for k in range(-90, 140):
        v_switch = V_DC + 0.01 * k + 0.003
        for mirror, capacitances in [(False, [C_MIN, C_MAX]), (True, [C_MAX, C_MIN])]:
            closed = pcalc.period_single_ended(L, C_MIN, C_MAX, v_switch, V_DC, A_MIN, mirror)
            arcs = pcalc.period_stepped(L, [v_switch - V_DC], capacitances, peak_current)
            assert closed == pytest.approx(arcs, rel=1e-12, abs=0)


def test_swing_of_the_paper_tank():
    # Amax = Amin sqrt(Cmax/Cmin) below a switching point above dc
    low, high = pcalc.swing_single_ended(L, C_MIN, C_MAX, V_DC + 0.5, V_DC, A_MIN)
    assert low == pytest.approx(V_DC - 1.0, rel=1e-12, abs=0)
    assert high == pytest.approx(V_DC + math.sqrt(0.25 + 0.75 * 0.25), rel=1e-12, abs=0)


@pytest.mark.parametrize("arguments", [
    (L, C_MAX, C_MIN, 1.0, V_DC, A_MIN),
    (-L, C_MIN, C_MAX, 1.0, V_DC, A_MIN),
    (L, C_MIN, C_MAX, float("nan"), V_DC, A_MIN),
    (L, C_MIN, C_MAX, 1.0, V_DC, 0.0),
])
def test_bad_tank_raises(arguments):
    with pytest.raises(ValueError):
        pcalc.period_single_ended(*arguments)


# ----------------------------------------------------------------------
# Against ngspice
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def reference():
    return bench.read_table(CASES / "pcalc_ngspice_periods.csv")


def test_reference_spans_both_single_states(reference):
    v_switch, _ = reference
    assert len(v_switch) >= 21
    states = [bench.one_state(vs) for vs in v_switch]
    assert C_MAX in states and C_MIN in states and None in states


def test_model_matches_ngspice(reference):
    v_switch, periods = reference
    assert bench.error_pct(v_switch, periods) < 0.05


def test_doubled_inductance_fails(reference):
    v_switch, periods = reference
    assert bench.error_pct(v_switch, periods, inductance=2 * L) > LIMIT


def test_swapped_capacitances_fail(reference):
    v_switch, periods = reference
    with pytest.raises(ValueError):
        bench.error_pct(v_switch, periods, c_min=C_MAX, c_max=C_MIN)
    assert bench.error_pct(v_switch, periods, mirror=True) > LIMIT


def test_wrong_amplitude_fails(reference):
    v_switch, periods = reference
    assert bench.error_pct(v_switch, periods, amplitude=2 * A_MIN) > LIMIT


def test_worst_error_in_both_orders():
    assert bench.worst_error_pct([1.0, 1.1], [1.0, 1.0]) == pytest.approx(10.0, rel=1e-6, abs=0)
    assert bench.worst_error_pct([1.1, 1.0], [1.0, 1.0]) == pytest.approx(10.0, rel=1e-6, abs=0)
    assert bench.worst_error_pct([0.95, 1.02], [1.0, 1.0]) == pytest.approx(5.0, rel=1e-6, abs=0)
    assert bench.worst_error_pct([1.02, 0.95], [1.0, 1.0]) == pytest.approx(5.0, rel=1e-6, abs=0)
    assert bench.worst_error_pct([2.0], [1.0]) == pytest.approx(100.0, rel=1e-6, abs=0)
    assert bench.worst_error_pct([1.0], [2.0]) == pytest.approx(50.0, rel=1e-6, abs=0)


@pytest.mark.parametrize("predicted, measured", [
    ([], []),
    ([1.0, 2.0], [1.0]),
    ([1.0], [1.0, 2.0]),
    ([1.0, float("nan")], [1.0, 1.0]),
    ([1.0, 1.0], [float("nan"), 1.0]),
    ([1.0], [float("inf")]),
    ([1.0], [0.0]),
    (["x"], [1.0]),
])
def test_comparison_rejects_bad_input(predicted, measured):
    with pytest.raises(ValueError):
        bench.worst_error_pct(predicted, measured)


def test_error_pct_rejects_bad_sweep(reference):
    v_switch, periods = reference
    with pytest.raises(ValueError):
        bench.error_pct([], [])
    with pytest.raises(ValueError):
        bench.error_pct(v_switch[:-1], periods)
    with pytest.raises(ValueError):
        bench.error_pct(v_switch, periods[:-1] + [float("nan")])


def test_parser_reads_and_rejects():
    good = "\n".join(f"pcalc_{name}_{k} = {value}" for k in range(2)
                     for name, value in [("period", "1e-9"), ("low", "0.4"), ("high", "1.4")])
    periods, swings = bench.parse_points(good, 2)
    assert periods == [1e-9, 1e-9] and swings == [(0.4, 1.4), (0.4, 1.4)]
    with pytest.raises(ValueError):
        bench.parse_points(good, 3)
    with pytest.raises(ValueError):
        bench.parse_points(good.replace("pcalc_low_1 = 0.4\n", ""), 2)
    with pytest.raises(ValueError):
        bench.parse_points(good.replace("1e-9", "1e-9x", 1), 2)
    with pytest.raises(ValueError):
        bench.parse_points(good.replace("1e-9", "nan", 1), 2)
    with pytest.raises(ValueError):
        bench.parse_points("", 1)


def test_one_point_in_ngspice(tmp_path):
    # a single tank is under a second, against some 15 s for the whole bench
    v_switch = [1.4]
    (tmp_path / "one.sp").write_text(bench.deck_text(v_switch))
    result = subprocess.run(["ngspice", "-b", "one.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0
    periods, swings = bench.parse_points(result.stdout, 1)
    assert bench.error_pct(v_switch, periods) < 0.01
    low, high = pcalc.swing_single_ended(L, C_MIN, C_MAX, 1.4, V_DC, A_MIN)
    assert swings[0] == pytest.approx((low, high), abs=1e-3)


# ----------------------------------------------------------------------
# Differential tuning, section 4.2 of the reference paper
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def differential():
    return json.loads((CASES / "pcalc_differential.json").read_text())


def differential_mhz(case, v_eff_n, v_eff_p):
    return pcalc.frequency_differential(
        case["inductance_h"], case["c_max_n_f"], case["c_min_n_f"], case["c_max_p_f"],
        case["c_min_p_f"], v_eff_n, v_eff_p, case["v_dc_v"], case["amplitude_v"]) / 1e6


def region_centre(region):
    return 0.5 * sum(region["v_eff_n_v"]), 0.5 * sum(region["v_eff_p_v"])


@pytest.mark.parametrize("index", [
    pytest.param(0, marks=pytest.mark.xfail(
        strict=True, reason="the paper prints 785.8 MHz, and 10 nH with 4 pF gives 795.8 MHz (1.27 % off)")),
    1, 2, 3])
def test_flat_region_frequency(differential, index):
    region = differential["flat_regions"][index]
    frequency = differential_mhz(differential, *region_centre(region))
    error = abs(frequency / region["frequency_mhz"] - 1) * 100
    assert error < differential["tolerance_pct"]


def test_first_region_is_the_all_maximum_tank(differential):
    frequency = differential_mhz(differential, *region_centre(differential["flat_regions"][0]))
    capacitance = differential["c_max_n_f"] + differential["c_max_p_f"]
    assert frequency * 1e6 == pytest.approx(
        1 / ideal_period(differential["inductance_h"], capacitance), rel=1e-14, abs=0)


def test_region_edges(differential):
    # the flat value holds just inside the printed edges and is left just outside
    flat = differential_mhz(differential, 3.5, 3.3)
    assert differential_mhz(differential, 3.14, 3.3) == pytest.approx(flat, rel=1e-14, abs=0)
    assert differential_mhz(differential, 3.12, 3.3) < flat * (1 - 1e-5)
    flat = differential_mhz(differential, 1.6, 1.4)
    assert differential_mhz(differential, 1.86, 1.4) == pytest.approx(flat, rel=1e-14, abs=0)
    assert differential_mhz(differential, 1.88, 1.4) > flat * (1 + 1e-5)
    top = differential_mhz(differential, 3.75, 1.25)
    assert differential_mhz(differential, 3.51, 1.49) == pytest.approx(top, rel=1e-14, abs=0)
    assert differential_mhz(differential, 3.49, 1.25) < top * (1 - 1e-5)


def test_differential_reduces_to_single_ended(differential):
    # a pMOS side fixed at its maximum leaves the nMOS step alone
    case = differential
    for v_eff_n in (1.9, 2.3, 2.5, 2.8, 3.2):
        expected = pcalc.frequency_single_ended(
            case["inductance_h"], case["c_min_n_f"] + case["c_max_p_f"],
            case["c_max_n_f"] + case["c_max_p_f"], v_eff_n, case["v_dc_v"],
            case["amplitude_v"]) / 1e6
        assert differential_mhz(case, v_eff_n, 9.0) == pytest.approx(expected, rel=1e-12, abs=0)


# ----------------------------------------------------------------------
# DCO fine bank
# ----------------------------------------------------------------------

def quadrature_period(inductance, edges, capacitances, peak_current):
    # T = 2 * integral of C dx / |i| by quadrature, i from the stored energy
    energy = 0.5 * inductance * peak_current ** 2
    low, high = pcalc.swing_stepped(inductance, edges, capacitances, peak_current)
    joints = [low] + [e for e in edges if low < e < high] + [high]

    total = 0.0
    for start, end in zip(joints, joints[1:]):
        capacitance = pcalc._capacitance_above(0.5 * (start + end), edges, capacitances)
        at_low, at_high = start == low, end == high

        # energy left for the inductor over the algebraic weight at a turning point
        def spare(x):
            if at_low and at_high:
                return 0.5 * capacitance
            if at_high:
                return 0.5 * capacitance * (high + x)
            if at_low:
                return 0.5 * capacitance * (-low - x)
            return energy - pcalc._stored_energy(x, edges, capacitances)

        exponents = (-0.5 if at_low else 0.0, -0.5 if at_high else 0.0)

        def smooth(x):
            return capacitance / math.sqrt(2 * spare(x) / inductance)

        value, _ = quad(smooth, start, end, weight="alg", wvar=exponents,
                        epsabs=0, epsrel=1e-13, limit=200)
        total += value
    return 2 * total


def test_arc_sum_matches_quadrature():
    half = 0.5 * COIL
    for edge in (-0.55, -0.4, 0.0, 0.3, 0.59):
        capacitances = [C_SIDE, C_SIDE + 32 * (UNIT_MAX - UNIT_MIN)]
        peak_current = 0.6 * math.sqrt(C_SIDE / half)
        arcs = pcalc.period_stepped(half, [edge], capacitances, peak_current)
        numeric = quadrature_period(half, [edge], capacitances, peak_current)
        assert arcs == pytest.approx(numeric, rel=1e-10, abs=0)


def test_fine_step_matches_quadrature():
    half = 0.5 * COIL
    edge = 0.5 - 0.9
    peak_current = 0.6 * math.sqrt(C_SIDE / half)
    tanks = [[C_SIDE, C_SIDE + n * (UNIT_MAX - UNIT_MIN)] for n in (10, 11)]
    periods = [quadrature_period(half, [edge], tank, peak_current) for tank in tanks]
    low, high = pcalc.swing_stepped(half, [edge], tanks[0], peak_current)
    step = pcalc.fine_step_hz(COIL, C_SIDE, UNIT_MIN, UNIT_MAX, 0.5, 0.9, 0.5 * (high - low), 10)
    assert step == pytest.approx(1 / periods[0] - 1 / periods[1], rel=1e-5, abs=0)


def test_fine_bank_at_code_zero_is_the_half_circuit():
    # the differential coil is halved, which a factor of 2 would miss
    f = pcalc.frequency_fine_bank(COIL, C_SIDE, UNIT_MIN, UNIT_MAX, 0.5, 0.9, 0.6, 0)
    assert f == pytest.approx(1 / ideal_period(0.5 * COIL, C_SIDE), rel=1e-14, abs=0)


def test_unit_below_swing_adds_its_full_step():
    step = pcalc.fine_step_hz(COIL, C_SIDE, UNIT_MIN, UNIT_MAX, 0.2, 0.9, 0.6, 5)
    expected = (1 / ideal_period(0.5 * COIL, C_SIDE + 5 * 0.5e-15)
                - 1 / ideal_period(0.5 * COIL, C_SIDE + 6 * 0.5e-15))
    assert step == pytest.approx(expected, rel=1e-8, abs=0)


def test_unit_above_swing_adds_nothing():
    assert pcalc.fine_step_hz(COIL, C_SIDE, UNIT_MIN, UNIT_MAX, 1.6, 0.9, 0.6, 5) == 0.0


def test_fine_step_lies_between_its_bounds():
    # part of the cycle above Vs, so a fraction of the full step, and falling with the
    # switching voltage raised
    full = pcalc.fine_step_hz(COIL, C_SIDE, UNIT_MIN, UNIT_MAX, 0.2, 0.9, 0.6, 0)
    steps = [pcalc.fine_step_hz(COIL, C_SIDE, UNIT_MIN, UNIT_MAX, vs, 0.9, 0.6, 0)
             for vs in (0.4, 0.5, 0.9, 1.2, 1.4)]
    assert all(0 < s < full for s in steps)
    assert steps == sorted(steps, reverse=True)
    assert steps[2] == pytest.approx(0.5 * full, rel=2e-3, abs=0)


def test_fine_bank_amplitude_is_half_peak_to_peak():
    half = 0.5 * COIL
    capacitances = [C_SIDE, C_SIDE + 64 * (UNIT_MAX - UNIT_MIN)]
    peak_current = pcalc._fine_bank_peak_current(half, -0.4, capacitances, 0.6)
    low, high = pcalc.swing_stepped(half, [-0.4], capacitances, peak_current)
    assert 0.5 * (high - low) == pytest.approx(0.6, rel=1e-12, abs=0)
    period = pcalc.period_fine_bank(COIL, C_SIDE, UNIT_MIN, UNIT_MAX, 0.5, 0.9, 0.6, 64)
    assert period == pytest.approx(pcalc.period_stepped(half, [-0.4], capacitances, peak_current),
                                   rel=1e-14, abs=0)


@pytest.mark.parametrize("change", [
    {"units_on": -1}, {"units_on": 1.5}, {"units_on": True},
    {"unit_c_min": 2e-15}, {"amplitude": float("nan")}, {"inductance": 0.0},
])
def test_fine_step_rejects_bad_input(change):
    arguments = dict(inductance=COIL, c_fixed=C_SIDE, unit_c_min=UNIT_MIN, unit_c_max=UNIT_MAX,
                     v_switch=0.5, v_dc=0.9, amplitude=0.6, units_on=3)
    arguments.update(change)
    with pytest.raises(ValueError):
        pcalc.fine_step_hz(**arguments)
