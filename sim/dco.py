#!/usr/bin/env python3
# ----------------------------------------------------------------------
# dco.py    DCO range, band overlap and fine step bench
# ----------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

# ----------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------
INDUCTANCE     = 1.0e-9      # differential coil
TIME_STEP      = 6.25e-12    # 50 steps a cycle at 3.2 GHz
EDGE           = 50e-12
SOURCE_RES     = 1e3
IBIAS          = 50e-6
IBIAS_RES      = 1e6
OUTPUT_LOAD    = 15e-15      # divider clock input on each buffer output
TAIL_CODE      = 8           # reset value of the tail register
UNITS          = 64
COARSE_BITS    = 7
TOP_OF_RANGE   = 3.28e9

WARM_UP        = 20e-9
CODE_SETTLE    = 10e-9
FINE_SETTLE    = 2e-9
WINDOW         = 4e-9
STEP_WARM_UP   = 40e-9
STEP_SETTLE    = 2e-9
STEP_WINDOW    = 6e-9
MIN_CROSSINGS  = 8

CV_FREQUENCY   = 3.2e9
CV_POINTS      = 21
CV_TOP         = 2.0

# codes on both sides of every binary carry
CARRIES        = [2 ** k - 1 for k in range(COARSE_BITS)]
BAND_CODES     = sorted({c for k in CARRIES for c in (k, k + 1)})


class MeasureError(RuntimeError):
    pass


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


def trap_corrected(frequency, step):
    # trapezoidal integration reads an LC tank low by (2 pi/N)^2/12
    steps = 1.0 / (frequency * step)
    return frequency * (1.0 + (2 * math.pi / steps) ** 2 / 12)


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

def rule(title):
    line = "* " + "-" * 70
    return ["", line, f"* {title}", line]


def pwl(schedule, level):
    # schedule: (time, on) pairs, starting at 0
    points = []
    previous = None
    for time, state in schedule:
        value = level if state else 0.0
        if previous is None:
            points.append((0.0, value))
        elif value != previous:
            points += [(time, previous), (time + EDGE, value)]
        previous = value
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def bench_lines(env, title, coarse_schedule, fine_groups, fine_schedule):
    vdd = env["vdd"]
    coil = ROOT / "spice" / "coil_pi.sp"
    fine_ports = " ".join(f"fine{k}" for k in range(UNITS))
    sd_ports = " ".join(f"fine_sd{k}" for k in range(UNITS))
    coarse_ports = " ".join(f"coarse{k}" for k in range(COARSE_BITS))
    tail_ports = " ".join(f"tail{k}" for k in range(4))

    lines = [title]
    lines += rule("include")
    lines += [f".include {env['header']}", f".include {env['netlist']}", f".include {coil}"]
    lines += rule("options")
    lines += [".options method=trap"]

    lines += rule("supplies and bias")
    lines += ["vdd     vdd     0  {vdd}",
              "vddf    vddf    0  {vdd}",
              "vddb    vddb    0  {vdd}",
              f"ibias   0       ibias  {IBIAS:g}",
              f"ribias  ibias   0  {IBIAS_RES:g}"]

    lines += rule("codes")
    lines += ["ven     en      0  {vdd}", f"ren     en      dco_en  {SOURCE_RES:g}"]
    for k in range(4):
        level = "{vdd}" if (TAIL_CODE >> k) & 1 else "0"
        lines += [f"vtail{k}  t{k}  0  {level}", f"rtail{k}  t{k}  tail{k}  {SOURCE_RES:g}"]
    for k in range(COARSE_BITS):
        states = [(t, (code >> k) & 1) for t, code in coarse_schedule]
        lines += [f"vcoarse{k}  c{k}  0  {pwl(states, vdd)}",
                  f"rcoarse{k}  c{k}  coarse{k}  {SOURCE_RES:g}"]
    for name, units in fine_groups:
        states = [(t, code >= max(units) + 1) for t, code in fine_schedule]
        lines += [f"vfine_{name}  f_{name}  0  {pwl(states, vdd)}"]
        lines += [f"rfine{k}  f_{name}  fine{k}  {SOURCE_RES:g}" for k in units]

    # The driver's supply is vddf, never vdd. ngspice replaces a node named
    # like a parameter past the 100th node of an instance line.
    lines += rule("device under test")
    lines += [f"xdriver {fine_ports} {sd_ports} vddf 0 dco_fine_driver",
              f"xdco    coil_p coil_n tank_p tank_n {sd_ports} {coarse_ports} {tail_ports} dco_en ibias vdd 0 dco",
              "xcoil   coil_p coil_n 0 coil_pi"]

    lines += rule("load")
    lines += ["xbuffer tank_p tank_n fbk_p fbk_n out_p out_n vddb 0 dco_buffer"]
    lines += [f"cload_{n}  {n}  0  {OUTPUT_LOAD:g}" for n in ("fbk_p", "fbk_n", "out_p", "out_n")]

    lines += rule("start-up kick")
    lines += ["ikick   tank_n  tank_p  pulse(0 5m 10p 20p 20p 100p 1)"]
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


