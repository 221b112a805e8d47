#!/usr/bin/env python3
# ----------------------------------------------------------------------
# pll_bench.py    Closed-loop bench on transistors with the logic
# ----------------------------------------------------------------------
import json
import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(1, str(pathlib.Path(__file__).resolve().parent.parent))
import loop_measure as measure  # noqa: E402
import tdc_crossing  # noqa: E402
from rtl_params import reset_value  # noqa: E402
from model.gain import gain_preset  # noqa: E402
from model.plant import BandMap  # noqa: E402
from model_agreement import (anchored_frequencies, fine_frequencies, nearest_mid_bank,  # noqa: E402
                             recentre_neighbour, run_band, step_aim, threshold_tdc)
from spice_run import CHAIN, print_cpu, run_spice, set_priority  # noqa: E402

ROOT = pathlib.Path.cwd()
RUN = pathlib.Path(os.environ["SIGNOFF_DIR"])
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
VDD = float(os.environ["SIGNOFF_VDD"])

F_TARGET = 3.2e9
REF_PERIOD = 10e-9
DCO_STEP = 6.25e-12
FIRST_EDGE = 8e-9
RESET_RELEASE = FIRST_EDGE - 1e-9
PHASE_STEPS = 6.0
SETTLE_CYCLES = 60
PHASE_STEP_AIM = 8.0
PHASE_STEP_LEAST = 6.0
PHASE_STEP_CYCLES = 15
SENSES = ((+1, "early"), (-1, "late"))
TAIL_CODE = reset_value("TAIL_RESET")
DCO_WARM_UP = 10e-9
OPEN_FROM = 20e-9
DCO_STOP = 20e-9
BIT_DECKS = ([(0, 0), (0, 64), (1, 0)], [(2, 0), (4, 0), (8, 0)], [(16, 0), (32, 0), (64, 0)])
FINE_CODES = [0, 16, 32, 48, 64]
FINE_DECKS = ([0, 16], [32, 48], [64])
START_SPLIT = 0.2
TAIL_START = 0.40

# Capture flop input (sky130_fd_sc_hd__dfrtn_1 D pin, 1.97 fF in the kit's tt Liberty)
TDC_LOAD = "2f"

# The bias and the DCO are enabled from the operating point, as preset,
# because the logic's outputs are unknown at the operating point.
ENABLES = "rbias_en avdd bias_en 1k\nrdco_en avdd dco_en 1k"
TDC_TMAX = 20e-12
REF_BUFFER_GUESS = 0.3e-9
BRIDGE_DELAY = 130e-12

# TDC conversions from below code 31 to above code 0 at every corner, in one deck, because the
# comparator reference's state, and with it the sense offset, differs by about 1 ps from deck to
# deck. Kickback from the neighbouring taps' decisions bends a conversion's estimate of a threshold
# by 2 ps or more once it lies 6 ps or more away near zero skew at ff_cold, where the codes are
# 6 ps wide, so the conversions lie half the tdc bench's 12.5 ps apart and a threshold is judged
# from those within that spacing.
TDC_SPACING = 6.25e-12
TDC_SKEWS = [-170e-12 + TDC_SPACING * index for index in range(45)]
TRIM_PAIR = 23
TRIM_DITHER = 7
DITHER_LEAD = 2.5e-9

# The earliest start taps rise before the reference crosses mid-supply at the pins.
TAP_LOOKBACK = 2e-9

REVISION = None

# div16's output flop, its clock phase and the TDC start driver
FB_STAGE       = ("xk1n", "xk1p", "xf1", "xo1n", "xo1p", "xo2n", "xo2p", "xwf")
FB_STAGE_NODES = {"d2": "fb_d2", "d2_b": "fb_d2_b", "next": "fb_next", "hold": "avss", "hold_b": "avdd",
                  "retimed": "fb_retimed", "start_b": "fb_start_b", "fb_clk": "fb_clk",
                  "vdd": "avdd", "vss": "avss"}
FB_CLOCK_EDGE  = 30e-12
FB_CLEAR       = 3e-9

# d2 leads fb_clk's mid-supply crossing by about 195 ps at tt, and the reference buffer
# runs 37 ps behind REF_BUFFER_GUESS, so this lead puts the measured skews on the aimed
# ones there.
FB_STAGE_GUESS = 158e-12


def log(text):
    print(text, file=sys.stderr, flush=True)


def bus(name, count, reverse=False):
    order = range(count - 1, -1, -1) if reverse else range(count)
    return " ".join(f"{name}{index}" for index in order)


# ----------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------
def ngspice(name, text, outputs):
    """One run in its own folder, so that runs can go side by side; returns its CPU seconds.

    ngspice exits 0 after a wrdata of a missing vector, so the outputs are
    removed first, to avoid reading an earlier run's table.
    """
    folder = RUN / name
    folder.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    _, cpu = run_spice(deck)
    return cpu


def save(vectors):
    """save card for the written vectors, a difference saving both its nodes."""
    names = [name for vector in vectors for name in re.findall(r"[vi]\([^()]*\)", vector)]
    return "save " + " ".join(dict.fromkeys(names))


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = pathlib.Path(path).read_text().split("\n")
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 2:
        raise RuntimeError(f"{path}: garbled table")
    return {name: data[:, column] for column, name in enumerate(names)}


def header(title):
    """Deck head. Supply nets are avdd and avss because ngspice replaces a node
    named like the parameter vdd past the 100th node of an instance line."""
    return f"""{title}
.include {HEADER}
.include {NETLIST}
.include {ROOT}/spice/coil_pi.sp
.include {ROOT}/spice/eskstepclock.sp
.options method=trap klu
.param vdd={VDD}
vdd avdd 0 {{vdd}}
vss avss 0 0
"""


def start_condition(dco="xdco"):
    """The tank starts split by START_SPLIT about mid-supply, so no source acts on it.

    The tail node starts near its level in oscillation (0.34 to 0.42 V over the
    tail codes and corners in the dco bench). From its resting level it takes
    about 20 ns to settle and moves the frequency by up to 0.9 MHz on the way.
    """
    return (f".ic v(tank_p)={VDD / 2 + START_SPLIT / 2:.4f} v(tank_n)={VDD / 2 - START_SPLIT / 2:.4f} "
            f"v({dco}.tail)={TAIL_START:.4f}")


def static_code(prefix, count, value):
    lines = []
    for index in range(count):
        level = "avdd" if (value >> index) & 1 else "avss"
        lines.append(f"r{prefix}{index} {level} {prefix}{index} 1k")
    return "\n".join(lines)


def thermometer(prefix, count, value):
    return static_code(prefix, count, (1 << value) - 1)


