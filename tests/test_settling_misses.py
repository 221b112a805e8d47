# ----------------------------------------------------------------------
# test_settling_misses.py    Settling-run figure against doubled gains
# ----------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from model_agreement import model_phase_error, settling_agreement, settling_error_pct

ROOT   = Path(__file__).resolve().parents[1]
SETTLE = json.loads((ROOT / "tests" / "cases" / "settle_tt.json").read_text())

# Over the 58 cycles of the settling run the step has decayed within some 20
# cycles while the integral acts over hundreds, so a doubled gain moves the
# rms difference little. These cases stay as listed misses of that figure.
MISSES = [
    ("kp_double",    {"kp_scale": 2.0},    11.4),
    ("ki_double",    {"ki_scale": 2.0},    3.4),
    ("plant_double", {"plant_scale": 2.0}, 11.8),
]
NAMES = [name for name, _, _ in MISSES]


@pytest.fixture(scope="module")
def nominal():
    return settling_agreement(SETTLE, SETTLE["gain_register"], SETTLE["fine_codes"],
                              SETTLE["fine_table_hz"], SETTLE["tdc_step_s"],
                              SETTLE["fine_preset"], SETTLE["reference_period_s"])


@pytest.fixture(scope="module")
def limit(spec_rows):
    return spec_rows["model_agreement"]["max"]


def settling_figure(nominal, scales):
    changed = model_phase_error(SETTLE["gain_register"], SETTLE["fine_codes"], SETTLE["fine_table_hz"],
                                SETTLE["tdc_step_s"], SETTLE["fine_preset"], nominal.step,
                                nominal.model.size, nominal.dither_start, nominal.centre,
                                SETTLE["reference_period_s"], **scales)
    return settling_error_pct(changed, nominal.model, nominal.step)


# listed misses
@pytest.mark.parametrize("scales", [
    pytest.param(scales, marks=pytest.mark.xfail(
        strict=True, reason=f"{name.split('_')[0]} x2 scores {figure}% on the settling-run figure, "
                            "below the model agreement limit"))
    for name, scales, figure in MISSES], ids=NAMES)
def test_doubled_gain_fails_the_settling_figure(nominal, limit, scales):
    assert settling_figure(nominal, scales) > limit


# the figures the misses list
@pytest.mark.parametrize("scales, figure", [(scales, figure) for _, scales, figure in MISSES], ids=NAMES)
def test_listed_figures_hold(nominal, limit, scales, figure):
    assert settling_figure(nominal, scales) == pytest.approx(figure, abs=0.05)
    assert figure < limit
