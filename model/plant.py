# ----------------------------------------------------------------------
# plant.py    DCO, dividers and TDC stepped one reference cycle at a time
# ----------------------------------------------------------------------
from __future__ import annotations

import json
import math
from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import brentq

FINE_CODES     = 64
COARSE_CODES   = 128
BINARY_CARRIES = (0, 1, 3, 7, 15, 31, 63)   # band c to c + 1 where a coarse bit carries


# ----------------------------------------------------------------------
# DCO laws
# ----------------------------------------------------------------------
def _checked_frequencies(values) -> np.ndarray:
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError("a band needs a frequency for two or more fine codes")
    if np.any(~np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("DCO frequency table must be finite and positive")
    return values


class FineTable:
    """One band, a frequency for every fine code, whatever the coarse code."""

    def __init__(self, frequencies):
        self.values = _checked_frequencies(frequencies)
        self.fine_codes = self.values.size - 1

    def band(self, coarse: int) -> np.ndarray:
        return self.values


class BandMap:
    """Frequency against coarse and fine code, linear in tank capacitance.

    Code (c, k) adds coarse[c] + k fine to a tank of unit capacitance that
    runs at highest, so a higher code of either kind lowers the frequency.
    """

    def __init__(self, highest: float, coarse, fine: float, fine_codes: int = FINE_CODES):
        self.highest = float(highest)
        self.coarse = np.asarray(coarse, dtype=float)
        self.fine = float(fine)
        self.fine_codes = fine_codes
        if not math.isfinite(self.highest) or self.highest <= 0:
            raise ValueError("highest frequency must be finite and positive")
        if self.coarse.ndim != 1 or self.coarse.size < 2 or self.coarse[0] != 0:
            raise ValueError("coarse capacitances must start at 0 for band 0")
        if np.any(~np.isfinite(self.coarse)) or np.any(self.coarse <= -1):
            raise ValueError("coarse capacitances must be finite")
        if not math.isfinite(self.fine) or self.fine <= 0:
            raise ValueError("fine capacitance must be finite and positive")
        self._bands = {}

    @property
    def coarse_codes(self) -> int:
        return self.coarse.size

    def band(self, coarse: int) -> np.ndarray:
        if not 0 <= coarse < self.coarse_codes:
            raise ValueError(f"coarse code {coarse} is outside the bank")
        if coarse not in self._bands:
            codes = np.arange(self.fine_codes + 1)
            capacitance = 1.0 + self.coarse[coarse] + codes * self.fine
            self._bands[coarse] = _checked_frequencies(self.highest / np.sqrt(capacitance))
        return self._bands[coarse]

    def frequency(self, coarse: int, fine: float) -> float:
        return self.highest / math.sqrt(1.0 + self.coarse[coarse] + fine * self.fine)

    def overlap(self, coarse: int) -> float:
        """Overlap of band coarse + 1 on band coarse, a fraction of band coarse."""
        lower, upper = self.band(coarse), self.band(coarse + 1)
        return (upper[0] - lower[-1]) / (lower[0] - lower[-1])

    def least_overlap(self) -> float:
        return min(self.overlap(carry) for carry in BINARY_CARRIES if carry + 1 < self.coarse_codes)

    def fine_step(self, coarse: int, fine: int) -> float:
        table = self.band(coarse)
        return table[fine] - table[fine + 1]

    def fine_code_at(self, coarse: int, target: float) -> float:
        """Fractional fine code at which band coarse runs at target."""
        return ((self.highest / target) ** 2 - 1.0 - self.coarse[coarse]) / self.fine

    def nearest(self, target: float) -> tuple[int, int]:
        """Band whose mid code lies nearest target, and the fine code nearest it there."""
        middle = [abs(self.frequency(c, self.fine_codes / 2) - target)
                  for c in range(self.coarse_codes)]
        coarse = int(np.argmin(middle))
        fine = int(np.clip(round(self.fine_code_at(coarse, target)), 0, self.fine_codes))
        return coarse, fine

    # variants
    def scaled(self, factor: float) -> BandMap:
        """The same map with every frequency multiplied by factor."""
        return BandMap(self.highest * factor, self.coarse, self.fine, self.fine_codes)

    def with_carry(self, coarse: int, overlap: float) -> BandMap:
        """Bands above coarse moved so that the carry from coarse has the given overlap.

        A negative overlap leaves a gap of that fraction of a band.
        """
        if not 0 <= coarse < self.coarse_codes - 1:
            raise ValueError(f"no carry from band {coarse}")
        lower = self.band(coarse)
        width = lower[0] - lower[-1]
        top = lower[-1] + overlap * width
        if top <= 0:
            raise ValueError("overlap leaves no frequency for the next band")
        shift = (self.highest / top) ** 2 - 1.0 - self.coarse[coarse + 1]
        moved = self.coarse.copy()
        moved[coarse + 1:] += shift
        return BandMap(self.highest, moved, self.fine, self.fine_codes)

    def with_gap_around(self, target: float, gap: float) -> BandMap:
        """The map moved so that target falls in the middle of a gap of gap bands."""
        coarse, _ = self.nearest(target)
        lower = self.band(coarse)
        width = lower[0] - lower[-1]
        moved = self.scaled((target + gap * width / 2) / lower[-1])
        return moved.with_carry(coarse, -gap)

    @classmethod
    def design(cls, highest: float, lowest: float, fine_step: float, overlap: float,
               target: float, coarse_codes: int = COARSE_CODES,
               fine_codes: int = FINE_CODES) -> BandMap:
        """Binary bank with equal coarse units and its least overlap at the top carry.

        highest is band 0 at fine 0, lowest the top band at the top fine code,
        and fine_step the fall of one fine unit at target. The top carry takes
        the extra capacitance that brings its overlap down to overlap.
        """
        for name, value in (("highest", highest), ("lowest", lowest), ("fine step", fine_step),
                            ("target", target)):
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"{name} must be finite and positive, got {value}")
        if not lowest < target < highest:
            raise ValueError("target must lie between the lowest and the highest frequency")
        if not 0 < overlap < 1:
            raise ValueError(f"overlap {overlap} must lie between 0 and 1")
        if fine_step >= target:
            raise ValueError("fine step must be below the target frequency")

        centre = (highest / target) ** 2
        fine = (highest / (target - fine_step)) ** 2 - centre
        total = (highest / lowest) ** 2 - 1.0 - fine_codes * fine
        top_carry = coarse_codes // 2
        if total <= 0:
            raise ValueError("the fine bank alone spans the whole range")

        def bank(unit):
            coarse = unit * np.arange(coarse_codes)
            coarse[top_carry:] += total - (coarse_codes - 1) * unit
            return cls(highest, coarse, fine, fine_codes)

        # the equal-unit bank has the largest least overlap that the range allows
        uniform = total / (coarse_codes - 1)
        if bank(uniform).overlap(top_carry - 1) < overlap:
            raise ValueError(f"range and fine step allow no overlap of {overlap} at every carry")
        unit = brentq(lambda u: bank(u).overlap(top_carry - 1) - overlap, 0.0, uniform,
                      xtol=1e-15)
        designed = bank(unit)
        if designed.least_overlap() < overlap - 1e-6:
            raise ValueError(f"another carry falls below the overlap {overlap}")
        return designed


