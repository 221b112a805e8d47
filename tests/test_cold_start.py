# ----------------------------------------------------------------------
# test_cold_start.py    Lock figures of a sequencer cold start
# ----------------------------------------------------------------------
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
PLANT = ROOT / "tests" / "cases" / "plant_ss_hot.json"
sys.path.insert(0, str(ROOT / "verif"))

from cold_start import (STEP_FAILED, STEP_LOCK, STEP_NORM, Calibration, band_search_path,  # noqa: E402
                        band_search_table, gain_error, local_loop_gain, lock_lead, measured_plant,
                        settled_cycle, sitting_width, tdc_thresholds, unlocked_figures)
from model.gain import plant_loop_gain  # noqa: E402
from model.plant import BandMap, Plant, Tdc  # noqa: E402
from rtl_harness import Cycle  # noqa: E402


# ----------------------------------------------------------------------
# Settled cycle
# ----------------------------------------------------------------------
def test_settled_cycle_after_the_last_excursion():
    leads = [math.nan, 5.0, -0.5, 2.0, 0.9, -1.0, 0.2, 0.0]
    assert settled_cycle(leads, 1.0) == 4
    assert settled_cycle([0.1, -0.2], 1.0) == 0


def test_settled_cycle_none_when_the_last_sample_is_out():
    assert settled_cycle([0.0, 0.1, 3.0], 1.0) is None
    assert settled_cycle([math.nan], 1.0) is None


@pytest.mark.parametrize("leads, step", [([], 1.0), ([[0.0]], 1.0), ([0.0], 0.0),
                                         ([0.0], math.nan)])
def test_settled_cycle_refuses_garbled_input(leads, step):
    with pytest.raises(ValueError):
        settled_cycle(leads, step)


# ----------------------------------------------------------------------
# Code widths and loop gain
# ----------------------------------------------------------------------
def test_sitting_width_of_equal_codes_is_the_step():
    thresholds = tdc_thresholds(Tdc(5e-12))
    assert np.allclose(np.diff(thresholds), 5e-12, rtol=1e-6, atol=0)
    assert sitting_width([15, 16, 16, 17], thresholds) == pytest.approx(5e-12, rel=1e-6, abs=0)


def test_sitting_width_weights_by_stop_density():
    # Codes 1 and 2 of 2 and 6 units, taken as a uniform stop would take them
    thresholds = [0.0, 2.0, 8.0, 9.0]
    assert sitting_width([1] * 2 + [2] * 6, thresholds) == pytest.approx(4.0, rel=1e-6, abs=0)
    assert sitting_width([2], thresholds) == pytest.approx(6.0, rel=1e-6, abs=0)


@pytest.mark.parametrize("codes, thresholds", [([0], [0.0, 1.0, 2.0]), ([3], [0.0, 1.0, 2.0]),
                                               ([], [0.0, 1.0]), ([1], [0.0, 0.0, 1.0])])
def test_sitting_width_refuses_garbled_input(codes, thresholds):
    with pytest.raises(ValueError):
        sitting_width(codes, thresholds)


