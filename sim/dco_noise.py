#!/usr/bin/env python3
# ----------------------------------------------------------------------
# dco_noise.py    DCO phase noise and TDC timing noise estimates
# ----------------------------------------------------------------------
"""ngspice has no periodic noise analysis and its devices are silent in
transient, so every figure here is an estimate. The DCO's phase noise
follows the impulse sensitivity method of A. Hajimiri and T. H. Lee, "A
General Theory of Phase Noise in Electrical Oscillators" (IEEE JSSC, 1998),
with the sensitivity taken from charge kicks in one transient and the
sources from .noise at frozen bias points of the cycle."""
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# The relaxation fit runs hundreds of small least-squares solves, which a
# threaded BLAS spreads over every core for no gain.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path.cwd()
for folder in (ROOT, ROOT / "sim"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from dco import (MeasureError, UNITS, bench_lines, frequency_from_crossings,  # noqa: E402
                 read_raw, rising_crossings, trap_corrected)
from spice_run import SpiceError, rule, run_spice, write_deck  # noqa: E402

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------
TARGET         = 3.2e9
SEARCH_STEP    = 6.25e-12    # 50 steps a cycle, band and fine code search
SEARCH_STOP    = 14e-9
SEARCH_FROM    = 8e-9
SEARCH_BANDS   = (40, 88)
SETTLE_STOP    = 20e-9       # standard start, 50 steps a cycle
SETTLE_CYCLES  = 8           # averaged at the end of the settling run
KICK_STEP      = 1.5625e-12  # 200 steps a cycle
KICK_WARM_UP   = 3e-9        # from the settled start
KICK_SPACING   = 10          # DCO cycles from one kick to the next
KICK_WIDTH     = 6.25e-12
KICK_EDGE      = 1.5625e-12
KICK_LEAD      = 0.5 * (KICK_WIDTH + KICK_EDGE)  # kick time to the start of its pulse
KICK_TANK      = 10e-15      # C, about 0.3% of the tank's charge swing
KICK_TAIL      = 10e-15      # C
TANK_PHASES    = 12          # on each tank node
TAIL_PHASES    = 10
DOUBLED_KICKS  = 9           # leading kicks of the doubled run, three a node
QUIET_CYCLES   = 32          # without a kick, ending the doubled run
SETTLED_FROM   = 2           # cycles after a kick before its relaxation is fitted
FAST_RATIOS    = np.arange(0.40, 0.905, 0.02)
SLOW_RATIOS    = np.arange(0.50, 0.995, 0.01)
HARMONICS      = {"tank_p": 4, "tank_n": 4, "tail": 3}
LINEARITY      = (1.8, 2.2)  # doubled kick over single kick

BIAS_PHASES    = 16
HOLD_RES       = 1e-3        # noiseless, so it sets the bias and adds nothing
LOW_BAND       = (1e4, 1e8)  # flicker fit and the phase noise spectrum
LOW_POINTS     = 4           # a decade
OFFSET         = 1e6
BOLTZMANN      = 1.380649e-23

NODES          = ("tank_p", "tank_n", "tail")
PROBE_NODE     = {"tank_p": "tank_p", "tank_n": "tank_n", "tail": "dco_tail"}


def log(message):
    print(message, file=sys.stderr, flush=True)


# ----------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------

def kick_phases(crossings, kick_times):
    """Phase of each kick within its cycle, 0 at the rising zero crossing."""
    crossings = np.asarray(crossings, dtype=float)
    times = np.asarray(kick_times, dtype=float)
    if crossings.ndim != 1 or crossings.size < 3 or np.any(np.diff(crossings) <= 0):
        raise MeasureError("crossings are too few or out of order")
    if not (np.all(np.isfinite(times)) and np.all(times > crossings[0]) and np.all(times < crossings[-1])):
        raise MeasureError("a kick lies outside the crossings")
    index = np.searchsorted(crossings, times, side="right") - 1
    period = crossings[index + 1] - crossings[index]
    return 2 * math.pi * (times - crossings[index]) / period


def phase_shifts(reference, kicked, kick_times, settled=SETTLED_FROM, ratios=None):
    """Excess phase (rad) that each kick leaves, read against the unkicked run.

    After a kick the amplitude and the tail relax over tens of cycles, and
    the next kick comes before they have done so. The crossing delay of the
    kicked run is therefore fitted, from `settled` cycles after each kick
    on, as a sum over the kicks so far of a step s plus two decays c r^n
    whose ratios are common to the run, found by a grid search unless
    given. A later crossing is a phase lag, so the shift is -2 pi s / T.
    Returns the shifts, the two ratios and the rms misfit in seconds.

    A kick counts from the first crossing after its pulse starts, because
    a pulse that spans a crossing already moves that crossing.
    """
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    times = np.asarray(kick_times, dtype=float)
    if reference.shape != kicked.shape or reference.ndim != 1:
        raise MeasureError(f"{kicked.size} kicked crossings against {reference.size} unkicked")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(kicked)) and np.all(np.isfinite(times))):
        raise MeasureError("a crossing or kick time is not finite")
    if times.size == 0 or np.any(np.diff(times) <= 0):
        raise MeasureError("kick times are missing or out of order")
    period = float(np.median(np.diff(reference)))
    delay = kicked - reference
    if np.any(np.abs(delay) > 0.25 * period):
        raise MeasureError("the kicked run slipped by a quarter cycle, so the kicks are not small")
    first = np.searchsorted(reference, times - KICK_LEAD)
    ends = np.append(first[1:], reference.size)
    if first[0] < 3 or np.any(ends - first < settled + 4):
        raise MeasureError("the kicks have too few cycles around them")

    # rows: a few cycles before the first kick, then every settled cycle
    rows = list(range(first[0] - 3, first[0]))
    for start, end in zip(first, ends):
        rows += list(range(start + settled, end))
    rows = np.array(rows)
    since = rows[:, None] - first[None, :]
    after = since >= 0
    lag = np.maximum(since, 0)
    fixed = np.hstack([np.ones((rows.size, 1)), after.astype(float)])

    if ratios is None:
        grid = [(fast, slow) for fast in FAST_RATIOS for slow in SLOW_RATIOS[SLOW_RATIOS > fast + 0.03]]
    else:
        grid = [ratios]
    best = None
    for fast, slow in grid:
        basis = np.hstack([fixed, np.where(after, fast ** lag, 0.0), np.where(after, slow ** lag, 0.0)])
        solution, *_ = np.linalg.lstsq(basis, delay[rows], rcond=None)
        misfit = float(np.sqrt(np.mean((basis @ solution - delay[rows]) ** 2)))
        if best is None or misfit < best[2]:
            best = (solution, (float(fast), float(slow)), misfit)
    solution, ratios, misfit = best
    steps = solution[1:1 + times.size]
    return -2 * math.pi * steps / period, ratios, misfit