def band_schedule():
    # The lowest band comes first, so the oscillator starts where the tank
    # loss is highest. After each band change fine 64 is measured first, so
    # the fine 0 window that a carry compares has had longer to settle.
    lowest = 2 ** COARSE_BITS - 1
    coarse, fine = [(0.0, lowest)], [(0.0, UNITS)]
    time = WARM_UP + CODE_SETTLE
    windows = [(lowest, UNITS, time, time + WINDOW)]
    time += WINDOW
    for index, code in enumerate(BAND_CODES):
        coarse.append((time, code))
        time += CODE_SETTLE * (2 if index == 0 else 1)
        windows.append((code, UNITS, time, time + WINDOW))
        time += WINDOW
        fine.append((time, 0))
        time += FINE_SETTLE
        windows.append((code, 0, time, time + WINDOW))
        time += WINDOW
        fine.append((time, UNITS))
    return coarse, fine, windows, time


def step_schedule(code):
    # one unit on and off at each end of the band
    sequence = [0, 1, 0, UNITS - 1, UNITS, UNITS - 1]
    settle = {0: STEP_WARM_UP, 3: 2 * STEP_SETTLE}
    fine, windows = [], []
    time = 0.0
    for index, units in enumerate(sequence):
        fine.append((time, units))
        time += settle.get(index, STEP_SETTLE)
        windows.append((code, units, time, time + STEP_WINDOW))
        time += STEP_WINDOW
    return [(0.0, code)], fine, windows, time


def transient_control(stop, data):
    return [
        "save v(tank_p) v(tank_n) i(vdd) i(vddf)",
        f"tran {TIME_STEP:g} {stop:.6g} 0 {TIME_STEP:g}",
        f"wrdata {data} v(tank_p) v(tank_n) i(vdd) i(vddf)",
    ]


def write_deck(path, lines, control):
    text = lines + rule("control") + [".control", "set num_threads=1"] + control + [".endc", ".end", ""]
    path.write_text("\n".join(text))


def run_ngspice(deck, log):
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent,
                                stdout=stream, stderr=subprocess.STDOUT)
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0 or "simulation interrupted" in text.lower() or "error:" in text.lower():
        raise MeasureError(f"ngspice failed on {deck.name}, see {log}")
    return text


# ----------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------

def load_waveforms(path):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.ndim != 2 or data.shape[1] < 8 or data.shape[0] < 100:
        raise MeasureError(f"{path} holds no usable transient")
    return {"time": data[:, 0], "tank_p": data[:, 1], "tank_n": data[:, 3],
            "i_dco": -data[:, 5], "i_driver": -data[:, 7]}


def window_figures(wave, start, stop):
    time = wave["time"]
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 50:
        raise MeasureError(f"window {start:.3g}-{stop:.3g} s holds too few points")
    differential = wave["tank_p"] - wave["tank_n"]
    crossings = rising_crossings(time[inside], differential[inside])
    frequency = frequency_from_crossings(crossings, MIN_CROSSINGS)
    half = crossings.size // 2
    drift = frequency_from_crossings(crossings[half:], 3) - frequency_from_crossings(crossings[:half + 1], 3)
    tank_p = wave["tank_p"][inside]
    return {
        "frequency": frequency,
        "drift": drift,
        "differential": 0.5 * (differential[inside].max() - differential[inside].min()),
        "amplitude": 0.5 * (tank_p.max() - tank_p.min()),
        "v_dc": float(np.mean(tank_p)),
        "i_dco": float(np.mean(wave["i_dco"][inside])),
        "i_driver": float(np.mean(wave["i_driver"][inside])),
        "step": (stop - start) / inside.sum(),
    }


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