# ----------------------------------------------------------------------
# TDC
# ----------------------------------------------------------------------
class Tdc:
    """Thermometer TDC with a trim of the reference offset per dither code.

    The phase lead is reference minus feedback time, positive when the
    feedback edge is early, and the code rises with it. With equal codes the
    stop is lead + offset + trim, and code 16 covers stops from 0 to one
    step. Per-code thresholds replace the step and offset: threshold c is
    the stop at which the code rises from c to c + 1.
    """

    def __init__(self, step: float, offset: float | None = None, codes: int = 32,
                 trim_step: float | None = None, thresholds=None):
        if not math.isfinite(step) or step <= 0:
            raise ValueError("TDC step must be finite and positive")
        self.step = step
        self.offset = step / 2 if offset is None else offset
        self.codes = codes
        self.center = codes // 2
        self.trim_step = step / 8 if trim_step is None else trim_step
        self.thresholds = None
        if thresholds is not None:
            thresholds = [float(value) for value in thresholds]
            if len(thresholds) != codes:
                raise ValueError(f"a TDC of {codes} codes needs {codes} thresholds")
            if not all(math.isfinite(value) for value in thresholds):
                raise ValueError("TDC thresholds must be finite")
            # equal neighbours are a code of no width, a missing code
            if any(b < a for a, b in zip(thresholds, thresholds[1:])):
                raise ValueError("TDC thresholds must not fall with the code")
            self.thresholds = thresholds

    @classmethod
    def with_centre_width(cls, step: float, width: float, codes: int = 32,
                          trim_step: float | None = None) -> Tdc:
        """Equal codes of one step, except the centre code, widened about zero lead."""
        center = codes // 2
        thresholds = [(code - center + 0.5) * step for code in range(codes)]
        thresholds[center - 1] = -width / 2
        thresholds[center] = width / 2
        return cls(step, 0.0, codes, trim_step, thresholds)

    def code(self, lead: float, dither: int = 0, noise: float = 0.0) -> int:
        if self.thresholds is None:
            stop = lead + self.offset + dither * self.trim_step + noise
            return min(max(math.floor(self.center + stop / self.step), 0), self.codes)
        return bisect_right(self.thresholds, lead + dither * self.trim_step + noise)

    def word(self, code: int) -> int:
        return (1 << code) - 1

    def widths(self) -> np.ndarray:
        """Width of every code from 1 to codes - 1, in seconds."""
        if self.thresholds is None:
            return np.full(self.codes - 1, self.step)
        return np.diff(self.thresholds)


