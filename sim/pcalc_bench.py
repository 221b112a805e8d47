#!/usr/bin/env python3
# ----------------------------------------------------------------------
# pcalc_bench.py    Period calculation against ngspice, ideal tank
# ----------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "sim"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from model.pcalc import period_single_ended, swing_single_ended  # noqa: E402
from spice_run import SpiceError, print_cpu, run_spice  # noqa: E402

# ----------------------------------------------------------------------
# Tank and sweep
# ----------------------------------------------------------------------
INDUCTANCE   = 10e-9
C_MAX        = 4e-12
C_MIN        = 1e-12
AMPLITUDE    = 0.5          # Amin, the amplitude of the all-Cmax sine
V_DC         = 0.9
V_SWITCH     = [round(0.20 + 0.05 * k, 3) for k in range(39)]

STEP_WIDTH   = 2e-3         # logistic width of the capacitance step
CHARGE_SCALE = 1e-12        # farads of the charge-integrating capacitor
TIME_STEP    = 1e-12
FIRST_RISE   = 2
CYCLES       = 20
STOP_TIME    = (FIRST_RISE + CYCLES + 2) * 2 * math.pi * math.sqrt(INDUCTANCE * C_MAX)


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def deck_text(v_switch, header=None, netlist=None):
    # The step capacitance is Cmin plus a charge (Cmax - Cmin) w softplus((v - Vs)/w),
    # written as a voltage on a 1 pF capacitor whose current is fed back into the
    # tank. The capacitor's own trapezoidal charge update then conserves charge,
    # which a ddt() in a B source does not. The charge at v = Vdc is taken off so
    # that the capacitor starts empty at every Vs.
    ratio = (C_MAX - C_MIN) / CHARGE_SCALE
    peak_current = AMPLITUDE * math.sqrt(C_MAX / INDUCTANCE)
    rule = "* " + "-" * 70

    def softplus(node):
        u = f"((v({node})-v(vs))/{STEP_WIDTH:g})"
        return f"(0.5*({u}+abs({u}))+ln(1+exp(-abs({u}))))"

    lines = ["pcalc ideal single-ended step-capacitor tank", ""]

    lines += [rule, "* include", rule]
    for path in (header, netlist):
        if path:
            lines.append(f".include {path}")
    lines.append("")

    lines += [rule, "* options", rule,
              ".options method=trap reltol=1e-6 abstol=1e-12 vntol=1e-7", ""]

    lines += [rule, "* sources", rule,
              f"vdc dc 0 {V_DC:g}",
              f"vs  vs 0 {v_switch[0]:g}", ""]

    lines += [rule, "* tank", rule,
              f"l1  tank dc {INDUCTANCE:g} ic={peak_current:.12g}",
              f"c1  tank 0  {C_MIN:g} ic={V_DC:g}",
              "",
              "* step charge",
              f"bq  q 0 v={ratio:g}*{STEP_WIDTH:g}*({softplus('tank')}-{softplus('dc')})",
              "vq  q s 0",
              f"cq  s 0 {CHARGE_SCALE:g} ic=0",
              "fq  tank 0 vq 1",
              ""]

    lines += [rule, "* control", rule, ".control",
              "set num_threads=1",
              "set numdgt=12"]
    last_rise = FIRST_RISE + CYCLES
    for k, vs in enumerate(v_switch):
        lines += [
            "",
            f"* Vs = {vs:.3f} V",
            f"alter vs dc = {vs:.6g}",
            f"tran {TIME_STEP:g} {STOP_TIME:g} 0 {TIME_STEP:g} uic",
            f"meas tran ta{k} when v(tank)={V_DC:g} rise={FIRST_RISE}",
            f"meas tran tb{k} when v(tank)={V_DC:g} rise={last_rise}",
            f"meas tran hi{k} max v(tank) from=$&ta{k} to=$&tb{k}",
            f"meas tran lo{k} min v(tank) from=$&ta{k} to=$&tb{k}",
            f"let pcalc_period_{k} = (tb{k} - ta{k}) / {CYCLES}",
            f"let pcalc_low_{k} = lo{k}",
            f"let pcalc_high_{k} = hi{k}",
            f"print pcalc_period_{k} pcalc_low_{k} pcalc_high_{k}",
            "destroy all",
        ]
    lines += ["", "quit", ".endc", "", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------

def parse_points(log_text, count):
    """Periods (s) and swings (V) of every tank, from the ngspice log."""
    points = {}
    pattern = re.compile(r"^pcalc_(period|low|high)_(\d+)\s*=\s*(\S+)\s*$")
    for line in log_text.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        name, k = match.group(1), int(match.group(2))
        try:
            value = float(match.group(3))
        except ValueError:
            raise ValueError(f"tank {k}: garbled measure in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"tank {k}: non-finite measure in {line.strip()!r}")
        points.setdefault(k, {})[name] = value
    missing = [k for k in range(count) if len(points.get(k, {})) != 3]
    if missing:
        raise ValueError(f"no measure for tanks {missing}")
    periods = [points[k]["period"] for k in range(count)]
    swings = [(points[k]["low"], points[k]["high"]) for k in range(count)]
    return periods, swings


def _as_values(name, values):
    try:
        values = [float(v) for v in values]
    except (TypeError, ValueError):
        raise ValueError(f"{name} holds a value that is not a number") from None
    if not values:
        raise ValueError(f"{name} is empty")
    if not all(math.isfinite(v) for v in values):
        raise ValueError(f"{name} holds a value that is not finite")
    return values


def worst_error_pct(predicted, measured):
    """Largest |predicted / measured - 1| in percent."""
    predicted = _as_values("predicted", predicted)
    measured = _as_values("measured", measured)
    if len(predicted) != len(measured):
        raise ValueError(f"{len(predicted)} predicted against {len(measured)} measured")
    if any(m <= 0 for m in measured):
        raise ValueError("a measured value is not positive")
    return max(abs(p / m - 1.0) for p, m in zip(predicted, measured)) * 100.0


def predicted_periods(v_switch, inductance=INDUCTANCE, c_min=C_MIN, c_max=C_MAX,
                      v_dc=V_DC, amplitude=AMPLITUDE, mirror=False):
    v_switch = _as_values("v_switch", v_switch)
    return [period_single_ended(inductance, c_min, c_max, vs, v_dc, amplitude, mirror)
            for vs in v_switch]


def error_pct(v_switch, measured, **tank):
    """Worst period error (%) of the model against measured periods (s)."""
    return worst_error_pct(predicted_periods(v_switch, **tank), measured)


def one_state(vs, v_dc=V_DC, amplitude=AMPLITUDE):
    # tank that never crosses Vs, with its capacitance
    a_max = amplitude * math.sqrt(C_MAX / C_MIN)
    if vs - v_dc <= -amplitude:
        return C_MAX
    if vs - v_dc >= a_max:
        return C_MIN
    return None


# ----------------------------------------------------------------------
# Reference table
# ----------------------------------------------------------------------

def write_table(path, v_switch, periods, swings):
    with open(path, "w") as table:
        table.write("# ngspice periods of the ideal single-ended tank\n")
        table.write("# generated by: python3 sim/pcalc_bench.py --table " + str(path) + "\n")
        table.write(f"# L = {INDUCTANCE:g} H, Cmax = {C_MAX:g} F, Cmin = {C_MIN:g} F, "
                    f"Amin = {AMPLITUDE:g} V, Vdc = {V_DC:g} V\n")
        table.write("v_switch_v,period_s,v_low_v,v_high_v\n")
        for vs, period, (low, high) in zip(v_switch, periods, swings):
            table.write(f"{vs:.3f},{period:.9e},{low:.6f},{high:.6f}\n")


def read_table(path):
    v_switch, periods = [], []
    with open(path) as table:
        rows = [line for line in table if line.strip() and not line.startswith("#")]
    if not rows or not rows[0].startswith("v_switch_v,"):
        raise ValueError(f"{path}: no header row")
    for row in rows[1:]:
        fields = row.strip().split(",")
        if len(fields) != 4:
            raise ValueError(f"{path}: garbled row {row.strip()!r}")
        v_switch.append(float(fields[0]))
        periods.append(float(fields[1]))
    return v_switch, periods


# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="period calculation against ngspice")
    parser.add_argument("--table", help="also write the measured periods to this file")
    args = parser.parse_args(argv)

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "pcalc")
    work.mkdir(parents=True, exist_ok=True)
    deck = work / "pcalc_tank.sp"
    log = work / "pcalc_tank.log"
    deck.write_text(deck_text(V_SWITCH, os.environ.get("SIGNOFF_HEADER"),
                              os.environ.get("SIGNOFF_NETLIST")))

    try:
        log_text, _ = run_spice(deck, log)
    except (OSError, SpiceError) as problem:
        print(problem, file=sys.stderr)
        return 1
    try:
        periods, swings = parse_points(log_text, len(V_SWITCH))
    except ValueError as problem:
        print(f"{problem}, see {log}", file=sys.stderr)
        return 1

    # period against the model
    error = error_pct(V_SWITCH, periods)

    # ends against 1/(2 pi sqrt(LC))
    end_errors = []
    for vs, period in zip(V_SWITCH, periods):
        capacitance = one_state(vs)
        if capacitance is not None:
            ideal = 2.0 * math.pi * math.sqrt(INDUCTANCE * capacitance)
            end_errors.append(abs(period / ideal - 1.0) * 100.0)

    # peak-to-peak swing against the model, which shows the energy held
    swing_errors = []
    for vs, (low, high) in zip(V_SWITCH, swings):
        model_low, model_high = swing_single_ended(INDUCTANCE, C_MIN, C_MAX, vs, V_DC, AMPLITUDE)
        swing_errors.append(abs((high - low) / (model_high - model_low) - 1.0) * 100.0)

    if args.table:
        write_table(args.table, V_SWITCH, periods, swings)

    print(f"error_pct = {error:.4g}")
    print(f"points = {len(V_SWITCH)}")
    print(f"end_points = {len(end_errors)}")
    print(f"end_error_pct = {max(end_errors):.4g}")
    print(f"swing_error_pct = {max(swing_errors):.4g}")
    print_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
