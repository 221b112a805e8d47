# ----------------------------------------------------------------------
# test_model_agreement.py    Loop model against the loop bench's runs
# ----------------------------------------------------------------------
import json
from pathlib import Path

import numpy as np
import pytest

from model.loop import dither_sequence
from model_agreement import (anchored_frequencies, find_dither_start, fine_frequencies,
                             first_judged, first_move, freq_step_agreement, freq_step_error_pct,
                             freq_step_window, judged_window, model_phase_error,
                             inside_bank, model_phase_step, model_run, nearest_mid_bank,
                             phase_step_agreement, phase_step_error_pct, recentre_neighbour,
                             run_band, run_dither_position, settling_agreement, settling_error_pct,
                             step_aim, tdc_centre, threshold_tdc)
from spec_rows import ROWS

ROOT        = Path(__file__).resolve().parents[1]
SETTLE      = json.loads((ROOT / "tests" / "cases" / "settle_tt.json").read_text())
LIMIT       = ROWS["model_agreement"]["max"]
FREQ_LIMIT  = ROWS["freq_step_agreement"]["max"]
STEP        = SETTLE["tdc_step_s"]
PRESET      = SETTLE["fine_preset"]
FREQUENCY   = fine_frequencies(SETTLE["fine_codes"], SETTLE["fine_table_hz"])
LOCK_SKEW   = -30e-12         # fb ahead of ref at the middle of code 16
TRIM_STEP   = STEP / 8
THRESHOLDS  = LOCK_SKEW + (15.5 - np.arange(32)) * STEP
LEAD_IN     = 3               # conversions before the first judged one, as in the settling run
STEP_CYCLES = 12              # first judged conversion to the end, as in the loop bench's runs
DECK_OFFSET = 0.45e6          # Hz, the DCO block runs' table below the whole deck at tt
FREQ_CODES  = 6               # fine codes from the start to the preset
FREQ_CYCLES = 15              # first judged conversion to the end, as in the frequency-step bench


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
# Figures
# ----------------------------------------------------------------------
def test_identical_trajectories_give_zero():
    trajectory = 6.0 * np.exp(-np.arange(60) / 8)
    assert settling_error_pct(trajectory, trajectory.copy(), 6.0) == 0.0
    assert phase_step_error_pct(trajectory, trajectory.copy()) == 0.0


def test_settling_figure_is_rms_over_the_step():
    model = np.full(50, 1.0)
    measured = np.zeros(50)
    measured[::2] = 2.0
    assert settling_error_pct(model, measured, -4.0) == pytest.approx(25.0, rel=1e-6, abs=0)


def test_phase_step_figure_is_rms_over_the_run_from_the_first_correction():
    measured = np.r_[4.0, 4.0, np.tile([2.0, -2.0], 10)]
    model = measured + np.r_[3.0, 100.0, np.tile([1.0, -1.0], 10)]
    assert judged_window(measured) == 2
    assert phase_step_error_pct(model, measured) == pytest.approx(50.0, rel=1e-6, abs=0)
    assert phase_step_error_pct(-3 * model, -3 * measured) == pytest.approx(50.0, rel=1e-6, abs=0)


@pytest.mark.parametrize("measured, message", [
    (np.r_[8.0, 8.0, 8.0 * np.linspace(0.9, 0.5, 20)], "1/e"),
    (np.r_[-8.0, -8.0, -8.0 * np.linspace(0.9, 0.5, 20)], "1/e"),
    (np.r_[8.0, 8.0, 8.0 * np.linspace(0.8, 0.1, 9)], "cycles from the first correction"),
    (np.full(22, 8.0), "never moves"),
    (np.r_[0.0, 0.0, np.linspace(-1, 1, 20)], "no phase error"),
], ids=["slow", "slow_late", "short", "still", "no_step"])
def test_phase_step_window_refuses(measured, message):
    with pytest.raises(ValueError, match=message):
        phase_step_error_pct(measured, measured)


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
        settling_error_pct(model, measured, step)


