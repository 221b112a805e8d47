# ----------------------------------------------------------------------
# test_plant.py    Tests of the stepping plant and the corner plants
# ----------------------------------------------------------------------
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model.gain import plant_loop_gain
from model.loop import LoopParameters, simulate
from model.plant import BandMap, FineTable, Tdc, fine_from_thermometer, load_corners

ROOT    = Path(__file__).resolve().parents[1]
PLANTS  = ROOT / "tests" / "cases" / "corner_plants.json"
CORNERS = load_corners(PLANTS)
TARGET  = 3.2e9

# Bands that the loop bench chose for 3.2 GHz from its own DCO runs
BENCH_BANDS = {"tt": 56, "ss_hot": 20, "ff_cold": 100}


def measured_loop_gain(plant, band, fine):
    """Change of the TDC lead per fine unit held for one cycle, in mean TDC steps."""
    leads = []
    for code in (fine, fine + 1):
        plant.lead = plant.divider = 0.0
        plant.frequency_before = None
        plant.cycle(code, coarse=band)
        leads.append(plant.cycle(code, coarse=band).lead)
    return (leads[1] - leads[0]) / plant.tdc.step


def agrees(plant, band, fine, corner):
    expected = -plant_loop_gain(corner.fine_step, corner.tdc_step, TARGET,
                                corner.reference_period)
    return math.isclose(measured_loop_gain(plant, band, fine), expected, rel_tol=0.02)


# ----------------------------------------------------------------------
# DCO law
# ----------------------------------------------------------------------
@pytest.mark.parametrize("name", sorted(CORNERS))
def test_band_map_holds_the_corner_figures(name):
    corner = CORNERS[name]
    band_map = corner.band_map()
    assert band_map.band(0)[0] == pytest.approx(corner.highest, rel=1e-12, abs=0)
    assert band_map.band(127)[-1] == pytest.approx(corner.lowest, rel=1e-12, abs=0)
    assert band_map.least_overlap() == pytest.approx(corner.least_overlap, abs=1e-6)
    band, fine = band_map.nearest(TARGET)
    assert abs(band - BENCH_BANDS[name]) <= 1
    assert band_map.fine_step(band, fine) == pytest.approx(corner.fine_step, rel=0.01, abs=0)
    assert np.all(np.diff(band_map.band(band)) < 0)
    assert band_map.band(band + 1)[0] < band_map.band(band)[0]


@pytest.mark.parametrize("name", sorted(CORNERS))
def test_plant_loop_gain_known_answer(name):
    corner = CORNERS[name]
    band_map = corner.band_map()
    band, fine = band_map.nearest(TARGET)
    assert agrees(corner.plant(equal_codes=True), band, fine, corner)

    doubled = BandMap.design(corner.highest, corner.lowest, 2 * corner.fine_step,
                             corner.least_overlap, TARGET)
    assert not agrees(corner.plant(dco=doubled, equal_codes=True), band, fine, corner)

    table = band_map.band(band)
    swapped = FineTable(2 * table[fine] - table)
    assert not agrees(corner.plant(dco=swapped, equal_codes=True), band, fine, corner)


def test_gap_and_missed_target():
    corner = CORNERS["ss_hot"]
    band_map = corner.band_map()
    band, _ = band_map.nearest(TARGET)
    gapped = band_map.with_gap_around(TARGET, 0.1)
    assert gapped.band(band)[-1] > TARGET > gapped.band(band + 1)[0]
    assert gapped.overlap(band) == pytest.approx(-0.1, abs=1e-9)

    fast = band_map.scaled(1.01 * TARGET / band_map.band(127)[-1])
    assert min(fast.band(code).min() for code in range(128)) > TARGET


def test_overlap_beyond_the_range_is_refused():
    with pytest.raises(ValueError):
        BandMap.design(3.3e9, 3.1e9, 130e3, 0.9, TARGET)
    with pytest.raises(ValueError):
        BandMap.design(3.1e9, 2.9e9, 130e3, 0.3, TARGET)


