# ----------------------------------------------------------------------
# gain.py    GAIN register preset from the measured plant
# ----------------------------------------------------------------------
from __future__ import annotations

import argparse
import json
import math
import sys
from typing import NamedTuple

from model.loop import LoopResponse, closed_loop_response
from model.loop_filter_design import ALPHA_I, ALPHA_P, fine_gains

# ----------------------------------------------------------------------
# Register format
# ----------------------------------------------------------------------
GAIN_FRACTION_BITS = 8
GAIN_TOP           = 0xFFFF
DESIGN_GAIN        = 1.0       # GAIN times loop gain that ALPHA_P and ALPHA_I were designed at
LATENCY            = 1.5       # reference cycles, sample to the middle of the held fine code


class GainPreset(NamedTuple):
    register:   int
    gain:       float          # fine units per TDC code
    loop_gain:  float          # TDC codes per fine unit per reference cycle
    normalized: float          # gain times loop gain


def _positive(name: str, value: float) -> float:
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be finite and positive, got {value}")
    return value


# ----------------------------------------------------------------------
# Plant and preset
# ----------------------------------------------------------------------
def plant_loop_gain(fine_step: float, tdc_step: float, dco_frequency: float,
                    reference_period: float) -> float:
    """Feedback edge shift per fine unit and reference cycle, in TDC codes."""
    fine_step = _positive("fine step", fine_step)
    tdc_step = _positive("TDC step", tdc_step)
    dco_frequency = _positive("DCO frequency", dco_frequency)
    reference_period = _positive("reference period", reference_period)
    return reference_period * fine_step / dco_frequency / tdc_step


def gain_preset(fine_step: float, tdc_step: float, dco_frequency: float,
                reference_period: float, design: float = DESIGN_GAIN) -> GainPreset:
    """GAIN register value that brings the plant to the design loop gain.

    fine_step is the fall of the DCO frequency for one fine unit (Hz), taken
    around the preset code, and tdc_step the TDC step (s).
    """
    loop_gain = plant_loop_gain(fine_step, tdc_step, dco_frequency, reference_period)
    design = _positive("design gain", design)
    register = round(design / loop_gain * 2 ** GAIN_FRACTION_BITS)
    if not 1 <= register <= GAIN_TOP:
        raise ValueError(f"GAIN {register} for loop gain {loop_gain:.5f} is outside the register")
    gain = register / 2 ** GAIN_FRACTION_BITS
    return GainPreset(register, gain, loop_gain, gain * loop_gain)


# ----------------------------------------------------------------------
# Filter gains of the logic
# ----------------------------------------------------------------------
def filter_gains(register: int) -> tuple[float, float]:
    """Proportional and integral gains in fine units per code, as rounded in the logic."""
    if not 0 <= register <= GAIN_TOP:
        raise ValueError(f"GAIN {register} is outside the register")
    total, integral = fine_gains(register)
    return total - integral, integral


def register_response(register: int, loop_gain: float, latency: float = LATENCY) -> LoopResponse:
    """Bandwidth and peaking with the logic's rounded gains at a given plant."""
    kp, ki = filter_gains(register)
    return closed_loop_response(kp, ki, loop_gain, latency)


def ideal_response(normalized: float, latency: float = LATENCY) -> LoopResponse:
    """Bandwidth and peaking with unrounded ALPHA_P and ALPHA_I."""
    return closed_loop_response(ALPHA_P, ALPHA_I, normalized, latency)


# ----------------------------------------------------------------------
# Corner table
# ----------------------------------------------------------------------
def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="GAIN preset and normalized loop per corner")
    parser.add_argument("plants", help="JSON file of corners with fine_step_hz and tdc_step_s")
    parser.add_argument("--old", type=lambda text: int(text, 0), default=0x1D12,
                        help="GAIN register value to compare with")
    arguments = parser.parse_args(argv)

    with open(arguments.plants) as source:
        table = json.load(source)
    dco_frequency = table["dco_frequency_hz"]
    reference_period = table["reference_period_s"]

    print("corner    fine kHz  TDC ps  loop gain  GAIN    normalized  "
          "BW MHz  peak dB  old BW MHz  old peak dB")
    for corner, plant in table["corners"].items():
        preset = gain_preset(plant["fine_step_hz"], plant["tdc_step_s"], dco_frequency,
                             reference_period)
        response = register_response(preset.register, preset.loop_gain)
        old = register_response(arguments.old, preset.loop_gain)
        print(f"{corner:<9} {plant['fine_step_hz'] / 1e3:8.1f}  {plant['tdc_step_s'] * 1e12:6.2f}"
              f"  {preset.loop_gain:9.5f}  0x{preset.register:04X}  {preset.normalized:10.5f}"
              f"  {response.bandwidth_mhz:6.3f}  {response.peaking_db:7.3f}"
              f"  {old.bandwidth_mhz:10.3f}  {old.peaking_db:11.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
