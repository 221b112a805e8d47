# ----------------------------------------------------------------------
# tdc_crossing.py    TDC tap thresholds from crossing times
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_measure  # noqa: E402
from spice_run import run_spice, write_deck  # noqa: E402

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------
TAPS             = 32
OFFSET_TAPS      = (0, 8, 16, 24)
OWN_OFFSET_TAPS  = (0,)
BISECTIONS       = 5
REACH            = 12.5e-12     # conversions this near a threshold must agree
AGREEMENT        = 3.5e-12      # kickback lifts a by up to 2.8 ps near the threshold; 2.8 ps apart at ff_cold
BRACKET_SLACK    = 0.5e-12      # interpolation reads thresholds up to 0.47 ps late (ff_cold)
OFFSET_AGREEMENT = 0.5e-12      # twice the offset bracket of five reads
WIDEN            = 1.0e-12      # more than a bracket over 2**BISECTIONS, so reads fall either side
OFFSET_MARGIN    = 6.0e-12      # kickback, offset drift and a(d) slope between the initial read and a tap
READ_MARGIN      = 0.4e-9


class MeasureError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Crossing times
# ----------------------------------------------------------------------

def tap_nodes(instance="xtdc"):
    # start-line taps ds0 to ds31, then stop-line taps cf0 to cf31
    return ([f"v({instance}.ds{k})" for k in range(TAPS)]
            + [f"v({instance}.cf{k})" for k in range(TAPS)])


def first_rise(time, value, level, after):
    try:
        edges = loop_measure.crossings(time, value, level, rising=True)
    except loop_measure.MeasureError as error:
        raise MeasureError(str(error)) from error
    edges = edges[edges > after]
    if edges.size == 0:
        raise MeasureError(f"no rising edge after {after * 1e9:.3f} ns")
    return float(edges[0])


def crossing_times(time, waves, level, after):
    # rising crossings of ds0..31 and cf0..31 after the reference edge, s
    waves = np.asarray(waves, dtype=float)
    if waves.ndim != 2 or waves.shape[1] != 2 * TAPS:
        raise MeasureError(f"crossing times need {2 * TAPS} waves, got {waves.shape}")
    times = np.array([first_rise(time, waves[:, n], level, after) for n in range(2 * TAPS)])
    return times[:TAPS], times[TAPS:]


def arrivals(time, waves, level, after):
    # a_k = t(ds_k) - t(cf_k), s; tap k reads high while a_k is under the offset
    start, stop = crossing_times(time, waves, level, after)
    return start - stop


# ----------------------------------------------------------------------
# Thresholds
# ----------------------------------------------------------------------

def tap_offsets(offset):
    # one offset for every tap, or one each
    offset = np.asarray(offset, dtype=float)
    if offset.ndim == 0:
        offset = np.full(TAPS, float(offset))
    if offset.shape != (TAPS,) or not np.all(np.isfinite(offset)):
        raise MeasureError(f"offset must be finite, one value or {TAPS}")
    return offset


def estimates(skews, arrivals_table, offset):
    # theta_k from conversion j alone: d_j - a_jk + o_k, s
    skews = np.asarray(skews, dtype=float)
    table = np.asarray(arrivals_table, dtype=float)
    if table.ndim != 2 or table.shape != (skews.size, TAPS):
        raise MeasureError(f"arrival table is {table.shape}, expected ({skews.size}, {TAPS})")
    if not (np.all(np.isfinite(table)) and np.all(np.isfinite(skews))):
        raise MeasureError("skews or arrivals not finite")
    return skews[:, None] - table + tap_offsets(offset)[None, :]


def conversion_at(skews, skew):
    match = np.nonzero(np.abs(np.asarray(skews) - skew) < 1e-16)[0]
    if match.size != 1:
        raise MeasureError(f"no single conversion at skew {skew * 1e12:.3f} ps")
    return int(match[0])