def isf_fit(phases, sensitivity, harmonics):
    """Fourier coefficients [a0, a1, b1, ...] of the sensitivity (rad/C) over the cycle."""
    phases = np.asarray(phases, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    if phases.ndim != 1 or phases.shape != sensitivity.shape:
        raise MeasureError("phases and shifts differ in length")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(sensitivity))):
        raise MeasureError("a phase or shift is not finite")
    if phases.size < 2 * harmonics + 3:
        raise MeasureError(f"{phases.size} kicks cannot carry {harmonics} harmonics")
    wrapped = np.sort(np.mod(phases, 2 * math.pi))
    gaps = np.diff(np.append(wrapped, wrapped[0] + 2 * math.pi))
    if gaps.max() > 2 * math.pi / (2 * harmonics + 1):
        raise MeasureError(f"the kicks leave a gap of {gaps.max() / (2 * math.pi):.2f} cycle")
    coefficients, *_ = np.linalg.lstsq(fourier_basis(phases, harmonics), sensitivity, rcond=None)
    return coefficients


def fourier_basis(phases, harmonics):
    phases = np.asarray(phases, dtype=float)
    columns = [np.ones_like(phases)]
    for h in range(1, harmonics + 1):
        columns += [np.cos(h * phases), np.sin(h * phases)]
    return np.column_stack(columns)