# ----------------------------------------------------------------------
# Wrong gain against the settling run's model
# ----------------------------------------------------------------------
@pytest.mark.parametrize("scales", [{"kp_scale": 2.0}, {"plant_scale": 2.0},
                                    {"kp_scale": 0.5}, {"plant_scale": 0.5}])
def test_wrong_gain_moves_the_figure_past_the_run(nominal, scales):
    changed = changed_model(nominal, **scales)
    assert settling_error_pct(changed, nominal.model, nominal.step) > 4 * nominal.figure_pct


def test_nominal_scales_reproduce_the_model(nominal):
    assert np.array_equal(changed_model(nominal), nominal.model)


# ----------------------------------------------------------------------
# Settling run at tt
# ----------------------------------------------------------------------
def test_settling_run_agrees_with_the_model(nominal):
    assert nominal.first == 3
    assert nominal.dither_start == 2
    assert nominal.step == pytest.approx(SETTLE["true_error"][3], rel=1e-6, abs=0)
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
# Phase step made by the model at tt
# ----------------------------------------------------------------------
def step_figures(start: float, dither_start: int = 5) -> dict:
    """Cycle figures as the loop bench writes them, of a model run from start steps."""
    tdc = threshold_tdc(THRESHOLDS, STEP, TRIM_STEP)
    lead = start * STEP - LOCK_SKEW
    run = model_run(SETTLE["gain_register"], FREQUENCY, tdc, PRESET, lead, STEP_CYCLES, dither_start)
    lead_in = dither_sequence(LEAD_IN, start=dither_start - LEAD_IN)
    error = (run.reference_edges - run.feedback_edges + LOCK_SKEW) / STEP
    return {"code":       np.r_[[tdc.code(lead, int(value)) for value in lead_in], run.code],
            "dither":     np.r_[lead_in, run.dither],
            "fine":       np.r_[[PRESET] * (LEAD_IN + 1), run.fine_code[:-1]],
            "true_error": np.r_[[start] * LEAD_IN, error]}


def agreement_of(figures, table=SETTLE["fine_table_hz"], anchor_hz=FREQUENCY[PRESET],
                 thresholds=THRESHOLDS, lock_skew=LOCK_SKEW, **scales):
    return phase_step_agreement(figures, SETTLE["gain_register"], PRESET, anchor_hz,
                                SETTLE["fine_codes"], table, thresholds, TRIM_STEP, lock_skew,
                                STEP, PRESET, SETTLE["reference_period_s"], **scales)


@pytest.fixture(scope="module", params=[8.0, -8.0], ids=["early", "late"])
def step_run(request):
    return step_figures(request.param)


def test_model_agrees_with_its_own_phase_step(step_run):
    agreement = agreement_of(step_run)
    assert agreement.first == LEAD_IN
    assert agreement.correction == 2
    assert agreement.dither_start == 5
    assert agreement.step == step_run["true_error"][LEAD_IN]
    assert agreement.measured.size == STEP_CYCLES
    assert agreement.anchor_shift == pytest.approx(0.0, abs=1e-3)
    assert agreement.centre == pytest.approx(0.0, abs=1e-9)
    assert agreement.codes_read == 1.0
    assert agreement.figure_pct < 0.01


@pytest.mark.parametrize("scales", [{"kp_scale": 2.0}, {"kp_scale": 0.5},
                                    {"plant_scale": 2.0}, {"plant_scale": 0.5}],
                         ids=["kp_double", "kp_half", "plant_double", "plant_half"])
def test_wrong_gain_fails_the_row(step_run, scales):
    assert agreement_of(step_run, **scales).figure_pct > LIMIT


@pytest.mark.parametrize("scales", [{"kp_scale": 1.1, "plant_scale": 0.9},
                                    {"kp_scale": 0.9, "plant_scale": 1.1},
                                    {"kp_scale": 1.1}, {"plant_scale": 0.9}],
                         ids=["kp_up_plant_down", "kp_down_plant_up", "kp_up", "plant_down"])
def test_gain_within_ten_percent_meets_the_row(step_run, scales):
    assert agreement_of(step_run, **scales).figure_pct < LIMIT