def flip_pair(skews, column, offset):
    # adjacent conversions, in skew order, with a below and then above the offset
    order = np.argsort(skews)
    below = column[order] < offset
    for i in range(order.size - 1):
        if below[i] and not below[i + 1]:
            return int(order[i]), int(order[i + 1])
    return None


def thresholds(skews, arrivals_table, offset, tolerance=AGREEMENT, reach=REACH, brackets=None,
               slack=BRACKET_SLACK):
    """Tap thresholds in input skew d = t(fb_clk) - t(ref_clk), s; tap k reads high for d < theta_k.
    offset: s, one for every tap or one each.
    brackets: per tap, the skews of the conversions either side (a sweep's); without them a tap
    interpolates where its a crosses the offset, or else takes its nearest conversion's estimate.
    A threshold within slack outside its bracket is moved onto the bracket's end; farther fails.
    Returns thresholds, spread (ptp of the estimates within reach), the conversions used and
    moved (s, how far each threshold was moved onto its bracket)."""
    skews = np.asarray(skews, dtype=float)
    table = np.asarray(arrivals_table, dtype=float)
    guess = estimates(skews, table, offset)
    levels = tap_offsets(offset)
    found, spread, moved, used = np.zeros(TAPS), np.zeros(TAPS), np.zeros(TAPS), []
    for k in range(TAPS):
        column, level = table[:, k], levels[k]
        if brackets is not None:
            low, high = brackets[k]
            pair = conversion_at(skews, low), conversion_at(skews, high)
        else:
            pair = flip_pair(skews, column, level)

        # interpolated estimate equal to its own skew: where a(d) meets the offset
        if pair is not None:
            lo, hi = pair
            if column[hi] <= column[lo]:
                raise MeasureError(f"tap {k} arrival difference does not grow with the skew")
            theta = skews[lo] + (level - column[lo]) * (skews[hi] - skews[lo]) / (column[hi] - column[lo])
            if not skews[lo] - slack < theta < skews[hi] + slack:
                raise MeasureError(f"tap {k} threshold {theta * 1e12:.2f} ps left its bracket "
                                   f"({skews[lo] * 1e12:.2f}, {skews[hi] * 1e12:.2f}) ps")
            moved[k] = min(max(theta, skews[lo]), skews[hi]) - theta
            theta += moved[k]
            near = set(pair)
        else:
            nearest = int(np.argmin(np.abs(column - level)))
            theta = guess[nearest, k]
            near = {nearest}

        near |= set(np.nonzero(np.abs(skews - theta) <= reach)[0].tolist())
        near = sorted(near)
        if len(near) < 2:
            raise MeasureError(f"tap {k} has fewer than two conversions within "
                               f"{reach * 1e12:.1f} ps of its threshold")
        spread[k] = np.ptp(guess[near, k])
        if spread[k] > tolerance:
            raise MeasureError(f"conversions near tap {k} disagree on its threshold by "
                               f"{spread[k] * 1e12:.2f} ps (limit {tolerance * 1e12:.2f} ps)")
        found[k] = theta
        used.append(near)
    return {"thresholds": found, "spread": spread, "used": used, "moved": moved}


# ----------------------------------------------------------------------
# Offset from reads
# ----------------------------------------------------------------------

def initial_bracket(word, arrivals_row):
    # High taps have a < o and low taps a > o, so one conversion brackets the offset.
    word = np.asarray(word, dtype=int)
    row = np.asarray(arrivals_row, dtype=float)
    high, low = row[word == 1], row[word == 0]
    if high.size == 0 or low.size == 0:
        raise MeasureError("the initial read is saturated, so it does not bracket the offset")
    bounds = float(np.max(high)), float(np.min(low))
    if bounds[0] >= bounds[1]:
        raise MeasureError("the initial read's high taps do not all arrive before its low taps")
    return bounds


