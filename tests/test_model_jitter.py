# ----------------------------------------------------------------------
# test_model_jitter.py    Tests of the jitter and spur estimate
# ----------------------------------------------------------------------
import json
import math
from pathlib import Path

import numpy as np
import pytest

import model_jitter as mj

CARRIER = 3.2e9
RATE    = 100e6
LOW     = 10e3
HIGH    = 50e6
CASES   = Path(__file__).resolve().parent / "cases"


def first_order(corner):
    return lambda frequency: 1 / (1 + 1j * np.asarray(frequency) / corner)


def high_pass(corner):
    return lambda frequency: 1 - first_order(corner)(frequency)


def clock_edges(frequency, count, tones=()):
    """Edges of a clock whose time error holds tones of (amplitude s, frequency Hz)."""
    ideal = np.arange(count) / frequency
    return ideal + sum(amplitude * np.sin(2 * math.pi * rate * ideal) for amplitude, rate in tones)


# white phase noise
def test_white_phase_noise_over_the_band():
    offsets = np.logspace(3, 8, 11)
    level = 1e-12
    expected = math.sqrt(2 * level * (HIGH - LOW)) / (2 * math.pi * CARRIER)
    result = mj.phase_noise_jitter(offsets, np.full(offsets.shape, level), CARRIER)
    assert result == pytest.approx(expected, rel=1e-6, abs=0)
    doubled = mj.phase_noise_jitter(offsets, np.full(offsets.shape, 4 * level), CARRIER)
    assert doubled == pytest.approx(2 * expected, rel=1e-6, abs=0)


def test_falling_phase_noise_is_read_in_log_log():
    # white FM: L = a / f^2 integrates to 2 a (1/f1 - 1/f2)
    offsets = np.logspace(3, 8, 6)
    result = mj.phase_noise_jitter(offsets, 1e-2 / offsets ** 2, CARRIER)
    expected = math.sqrt(2e-2 * (1 / LOW - 1 / HIGH)) / (2 * math.pi * CARRIER)
    assert result == pytest.approx(expected, rel=1e-4, abs=0)


# loop shaping
def test_first_order_low_pass_of_sampled_white_noise():
    sigma, corner = 1e-12, 2e6
    density = 2 * sigma ** 2 / RATE
    expected = math.sqrt(density * corner * (math.atan(HIGH / corner) - math.atan(LOW / corner)))
    assert mj.sampled_jitter(sigma, RATE, first_order(corner)) == pytest.approx(expected, rel=1e-4, abs=0)
    assert mj.sampled_jitter(sigma, RATE) == pytest.approx(math.sqrt(density * (HIGH - LOW)), rel=1e-9, abs=0)


def test_first_order_high_pass_of_sampled_white_noise():
    sigma, corner = 1e-12, 2e6
    density = 2 * sigma ** 2 / RATE
    passed = (HIGH - LOW) - corner * (math.atan(HIGH / corner) - math.atan(LOW / corner))
    expected = math.sqrt(density * passed)
    assert mj.sampled_jitter(sigma, RATE, high_pass(corner)) == pytest.approx(expected, rel=1e-4, abs=0)


def test_sequence_of_white_noise_matches_its_density():
    # 2 (1 ps)^2 / 100 MHz = 2e-32 s^2/Hz over 2 MHz (atan 25 - atan 0.005) = 3.0516e6 Hz gives 0.2470 ps
    sequence = 1e-12 * np.random.default_rng(3).standard_normal(200000)
    measured = mj.sequence_jitter(sequence, RATE, first_order(2e6))
    assert measured * 1e12 == pytest.approx(0.2470, rel=0.05, abs=0)


def test_loop_transfers_split_the_input():
    reference_side, dco_side = mj.loop_transfers(1.7, 0.0106, 0.0563, RATE)
    frequency = np.array([1e4, 1e6, 2e7])
    assert np.allclose(reference_side(frequency) + dco_side(frequency), 1.0)
    assert abs(reference_side(1e4)) == pytest.approx(1.0, abs=1e-3)
    assert abs(dco_side(1e4)) < 1e-3


