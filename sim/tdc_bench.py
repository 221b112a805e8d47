#!/usr/bin/env python3
# ----------------------------------------------------------------------
# tdc_bench.py    Vernier TDC code widths, offset, range and trim
# ----------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_measure  # noqa: E402
import tdc_crossing  # noqa: E402
from spice_run import SHORT, SpiceError, print_cpu, rule, run_spice, set_priority, write_deck  # noqa: E402
from tdc_crossing import MeasureError  # noqa: E402

# ----------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------
TAPS          = 32
MIDDLE_CODES  = range(12, 21)
STEP_CODES    = range(2, 31)
SWEEP_PS      = [-150 + 12.5 * k for k in range(25)]
CENTRE_SHIFT  = 18e-12       # feedback edge ahead of the reference at the sweep centre
CAPTURE       = 4.5e-9       # falling ref_clk edge, after the rising one
RUN_TIME      = 5.6e-9
DITHER_TIME   = 2.5e-9
MAX_STEP      = 5e-12
DECISION_HELD = 4.0e-9
REF_EDGE      = 300e-12
FB_EDGE       = 30e-12
Q_LOAD        = "5f"
CLOCK_LOAD    = "30f"


def log(message):
    print(message, file=sys.stderr, flush=True)


# ----------------------------------------------------------------------
# Waveform measurement
# ----------------------------------------------------------------------

def crossing(time, value, level, rising=True, after=None):
    # first crossing in the given direction (after a time, if given), linearly interpolated
    try:
        edges = loop_measure.crossings(time, value, level, rising)
    except loop_measure.MeasureError as error:
        raise MeasureError(str(error)) from error
    if after is not None:
        edges = edges[edges > after]
    if edges.size == 0:
        raise MeasureError("edge not found")
    return float(edges[0])


def last_change(time, value, level):
    high = np.asarray(value) > level
    changed = np.nonzero(high[1:] != high[:-1])[0]
    return float(time[changed[-1] + 1]) if changed.size else float(time[0])


def bubbles(word):
    # a word is good when it reads 1...10...0 from tap 0
    word = [int(b) for b in word]
    code = sum(word)
    return int(sum(b != (k < code) for k, b in enumerate(word)) > 0)


# ----------------------------------------------------------------------
# Code widths
# ----------------------------------------------------------------------

def tap_brackets(delays, words):
    # Tap k reads high below its threshold. Returns, for every tap, the sweep
    # delays either side of its first fall and how often the tap changes.
    order = np.argsort(delays)
    delays = np.asarray(delays, dtype=float)[order]
    words = np.asarray(words, dtype=int)[order]
    brackets, flips = [], []
    for k in range(words.shape[1]):
        bits = words[:, k]
        changes = np.nonzero(bits[1:] != bits[:-1])[0]
        falls = [i for i in changes if bits[i] == 1]
        if bits[0] != 1 or bits[-1] != 0 or not falls:
            raise MeasureError(f"the sweep does not take tap {k} from high to low")
        brackets.append((delays[falls[0]], delays[falls[0] + 1]))
        flips.append(int(changes.size))
    return brackets, flips


def code_widths(thresholds):
    # width of code k (taps 0 to k-1 high) for k = 1 to 31, index 0 left unused
    thresholds = np.asarray(thresholds, dtype=float)
    widths = np.full(thresholds.size, np.nan)
    widths[1:] = thresholds[:-1] - thresholds[1:]
    return widths


def width_figures(widths):
    widths = np.asarray(widths, dtype=float)
    bounded = widths[1:]
    if not np.all(np.isfinite(bounded)):
        raise MeasureError("a code width is not finite")
    mean = float(np.mean(bounded))
    if mean <= 0:
        raise MeasureError("mean step is not positive")
    middle = widths[list(MIDDLE_CODES)]
    return {
        "step": float(np.max(widths[list(STEP_CODES)])),
        "mean_step": mean,
        "dnl": float(np.max(np.abs(bounded / mean - 1))),
        "mid_spread": float(np.max(np.abs(middle / mean - 1))) * 100,
        "missing": int(np.sum(bounded <= 0)),
        "widest": float(np.max(bounded)),
    }


