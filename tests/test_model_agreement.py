# ----------------------------------------------------------------------
# test_model_agreement.py    Loop model against the settling run
# ----------------------------------------------------------------------
import json
from pathlib import Path

import numpy as np
import pytest

from model.loop import dither_sequence
from model_agreement import (find_dither_start, first_judged, first_move, model_phase_error,
                             phase_step_error_pct, settling_agreement, tdc_centre)

ROOT      = Path(__file__).resolve().parents[1]
SETTLE    = json.loads((ROOT / "tests" / "cases" / "settle_tt.json").read_text())
LIMIT     = 20.0            # percent, the model_agreement row
WELL_OVER = 1.25 * LIMIT


@pytest.fixture(scope="module")
def nominal():
    return settling_agreement(SETTLE, SETTLE["gain_register"], SETTLE["fine_codes"],
                              SETTLE["fine_table_hz"], SETTLE["tdc_step_s"],
                              SETTLE["fine_preset"], SETTLE["reference_period_s"])


def changed_model(agreement, **scales):
    return model_phase_error(SETTLE["gain_register"], SETTLE["fine_codes"], SETTLE["fine_table_hz"],
                             SETTLE["tdc_step_s"], SETTLE["fine_preset"], agreement.step,
                             agreement.model.size, agreement.dither_start, agreement.centre,
                             SETTLE["reference_period_s"], **scales)


# ----------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------
def test_identical_trajectories_give_zero():
    trajectory = 6.0 * np.exp(-np.arange(60) / 8)
    assert phase_step_error_pct(trajectory, trajectory.copy(), 6.0) == 0.0


def test_figure_is_rms_over_the_step():
    model = np.full(50, 1.0)
    measured = np.zeros(50)
    measured[::2] = 2.0
    assert phase_step_error_pct(model, measured, -4.0) == pytest.approx(25.0)


@pytest.mark.parametrize("model, measured, step", [
    (np.ones(10), np.ones(9), 6.0),
    (np.r_[np.ones(9), np.nan], np.ones(10), 6.0),
    (np.ones(10), np.r_[np.inf, np.ones(9)], 6.0),
    (np.ones(10), np.ones(10), 0.0),
    (np.ones(10), np.ones(10), np.nan),
    (np.ones(1), np.ones(1), 6.0),
])
def test_length_mismatch_or_bad_values_raise(model, measured, step):
    with pytest.raises(ValueError):
        phase_step_error_pct(model, measured, step)


# ----------------------------------------------------------------------
# Wrong gain against the nominal model
# ----------------------------------------------------------------------
# Over the 58 cycles of the settling run the rms difference of a loop with
# a doubled gain stays near 12 %, and a doubled integral gain near 3 %,
# because the step has decayed within some 20 cycles and the integral acts
# over hundreds. These are listed misses of the figure's definition.
@pytest.mark.parametrize("scales", [
    pytest.param({"kp_scale": 2.0}, marks=pytest.mark.xfail(
        strict=True, reason="doubled kp gives 11 % over the settling run")),
    pytest.param({"ki_scale": 2.0}, marks=pytest.mark.xfail(
        strict=True, reason="doubled ki gives 3 % over the settling run")),
    pytest.param({"plant_scale": 2.0}, marks=pytest.mark.xfail(
        strict=True, reason="a plant twice as steep gives 12 % over the settling run")),
], ids=["kp", "ki", "plant"])
def test_wrong_gain_is_caught(nominal, scales):
    changed = changed_model(nominal, **scales)
    assert phase_step_error_pct(changed, nominal.model, nominal.step) > WELL_OVER


@pytest.mark.parametrize("scales", [{"kp_scale": 2.0}, {"plant_scale": 2.0},
                                    {"kp_scale": 0.5}, {"plant_scale": 0.5}])
def test_wrong_gain_moves_the_figure_past_the_run(nominal, scales):
    changed = changed_model(nominal, **scales)
    assert phase_step_error_pct(changed, nominal.model, nominal.step) > 4 * nominal.figure_pct


def test_nominal_scales_reproduce_the_model(nominal):
    assert np.array_equal(changed_model(nominal), nominal.model)


# ----------------------------------------------------------------------
# Settling run at tt
# ----------------------------------------------------------------------
def test_settling_run_meets_the_row(nominal):
    assert nominal.first == 3
    assert nominal.dither_start == 2
    assert nominal.step == pytest.approx(SETTLE["true_error"][3])
    assert nominal.measured.size == len(SETTLE["true_error"]) - 3
    assert nominal.figure_pct < LIMIT


def test_centre_on_lock_skew_gives_its_own_figure():
    uniform = settling_agreement(SETTLE, SETTLE["gain_register"], SETTLE["fine_codes"],
                                 SETTLE["fine_table_hz"], SETTLE["tdc_step_s"],
                                 SETTLE["fine_preset"], SETTLE["reference_period_s"],
                                 in_run_centre=False)
    assert uniform.centre == 0.0
    assert 0 < uniform.figure_pct < LIMIT


def test_run_one_cycle_off_fails_the_alignment():
    shifted = dict(SETTLE, fine=SETTLE["fine"][1:] + SETTLE["fine"][-1:])
    with pytest.raises(ValueError, match="first moves"):
        settling_agreement(shifted, SETTLE["gain_register"], SETTLE["fine_codes"],
                           SETTLE["fine_table_hz"], SETTLE["tdc_step_s"],
                           SETTLE["fine_preset"], SETTLE["reference_period_s"])


def test_missing_figure_raises():
    partial = {key: value for key, value in SETTLE.items() if key != "true_error"}
    with pytest.raises(ValueError, match="true_error"):
        settling_agreement(partial, SETTLE["gain_register"], SETTLE["fine_codes"],
                           SETTLE["fine_table_hz"], SETTLE["tdc_step_s"],
                           SETTLE["fine_preset"])


# ----------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------
def test_first_judged_and_first_move():
    assert first_judged([46, 46, 46, 54, 53]) == 2
    with pytest.raises(ValueError):
        first_judged([46, 46, 46])
    assert first_move([5.5, 5.5, 5.45, 5.0, 4.6]) == 3
    with pytest.raises(ValueError):
        first_move([5.5, 5.5, 5.5])


def test_dither_start_found_and_ambiguity_raises():
    sequence = dither_sequence(300)
    assert find_dither_start(sequence[37:37 + 40]) == 37
    with pytest.raises(ValueError):
        find_dither_start(sequence[5:13])
    with pytest.raises(ValueError):
        find_dither_start(np.full(20, 7))


def test_dither_start_of_the_model_continues_the_sequence():
    assert np.array_equal(dither_sequence(20, start=11), dither_sequence(31)[11:])
    assert not dither_sequence(20, enabled=False, start=11).any()


def test_tdc_centre_recovers_a_shift():
    rng = np.random.default_rng(3)
    lead = rng.uniform(-3, 6, 200)
    dither = rng.integers(0, 8, 200)
    centre = 0.4
    code = np.floor(16 + lead - centre + 0.5 + dither / 8)
    assert tdc_centre(lead, code, dither) == pytest.approx(centre, abs=0.05)
