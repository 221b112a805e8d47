# ----------------------------------------------------------------------
# test_sequencer_watch.py    Sequencer signals, fine range and overlaps
# ----------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "verif"))

from cold_start import (STEP_FIRST, STEP_HOP, STEP_NORM, SequencerWatch, fine_room,  # noqa: E402
                        overlap_map, overlap_positions)
from model.plant import BandMap, load_corners  # noqa: E402

CORNERS = load_corners(ROOT / "tests" / "cases" / "corner_plants.json")


# ----------------------------------------------------------------------
# Stand-ins for simulator handles
# ----------------------------------------------------------------------
class Value:
    def __init__(self, number, width=13, known=True):
        self.number, self.width, self.is_resolvable = number, width, known

    def __int__(self):
        return self.number % (1 << self.width)

    def to_signed(self):
        return self.number


class Handle:
    def __init__(self, number=0, known=True):
        self.value = Value(number, known=known)


class Norm:
    def __init__(self):
        self.state = Handle(0)
        self.slope_total = Handle(0)
        self.locked_code = Handle(32)
        self.loop_en = Handle(1)
        self.preset = Handle(32)


class Sequencer:
    def __init__(self):
        self.step = Handle(0)
        self.first_code = Handle(32)
        self.norm = Norm()


class Toplevel:
    def __init__(self):
        self.sequencer = Sequencer()


def run(dut, watch, rows):
    """rows of (step, first_code, state, slope_total, locked_code, loop_en, preset)."""
    for index, row in enumerate(rows):
        sequencer, norm = dut.sequencer, dut.sequencer.norm
        handles = (sequencer.step, sequencer.first_code, norm.state, norm.slope_total,
                   norm.locked_code, norm.loop_en, norm.preset)
        for handle, number in zip(handles, row):
            handle.value = Value(number)
        watch.sample(index)


# ----------------------------------------------------------------------
# Watch
# ----------------------------------------------------------------------
def test_watch_reads_first_lock_and_the_pairs():
    dut = Toplevel()
    watch = SequencerWatch(dut)
    run(dut, watch, [(STEP_FIRST, 32, 0, 0, 32, 1, 32),
                     (STEP_FIRST, 32, 0, 0, 32, 1, 32),
                     (STEP_HOP, 58, 0, 0, 32, 1, 32),
                     (STEP_NORM, 58, 0, 0, 32, 1, 32),
                     (STEP_NORM, 58, 1, 0, 7, 0, 11),
                     (STEP_NORM, 58, 1, 250, 7, 0, 3),
                     (STEP_NORM, 58, 1, 402, 8, 1, 8),
                     (STEP_NORM, 58, 2, 402, 8, 1, 8)])
    assert watch.first_code == 58
    assert watch.seen(STEP_HOP) and watch.entered(STEP_NORM) == 3
    assert watch.norm_start == 3
    assert watch.norm_codes == [7, 8]
    assert (watch.slope_low, watch.slope_high, watch.slope_final) == (0, 402, 402)
    assert watch.preset_clamps == 0


def test_watch_counts_presets_at_a_rail_and_keeps_the_sign():
    dut = Toplevel()
    watch = SequencerWatch(dut)
    run(dut, watch, [(STEP_NORM, 32, 1, -5, 2, 0, 0),
                     (STEP_NORM, 32, 1, -9, 2, 0, 64),
                     (STEP_NORM, 32, 1, -9, 2, 1, 0)])
    assert watch.preset_clamps == 2
    assert watch.slope_final == -9 and watch.slope_low == -9 and watch.slope_high == -5


def test_watch_refuses_a_missing_or_unknown_signal():
    dut = Toplevel()
    del dut.sequencer.norm.slope_total
    with pytest.raises(ValueError, match="missing"):
        SequencerWatch(dut)
    dut = Toplevel()
    watch = SequencerWatch(dut)
    dut.sequencer.step.value = Value(0, known=False)
    with pytest.raises(ValueError, match="unknown"):
        watch.sample(0)


# ----------------------------------------------------------------------
# Fine range left
# ----------------------------------------------------------------------
def test_fine_room_sums_the_steps_on_each_side():
    band_map = BandMap(3.5e9, [0.0, 0.05], 1e-4)
    below, above = fine_room(band_map, 0, 6)
    assert below == pytest.approx(sum(band_map.fine_step(0, code) for code in range(6)), rel=1e-6, abs=0)
    assert above == pytest.approx(sum(band_map.fine_step(0, code) for code in range(6, 64)), rel=1e-6, abs=0)
    assert below > 0 and above > 0
    flipped = fine_room(band_map, 0, 58)
    assert flipped[0] > 8 * flipped[1]


@pytest.mark.parametrize("code", [-1, 65, math.nan])
def test_fine_room_refuses_a_code_outside_the_bank(code):
    with pytest.raises(ValueError):
        fine_room(BandMap(3.5e9, [0.0, 0.05], 1e-4), 0, code)


# ----------------------------------------------------------------------
# Target across an overlap
# ----------------------------------------------------------------------
@pytest.mark.parametrize("overlap", [0.2, 0.33])
def test_overlap_positions_span_the_overlap(overlap):
    corner = CORNERS["tt"]
    band_map = corner.band_map()
    band, _ = band_map.nearest(corner.target)
    width = overlap * (band_map.band(band)[0] - band_map.band(band)[-1])
    positions = overlap_positions(band_map, band, overlap, 0.1e6)
    assert positions[0] == 0.0
    assert positions[-1] <= width < positions[-1] + 0.1e6
    assert len(positions) == math.floor(width / 0.1e6) + 1


def test_overlap_map_puts_the_target_at_both_edges():
    corner = CORNERS["tt"]
    band_map = corner.band_map()
    band, _ = band_map.nearest(corner.target)
    low = overlap_map(band_map, corner.target, band, 0.2, 0.0)
    assert low.fine_code_at(band, corner.target) == pytest.approx(64.0, abs=1e-6)
    assert low.overlap(band) == pytest.approx(0.2, rel=1e-6, abs=0)
    width = low.band(band + 1)[0] - low.band(band)[-1]
    high = overlap_map(band_map, corner.target, band, 0.2, width)
    assert high.fine_code_at(band + 1, corner.target) == pytest.approx(0.0, abs=0.05)
    middle = overlap_map(band_map, corner.target, band, 0.2, width / 2)
    upper, lower = (middle.fine_code_at(band, corner.target),
                    middle.fine_code_at(band + 1, corner.target))
    assert upper + lower == pytest.approx(64.0, abs=0.1)
    assert upper > 32 > lower


@pytest.mark.parametrize("overlap, spacing", [(0.2, 0.0), (0.2, -0.1e6), (0.2, math.nan),
                                              (-0.1, 0.1e6)])
def test_overlap_positions_refuse_garbled_input(overlap, spacing):
    corner = CORNERS["tt"]
    band_map = corner.band_map()
    band, _ = band_map.nearest(corner.target)
    with pytest.raises(ValueError):
        overlap_positions(band_map, band, overlap, spacing)


def test_overlap_map_refuses_a_position_that_is_not_a_number():
    corner = CORNERS["tt"]
    band_map = corner.band_map()
    band, _ = band_map.nearest(corner.target)
    with pytest.raises(ValueError):
        overlap_map(band_map, corner.target, band, 0.2, math.nan)