def test_white_fm_phase_noise_of_ten_femtoseconds():
    # (10 fs)^2 3.2e9^3 / (1 MHz)^2 = 1e-28 3.2768e28 / 1e12 = 3.2768e-12, -114.85 dBc/Hz
    level = mj.white_fm_phase_noise(10e-15, CARRIER, np.array([1e6, 1e7]))
    assert 10 * np.log10(level) == pytest.approx([-114.85, -134.85], abs=0.01)


def test_equivalent_white_fm_without_the_loop():
    # L = s^2 f0^3 / f^2 integrates to s^2 f0 (1/f1 - 1/f2) / (2 pi^2), so 1 s a period gives
    # sqrt(3.2e9 9.998e-5 / 2) / pi = 127.31 s and 0.4 ps takes a period jitter of 3.142 fs
    sigma = mj.equivalent_period_jitter(0.4e-12, CARRIER, lambda frequency: np.ones_like(frequency))
    assert sigma * 1e15 == pytest.approx(3.142, rel=1e-3, abs=0)


def test_equivalent_white_fm_gives_the_target():
    target = 0.4e-12
    sigma = mj.equivalent_period_jitter(target, CARRIER, high_pass(2e6))
    grid = mj.band_grid()
    again = mj.phase_noise_jitter(grid, mj.white_fm_phase_noise(sigma, CARRIER, grid), CARRIER, high_pass(2e6))
    assert again == pytest.approx(target, rel=1e-6, abs=0)


def test_linear_contributors_take_their_own_side_of_the_loop(monkeypatch):
    # With a 2 MHz first-order loop, a flat 1e-12 /Hz on the DCO passes the high pass over
    # 49.99 MHz - 3.0516 MHz = 46.938 MHz: sqrt(2e-12 46.938e6) / (2 pi 3.2e9) = 0.4819 ps.
    # 1 ps of TDC noise passes the low pass: 0.2470 ps. The table's fine step at its lock
    # code, 128.73 kHz, leaves 128.73e3 / 3.2e9 10e-9 / sqrt(12) = 0.11613 ps a cycle, and
    # sqrt(2 / 100 MHz 46.938 MHz) = 0.9689 of it passes the high pass: 0.1125 ps.
    table = json.loads((CASES / "plant_ss_hot.json").read_text())
    monkeypatch.setattr(mj, "loop_transfers", lambda *args: (first_order(2e6), high_pass(2e6)))
    offsets = np.logspace(3, 8, 11)
    contributors = mj.linear_contributors(table, 0x0F40, 0.06, table["band"], 9,
                                          (offsets, np.full(offsets.shape, 1e-12)), 1e-12)
    assert contributors["DCO"] * 1e12 == pytest.approx(0.4819, abs=1e-4)
    assert contributors["TDC noise"] * 1e12 == pytest.approx(0.2470, abs=1e-4)
    assert contributors["fine quantization"] * 1e12 == pytest.approx(0.1125, abs=1e-4)


def test_tdc_quantization_is_the_rms_over_the_phase_leads(monkeypatch):
    # Sixteen phase leads spread over the centre code, each converted with the trim that
    # normalization subtracts (TRIM 9 is 9/64 of a code); the filtered results 1 to 16 fs
    # give sqrt(mean k^2) = sqrt(17 33 / 6) = 9.670 fs.
    table = json.loads((CASES / "plant_ss_hot.json").read_text())
    thresholds = np.asarray(table["tdc"]["thresholds_s"])
    calls = []

    def quantization_error(levels, trim_step, subtracted, phase_lead, dither):
        calls.append((trim_step, subtracted, phase_lead))
        return np.zeros(len(dither))

    def sequence_jitter(sequence, rate, transfer=None):
        return 1e-15 * len(calls)

    monkeypatch.setattr(mj, "quantization_error", quantization_error)
    monkeypatch.setattr(mj, "sequence_jitter", sequence_jitter)
    offsets = np.logspace(3, 8, 11)
    contributors = mj.linear_contributors(table, 0x0F40, 0.06, table["band"], 9,
                                          (offsets, np.full(offsets.shape, 1e-12)), 1e-12)
    assert contributors["TDC quantization"] * 1e15 == pytest.approx(9.670, abs=1e-3)
    trim_steps, subtracted, leads = np.array(calls).T
    assert np.all(trim_steps == table["tdc"]["trim_step_s"])
    assert np.all(subtracted == 9 / 64)
    width = thresholds[16] - thresholds[15]
    assert leads == pytest.approx(thresholds[15] + (np.arange(16) + 0.5) / 16 * width, rel=1e-9, abs=0)