def isf_values(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    return fourier_basis(phases, harmonics) @ np.asarray(coefficients)


# ----------------------------------------------------------------------
# Phase noise
# ----------------------------------------------------------------------

def flicker_fit(frequency, density):
    """White level W and flicker coefficient K of S(f) = W + K/f (one-sided A^2/Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 3:
        raise MeasureError("noise sweep is too short or garbled")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0) and np.all(frequency > 0)):
        raise MeasureError("noise sweep holds a negative or non-finite value")
    (white, flicker), *_ = np.linalg.lstsq(np.column_stack([np.ones_like(frequency), 1 / frequency]),
                                           density, rcond=None)
    return max(float(white), 0.0), max(float(flicker), 0.0)


def cross_density(own, other, difference):
    """Real part of the cross density of two node currents from their
    densities and that of their difference."""
    return 0.5 * (np.asarray(own) + np.asarray(other) - np.asarray(difference))


def white_drive(isf, density):
    """Cycle mean of G' S G, the white noise that reaches the phase (rad^2/s).

    isf maps a node to its sensitivity (rad/C) at the bias phases, density
    maps a node pair to the one-sided cross density (A^2/Hz) there; a pair
    missing in both orders counts as uncorrelated.
    """
    total = 0.0
    nodes = list(isf)
    for first in nodes:
        for second in nodes:
            key = (first, second) if (first, second) in density else (second, first)
            if key not in density:
                continue
            total = total + np.asarray(isf[first]) * np.asarray(isf[second]) * np.asarray(density[key])
    value = float(np.mean(total))
    if not math.isfinite(value) or value < 0:
        raise MeasureError("white phase drive is negative or not finite")
    return value


def flicker_drive(isf, flicker):
    """Squared cycle mean of G sqrt(K), summed over nodes (rad^2/s at 1 Hz).

    Each node's flicker is taken as one slow process whose size follows the
    bias, so its sign follows the sensitivity. Flicker of different nodes is
    taken as uncorrelated.
    """
    total = 0.0
    for node, coefficient in flicker.items():
        coefficient = np.asarray(coefficient, dtype=float)
        if np.any(coefficient < 0) or not np.all(np.isfinite(coefficient)):
            raise MeasureError(f"flicker coefficient of {node} is negative or not finite")
        total += float(np.mean(np.asarray(isf[node]) * np.sqrt(coefficient))) ** 2
    return total


def low_drive(isf, density):
    """Squared cycle mean of G sqrt(S), summed over nodes (rad^2/s), for the
    low-frequency density S of each node at the offset itself. Noise near
    zero frequency reaches the phase through the sensitivity's mean, and
    the tail's is far from white there, so it is taken as simulated."""
    total = 0.0
    for node, values in density.items():
        values = np.asarray(values, dtype=float)
        if np.any(values < 0) or not np.all(np.isfinite(values)):
            raise MeasureError(f"low-frequency density of {node} is negative or not finite")
        total += float(np.mean(np.asarray(isf[node]) * np.sqrt(values))) ** 2
    return total


def density_at(frequency, density, offset):
    """A swept density read at one frequency, interpolated in log-log."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not frequency[0] <= offset <= frequency[-1] or np.any(density <= 0):
        raise MeasureError(f"the noise sweep does not cover {offset:g} Hz with positive values")
    return float(np.exp(np.interp(math.log(offset), np.log(frequency), np.log(density))))


def phase_noise(white, flicker, offset):
    """Single-sideband L(f) (1/Hz) from the white and flicker phase drives."""
    if offset <= 0:
        raise MeasureError("offset must be positive")
    omega = 2 * math.pi * offset
    return (white + flicker / offset) / (2 * omega ** 2)


def flicker_corner(white, flicker):
    if white <= 0:
        raise MeasureError("no white phase drive")
    return flicker / white


def tank_phase_noise(temperature, resistance, capacitance, amplitude, offset):
    """L(f) (1/Hz) of an ideal parallel tank whose resistor alone is noisy.
    A sine of amplitude A from its rising zero crossing has the sensitivity
    cos(x)/(C A)."""
    phases = np.linspace(0, 2 * math.pi, 256, endpoint=False)
    isf = {"tank": np.cos(phases) / (capacitance * amplitude)}
    density = {("tank", "tank"): np.full(phases.shape, 4 * BOLTZMANN * temperature / resistance)}
    return phase_noise(white_drive(isf, density), 0.0, offset)


def period_jitter(phase_noise_dbc, offset, frequency):
    """White-FM period jitter (s rms a cycle) with the phase noise of model/loop.py."""
    return math.sqrt(10 ** (phase_noise_dbc / 10) * offset ** 2 / frequency ** 3)


def timing_noise(voltage_rms, slope):
    """Timing noise (s rms) of an edge of the given slope (V/s) at the threshold."""
    if not (voltage_rms >= 0 and math.isfinite(voltage_rms)) or not (abs(slope) > 0 and math.isfinite(slope)):
        raise MeasureError("timing noise needs a finite noise voltage and a non-zero slope")
    return voltage_rms / abs(slope)


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def probe_subcircuit(netlist, cell="dco", nodes=("tail",)):
    """A copy of a subcircuit of the netlist, named CELL_probe, with some of
    its inner nodes added as last ports."""
    lines = Path(netlist).read_text().splitlines()
    start = next((i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]), None)
    if start is None:
        raise MeasureError(f"the netlist holds no {cell} subcircuit")
    end = next((i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise MeasureError(f"the {cell} subcircuit has no .ends")
    header = start
    while header + 1 < end and lines[header + 1].startswith("+"):
        header += 1
    body = lines[start:end + 1]
    body[0] = body[0].replace(body[0].split()[1], f"{cell}_probe", 1)
    body[header - start] += " " + " ".join(nodes)
    body[-1] = f".ends {cell}_probe"
    inner = {word for line in body[header - start + 1:] for word in line.lower().split()[1:]}
    missing = [node for node in nodes if node.lower() not in inner]
    if missing:
        raise MeasureError(f"the {cell} subcircuit has no node named {missing[0]}")
    return body


def dco_lines(env, title, band, fine, tail, probe, start=None):
    """The DCO bench deck; a start from start_state replaces the standard
    ring-up, and needs the probe for the tail."""
    if not 0 <= fine <= UNITS:
        raise MeasureError(f"fine code {fine} is out of range")
    groups = [(name, units) for name, units in (("on", list(range(fine))), ("off", list(range(fine, UNITS))))
              if units]
    lines = bench_lines(env, title, [(0.0, band)], groups, [(0.0, fine)], [(0.0, tail)])
    if probe:
        index = next(i for i, line in enumerate(lines) if line.startswith("xdco "))
        lines[index] = lines[index].rsplit(" ", 1)[0] + " dco_tail dco_probe"
        lines[index + 1:index + 1] = probe_subcircuit(env["netlist"])
    if start is not None:
        if not probe:
            raise MeasureError("a settled start needs the tail probe")
        common, apart = start["common"], start["apart"]
        lines = [line for line in lines if not line.startswith(".ic")]
        lines += [f".ic v(tank_p)={common + 0.5 * apart:.5g} v(tank_n)={common - 0.5 * apart:.5g} "
                  f"v(dco_tail)={start['tail']:.5g}"]
    return lines


def frequency_runs(env, work, settings, name, tail):
    """DCO frequency at each (band, fine) setting, one deck each, trap corrected."""
    def one(index):
        band, fine = settings[index]
        deck = work / f"{name}{index}.sp"
        lines = dco_lines(env, f"dco at band {band} fine {fine}", band, fine, tail, probe=False)
        write_deck(deck, lines, ["save v(tank_p) v(tank_n)",
                                 f"tran {SEARCH_STEP:g} {SEARCH_STOP:g} 0 {SEARCH_STEP:g}",
                                 "set filetype=binary", f"write {deck.with_suffix('.raw').name}"])
        _, cpu = run_spice(deck, outputs=[deck.with_suffix(".raw").name])
        wave = read_raw(deck.with_suffix(".raw"))
        time = wave["time"]
        inside = time >= SEARCH_FROM
        crossings = rising_crossings(time[inside], (wave["v(tank_p)"] - wave["v(tank_n)"])[inside])
        return trap_corrected(frequency_from_crossings(crossings, 8), SEARCH_STEP), cpu

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(one, range(len(settings))))
    return [r[0] for r in results], sum(r[1] for r in results)


def find_setting(env, work, tail):
    """Band nearest the target at fine code 32, then the fine code nearest it."""
    low, high = SEARCH_BANDS
    (f_low, f_high), cpu = frequency_runs(env, work, [(low, 32), (high, 32)], "search", tail)
    estimate = low + (TARGET ** -2 - f_low ** -2) / (f_high ** -2 - f_low ** -2) * (high - low)
    band = int(np.clip(round(estimate), 1, 126))
    settings = [(band - 1, 32), (band, 32), (band + 1, 32), (band, 0), (band, UNITS)]
    frequencies, more = frequency_runs(env, work, settings, "near", tail)
    nearest = int(np.argmin(np.abs(np.array(frequencies[:3]) - TARGET)))
    band = band - 1 + nearest
    step = (frequencies[3] - frequencies[4]) / UNITS
    if step <= 0:
        raise MeasureError("frequency does not fall with the fine code")
    fine = int(np.clip(round(32 + (frequencies[nearest] - TARGET) / step), 0, UNITS))
    log(f"band search {f_low / 1e9:.4f} GHz at {low}, {f_high / 1e9:.4f} GHz at {high}; "
        f"band {band} at fine 32 {frequencies[nearest] / 1e9:.5f} GHz, "
        f"fine step {step / 1e3:.1f} kHz, fine code {fine}")
    return band, fine, cpu + more


def start_state(wave, step, cycles=SETTLE_CYCLES):
    """Steady oscillation read at the end of a ring-up: cycle means of the
    tail and the tank common mode, the period at the kick runs' step, and
    the tank difference to hold at the operating point.

    The operating point holds the tank apart, so the coil starts with a
    current in proportion to the difference. Held apart by the drop of the
    coil's peak current, the tank starts at full swing near a zero
    crossing, which with the tail at its mean leaves no slow ring-up.
    """
    for name in ("time", "v(tank_p)", "v(tank_n)", "v(dco_tail)", "i(l.xcoil.lcoil)"):
        if name not in wave:
            raise MeasureError(f"the ring-up holds no {name}")
    time, coil = wave["time"], wave["i(l.xcoil.lcoil)"]
    difference = wave["v(tank_p)"] - wave["v(tank_n)"]
    crossings = rising_crossings(time, difference)
    if crossings.size < cycles + 1:
        raise MeasureError(f"the ring-up has {crossings.size} cycles, {cycles + 1} needed")
    window = (time >= crossings[-cycles - 1]) & (time <= crossings[-1])
    span = time[window][-1] - time[window][0]

    def mean(values):
        return float(np.trapezoid(values[window], time[window]) / span)

    if not (difference[0] > 0 and coil[0] > 0):
        raise MeasureError("the ring-up starts with no coil current")
    peak = 0.5 * (coil[window].max() - coil[window].min())
    frequency = trap_corrected(frequency_from_crossings(crossings[-cycles - 1:]), step)
    frequency *= 1 - (2 * math.pi * frequency * KICK_STEP) ** 2 / 12
    state = {"period": 1 / frequency, "tail": mean(wave["v(dco_tail)"]),
             "common": 0.5 * mean(wave["v(tank_p)"] + wave["v(tank_n)"]),
             "apart": float(difference[0] * peak / coil[0])}
    if not all(math.isfinite(value) and value > 0 for value in state.values()):
        raise MeasureError("the ring-up gives no steady state")
    return state


def settle_run(env, work, band, fine, tail):
    deck = work / "dco_settle.sp"
    lines = dco_lines(env, f"dco ring-up at band {band} fine {fine}", band, fine, tail, probe=True)
    write_deck(deck, lines, ["save v(tank_p) v(tank_n) v(dco_tail) i(l.xcoil.lcoil)",
                             f"tran {SEARCH_STEP:g} {SETTLE_STOP:g} 0 {SEARCH_STEP:g}",
                             "set filetype=binary", "write dco_settle.raw"])
    _, cpu = run_spice(deck, outputs=["dco_settle.raw"])
    state = start_state(read_raw(work / "dco_settle.raw"), SEARCH_STEP)
    log(f"settled start: tail {state['tail']:.4f} V, tank common mode {state['common']:.4f} V, "
        f"held {state['apart'] * 1e3:.1f} mV apart, {1e-9 / state['period']:.5f} GHz at 200 steps a cycle")
    return state, cpu


def spread_order(count):
    """Phase steps 0 to count - 1 in an order whose leading steps lie far apart."""
    stride = max(s for s in range(1, (count + 1) // 2) if math.gcd(s, count) == 1)
    return [k * stride % count for k in range(count)]


def kick_schedule(period):
    """Kick times, nodes and charges: the tank nodes and the tail in turn,
    each at spread phases, each kick KICK_SPACING cycles after the last."""
    queues = [[(node, charge, k / count) for k in spread_order(count)]
              for node, count, charge in (("tank_p", TANK_PHASES, KICK_TANK), ("tank_n", TANK_PHASES, KICK_TANK),
                                          ("tail", TAIL_PHASES, KICK_TAIL))]
    kicks = [queue[k] for k in range(max(map(len, queues))) for queue in queues if k < len(queue)]
    schedule = [(KICK_WARM_UP + (index * KICK_SPACING + fraction) * period, node, charge)
                for index, (node, charge, fraction) in enumerate(kicks)]
    stop = KICK_WARM_UP + (len(kicks) * KICK_SPACING + 1) * period
    return schedule, stop


def linearity(schedule, reference, kicked, doubled, kick_times):
    """Least-squares ratio of each node's delay increments in the doubled-kick
    run to those of the single-kick run, which must lie within LINEARITY.

    The increment of a kick is the change in crossing delay from just before
    it to just before the next kick. It needs no fit, so the ratio tests the
    circuit alone, where the relaxation fit would amplify fs of numerical
    noise into a single kick's shift. The runs may end before the next kick
    of a longer schedule, and the last increment then runs to their end.
    Returns {node: ratio}.
    """
    reference, kicked, doubled = (np.asarray(x, dtype=float) for x in (reference, kicked, doubled))
    times = np.asarray(kick_times, dtype=float)
    if not reference.shape == kicked.shape == doubled.shape or times.size != len(schedule):
        raise MeasureError(f"{doubled.size} doubled, {kicked.size} kicked and {reference.size} unkicked "
                           f"crossings for {len(schedule)} kicks")
    first = np.searchsorted(reference, times - KICK_LEAD)
    ends = np.append(first[1:], reference.size - 1)
    if times.size == 0 or first[0] < 1 or np.any(ends <= first):
        raise MeasureError("the kicks have too few crossings around them")
    single = (kicked - reference)[ends - 1] - (kicked - reference)[first - 1]
    twice = (doubled - reference)[ends - 1] - (doubled - reference)[first - 1]
    nodes = np.array([node for _, node, _ in schedule])
    ratios = {}
    for node in NODES:
        chosen = nodes == node
        if not np.any(chosen):
            raise MeasureError(f"no kick on {node}")
        power = float(np.sum(single[chosen] ** 2))
        if not np.isfinite(power) or power == 0:
            raise MeasureError(f"the kicks on {node} moved no crossing")
        ratio = float(np.sum(single[chosen] * twice[chosen]) / power)
        if not LINEARITY[0] <= ratio <= LINEARITY[1]:
            raise MeasureError(f"doubling the kicks on {node} gave {ratio:.3f} times the delay, so they are not linear")
        ratios[node] = ratio
    return ratios


def kick_sources(schedule, scale):
    lines = []
    for node in NODES:
        points = [(0.0, 0.0)]
        for time, target, charge in schedule:
            if target != node:
                continue
            level = scale * charge / KICK_WIDTH
            start, end = time - 0.5 * KICK_WIDTH, time + 0.5 * KICK_WIDTH
            points += [(start - 0.5 * KICK_EDGE, 0.0), (start + 0.5 * KICK_EDGE, level),
                       (end - 0.5 * KICK_EDGE, level), (end + 0.5 * KICK_EDGE, 0.0)]
        text = " ".join(f"{t:.9e} {v:.6g}" for t, v in points)
        lines.append(f"ikick_{node}  0  {PROBE_NODE[node]}  pwl({text})")
    return lines


def kick_run(env, work, name, band, fine, tail, schedule, stop, scale, start):
    deck = work / f"{name}.sp"
    lines = dco_lines(env, f"dco charge kicks, scale {scale:g}", band, fine, tail, probe=True, start=start)
    lines += rule("charge kicks") + kick_sources(schedule, scale)
    write_deck(deck, lines, ["save v(tank_p) v(tank_n) v(dco_tail)",
                             f"tran {KICK_STEP:g} {stop:.9g} 0 {KICK_STEP:g}",
                             "set filetype=binary", f"write {name}.raw"])
    _, cpu = run_spice(deck, outputs=[f"{name}.raw"])
    log(f"{name}: CPU {cpu:.0f} s")
    return read_raw(work / f"{name}.raw"), cpu


def crossings_of(wave):
    return rising_crossings(wave["time"], wave["v(tank_p)"] - wave["v(tank_n)"])


def bias_points(wave, reference):
    """Tank and tail voltages at BIAS_PHASES spread phases of the unkicked cycle halfway through the run."""
    middle = reference.size // 2
    start, end = reference[middle], reference[middle + 1]
    phases = 2 * math.pi * np.arange(BIAS_PHASES) / BIAS_PHASES
    times = start + (end - start) * phases / (2 * math.pi)
    voltages = {node: np.interp(times, wave["time"], wave[f"v({PROBE_NODE[node]})"]) for node in NODES}
    return phases, voltages


# ----------------------------------------------------------------------
# Frozen-cycle .noise
# ----------------------------------------------------------------------
PAIRS = [("tank_p", "tank_p"), ("tank_n", "tank_n"), ("tail", "tail"),
         ("tank_p", "tank_n"), ("tank_p", "tail"), ("tank_n", "tail")]


def noise_deck(env, work, band, fine, tail, voltages):
    """Every bias point holds the tank and tail through noiseless resistors
    at their transient values; a test current into the first node of a pair
    refers the noise of the pair's difference to it."""
    lines = dco_lines(env, "dco noise at frozen points of the cycle", band, fine, tail, probe=True)
    lines = [line for line in lines if not line.startswith(".ic")]
    lines += rule("holds and test currents")
    for node in NODES:
        net = PROBE_NODE[node]
        lines += [f"vhold_{node}  hold_{node}  0  dc {voltages[node][0]:.6g}",
                  f"rhold_{node}  hold_{node}  {net}  {HOLD_RES:g} noisy=0",
                  f"itest_{node}  0  {net}  dc 0 ac 1"]
    control = ["set wr_singlescale", "set wr_vecnames"]
    low, high = LOW_BAND
    for point in range(BIAS_PHASES):
        control += [f"alter vhold_{node} dc = {voltages[node][point]:.6g}" for node in NODES]
        for first, second in PAIRS:
            output = f"v({PROBE_NODE[first]})" if first == second \
                else f"v({PROBE_NODE[first]},{PROBE_NODE[second]})"
            for kind, sweep in (("low", f"dec {LOW_POINTS} {low:g} {high:g}"), ("carrier", "lin 1 {f0} {f0}")):
                control += [f"noise {output} itest_{first} {sweep}", "setplot noise1",
                            f"wrdata noise_{point}_{first}_{second}_{kind}.dat inoise_spectrum",
                            "destroy all"]
    return lines, control


def read_spectrum(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 2 or lines[0].split() != ["frequency", "inoise_spectrum"]:
        raise MeasureError(f"{path} is not a noise spectrum")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path} holds a line that is not a number pair") from error
    if data.ndim != 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} is garbled")
    # ngspice writes densities as rms per root hertz
    return data[:, 0], data[:, 1] ** 2