def dither_trim(delays):
    # steps between the eight dither codes, and their mean
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (8,) or not np.all(np.isfinite(delays)):
        raise MeasureError("dither trim needs the finite delays of all eight codes")
    steps = np.diff(delays)
    if np.any(steps <= 0):
        raise MeasureError("dither trim is not monotonic")
    return steps, (delays[-1] - delays[0]) / 7


def latest_settling(conversions):
    # the last bit change of any conversion, from its own reference edge
    if not conversions:
        raise MeasureError("no conversion to judge")
    return max(max(c["settled"]) - c["ref"] for c in conversions)


def place_figures(thresholds):
    # code 16 centre and the distance to either saturated end, as fb-to-ref delay
    edges = np.asarray(thresholds, dtype=float)
    code16 = 0.5 * (edges[15] + edges[16])
    return code16, min(code16 - edges[-1], edges[0] - code16)


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def bus(name, count=TAPS):
    return " ".join(f"{name}{k}" for k in range(count))


def deck_lines(title, header, netlist):
    lines = [title]
    lines += rule("include")
    lines += [f".include {header}", f".include {netlist}"]
    lines += rule("options")
    lines += [".options method=trap klu"]

    lines += rule("sources")
    lines += ["vdd   VDD    0       {vdd}",
              "ven   en_s   0       {vdd}",
              "ren   en_s   bias_en 1k",
              f"vref  ref_s  0       pulse(0 {{vdd}} 0.05n {REF_EDGE:g} {REF_EDGE:g} 4.7n 10n)",
              "rref  ref_s  ref_in  50",
              f"vfb   fb_s   0       pulse(0 {{vdd}} 0.38n {FB_EDGE:g} {FB_EDGE:g} 4.97n 10n)",
              "rfb   fb_s   fb_clk  200"]
    for k in range(3):
        lines += [f"vd{k}   d{k}_s   0       0", f"rd{k}   d{k}_s   dither{k} 1k"]

    lines += rule("device under test")
    lines += ["xbias   bias_en ibias vbn vbp iduty VDD 0 bias",
              "xrefbuf ref_in ref_clk VDD 0 ref_buffer",
              f"xtdc    ref_clk fb_clk dither0 dither1 dither2 {bus('tdc_q')} vbn vbp VDD 0 tdc"]

    lines += rule("loads")
    lines += ["vib   ibias   ibias_d 0",
              "xib   ibias_d ibias_d 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58",
              "xid   iduty   iduty   0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58",
              f"cclk  ref_clk 0       {CLOCK_LOAD}"]
    lines += [f"cq{k:<3d} tdc_q{k:<3d} 0 {Q_LOAD}" for k in range(TAPS)]

    # Every latch starts high, so each cleared bit takes the slow path through xl1.
    lines += rule("latch state")
    lines += [f".ic v(tdc_q{k})=1.7 v(xtdc.xq{k}.qb)=0" for k in range(TAPS)]
    return lines


def centre_control(vdd):
    bits = " ".join(f"v(tdc_q{k})" for k in range(TAPS))
    taps = " ".join(tdc_crossing.tap_nodes())
    return ["set wr_singlescale",
            "set wr_vecnames",
            f"save v(ref_clk) v(fb_clk) {bits} {taps} vib#branch",
            "op",
            "print vib#branch",
            f"set vh = {0.5 * vdd:g}",
            f"set vs = {vdd:g}",
            "",
            "* sweep centred on the reference edge at the converter input",
            "tran 2p 1n 0 5p",
            "meas tran tr0 when v(ref_clk)=$vh rise=1",
            f"let fbt = tr0 - {CENTRE_SHIFT:g}",
            "set fb0 = $&fbt",
            "echo fb0 = $fb0",
            "destroy all"]


def conversion_control(name, shift):
    # The 5 ps maximum step is left to truncation-error control at the edges.
    bits = " ".join(f"v(tdc_q{k})" for k in range(TAPS))
    taps = " ".join(tdc_crossing.tap_nodes())
    return ["",
            f"let tfb = $fb0 + {shift:.6g}",
            f"alter @vfb[pulse] = [ 0 $vs $&tfb {FB_EDGE:g} {FB_EDGE:g} 4.97n 10n ]",
            f"tran 2p {RUN_TIME:g} 0 {MAX_STEP:g}",
            f"wrdata {name} v(ref_clk) v(fb_clk) {bits} {taps}",
            "destroy all"]