def offsets(reads, tolerance=OFFSET_AGREEMENT):
    """Offset o_k of each bisected tap, s, bracketed by the a of its high and low reads, and a
    line through them over the tap index; taps of OWN_OFFSET_TAPS keep their own. Every other
    bisected offset must lie within tolerance of the line. Returns offset (taps 0 to 31, s),
    offsets, bounds, line (o at tap 0, s, and s per tap) and residual (s)."""
    found, bounds = {}, {}
    for tap, tap_reads in reads.items():
        high = [r["arrival"] for r in tap_reads if r["high"]]
        low = [r["arrival"] for r in tap_reads if not r["high"]]
        if not high or not low:
            raise MeasureError(f"tap {tap} reads fall on one side only, so they do not bracket its offset")
        if max(high) >= min(low):
            raise MeasureError(f"tap {tap} read high at a larger arrival difference than it read low")
        bounds[tap] = max(high), min(low)
        found[tap] = 0.5 * (bounds[tap][0] + bounds[tap][1])

    # Each decision kicks the shared 2/3-supply reference down, by 67 mV over a conversion at tt,
    # so the offset grows along the line by about 0.22 ps a tap. Tap 0 decides before any kick.
    taps = np.array(sorted(k for k in found if k not in OWN_OFFSET_TAPS), dtype=float)
    if taps.size < 3:
        raise MeasureError(f"an offset line through {taps.size} taps cannot be checked; bisect three or more")
    values = np.array([found[int(k)] for k in taps])
    slope, intercept = np.polyfit(taps, values, 1)
    residual = float(np.max(np.abs(values - (intercept + slope * taps))))
    if residual > tolerance:
        raise MeasureError(f"tap offsets lie up to {residual * 1e12:.2f} ps from their line "
                           f"(limit {tolerance * 1e12:.2f} ps)")
    offset = intercept + slope * np.arange(TAPS)
    for k in OWN_OFFSET_TAPS:
        if k in found:
            offset[k] = found[k]
    return {"offset": offset, "offsets": found, "bounds": bounds,
            "line": (float(intercept), float(slope)), "residual": residual}


def bracket_threshold(low, high, tap_reads):
    # the sweep read high at low and low at high; reads narrow that
    below = [low] + [r["shift"] for r in tap_reads if r["high"]]
    above = [high] + [r["shift"] for r in tap_reads if not r["high"]]
    if max(below) >= min(above):
        raise MeasureError("reads of a tap do not order by skew")
    return 0.5 * (max(below) + min(above))


# ----------------------------------------------------------------------
# Bisection deck
# ----------------------------------------------------------------------

def read_file(tap, step):
    return f"read{tap}_{step}.txt"


def bisection_control(vdd, centre, plan, bisections):
    """The decision is read at the sense amplifier (rb above sb), which settles before a cleared
    output bit has fallen through the latch, so runs stop soon after the tap's clock. Every pass
    prints `read tap pass shift stop split`. A pass whose sense amplifier has not decided
    (|v(rb) - v(sb)| under VDD/2) runs again to the time the decision is held, and prints that
    read too."""
    # tdc_bench imports this module, so its deck is imported where a deck is built.
    import tdc_bench as bench

    nodes = " ".join(f"v(xtdc.xq{k}.sb) v(xtdc.xq{k}.rb) v(xtdc.ds{k}) v(xtdc.cf{k})" for k in plan)
    half = 0.5 * vdd
    held = centre["ref"] + bench.DECISION_HELD
    lines = ["set wr_singlescale", "set wr_vecnames", f"save v(ref_clk) v(fb_clk) {nodes}"]
    for tap, (low, high, stop) in plan.items():
        lines += ["", f"* tap {tap}", f"set low = {low:.9g}", f"set high = {high:.9g}"]
        split = [f"let sb = v(xtdc.xq{tap}.sb)",
                 f"let rb = v(xtdc.xq{tap}.rb)",
                 "let split = rb[length(rb) - 1] - sb[length(sb) - 1]"]
        for step in range(bisections):
            lines += ["let middle = 0.5*(($low) + ($high))",
                      "set shift = $&middle",
                      f"let tfb = {centre['fb0']:.9g} + middle",
                      f"alter @vfb[pulse] = [ 0 {vdd:g} $&tfb {bench.FB_EDGE:g} {bench.FB_EDGE:g} 4.97n 10n ]",
                      f"tran 2p {stop:.6g} 0 {bench.MAX_STEP:g}"]
            lines += split
            lines += [f"echo read {tap} {step} $shift {stop:.6g} $&split",
                      f"if abs(split) < {half:g}",
                      "  destroy all",
                      f"  tran 2p {held:.6g} 0 {bench.MAX_STEP:g}"]
            lines += ["  " + line for line in split]
            lines += [f"  echo read {tap} {step} $shift {held:.6g} $&split",
                      "end",
                      f"wrdata {read_file(tap, step)} v(ref_clk) v(fb_clk) v(xtdc.ds{tap}) v(xtdc.cf{tap})",
                      "if split > 0",
                      "  set low = $shift",
                      "else",
                      "  set high = $shift",
                      "end",
                      "destroy all"]
    return lines