def noise_run(env, work, band, fine, tail, voltages, frequency):
    lines, control = noise_deck(env, work, band, fine, tail, voltages)
    control = [line.replace("{f0}", f"{frequency:.6g}") for line in control]
    deck = work / "dco_noise_points.sp"
    write_deck(deck, lines, control)
    outputs = [f"noise_{point}_{first}_{second}_{kind}.dat" for point in range(BIAS_PHASES)
               for first, second in PAIRS for kind in ("low", "carrier")]
    _, cpu = run_spice(deck, outputs=outputs)
    log(f"dco_noise_points: CPU {cpu:.0f} s")
    white = {pair: np.zeros(BIAS_PHASES) for pair in PAIRS}
    flicker = {node: np.zeros(BIAS_PHASES) for node in NODES}
    low = {node: np.zeros(BIAS_PHASES) for node in NODES}
    spectra = {node: [None] * BIAS_PHASES for node in NODES}
    swept = None
    for point in range(BIAS_PHASES):
        for first, second in PAIRS:
            stem = work / f"noise_{point}_{first}_{second}"
            _, carrier = read_spectrum(f"{stem}_carrier.dat")
            white[(first, second)][point] = carrier[0]
            if first == second:
                frequencies, density = read_spectrum(f"{stem}_low.dat")
                flicker[first][point] = flicker_fit(frequencies, density)[1]
                low[first][point] = density_at(frequencies, density, OFFSET)
                if swept is not None and not np.allclose(frequencies, swept):
                    raise MeasureError(f"{stem}_low.dat has a sweep of its own")
                swept = frequencies
                spectra[first][point] = density
    density = {}
    for first, second in PAIRS:
        if first == second:
            density[(first, second)] = white[(first, second)]
        else:
            density[(first, second)] = cross_density(white[(first, first)], white[(second, second)],
                                                     white[(first, second)])
    spectra = {node: np.array(rows) for node, rows in spectra.items()}
    return density, flicker, low, (swept, spectra), cpu