def test_anchored_table_agrees_with_the_true_one(step_run):
    low_table = np.asarray(SETTLE["fine_table_hz"]) - DECK_OFFSET
    anchored = agreement_of(step_run, table=low_table)
    assert anchored.anchor_shift == pytest.approx(DECK_OFFSET, rel=1e-6, abs=0)
    assert anchored.figure_pct < 0.01


def test_unanchored_table_misses_the_step(step_run):
    # A table that runs 0.45 MHz low drifts the model by 0.21 steps a cycle,
    # so its first move comes a cycle early and the comparison refuses it.
    low_table = np.asarray(SETTLE["fine_table_hz"]) - DECK_OFFSET
    low_frequency = fine_frequencies(SETTLE["fine_codes"], low_table)
    with pytest.raises(ValueError, match="first moves"):
        agreement_of(step_run, table=low_table, anchor_hz=low_frequency[PRESET])

    nominal = agreement_of(step_run)
    model = model_phase_step(SETTLE["gain_register"], low_frequency,
                             threshold_tdc(THRESHOLDS, STEP, TRIM_STEP), LOCK_SKEW, STEP, PRESET,
                             nominal.step, nominal.measured.size, nominal.dither_start)
    assert phase_step_error_pct(model, nominal.measured) > LIMIT


def test_phase_step_run_one_cycle_off_fails_the_alignment(step_run):
    shifted = dict(step_run, fine=np.r_[step_run["fine"][1:], step_run["fine"][-1:]])
    with pytest.raises(ValueError, match="first moves"):
        agreement_of(shifted)


@pytest.mark.parametrize("change, message", [
    ({"drop": "true_error"}, "true_error"),
    ({"fine": np.r_[PRESET + 1, np.full(STEP_CYCLES + LEAD_IN - 1, PRESET)]}, "preset"),
    ({"code": np.zeros(4)}, "length"),
], ids=["missing", "preset", "length"])
def test_bad_phase_step_figures_raise(step_run, change, message):
    figures = {key: value for key, value in step_run.items() if key != change.get("drop")}
    figures.update({key: value for key, value in change.items() if key != "drop"})
    with pytest.raises(ValueError, match=message):
        agreement_of(figures)


def test_lock_skew_outside_code_16_raises(step_run):
    with pytest.raises(ValueError, match="code 16"):
        agreement_of(step_run, lock_skew=LOCK_SKEW + 0.6 * STEP)


def test_short_phase_step_run_raises():
    figures = {key: value[:LEAD_IN + 10] for key, value in step_figures(8.0).items()}
    with pytest.raises(ValueError, match="from the first correction|or more dither codes"):
        agreement_of(figures)


def test_run_at_the_bank_end_is_refused(step_run):
    for end in (0, 64):
        figures = dict(step_run, fine=np.r_[step_run["fine"][:-1], end])
        with pytest.raises(ValueError, match="end of the bank"):
            agreement_of(figures)


def test_bank_ends_before_the_window_are_not_judged():
    assert inside_bank([64, 30, 30, 41, 22, 1, 63], 1) == (1, 63)
    with pytest.raises(ValueError, match="reaches 0"):
        inside_bank([30, 30, 12, 0, 4], 1)
    with pytest.raises(ValueError, match="reaches 64"):
        inside_bank([30, 30, 52, 64, 60], 1)


# ----------------------------------------------------------------------
# Band and step of the phase-step runs
# ----------------------------------------------------------------------
@pytest.mark.parametrize("band, code, neighbour", [
    (40, 14.2, 39), (40, 47.5, 41), (0, 10.0, None), (127, 50.0, None), (127, 10.0, 126),
])
def test_neighbour_lies_toward_mid_bank(band, code, neighbour):
    assert recentre_neighbour(band, code) == neighbour


@pytest.mark.parametrize("codes, band", [
    ({40: 14.2, 39: 47.0}, 39),
    ({40: 47.0, 39: 14.2}, 40),
    ({40: 14.2, 39: None}, 40),
    ({40: None, 41: 60.0}, 41),
])
def test_band_nearest_mid_bank_is_preset(codes, band):
    assert nearest_mid_bank(codes) == band