def parse_reads(text, plan, bisections, vdd):
    """Reads of every pass from the log, decided here: high when v(rb) - v(sb) > VDD/2,
    low under -VDD/2. A pass whose last read is undecided fails, and so does one whose
    path differs from the one its decisions give. Returns {tap: [read, ...]}."""
    half = 0.5 * vdd
    printed = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "read":
            continue
        if len(words) != 6:
            raise MeasureError(f"unreadable read line: {line.strip()}")
        try:
            tap, step = int(words[1]), int(words[2])
            shift, stop, split = float(words[3]), float(words[4]), float(words[5])
        except ValueError as error:
            raise MeasureError(f"unreadable read line: {line.strip()}") from error
        printed.setdefault((tap, step), []).append({"shift": shift, "stop": stop, "split": split})

    extra = set(printed) - {(tap, step) for tap in plan for step in range(bisections)}
    if extra:
        raise MeasureError(f"reads of passes that were not planned: {sorted(extra)[:4]}")

    reads = {}
    for tap, (low, high, _) in plan.items():
        tap_reads = []
        for step in range(bisections):
            tries = printed.get((tap, step))
            if not tries:
                raise MeasureError(f"tap {tap} pass {step} printed no read")
            for first, later in zip(tries, tries[1:]):
                if abs(first["split"]) >= half:
                    raise MeasureError(f"tap {tap} pass {step} ran again after a decided read")
                if later["stop"] <= first["stop"]:
                    raise MeasureError(f"tap {tap} pass {step} ran again without a later stop")
            last = tries[-1]
            if abs(last["split"]) < half:
                raise MeasureError(f"tap {tap} pass {step} still undecided at {last['stop'] * 1e9:.3f} ns "
                                   f"(rb - sb = {last['split']:.3f} V)")
            middle = 0.5 * (low + high)
            if any(abs(t["shift"] - middle) > 1e-15 for t in tries):
                raise MeasureError(f"tap {tap} pass {step} read at {last['shift'] * 1e12:.3f} ps, "
                                   f"not at {middle * 1e12:.3f} ps")
            decided = last["split"] > 0
            tap_reads.append({"tap": tap, "pass": step, "shift": middle, "high": decided,
                              "stop": last["stop"], "tries": len(tries)})
            if decided:
                low = middle
            else:
                high = middle
        reads[tap] = tap_reads
    return reads


def read_arrivals(work, reads, vdd):
    # a of the tap and the input skew of every read, from its waveform file
    import tdc_bench as bench

    half = 0.5 * vdd
    for tap, tap_reads in reads.items():
        for read in tap_reads:
            data = bench.load_table(Path(work) / read_file(tap, read["pass"]), 4)
            time = data[:, 0]
            ref = first_rise(time, data[:, 1], half, time[0] - 1.0)
            read["skew"] = first_rise(time, data[:, 2], half, time[0] - 1.0) - ref
            read["arrival"] = (first_rise(time, data[:, 3], half, ref)
                               - first_rise(time, data[:, 4], half, ref))
    return reads


