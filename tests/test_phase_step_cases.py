# ----------------------------------------------------------------------
# test_phase_step_cases.py    Model gains against stored whole-deck phase steps
# ----------------------------------------------------------------------
import json
import tomllib
from pathlib import Path

import pytest

from model_agreement import inside_bank, phase_step_agreement

ROOT   = Path(__file__).resolve().parents[1]
CASES  = json.loads((ROOT / "tests" / "cases" / "phase_steps.json").read_text())
LIMITS = tomllib.loads((ROOT / "signoff" / "eskstepclock.limits.toml").read_text())
LIMIT  = next(row["max"] for row in LIMITS["spec"] if row["name"] == "model_agreement")
RUNS   = [(corner, name) for corner in CASES["corners"] for name in ("early", "late")]
IDS    = [f"{corner}-{name}" for corner, name in RUNS]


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


# ----------------------------------------------------------------------
# Wrong gains
# ----------------------------------------------------------------------
@pytest.mark.parametrize("scales", [{"kp_scale": 2.0}, {"kp_scale": 0.5},
                                    {"plant_scale": 2.0}, {"plant_scale": 0.5}],
                         ids=["kp_double", "kp_half", "plant_double", "plant_half"])
@pytest.mark.parametrize("corner, name", RUNS, ids=IDS)
def test_wrong_gain_fails_the_row(corner, name, scales):
    assert agreement(corner, name, **scales).figure_pct > LIMIT