def test_no_band_reaching_the_target_raises():
    with pytest.raises(ValueError, match="reaches the target"):
        nearest_mid_bank({40: None, 41: None})


@pytest.mark.parametrize("plans, band", [
    ({58: (14.35, (16, 29)), 57: (50.60, (52, 62))}, 58),
    ({58: (14.35, (1, 13)), 57: (50.60, (35, 48))}, 57),
    ({58: (30.5, (20, 44)), 57: (34.0, (22, 46))}, 58),
    ({58: (14.35, (1, 12)), 57: (50.60, (44, 64))}, 58),
    ({58: (14.35, (0, 12)), 57: (50.60, (44, 63))}, 57),
])
def test_run_goes_to_the_band_that_keeps_it_inside_the_bank(plans, band):
    assert run_band(plans) == band


def test_run_band_needs_a_band():
    with pytest.raises(ValueError, match="no band"):
        run_band({})


def aim_at(preset: int, sense: int):
    return step_aim(SETTLE["gain_register"], FREQUENCY, threshold_tdc(THRESHOLDS, STEP, TRIM_STEP),
                    LOCK_SKEW, STEP, preset, sense, STEP_CYCLES, 8.0, 6.0)


@pytest.mark.parametrize("sense", [1, -1], ids=["early", "late"])
def test_full_step_is_aimed_from_mid_bank(sense):
    aim, (low, high) = aim_at(32, sense)
    assert aim == 8.0
    assert 2 <= low <= high <= 62


@pytest.mark.parametrize("sense", [1, -1], ids=["early", "late"])
def test_step_is_cut_near_the_bank_end(sense):
    # The early step raises the fine code and the late step lowers it.
    preset = 50 if sense > 0 else 14
    full, _ = aim_at(32, sense)
    aim, (low, high) = aim_at(preset, sense)
    assert 6.0 <= aim < full
    assert aim == 6.0 or (low >= 2 and high <= 62)
    assert aim_at(preset, -sense)[0] == 8.0


def test_least_step_above_the_aim_raises():
    with pytest.raises(ValueError, match="exceeds"):
        step_aim(SETTLE["gain_register"], FREQUENCY, threshold_tdc(THRESHOLDS, STEP, TRIM_STEP),
                 LOCK_SKEW, STEP, 32, 1, STEP_CYCLES, 5.0, 6.0)


# ----------------------------------------------------------------------
# Frequency-step figure
# ----------------------------------------------------------------------
def test_freq_step_figure_is_rms_over_the_run_from_the_first_correction():
    measured = np.r_[0.4, 0.8, np.tile([2.0, -2.0], 10)]
    model = measured + np.r_[5.0, 100.0, np.tile([1.0, -1.0], 10)]
    assert freq_step_window(measured) == 2
    assert freq_step_error_pct(model, measured) == pytest.approx(50.0, rel=1e-6, abs=0)
    assert freq_step_error_pct(-3 * model, -3 * measured) == pytest.approx(50.0, rel=1e-6, abs=0)
    assert freq_step_error_pct(model[1:], measured[1:], correction=1) == pytest.approx(50.0, rel=1e-6, abs=0)


def test_identical_frequency_steps_give_zero():
    trajectory = 3.0 * (1 - np.exp(-np.arange(25) / 8))
    assert freq_step_error_pct(trajectory, trajectory.copy()) == 0.0


@pytest.mark.parametrize("measured, correction, message", [
    (np.r_[0.2, 0.4, np.linspace(0.5, 1.1, 20)], 2, "never moves"),
    (np.r_[0.2, 0.4, np.linspace(-0.3, 0.7, 20)], 2, "never moves"),
    (np.full(22, 0.0), 2, "never moves"),
    (np.r_[0.2, 0.4, np.linspace(1, 3, 9)], 2, "cycles from the first correction"),
    (np.r_[0.2, 0.4, np.linspace(1, 3, 20)], 0, "outside the run"),
    (np.r_[0.2, 0.4, np.linspace(1, 3, 20)], 22, "outside the run"),
], ids=["slow", "about_start", "still", "short", "no_latency", "past_end"])
def test_freq_step_window_refuses(measured, correction, message):
    with pytest.raises(ValueError, match=message):
        freq_step_error_pct(measured, measured, correction)