def test_local_loop_gain_matches_the_preset_formula():
    band_map = BandMap(3.5e9, np.linspace(0.0, 0.4, 128), 1e-4)
    band, fine = 40, 30
    step = band_map.fine_step(band, fine)
    expected = plant_loop_gain(step, 6e-12, band_map.frequency(band, fine), 10e-9)
    assert local_loop_gain(band_map, band, fine, 6e-12, 10e-9) == pytest.approx(expected, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        local_loop_gain(band_map, band, fine, 0.0, 10e-9)


def test_gain_error():
    assert gain_error(256 * 20, 0.05) == pytest.approx(0.0, rel=1e-6, abs=0)
    assert gain_error(256 * 18, 0.05) == pytest.approx(-0.1, rel=1e-6, abs=0)


# ----------------------------------------------------------------------
# Plant of the model bench
# ----------------------------------------------------------------------
def test_measured_plant_of_the_ss_hot_copy():
    plant, target = measured_plant(PLANT)
    table = json.loads(PLANT.read_text())
    assert target == 3.2e9
    assert plant.tdc.thresholds == table["tdc"]["thresholds_s"]
    assert plant.tdc.trim_step == table["tdc"]["trim_step_s"]
    band = table["band"]
    # the fit reproduces the measured band's ends within its fit error
    error = table["band_map"]["fit_error_hz"]
    assert abs(plant.dco.frequency(band, 0) - table["fine_table_hz"][0]) <= 2 * error + 1e5
    assert plant.dco.nearest(target)[0] in (band - 1, band, band + 1)


@pytest.mark.parametrize("edit", [
    lambda table: table["tdc"].pop("thresholds_s"),
    lambda table: table["tdc"]["thresholds_s"].pop(),
    lambda table: table["tdc"]["thresholds_s"].reverse(),
    lambda table: table["band_map"]["coarse"].__setitem__(5, "x"),
    lambda table: table["band_map"].__setitem__("fine", -1.0),
    lambda table: table.__setitem__("divide_ratio", 32.0),
    lambda table: table.pop("target_hz"),
])
def test_measured_plant_refuses_garbled_files(tmp_path, edit):
    table = json.loads(PLANT.read_text())
    edit(table)
    path = tmp_path / "plant.json"
    path.write_text(json.dumps(table))
    with pytest.raises(ValueError):
        measured_plant(path)


def test_measured_plant_refuses_a_file_that_is_not_json(tmp_path):
    path = tmp_path / "plant.json"
    path.write_text("band_map = 3\n")
    with pytest.raises(ValueError):
        measured_plant(path)


def test_lock_lead_is_the_middle_of_the_lock_code():
    thresholds = np.arange(32) * 6.0 - 99.0
    assert lock_lead(thresholds, 16) == pytest.approx(-6.0, rel=1e-6, abs=0)
    assert lock_lead(tdc_thresholds(Tdc(5e-12)), 16) == pytest.approx(0.0, abs=1e-18)
    with pytest.raises(ValueError):
        lock_lead(thresholds, 0)
    with pytest.raises(ValueError):
        lock_lead(thresholds, 32)


def test_sitting_width_takes_no_code_of_no_width():
    thresholds = [0.0, 2.0, 2.0, 9.0]
    assert sitting_width([1, 3], thresholds) == pytest.approx(2 / (1 / 2.0 + 1 / 7.0), rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        sitting_width([2], thresholds)


def test_plant_tdc_skips_a_code_of_no_width():
    thresholds = list((np.arange(32) - 15.5) * 5e-12)
    thresholds[20] = thresholds[19]
    tdc = Tdc(5e-12, thresholds=thresholds)
    assert tdc.code(thresholds[19] - 1e-13) == 19
    assert tdc.code(thresholds[19] + 1e-13) == 21


# ----------------------------------------------------------------------
# Cold start without lock
# ----------------------------------------------------------------------
class _Cycle:
    def __init__(self, lock):
        self.lock = lock


class _Harness:
    def __init__(self, index, locks=()):
        self.index = index
        self.cycles = [_Cycle(lock) for lock in locks]
        self.plant = type("Plant", (), {"reference_period": 10e-9})()


def _ended(step):
    return Calibration(step, None, 0x40, 60, 0x1400, 356, 9)


def test_unlocked_lock_time_is_the_run_from_release():
    figures = unlocked_figures(_Harness(80000, [False] * 5), _ended(STEP_FAILED), 80000)
    assert figures["lock_time_us"] == pytest.approx(800.005, rel=1e-6, abs=0)
    assert figures["locked"] is False
    assert unlocked_figures(_Harness(80000), _ended(STEP_NORM), 80000)["run_cycles"] == 80000


@pytest.mark.parametrize("harness, step", [(_Harness(80000), STEP_LOCK),
                                           (_Harness(30000), STEP_FAILED),
                                           (_Harness(80000, [False, True]), STEP_FAILED)])
def test_unlocked_figures_refuse_a_run_that_locked_or_stopped_short(harness, step):
    with pytest.raises(ValueError):
        unlocked_figures(harness, _ended(step), 80000)


# ----------------------------------------------------------------------
# Band search path
# ----------------------------------------------------------------------
SEARCH_PLANT = Plant(BandMap(3.5e9, np.linspace(0.0, 0.4, 128), 1e-4), Tdc(6e-12))

# (band, tail, fine, running, lock) per cycle from reset release
SEARCH_CYCLES = ([(0, 0, 0, False, False)] * 3 + [(64, 10, 32, True, False)] * 4
                 + [(32, 10, 32, True, False)] * 2 + [(48, 10, fine, True, False) for fine in (32, 20, 44, 30)]
                 + [(48, 10, 31, True, True)] + [(49, 10, 2, True, False)] * 3)


def search_cycles(settings=SEARCH_CYCLES):
    return [Cycle(index, fine, band, tail, 0, not running, running, lock, 16, 0.0, 1)
            for index, (band, tail, fine, running, lock) in enumerate(settings)]


def test_band_search_rows_follow_the_bands_to_lock():
    rows = band_search_path(search_cycles(), SEARCH_PLANT)
    assert [(row["band"], row["first_cycle"], row["last_cycle"]) for row in rows] == \
        [(64, 3, 6), (32, 7, 8), (48, 9, 13)]
    band = SEARCH_PLANT.dco.band
    assert rows[0]["frequency_hz"] == pytest.approx(band(64)[32], rel=1e-12, abs=0)
    assert rows[1]["frequency_hz"] == pytest.approx(band(32)[32], rel=1e-12, abs=0)
    assert rows[1]["frequency_hz"] > rows[0]["frequency_hz"]
    last = rows[2]
    assert (last["fine"], last["fine_low"], last["fine_high"]) == (32, 20, 44)
    # a higher fine code lowers the frequency
    assert last["low_hz"] == pytest.approx(band(48)[44], rel=1e-12, abs=0)
    assert last["high_hz"] == pytest.approx(band(48)[20], rel=1e-12, abs=0)


def test_band_search_splits_at_a_tail_change_and_a_stop():
    settings = ([(40, 8, 32, True, False)] * 2 + [(40, 10, 32, True, False)] * 2
                + [(40, 10, 32, False, False)] + [(40, 10, 32, True, False)])
    rows = band_search_path(search_cycles(settings), SEARCH_PLANT)
    assert [(row["tail"], row["first_cycle"], row["last_cycle"]) for row in rows] == \
        [(8, 0, 1), (10, 2, 3), (10, 5, 5)]


def test_band_search_table_gives_clk_out_at_half_the_dco():
    rows = band_search_path(search_cycles(), SEARCH_PLANT)
    lines = band_search_table(rows)
    assert len(lines) == len(rows) + 1
    assert lines[0].split()[:5] == ["cycles", "band", "tail", "fine", "DCO"]
    for row, line in zip(rows, lines[1:]):
        words = line.split()
        assert words[0] == f"{row['first_cycle']}-{row['last_cycle']}"
        assert int(words[1]) == row["band"]
        assert float(words[4]) == pytest.approx(row["frequency_hz"] / 1e9, abs=1e-5)
        assert float(words[5]) == pytest.approx(row["frequency_hz"] / 2e9, abs=1e-5)