def fine_from_thermometer(word: int, fine_codes: int = FINE_CODES) -> int:
    """Fine code of a thermometer word, word[c-1:0] high for code c."""
    code = int(word).bit_count()
    if word != (1 << code) - 1 or code > fine_codes:
        raise ValueError(f"fine word {word:#x} is not a thermometer code")
    return code


# ----------------------------------------------------------------------
# Plant
# ----------------------------------------------------------------------
class Conversion(NamedTuple):
    code:           int
    word:           int
    lead:           float    # reference minus feedback edge, s; NaN with no edge in reach
    feedback_edges: tuple    # rising edges of fb_clk in the cycle that starts here, s after it


class Plant:
    """The analog loop between the logic's pins, one reference cycle a step.

    The DCO phase is kept as lead, in DCO cycles, by which the feedback edge
    leads the reference edge. The TDC reads it modulo one feedback period,
    centred on the reference edge, as the sense flops do when they sample
    fb_clk's level, so a loop that slips sees saturated codes of both signs
    in turn. With wrap cleared it reads the lead unwrapped, and the code of a
    slipping loop stays saturated on one side.
    """

    def __init__(self, dco, tdc: Tdc, reference_period: float = 10e-9,
                 divide_ratio: int = 32, coarse: int = 0, lead: float = 0.0,
                 held: bool = False, tail_reference: int = 10, tail_pushing: float = 0.0,
                 wrap: bool = True):
        self._tables = {}
        self.dco = dco
        self.tdc = tdc
        self.reference_period = reference_period
        self.divide_ratio = divide_ratio
        self.nominal = divide_ratio / reference_period
        self.coarse = coarse
        self.tail_reference = tail_reference
        self.tail_pushing = tail_pushing       # Hz per tail code above tail_reference
        self.offset = 0.0                      # Hz added to every code, for drift
        self.lead = lead
        self.divider = lead                    # DCO cycles counted since the divider release
        self.held = held
        self.frequency_before = None
        self.counted_before = not held
        self.wrap = wrap

    @property
    def dco(self):
        return self._dco

    @dco.setter
    def dco(self, law) -> None:
        self._dco = law
        self._tables.clear()

    # DCO law with drift and pushing
    def table(self, coarse: int | None = None, tail: int | None = None) -> tuple[list, list]:
        coarse = self.coarse if coarse is None else coarse
        shift = self.offset
        if tail is not None and self.tail_pushing:
            shift += self.tail_pushing * (tail - self.tail_reference)
        key = (coarse, shift)
        if key not in self._tables:
            frequency = self.dco.band(coarse)
            if shift:
                frequency = _checked_frequencies(frequency + shift)
            excess = ((frequency - self.nominal) * self.reference_period).tolist()
            if len(self._tables) > 256:
                self._tables.clear()
            self._tables[key] = (frequency.tolist(), excess)
        return self._tables[key]

    def shift(self, time: float) -> None:
        """Move the feedback edges earlier by time, a phase step at the TDC."""
        self.lead += time * self.nominal
        self.divider += time * self.nominal

    def cycle(self, fine: int, dither: int = 0, coarse: int | None = None,
              tail: int | None = None, div_hold: bool = False, running: bool = True,
              timing_noise: float = 0.0, feedback_delay: float = 0.0) -> Conversion:
        """Convert at this reference edge, then run the cycle that it starts.

        fine, coarse, tail, div_hold and running are the pins in force from
        this edge to the next, and dither the trim of this conversion.
        """
        frequencies, excess = self.table(coarse, tail)
        if not 0 <= fine < len(frequencies):
            raise ValueError(f"fine code {fine} is outside the bank")
        counting = running and not div_hold
        released = counting and self.held
        if released:
            self.lead = 0.0
            self.divider = 0.0
        frequency_now = frequencies[fine] if running else 0.0
        frequency_before = frequency_now if self.frequency_before is None else self.frequency_before

        # conversion at this edge
        # Lead and lag are each taken on the neighbouring cycle's frequency, which
        # is exact while the phase error stays inside one reference period.
        gap = self.lead - feedback_delay
        if self.wrap:
            half = self.divide_ratio / 2
            gap = (gap + half) % self.divide_ratio - half
        if gap >= 0 and self.counted_before and frequency_before > 0 and not released:
            lead = gap / frequency_before
        elif gap < 0 and counting and not released:
            lead = gap / frequency_now
        else:
            lead = math.nan
        code = 0 if math.isnan(lead) else self.tdc.code(lead, dither, timing_noise)

        # cycle that this edge starts
        edges = ()
        cycle_phase = frequency_now * self.reference_period
        if counting:
            ratio = self.divide_ratio
            first = math.floor(self.divider / ratio) + 1
            last = math.floor((self.divider + cycle_phase) / ratio)
            edges = tuple((ratio * k - self.divider) / frequency_now
                          for k in range(first, last + 1))
            self.divider += cycle_phase
            self.lead += excess[fine] if running else -ratio
        self.frequency_before = frequency_now
        self.counted_before = counting
        self.held = not counting
        return Conversion(code, self.tdc.word(code), lead, edges)


