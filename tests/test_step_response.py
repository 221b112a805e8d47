# ----------------------------------------------------------------------
# test_step_response.py    Phase step of the logic against the model
# ----------------------------------------------------------------------
import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.gain import filter_gains, gain_preset
from model.step_response import (StepFigures, linear_step, logic_parameters, model_step,
                                 relative_difference, step_figures)

ROOT      = Path(__file__).resolve().parents[1]
RTL       = sorted((ROOT / "rtl").glob("*.sv"))
PACKAGE   = ROOT / "verif" / "esk_tb_pkg.sv"
BENCH     = ROOT / "verif" / "tb_step.sv"
PLANTS    = json.loads((ROOT / "tests" / "cases" / "plant_steps.json").read_text())
DCO       = PLANTS["dco_frequency_hz"]
REFERENCE = PLANTS["reference_period_s"]
CORNERS   = sorted(PLANTS["corners"])

STEP      = 12.0          # TDC codes, inside the range of 16 either side
CYCLES    = 200
TOLERANCE = 0.15

STEP_LINE  = re.compile(r"^step: (\d+) (\S+) (\d+) (\d+)$", re.MULTILINE)
FINAL_LINE = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
_logic_runs = {}


def logic_step(folder, register, plant_gain, step):
    """Phase error of tb_step after the step, one value a conversion."""
    key = (register, plant_gain, step)
    if key in _logic_runs:
        return _logic_runs[key]

    image = folder / f"tb_step_{len(_logic_runs)}"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-s", "tb_step", "-o", str(image),
         f"-Ptb_step.GAIN={register}", f"-Ptb_step.PLANT_GAIN={plant_gain!r}",
         f"-Ptb_step.STEP={step!r}", f"-Ptb_step.CYCLES={CYCLES}",
         str(PACKAGE), str(BENCH), *map(str, RTL)],
        cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr
    assert build.stdout + build.stderr == "", f"iverilog warnings:\n{build.stdout}{build.stderr}"

    result = subprocess.run([tool("vvp"), "-n", str(image)], cwd=ROOT, capture_output=True,
                            text=True, timeout=120)
    log = result.stdout
    assert result.returncode == 0, log + result.stderr
    assert "FAIL" not in log, log[-2000:]
    counts = FINAL_LINE.findall(log)
    assert counts, "tb_step printed no final count"
    passed, failed = map(int, counts[-1])
    assert failed == 0 and passed == 4, f"tb_step: {passed} passed, {failed} failed"

    rows = STEP_LINE.findall(log)
    assert [int(row[0]) for row in rows] == list(range(CYCLES)), "tb_step rows missing or garbled"
    phase = np.array([float(row[1]) for row in rows])
    _logic_runs[key] = phase
    return phase


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("tb_step")


def corner_case(corner):
    plant = PLANTS["corners"][corner]
    preset = gain_preset(plant["fine_step_hz"], plant["tdc_step_s"], DCO, REFERENCE)
    return plant, preset


def model_figures(corner, step, **changes):
    plant, preset = corner_case(corner)
    params = logic_parameters(preset.register, plant["fine_step_hz"], plant["tdc_step_s"],
                              DCO, REFERENCE, dither=False, **changes)
    edge = step_figures(model_step(params, step, CYCLES), step)
    linear = step_figures(linear_step(params.kp, params.ki, params.loop_gain(), CYCLES), 1.0)
    return edge, linear


def logic_figures(folder, corner, step, plant_scale=1.0):
    _, preset = corner_case(corner)
    phase = logic_step(folder, preset.register, plant_scale * preset.loop_gain, step)
    return step_figures(phase, step)


def agrees(measured, reference):
    difference = relative_difference(measured, reference)
    return difference.decay_cycle <= TOLERANCE and difference.overshoot <= TOLERANCE


def report(name, logic, model):
    difference = relative_difference(logic, model)
    print(f"{name}: logic {logic.decay_cycle:.2f} cycles, {100 * logic.overshoot:.2f}%; "
          f"model {model.decay_cycle:.2f} cycles, {100 * model.overshoot:.2f}%; "
          f"difference {100 * difference.decay_cycle:.1f}%, {100 * difference.overshoot:.1f}%")