def bisect(work, header, netlist, vdd, centre, plan, bisections=BISECTIONS, name="tdc_offset",
           title="TDC sense-amplifier offset"):
    """Bisects the feedback-edge shift of each planned tap in one deck.
    centre: fb0 and ref, s (absolute times of the shift origin and the reference edge);
    plan: {tap: (low, high, stop)}, shifts from fb0 and the stop time, s. Returns parse_reads's
    reads with each read's skew and arrival difference added."""
    import tdc_bench as bench

    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    deck = work / f"{name}.sp"
    write_deck(deck, bench.deck_lines(title, header, netlist), bisection_control(vdd, centre, plan, bisections))
    outputs = [read_file(tap, step) for tap in plan for step in range(bisections)]
    text, _ = run_spice(deck, work / f"{name}.log", outputs=outputs)
    return read_arrivals(work, parse_reads(text, plan, bisections, vdd), vdd)


def read_stops(centre):
    # sense amplifiers decide within a fraction of a ns of their clock; held as the bound
    import tdc_bench as bench

    clocks = np.asarray(centre["clocks"], dtype=float)
    return np.minimum(centre["ref"] + clocks + READ_MARGIN, centre["ref"] + bench.DECISION_HELD)


# ----------------------------------------------------------------------
# Offset bisection
# ----------------------------------------------------------------------

def initial_read(work, header, netlist, vdd, title="TDC sense-amplifier offset, initial read"):
    """One conversion at the sweep centre. Returns fb0 and ref (s, absolute), clocks (cf_k after
    ref, s), skew (s), word and arrivals (s)."""
    import tdc_bench as bench

    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    deck = work / "tdc_initial.sp"
    control = bench.centre_control(vdd) + bench.conversion_control("initial.txt", 0.0)
    write_deck(deck, bench.deck_lines(title, header, netlist), control)
    text, _ = run_spice(deck, work / "tdc_initial.log", outputs=["initial.txt"])
    conversion = bench.read_conversion(work / "initial.txt", vdd)
    return {"fb0": bench.parse_value(text, "fb0"), "ref": conversion["ref"], "clocks": conversion["clocks"],
            "skew": conversion["delay"], "word": conversion["word"], "arrivals": conversion["arrivals"]}


def offset_bisection(work, header, netlist, vdd, taps=OFFSET_TAPS, brackets=None, centre=None,
                     bisections=BISECTIONS, tolerance=OFFSET_AGREEMENT):
    """Sense-amplifier offset o, s, from a short bisection at a few taps in its own deck in work.
    brackets: {tap: (low, high)}, feedback-edge shifts from fb0 (s) that read high and low, given with
    centre (fb0, ref and clocks, as initial_read returns); without them one initial read finds both.
    Returns offsets's record with the reads and the centre."""
    if brackets is None or centre is None:
        centre = initial_read(work, header, netlist, vdd)
        low_bound, high_bound = initial_bracket(centre["word"], centre["arrivals"])
        plan = {tap: (low_bound - centre["arrivals"][tap] - OFFSET_MARGIN,
                      high_bound - centre["arrivals"][tap] + OFFSET_MARGIN) for tap in taps}
    else:
        plan = {tap: (brackets[tap][0] - WIDEN, brackets[tap][1] + WIDEN) for tap in taps}
    stops = read_stops(centre)
    plan = {tap: (low, high, float(stops[tap])) for tap, (low, high) in plan.items()}
    reads = bisect(work, header, netlist, vdd, centre, plan, bisections)
    result = offsets(reads, tolerance)
    result.update({"reads": reads, "centre": centre})
    return result