def test_total_adds_contributors_in_power():
    assert mj.total({"first": 3e-12, "second": 4e-12}) * 1e12 == pytest.approx(5.0, rel=1e-9, abs=0)
    assert mj.total({"first": 1e-12, "second": 1e-12, "third": 1e-12, "fourth": 1e-12}) * 1e12 \
        == pytest.approx(2.0, rel=1e-9, abs=0)


# quantizers
def test_fine_step_sigma():
    # 128 kHz of 3.2 GHz is 40 ppm, 0.4 ps over 10 ns, and a uniform residue takes 1/sqrt(12): 115.47 fs
    assert mj.fine_step_sigma(128e3, CARRIER, 10e-9) * 1e15 == pytest.approx(115.47, abs=0.01)


def test_undithered_quantization_is_a_twelfth_of_the_step_squared():
    step = 7e-12
    thresholds = (np.arange(32) - 15.5) * step
    phases = (np.arange(1000) + 0.5) / 1000 * step - step / 2
    errors = [mj.quantization_error(thresholds, 0.0, 0.0, phase, np.zeros(4, dtype=int))[0] for phase in phases]
    assert np.sqrt(np.mean(np.square(errors))) == pytest.approx(step / math.sqrt(12), rel=1e-3, abs=0)


def test_quantization_error_of_a_known_lead():
    # codes of 7 ps about a middle at 0: a 2 ps lead reads code 16 and is 2 ps early of it,
    # a 5 ps lead reads 17, whose 7 ps lie 2 ps past the lead
    thresholds = (np.arange(32) - 15.5) * 7e-12
    assert mj.quantization_error(thresholds, 0.0, 0.0, 2e-12, np.zeros(1, dtype=int))[0] * 1e12 \
        == pytest.approx(-2.0, abs=1e-6)
    assert mj.quantization_error(thresholds, 0.0, 0.0, 5e-12, np.zeros(1, dtype=int))[0] * 1e12 \
        == pytest.approx(2.0, abs=1e-6)


def test_quantization_reads_codes_at_their_harmonic_mean_width():
    # Codes 16 and 17 are 6 and 10 ps wide. A 1 ps lead reads 16, and with the 4 ps trim 17;
    # their mean width in time is 2 / (1/6 + 1/10) = 7.5 ps, so with half a code subtracted
    # the errors are 0 - 1 = -1 ps and (1 - 0.5) 7.5 - 1 = 2.75 ps.
    thresholds = np.r_[-3e-12 - 8e-12 * np.arange(15, 0, -1), -3e-12, 3e-12, 13e-12 + 8e-12 * np.arange(15)]
    assert thresholds.size == 32 and np.all(np.diff(thresholds) > 0)
    error = mj.quantization_error(thresholds, 4e-12, 0.5, 1e-12, np.array([0, 1]))
    assert error * 1e12 == pytest.approx([-1.0, 2.75], abs=1e-6)


def test_subtracted_dither_spreads_one_lead_over_the_step():
    step = 8e-12
    thresholds = (np.arange(32) - 15.5) * step
    error = mj.quantization_error(thresholds, step / 8, 1 / 8, 0.3e-12, np.arange(8))
    assert np.ptp(error) == pytest.approx(7 / 8 * step, rel=1e-9, abs=0)
    assert np.sqrt(np.mean((error - error.mean()) ** 2)) == pytest.approx(step * math.sqrt(63 / 768), rel=1e-6, abs=0)