# ----------------------------------------------------------------------
# DCO estimate
# ----------------------------------------------------------------------

def dco_estimate(env, work, tail, setting=None):
    """Phase noise figures at (band, fine), or at the setting nearest the
    target when none is given, and the phase noise against offset."""
    if setting is None:
        band, fine, cpu = find_setting(env, work, tail)
    else:
        (band, fine), cpu = setting, 0.0

    # steady start
    start, more = settle_run(env, work, band, fine, tail)
    cpu += more

    # unkicked, kicked and doubled runs at one step setting
    # The doubled run holds only the leading kicks, then QUIET_CYCLES without one.
    schedule, stop = kick_schedule(start["period"])
    times = np.array([s[0] for s in schedule])
    quiet = times[DOUBLED_KICKS - 1] + (KICK_SPACING + QUIET_CYCLES) * start["period"]
    runs = (("dco_unkicked", schedule, stop, 0.0), ("dco_kicked", schedule, stop, 1.0),
            ("dco_doubled", schedule[:DOUBLED_KICKS], quiet, 2.0))
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = [pool.submit(kick_run, env, work, name, band, fine, tail, kicks, end, scale, start)
                for name, kicks, end, scale in runs]
        (reference_wave, cpu_a), (kicked_wave, cpu_b), (doubled_wave, cpu_c) = (job.result() for job in jobs)
    cpu += cpu_a + cpu_b + cpu_c
    log(f"kick runs: CPU {cpu_a + cpu_b + cpu_c:.0f} s")
    reference, kicked = crossings_of(reference_wave), crossings_of(kicked_wave)
    doubled = crossings_of(doubled_wave)
    count = min(reference.size, kicked.size)
    reference, kicked = reference[:count], kicked[:count]
    frequency = 1.0 / float(np.median(np.diff(reference[reference > KICK_WARM_UP])))
    # A kick's phase is read on the kicked run, which the earlier kicks moved.
    # The relaxation ratios come from the doubled run, whose quiet end shows
    # the slow decay that KICK_SPACING cycles alone confuse with a step.
    phases = kick_phases(kicked, times)
    _, ratios, quiet_misfit = phase_shifts(reference[:doubled.size], doubled, times[:DOUBLED_KICKS])
    shifts, ratios, misfit = phase_shifts(reference, kicked, times, ratios=ratios)
    log(f"kick relaxation {ratios[0]:.2f} and {ratios[1]:.2f} a cycle from the doubled run (delay misfit "
        f"{quiet_misfit * 1e15:.3f} fs rms), delay misfit {misfit * 1e15:.3f} fs rms")
    charges = np.array([s[2] for s in schedule])
    sensitivity = shifts / charges

    # sensitivity of every node
    coefficients = {}
    for node in NODES:
        chosen = np.array([s[1] == node for s in schedule])
        coefficients[node] = isf_fit(phases[chosen], sensitivity[chosen], HARMONICS[node])
        fitted = isf_values(coefficients[node], phases[chosen])
        residual = np.sqrt(np.mean((fitted - sensitivity[chosen]) ** 2))
        peak = np.max(np.abs(isf_values(coefficients[node], np.linspace(0, 2 * math.pi, 360))))
        log(f"{node}: peak sensitivity {peak:.4g} rad/C, mean {coefficients[node][0]:.4g} rad/C, "
            f"fit residual {residual / peak:.1%} of the peak")
        for phase, value in sorted(zip(phases[chosen], sensitivity[chosen])):
            log(f"  {node} kick at {phase / (2 * math.pi):.3f} cycle: {value:+.4g} rad/C")

    # the leading kicks doubled
    lead = int(np.searchsorted(reference, times[DOUBLED_KICKS] - KICK_LEAD))
    for node, ratio in linearity(schedule[:DOUBLED_KICKS], reference[:lead], kicked[:lead], doubled[:lead],
                                 times[:DOUBLED_KICKS]).items():
        log(f"doubled kicks on {node}: {ratio:.3f} times the delay of the single kicks")

    # frozen bias points and their noise
    bias_phases, voltages = bias_points(reference_wave, reference)
    density, flicker, low, (swept, spectra), noise_cpu = noise_run(env, work, band, fine, tail, voltages,
                                                                  frequency)
    cpu += noise_cpu
    isf = {node: isf_values(coefficients[node], bias_phases) for node in NODES}
    for point in range(BIAS_PHASES):
        log(f"bias point {point:2d}: " + ", ".join(f"{node} {voltages[node][point]:.3f} V" for node in NODES)
            + "; white " + ", ".join(f"{node} {math.sqrt(density[(node, node)][point]) * 1e12:.2f}"
                                     for node in NODES)
            + " pA/rtHz; flicker at 1 Hz " + ", ".join(f"{node} {math.sqrt(flicker[node][point]) * 1e9:.3g}"
                                               for node in NODES) + " nA/rtHz")
    # The cycle mean of the sensitivity takes the noise near zero frequency,
    # read at the offset; the rest takes the noise near the carrier.
    varying = {node: isf[node] - np.mean(isf[node]) for node in NODES}
    white = white_drive(varying, density)
    slow = flicker_drive(isf, flicker)
    near_zero = low_drive(isf, low)
    for node in NODES:
        own = white_drive({node: varying[node]}, {(node, node): density[(node, node)]})
        log(f"{node} alone at 1 MHz: {10 * math.log10(phase_noise(own, 0.0, OFFSET)):.1f} dBc/Hz "
            f"from carrier noise, {10 * math.log10(phase_noise(low_drive({node: isf[node]}, {node: low[node]}), 0.0, OFFSET)):.1f} dBc/Hz "
            f"from low-frequency noise, flicker corner {flicker_drive({node: isf[node]}, {node: flicker[node]}) / own / 1e3:.1f} kHz")
    level = 10 * math.log10(phase_noise(white + near_zero, 0.0, OFFSET))
    corner = flicker_corner(white, slow)
    jitter = period_jitter(level, OFFSET, frequency)
    log(f"white FM alone would give {period_jitter(10 * math.log10(phase_noise(white, 0.0, OFFSET)), OFFSET, frequency) * 1e15:.2f} fs "
        "a period; dco_jitter_fs matches the whole L(f) at 1 MHz, which overstates it where the low-frequency noise rolls off")
    log(f"DCO at {frequency / 1e9:.5f} GHz (200 steps a cycle), band {band}, fine {fine}, tail {tail}")
    spectrum = phase_noise_spectrum(isf, white, swept, spectra)
    figures = {"dco_pn_1mhz_dbc": level, "dco_flicker_corner_khz": corner / 1e3, "dco_jitter_fs": jitter * 1e15}
    return figures, {"frequency": frequency, "offset": swept, "phase_noise": spectrum}, cpu


