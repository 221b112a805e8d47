# ----------------------------------------------------------------------
# test_loop_measure.py    Tests of the lock figures
# ----------------------------------------------------------------------
import numpy as np
import pytest

import loop_measure as measure


# edges
def test_crossings_of_a_sine_give_its_period():
    time = np.linspace(0, 10e-9, 20001)
    value = 0.9 - 0.6 * np.cos(2 * np.pi * 3.2e9 * time)
    rising = measure.crossings(time, value, 0.9, rising=True)
    falling = measure.crossings(time, value, 0.9, rising=False)
    assert np.mean(np.diff(rising)) == pytest.approx(1 / 3.2e9, rel=1e-4, abs=0)
    assert rising[0] == pytest.approx(0.25 / 3.2e9, rel=1e-3, abs=0)
    assert falling[0] == pytest.approx(0.75 / 3.2e9, rel=1e-3, abs=0)


def test_garbled_waveforms_raise():
    with pytest.raises(measure.MeasureError):
        measure.crossings([], [], 0.9)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.sample([0, 1], [0, 1], [2])


def test_thermometer_and_dither_read_bits():
    time = np.array([0.0, 1.0])
    high, low = np.array([1.8, 1.8]), np.array([0.0, 0.0])
    assert measure.thermometer_code(time, [high, high, low], [0.5], 1.8)[0] == 2
    assert measure.dither_value(time, [high, low, low], [0.5], 1.8)[0] == 1
    assert measure.dither_value(time, [low, low, high], [0.5], 1.8)[0] == 4


# lock figures
def test_phase_error_removes_lock_point_and_dither():
    error = measure.phase_error([16, 17, 16], [0, 0, 4])
    assert list(error) == [0.0, 1.0, -0.5]
    with pytest.raises(measure.MeasureError):
        measure.phase_error([16], [0, 1])


def test_residual_is_taken_from_the_lock_point_not_the_mean():
    settled_off = np.full(40, 2.7)
    assert measure.residual_steps(settled_off) == pytest.approx(2.7, rel=1e-6, abs=0)
    error = np.concatenate([np.full(20, 5.0), np.full(19, 0.25), [-0.75]])
    assert measure.residual_steps(error) == pytest.approx(0.75, rel=1e-6, abs=0)
    assert measure.residual_steps(error[::-1][:20][::-1]) == pytest.approx(0.75, rel=1e-6, abs=0)
    with pytest.raises(measure.MeasureError):
        measure.residual_steps(np.zeros(10))



@pytest.mark.parametrize("worst", [1.4, -1.4])
def test_residual_is_the_largest_error_of_either_sign_in_both_orders(worst):
    error = np.array([worst] + [0.2] * 19)
    assert measure.residual_steps(error) == pytest.approx(1.4, abs=1e-12)
    assert measure.residual_steps(error[::-1]) == pytest.approx(1.4, abs=1e-12)
    assert measure.residual_steps(-error) == pytest.approx(1.4, abs=1e-12)