# ----------------------------------------------------------------------
# Corner plants
# ----------------------------------------------------------------------
CORNER_FIELDS = ("highest_hz", "lowest_hz", "least_overlap", "fine_step_hz", "tdc_step_s",
                 "centre_code_width_s", "dither_step_s")


@dataclass
class CornerPlant:
    name:              str
    highest:           float
    lowest:            float
    least_overlap:     float
    fine_step:         float
    tdc_step:          float
    centre_code_width: float
    dither_step:       float
    target:            float
    reference_period:  float
    divide_ratio:      int
    runs:              dict

    def band_map(self) -> BandMap:
        return BandMap.design(self.highest, self.lowest, self.fine_step, self.least_overlap,
                              self.target)

    def tdc(self, equal_codes: bool = False) -> Tdc:
        if equal_codes:
            return Tdc(self.tdc_step, trim_step=self.dither_step)
        return Tdc.with_centre_width(self.tdc_step, self.centre_code_width,
                                     trim_step=self.dither_step)

    def plant(self, dco=None, equal_codes: bool = False, **settings) -> Plant:
        return Plant(self.band_map() if dco is None else dco, self.tdc(equal_codes),
                     self.reference_period, self.divide_ratio, **settings)


def _number(corner: str, key: str, value, low: float, high: float) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{corner}: {key} is not a number")
    value = float(value)
    if not math.isfinite(value) or not low <= value <= high:
        raise ValueError(f"{corner}: {key} = {value} is outside {low} to {high}")
    return value


def load_corners(path) -> dict[str, CornerPlant]:
    """Corner plants of a JSON file, checked field by field."""
    table = json.loads(Path(path).read_text())
    if not isinstance(table, dict) or not isinstance(table.get("corners"), dict):
        raise ValueError(f"{path}: no corners")
    target = _number("file", "target_hz", table.get("target_hz"), 1e9, 10e9)
    period = _number("file", "reference_period_s", table.get("reference_period_s"), 1e-9, 1e-6)
    ratio = table.get("divide_ratio")
    if not isinstance(ratio, int) or isinstance(ratio, bool) or ratio < 1:
        raise ValueError(f"{path}: divide_ratio must be a positive integer")
    if abs(target * period - ratio) > 1e-6 * ratio:
        raise ValueError(f"{path}: target, reference period and divide ratio disagree")

    limits = {"highest_hz": (1e9, 10e9), "lowest_hz": (1e9, 10e9), "least_overlap": (0.0, 1.0),
              "fine_step_hz": (1e3, 10e6), "tdc_step_s": (0.1e-12, 100e-12),
              "centre_code_width_s": (0.1e-12, 100e-12), "dither_step_s": (0.0, 100e-12)}
    corners = {}
    for name, entry in table["corners"].items():
        if not isinstance(entry, dict):
            raise ValueError(f"{name}: not a table")
        unknown = set(entry) - set(CORNER_FIELDS) - {"runs"}
        if unknown:
            raise ValueError(f"{name}: unknown fields {sorted(unknown)}")
        values = {key: _number(name, key, entry.get(key), *limits[key]) for key in CORNER_FIELDS}
        runs = entry.get("runs")
        if not isinstance(runs, dict) or not runs or not all(
                isinstance(text, str) and text.strip() for text in runs.values()):
            raise ValueError(f"{name}: every corner names the runs of its figures")
        if not values["lowest_hz"] < target < values["highest_hz"]:
            raise ValueError(f"{name}: the range does not hold the target")
        corners[name] = CornerPlant(name, values["highest_hz"], values["lowest_hz"],
                                    values["least_overlap"], values["fine_step_hz"],
                                    values["tdc_step_s"], values["centre_code_width_s"],
                                    values["dither_step_s"], target, period, ratio, runs)
    if not corners:
        raise ValueError(f"{path}: no corners")
    return corners