def phase_noise_spectrum(isf, white, offsets, spectra):
    """L(f) (1/Hz) at each swept offset: the carrier noise through the varying
    sensitivity and the low-frequency noise at that offset through its mean."""
    values = []
    for index, offset in enumerate(offsets):
        near_zero = low_drive(isf, {node: spectra[node][:, index] for node in spectra})
        values.append(phase_noise(white + near_zero, 0.0, offset))
    return np.array(values)


# ----------------------------------------------------------------------
# TDC and reference buffer timing noise
# ----------------------------------------------------------------------
# Near lock both edges reach tap 16. The stop edge passes the reference
# buffer, the input inverters, the offset stage and the stop line driver,
# the start edge the feedback inverters; then each passes 16 line stages and
# the tap of stage 16 to its tap buffer. Every line stage is alike, so
# stage 8 of each line stands for all of them.
LINE_STAGES    = 16
REF_INNER      = ["a1", "a2", "a3"]
TDC_INNER      = ["ref_a", "ref_b", "stop_o", "stop_i", "fb_a", "fb_b", "fb_c", "fb_d", "fb_e", "start0",
                  "f7", "tf8", "f8", "cf8", "s7", "ts8", "s8", "ds8"]
TDC_LOAD       = 2e-15       # capture flop input on every output
TDC_STEP       = 1e-12
TDC_EDGE_AT    = 1e-9
TDC_STOP       = 3.0e-9
REF_EDGE       = 300e-12     # reference source, 50 ohm
FB_EDGE        = 50e-12      # feedback drive, 1.2 kohm
FB_DELAY       = 0.3e-9      # feedback source after the reference source, about the buffer's delay
WHITE_AT       = 1e9         # above every stage's flicker corner
EDGE_START     = 0.05        # share of the swing that opens the integration window