# spur
def test_spur_of_a_known_tone():
    output = 1.6e9
    edges = clock_edges(output, 160000, [(1e-12, 2e6)])
    level, frequency = mj.largest_spur(edges, output)
    assert level == pytest.approx(20 * math.log10(math.pi * output * 1e-12), abs=0.2)
    assert frequency == pytest.approx(2e6, rel=0.01, abs=0)


def test_edge_figures_read_the_output_clock(monkeypatch):
    # A 1 ps tone at 2 MHz on the 1.6 GHz output gives 0.7071 ps rms and sidebands of
    # (2 pi 1.6e9 1e-12)^2 / 4 = 2.527e-5, -45.97 dBc, at every target share.
    def locked_run(table, params, band, share):
        return clock_edges(1.6e9, 400000, [(1e-12, 2e6)]), None

    monkeypatch.setattr(mj, "locked_run", locked_run)
    rows = mj.edge_figures({}, None, 20, 3.2e9)
    assert [row[0] for row in rows] == list(mj.TARGET_SHARES)
    for _, jitter, level, frequency in rows:
        assert jitter * 1e12 == pytest.approx(0.7071, rel=0.02, abs=0)
        assert level == pytest.approx(-45.97, abs=0.2)
        assert frequency == pytest.approx(2e6, rel=0.01, abs=0)


def test_loop_parameters_carry_the_trim_and_the_logic_gains():
    # TRIM 9 of 64 on the 7.5665 ps mean step is 1.0640 ps; GAIN 0x0F40 rounds to
    # kp 1.52185 and ki 0.0093994 in the logic
    table = json.loads((CASES / "plant_ss_hot.json").read_text())
    params = mj.loop_parameters(table, 0x0F40, 9)
    assert params.dither_step * 1e12 == pytest.approx(1.0640, abs=1e-4)
    assert params.tdc_step * 1e12 == pytest.approx(7.5665, abs=1e-4)
    assert params.kp == pytest.approx(1.52185, abs=1e-5)
    assert params.ki == pytest.approx(0.0093994, abs=1e-7)


@pytest.mark.parametrize("tones, expected", [([(2e-12, 3e6), (0.5e-12, 7e6)], 3e6),
                                             ([(0.5e-12, 3e6), (2e-12, 7e6)], 7e6)])
def test_larger_spur_is_taken_in_either_order(tones, expected):
    _, frequency = mj.largest_spur(clock_edges(1.6e9, 160000, tones), 1.6e9)
    assert frequency == pytest.approx(expected, rel=0.01, abs=0)


# garbled input
def test_garbled_inputs_fail():
    offsets = np.logspace(3, 8, 11)
    level = np.full(offsets.shape, 1e-12)
    with pytest.raises(ValueError):
        mj.phase_noise_jitter(offsets, np.append(level[:-1], np.nan), CARRIER)
    with pytest.raises(ValueError):
        mj.phase_noise_jitter(offsets[3:], level[3:], CARRIER)         # sweep starts above the band
    with pytest.raises(ValueError):
        mj.phase_noise_jitter(offsets, -level, CARRIER)
    with pytest.raises(ValueError):
        mj.phase_noise_jitter(offsets[::-1], level, CARRIER)
    with pytest.raises(ValueError):
        mj.phase_noise_jitter(offsets, level[:-1], CARRIER)
    with pytest.raises(ValueError):
        mj.sampled_jitter(1e-12, 50e6)                                  # band above Nyquist
    with pytest.raises(ValueError):
        mj.sampled_jitter(float("nan"), RATE)
    with pytest.raises(ValueError):
        mj.fine_step_sigma(-1.0, CARRIER, 10e-9)
    thresholds = (np.arange(32) - 15.5) * 7e-12
    with pytest.raises(ValueError):
        mj.quantization_error(thresholds[::-1], 0.0, 0.0, 0.0, np.zeros(2, dtype=int))
    with pytest.raises(ValueError):
        mj.quantization_error(thresholds, 0.0, 0.0, 1e-9, np.zeros(2, dtype=int))   # saturates
    with pytest.raises(ValueError):
        mj.largest_spur(np.arange(10) / 1.6e9, 1.6e9)