# ----------------------------------------------------------------------
# DCO block runs
# ----------------------------------------------------------------------
def dco_deck(settings, stop):
    # The whole deck's d_cosim devices bring ngspice's trtol down to 1, and the
    # presets and fine table are carried there. At the default of 7 the block
    # DCO runs about 0.2 MHz off at tt from numerics alone.
    lines = [header("DCO runs for the loop presets"),
             ".options trtol=1",
             ".param " + " ".join(f"coarse_bit{bit}=0" for bit in range(7)),
             ".param " + " ".join(f"fine_unit{unit}=0" for unit in range(64)),
             ]
    for bit in range(7):
        lines.append(f"vc{bit} coarse{bit}_src 0 {{coarse_bit{bit}*vdd}}")
        lines.append(f"rc{bit} coarse{bit}_src coarse{bit} 1k")
    for unit in range(64):
        lines.append(f"vf{unit} fine{unit}_src 0 {{fine_unit{unit}*vdd}}")
        lines.append(f"rf{unit} fine{unit}_src fine{unit} 1k")
    lines += [static_code("tail", 4, TAIL_CODE),
              "ren dco_en avdd 1k", "rbias bias_en avdd 1k", "rhold div_hold avss 1k", "rmon mon_en avss 1k",
              "xcoil coil_p coil_n avss coil_pi",
              f"xdco coil_p coil_n tank_p tank_n {bus('fine_sd', 64)} {bus('coarse', 7)} {bus('tail', 4)}"
              " dco_en ibias avdd avss dco",
              f"xfine_driver {bus('fine', 64)} {bus('fine_sd', 64)} avdd avss dco_fine_driver",
              "xbuffer tank_p tank_n fbk_p fbk_n out_p out_n avdd avss dco_buffer",
              "xdiv2 fbk_p fbk_n div_hold d2 avdd avss div2_tspc",
              "xout_div2 out_p out_n mon_en clk_out mon_clk avdd avss out_div2",
              "cspine clk_out avss 200f",
              "xbias bias_en ibias vbn vbp iduty avdd avss bias",
              "xduty_load iduty iduty avss avss sky130_fd_pr__nfet_01v8 w=10 l=1",
              start_condition(),
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, (band, fine) in enumerate(settings):
        values = [f"coarse_bit{bit}={(band >> bit) & 1}" for bit in range(7)]
        values += [f"fine_unit{unit}={1 if unit < fine else 0}" for unit in range(64)]
        lines += [f"alterparam {value}" for value in values]
        # reset drops the save list, so it follows every reset
        lines += ["reset", save(["v(tank_p)-v(tank_n)"]), f"tran {DCO_STEP} {stop} 0 {DCO_STEP}",
                  f"wrdata dco{index}.dat v(tank_p)-v(tank_n)", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def dco_frequencies(settings, name):
    ngspice(name, dco_deck(settings, DCO_STOP), [f"dco{index}.dat" for index in range(len(settings))])
    result = []
    for index in range(len(settings)):
        table = read_table(RUN / name / f"dco{index}.dat")
        time = table["time"]
        value = table[[key for key in table if key != "time"][0]]
        edges = measure.crossings(time, value, 0.0)
        result.append(measure.mean_frequency(edges, DCO_WARM_UP, time[-1]))
    return result


def dco_runs(pool, name, decks):
    """Frequencies of every (band, fine) setting, one deck of runs per list, side by side."""
    jobs = [pool.submit(dco_frequencies, settings, f"{name}{index}") for index, settings in enumerate(decks)]
    return [frequency for job in jobs for frequency in job.result()]


def band_map(pool):
    """Band 0 at both fine ends and each coarse bit alone at fine 0, the law that places
    every band, and the band whose mid code lies nearest the target."""
    highest, fine_top, *bits = dco_runs(pool, "dco_bits", BIT_DECKS)
    coarse, fine, _ = measure.band_map_fit(highest, bits, 0, (highest, fine_top))
    law = BandMap(highest, coarse, fine)
    band, fine_code = law.nearest(F_TARGET)
    log(f"band map: band 0 from {highest / 1e9:.5f} to {fine_top / 1e9:.5f} GHz, bits "
        f"{np.round(np.array(bits) / 1e9, 5)} GHz, band {band} at fine {fine_code} nearest the target")
    return {"highest": highest, "bits": bits, "band": band, "fine": fine_code}


def fine_table(pool, band):
    """Frequency of the band at fine codes 0, 16, 32, 48 and 64, and its fine code at the
    target, None where the band does not reach it."""
    table = dco_runs(pool, f"dco_band{band}_", [[(band, code) for code in deck] for deck in FINE_DECKS])
    lock = fine_for(FINE_CODES, table, F_TARGET) if min(table) < F_TARGET < max(table) else None
    log(f"band {band}, fine table {[f'{f / 1e9:.5f}' for f in table]} GHz, "
        + (f"lock code {lock:.2f}" if lock is not None else f"short of {F_TARGET / 1e9:g} GHz"))
    return table, lock


def preset_band(pool, bands):
    """Of the band map's band and its neighbour toward mid-bank, the one whose measured lock
    code lies nearer code 32, as the logic's re-centring places it, and the fine table and
    lock code of both."""
    band = bands["band"]
    tables, locks = {}, {}
    tables[band], locks[band] = fine_table(pool, band)

    # A band short of the target still gives the side, its code clamped at the end it misses.
    neighbour = recentre_neighbour(band, fine_for(FINE_CODES, tables[band], F_TARGET))
    if neighbour is not None:
        tables[neighbour], locks[neighbour] = fine_table(pool, neighbour)
    chosen = nearest_mid_bank(locks)
    log(f"preset band {chosen} at lock code {locks[chosen]:.2f}, of "
        + ", ".join(f"band {key} at {'none' if code is None else f'{code:.2f}'}" for key, code in locks.items()))
    return chosen, {band: (tables[band], locks[band]) for band in tables}


def band_gain(table, lock, step):
    """Local fine step at the lock code and the GAIN preset it gives."""
    fine_step = measure.local_fine_step(FINE_CODES, table, lock)
    return fine_step, gain_preset(fine_step, step, F_TARGET, REF_PERIOD)


def fine_for(codes, table, frequency):
    """Fine code at which the piecewise-linear table reaches frequency."""
    order = np.argsort(table)
    return float(np.interp(frequency, np.asarray(table)[order], np.asarray(codes, float)[order]))


# ----------------------------------------------------------------------
# TDC block runs
# ----------------------------------------------------------------------
def feedback_stage():
    """div16's output flop, clock phase and output stage as the netlist gives them, with
    d2 and the flop's data driven from the deck and the hold released."""
    text = pathlib.Path(NETLIST).read_text().replace("\n+", " ")
    found = re.search(r"^\.subckt\s+div16\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise RuntimeError(f"{NETLIST} holds no div16")
    lines = []
    for line in found.group(0).splitlines():
        words = line.split()
        if not words or words[0].lower() not in FB_STAGE:
            continue
        nodes = 1
        while nodes < len(words) and words[nodes].lower() in FB_STAGE_NODES:
            nodes += 1
        lines.append(" ".join([f"{words[0]}_fb", *(FB_STAGE_NODES[word.lower()] for word in words[1:nodes]),
                               *words[nodes:]]))
    if len(lines) != len(FB_STAGE):
        raise RuntimeError(f"div16 in {NETLIST} holds {len(lines)} of the {len(FB_STAGE)} devices "
                           f"from d2 to fb_clk")
    return "\n".join(lines)


def rise_times(time, value):
    """10 to 90% time of every rising edge, from the last 10% crossing before each 90% one."""
    low = measure.crossings(time, value, 0.1 * VDD)
    high = measure.crossings(time, value, 0.9 * VDD)
    return np.array([end - low[low < end][-1] for end in high if np.any(low < end)])


def clock_pulse(at):
    return [f"{at:.6e} 0", f"{at + FB_CLOCK_EDGE:.6e} {VDD}",
            f"{at + 0.3e-9:.6e} {VDD}", f"{at + 0.3e-9 + FB_CLOCK_EDGE:.6e} 0"]


def tdc_deck(conversions, title):
    """The reference buffer, bias and TDC at 100 MHz, one conversion a cycle at its
    feedback skew and dither code. The first conversion after the operating point reads
    about two codes high, so every deck starts with a warm-up conversion like its first."""
    conversions = [conversions[0]] + list(conversions)

    # d2 edges, one with the flop's data high for every conversion and one 5 ns later with
    # it low; the first edge clears the flop, which the operating point can leave set
    clock = ["0 0"] + clock_pulse(FB_CLEAR)
    data = ["0 0"]
    for cycle, (skew, _) in enumerate(conversions):
        edge = FIRST_EDGE + cycle * REF_PERIOD + REF_BUFFER_GUESS + skew - FB_STAGE_GUESS
        clock += clock_pulse(edge) + clock_pulse(edge + 5e-9)
        data += [f"{edge - 1e-9:.6e} 0", f"{edge - 1e-9 + FB_CLOCK_EDGE:.6e} {VDD}",
                 f"{edge + 1e-9:.6e} {VDD}", f"{edge + 1e-9 + FB_CLOCK_EDGE:.6e} 0"]

    # dither codes change in the low half of the reference, after the capture
    dither = []
    for bit in range(3):
        levels = ["0 0"]
        for cycle, (_, code) in enumerate(conversions):
            at = FIRST_EDGE + cycle * REF_PERIOD - DITHER_LEAD
            level = VDD if (code >> bit) & 1 else 0.0
            levels += [f"{at:.6e} {levels[-1].split()[1]}", f"{at + 50e-12:.6e} {level}"]
        dither.append(f"vd{bit} dither{bit}_src 0 pwl(" + " ".join(levels) + ")\n"
                      f"rd{bit} dither{bit}_src dither{bit} 1k")

    # The settling run's d_cosim devices bring ngspice's trtol down to 1. At the
    # default of 7 the code-16 centre at ff_cold sat 5 ps early against that run.
    # fb_clk comes through div16's own output flop and stage, because the edge rate
    # at the start line moves the thresholds. A fixed ramp through 1.2 kohm gave 42 ps
    # at tt, and the stage alone on a 40 ps ramp 28 ps, where the whole deck gives 30 ps.
    lines = [header(title),
             ".options trtol=1",
             reference(0.0),
             "vclock fb_d2 0 pwl(" + " ".join(clock) + ")",
             "vnext fb_next 0 pwl(" + " ".join(data) + ")",
             feedback_stage(),
             *dither,
             "rbias bias_en avdd 1k",
             "xref_buffer ref_in ref_clk avdd avss ref_buffer",
             f"xtdc ref_clk fb_clk {bus('dither', 3)} {bus('tdc_q', 32)} vbn vbp avdd avss tdc",
             "xbias bias_en ibias vbn vbp iduty avdd avss bias",
             "xdco_load ibias ibias avss avss sky130_fd_pr__nfet_01v8 w=10 l=1",
             "xduty_load iduty iduty avss avss sky130_fd_pr__nfet_01v8 w=10 l=1",
             ]
    lines += [f"cq{bit} tdc_q{bit} avss {TDC_LOAD}" for bit in range(32)]
    stop = FIRST_EDGE + (len(conversions) - 0.4) * REF_PERIOD
    written = (["v(ref_clk)", "v(fb_clk)"] + [f"v(tdc_q{bit})" for bit in range(32)]
               + tdc_crossing.tap_nodes())
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              save(written),
              f"tran 2p {stop} 0 {TDC_TMAX}",
              "wrdata tdc.dat " + " ".join(written),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tdc_conversions(name, conversions):
    """Measured skew (fb after ref), word, and arrival differences of the taps of every
    conversion after the warm-up, and the reference buffer delay."""
    ngspice(name, tdc_deck(conversions, f"TDC conversions {name}"), ["tdc.dat"])
    table = read_table(RUN / name / "tdc.dat")
    time = table["time"]
    ref = measure.crossings(time, table["v(ref_clk)"], VDD / 2)
    capture = measure.crossings(time, table["v(ref_clk)"], VDD / 2, rising=False)
    fb = measure.crossings(time, table["v(fb_clk)"], VDD / 2)
    count = len(conversions) + 1
    if ref.size < count or fb.size < count or capture.size < count:
        raise RuntimeError(f"{name}: missing reference or feedback edges")
    bits = [table[f"v(tdc_q{bit})"] for bit in range(32)]
    waves = np.column_stack([table[node] for node in tdc_crossing.tap_nodes()])
    records = []
    for index in range(1, count):
        word = [int(np.interp(capture[index], time, bit) > VDD / 2) for bit in bits]
        records.append({"skew": fb[index] - ref[index], "word": word,
                        "arrivals": tdc_crossing.arrivals(time, waves, VDD / 2, ref[index] - TAP_LOOKBACK)})
    buffer_delay = float(np.median(ref[:count] - FIRST_EDGE - REF_PERIOD * np.arange(count)))
    rise = rise_times(time, table["v(fb_clk)"])
    log(f"{name}: fb_clk rises in {np.median(rise) * 1e12:.1f} ps (10 to 90%, {rise.min() * 1e12:.1f} to "
        f"{rise.max() * 1e12:.1f} ps) and crosses mid-supply "
        f"{np.median(fb[:count] - ref[:count] - [skew for skew, _ in [conversions[0]] + list(conversions)]) * 1e12:+.1f} ps "
        f"off its aimed skew")
    return records, buffer_delay, float(np.median(rise))


def tdc_runs(pool):
    """Every tap's threshold from crossing times, the sense amplifiers' offset line from
    the conversions' own words, and the trim step from two conversions alike but for the
    dither code."""
    conversions = [(skew, 0) for skew in TDC_SKEWS] + [(TDC_SKEWS[TRIM_PAIR], TRIM_DITHER)]
    records, buffer_delay, fb_rise = tdc_conversions("tdc_conversions", conversions)
    plain, trimmed = records[:-1], records[-1]
    skews = np.array([record["skew"] for record in plain])
    arrivals = np.array([record["arrivals"] for record in plain])
    words = np.array([record["word"] for record in plain])
    offset, intercept, slope, gap = measure.word_offset_line(arrivals, words)
    found = tdc_crossing.thresholds(skews, arrivals, offset, reach=TDC_SPACING)
    thresholds = found["thresholds"]
    if np.any(np.diff(thresholds) > 0):
        raise RuntimeError(f"TDC thresholds do not fall with the tap: {np.round(thresholds * 1e12, 1)} ps")

    # The conversion pair differs only in its dither code, so their arrival differences
    # differ by the trim alone.
    trim = float(np.mean(plain[TRIM_PAIR]["arrivals"] - trimmed["arrivals"])) / TRIM_DITHER
    step = float(thresholds[0] - thresholds[-1]) / 31
    lock_skew = float(0.5 * (thresholds[15] + thresholds[16]))
    bubbles = sum(int(any(bit != (k < sum(r["word"])) for k, bit in enumerate(r["word"]))) for r in records)
    log(f"TDC: sense offset {intercept * 1e12:.2f} ps at tap 0 and {slope * 1e12:+.3f} ps a tap, the words "
        f"{'within' if gap >= 0 else 'off'} it by {abs(gap) * 1e12:.2f} ps, conversions at "
        f"{np.round(skews * 1e12, 1)} ps, codes "
        f"{[sum(r['word']) for r in plain]}, widest spread {found['spread'].max() * 1e12:.2f} ps")
    log(f"TDC thresholds {np.round(thresholds * 1e12, 1)} ps of skew; mean step {step * 1e12:.3f} ps, "
        f"code 16 centred at fb - ref = {lock_skew * 1e12:.1f} ps, trim {trim * 1e12:.3f} ps a dither code, "
        f"{bubbles} words with bubbles, reference buffer {buffer_delay * 1e12:.0f} ps")
    return {"thresholds": thresholds, "step": step, "lock_skew": lock_skew, "trim": trim,
            "buffer_delay": buffer_delay, "bubbles": bubbles, "offset": offset, "fb_rise": fb_rise}


# ----------------------------------------------------------------------
# Loop runs
# ----------------------------------------------------------------------
def compile_logic(name, **parameters):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    (RUN / name).mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-o", str(RUN / name / f"{name}.vvp")]
    command += [f"-Ploop_logic.{key}={value}" for key, value in parameters.items()]
    command += [str(ROOT / "sim" / "loop_logic.sv")] + sources
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed: {result.stderr.strip()[:400]}")


LOGIC_OUT = (["fb_model", "lock", "div_hold", "dco_en", "bias_en", "mon_en"]
             + [f"tail{bit}" for bit in range(3, -1, -1)]
             + [f"coarse{bit}" for bit in range(6, -1, -1)]
             + [f"dither{bit}" for bit in range(2, -1, -1)]
             + [f"fine{unit}" for unit in range(63, -1, -1)])


def logic_block(name, analog_outputs):
    """The logic in d_cosim, its bridges, and a 1 kohm output resistance on each net."""
    inputs = "rst_src ref_clk " + bus("tdc_q", 32, reverse=True)
    digital_in = " ".join(f"d_{net}" for net in inputs.split())
    digital_out = " ".join(f"o_{net}" for net in LOGIC_OUT)
    levels = " ".join(f"l_{net}" for net in LOGIC_OUT)
    lines = [f"vrst rst_src 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 50e-12} {{vdd}})",
             f"ain [{inputs}] [{digital_in}] bridge_in",
             f"alogic [{digital_in}] [{digital_out}] logic",
             f"aout [{digital_out}] [{levels}] bridge_out",
             f".model bridge_in adc_bridge in_low={VDD / 2} in_high={VDD / 2} rise_delay=1p fall_delay=1p",
             f".model bridge_out dac_bridge out_low=0 out_high={VDD} t_rise=50p t_fall=50p",
             f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{name}.vvp\"] delay=100p"]
    for net in LOGIC_OUT:
        target = net if net in analog_outputs else f"open_{net}"
        lines.append(f"rl_{net} l_{net} {target} 1k")
        if target.startswith("open_"):
            lines.append(f"cl_{net} {target} avss 2f")
    return "\n".join(lines)


def reference(shift):
    """100 MHz reference through 50 ohm; every edge after the first moves by shift."""
    edges = [FIRST_EDGE] + [FIRST_EDGE + cycle * REF_PERIOD + shift for cycle in range(1, 200)]
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.6e} 0", f"{edge + 300e-12:.6e} {VDD}",
                   f"{edge + 5e-9:.6e} {VDD}", f"{edge + 5.3e-9:.6e} 0"]
    return "vref ref_src 0 pwl(" + " ".join(points) + ")\nrref ref_src ref_in 50"


def settling_run(step, lock_skew, buffer_delay, band, codes, table, gain):
    """Behavioural oscillator and dividers, transistor TDC, bias and reference buffer."""
    preset = fine_for(codes, table, F_TARGET)
    fine = int(round(preset))
    first_fb = FIRST_EDGE + REF_PERIOD + buffer_delay + lock_skew - PHASE_STEPS * step - BRIDGE_DELAY
    compile_logic("settle", BAND=band, FINE=fine, TAIL=TAIL_CODE, GAIN=gain,
                  LOOP=1, DITHER=1, BEHAVIOURAL=1, FIRST_EDGE=first_fb * 1e9,
                  F0=table[0], F16=table[1], F32=table[2], F48=table[3], F64=table[4])
    stop = FIRST_EDGE + (SETTLE_CYCLES + 1.6) * REF_PERIOD
    analog = {"fb_model", "dither0", "dither1", "dither2"}
    written = (["v(ref_clk)", "v(fb_clk)"] + [f"v(dither{bit})" for bit in range(3)]
               + [f"v(tdc_q{bit})" for bit in range(32)] + [f"v(open_fine{unit})" for unit in range(64)])
    lines = [header("Settling run of the loop"),
             reference(0.0),
             "xref_buffer ref_in ref_clk avdd avss ref_buffer",
             f"xtdc ref_clk fb_clk {bus('dither', 3)} {bus('tdc_q', 32)} vbn vbp avdd avss tdc",
             "xbias bias_en ibias vbn vbp iduty avdd avss bias",
             "xdco_load ibias ibias avss avss sky130_fd_pr__nfet_01v8 w=10 l=1",
             "xduty_load iduty iduty avss avss sky130_fd_pr__nfet_01v8 w=10 l=1",
             logic_block("settle", analog),
             ENABLES,
             "rfb fb_model fb_clk 200",
             tdc_load(),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             save(written),
             f"tran 2p {stop} 0 {TDC_TMAX}",
             "wrdata settle.dat " + " ".join(written),
             ".endc", ".end"]
    cpu = ngspice("settle", "\n".join(lines) + "\n", ["settle.dat"])
    table_out = read_table(RUN / "settle" / "settle.dat")
    return cycle_figures(table_out, step, lock_skew, "open_fine"), cpu, fine


def cycle_figures(table, step, lock_skew, fine_prefix):
    time = table["time"]
    ref = measure.crossings(time, table["v(ref_clk)"], VDD / 2)
    fb = measure.crossings(time, table["v(fb_clk)"], VDD / 2)
    ref = ref[1:]
    capture = ref + REF_PERIOD / 2
    capture = capture[capture < time[-1]]
    ref = ref[:capture.size]
    code = measure.thermometer_code(time, [table[f"v(tdc_q{bit})"] for bit in range(32)], capture, VDD)
    dither = measure.dither_value(time, [table[f"v(dither{bit})"] for bit in range(3)], ref - 0.2e-9, VDD)
    fine = measure.thermometer_code(time, [table[f"v({fine_prefix}{unit})"] for unit in range(64)],
                                    ref + 0.5e-9, VDD)
    nearest = np.array([fb[np.argmin(np.abs(fb - edge - lock_skew))] for edge in ref])
    true_error = (ref + lock_skew - nearest) / step
    return {"ref": ref, "fb": fb, "code": code, "dither": dither, "fine": fine, "skew": nearest - ref,
            "error": measure.phase_error(code, dither), "true_error": true_error}


def tdc_load():
    return "\n".join(f"cq{bit} tdc_q{bit} avss {TDC_LOAD}" for bit in range(32))


def whole_deck(name, band, fine, loop, shift, cycles, gain):
    """Every analog block on transistors, the logic in d_cosim."""
    compile_logic(name, BAND=band, FINE=fine, TAIL=TAIL_CODE, GAIN=gain,
                  LOOP=int(loop), DITHER=1, BEHAVIOURAL=0)
    stop = FIRST_EDGE + (cycles + 0.6) * REF_PERIOD + shift
    analog = set(LOGIC_OUT) - {"fb_model", "lock", "bias_en", "dco_en"}
    written = (["v(ref_clk)", "v(fb_clk)", "v(tank_p)-v(tank_n)", "i(vdd)", "v(div_hold)", "v(xtop.d2)"]
               + [f"v(dither{bit})" for bit in range(3)] + [f"v(tdc_q{bit})" for bit in range(32)]
               + [f"v(fine{unit})" for unit in range(64)])
    top = ("xtop ref_in clk_out mon_clk fb_clk ref_clk tank_p tank_n " + bus("tdc_q", 32) + " " + bus("fine", 64) + " "
           + bus("coarse", 7) + " " + bus("tail", 4) + " dco_en bias_en div_hold mon_en " + bus("dither", 3)
           + " " + bus("duty_code", 7) + " duty_int duty_chop duty_cmp avdd avss eskstepclock")
    # At ff_cold every stepping method fails on the whole top cell's operating point,
    # and ngspice's transient operating point then never settles, as the DCO runs;
    # 1 Gohm from every node to ground (under 2 nA a node) lets gmin stepping converge.
    # The logic's nets start from the bridges' 0 V, because holding them at their
    # presets at the operating point made every stepping method fail there again.
    lines = [header("Loop on transistors"),
             ".options rshunt=1e9",
             reference(shift),
             top,
             "cspine clk_out avss 200f",
             "cmon mon_clk avss 10f",
             "ccmp duty_cmp avss 5f",
             static_code("duty_code", 7, 0),
             "rint duty_int avss 1k",
             "rchop duty_chop avss 1k",
             tdc_load(),
             logic_block(name, analog),
             ENABLES,
             start_condition("xtop.xdco"),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             save(written),
             f"tran {DCO_STEP} {stop} 0 {DCO_STEP}",
             f"wrdata {name}.dat " + " ".join(written),
             ".endc", ".end"]
    cpu = ngspice(name, "\n".join(lines) + "\n", [f"{name}.dat"])
    table = read_table(RUN / name / f"{name}.dat")
    tank = [key for key in table if key.startswith("v(tank_p)")][0]
    table["dco_edges"] = measure.crossings(table["time"], table[tank], 0.0)
    return table, cpu


def open_loop(name, band, fine, gain):
    """DCO frequency from OPEN_FROM on, and the edges to place the feedback by.

    The logic's nets switch the DCO from band 0 at tail code 0 to the preset as
    the run starts, and the frequency settles over about 14 ns from there.
    """
    run, cpu = whole_deck(name, band, fine, loop=False, shift=0.0, cycles=2, gain=gain)
    ref = measure.crossings(run["time"], run["v(ref_clk)"], VDD / 2)
    fb = measure.crossings(run["time"], run["v(fb_clk)"], VDD / 2)
    frequency = measure.mean_frequency(run["dco_edges"], OPEN_FROM, run["time"][-1])
    rise = rise_times(run["time"], run["v(fb_clk)"])
    if rise.size == 0:
        raise RuntimeError(f"{name}: fb_clk never rose")
    return {"frequency": frequency, "ref": ref, "fb": fb, "cpu": cpu, "fb_rise": float(np.median(rise))}


def closed_loop(name, sense, aim, band, fine, shift, step, lock_skew, gain):
    run, cpu = whole_deck(name, band, fine, loop=True, shift=shift, cycles=PHASE_STEP_CYCLES + 1, gain=gain)
    cycles = cycle_figures(run, step, lock_skew, "fine")
    ref = cycles["ref"]
    dco = run["dco_edges"]
    acting = np.nonzero(cycles["fine"] != cycles["fine"][0])[0]
    if acting.size == 0:
        raise RuntimeError(f"{name}: the fine code never moved")
    first = max(int(acting[0]) - 1, 0)
    before = measure.mean_frequency(dco, ref[0], ref[first + 1])
    corrections = [measure.mean_frequency(dco, ref[index + 1], ref[index + 2]) - before
                   for index in range(first, ref.size - 2)]
    true_error = cycles["true_error"][first:first + len(corrections)]
    release = measure.crossings(run["time"], run["v(div_hold)"], VDD / 2, rising=False)
    if release.size != 1:
        raise RuntimeError(f"{name}: div_hold fell {release.size} times, not once")
    d2_rising = measure.crossings(run["time"], run["v(xtop.d2)"], VDD / 2)
    d2_falling = measure.crossings(run["time"], run["v(xtop.d2)"], VDD / 2, rising=False)
    restart = measure.restart_cycles(dco, d2_rising, d2_falling, cycles["fb"], release[0])
    periods = measure.count_errors(dco, cycles["fb"], ref)
    window = (run["time"] >= ref[-3]) & (run["time"] <= ref[-1])
    current = np.trapezoid(-run["i(vdd)"][window], run["time"][window]) / (ref[-1] - ref[-3])
    start = float(cycles["true_error"][first])
    log(f"{name}: release at {release[0] * 1e9:.3f} ns, {restart} DCO cycles to the first feedback "
        f"edge, {periods} period errors, error at the first correction {start:.2f} steps "
        f"(aimed at {sense * aim:g})")
    log(f"{name}: true error {np.round(cycles['true_error'], 2)}, corrections "
        f"{np.round(np.array(corrections) / 1e6, 2)} MHz, codes {cycles['code']}, CPU {cpu:.0f} s")
    if sense * start < PHASE_STEP_LEAST:
        raise RuntimeError(f"{name}: the run starts {start:.2f} steps off, not {PHASE_STEP_LEAST:g} or "
                           f"more {'early' if sense > 0 else 'late'}")
    return {"sign": measure.sign_errors(true_error, np.array(corrections)),
            "count": periods + (restart != 32), "restart": restart,
            "power": current * VDD * 1e3, "start": start, "cpu": cpu, "cycles": cycles}


def skew_at(opened, lock_skew, frequency):
    """The open run's feedback skew at its second reference edge, and the skew with the DCO at
    frequency instead, every DCO period up to that feedback edge scaled alike."""
    ref, fb = opened["ref"], opened["fb"]
    edge = fb[np.argmin(np.abs(fb - ref[1] - lock_skew))]
    return edge - ref[1], edge - ref[1] - edge * (frequency - opened["frequency"]) / opened["frequency"]


def transistor_runs(pool, opens, tables, tdc):
    """The early and late phase steps on the whole deck, side by side.

    Each run goes to the band that keeps the model's fine code inside the bank,
    the one nearest mid-bank where both do. An open run at the band's lock code
    gives the whole deck's own frequency there. The fine preset is taken from
    the block runs' table moved onto that point, and the feedback skew at the
    preset from the open run's skew, moved by the change of DCO period over the
    cycles that lead to that feedback edge.
    """
    step, lock_skew = tdc["step"], tdc["lock_skew"]
    model_tdc = threshold_tdc(tdc["thresholds"], step, tdc["trim"])
    reaching = {band: entry for band, entry in tables.items() if entry[1] is not None}
    gains = {band: band_gain(table, lock, step)[1].register for band, (table, lock) in reaching.items()}

    # band of each run, from the block runs' tables
    bands = {}
    for sense, name in SENSES:
        plans = {}
        for band, (table, lock) in reaching.items():
            _, span = step_aim(gains[band], fine_frequencies(FINE_CODES, table), model_tdc, lock_skew, step,
                               int(round(lock)), sense, PHASE_STEP_CYCLES, PHASE_STEP_AIM, PHASE_STEP_LEAST)
            plans[band] = (lock, span)
        bands[name] = run_band(plans)
        log(f"{name}: band {bands[name]}, of " + ", ".join(
            f"band {band} at lock code {lock:.2f} with fine code {low} to {high} in the model's runs"
            for band, (lock, (low, high)) in plans.items()))
        if bands[name] not in opens:
            band = bands[name]
            opens[band] = pool.submit(open_loop, f"open_band{band}", band, int(round(reaching[band][1])),
                                      reset_value("GAIN_RESET"))

    # The aim is cut, down to PHASE_STEP_LEAST, until the model's response keeps the
    # fine code clear of the bank's ends.
    jobs, plans = {}, {}
    for sense, name in SENSES:
        band, gain = bands[name], gains[bands[name]]
        table, lock = reaching[band]
        anchor_code = int(round(lock))
        opened = opens[band].result()
        anchored = np.asarray(table) + opened["frequency"] - np.interp(anchor_code, FINE_CODES, table)
        fine = int(np.clip(round(fine_for(FINE_CODES, anchored, F_TARGET)), 0, 64))
        f_preset = float(np.interp(fine, FINE_CODES, anchored))
        measured, skew = skew_at(opened, lock_skew, f_preset)
        log(f"{name}: open loop {opened['frequency'] / 1e9:.5f} GHz in band {band} at fine {anchor_code}, "
            f"skew {measured * 1e12:.1f} ps; fine preset {fine} at {f_preset / 1e9:.5f} GHz, "
            f"skew there {skew * 1e12:.1f} ps; fb_clk rises in {opened['fb_rise'] * 1e12:.1f} ps")
        frequency = anchored_frequencies(FINE_CODES, table, anchor_code, opened["frequency"])
        aim, (low, high) = step_aim(gain, frequency, model_tdc, lock_skew, step, fine, sense,
                                    PHASE_STEP_CYCLES, PHASE_STEP_AIM, PHASE_STEP_LEAST)
        log(f"{name}: aimed at {aim:g} steps, fine code {low} to {high} in the model's runs")
        shift = skew - (lock_skew - sense * aim * step)
        jobs[name] = pool.submit(closed_loop, name, sense, aim, band, fine, shift, step, lock_skew, gain)
        plans[name] = {"band": band, "gain": gain, "fine": fine, "table": list(table), "aim": aim,
                       "anchor": (anchor_code, opened["frequency"])}
    runs = {name: {**job.result(), **plans[name]} for name, job in jobs.items()}
    opened = {band: job.result() for band, job in opens.items()}
    return {"count": sum(run["count"] for run in runs.values()),
            "sign": sum(run["sign"] for run in runs.values()),
            "power": max(run["power"] for run in runs.values()),
            "runs": runs, "fb_rise": {band: run["fb_rise"] for band, run in opened.items()},
            "cpu": {"open": sum(run["cpu"] for run in opened.values()),
                    "early": runs["early"]["cpu"], "late": runs["late"]["cpu"]}}


# ----------------------------------------------------------------------
# Plant for the model
# ----------------------------------------------------------------------
def dco_plant(bands, band, table):
    """Band map from band 0 and each coarse bit alone at fine 0, and the measured band's ends."""
    highest, bits = bands["highest"], bands["bits"]
    coarse, fine, error = measure.band_map_fit(highest, bits, band, (table[0], table[-1]))
    log(f"band map: fine unit {fine:.3e} from band {band}, which the sum of bits places "
        f"{error / 1e6:+.2f} MHz from the measured one")
    return {"highest_hz": highest, "coarse": coarse.tolist(), "fine": fine, "fit_error_hz": error}


def plant_figures(bands, band, codes, table, tdc):
    """The corner's plant as the model takes it, written to plant.json in the run folder.
    The model reads thresholds as phase lead, reference minus feedback time."""
    plant = {"target_hz": F_TARGET, "reference_period_s": REF_PERIOD, "divide_ratio": 32,
             "tail_code": TAIL_CODE, "band": band, "fine_codes": codes, "fine_table_hz": table,
             "band_map": dco_plant(bands, band, table),
             "tdc": {"thresholds_s": (-np.asarray(tdc["thresholds"])).tolist(), "mean_step_s": tdc["step"],
                     "trim_step_s": tdc["trim"], "lock_skew_s": tdc["lock_skew"]}}
    (RUN / "plant.json").write_text(json.dumps(plant, indent=1) + "\n")
    return plant


# ----------------------------------------------------------------------
# Cold start of the logic around the measured plant
# ----------------------------------------------------------------------
COLD_START_FIGURES = ("lock_time_us", "gain_register", "loop_gain", "bandwidth_mhz", "peaking_db",
                      "band", "fine")


def cold_start():
    """The RTL's sequencer run from reset around plant.json, in its own subfolder."""
    from rtl_bench import run_cocotb

    folder = (RUN / "cold_start").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "cold_start.json"
    results.unlink(missing_ok=True)
    total, failed = run_cocotb(folder, "model_cases",
                               {"MODEL_PLANT": str((RUN / "plant.json").resolve()),
                                "MODEL_RESULTS": str(results)}, "cold_start.log")
    if not results.exists():
        raise RuntimeError("cocotb cold start left no results; see cold_start/cold_start.log")
    figures = json.loads(results.read_text())
    if total != 1:
        raise RuntimeError(f"cocotb ran {total} cold starts, not 1")
    log_band_search(figures.get("band_search"))
    if figures.get("locked") is False and figures.get("lock_time_us") is not None and failed:
        log(f"cold start: calibration ended in step {figures['step']} with STATUS "
            f"0x{figures['status']:02X} and no lock in {figures['run_cycles']} cycles, so "
            f"lock_time_us is the run's length, a lower bound")
        return figures
    if failed or not figures.get("passed"):
        raise RuntimeError(f"cold start failed: {figures.get('reason', 'no reason recorded')}")
    missing = [name for name in COLD_START_FIGURES if figures.get(name) is None]
    if missing:
        raise RuntimeError(f"cold start gave no {', '.join(missing)}")
    log(f"cold start: lock at {figures['lock_time_us']:.1f} us in band {figures['band']} "
        f"(nearest {figures['nearest_band']}), code {figures['fine']}, NORM gain "
        f"0x{figures['gain_register']:04X}, slope sum {figures['slope_sum']}, TRIM {figures['trim']}, "
        f"codes of {figures['code_width_ps']:.2f} ps, gain error {figures['gain_error_pct']:+.1f}%")
    return figures


def log_band_search(rows):
    """The DCO and clk_out frequencies from reset release to the first lock."""
    from cold_start import band_search_table

    if not rows:
        raise RuntimeError("the cold start recorded no band search")
    log("cold start: band search from reset release to the first lock, a row per band held")
    for line in band_search_table(rows):
        log(line)
    print(f"band_search_rows = {len(rows)}")


# ----------------------------------------------------------------------
# Jitter and spur through the model
# ----------------------------------------------------------------------
def noise_sources(band, fine):
    """DCO phase noise at the locked band and code, and the TDC's timing noise
    of one conversion, side by side in their own subfolders."""
    import dco_noise

    env = {"header": HEADER, "netlist": NETLIST, "vdd": VDD}
    folders = {name: RUN / name for name in ("dco_noise", "tdc_noise")}
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        dco_job = pool.submit(dco_noise.dco_estimate, env, folders["dco_noise"], TAIL_CODE, (band, fine))
        tdc_job = pool.submit(dco_noise.timing_noise_run, env, folders["tdc_noise"])
        figures, spectrum, cpu_dco = dco_job.result()
        tdc_sigma, cpu_tdc = tdc_job.result()
    log(f"noise runs: DCO CPU {cpu_dco:.0f} s, TDC CPU {cpu_tdc:.0f} s")
    return figures, spectrum, tdc_sigma, cpu_dco + cpu_tdc


def jitter_figures(plant, loop, spectrum, tdc_sigma):
    """Worst integrated jitter and spur of the model in lock over the target shares.

    The noisy runs carry the TDC's timing noise and white frequency noise on
    the DCO sized so that, through the loop's error transfer, it gives what
    the DCO's own L(f) gives. The spur comes from runs without noise.
    """
    import model_jitter as mj

    band, register, trim = loop["band"], loop["gain_register"], loop["trim"]
    carrier = plant["divide_ratio"] / plant["reference_period_s"]
    contributors = mj.linear_contributors(plant, register, loop["loop_gain"], band, trim,
                                          (spectrum["offset"], spectrum["phase_noise"]), tdc_sigma)
    kp, ki = mj.filter_gains(register)
    _, dco_side = mj.loop_transfers(kp, ki, loop["loop_gain"], 1 / plant["reference_period_s"])
    period_jitter = mj.equivalent_period_jitter(contributors["DCO"], carrier, dco_side)
    levels = mj.density_on(np.array([1e5, 1e6, 1e7]), spectrum["offset"], spectrum["phase_noise"])
    log("DCO phase noise " + ", ".join(f"{10 * np.log10(level):.1f} dBc/Hz at {offset:g} MHz"
                                       for offset, level in zip((0.1, 1, 10), levels)))
    for name, value in contributors.items():
        log(f"linear check, {name}: {value * 1e12:.3f} ps rms")
    log(f"linear check, total: {mj.total(contributors) * 1e12:.3f} ps rms; DCO as white FM of "
        f"{period_jitter * 1e15:.2f} fs a period in the model runs")

    quiet = mj.edge_figures(plant, mj.loop_parameters(plant, register, trim), band, carrier)
    noisy = mj.edge_figures(plant, mj.loop_parameters(plant, register, trim, tdc_noise=tdc_sigma,
                                                      dco_jitter=period_jitter), band, carrier)
    for (share, quiet_jitter, spur, at), (_, jitter, _, _) in zip(quiet, noisy):
        log(f"target moved {share:.1f} fine step: {jitter * 1e12:.3f} ps rms with noise, "
            f"{quiet_jitter * 1e12:.3f} ps from the quantizers alone, largest spur {spur:.1f} dBc at "
            f"{at / 1e6:.3f} MHz")
    log("jitter_ps and spur_dbc are estimates from simulated sensitivities and device noise through "
        "the edge-by-edge model, not from a noise simulation of the running circuit")
    return max(row[1] for row in noisy), max(row[2] for row in quiet)


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------
def main(model_only):
    global REVISION
    RUN.mkdir(parents=True, exist_ok=True)
    REVISION = revision()
    set_priority(CHAIN)
    try:
        run_bench(model_only)
    finally:
        print_cpu()


def run_bench(model_only):
    with ThreadPoolExecutor(max_workers=16) as pool:
        tdc_job = pool.submit(tdc_runs, pool)
        bands = band_map(pool)
        band, tables = preset_band(pool, bands)
        codes = FINE_CODES
        table, lock = tables[band]
        opens = {}
        if not model_only:
            opens[band] = pool.submit(open_loop, "open", band, int(round(lock)), reset_value("GAIN_RESET"))
        tdc = tdc_job.result()
        step, lock_skew = tdc["step"], tdc["lock_skew"]
        print(f"tdc_fb_rise_ps = {tdc['fb_rise'] * 1e12:.2f}")
        if model_only:
            plant = plant_figures(bands, band, codes, table, tdc)
            widths = np.diff(plant["tdc"]["thresholds_s"])
            print(f"tdc_mean_step_ps = {step * 1e12:.3f}")
            print(f"tdc_widest_middle_ps = {widths[11:20].max() * 1e12:.3f}")
            print(f"trim_step_ps = {tdc['trim'] * 1e12:.3f}")
            print(f"band_fit_error_mhz = {plant['band_map']['fit_error_hz'] / 1e6:.3f}")
        else:
            fine_step, preset = band_gain(table, lock, step)
            gain = preset.register
            log(f"GAIN preset 0x{gain:04X} from a fine step of {fine_step / 1e3:.1f} kHz and a TDC step of "
                f"{step * 1e12:.2f} ps, loop gain {preset.loop_gain:.4f} codes a unit")
            print(f"preset_fine_step_hz = {fine_step:.9g}")
            print(f"preset_tdc_step_s = {step:.9g}")
            settle_job = pool.submit(settling_run, step, lock_skew, tdc["buffer_delay"], band, codes, table, gain)
            transistors = transistor_runs(pool, opens, tables, tdc)
            settle, cpu_settle, fine = settle_job.result()

    if model_only:
        loop = cold_start()
        print(f"lock_time_us = {loop['lock_time_us']:.2f}")
        print(f"calibration_status = {loop['status']}")

        # With no lock there is no loop to measure, so the rows below are left
        # without a figure.
        if not loop["locked"]:
            return
        print(f"gain_register = {loop['gain_register']}")
        print(f"loop_gain = {loop['loop_gain']:.5f}")
        print(f"bandwidth_mhz = {loop['bandwidth_mhz']:.3f}")
        print(f"peaking_db = {loop['peaking_db']:.3f}")
        print(f"locked_band = {loop['band']}")
        print(f"locked_code = {loop['fine']}")

        # A kick fit that does not settle leaves the jitter and spur rows without a
        # figure, and so failed, while the rows above keep theirs.
        from dco_noise import MeasureError as NoiseFitError
        try:
            noise, spectrum, tdc_sigma, noise_cpu = noise_sources(loop["band"], loop["fine"])
            jitter, spur = jitter_figures(plant, loop, spectrum, tdc_sigma)
        except NoiseFitError as error:
            log(f"jitter estimate failed: {error}; jitter_ps and spur_dbc are not printed")
            return
        print(f"dco_pn_1mhz_dbc = {noise['dco_pn_1mhz_dbc']:.2f}")
        print(f"tdc_noise_fs = {tdc_sigma * 1e15:.1f}")
        print(f"jitter_ps = {jitter * 1e12:.4f}")
        print(f"spur_dbc = {spur:.2f}")
        print(f"noise_cpu_s = {noise_cpu:.1f}")
        return
    loop_figures(settle, cpu_settle, fine, transistors, tdc, codes, table, gain, fine_step, band)


def loop_figures(settle, cpu_settle, fine, transistors, tdc, codes, table, gain, fine_step, band):
    step, lock_skew = tdc["step"], tdc["lock_skew"]
    log(f"settling: from the TDC {np.round(settle['error'], 2)}, from the edges "
        f"{np.round(settle['true_error'], 2)}, CPU {cpu_settle:.0f} s")
    residual = measure.residual_steps(settle["true_error"])
    residual_tdc = measure.residual_steps(settle["error"])
    offset = measure.static_phase_offset(settle["skew"])
    runs = transistors["runs"]

    print(f"residual_steps = {residual:.4f}")
    print(f"residual_tdc_steps = {residual_tdc:.4f}")
    print(f"count_error = {transistors['count']}")
    print(f"sign_errors = {transistors['sign']}")
    print(f"power_mw = {transistors['power']:.3f}")
    print(f"restart_cycles_early = {runs['early']['restart']}")
    print(f"restart_cycles_late = {runs['late']['restart']}")
    print(f"start_error_early_steps = {runs['early']['start']:.3f}")
    print(f"start_error_late_steps = {runs['late']['start']:.3f}")
    print(f"spo_ps = {offset * 1e12:.3f}")
    print(f"tdc_step_ps = {step * 1e12:.3f}")
    print(f"tdc_bubbles = {tdc['bubbles']}")
    print(f"band = {band}")
    print(f"fine_preset_settle = {fine}")
    print(f"gain_preset = {gain}")
    print(f"fine_step_khz = {fine_step / 1e3:.2f}")
    print(f"settle_cpu_s = {cpu_settle:.1f}")
    for name, cpu in transistors["cpu"].items():
        print(f"{name}_cpu_s = {cpu:.1f}")
    print(f"open_runs = {len(transistors['fb_rise'])}")

    # model against the settling run
    from model_agreement import settling_agreement

    agreement = settling_agreement(settle, gain, codes, table, step, fine, REF_PERIOD)
    log(f"model agreement: first judged conversion {agreement.first}, dither from position "
        f"{agreement.dither_start}, step {agreement.step:.3f} steps, code 16 centred "
        f"{agreement.centre:.3f} steps off lock_skew in the run")
    try:
        uniform = settling_agreement(settle, gain, codes, table, step, fine, REF_PERIOD,
                                     in_run_centre=False)
        log(f"model agreement: {uniform.figure_pct:.2f}% with code 16 centred on lock_skew")
    except ValueError as error:
        log(f"model agreement: none with code 16 centred on lock_skew: {error}")
    log("model agreement: model " + " ".join(f"{value:5.2f}" for value in agreement.model[:20]))
    log("model agreement: run   " + " ".join(f"{value:5.2f}" for value in agreement.measured[:20]))
    print(f"settle_agreement_pct = {agreement.figure_pct:.3f}")

    # model against the whole deck's phase steps
    from model_agreement import inside_bank, phase_step_agreement

    print(f"fb_rise_ps = {transistors['fb_rise'][band] * 1e12:.2f}")
    figures = {}
    for name, run in runs.items():
        anchor_code, anchor_hz = run["anchor"]
        print(f"phase_step_{name}_band = {run['band']}")
        print(f"phase_step_{name}_lock_code = {anchor_code}")
        print(f"phase_step_{name}_fine_preset = {run['fine']}")
        print(f"phase_step_{name}_gain = {run['gain']}")
        print(f"phase_step_{name}_aim_steps = {run['aim']:g}")
        inputs = (run["gain"], anchor_code, anchor_hz, codes, run["table"], tdc["thresholds"], tdc["trim"],
                  lock_skew, step, run["fine"], REF_PERIOD)
        try:
            result = phase_step_agreement(run["cycles"], *inputs)
        except ValueError as error:
            log(f"phase step {name}: no comparison: {error}")
            continue
        figures[name] = result.figure_pct
        low, high = inside_bank(run["cycles"]["fine"], result.first)
        log(f"phase step {name}: {result.figure_pct:.2f}% from conversion {result.first}, first "
            f"correction {result.correction} cycles on, dither from position {result.dither_start}, "
            f"table moved {result.anchor_shift / 1e6:+.3f} MHz onto the open run, code 16 centred "
            f"{result.centre:.3f} steps off lock_skew, {100 * result.codes_read:.0f}% of codes read alike, "
            f"fine code {low} to {high} in the window")
        log(f"phase step {name}: model " + " ".join(f"{value:5.2f}" for value in result.model))
        log(f"phase step {name}: run   " + " ".join(f"{value:5.2f}" for value in result.measured))
        print(f"phase_step_{name}_pct = {result.figure_pct:.3f}")
        print(f"phase_step_{name}_anchor_shift_mhz = {result.anchor_shift / 1e6:.4f}")
        print(f"phase_step_{name}_codes_read_pct = {100 * result.codes_read:.1f}")
        print(f"phase_step_{name}_fine_low = {low}")
        print(f"phase_step_{name}_fine_high = {high}")

        # The block runs' own table, without the open run's anchor
        unanchored = list(inputs)
        unanchored[2] = float(np.interp(anchor_code, codes, run["table"]))
        try:
            plain = phase_step_agreement(run["cycles"], *unanchored)
            print(f"phase_step_{name}_unanchored_pct = {plain.figure_pct:.3f}")
        except ValueError as error:
            log(f"phase step {name}: no unanchored comparison: {error}")
    phase_step_record(runs, tdc)

    # Either run without a comparison leaves the row without a figure.
    worst = measure.worst_phase_step(figures, runs)
    if worst is not None:
        print(f"phase_step_error_pct = {worst:.3f}")


def phase_step_record(runs, tdc):
    """Everything the phase-step comparison takes, written to phase_steps.json in the run folder."""
    record = {"corner": os.environ.get("SIGNOFF_CORNER"), "commit": REVISION,
              "fine_codes": list(FINE_CODES), "tdc_thresholds_s": np.asarray(tdc["thresholds"]).tolist(),
              "trim_step_s": tdc["trim"], "lock_skew_s": tdc["lock_skew"], "tdc_step_s": tdc["step"],
              "reference_period_s": REF_PERIOD,
              "runs": {name: {"band": run["band"], "gain_register": run["gain"], "fine_preset": run["fine"],
                              "anchor_code": run["anchor"][0], "anchor_hz": run["anchor"][1],
                              "fine_table_hz": run["table"], "aim_steps": run["aim"],
                              **{key: np.asarray(run["cycles"][key]).tolist()
                                 for key in ("code", "dither", "fine", "true_error")}}
                       for name, run in runs.items()}}
    (RUN / "phase_steps.json").write_text(json.dumps(record, indent=1) + "\n")


def revision():
    """Commit of the worktree as the bench starts, marked dirty where it differs."""
    done = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty", "--abbrev=7"],
                          capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else None


if __name__ == "__main__":
    try:
        main(model_only="--model" in sys.argv[1:])
    except Exception as error:  # noqa: BLE001
        log(f"loop bench failed: {error}")
        sys.exit(1)
