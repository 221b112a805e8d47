# ----------------------------------------------------------------------
# test_phase_step_cases.py    Model gains against stored whole-deck phase steps
# ----------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from model_agreement import inside_bank, phase_step_agreement
from spec_rows import ROWS

ROOT  = Path(__file__).resolve().parents[1]
CASES = json.loads((ROOT / "tests" / "cases" / "phase_steps.json").read_text())
LIMIT = ROWS["model_agreement"]["max"]
RUNS  = [(corner, name) for corner in CASES["corners"] for name in ("early", "late")]
IDS   = [f"{corner}-{name}" for corner, name in RUNS]

# A wrong ki moves the phase-step figure little, because the integral path acts
# over far more cycles than the window holds. Figures under the row's limit are
# listed misses.
KI_FIGURES = {
    ("tt", "early"):      {2.0: 6.01,  0.5: 4.35},
    ("tt", "late"):       {2.0: 4.92,  0.5: 7.18},
    ("ss_hot", "early"):  {2.0: 8.68,  0.5: 11.11},
    ("ss_hot", "late"):   {2.0: 10.82, 0.5: 8.33},
    ("ff_cold", "early"): {2.0: 8.54,  0.5: 4.29},
    ("ff_cold", "late"):  {2.0: 2.00,  0.5: 3.18},
}
KI_CASES = [(corner, name, scale, figure) for (corner, name), figures in KI_FIGURES.items()
            for scale, figure in figures.items()]
KI_IDS   = [f"{corner}-{name}-ki_x{scale:g}" for corner, name, scale, _ in KI_CASES]


def agreement(corner: str, name: str, **scales):
    case = CASES["corners"][corner]
    run = case["runs"][name]
    return phase_step_agreement(run, run["gain_register"], run["anchor_code"], run["anchor_hz"],
                                case["fine_codes"], run["fine_table_hz"], case["tdc_thresholds_s"],
                                case["trim_step_s"], case["lock_skew_s"], case["tdc_step_s"],
                                run["fine_preset"], case["reference_period_s"], **scales)


# ----------------------------------------------------------------------
# Stored runs
# ----------------------------------------------------------------------
def test_every_corner_holds_both_runs_from_the_loop_bench():
    assert set(CASES["corners"]) == {"tt", "ss_hot", "ff_cold"}
    for corner, case in CASES["corners"].items():
        assert case["corner"] == corner
        assert case["bench"] == "loop"
        assert case["commit"] and not case["commit"].endswith("-dirty")
        assert set(case["runs"]) == {"early", "late"}


@pytest.mark.parametrize("corner, name", RUNS, ids=IDS)
def test_stored_run_gives_the_bench_figure(corner, name):
    run = CASES["corners"][corner]["runs"][name]
    result = agreement(corner, name)
    assert result.figure_pct == pytest.approx(run["bench_figure_pct"], abs=5e-4)
    assert result.figure_pct <= LIMIT


@pytest.mark.parametrize("corner, name", RUNS, ids=IDS)
def test_stored_run_keeps_the_fine_code_inside_the_bank(corner, name):
    run = CASES["corners"][corner]["runs"][name]
    low, high = inside_bank(run["fine"], agreement(corner, name).first)
    assert 0 < low <= high < 64


@pytest.mark.parametrize("corner, name", RUNS, ids=IDS)
def test_stored_run_starts_six_steps_or_more_off(corner, name):
    run = CASES["corners"][corner]["runs"][name]
    sense = 1 if name == "early" else -1
    assert run["aim_steps"] >= 6
    assert sense * agreement(corner, name).step >= 6


# ----------------------------------------------------------------------
# Wrong gains
# ----------------------------------------------------------------------
@pytest.mark.parametrize("scales", [{"kp_scale": 2.0}, {"kp_scale": 0.5},
                                    {"plant_scale": 2.0}, {"plant_scale": 0.5}],
                         ids=["kp_x2", "kp_x0.5", "plant_x2", "plant_x0.5"])
@pytest.mark.parametrize("corner, name", RUNS, ids=IDS)
def test_wrong_gain_fails_the_row(corner, name, scales):
    assert agreement(corner, name, **scales).figure_pct > LIMIT


def ki_mark(scale, figure):
    if figure < LIMIT:
        return [pytest.mark.xfail(strict=True, reason=f"ki x{scale:g} scores {figure:.2f}% on the "
                                                      "phase-step figure, below the model agreement limit")]
    return []


# listed misses where the figure falls under the limit
@pytest.mark.parametrize("corner, name, scale", [
    pytest.param(corner, name, scale, marks=ki_mark(scale, figure)) for corner, name, scale, figure in KI_CASES],
    ids=KI_IDS)
def test_wrong_ki_fails_the_row(corner, name, scale):
    assert agreement(corner, name, ki_scale=scale).figure_pct > LIMIT


# the figures the misses list
@pytest.mark.parametrize("corner, name, scale, figure", KI_CASES, ids=KI_IDS)
def test_listed_ki_figures_hold(corner, name, scale, figure):
    assert agreement(corner, name, ki_scale=scale).figure_pct == pytest.approx(figure, abs=0.05)