# ----------------------------------------------------------------------
# Figures on known signals
# ----------------------------------------------------------------------
def test_decay_cycle_of_an_exponential():
    cycles = np.arange(60)
    figures = step_figures(6.0 * np.exp(-cycles / 5.0), 6.0)
    assert figures.decay_cycle == pytest.approx(5.0, abs=0.05)
    assert figures.overshoot == 0.0

    slower = step_figures(6.0 * np.exp(-cycles / 10.0), 6.0)
    assert slower.decay_cycle == pytest.approx(10.0, abs=0.1)


def test_overshoot_of_a_damped_ring():
    cycles = np.arange(200)
    ring = np.exp(-cycles / 8.0) - 0.1 * np.sin(math.pi * cycles / 40)
    figures = step_figures(-4.0 * ring, -4.0)
    assert figures.overshoot == pytest.approx(-ring.min(), rel=1e-9, abs=0)
    assert 0.09 < figures.overshoot < 0.1


def test_sign_of_the_step_matters():
    cycles = np.arange(60)
    with pytest.raises(ValueError):
        step_figures(6.0 * np.exp(-cycles / 5.0), -6.0)


@pytest.mark.parametrize("error, step", [([], 1.0), ([1.0], 1.0), ([1.0, math.nan, 0.0], 1.0),
                                         ([1.0, 0.9, 0.8], 1.0), ([1.0, 0.0], 0.0),
                                         ([[1.0, 0.0]], 1.0)])
def test_garbled_response_is_refused(error, step):
    with pytest.raises(ValueError):
        step_figures(error, step)


def test_relative_difference_both_orders():
    low, high = StepFigures(8.0, 0.04), StepFigures(10.0, 0.05)
    assert relative_difference(low, high) == pytest.approx((0.2, 0.2), rel=1e-6, abs=0)
    assert relative_difference(high, low) == pytest.approx((0.25, 0.25), rel=1e-6, abs=0)
    assert agrees(StepFigures(9.0, 0.045), high)
    assert not agrees(low, StepFigures(10.0, 0.04))
    assert not agrees(StepFigures(10.0, 0.03), high)
    with pytest.raises(ValueError):
        relative_difference(high, StepFigures(10.0, 0.0))


def test_model_follows_the_logic_gains():
    kp, ki = filter_gains(0x0F40)
    params = logic_parameters(0x0F40, 132.6e3, 6.32e-12, DCO, REFERENCE)
    assert params.kp == pytest.approx(kp, rel=1e-12, abs=0)
    assert params.ki == pytest.approx(ki, rel=1e-12, abs=0)
    doubled = logic_parameters(0x0F40, 132.6e3, 6.32e-12, DCO, REFERENCE, kt_scale=2.0)
    assert doubled.kp + doubled.ki == pytest.approx(2 * (kp + ki), rel=1e-12, abs=0)
    assert doubled.ki == pytest.approx(ki, rel=1e-12, abs=0)


# ----------------------------------------------------------------------
# Logic against model
# ----------------------------------------------------------------------
@pytest.mark.parametrize("step", [STEP, -STEP])
@pytest.mark.parametrize("corner", CORNERS)
def test_logic_agrees_with_model(folder, corner, step):
    logic = logic_figures(folder, corner, step)
    edge, linear = model_figures(corner, step)
    report(f"{corner} {step:+.0f} edge model", logic, edge)
    report(f"{corner} {step:+.0f} linear loop", logic, linear)
    assert agrees(logic, edge)
    assert agrees(logic, linear)


# Every change must move a figure by more than the tolerance against both models.
@pytest.mark.parametrize("change", ["kt_double", "ki_double", "model_plant_double",
                                    "logic_plant_double"])
@pytest.mark.parametrize("corner", CORNERS)
def test_agreement_catches_a_wrong_loop(folder, corner, change):
    scales = {"kt_double": dict(kt_scale=2.0), "ki_double": dict(ki_scale=2.0),
              "model_plant_double": dict(plant_scale=2.0), "logic_plant_double": {}}[change]
    logic = logic_figures(folder, corner, STEP,
                          plant_scale=2.0 if change == "logic_plant_double" else 1.0)
    edge, linear = model_figures(corner, STEP, **scales)
    report(f"{corner} {change} edge model", logic, edge)
    report(f"{corner} {change} linear loop", logic, linear)
    assert not agrees(logic, edge)
    assert not agrees(logic, linear)