# ----------------------------------------------------------------------
# Frequency step made by the model at tt
# ----------------------------------------------------------------------
def freq_step_figures(start_code: int, dither_start: int = 5, cycles: int = FREQ_CYCLES) -> dict:
    """Cycle figures of a model run started in phase at start_code, as the bench writes them.

    The lead-in conversions drift at the start code's frequency, and the
    model takes over from the first judged conversion.
    """
    tdc = threshold_tdc(THRESHOLDS, STEP, TRIM_STEP)
    nominal = 32 / SETTLE["reference_period_s"]
    drift = (FREQUENCY[start_code] - nominal) / nominal * SETTLE["reference_period_s"] / STEP
    lead_in = drift * np.arange(LEAD_IN)
    start = drift * LEAD_IN
    run = model_run(SETTLE["gain_register"], FREQUENCY, tdc, start_code, start * STEP - LOCK_SKEW,
                    cycles, dither_start)
    lead_in_dither = dither_sequence(LEAD_IN, start=dither_start - LEAD_IN)
    error = (run.reference_edges - run.feedback_edges + LOCK_SKEW) / STEP
    return {"code":       np.r_[[tdc.code(lead * STEP - LOCK_SKEW, int(value))
                                 for lead, value in zip(lead_in, lead_in_dither)], run.code],
            "dither":     np.r_[lead_in_dither, run.dither],
            "fine":       np.r_[[start_code] * (LEAD_IN + 1), run.fine_code[:-1]],
            "true_error": np.r_[lead_in, error]}


def freq_agreement_of(figures, start_code, table=SETTLE["fine_table_hz"],
                      anchor_hz=FREQUENCY[PRESET], **scales):
    return freq_step_agreement(figures, SETTLE["gain_register"], PRESET, anchor_hz,
                               SETTLE["fine_codes"], table, THRESHOLDS, TRIM_STEP, LOCK_SKEW,
                               STEP, start_code, SETTLE["reference_period_s"], **scales)


@pytest.fixture(scope="module", params=[-FREQ_CODES, FREQ_CODES], ids=["fast", "slow"])
def freq_run(request):
    start_code = PRESET + request.param
    return start_code, freq_step_figures(start_code)


def test_model_agrees_with_its_own_frequency_step(freq_run):
    start_code, figures = freq_run
    agreement = freq_agreement_of(figures, start_code)
    assert agreement.first == LEAD_IN
    assert agreement.correction == 2
    assert agreement.dither_start == 5
    assert agreement.start == figures["true_error"][LEAD_IN]
    assert abs(agreement.start) < 1.5
    assert agreement.swing > 1.5
    assert agreement.measured.size == FREQ_CYCLES
    assert agreement.anchor_shift == pytest.approx(0.0, abs=1e-3)
    assert agreement.codes_read == 1.0
    assert agreement.figure_pct < 0.01


def test_anchored_table_agrees_on_the_frequency_step(freq_run):
    start_code, figures = freq_run
    low_table = np.asarray(SETTLE["fine_table_hz"]) - DECK_OFFSET
    anchored = freq_agreement_of(figures, start_code, table=low_table)
    assert anchored.anchor_shift == pytest.approx(DECK_OFFSET, rel=1e-6, abs=0)
    assert anchored.figure_pct < 0.01


GAIN_SCALES = [{"kp_scale": 2.0}, {"kp_scale": 0.5}, {"plant_scale": 2.0}, {"plant_scale": 0.5}]
GAIN_IDS    = ["kp_double", "kp_half", "plant_double", "plant_half"]


@pytest.mark.parametrize("scales", GAIN_SCALES, ids=GAIN_IDS)
def test_wrong_gain_scores_above_the_nominal_model(freq_run, scales):
    start_code, figures = freq_run
    nominal = freq_agreement_of(figures, start_code)
    assert freq_agreement_of(figures, start_code, **scales).figure_pct > nominal.figure_pct


