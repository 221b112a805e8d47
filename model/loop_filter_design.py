#!/usr/bin/env python3
# ----------------------------------------------------------------------
# loop_filter_design.py    PI gains of the loop in the z-domain
# ----------------------------------------------------------------------
import sys

import numpy as np

# ----------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------
REFERENCE_HZ = 100e6
LOOP_GAIN    = 0.0344          # TDC codes per fine unit per reference cycle
GAIN_NOMINAL = 1.0 / LOOP_GAIN # GAIN register value, fine units per code
TARGET_HZ    = 2.0e6
DAMPING      = 2.0
GAIN_ERRORS  = (0.75, 0.80, 1.00, 1.20, 1.25)

# Adopted constants, carried by rtl/esk_pi.sv
ALPHA_P = 0.0994
ALPHA_I = 0.000618

# Limits checked here
BANDWIDTH_TOLERANCE = 0.01
BANDWIDTH_WINDOW    = (1.5e6, 2.5e6)
PEAKING_LIMIT_DB    = 0.7
WORST_GAIN_ERROR    = 0.20

FREQUENCY = np.linspace(1e4, 10e6, 20001)


def closed_loop(alpha_p, alpha_i, loop_gain=LOOP_GAIN, gain=GAIN_NOMINAL):
    # The TDC word of edge n sets the fine code at edge n + 1 and the DCO
    # phase it moves is sampled at edge n + 2, hence z^-2.
    z = np.exp(2j * np.pi * FREQUENCY / REFERENCE_HZ)
    proportional = alpha_p * gain
    integral = alpha_i * gain
    open_loop = loop_gain * (proportional + integral / (1 - 1 / z)) * z**-2 / (1 - 1 / z)
    return open_loop / (1 + open_loop)


def bandwidth_and_peaking(response):
    magnitude_db = 20 * np.log10(np.abs(response))
    below = np.nonzero(magnitude_db < -3.0103)[0]
    if below.size == 0:
        raise ValueError("closed loop never falls 3 dB below its low-frequency gain")
    k = below[0]
    fraction = (-3.0103 - magnitude_db[k - 1]) / (magnitude_db[k] - magnitude_db[k - 1])
    bandwidth = FREQUENCY[k - 1] + fraction * (FREQUENCY[k] - FREQUENCY[k - 1])
    return bandwidth, magnitude_db.max()


def integral_for_damping(alpha_p):
    return (alpha_p / (2 * DAMPING)) ** 2


def solve_proportional():
    low, high = 0.01, 0.5
    for _ in range(60):
        middle = 0.5 * (low + high)
        bandwidth, _ = bandwidth_and_peaking(closed_loop(middle, integral_for_damping(middle)))
        if bandwidth < TARGET_HZ:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# ----------------------------------------------------------------------
# Fixed point of rtl/esk_pi.sv
# ----------------------------------------------------------------------
ALPHA_P_Q16 = round(ALPHA_P * 2**16)
ALPHA_I_Q20 = round(ALPHA_I * 2**20)
ALPHA_T_Q20 = 16 * ALPHA_P_Q16 + ALPHA_I_Q20


def register_gains(register):
    # kt in 2^-8 fine units and ki in 2^-16 fine units per e3 LSB (1/8 code)
    kt = (register * ALPHA_T_Q20 + (1 << 22)) >> 23
    ki = (register * ALPHA_I_Q20 + (1 << 14)) >> 15
    return kt, ki


def fine_gains(register):
    # proportional-plus-integral and integral gains in fine units per code
    kt, ki = register_gains(register)
    return kt / 32, ki * 8 / 2**16


def main():
    failures = []

    solved = solve_proportional()
    print(f"ALPHA_P for exactly {TARGET_HZ / 1e6:.3f} MHz at damping {DAMPING:.1f}: "
          f"{solved:.5f}, ALPHA_I {integral_for_damping(solved):.7f}")
    print(f"adopted ALPHA_P = {ALPHA_P}, ALPHA_I = {ALPHA_I}, "
          f"damping {ALPHA_P / (2 * np.sqrt(ALPHA_I)):.3f}")

    print()
    print("gain error   bandwidth MHz   peaking dB")
    for error in GAIN_ERRORS:
        bandwidth, peaking = bandwidth_and_peaking(
            closed_loop(ALPHA_P, ALPHA_I, loop_gain=LOOP_GAIN * error))
        print(f"   x{error:.2f}        {bandwidth / 1e6:6.3f}         {peaking:5.3f}")
        if abs(error - 1) <= WORST_GAIN_ERROR + 1e-9:
            if not BANDWIDTH_WINDOW[0] <= bandwidth <= BANDWIDTH_WINDOW[1]:
                failures.append(f"bandwidth {bandwidth / 1e6:.3f} MHz at x{error:.2f}")
            if peaking >= PEAKING_LIMIT_DB:
                failures.append(f"peaking {peaking:.3f} dB at x{error:.2f}")

    nominal, _ = bandwidth_and_peaking(closed_loop(ALPHA_P, ALPHA_I))
    if abs(nominal / TARGET_HZ - 1) > BANDWIDTH_TOLERANCE:
        failures.append(f"nominal bandwidth {nominal / 1e6:.3f} MHz")

    print()
    print(f"ALPHA_P_Q16 = {ALPHA_P_Q16}")
    print(f"ALPHA_I_Q20 = {ALPHA_I_Q20}")
    print(f"ALPHA_T_Q20 = {ALPHA_T_Q20}")
    for name, register in (("GAIN reset", 0x0AA4), ("GAIN nominal", 0x1D12)):
        kt, ki = register_gains(register)
        gain = register / 256
        total, integral = fine_gains(register)
        kt_error = total / ((ALPHA_P + ALPHA_I) * gain) - 1
        ki_error = integral / (ALPHA_I * gain) - 1
        bandwidth, peaking = bandwidth_and_peaking(
            closed_loop((total - integral) / gain, integral / gain, loop_gain=1 / gain, gain=gain))
        print(f"{name} 0x{register:04X} ({gain:.3f}): kt = {kt} ({100 * kt_error:+.2f}%), "
              f"ki = {ki} ({100 * ki_error:+.2f}%), {bandwidth / 1e6:.3f} MHz, {peaking:.3f} dB")
        if abs(ki_error) > 0.02 or abs(kt_error) > 0.02:
            failures.append(f"quantization of kt or ki at 0x{register:04X}")

    for failure in failures:
        print(f"FAIL {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