def timing_stages():
    """(group, input net, output net, passes a conversion makes)."""
    ref = ["ref_in"] + [f"rb_{n}" for n in REF_INNER] + ["ref_clk"]
    stages = [("reference buffer", first, second, 1) for first, second in zip(ref[:-1], ref[1:])]
    for group, head, line in (("stop side", ["ref_clk", "ref_a", "ref_b", "stop_o", "stop_i"], "f"),
                              ("start side", ["fb_clk", "fb_a", "fb_b", "fb_c", "fb_d", "fb_e", "start0"], "s")):
        nets = [head[0]] + [f"t_{n}" for n in head[1:]]
        stages += [(group, first, second, 1) for first, second in zip(nets[:-1], nets[1:])]
        tap = "tf8" if line == "f" else "ts8"
        buffer = "cf8" if line == "f" else "ds8"
        stages += [(group, f"t_{line}7", f"t_{tap}", LINE_STAGES + 1),
                   (group, f"t_{tap}", f"t_{line}8", LINE_STAGES),
                   (group, f"t_{tap}", f"t_{buffer}", 1)]
    return stages


def integrated_rms(frequency, density):
    """rms of a one-sided density (V^2/Hz) over the swept band, trapezoids in f."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise MeasureError("noise sweep is too short, out of order or negative")
    return math.sqrt(float(np.trapezoid(density, frequency)))


def edge_slope(time, value, level, after):
    """Slope (V/s) of the first crossing of level after a time, from a line
    through the samples within 10% of the supply of it."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    start = np.searchsorted(time, after)
    shifted = value[start:] - level
    index = np.where(np.sign(shifted[:-1]) != np.sign(shifted[1:]))[0]
    if index.size == 0:
        raise MeasureError(f"no edge crosses {level:.3g} V after {after:.3g} s")
    middle = start + index[0]
    band = 0.1 * 2 * level
    lo, hi = middle, middle + 1
    while lo > start and abs(value[lo - 1] - level) < band:
        lo -= 1
    while hi < value.size - 1 and abs(value[hi + 1] - level) < band:
        hi += 1
    if hi - lo < 1:
        raise MeasureError("an edge holds too few samples for its slope")
    return float(np.polyfit(time[lo:hi + 1], value[lo:hi + 1], 1)[0])


