# ----------------------------------------------------------------------
# pcalc.py    Period calculation of step-capacitor LC tanks
# ----------------------------------------------------------------------
# After Tang, He and Min, "An LC voltage-controlled oscillator tuned by
# switched step capacitors, Part 1: analysis of tuning characteristics",
# Chinese Journal of Semiconductors, 2005, sections 2 and 3.

import bisect
import math
import numbers

from scipy.optimize import brentq

TWO_PI = 2.0 * math.pi


# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

def _is_real(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def _require_positive(**values):
    for name, value in values.items():
        if not (_is_real(value) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive finite number, got {value!r}")


def _require_finite(**values):
    for name, value in values.items():
        if not (_is_real(value) and math.isfinite(value)):
            raise ValueError(f"{name} must be a finite number, got {value!r}")


def _require_step(c_min, c_max):
    if c_min > c_max:
        raise ValueError(f"c_min ({c_min!r}) exceeds c_max ({c_max!r})")


# ----------------------------------------------------------------------
# Piecewise-constant tank
# ----------------------------------------------------------------------
# The half circuit is a lossless series L and C(v) about v_dc. Each piece of
# constant C is an arc of one sine, an ellipse in the (v, i) plane, and the
# arcs join where the inductor current and the charge are continuous.
# x is the capacitor voltage less v_dc. edges are the switching points in x,
# ascending, and capacitances[k] holds between edges[k-1] and edges[k].
# U(x) is the energy stored in C(v) from x = 0, and E the tank energy,
# L i^2 / 2 + U(x).

def _capacitance_above(x, edges, capacitances):
    return capacitances[bisect.bisect_right(edges, x)]


def _capacitance_below(x, edges, capacitances):
    return capacitances[bisect.bisect_left(edges, x)]


def _stored_energy(x, edges, capacitances):
    if x >= 0:
        bounds = [0.0] + [e for e in edges if 0.0 < e < x] + [x]
    else:
        bounds = [0.0] + [e for e in reversed(edges) if x < e < 0.0] + [x]
    energy = 0.0
    for start, end in zip(bounds, bounds[1:]):
        middle = 0.5 * (start + end)
        capacitance = capacitances[bisect.bisect_right(edges, middle)]
        energy += 0.5 * capacitance * (end * end - start * start)
    return energy


def _turning_point(energy, edges, capacitances, sign):
    # walk outward from x = 0 until U(x) reaches E
    joints = [e for e in edges if e > 0] if sign > 0 else [-e for e in reversed(edges) if e < 0]
    start, stored = 0.0, 0.0
    for joint in joints + [math.inf]:
        if sign > 0:
            capacitance = _capacitance_above(start, edges, capacitances)
        else:
            capacitance = _capacitance_below(-start, edges, capacitances)
        radius = math.sqrt(start * start + 2.0 * (energy - stored) / capacitance)
        if radius <= joint:
            return sign * radius
        stored += 0.5 * capacitance * (joint * joint - start * start)
        start = joint
    raise AssertionError("unreachable")


def swing_stepped(inductance, edges, capacitances, peak_current):
    """Lowest and highest capacitor voltage, relative to v_dc (V).

    inductance in H, capacitances in F, edges in V relative to v_dc,
    peak_current (A) is the inductor current as the voltage crosses v_dc.
    """
    edges, capacitances = _check_stepped(inductance, edges, capacitances, peak_current)
    energy = 0.5 * inductance * peak_current ** 2
    return (_turning_point(energy, edges, capacitances, -1),
            _turning_point(energy, edges, capacitances, +1))


def period_stepped(inductance, edges, capacitances, peak_current):
    """Period (s) of the tank with a piecewise-constant C(v).

    Arguments as for swing_stepped. len(capacitances) is len(edges) + 1.
    """
    edges, capacitances = _check_stepped(inductance, edges, capacitances, peak_current)
    energy = 0.5 * inductance * peak_current ** 2
    bottom = _turning_point(energy, edges, capacitances, -1)
    top = _turning_point(energy, edges, capacitances, +1)

    # inductor current at every joint, zero at the turning points
    joints = [bottom] + [e for e in edges if bottom < e < top] + [top]
    currents = [0.0]
    for joint in joints[1:-1]:
        spare = energy - _stored_energy(joint, edges, capacitances)
        currents.append(math.sqrt(max(spare, 0.0) * 2.0 / inductance))
    currents.append(0.0)

    # arc of each piece from its phase angle at both ends
    half_period = 0.0
    for k in range(len(joints) - 1):
        start, end = joints[k], joints[k + 1]
        capacitance = capacitances[bisect.bisect_right(edges, 0.5 * (start + end))]
        scale = math.sqrt(inductance / capacitance)
        angle_start = math.atan2(currents[k] * scale, start)
        angle_end = math.atan2(currents[k + 1] * scale, end)
        half_period += math.sqrt(inductance * capacitance) * (angle_start - angle_end)
    return 2.0 * half_period


def _check_stepped(inductance, edges, capacitances, peak_current):
    _require_positive(inductance=inductance, peak_current=peak_current)
    edges = [float(e) for e in edges]
    capacitances = [float(c) for c in capacitances]
    if len(capacitances) != len(edges) + 1:
        raise ValueError("capacitances must hold one value more than edges")
    for e in edges:
        _require_finite(edge=e)
    for c in capacitances:
        _require_positive(capacitance=c)
    if any(b < a for a, b in zip(edges, edges[1:])):
        raise ValueError("edges must be in ascending order")
    return edges, capacitances


# ----------------------------------------------------------------------
# Single-ended tuning
# ----------------------------------------------------------------------
# C(v) is c_max above v_switch and c_min below (an inversion nMOS varactor).
# amplitude is the paper's Amin, the amplitude of the sine when the whole
# swing sees c_max. It fixes the inductor's peak current at
# amplitude * sqrt(c_max / inductance), and the c_min sine then has
# Amax = Amin * sqrt(c_max / c_min). The arc through v_dc keeps its full
# amplitude, and the other arc's amplitude follows from a continuous current
# at v_switch, c_max (a_high^2 - d^2) = c_min (a_low^2 - d^2). With
# d = v_switch - v_dc the period is
#
#   T = T_max acos(d / a_high) / pi + T_min (1 - acos(d / a_low) / pi)
#
# for -Amin < d < Amax, and T_max or T_min outside.

def period_single_ended(inductance, c_min, c_max, v_switch, v_dc, amplitude, mirror=False):
    """Period (s) of the single-ended step-capacitor tank.

    inductance (H) of the half circuit, c_min and c_max (F), v_switch and
    v_dc (V), amplitude (V) the Cmax-state amplitude Amin. With mirror set,
    c_max holds below v_switch and c_min above (a negative step).
    """
    _require_positive(inductance=inductance, c_min=c_min, c_max=c_max, amplitude=amplitude)
    _require_finite(v_switch=v_switch, v_dc=v_dc)
    _require_step(c_min, c_max)

    t_max = TWO_PI * math.sqrt(inductance * c_max)
    t_min = TWO_PI * math.sqrt(inductance * c_min)
    a_min = amplitude
    a_max = amplitude * math.sqrt(c_max / c_min)

    # a negative step is the positive one reflected about v_dc
    d = v_switch - v_dc
    if mirror:
        d = -d

    # one state only
    if d <= -a_min:
        return t_max
    if d >= a_max:
        return t_min

    # arc heights at the joint, sqrt(a^2 - d^2) of each arc
    if d <= 0:
        height_high = math.sqrt((a_min - d) * (a_min + d))
        height_low = height_high * math.sqrt(c_max / c_min)
    else:
        height_low = math.sqrt((a_max - d) * (a_max + d))
        height_high = height_low * math.sqrt(c_min / c_max)

    # acos(d / a) taken as atan2(height, d), which keeps its precision where
    # v_switch nears a turning point
    return (t_max * math.atan2(height_high, d) / math.pi
            + t_min * (1.0 - math.atan2(height_low, d) / math.pi))


def frequency_single_ended(inductance, c_min, c_max, v_switch, v_dc, amplitude, mirror=False):
    """Frequency (Hz) of the single-ended step-capacitor tank."""
    return 1.0 / period_single_ended(inductance, c_min, c_max, v_switch, v_dc, amplitude, mirror)


def swing_single_ended(inductance, c_min, c_max, v_switch, v_dc, amplitude, mirror=False):
    """Lowest and highest tank voltage (V) of the single-ended tank."""
    _require_positive(inductance=inductance, c_min=c_min, c_max=c_max, amplitude=amplitude)
    _require_finite(v_switch=v_switch, v_dc=v_dc)
    _require_step(c_min, c_max)
    d = v_switch - v_dc
    capacitances = [c_max, c_min] if mirror else [c_min, c_max]
    peak_current = amplitude * math.sqrt(c_max / inductance)
    low, high = swing_stepped(inductance, [d], capacitances, peak_current)
    return v_dc + low, v_dc + high


# ----------------------------------------------------------------------
# Differential tuning
# ----------------------------------------------------------------------
# The nMOS varactor holds c_max_n above v_eff_n, the pMOS varactor c_max_p
# below v_eff_p. amplitude is again Amin, the amplitude with both at their
# maximum, and every state carries the same peak inductor current.

def period_differential(inductance, c_max_n, c_min_n, c_max_p, c_min_p,
                        v_eff_n, v_eff_p, v_dc, amplitude):
    """Period (s) of the differentially tuned tank.

    inductance (H) of the half circuit, capacitances (F), effective control
    voltages and v_dc (V), amplitude (V) the all-maximum amplitude Amin.
    """
    _require_positive(inductance=inductance, c_max_n=c_max_n, c_min_n=c_min_n,
                      c_max_p=c_max_p, c_min_p=c_min_p, amplitude=amplitude)
    _require_finite(v_eff_n=v_eff_n, v_eff_p=v_eff_p, v_dc=v_dc)
    _require_step(c_min_n, c_max_n)
    _require_step(c_min_p, c_max_p)

    edge_n = v_eff_n - v_dc
    edge_p = v_eff_p - v_dc
    edges = sorted([edge_n, edge_p])
    capacitances = []
    for x in [edges[0] - 1.0, 0.5 * (edges[0] + edges[1]), edges[1] + 1.0]:
        c_n = c_max_n if x > edge_n else c_min_n
        c_p = c_min_p if x > edge_p else c_max_p
        capacitances.append(c_n + c_p)

    peak_current = amplitude * math.sqrt((c_max_n + c_max_p) / inductance)
    return period_stepped(inductance, edges, capacitances, peak_current)


def frequency_differential(inductance, c_max_n, c_min_n, c_max_p, c_min_p,
                           v_eff_n, v_eff_p, v_dc, amplitude):
    """Frequency (Hz) of the differentially tuned tank."""
    return 1.0 / period_differential(inductance, c_max_n, c_min_n, c_max_p, c_min_p,
                                     v_eff_n, v_eff_p, v_dc, amplitude)


# ----------------------------------------------------------------------
# DCO fine bank
# ----------------------------------------------------------------------
# inductance is the differential coil, so each half circuit holds half of
# it. Every capacitance is per side, one varactor of a unit sitting on each
# tank node. c_fixed is the side's capacitance at fine code 0, which holds
# every unit at unit_c_min because an off unit never inverts. A unit that is
# on adds unit_c_max - unit_c_min where the node is above v_switch.
# amplitude is half the peak-to-peak swing of one node with units_on units
# on, and v_dc is the node's average voltage. The coil has no centre tap,
# and the common-mode ripple at twice the frequency is ignored, which is
# fair while the stepping capacitance is a small part of the tank.

def _fine_bank_capacitances(c_fixed, unit_c_min, unit_c_max, units_on):
    return [c_fixed, c_fixed + units_on * (unit_c_max - unit_c_min)]


def _check_fine_bank(inductance, c_fixed, unit_c_min, unit_c_max, v_switch, v_dc,
                     amplitude, units_on):
    _require_positive(inductance=inductance, c_fixed=c_fixed, unit_c_min=unit_c_min,
                      unit_c_max=unit_c_max, amplitude=amplitude)
    _require_finite(v_switch=v_switch, v_dc=v_dc)
    _require_step(unit_c_min, unit_c_max)
    if isinstance(units_on, bool) or not isinstance(units_on, numbers.Integral) or units_on < 0:
        raise ValueError(f"units_on must be a non-negative integer, got {units_on!r}")


def _fine_bank_peak_current(half_inductance, edge, capacitances, amplitude):
    # peak current whose swing has the given half peak-to-peak value
    def excess(peak_current):
        low, high = swing_stepped(half_inductance, [edge], capacitances, peak_current)
        return 0.5 * (high - low) - amplitude

    lowest = amplitude * math.sqrt(min(capacitances) / half_inductance)
    highest = amplitude * math.sqrt(max(capacitances) / half_inductance)
    if highest == lowest:
        return lowest
    return brentq(excess, lowest * (1 - 1e-9), highest * (1 + 1e-9), xtol=1e-18, rtol=1e-15)


def _fine_bank_periods(inductance, c_fixed, unit_c_min, unit_c_max, v_switch, v_dc,
                       amplitude, units_on, extra_units):
    _check_fine_bank(inductance, c_fixed, unit_c_min, unit_c_max, v_switch, v_dc,
                     amplitude, units_on)
    half_inductance = 0.5 * inductance
    edge = v_switch - v_dc
    capacitances = _fine_bank_capacitances(c_fixed, unit_c_min, unit_c_max, units_on)
    peak_current = _fine_bank_peak_current(half_inductance, edge, capacitances, amplitude)
    periods = []
    for extra in extra_units:
        capacitances = _fine_bank_capacitances(c_fixed, unit_c_min, unit_c_max, units_on + extra)
        periods.append(period_stepped(half_inductance, [edge], capacitances, peak_current))
    return periods


def period_fine_bank(inductance, c_fixed, unit_c_min, unit_c_max, v_switch, v_dc,
                     amplitude, units_on):
    """Period (s) of the DCO tank with units_on fine units on.

    inductance (H) differential, c_fixed, unit_c_min and unit_c_max (F) per
    side, v_switch and v_dc (V), amplitude (V) half the single-ended
    peak-to-peak swing.
    """
    return _fine_bank_periods(inductance, c_fixed, unit_c_min, unit_c_max, v_switch, v_dc,
                              amplitude, units_on, [0])[0]


def frequency_fine_bank(inductance, c_fixed, unit_c_min, unit_c_max, v_switch, v_dc,
                        amplitude, units_on):
    """Frequency (Hz) of the DCO tank with units_on fine units on."""
    return 1.0 / period_fine_bank(inductance, c_fixed, unit_c_min, unit_c_max, v_switch,
                                  v_dc, amplitude, units_on)


def fine_step_hz(inductance, c_fixed, unit_c_min, unit_c_max, v_switch, v_dc,
                 amplitude, units_on):
    """Fall in frequency (Hz, positive) as unit units_on + 1 turns on.

    Arguments as for period_fine_bank, the amplitude being that with
    units_on units on. Both tanks carry the same peak inductor current.
    """
    period_now, period_next = _fine_bank_periods(inductance, c_fixed, unit_c_min, unit_c_max,
                                                 v_switch, v_dc, amplitude, units_on, [0, 1])
    return 1.0 / period_now - 1.0 / period_next