def sweep_control(vdd):
    lines = centre_control(vdd)
    for index, delay in enumerate(SWEEP_PS):
        lines += conversion_control(f"sweep{index}.txt", delay * 1e-12)

    lines += ["", f"alter @vfb[pulse] = [ 0 $vs $fb0 {FB_EDGE:g} {FB_EDGE:g} 4.97n 10n ]"]
    for code in range(8):
        lines += [f"alter vd{bit} dc = {'$vs' if (code >> bit) & 1 else '0'}" for bit in range(3)]
        lines += [f"tran 2p {DITHER_TIME:g} 0 {MAX_STEP:g}",
                  f"wrdata dither{code}.txt v(ref_clk) v(xtdc.cf0)",
                  "destroy all"]
    return lines


def parse_value(text, name):
    for line in text.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0] == name:
            return float(words[1])
    raise MeasureError(f"{name} was not printed")


def load_table(path, columns):
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != columns + 1 or data.shape[0] < 100:
        raise MeasureError(f"{path} holds no usable transient")
    return data


# ----------------------------------------------------------------------
# Conversion records
# ----------------------------------------------------------------------

def read_conversion(path, vdd):
    data = load_table(path, 2 + 3 * TAPS)
    time = data[:, 0]
    half = 0.5 * vdd
    ref = crossing(time, data[:, 1], half)
    feedback = crossing(time, data[:, 2], half)
    bits = data[:, 3:3 + TAPS]
    capture = ref + CAPTURE
    if capture > time[-1]:
        raise MeasureError(f"{path} ends before the capture edge")
    word = [int(np.interp(capture, time, bits[:, k]) > half) for k in range(TAPS)]
    settled = [last_change(time, bits[:, k], half) for k in range(TAPS)]
    start, stop = tdc_crossing.crossing_times(time, data[:, 3 + TAPS:], half, ref)
    return {"delay": feedback - ref, "word": word, "settled": settled, "ref": ref,
            "arrivals": start - stop, "clocks": stop - ref}


def read_dither(path, vdd):
    data = load_table(path, 2)
    ref = crossing(data[:, 0], data[:, 1], 0.5 * vdd)
    return crossing(data[:, 0], data[:, 2], 0.5 * vdd, after=ref) - ref


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def sweep(work, header, netlist, vdd, title):
    deck = work / "tdc_sweep.sp"
    write_deck(deck, deck_lines(title, header, netlist), sweep_control(vdd))
    outputs = [f"sweep{k}.txt" for k in range(len(SWEEP_PS))] + [f"dither{code}.txt" for code in range(8)]
    text, _ = run_spice(deck, work / "tdc_sweep.log", outputs=outputs)
    conversions = [read_conversion(work / f"sweep{k}.txt", vdd) for k in range(len(SWEEP_PS))]
    shifts = [c["delay"] - d * 1e-12 for c, d in zip(conversions, SWEEP_PS)]
    if np.ptp(shifts) > 0.5e-12:
        raise MeasureError("feedback edge does not follow the sweep")
    dither = [read_dither(work / f"dither{code}.txt", vdd) for code in range(8)]
    return {
        "ibias": parse_value(text, "vib#branch"),
        "fb0": parse_value(text, "fb0"),
        "input_offset": float(np.mean(shifts)),
        "conversions": conversions,
        "dither": dither,
    }


def centre(record):
    conversions = record["conversions"]
    return {"fb0": record["fb0"],
            "ref": min(c["ref"] for c in conversions),
            "clocks": np.max([c["clocks"] for c in conversions], axis=0)}