def band_for_top(bands, target):
    # Highest coarse code whose band top is still at or above the target,
    # from a fit of 1/f^2 (linear in capacitance) over the measured tops.
    codes = np.array(sorted(bands))
    tops = np.array([bands[c][0] for c in codes])
    fit = np.polyfit(codes, 1.0 / tops ** 2, 2)
    grid = np.arange(2 ** COARSE_BITS)
    predicted = 1.0 / np.sqrt(np.polyval(fit, grid))
    above = grid[predicted >= target]
    if above.size == 0:
        raise MeasureError("no band reaches the top of the used range")
    return int(above.max())


def log(message):
    print(message, file=sys.stderr)


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def main():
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

    # bands, carries and C-V
    coarse, fine, windows, stop = band_schedule()
    groups = [("all", list(range(UNITS)))]
    deck = work / "dco_bands.sp"
    lines = bench_lines(env, "dco bands and carries", coarse, groups, fine) + cv_lines()
    write_deck(deck, lines, cv_control(vdd) + transient_control(stop, work / "dco_bands.txt"))
    text = run_ngspice(deck, work / "dco_bands.log")
    wave = load_waveforms(work / "dco_bands.txt")
    bands = {}
    for code, units, start, end in windows:
        figures = window_figures(wave, start, end)
        bands.setdefault(code, [None, None])[0 if units == 0 else 1] = figures["frequency"]
        log(f"band {code:3d} fine {units:2d}: {figures['frequency'] / 1e9:.6f} GHz, "
            f"drift {figures['drift'] / 1e3:+.1f} kHz, {figures['differential']:.3f} V")
    high = bands[0][0]
    low = bands[2 ** COARSE_BITS - 1][1]
    overlap = worst_overlap_pct({c: bands[c] for c in BAND_CODES}, CARRIES)
    voltage, c_on, c_off = parse_cv(text, vdd)

    # fine step at the top of the used range
    code = band_for_top({c: bands[c] for c in BAND_CODES}, TOP_OF_RANGE)
    log(f"fine step measured in band {code}")
    coarse, fine, windows, stop = step_schedule(code)
    groups = [("first", [0]), ("middle", list(range(1, UNITS - 1))), ("last", [UNITS - 1])]
    deck = work / "dco_step.sp"
    lines = bench_lines(env, "dco fine step", coarse, groups, fine)
    write_deck(deck, lines, transient_control(stop, work / "dco_step.txt"))
    run_ngspice(deck, work / "dco_step.log")
    wave = load_waveforms(work / "dco_step.txt")
    figures = [window_figures(wave, start, end) for _, _, start, end in windows]
    for (_, units, _, _), item in zip(windows, figures):
        log(f"step window fine {units:2d}: {item['frequency'] / 1e9:.7f} GHz, "
            f"drift {item['drift'] / 1e3:+.2f} kHz")
    steps = [step_between(*(f["frequency"] for f in figures[0:3])),
             step_between(*(f["frequency"] for f in figures[3:6]))]
    log(f"fine steps: {steps[0] / 1e3:.2f} kHz at 0 to 1, {steps[1] / 1e3:.2f} kHz at 63 to 64")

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

    results = {
        "low_ghz": low / 1e9,
        "high_ghz": high / 1e9,
        "overlap_pct": overlap,
        "fine_step_khz": max(steps) / 1e3,
        "fine_step_pred_khz": predicted / 1e3,
        "amplitude_v": top["differential"],
        "tail_ma": top["i_dco"] * 1e3,
        "power_mw": (top["i_dco"] + top["i_driver"]) * vdd * 1e3,
    }
    for name, value in results.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        log(f"dco bench: {error}")
        sys.exit(1)