# static phase offset and the worst phase step
@pytest.mark.parametrize("sign", [1, -1])
def test_static_phase_offset_is_the_size_of_the_last_mean_skew(sign):
    # -7 and +1 ps alternate, so the mean is -3 ps and the mean size 4 ps
    skew = sign * np.concatenate([np.full(15, 40.0), np.tile([-7.0, 1.0], 10)]) * 1e-12
    assert measure.static_phase_offset(skew) * 1e12 == pytest.approx(3.0, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.static_phase_offset(skew[:19])


def test_worst_phase_step_of_unequal_runs_in_both_orders():
    figures = {"early": 12.5, "late": 31.0}
    assert measure.worst_phase_step(figures, ["early", "late"]) == pytest.approx(31.0, abs=1e-12)
    assert measure.worst_phase_step(dict(reversed(figures.items())), ["late", "early"]) == \
        pytest.approx(31.0, abs=1e-12)
    assert measure.worst_phase_step({"early": 31.0, "late": 12.5}, ["early", "late"]) == \
        pytest.approx(31.0, abs=1e-12)
    assert measure.worst_phase_step({"early": 12.5}, ["early", "late"]) is None
    assert measure.worst_phase_step({}, []) is None

def _edges(cycles_per_fb, fb_count=6):
    period = 10e-9 / 32
    dco, fb, time = [], [], 0.0
    for ratio in [32] + cycles_per_fb[:fb_count]:
        for _ in range(ratio):
            dco.append(time)
            time += period
        fb.append(dco[-ratio])
    return np.array(dco), np.array(fb)


def test_count_errors_find_a_wrong_ratio_and_a_missing_edge():
    dco, fb = _edges([32] * 6)
    ref = fb - 1e-9
    assert measure.count_errors(dco, fb, ref) == 0
    dco, fb = _edges([32, 32, 34, 32, 32, 32])
    assert measure.count_errors(dco, fb, fb - 1e-9) >= 1
    dco, fb = _edges([32] * 6)
    assert measure.count_errors(dco, np.delete(fb, 3), fb - 1e-9) >= 2
    with pytest.raises(measure.MeasureError):
        measure.count_errors([], [1.0], [0.0])


def test_count_errors_skip_the_edge_put_out_while_held():
    dco, fb = _edges([32] * 6)
    stray = dco[5]
    ref = fb[1:] - 1e-9
    assert measure.count_errors(dco, np.concatenate([[stray], fb[1:]]), ref) == 0
    dco, fb = _edges([32, 33, 32, 32, 32, 32])
    assert measure.count_errors(dco, np.concatenate([[dco[5]], fb[1:]]), fb[1:] - 1e-9) == 1


def _restart(release=1.0e-9, ratio=32, skip_at=None, held_low=False):
    """Edges of div2_tspc and div16 released at release, with unequal d2 latencies.

    The divider counts from the first DCO edge 40 ps before the release crossing,
    as the loop bench sees it. A held-high d2 falls on the first counted edge.
    """
    period = 10e-9 / 32
    dco = 0.1e-9 + period * np.arange(200)
    counted = dco[dco > release - 40e-12]
    if skip_at is not None:
        counted = np.delete(counted, skip_at)
    first, second = (counted[0::2], counted[1::2]) if held_low else (counted[1::2], counted[0::2])
    d2_rising, d2_falling = first + 160e-12, second + 220e-12
    fb = d2_rising[ratio // 2 - 1::ratio // 2] + 200e-12
    return dco, d2_rising, d2_falling, fb, release


def test_restart_counts_the_dividers_dco_cycles():
    assert measure.restart_cycles(*_restart()) == 32
    assert measure.restart_cycles(*_restart(release=1.2e-9)) == 32
    assert measure.restart_cycles(*_restart(ratio=16)) == 16
    assert measure.restart_cycles(*_restart(skip_at=7)) == 33
    assert measure.restart_cycles(*_restart(held_low=True)) == 31


def test_restart_needs_its_edges():
    dco, rising, falling, fb, release = _restart()
    with pytest.raises(measure.MeasureError):
        measure.restart_cycles(dco, rising, falling, fb[fb < release], release)
    with pytest.raises(measure.MeasureError):
        measure.restart_cycles(dco, rising[:1], falling, fb, release)
    with pytest.raises(measure.MeasureError):
        measure.restart_cycles(dco, rising[:10], falling, fb, release)
    garbled = rising.copy()
    garbled[5:] += 0.5 * 10e-9 / 32
    with pytest.raises(measure.MeasureError):
        measure.restart_cycles(dco, garbled, falling, fb, release)


def test_sign_errors_judge_only_large_errors_and_need_one():
    error = np.array([4.0, 3.0, 1.0, -3.0])
    right = np.array([-1.0, -0.5, 0.3, 2.0])
    assert measure.sign_errors(error, right) == 0
    assert measure.sign_errors(error, -right) == 3
    assert measure.sign_errors(error[::-1], right[::-1]) == 0
    assert measure.sign_errors(error, np.array([-1.0, 0.0, 0.0, 2.0])) == 1
    with pytest.raises(measure.MeasureError):
        measure.sign_errors(np.array([0.5, -1.0]), np.array([1.0, 1.0]))


def test_mean_frequency_of_regular_edges():
    edges = np.arange(100) / 3.2e9
    assert measure.mean_frequency(edges, 0, 1) == pytest.approx(3.2e9, rel=1e-6, abs=0)
    with pytest.raises(measure.MeasureError):
        measure.mean_frequency(edges, 5, 6)


# ----------------------------------------------------------------------
# Presets
# ----------------------------------------------------------------------
def test_code_centre_of_a_monotonic_sweep():
    skews = np.arange(10.0)
    codes = [20, 19, 18, 17, 17, 16, 16, 16, 15, 14]
    centre, width, bubbles = measure.code_centre(skews, codes, 16)
    assert (centre, width, bubbles) == (6.0, 3.0, 0)


def test_code_centre_ignores_sweep_order():
    skews = np.arange(10.0)[::-1]
    codes = [14, 15, 16, 16, 16, 17, 17, 18, 19, 20]
    centre, width, _ = measure.code_centre(skews, codes, 16)
    assert (centre, width) == (6.0, 3.0)


def test_code_centre_spans_a_bubble_and_counts_it():
    codes = [18, 17, 16, 16, 15, 16, 15, 14]
    centre, width, bubbles = measure.code_centre(np.arange(8.0), codes, 16)
    assert (centre, width, bubbles) == (3.5, 4.0, 1)


@pytest.mark.parametrize("codes", [[18, 17, 17, 15, 14], [16, 16, 15, 14], [18, 17, 16, 16]])
def test_code_centre_needs_the_code_and_both_neighbours(codes):
    with pytest.raises(measure.MeasureError):
        measure.code_centre(np.arange(float(len(codes))), codes, 16)


def test_local_fine_step_takes_the_segment_of_the_code():
    codes = [0, 16, 32, 48, 64]
    table = [3.2064e9, 3.2048e9, 3.2030e9, 3.2010e9, 3.1990e9]
    assert measure.local_fine_step(codes, table, 40.0) == pytest.approx(125e3, rel=1e-6, abs=0)
    assert measure.local_fine_step(codes, table, 5.0) == pytest.approx(100e3, rel=1e-6, abs=0)
    assert measure.local_fine_step(codes, table, 64.0) == pytest.approx(125e3, rel=1e-6, abs=0)


# plant for the model
def staircase(thresholds, leads):
    return np.array([np.searchsorted(thresholds, lead, side="right") for lead in leads])


def test_tdc_thresholds_of_unequal_codes():
    thresholds = np.cumsum(np.r_[0.0, np.tile([10.4, 3.6], 15), 7.0]) - 110.0
    leads = np.arange(-130.0, 130.0, 0.5)
    found = measure.tdc_thresholds(-leads, staircase(thresholds, leads))
    assert np.max(np.abs(found - thresholds)) <= 0.25
    assert np.diff(found)[1] == pytest.approx(3.6, abs=0.5)
    assert np.diff(found)[2] == pytest.approx(10.4, abs=0.5)


def test_tdc_thresholds_take_the_sign_of_the_lead():
    thresholds = np.arange(32) * 6.0 - 93.0
    leads = np.arange(-120.0, 120.0, 1.0)
    codes = staircase(thresholds, leads)
    found = measure.tdc_thresholds(-leads, codes)
    assert found[0] == pytest.approx(-93.0, abs=0.5)
    with pytest.raises(measure.MeasureError):
        measure.tdc_thresholds(leads, codes)


def test_tdc_thresholds_give_an_unread_code_no_width():
    thresholds = np.arange(32) * 6.0 - 93.0
    thresholds[19] += 0.3
    thresholds[20] = thresholds[19] + 0.2
    leads = np.arange(-120.0, 120.0, 1.0)
    widths = np.diff(measure.tdc_thresholds(-leads, staircase(thresholds, leads)))
    assert widths[19] == 0.0
    assert np.count_nonzero(widths == 0.0) == 1
    assert widths[18] == pytest.approx(6.3, abs=1.0)


def test_tdc_thresholds_fail_on_a_short_sweep():
    leads = np.arange(-120.0, 120.0, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.tdc_thresholds(-leads[:200], staircase(np.arange(32) * 6.0 - 93.0, leads[:200]))


def test_band_map_fit_recovers_bits_and_fine_unit():
    highest, bits, fine = 3.6e9, 0.0021 * 2.0 ** np.arange(7), 0.00016
    bit_frequencies = highest / np.sqrt(1 + bits)
    band = 57
    base = sum(bits[k] for k in range(7) if (band >> k) & 1)
    ends = highest / np.sqrt(1 + base + np.array([0, 64]) * fine)
    coarse, found, error = measure.band_map_fit(highest, bit_frequencies, band, ends)
    assert coarse[band] == pytest.approx(base, rel=1e-6, abs=0)
    assert coarse[127] == pytest.approx(bits.sum(), rel=1e-6, abs=0)
    assert found == pytest.approx(fine, rel=1e-6, abs=0)
    assert error == pytest.approx(0.0, abs=1.0)


def test_band_map_fit_reports_a_wrong_bit_and_rejects_garbage():
    highest, bits = 3.6e9, 0.0021 * 2.0 ** np.arange(7)
    bit_frequencies = highest / np.sqrt(1 + bits)
    ends = highest / np.sqrt(1 + bits[0] + bits[3] * 1.1 + np.array([0, 64]) * 0.00016)
    _, _, error = measure.band_map_fit(highest, bit_frequencies, 9, ends)
    assert abs(error) > 1e6
    with pytest.raises(measure.MeasureError):
        measure.band_map_fit(highest, bit_frequencies[::-1] * 1.2, 9, ends)
    with pytest.raises(measure.MeasureError):
        measure.band_map_fit(highest, bit_frequencies, 9, ends[::-1])
    with pytest.raises(measure.MeasureError):
        measure.band_map_fit(np.nan, bit_frequencies, 9, ends)


def test_tdc_thresholds_put_a_bubble_back_in_order():
    thresholds = np.arange(32) * 6.0 - 93.0
    leads = np.arange(-120.0, 120.0, 1.0)
    codes = staircase(thresholds, leads)
    bubbled = codes.copy()
    at = np.nonzero(codes == 17)[0][-1]
    bubbled[at], bubbled[at + 1] = bubbled[at + 1], bubbled[at]
    clean = measure.tdc_thresholds(-leads, codes)
    found = measure.tdc_thresholds(-leads, bubbled)
    assert np.allclose(found, clean)


# smoothed TDC thresholds
def test_cubic_thresholds_come_back_unchanged():
    codes = np.arange(32)
    thresholds = -110e-12 + 7e-12 * codes + 2e-15 * codes ** 2 - 1e-16 * codes ** 3
    fitted, residual = measure.smooth_thresholds(thresholds)
    assert fitted == pytest.approx(thresholds, abs=1e-16)
    assert residual == pytest.approx(0.0, abs=1e-16)


def test_numerical_noise_is_smoothed_out():
    rng = np.random.default_rng(3)
    clean = -110e-12 + 7e-12 * np.arange(32)
    fitted, residual = measure.smooth_thresholds(clean + 1e-12 * rng.standard_normal(32))
    assert np.max(np.abs(np.diff(fitted) - 7e-12)) < 0.5e-12
    assert 0.5e-12 < residual < 1.5e-12


def test_smoothed_thresholds_that_fall_fail():
    with pytest.raises(measure.MeasureError):
        measure.smooth_thresholds(-7e-12 * np.arange(32))


# fitted code centre
def test_fitted_centre_of_an_even_staircase():
    skews = np.arange(-12, 13) * 1.2e-12
    codes = 16 - np.floor(skews / 6e-12 + 0.5).astype(int)
    assert measure.fitted_centre(skews, codes, 16) == pytest.approx(0.0, abs=0.3e-12)


def test_one_misread_point_moves_the_fitted_centre_little():
    skews = np.arange(-12, 13) * 1.2e-12
    codes = 16 - np.floor(skews / 6e-12 + 0.5).astype(int)
    codes[14] = 15
    assert abs(measure.fitted_centre(skews, codes, 16)) < 0.2 * 6e-12


def test_fitted_centre_needs_codes_either_side():
    with pytest.raises(measure.MeasureError):
        measure.fitted_centre(np.arange(6.0), np.full(6, 16), 16)


# sense-amplifier offset line from conversion words
def offset_conversions(intercept, slope, skews, step=7e-12, taps=32):
    """Arrival differences that grow with the skew and fall by a step a tap, and the words
    that an offset line reads from them."""
    tap = np.arange(taps)
    arrivals = np.array([skew + step * tap for skew in skews])
    words = (arrivals < intercept + slope * tap).astype(int)
    return arrivals, words


def test_offset_line_is_recovered_from_words():
    skews = np.arange(-160e-12, 110e-12, 12.5e-12)
    arrivals, words = offset_conversions(20e-12, 0.2e-12, skews)
    offset, intercept, slope, gap = measure.word_offset_line(arrivals, words)
    assert gap >= 0
    assert intercept == pytest.approx(20e-12, abs=1.5e-12)
    assert slope == pytest.approx(0.2e-12, abs=0.05e-12)
    assert offset[16] == pytest.approx(20e-12 + 16 * 0.2e-12, abs=1e-12)


def test_offset_line_of_the_opposite_slope():
    skews = np.arange(-160e-12, 110e-12, 12.5e-12)
    arrivals, words = offset_conversions(30e-12, -0.3e-12, skews)
    _, intercept, slope, _ = measure.word_offset_line(arrivals, words)
    assert slope == pytest.approx(-0.3e-12, abs=0.05e-12)
    assert intercept == pytest.approx(30e-12, abs=2e-12)


def test_words_that_fit_no_line_fail():
    skews = np.arange(-160e-12, 110e-12, 12.5e-12)
    arrivals, words = offset_conversions(20e-12, 0.2e-12, skews)
    words[10] = 1 - words[10]
    with pytest.raises(measure.MeasureError):
        measure.word_offset_line(arrivals, words)


@pytest.mark.parametrize("arrivals, words", [
    (np.zeros((1, 32)), np.ones((1, 32), dtype=int)),
    (np.zeros((3, 32)), np.ones((3, 32), dtype=int)),
    (np.zeros((3, 32)), np.zeros((3, 32), dtype=int)),
    (np.full((3, 32), np.nan), np.eye(3, 32, dtype=int)),
    (np.zeros((3, 32)), np.full((3, 32), 2)),
    (np.zeros((3, 31)), np.zeros((3, 32), dtype=int)),
])
def test_offset_line_refuses_garbled_input(arrivals, words):
    with pytest.raises(measure.MeasureError):
        measure.word_offset_line(arrivals, words)