def crossing_thresholds(work, header, netlist, vdd, record):
    # offset from a short bisection at a few taps, then every tap from the sweep's crossing times
    conversions = record["conversions"]
    words = [c["word"] for c in conversions]
    skews = [c["delay"] for c in conversions]
    brackets, flips = tap_brackets(skews, words)
    shifts, _ = tap_brackets([d * 1e-12 for d in SWEEP_PS], words)
    taps = tdc_crossing.OFFSET_TAPS
    measured = tdc_crossing.offset_bisection(work, header, netlist, vdd, taps,
                                             brackets={k: shifts[k] for k in taps}, centre=centre(record))
    found = tdc_crossing.thresholds(skews, [c["arrivals"] for c in conversions], measured["offset"],
                                    brackets=brackets)
    intercept, slope = measured["line"]
    log("sense offsets (ps): " + " ".join(f"{k}:{o * 1e12:.2f}" for k, o in sorted(measured["offsets"].items()))
        + f"; line {intercept * 1e12:.2f} + {slope * 1e12:.3f} a tap, {measured['residual'] * 1e12:.2f} off it")
    log("neighbour disagreement (ps): " + " ".join(f"{v * 1e12:.2f}" for v in found["spread"]))
    moved = [f"{k}:{v * 1e12:.2f}" for k, v in enumerate(found["moved"]) if v]
    if moved:
        log("thresholds moved onto their sweep brackets (ps): " + " ".join(moved))
    return found["thresholds"], flips, measured


def bisected_thresholds(work, header, netlist, vdd, record, bisections):
    # every tap bisected on its own, for sense amplifiers with offsets of their own
    conversions = record["conversions"]
    words = [c["word"] for c in conversions]
    shifts, flips = tap_brackets([d * 1e-12 for d in SWEEP_PS], words)
    stops = tdc_crossing.read_stops(centre(record))
    plan = {k: (low, high, float(stops[k])) for k, (low, high) in enumerate(shifts)}
    reads = tdc_crossing.bisect(work, header, netlist, vdd, centre(record), plan, bisections,
                                name="tdc_bisection", title="TDC tap thresholds, every tap bisected")
    found = [tdc_crossing.bracket_threshold(low, high, reads[k]) for k, (low, high) in enumerate(shifts)]
    return np.asarray(found) + record["input_offset"], flips, reads


def run_bench(work, header, netlist, vdd, title="TDC code widths, offset, range and dither trim",
              bisections=tdc_crossing.BISECTIONS, every_tap=False):
    work.mkdir(parents=True, exist_ok=True)
    record = sweep(work, header, netlist, vdd, title)
    if every_tap:
        found, flips, _ = bisected_thresholds(work, header, netlist, vdd, record, bisections)
    else:
        found, flips, _ = crossing_thresholds(work, header, netlist, vdd, record)
    conversions = record["conversions"]
    widths = code_widths(found)
    figures = width_figures(widths)
    code16, reach = place_figures(found)
    figures.update({
        "widths": widths,
        "offset": code16,
        "range": reach,
        "latest": latest_settling(conversions),
        "bubbles": sum(bubbles(c["word"]) for c in conversions),
        "extra_flips": sum(f - 1 for f in flips),
        "codes": [sum(c["word"]) for c in conversions],
        "ibias": record["ibias"],
    })
    figures["dither_steps"], figures["dither_lsb"] = dither_trim(record["dither"])
    return figures


def report(figures):
    widths = figures["widths"]
    log("code widths (ps): " + " ".join(f"{k}:{widths[k] * 1e12:.2f}" for k in range(1, TAPS)))
    log("sweep codes: " + " ".join(f"{d:g}:{c}" for d, c in zip(SWEEP_PS, figures["codes"])))
    log("dither steps (ps): " + " ".join(f"{s * 1e12:.2f}" for s in figures["dither_steps"]))
    log(f"{figures['bubbles']} sweep words with bubbles, {figures['extra_flips']} extra tap changes, "
        f"{figures['missing']} missing codes")
    results = {
        "step_ps": figures["step"] * 1e12,
        "mean_step_ps": figures["mean_step"] * 1e12,
        "dnl_lsb": figures["dnl"],
        "mid_spread_pct": figures["mid_spread"],
        "offset_ps": figures["offset"] * 1e12,
        "range_ps": figures["range"] * 1e12,
        "latest_bit_ns": figures["latest"] * 1e9,
        "dither_lsb_ps": figures["dither_lsb"] * 1e12,
        "ibias_ua": figures["ibias"] * 1e6,
    }
    for name, value in results.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


def main():
    set_priority(SHORT)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        work = Path(os.environ["SIGNOFF_DIR"])
    except (KeyError, ValueError) as error:
        log(f"tdc bench: environment incomplete ({error})")
        return 2
    try:
        report(run_bench(work, header, netlist, vdd))
    except (MeasureError, SpiceError) as error:
        log(f"tdc bench: {error}")
        print_cpu()
        return 1
    print_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