def edge_window(time, value, supply, after, start_share=EDGE_START):
    """Mid-supply crossing of the first edge after a time, and the time since
    the node left its rail by start_share of the supply."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise MeasureError("edge record is too short or garbled")
    begin = int(np.searchsorted(time, after))
    shifted = value[begin:] - 0.5 * supply
    index = np.where(np.sign(shifted[:-1]) != np.sign(shifted[1:]))[0]
    if index.size == 0:
        raise MeasureError(f"no edge crosses mid-supply after {after:.3g} s")
    k = begin + index[0]
    cross = time[k] - shifted[index[0]] * (time[k + 1] - time[k]) / (value[k + 1] - value[k])
    rising = value[k + 1] > value[k]
    rail = 0.0 if rising else supply
    leave = rail + (start_share * supply if rising else -start_share * supply)
    before = value[begin:k + 1]
    outside = np.where(before <= leave)[0] if rising else np.where(before >= leave)[0]
    if outside.size == 0:
        raise MeasureError("the edge starts before the record")
    j = begin + outside[-1]
    start = time[j] + (leave - value[j]) * (time[j + 1] - time[j]) / (value[j + 1] - value[j])
    return float(cross), float(cross - start)


def edge_timing_noise(density, window, current):
    """Timing noise (s rms) of an edge whose node integrates a white noise
    current of one-sided density (A^2/Hz) over window (s) against the
    charging current (A) at the switching point."""
    for name, value in (("density", density), ("window", window)):
        if not (math.isfinite(value) and value >= 0):
            raise MeasureError(f"edge {name} must be finite and not negative")
    if not (math.isfinite(current) and abs(current) > 0):
        raise MeasureError("the node carries no charging current at its switching point")
    return math.sqrt(0.5 * density * window) / abs(current)


def timing_lines(env, title):
    vdd = env["vdd"]
    tdc_ports = " ".join(["ref_clk", "fb_clk", "dither0", "dither1", "dither2"]
                         + [f"tdc_q{k}" for k in range(32)] + ["vbn", "vbp", "avdd", "avss"]
                         + [f"t_{n}" for n in TDC_INNER])
    lines = [title]
    lines += rule("include")
    lines += [f".include {env['header']}", f".include {env['netlist']}"]
    lines += probe_subcircuit(env["netlist"], "ref_buffer", REF_INNER)
    lines += probe_subcircuit(env["netlist"], "tdc", TDC_INNER)
    lines += rule("options")
    lines += [".options method=trap"]
    lines += rule("supplies, bias and sources")
    edge = TDC_EDGE_AT
    lines += [f"vdd     avdd    0  {vdd:g}",
              "vss     avss    0  0",
              f"vref    ref_src 0  pwl(0 0 {edge:.6g} 0 {edge + REF_EDGE:.6g} {vdd:g})",
              "rref    ref_src ref_in  50 noisy=0",
              f"vfb     fb_src  0  pwl(0 0 {edge + FB_DELAY:.6g} 0 {edge + FB_DELAY + FB_EDGE:.6g} {vdd:g})",
              "rfb     fb_src  fb_clk  1.2k noisy=0",
              "rbias_en avdd   bias_en 1k"]
    lines += [f"rdither{k} dither{k} avss 1k" for k in range(3)]
    lines += rule("device under test")
    lines += [f"xref_buffer ref_in ref_clk avdd avss {' '.join('rb_' + n for n in REF_INNER)} ref_buffer_probe",
              f"xtdc {tdc_ports} tdc_probe",
              "xbias bias_en ibias vbn vbp iduty avdd avss bias",
              "xdco_load ibias ibias avss avss sky130_fd_pr__nfet_01v8 w=10 l=1",
              "xduty_load iduty iduty avss avss sky130_fd_pr__nfet_01v8 w=10 l=1"]
    lines += [f"cq{k} tdc_q{k} avss {TDC_LOAD:g}" for k in range(32)]
    return lines


def hold_nets():
    return sorted({net for _, first, second, _ in timing_stages() for net in (first, second)})


def timing_noise_run(env, work):
    """Each stage frozen at the instant its output crosses mid-supply: its
    input held at the value it had then and its output at mid-supply. The
    hold current is the charging current, and .noise at the output gives the
    noise current that the node integrates while its edge forms."""
    vdd = env["vdd"]
    stages = timing_stages()
    nets = hold_nets()

    # conversion edges
    edge_deck = work / "tdc_edges.sp"
    write_deck(edge_deck, timing_lines(env, "TDC conversion edges"),
               ["save " + " ".join(f"v({n})" for n in nets),
                f"tran {TDC_STEP:g} {TDC_STOP:g} 0 {TDC_STEP:g}",
                "set filetype=binary", "write tdc_edges.raw"])
    _, cpu = run_spice(edge_deck, outputs=["tdc_edges.raw"])
    wave = read_raw(work / "tdc_edges.raw")
    time = wave["time"]
    frozen = []
    for group, net, out, count in stages:
        cross, window = edge_window(time, wave[f"v({out})"], vdd, TDC_EDGE_AT)
        slope = edge_slope(time, wave[f"v({out})"], 0.5 * vdd, TDC_EDGE_AT)
        held = float(np.interp(cross, time, wave[f"v({net})"]))
        frozen.append((cross, window, slope, held))

    # frozen stages
    lines = timing_lines(env, "TDC stages frozen at their switching points")
    lines += rule("holds and test currents")
    for net in nets:
        lines += [f"vhold_{net} hold_{net} 0 dc 0", f"rhold_{net} hold_{net} {net} 1e12 noisy=0"]
    for out in sorted({stage[2] for stage in stages}):
        lines += [f"itest_{out} 0 {out} dc 0 ac 1"]
    control = ["set wr_singlescale", "set wr_vecnames"]
    for index, ((_, net, out, _), (_, _, _, held)) in enumerate(zip(stages, frozen)):
        control += [f"alter rhold_{net} = {HOLD_RES:g}", f"alter vhold_{net} dc = {held:.6g}",
                    f"alter rhold_{out} = {HOLD_RES:g}", f"alter vhold_{out} dc = {0.5 * vdd:.6g}",
                    "op", f"wrdata stage{index}_current.dat i(vhold_{out})", "destroy all",
                    f"noise v({out}) itest_{out} lin 1 {WHITE_AT:g} {WHITE_AT:g}", "setplot noise1",
                    f"wrdata stage{index}_noise.dat inoise_spectrum", "destroy all",
                    f"alter rhold_{net} = 1e12", f"alter rhold_{out} = 1e12"]
    deck = work / "tdc_stage_noise.sp"
    write_deck(deck, lines, control)
    outputs = [f"stage{index}_{kind}.dat" for index in range(len(stages)) for kind in ("current", "noise")]
    _, more = run_spice(deck, outputs=outputs)
    cpu += more

    groups = {}
    for index, ((group, net, out, count), (cross, window, slope, held)) in enumerate(zip(stages, frozen)):
        current = read_value(work / f"stage{index}_current.dat")
        _, density = read_spectrum(work / f"stage{index}_noise.dat")
        sigma = edge_timing_noise(float(density[0]), window, current)
        groups[group] = groups.get(group, 0.0) + count * sigma ** 2
        log(f"{group} stage {net} to {out}: input held at {held:.3f} V, {abs(current) * 1e6:.0f} uA, "
            f"{math.sqrt(density[0]) * 1e12:.1f} pA/rtHz, window {window * 1e12:.1f} ps, "
            f"slope {slope * 1e-9:+.2f} V/ns ({abs(current / slope) * 1e15:.1f} fF), {sigma * 1e15:.1f} fs"
            + (f", passed {count} times" if count > 1 else ""))
    for group, value in groups.items():
        log(f"{group}: {math.sqrt(value) * 1e15:.1f} fs rms")
    return math.sqrt(sum(groups.values())), cpu


def read_value(path):
    """The one value of a wrdata file written at an operating point."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    try:
        value = float(lines[1].split()[-1])
    except (IndexError, ValueError) as error:
        raise MeasureError(f"{path} holds no value") from error
    if len(lines) != 2 or not math.isfinite(value):
        raise MeasureError(f"{path} is garbled")
    return value


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def main():
    try:
        env = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
               "vdd": float(os.environ["SIGNOFF_VDD"])}
        work = Path(os.environ["SIGNOFF_DIR"])
    except (KeyError, ValueError) as error:
        log(f"dco_noise: environment incomplete ({error})")
        return 2
    from rtl_params import reset_value

    work.mkdir(parents=True, exist_ok=True)
    tail = reset_value("TAIL_RESET")
    with ThreadPoolExecutor(max_workers=2) as pool:
        dco_job = pool.submit(dco_estimate, env, work, tail)
        tdc_job = pool.submit(timing_noise_run, env, work)
        results, _, cpu = dco_job.result()
        timing, more = tdc_job.result()
    results["tdc_noise_fs"] = timing * 1e15
    cpu += more
    log(f"ngspice CPU {cpu:.0f} s")
    for name, value in results.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
        log(f"{name} is an estimate from simulated sensitivities and device noise, "
            "not from a noise simulation of the running circuit")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, SpiceError) as error:
        log(f"dco_noise: {error}")
        sys.exit(1)