# ----------------------------------------------------------------------
# TDC
# ----------------------------------------------------------------------
def test_tdc_codes_and_trim():
    tdc = Tdc(6e-12, trim_step=0.75e-12)
    assert tdc.code(0.0) == 16
    assert tdc.code(2.9e-12) == 16 and tdc.code(3.1e-12) == 17
    assert tdc.code(-3.1e-12) == 15
    assert tdc.code(0.0, dither=3) == 16 and tdc.code(0.0, dither=4) == 17
    assert tdc.code(1e-9) == 32 and tdc.code(-1e-9) == 0
    assert tdc.word(16) == 0x0000_FFFF
    assert Tdc(12e-12).code(5.9e-12) == 16 and Tdc(12e-12).code(6.1e-12) == 17


def test_timing_noise_moves_the_stop_as_a_lead_does():
    # equal codes: stop = 8 ps + 5 ps offset lands in code 16 + floor(1.3) = 17, -8 ps in 15
    tdc = Tdc(10e-12)
    assert tdc.code(0.0, noise=8e-12) == 17 and tdc.code(0.0, noise=-8e-12) == 15
    assert tdc.code(4e-12, noise=8e-12) == tdc.code(12e-12) == 17
    # thresholds at (c - 15.5) 10 ps: 8 ps passes those of codes 0 to 16, so code 17
    centred = Tdc.with_centre_width(10e-12, 10e-12)
    assert centred.code(0.0, noise=8e-12) == 17 and centred.code(0.0, noise=-8e-12) == 15


def test_centre_code_width():
    tdc = Tdc.with_centre_width(4.73e-12, 6.7e-12)
    widths = tdc.widths()
    assert widths[15] == pytest.approx(6.7e-12, rel=1e-6, abs=0)
    assert widths[14] == pytest.approx(1.5 * 4.73e-12 - 3.35e-12, rel=1e-6, abs=0)
    assert tdc.code(3.3e-12) == 16 and tdc.code(3.4e-12) == 17
    assert tdc.code(-3.4e-12) == 15
    with pytest.raises(ValueError):
        Tdc(5e-12, thresholds=list(np.arange(32.0)[::-1] * 1e-12))


def test_fine_thermometer():
    assert fine_from_thermometer(0) == 0
    assert fine_from_thermometer((1 << 37) - 1) == 37
    assert fine_from_thermometer((1 << 64) - 1) == 64
    with pytest.raises(ValueError):
        fine_from_thermometer(0b1011)


# ----------------------------------------------------------------------
# Dividers and feedback edges
# ----------------------------------------------------------------------
def test_divider_release_and_feedback_edges():
    corner = CORNERS["tt"]
    band_map = corner.band_map()
    band, fine = band_map.nearest(TARGET)
    plant = corner.plant(dco=band_map, coarse=band, held=True)

    held = [plant.cycle(fine, div_hold=True) for _ in range(3)]
    assert all(c.code == 0 and c.feedback_edges == () and math.isnan(c.lead) for c in held)

    release = plant.cycle(fine)
    frequency = band_map.frequency(band, fine)
    assert release.code == 0
    assert release.feedback_edges == pytest.approx((32 / frequency,), rel=1e-12, abs=0)
    # lead is reference minus feedback edge, so a fast DCO leads
    after = plant.cycle(fine)
    assert after.lead == pytest.approx(corner.reference_period - 32 / frequency, rel=1e-9, abs=0)

    plant.offset = plant.nominal - frequency
    counts = [len(plant.cycle(fine).feedback_edges) for _ in range(1024)]
    assert sum(counts) == 1024


@pytest.mark.parametrize("wrap", [False, True])
def test_wrapped_lead_past_half_a_feedback_period(wrap):
    corner = CORNERS["tt"]
    band_map = corner.band_map()
    band, fine = band_map.nearest(TARGET)
    frequency = band_map.frequency(band, fine)
    plant = corner.plant(dco=band_map, coarse=band, wrap=wrap)
    plant.cycle(fine)

    # 0.4 of a feedback period early reads early either way
    plant.lead = 0.4 * 32
    near = plant.cycle(fine)
    assert near.lead * 1e12 == pytest.approx(0.4 * 32 / frequency * 1e12, abs=1e-6)
    assert near.code == 32

    # 0.6 early is 0.4 late once wrapped
    plant.lead = 0.6 * 32
    far = plant.cycle(fine)
    expected = (-0.4 if wrap else 0.6) * 32 / frequency
    assert far.lead * 1e12 == pytest.approx(expected * 1e12, abs=1e-6)
    assert far.code == (0 if wrap else 32)