# 27 to 36% on both steps at tt, against 0% for the nominal model
@pytest.mark.parametrize("scales", GAIN_SCALES, ids=GAIN_IDS)
def test_wrong_gain_fails_the_frequency_step_row(freq_run, scales):
    start_code, figures = freq_run
    assert freq_agreement_of(figures, start_code, **scales).figure_pct > FREQ_LIMIT


def test_run_at_the_preset_never_moves():
    # From dither position 21 the filter first moves the code at conversion 6, so the
    # run is made longer to keep a full window after it.
    figures = freq_step_figures(PRESET, dither_start=21, cycles=FREQ_CYCLES + 8)
    with pytest.raises(ValueError, match="never moves"):
        freq_agreement_of(figures, PRESET)


def test_short_frequency_step_run_raises():
    start_code = PRESET - FREQ_CODES
    figures = {key: value[:LEAD_IN + 10] for key, value in freq_step_figures(start_code).items()}
    with pytest.raises(ValueError, match="from the first correction|or more dither codes"):
        freq_agreement_of(figures, start_code)


@pytest.mark.parametrize("change, message", [
    ({"drop": "dither"}, "dither"),
    ({"start_code": PRESET}, "start code"),
    ({"fine": np.full(LEAD_IN + FREQ_CYCLES, PRESET - FREQ_CODES)}, "never moves from the preset"),
    ({"dither": np.zeros(LEAD_IN + FREQ_CYCLES, dtype=int)}, "position"),
], ids=["missing", "start_code", "fine_still", "dither_off"])
def test_bad_frequency_step_figures_raise(change, message):
    start_code = PRESET - FREQ_CODES
    figures = freq_step_figures(start_code)
    figures = {key: value for key, value in figures.items() if key != change.get("drop")}
    figures.update({key: value for key, value in change.items()
                    if key not in ("drop", "start_code")})
    with pytest.raises(ValueError, match=message):
        freq_agreement_of(figures, change.get("start_code", start_code))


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


def test_thresholds_place_code_16_on_the_lead():
    rng = np.random.default_rng(5)
    widths = rng.uniform(0.6, 1.4, 31) * STEP
    thresholds = LOCK_SKEW - np.r_[0.0, np.cumsum(widths)]
    thresholds += LOCK_SKEW - (thresholds[15] + thresholds[16]) / 2
    tdc = threshold_tdc(thresholds, STEP, TRIM_STEP)
    assert tdc.code(-LOCK_SKEW) == 16
    for dither in range(8):
        assert tdc.code(-LOCK_SKEW - dither * TRIM_STEP, dither) == 16
    for code in range(32):
        assert tdc.code(-thresholds[code] - 1e-15) == code
        assert tdc.code(-thresholds[code] + 1e-15) == code + 1
    assert tdc.code(-LOCK_SKEW + 20 * STEP) == 32
    assert tdc.code(-LOCK_SKEW - 20 * STEP) == 0


def test_thresholds_given_as_leads_raise():
    with pytest.raises(ValueError, match="fall with the tap"):
        threshold_tdc(-THRESHOLDS, STEP, TRIM_STEP)
    with pytest.raises(ValueError, match="32"):
        threshold_tdc(THRESHOLDS[:31], STEP, TRIM_STEP)


def test_anchored_table_passes_the_anchor_with_its_slope():
    anchored = anchored_frequencies(SETTLE["fine_codes"], SETTLE["fine_table_hz"], 40.5, 3.2e9)
    assert np.interp(40.5, np.arange(65), anchored) == pytest.approx(3.2e9, abs=1e-3)
    assert np.allclose(np.diff(anchored), np.diff(FREQUENCY), rtol=0, atol=1e-3)
    with pytest.raises(ValueError):
        anchored_frequencies(SETTLE["fine_codes"], SETTLE["fine_table_hz"], 65, 3.2e9)


def test_dither_of_a_whole_deck_run_is_placed_past_its_reset_value():
    sequence = dither_sequence(20, start=9)
    dither = np.r_[0, sequence[1:]]
    assert run_dither_position(dither, 3) == 12
    with pytest.raises(ValueError):
        run_dither_position(dither, 0)
