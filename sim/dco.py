#!/usr/bin/env python3
# ----------------------------------------------------------------------
# dco.py    DCO range, overlap, fine step, pushing and stress bench
# ----------------------------------------------------------------------

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
for folder in (ROOT, ROOT / "sim"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from rtl_params import ParameterError, reset_value  # noqa: E402
from spice_run import LAST, SHORT, SpiceError, print_cpu, rule, run_spice, set_priority, write_deck  # noqa: E402

# ----------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------
INDUCTANCE     = 1.0e-9      # differential coil
TIME_STEP      = 6.25e-12    # 50 steps a cycle at 3.2 GHz
EDGE           = 50e-12
SOURCE_RES     = 1e3
IBIAS          = 193e-6      # bias cell output at tt and 27 C, for the fixed-current drift runs
IBIAS_RES      = 1e6
OUTPUT_LOAD    = 15e-15      # divider clock input on each buffer output
UNITS          = 64
COARSE_BITS    = 7
TAIL_BITS      = 4
TOP_OF_RANGE   = 3.28e9
KICK           = 0.02        # differential initial condition on the tank

# The sequencer starts the DCO at the tail register's reset code, and the
# register can be written. From code 8 up the lowest band reaches its full
# swing within the warm-up at ss_hot, so codes 8 to 15 are the ones in use.
# Every band figure moves monotonically with the tail code, so the band
# sweeps run at both ends of that span only. The reset code gets the range
# ends and the fine step, and its band choice and tail preset are
# interpolated between the two sweeps.
TAIL_LOWEST    = 8

WARM_UP        = 20e-9       # from the operating point, in the lowest band
CODE_SETTLE    = 2e-9
PLATE_TAU      = 3e-9        # coarse plate recharge through the bias resistors
RELEASE_FACTOR = 2           # for a change that only turns units off
FINE_SETTLE    = 2e-9
WINDOW         = 3e-9        # MIN_CROSSINGS down to 2.67 GHz
STEP_WARM_UP   = 40e-9
STEP_SETTLE    = 2e-9
STEP_WINDOW    = 6e-9
MIN_CROSSINGS  = 8

# pushing, each step taken between two windows at the nominal point
PUSH_SETTLE    = 15e-9
PUSH_WINDOW    = 6e-9
PUSH_SUPPLY    = 0.05        # V, taken towards the middle of the supply range

# drift over temperature at fixed codes, outside CI
DRIFT_TEMPS    = [-40, 0, 27, 85, 125]
DRIFT_WARM_UP  = 60e-9
DRIFT_WINDOW   = 10e-9
FINE_RANGE     = 8.6e6       # 64 units of about 134 kHz

# step bias at the loop's bands, outside CI
# The bands are the loop bench's in the CI run at 947f19e. The whole deck's
# d_cosim devices hold trtol at 1 and this deck alone runs at ngspice's 7,
# so both are measured.
BIAS_BANDS     = {"tt": 58, "ss_hot": 20, "ff_cold": 101}
BIAS_FINE      = UNITS // 2
BIAS_TRTOLS    = [7, 1]

CV_FREQUENCY   = 3.2e9
CV_POINTS      = 21
CV_TOP         = 2.0

# codes on both sides of every binary carry
CARRIES        = [2 ** k - 1 for k in range(COARSE_BITS)]
BAND_CODES     = sorted({c for k in CARRIES for c in (k, k + 1)})

MOSFET         = re.compile(r"sky130_fd_pr__[np]fet_")


class MeasureError(RuntimeError):
    pass


def tail_codes(reset):
    if not 0 <= reset < 2 ** TAIL_BITS:
        raise MeasureError(f"tail reset code {reset} is outside the register")
    if reset < TAIL_LOWEST:
        raise MeasureError(f"tail reset code {reset} is below the lowest code that starts the tank")
    return sorted({TAIL_LOWEST, reset, 2 ** TAIL_BITS - 1})


def sweep_codes():
    return [TAIL_LOWEST, 2 ** TAIL_BITS - 1]


def between_sweeps(values, tail):
    # values maps both swept tail codes to a number or an array
    low, high = sweep_codes()
    if set(values) != {low, high}:
        raise MeasureError(f"sweeps at tail codes {sorted(values)}, {low} and {high} needed")
    share = (tail - low) / (high - low)
    return np.asarray(values[low]) + share * (np.asarray(values[high]) - np.asarray(values[low]))


# ----------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------

def rising_crossings(time, value, level=0.0):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("waveform is empty or its vectors differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    shifted = value - level
    index = np.where((shifted[:-1] < 0) & (shifted[1:] >= 0))[0]
    fraction = -shifted[index] / (shifted[index + 1] - shifted[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency_from_crossings(crossings, minimum=3):
    # least-squares period through every crossing of the window
    crossings = np.asarray(crossings, dtype=float)
    if crossings.ndim != 1 or crossings.size < minimum:
        raise MeasureError(f"{crossings.size} crossings, at least {minimum} needed")
    if not np.all(np.isfinite(crossings)) or np.any(np.diff(crossings) <= 0):
        raise MeasureError("crossings are not finite and increasing")
    count = np.arange(crossings.size)
    period = np.polyfit(count, crossings, 1)[0]
    return 1.0 / period


def band_overlap_pct(top, bottom, next_top, next_bottom):
    # Band k spans bottom..top and band k+1 lies below it. The overlap is
    # taken as a share of the wider band, so a lopsided pair reads low.
    values = [top, bottom, next_top, next_bottom]
    if not all(np.isfinite(values)):
        raise MeasureError("band edge is not finite")
    width = max(top - bottom, next_top - next_bottom)
    if top <= bottom or next_top <= next_bottom:
        raise MeasureError("band edges are out of order")
    return 100.0 * (next_top - bottom) / width


def worst_overlap_pct(bands, carries):
    # bands maps a coarse code to its (fine 0, fine 64) frequencies
    if not carries:
        raise MeasureError("no carry to check")
    shares = []
    for code in carries:
        if code not in bands or code + 1 not in bands:
            raise MeasureError(f"band {code} or {code + 1} was not measured")
        top, bottom = bands[code]
        next_top, next_bottom = bands[code + 1]
        shares.append(band_overlap_pct(top, bottom, next_top, next_bottom))
    return min(shares)


def step_between(first, middle, last):
    # A-B-A: the mean of both outer windows cancels a linear drift
    return 0.5 * (first + last) - middle


def worst_stress(stresses):
    # stresses hold (voltage, device, kind), one for each run
    if not stresses:
        raise MeasureError("no run judged the device voltages")
    return max(stresses, key=lambda item: item[0])


def range_figures(lows, highs, overlaps, steps, stresses):
    # Worst over the tail codes, in the sense of each row: the range must
    # reach below its low end and above its high end at every code.
    if not lows or set(lows) != set(highs):
        raise MeasureError(f"range ends at tail codes {sorted(lows)} and {sorted(highs)} differ")
    if not overlaps or not steps:
        raise MeasureError("no overlap or no fine step was measured")
    values = list(lows.values()) + list(highs.values()) + list(overlaps.values()) + list(steps)
    if not all(np.isfinite(values)):
        raise MeasureError("a range figure is not finite")
    if min(steps) <= 0:
        raise MeasureError(f"fine step {min(steps) / 1e3:.2f} kHz is not positive")
    return {
        "low_ghz": max(lows.values()) / 1e9,
        "high_ghz": min(highs.values()) / 1e9,
        "overlap_pct": min(overlaps.values()),
        "fine_step_khz": max(steps) / 1e3,
        "stress_v": worst_stress(stresses)[0],
    }


def pushing(nominal_before, moved, nominal_after, cause_before, cause_moved, cause_after):
    # frequency change over cause change, both taken A-B-A
    change = step_between(cause_before, cause_moved, cause_after)
    values = [nominal_before, moved, nominal_after, cause_before, cause_moved, cause_after]
    if not all(np.isfinite(values)) or change == 0:
        raise MeasureError("pushing step is not finite or its cause did not move")
    return step_between(nominal_before, moved, nominal_after) / change


def trap_corrected(frequency, step):
    # trapezoidal integration reads an LC tank low by (2 pi/N)^2/12
    steps = 1.0 / (frequency * step)
    return frequency * (1.0 + (2 * math.pi / steps) ** 2 / 12)


# ----------------------------------------------------------------------
# Device voltages
# ----------------------------------------------------------------------

def parse_subcircuits(text):
    # subcircuit name -> ports and instances (name, nodes, model)
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells, current = {}, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None or len(words) < 2:
                raise MeasureError(f"unbalanced subcircuit at {line[:40]!r}")
            current = cells[words[1]] = {"ports": [w for w in words[2:] if "=" not in w], "items": []}
        elif words[0] == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            current = None
        elif current is not None and words[0].startswith("x"):
            nodes = [w for w in words[1:] if "=" not in w]
            if len(nodes) < 2:
                raise MeasureError(f"instance {words[0]} has no model")
            current["items"].append((words[0], nodes[:-1], nodes[-1]))
    if current is not None:
        raise MeasureError("netlist ends inside a subcircuit")
    return cells


def mosfet_terminals(cells, cell, connection, prefix):
    # every kit MOSFET below cell as (path, drain, gate, source), nodes named
    # as ngspice names them in the flattened deck
    if cell not in cells:
        raise MeasureError(f"subcircuit {cell} is not in the netlist")
    devices = []
    for name, nodes, model in cells[cell]["items"]:
        full = [connection.get(node, node if node == "0" else f"{prefix}.{node}") for node in nodes]
        if MOSFET.match(model):
            if len(nodes) != 4:
                raise MeasureError(f"{prefix}.{name} has {len(nodes)} terminals")
            devices.append((f"{prefix}.{name}", full[0], full[1], full[2]))
        elif model in cells:
            ports = cells[model]["ports"]
            if len(ports) != len(nodes):
                raise MeasureError(f"{prefix}.{name} connects {len(nodes)} of {len(ports)} ports")
            devices += mosfet_terminals(cells, model, dict(zip(ports, full)), f"{prefix}.{name}")
    return devices


def dco_devices(netlist, ports):
    cells = parse_subcircuits(Path(netlist).read_text())
    if "dco" not in cells:
        raise MeasureError("the netlist holds no dco subcircuit")
    names = cells["dco"]["ports"]
    if len(names) != len(ports):
        raise MeasureError(f"dco has {len(names)} ports, the bench connects {len(ports)}")
    devices = mosfet_terminals(cells, "dco", dict(zip(names, [p.lower() for p in ports])), "xdco")
    if not devices:
        raise MeasureError("the dco subcircuit holds no MOSFET")
    return devices


def device_stress(wave, devices, mask):
    # largest |vgd|, |vgs| or |vds| of any device inside the mask
    mask = np.asarray(mask, dtype=bool)
    if not mask.any():
        raise MeasureError("no sample to judge the device voltages on")
    worst = (-1.0, None, None)
    for path, drain, gate, source in devices:
        try:
            level = {n: (0.0 if n == "0" else wave["v(" + n + ")"][mask]) for n in (drain, gate, source)}
        except KeyError as error:
            raise MeasureError(f"node {error} of {path} was not saved") from error
        for kind, first, second in (("gd", gate, drain), ("gs", gate, source), ("ds", drain, source)):
            value = float(np.max(np.abs(np.asarray(level[first] - level[second]))))
            if not math.isfinite(value):
                raise MeasureError(f"{path} has a non-finite voltage")
            if value > worst[0]:
                worst = (value, path, kind)
    return worst


# ----------------------------------------------------------------------
# Varactor C-V
# ----------------------------------------------------------------------

def unit_step_parameters(voltage, c_on, c_off, v_low, v_high):
    # Cmin is the off unit over the swing, Cmax the on plateau, and Vs puts
    # the step where it holds the same charge over the swing as the on curve.
    voltage = np.asarray(voltage, dtype=float)
    inside = (voltage >= v_low) & (voltage <= v_high)
    if inside.sum() < 3:
        raise MeasureError("C-V sweep does not cover the swing")
    c_on = np.asarray(c_on, dtype=float)
    c_off = np.asarray(c_off, dtype=float)
    if np.any(c_on <= 0) or np.any(c_off <= 0):
        raise MeasureError("C-V sweep gave a non-positive capacitance")
    grid = np.linspace(v_low, v_high, 401)
    on = np.interp(grid, voltage, c_on)
    c_min = float(np.mean(np.interp(grid, voltage, c_off)))
    c_max = float(on.max())
    if c_max <= c_min:
        raise MeasureError("on curve never rises above the off curve")
    charge = float(np.trapezoid(on, grid))
    v_switch = (c_max * v_high - c_min * v_low - charge) / (c_max - c_min)
    return v_switch, c_min, c_max


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def pwl(schedule, level):
    # schedule: (time, on) pairs, starting at 0
    return pwl_values([(time, level if state else 0.0) for time, state in schedule])


def pwl_values(schedule):
    # schedule: (time, value) pairs, starting at 0
    points = []
    previous = None
    for time, value in schedule:
        if previous is None:
            points.append((0.0, value))
        elif value != previous:
            points += [(time, previous), (time + EDGE, value)]
        previous = value
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def dco_ports():
    return (["coil_p", "coil_n", "tank_p", "tank_n"] + [f"fine_sd{k}" for k in range(UNITS)]
            + [f"coarse{k}" for k in range(COARSE_BITS)] + [f"tail{k}" for k in range(TAIL_BITS)]
            + ["dco_en", "ibias", "vdd", "0"])


def bench_lines(env, title, coarse_schedule, fine_groups, fine_schedule, tail_schedule,
                supply_schedule=None, temperature=None, bias_cell=True):
    vdd = env["vdd"]
    coil = ROOT / "spice" / "coil_pi.sp"
    fine_ports = " ".join(f"fine{k}" for k in range(UNITS))
    supply = pwl_values(supply_schedule) if supply_schedule else "{vdd}"

    lines = [title]
    lines += rule("include")
    lines += [f".include {env['header']}", f".include {env['netlist']}", f".include {coil}"]
    lines += rule("options")
    lines += [".options method=trap"]
    if temperature is not None:
        lines += [f".temp {temperature:g}"]

    lines += rule("supplies and bias")
    lines += [f"vdd     vdd     0  {supply}",
              f"vddf    vddf    0  {supply}",
              f"vddb    vddb    0  {supply}"]
    if bias_cell:
        # TDC and duty detector loads on the other outputs
        # The bias cell has its own supply source, so i(vdd) is the DCO's alone.
        lines += [f"vddi    vddi    0  {supply}",
                  "vbias_en ben     0  {vdd}",
                  f"rbias_en ben     bias_en  {SOURCE_RES:g}",
                  "xbias   bias_en ibias vbn vbp iduty vddi 0 bias",
                  "cvbn    vbn     0  1p",
                  "cvbp    vbp     0  2.2p",
                  "xiduty  iduty iduty 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58"]
    else:
        lines += [f"ibias   0       ibias  {IBIAS:g}",
                  f"ribias  ibias   0  {IBIAS_RES:g}"]

    lines += rule("codes")
    lines += ["ven     en      0  {vdd}", f"ren     en      dco_en  {SOURCE_RES:g}"]
    for k in range(TAIL_BITS):
        states = [(t, (code >> k) & 1) for t, code in tail_schedule]
        lines += [f"vtail{k}  t{k}  0  {pwl(states, vdd)}", f"rtail{k}  t{k}  tail{k}  {SOURCE_RES:g}"]
    for k in range(COARSE_BITS):
        states = [(t, (code >> k) & 1) for t, code in coarse_schedule]
        lines += [f"vcoarse{k}  c{k}  0  {pwl(states, vdd)}",
                  f"rcoarse{k}  c{k}  coarse{k}  {SOURCE_RES:g}"]
    for name, units in fine_groups:
        states = [(t, code >= max(units) + 1) for t, code in fine_schedule]
        lines += [f"vfine_{name}  f_{name}  0  {pwl(states, vdd)}"]
        lines += [f"rfine{k}  f_{name}  fine{k}  {SOURCE_RES:g}" for k in range(UNITS) if k in units]

    # The driver's supply is vddf, never vdd. ngspice replaces a node named
    # like a parameter past the 100th node of an instance line.
    lines += rule("device under test")
    lines += [f"xdriver {fine_ports} {' '.join(dco_ports()[4:4 + UNITS])} vddf 0 dco_fine_driver",
              f"xdco    {' '.join(dco_ports())} dco",
              "xcoil   coil_p coil_n 0 coil_pi"]

    lines += rule("load")
    lines += ["xbuffer tank_p tank_n fbk_p fbk_n out_p out_n vddb 0 dco_buffer"]
    lines += [f"cload_{n}  {n}  0  {OUTPUT_LOAD:g}" for n in ("fbk_p", "fbk_n", "out_p", "out_n")]

    # The operating point is solved with the tank held apart, so the coil
    # starts with a current and the tank rings up from t = 0.
    lines += rule("start-up")
    middle = 0.5 * vdd
    lines += [f".ic v(tank_p)={middle + 0.5 * KICK:.4g} v(tank_n)={middle - 0.5 * KICK:.4g}"]
    return lines


def cv_lines():
    # one fine unit on its own, gate swept with the sources held at 0 or vdd
    return rule("varactor C-V") + [
        "vcv_g   cv_g    0  dc 0 ac 1",
        "vcv_n   cv_n    0  dc 0",
        "vcv_sd  cv_sd   0  dc 0",
        "xcv     cv_g cv_n cv_sd 0 dco_fine_unit",
    ]


def cv_control(vdd):
    omega = 2 * math.pi * CV_FREQUENCY
    step = CV_TOP / (CV_POINTS - 1)
    return [
        f"foreach sd 0 {vdd:g}",
        "  alter vcv_sd dc = $sd",
        "  let index = 0",
        f"  while index < {CV_POINTS}",
        f"    let gate = index * {step:.6g}",
        "    alter vcv_g dc = gate",
        f"    ac lin 1 {CV_FREQUENCY:g} {CV_FREQUENCY:g}",
        f"    let cap = -imag(i(vcv_g)) / {omega:.8g}",
        "    echo cvpoint $sd $&gate $&cap",
        "    let index = index + 1",
        "  end",
        "end",
    ]


def code_settle(previous, code):
    # Every unit that switches kicks its plates, which then recharge through
    # their bias resistors, so the settle grows with the log of the units.
    # Units turned off with none turned on also kick the follower gates up,
    # whose level takes longer to return.
    switched = previous ^ code
    if switched == 0:
        raise MeasureError(f"band {code} follows itself")
    settle = CODE_SETTLE + PLATE_TAU * math.log(switched)
    return settle * (RELEASE_FACTOR if code & ~previous == 0 else 1)


def band_schedule():
    # The oscillator starts in the lowest band, where the tank loss is
    # highest, and steps down the codes so that the tail node follows in
    # small steps. The fine code toggles once a band, and a band change keeps
    # the fine code of the window before it.
    lowest = 2 ** COARSE_BITS - 1
    units = UNITS
    coarse, fine = [(0.0, lowest)], [(0.0, units)]
    time = WARM_UP
    windows = [(lowest, units, time, time + WINDOW)]
    time += WINDOW
    previous = lowest
    for code in sorted(BAND_CODES, reverse=True):
        coarse.append((time, code))
        time += code_settle(previous, code)
        previous = code
        windows.append((code, units, time, time + WINDOW))
        time += WINDOW
        units = UNITS - units
        fine.append((time, units))
        time += FINE_SETTLE
        windows.append((code, units, time, time + WINDOW))
        time += WINDOW
    return coarse, fine, windows, time


def step_schedule(code, tail, vdd, range_ends=True):
    # One unit on and off at each end of the band, then one tail step and one
    # supply step, each taken from and back to the reset state at fine 32,
    # then the two range ends.
    sequence = [0, 1, 0, UNITS - 1, UNITS, UNITS - 1]
    settle = {0: STEP_WARM_UP, 3: 2 * STEP_SETTLE}
    fine, windows = [], []
    time = 0.0
    for index, units in enumerate(sequence):
        fine.append((time, units))
        time += settle.get(index, STEP_SETTLE)
        windows.append(("step", units, time, time + STEP_WINDOW))
        time += STEP_WINDOW

    supply_step = -PUSH_SUPPLY if vdd >= 1.8 else PUSH_SUPPLY
    tail_step = 1 if tail < 2 ** TAIL_BITS - 1 else -1
    supply, tails = [(0.0, vdd)], [(0.0, tail)]
    fine.append((time, UNITS // 2))
    for name, level_supply, level_tail in (("nominal", vdd, tail),
                                           ("tail", vdd, tail + tail_step),
                                           ("nominal", vdd, tail),
                                           ("supply", vdd + supply_step, tail),
                                           ("nominal", vdd, tail)):
        supply.append((time, level_supply))
        tails.append((time, level_tail))
        time += PUSH_SETTLE
        windows.append((name, level_supply, time, time + PUSH_WINDOW))
        time += PUSH_WINDOW

    coarse, previous = [(0.0, code)], code
    for band, units in ((0, 0), (2 ** COARSE_BITS - 1, UNITS)) if range_ends else ():
        coarse.append((time, band))
        fine.append((time, units))
        time += code_settle(previous, band)
        previous = band
        windows.append(("range", band, time, time + WINDOW))
        time += WINDOW
    return coarse, fine, supply, tails, windows, time


def transient_control(stop, data, nodes, step=TIME_STEP):
    vectors = ["v(tank_p)", "v(tank_n)", "i(vdd)", "i(vddf)"]
    vectors += [f"v({n})" for n in sorted(nodes) if f"v({n})" not in vectors]
    return [
        "save " + " ".join(vectors),
        f"tran {step:g} {stop:.6g} 0 {step:g}",
        "set filetype=binary",
        f"write {data}",
    ]


# ----------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------

def read_raw(path):
    # ngspice binary raw file of one real transient
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path} is not a binary raw file")
    header = data[:marker].decode("latin-1")
    count = re.search(r"^No\. Variables:\s*(\d+)\s*$", header, flags=re.M)
    points = re.search(r"^No\. Points:\s*(\d+)\s*$", header, flags=re.M)
    flags = re.search(r"^Flags:\s*(\S+)", header, flags=re.M)
    if not (count and points and flags) or flags.group(1).lower() != "real":
        raise MeasureError(f"{path} has no real variable table")
    count, points = int(count.group(1)), int(points.group(1))
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+\s*$", header.split("Variables:", 1)[-1], flags=re.M)
    body = np.frombuffer(data[marker + len(b"Binary:\n"):], dtype="<f8")
    if len(names) != count or body.size != count * points:
        raise MeasureError(f"{path} holds {body.size} values for {count} variables and {points} points")
    table = body.reshape(points, count)
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def load_waveforms(path):
    wave = read_raw(path)
    needed = ["time", "v(tank_p)", "v(tank_n)", "i(vdd)", "i(vddf)"]
    missing = [name for name in needed if name not in wave]
    if missing or wave["time"].size < 100:
        raise MeasureError(f"{path} holds no usable transient (missing {missing})")
    wave.update({"tank_p": wave["v(tank_p)"], "tank_n": wave["v(tank_n)"],
                 "i_dco": -wave["i(vdd)"], "i_driver": -wave["i(vddf)"]})
    return wave


def window_mask(time, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 50:
        raise MeasureError(f"window {start:.3g}-{stop:.3g} s holds too few points")
    return inside


def window_figures(wave, start, stop):
    time = wave["time"]
    inside = window_mask(time, start, stop)
    differential = wave["tank_p"] - wave["tank_n"]
    crossings = rising_crossings(time[inside], differential[inside])
    frequency = frequency_from_crossings(crossings, MIN_CROSSINGS)
    half = crossings.size // 2
    drift = frequency_from_crossings(crossings[half:], 3) - frequency_from_crossings(crossings[:half + 1], 3)
    tank_p = wave["tank_p"][inside]
    figures = {
        "frequency": frequency,
        "drift": drift,
        "differential": 0.5 * (differential[inside].max() - differential[inside].min()),
        "amplitude": 0.5 * (tank_p.max() - tank_p.min()),
        "v_dc": float(np.mean(tank_p)),
        "i_dco": float(np.mean(wave["i_dco"][inside])),
        "i_driver": float(np.mean(wave["i_driver"][inside])),
        "step": (stop - start) / inside.sum(),
    }
    if "v(xdco.tail)" in wave:
        figures["v_tail"] = float(np.mean(wave["v(xdco.tail)"][inside]))
    return figures


def parse_cv(text, vdd):
    on, off = {}, {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "cvpoint":
            sd, gate, cap = (float(w) for w in words[1:])
            (off if sd > 0.5 * vdd else on)[round(gate, 6)] = cap
    if len(on) != CV_POINTS or len(off) != CV_POINTS:
        raise MeasureError("C-V sweep is incomplete")
    voltage = np.array(sorted(on))
    return voltage, np.array([on[v] for v in voltage]), np.array([off[v] for v in voltage])


def predicted_tops(bands):
    # band tops over every coarse code, from a fit of 1/f^2 (linear in
    # capacitance) over the measured tops
    codes = np.array(sorted(bands))
    tops = np.array([bands[c][0] for c in codes])
    fit = np.polyfit(codes, 1.0 / tops ** 2, 2)
    return 1.0 / np.sqrt(np.polyval(fit, np.arange(2 ** COARSE_BITS)))


def band_for_top(bands, target):
    # highest coarse code whose band top is still at or above the target
    predicted = predicted_tops(bands)
    above = np.flatnonzero(predicted >= target)
    if above.size == 0:
        raise MeasureError("no band reaches the top of the used range")
    return int(above.max())


def check_band_choice(bands, code, measured_top, target):
    # The choice came from interpolated tops, so it must hold for the top
    # measured at the reset code, with the next band a fitted step below.
    predicted = predicted_tops(bands)
    if code + 1 >= predicted.size:
        raise MeasureError(f"band {code} is the last one")
    below = measured_top - (predicted[code] - predicted[code + 1])
    if not measured_top >= target > below:
        raise MeasureError(f"band {code} tops out at {measured_top / 1e9:.6f} GHz, the next at about "
                           f"{below / 1e9:.6f} GHz, which does not bracket {target / 1e9:.3f} GHz")


def tail_preset(figures, code):
    # tail node at a band code, interpolated over the windows of one sweep
    levels = {}
    for item in figures:
        levels.setdefault(item["code"], []).append(item["v_tail"])
    codes = sorted(levels)
    return float(np.interp(code, codes, [np.mean(levels[c]) for c in codes]))


def log(message):
    print(message, file=sys.stderr)


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def largest_drift(figures):
    return max(abs(item["drift"]) for item in figures)


def run_bands(env, work, tail, devices):
    name = f"dco_bands_tail{tail}"
    coarse, fine, windows, stop = band_schedule()
    lines = bench_lines(env, f"dco bands and carries at tail code {tail}", coarse,
                        [("all", list(range(UNITS)))], fine, [(0.0, tail)])
    control = transient_control(stop, work / f"{name}.raw", {n for d in devices for n in d[1:] if n != "0"})
    write_deck(work / f"{name}.sp", lines, control)
    run_spice(work / f"{name}.sp", work / f"{name}.log", outputs=[f"{name}.raw"])
    wave = load_waveforms(work / f"{name}.raw")
    bands, figures = {}, []
    for code, units, start, end in windows:
        item = window_figures(wave, start, end)
        item.update(code=code, units=units)
        figures.append(item)
        bands.setdefault(code, [None, None])[0 if units == 0 else 1] = item["frequency"]
        log(f"tail {tail:2d} band {code:3d} fine {units:2d}: {item['frequency'] / 1e9:.6f} GHz, "
            f"drift {item['drift'] / 1e3:+.1f} kHz, {item['differential']:.3f} V, "
            f"{item['i_dco'] * 1e3:.2f} mA, tail node {item['v_tail']:.3f} V")
    log(f"tail {tail:2d} largest drift in a window {largest_drift(figures) / 1e3:.1f} kHz")
    mask = np.zeros(wave["time"].shape, dtype=bool)
    for _, _, start, end in windows:
        mask |= window_mask(wave["time"], start, end)
    stress = device_stress(wave, devices, mask)
    log(f"tail {tail:2d} stress {stress[0]:.3f} V, {stress[2]} of {stress[1]}")
    return {"bands": bands, "figures": figures, "stress": stress}


def run_step(env, work, code, tail, preset, devices, range_ends):
    coarse, fine, supply, tails, windows, stop = step_schedule(code, tail, env["vdd"], range_ends)
    groups = [("first", [0]), ("middle", list(range(1, UNITS // 2))), ("centre", [UNITS // 2]),
              ("upper", list(range(UNITS // 2 + 1, UNITS - 1))), ("last", [UNITS - 1])]
    lines = bench_lines(env, "dco fine step, pushing and range at the reset code", coarse, groups, fine,
                        tails, supply)
    # The tail node starts at its level in oscillation. From the operating
    # point the frequency was still curving at ff_cold when the first fine
    # step was taken, which read that step 4 % low.
    lines += [f".ic v(xdco.tail)={preset:.4f}"] + cv_lines()
    control = cv_control(env["vdd"])
    control += transient_control(stop, work / "dco_step.raw", {n for d in devices for n in d[1:] if n != "0"})
    write_deck(work / "dco_step.sp", lines, control)
    text, _ = run_spice(work / "dco_step.sp", work / "dco_step.log", outputs=["dco_step.raw"])
    wave = load_waveforms(work / "dco_step.raw")
    figures = [window_figures(wave, start, end) for _, _, start, end in windows]
    for (kind, level, _, _), item in zip(windows, figures):
        log(f"{kind} window {level:g}: {item['frequency'] / 1e9:.7f} GHz, "
            f"drift {item['drift'] / 1e3:+.2f} kHz, {item['i_dco'] * 1e3:.3f} mA, {item['differential']:.3f} V, "
            f"tail node {item['v_tail']:.3f} V")
    log(f"tail preset {preset:.3f} V, largest drift in a window {largest_drift(figures) / 1e3:.1f} kHz")
    mask = np.zeros(wave["time"].shape, dtype=bool)
    for _, _, start, end in windows:
        mask |= window_mask(wave["time"], start, end)
    stress = device_stress(wave, devices, mask)
    log(f"step, pushing and range stress {stress[0]:.3f} V, {stress[2]} of {stress[1]}")
    return windows, figures, stress, text


def run_drift(env, work, temperature, bias_cell, band, fine, tail):
    name = f"dco_drift_{'bias' if bias_cell else 'fixed'}_{temperature:g}"
    stop = DRIFT_WARM_UP + DRIFT_WINDOW
    lines = bench_lines(env, f"dco drift at {temperature:g} C", [(0.0, band)],
                        [("all", list(range(UNITS)))], [(0.0, fine)], [(0.0, tail)],
                        temperature=temperature, bias_cell=bias_cell)
    control = transient_control(stop, work / f"{name}.raw", {"xdco.tail", "ibias"})
    write_deck(work / f"{name}.sp", lines, control)
    run_spice(work / f"{name}.sp", work / f"{name}.log", outputs=[f"{name}.raw"])
    wave = load_waveforms(work / f"{name}.raw")
    return window_figures(wave, DRIFT_WARM_UP, stop)


def drift(env, work):
    # Frequency at the sequencer's reset codes over temperature, once with the
    # bias cell feeding the tail and once with a fixed ibias, which separates
    # the tank's own drift from that of the bias current.
    band, fine, tail = (reset_value(name) for name in ("BAND_RESET", "FINE_RESET", "TAIL_RESET"))
    cases = [(temperature, bias_cell) for bias_cell in (True, False) for temperature in DRIFT_TEMPS]
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run_drift, env, work, t, b, band, fine, tail) for t, b in cases]
        figures = {case: job.result() for case, job in zip(cases, jobs)}
    results = {}
    for bias_cell in (True, False):
        source = "bias" if bias_cell else "fixed"
        frequencies = [figures[(t, bias_cell)]["frequency"] for t in DRIFT_TEMPS]
        for t in DRIFT_TEMPS:
            item = figures[(t, bias_cell)]
            log(f"{source} {t:4g} C: {item['frequency'] / 1e9:.6f} GHz, {item['i_dco'] * 1e3:.3f} mA, "
                f"{item['differential']:.3f} V, drift in window {item['drift'] / 1e3:+.1f} kHz")
            key = f"{t:g}".replace("-", "m")
            results[f"drift_{source}_{key}_ghz"] = item["frequency"] / 1e9
            results[f"drift_{source}_{key}_ma"] = item["i_dco"] * 1e3
        span = max(frequencies) - min(frequencies)
        results[f"drift_{source}_mhz"] = span / 1e6
        results[f"drift_{source}_of_fine_range_pct"] = 100.0 * span / FINE_RANGE
    results.update({"drift_band": band, "drift_fine": fine, "drift_tail": tail})
    return results


def trap_bias(frequency, step):
    # relative frequency error of trapezoidal integration at a fixed step
    return -(2 * math.pi * frequency * step) ** 2 / 12


def run_step_bias(env, work, band, fine, tail, step, trtol):
    name = f"dco_step_bias_{step * 1e15:.0f}fs_trtol{trtol}"
    stop = DRIFT_WARM_UP + DRIFT_WINDOW
    raw = work / f"{name}.raw"
    raw.unlink(missing_ok=True)
    lines = bench_lines(env, f"dco at a {step * 1e12:g} ps step and trtol {trtol}", [(0.0, band)],
                        [("all", list(range(UNITS)))], [(0.0, fine)], [(0.0, tail)])
    lines += [f".options trtol={trtol}"]
    write_deck(work / f"{name}.sp", lines, transient_control(stop, raw, {"xdco.tail"}, step))
    run_spice(work / f"{name}.sp", work / f"{name}.log")
    return window_figures(load_waveforms(raw), DRIFT_WARM_UP, stop)


def step_bias_figures(full, half):
    # Trapezoidal error goes as the step squared, so the full step's whole
    # bias is 4/3 of its difference from the halved step.
    difference = full["frequency"] - half["frequency"]
    expected = trap_bias(full["frequency"], full["step"]) - trap_bias(half["frequency"], half["step"])
    return {
        "bias_ppm":       1e6 * difference / half["frequency"],
        "bias_mhz":       difference / 1e6,
        "trap_ppm":       1e6 * expected,
        "whole_bias_ppm": 4 / 3 * 1e6 * difference / half["frequency"],
    }


def step_bias(env, work):
    # Frequency at the benches' maximum step and at half of it, same codes
    # and same trtol
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in BIAS_BANDS:
        raise MeasureError(f"no loop band known for corner '{corner}'")
    band, fine, tail = BIAS_BANDS[corner], BIAS_FINE, reset_value("TAIL_RESET")
    log(f"step bias at {corner}: band {band}, fine code {fine}, tail code {tail}")
    cases = [(step, trtol) for trtol in BIAS_TRTOLS for step in (TIME_STEP, TIME_STEP / 2)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run_step_bias, env, work, band, fine, tail, step, trtol) for step, trtol in cases]
        figures = {case: job.result() for case, job in zip(cases, jobs)}

    results = {"bias_band": band, "bias_fine": fine, "bias_tail": tail}
    for trtol in BIAS_TRTOLS:
        full, half = figures[(TIME_STEP, trtol)], figures[(TIME_STEP / 2, trtol)]
        for label, item in (("full", full), ("half", half)):
            points = 1.0 / (item["frequency"] * item["step"])
            log(f"trtol {trtol} {label} step: {item['frequency'] / 1e9:.6f} GHz, {points:.1f} points a cycle, "
                f"drift in window {item['drift'] / 1e3:+.1f} kHz, {item['differential']:.3f} V")
            results[f"trtol{trtol}_{label}_ghz"] = item["frequency"] / 1e9
            results[f"trtol{trtol}_{label}_points"] = points
        for name, value in step_bias_figures(full, half).items():
            results[f"trtol{trtol}_{name}"] = value
    return results


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def main():
    set_priority(SHORT)
    try:
        env = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
               "vdd": float(os.environ["SIGNOFF_VDD"])}
        work = Path(os.environ["SIGNOFF_DIR"])
    except (KeyError, ValueError) as error:
        log(f"dco bench: environment incomplete ({error})")
        return 2
    from model.pcalc import fine_step_hz

    work.mkdir(parents=True, exist_ok=True)
    vdd = env["vdd"]
    if sys.argv[1:] in (["drift"], ["step-bias"]):
        if sys.argv[1] == "step-bias":
            set_priority(LAST)
        results = drift(env, work) if sys.argv[1] == "drift" else step_bias(env, work)
        for name, value in results.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
            print(f"{name} = {value:.6g}")
        print_cpu()
        return 0
    if sys.argv[1:]:
        raise MeasureError(f"unknown arguments {sys.argv[1:]}")
    reset = reset_value("TAIL_RESET")
    codes = tail_codes(reset)
    swept = sweep_codes()
    devices = dco_devices(env["netlist"], dco_ports())
    log(f"tail reset code {reset}, bands at tail codes {swept}, range ends at {codes}, "
        f"{len(devices)} DCO devices judged")

    # bands and carries at both ends of the tail span
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {tail: pool.submit(run_bands, env, work, tail, devices) for tail in swept}
        runs = {tail: job.result() for tail, job in jobs.items()}
    overlaps = {tail: worst_overlap_pct({c: run["bands"][c] for c in BAND_CODES}, CARRIES)
                for tail, run in runs.items()}
    lows = {tail: run["bands"][2 ** COARSE_BITS - 1][1] for tail, run in runs.items()}
    highs = {tail: run["bands"][0][0] for tail, run in runs.items()}

    # band and tail preset for the reset code
    if reset in runs:
        bands = {c: runs[reset]["bands"][c] for c in BAND_CODES}
        code = band_for_top(bands, TOP_OF_RANGE)
        preset = tail_preset(runs[reset]["figures"], code)
    else:
        bands = {c: tuple(between_sweeps({t: runs[t]["bands"][c] for t in swept}, reset)) for c in BAND_CODES}
        code = band_for_top(bands, TOP_OF_RANGE)
        preset = float(between_sweeps({t: tail_preset(runs[t]["figures"], code) for t in swept}, reset))
    log(f"fine step and pushing measured in band {code}")

    # fine step, pushing, C-V and the range ends at the reset code
    windows, figures, step_stress, text = run_step(env, work, code, reset, preset, devices, reset not in runs)
    check_band_choice(bands, code, figures[0]["frequency"], TOP_OF_RANGE)
    voltage, c_on, c_off = parse_cv(text, vdd)
    if reset not in runs:
        ends = {window[1]: item["frequency"] for window, item in zip(windows, figures) if window[0] == "range"}
        lows[reset] = ends[2 ** COARSE_BITS - 1]
        highs[reset] = ends[0]
    steps = [step_between(*(f["frequency"] for f in figures[0:3])),
             step_between(*(f["frequency"] for f in figures[3:6]))]
    log(f"fine steps: {steps[0] / 1e3:.2f} kHz at 0 to 1, {steps[1] / 1e3:.2f} kHz at 63 to 64")
    push = figures[6:11]
    per_ma = pushing(*(f["frequency"] for f in push[0:3]), *(f["i_dco"] for f in push[0:3]))
    supplies = [w[1] for w in windows[6:11]]
    per_v = pushing(*(f["frequency"] for f in push[2:5]), *supplies[2:5])

    # period calculation at the measured swing
    top = figures[0]
    v_switch, c_min, c_max = unit_step_parameters(voltage, c_on, c_off,
                                                  top["v_dc"] - top["amplitude"],
                                                  top["v_dc"] + top["amplitude"])
    omega = 2 * math.pi * trap_corrected(top["frequency"], top["step"])
    c_fixed = 1.0 / (0.5 * INDUCTANCE * omega ** 2)
    predicted = fine_step_hz(INDUCTANCE, c_fixed, c_min, c_max, v_switch, top["v_dc"],
                             top["amplitude"], 0)
    log(f"unit Vs {v_switch:.3f} V, Cmin {c_min * 1e15:.3f} fF, Cmax {c_max * 1e15:.3f} fF, "
        f"Vdc {top['v_dc']:.3f} V, A {top['amplitude']:.3f} V, Cside {c_fixed * 1e12:.4f} pF")

    stresses = [run["stress"] for run in runs.values()] + [step_stress]
    worst = worst_stress(stresses)
    log(f"largest device voltage {worst[0]:.3f} V, {worst[2]} of {worst[1]}")

    results = range_figures(lows, highs, overlaps, steps, stresses)
    results.update({
        "fine_step_pred_khz": predicted / 1e3,
        "pushing_mhz_per_ma": per_ma / 1e6 * 1e-3,
        "pushing_mhz_per_v": per_v / 1e6,
        "tail_code": reset,
        "amplitude_v": top["differential"],
        "tail_ma": top["i_dco"] * 1e3,
        "power_mw": (top["i_dco"] + top["i_driver"]) * vdd * 1e3,
    })
    for tail in codes:
        if tail in overlaps:
            results[f"overlap_tail{tail}_pct"] = overlaps[tail]
        results[f"low_tail{tail}_ghz"] = lows[tail] / 1e9
        results[f"high_tail{tail}_ghz"] = highs[tail] / 1e9
    for name, value in results.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print_cpu()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, ParameterError, SpiceError) as error:
        log(f"dco bench: {error}")
        sys.exit(1)
