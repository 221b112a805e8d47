# ----------------------------------------------------------------------
# test_gain.py    GAIN register preset from the measured plant
# ----------------------------------------------------------------------
import json
import math
from pathlib import Path

import pytest

from model.gain import (GAIN_TOP, filter_gains, gain_preset, ideal_response, plant_loop_gain,
                        register_response)
from model.loop import LoopParameters
from model.loop_filter_design import ALPHA_I, ALPHA_P
from spec_rows import ROWS

PLANTS    = json.loads((Path(__file__).parent / "cases" / "plant_steps.json").read_text())
DCO       = PLANTS["dco_frequency_hz"]
REFERENCE = PLANTS["reference_period_s"]
CORNERS   = sorted(PLANTS["corners"])
OLD_GAIN  = 0x1D12
BANDWIDTH = ROWS["bandwidth"]
PEAKING   = ROWS["peaking"]


def preset_of(corner):
    plant = PLANTS["corners"][corner]
    return gain_preset(plant["fine_step_hz"], plant["tdc_step_s"], DCO, REFERENCE)


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------
def test_plant_loop_gain_by_hand():
    # 10 ns x 132.6 kHz / 3.2 GHz / 6.32 ps
    assert plant_loop_gain(132.6e3, 6.32e-12, 3.2e9, 10e-9) == pytest.approx(0.065566, rel=1e-4, abs=0)


def test_plant_loop_gain_matches_the_edge_model():
    params = LoopParameters(fine_step=132.6e3, tdc_step=6.32e-12)
    assert plant_loop_gain(132.6e3, 6.32e-12, params.center_frequency,
                           params.reference_period) == pytest.approx(params.loop_gain(), rel=1e-12, abs=0)


def test_assumed_plant_gives_the_old_preset():
    # 0.0344 codes per unit and cycle is the plant that 0x1D12 was set for
    fine_step = 0.0344 * 3.2e9 * 10e-12 / 10e-9
    assert gain_preset(fine_step, 10e-12, 3.2e9, 10e-9).register == OLD_GAIN


@pytest.mark.parametrize("corner, register", [("tt", 0x0F40), ("ss_hot", 0x10CB),
                                              ("ff_cold", 0x0C72)])
def test_corner_registers(corner, register):
    assert preset_of(corner).register == register


@pytest.mark.parametrize("corner", CORNERS)
def test_normalized_gain_is_the_design_value(corner):
    preset = preset_of(corner)
    assert preset.gain == preset.register / 256
    assert preset.normalized == pytest.approx(preset.gain * preset.loop_gain, rel=1e-12, abs=0)

    # rounding to the register's LSB is the only error
    assert abs(preset.normalized - 1.0) <= preset.loop_gain / 512 + 1e-12


# ----------------------------------------------------------------------
# Scaling and sign
# ----------------------------------------------------------------------
def test_steeper_plant_halves_the_register():
    base = gain_preset(132.6e3, 6.32e-12, 3.2e9, 10e-9).register
    assert abs(gain_preset(2 * 132.6e3, 6.32e-12, 3.2e9, 10e-9).register - base / 2) <= 1
    assert abs(gain_preset(132.6e3, 2 * 6.32e-12, 3.2e9, 10e-9).register - 2 * base) <= 1
    assert abs(gain_preset(132.6e3, 6.32e-12, 3.2e9, 20e-9).register - base / 2) <= 1


def test_swapped_frequency_and_period_are_refused():
    with pytest.raises(ValueError):
        gain_preset(132.6e3, 6.32e-12, 10e-9, 3.2e9)


@pytest.mark.parametrize("fine_step, tdc_step", [(-132.6e3, 6.32e-12), (0.0, 6.32e-12),
                                                 (132.6e3, 0.0), (math.nan, 6.32e-12),
                                                 (132.6e3, math.inf)])
def test_bad_plant_is_refused(fine_step, tdc_step):
    with pytest.raises(ValueError):
        gain_preset(fine_step, tdc_step, 3.2e9, 10e-9)


def test_register_range():
    # a plant so flat that the gain leaves 16 bits
    with pytest.raises(ValueError):
        gain_preset(1e3, 10e-12, 3.2e9, 10e-9)
    with pytest.raises(ValueError):
        filter_gains(GAIN_TOP + 1)


# ----------------------------------------------------------------------
# Filter gains of the logic
# ----------------------------------------------------------------------
@pytest.mark.parametrize("register", [OLD_GAIN, 0x0F40, 0x10CB, 0x0C72])
def test_rounded_gains_within_two_percent(register):
    kp, ki = filter_gains(register)
    gain = register / 256
    assert kp == pytest.approx(ALPHA_P * gain, rel=0.02, abs=0)
    assert ki == pytest.approx(ALPHA_I * gain, rel=0.02, abs=0)


# ----------------------------------------------------------------------
# Normalized loop
# ----------------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_normalized_loop_inside_the_window(corner):
    preset = preset_of(corner)
    response = register_response(preset.register, preset.loop_gain)
    print(f"{corner}: GAIN 0x{preset.register:04X}, {response.bandwidth_mhz:.3f} MHz, "
          f"{response.peaking_db:.3f} dB")
    assert BANDWIDTH["min"] <= response.bandwidth_mhz <= BANDWIDTH["max"]
    assert response.peaking_db < PEAKING["max"]
    assert response.bandwidth_mhz == pytest.approx(ideal_response(1.0).bandwidth_mhz, rel=0.02, abs=0)


@pytest.mark.parametrize("corner", CORNERS)
def test_old_preset_runs_above_the_window(corner):
    response = register_response(OLD_GAIN, preset_of(corner).loop_gain)
    assert response.bandwidth_mhz > BANDWIDTH["max"]