def test_feedback_count_off_frequency():
    corner = CORNERS["tt"]
    band_map = corner.band_map()
    plant = corner.plant(dco=band_map, held=True)
    plant.cycle(32, coarse=40, div_hold=True)
    edges = sum(len(plant.cycle(32, coarse=40).feedback_edges) for _ in range(1024))
    expected = band_map.frequency(40, 32) * 1024 * corner.reference_period / 32
    assert math.floor(expected) - 1 <= edges <= math.floor(expected)
    assert edges > 1024


def test_dco_off_gives_no_edges():
    plant = CORNERS["tt"].plant()
    result = [plant.cycle(32, running=False) for _ in range(4)]
    assert all(c.feedback_edges == () and c.code == 0 for c in result[1:])


def test_model_run_through_a_corner_plant():
    corner = CORNERS["tt"]
    band_map = corner.band_map()
    band, fine = band_map.nearest(TARGET)
    plant = corner.plant(dco=band_map, coarse=band, equal_codes=True)
    plant.offset = plant.nominal - band_map.frequency(band, fine)
    params = LoopParameters(dither=False, fine_preset=fine, gain=15.25)
    run = simulate(params, 400, initial_phase_error=6 * corner.tdc_step, plant=plant)
    assert run.code[0] == 22
    assert np.all(np.abs(run.error[-100:]) <= 1)


# ----------------------------------------------------------------------
# Plant file
# ----------------------------------------------------------------------
def garbled(text, tmp_path):
    path = tmp_path / "plants.json"
    path.write_text(text)
    return path


def edited(change):
    table = json.loads(PLANTS.read_text())
    change(table)
    return json.dumps(table)


@pytest.mark.parametrize("change", [
    lambda t: t["corners"]["tt"].pop("fine_step_hz"),
    lambda t: t["corners"]["tt"].update(tdc_step_s="6.32e-12"),
    lambda t: t["corners"]["tt"].update(tdc_step_s=-6.32e-12),
    lambda t: t["corners"]["tt"].update(lowest_hz=3.6e9),
    lambda t: t["corners"]["tt"].update(least_overlap=39.8),
    lambda t: t["corners"]["tt"].update(fine_step_hz=float("nan")),
    lambda t: t["corners"]["tt"].pop("runs"),
    lambda t: t["corners"]["tt"].update(runs={"band_map": ""}),
    lambda t: t["corners"]["tt"].update(fine_stp_hz=132.6e3),
    lambda t: t.update(divide_ratio=16),
    lambda t: t.update(corners={}),
])
def test_garbled_plant_file_is_refused(change, tmp_path):
    with pytest.raises(ValueError):
        load_corners(garbled(edited(change), tmp_path))


def test_broken_json_is_refused(tmp_path):
    with pytest.raises(ValueError):
        load_corners(garbled(PLANTS.read_text()[:-20], tmp_path))


def test_every_corner_names_its_runs():
    for corner in CORNERS.values():
        assert {"band_map", "fine_step", "tdc_step", "dither"} <= set(corner.runs)


def test_tail_pushing_and_a_new_bank():
    corner = CORNERS["tt"]
    band_map = corner.band_map()
    plant = corner.plant(dco=band_map, coarse=56, tail_pushing=-4.7e6)
    assert plant.table(tail=10)[0][32] == pytest.approx(band_map.frequency(56, 32), rel=1e-6, abs=0)
    assert plant.table(tail=11)[0][32] == pytest.approx(band_map.frequency(56, 32) - 4.7e6, rel=1e-6, abs=0)
    plant.dco = band_map.scaled(1.01)
    assert plant.table(tail=10)[0][32] == pytest.approx(1.01 * band_map.frequency(56, 32), rel=1e-6, abs=0)
