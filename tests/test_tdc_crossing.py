# ----------------------------------------------------------------------
# test_tdc_crossing.py    Tests of TDC thresholds from crossing times
# ----------------------------------------------------------------------
import numpy as np
import pytest

import tdc_bench as bench
import tdc_crossing as crossing

SKEWS = np.arange(-150e-12, 151e-12, 12.5e-12)
STEP = 7e-12
OFFSET = 29.7e-12
HELD = 4.3e-9


def line_arrivals(skews, slope=1.0, first=-100e-12):
    # a_jk = slope * d_j + k * STEP + first, so theta_k = (OFFSET - first - k * STEP) / slope
    taps = np.arange(crossing.TAPS)
    return slope * np.asarray(skews)[:, None] + taps[None, :] * STEP + first


def words_of(table, offset=OFFSET):
    return (np.asarray(table) < offset).astype(int).tolist()


def line_thresholds(slope=1.0, first=-100e-12):
    return (OFFSET - first - np.arange(crossing.TAPS) * STEP) / slope


# ----------------------------------------------------------------------
# Crossing times
# ----------------------------------------------------------------------
def test_tap_nodes_are_start_then_stop_taps():
    nodes = crossing.tap_nodes()
    assert len(nodes) == 64
    assert nodes[0] == "v(xtdc.ds0)" and nodes[31] == "v(xtdc.ds31)"
    assert nodes[32] == "v(xtdc.cf0)" and nodes[63] == "v(xtdc.cf31)"
    assert crossing.tap_nodes("xtop.xtdc")[5] == "v(xtop.xtdc.ds5)"


def ramp(time, at, width=20e-12, vdd=1.8):
    return np.clip((time - at) / width + 0.5, 0, 1) * vdd


def test_arrivals_from_waves():
    time = np.arange(0, 4e-9, 1e-12)
    start = 1.0e-9 + np.arange(32) * 70e-12
    stop = 1.05e-9 + np.arange(32) * 65e-12
    waves = np.column_stack([ramp(time, t) for t in np.concatenate([start, stop])])
    found = crossing.arrivals(time, waves, 0.9, after=0.5e-9)
    assert found == pytest.approx(start - stop, abs=1e-15)


def test_edge_before_the_reference_is_skipped():
    time = np.arange(0, 3e-9, 1e-12)
    pulse = ramp(time, 0.3e-9) - ramp(time, 0.6e-9) + ramp(time, 1.2e-9)
    waves = np.column_stack([pulse] * 32 + [ramp(time, 1.0e-9)] * 32)
    assert crossing.arrivals(time, waves, 0.9, after=0.8e-9) == pytest.approx(np.full(32, 0.2e-9), abs=1e-15)


def test_missing_tap_edge_fails():
    time = np.arange(0, 3e-9, 1e-12)
    waves = np.column_stack([ramp(time, 1.0e-9)] * 63 + [np.zeros(time.size)])
    with pytest.raises(crossing.MeasureError):
        crossing.arrivals(time, waves, 0.9, after=0.5e-9)


def test_wrong_wave_count_fails():
    time = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(crossing.MeasureError):
        crossing.arrivals(time, np.zeros((time.size, 32)), 0.9, after=0.0)


# ----------------------------------------------------------------------
# Thresholds
# ----------------------------------------------------------------------
def test_estimate_of_one_conversion():
    table = np.zeros((1, 32))
    table[0, 3] = 10e-12
    found = crossing.estimates([5e-12], table, 2e-12)
    assert found[0, 3] == pytest.approx(5e-12 - 10e-12 + 2e-12, rel=1e-6, abs=0)
    assert found[0, 0] == pytest.approx(7e-12, rel=1e-6, abs=0)


def test_thresholds_of_a_straight_line_are_exact():
    table = line_arrivals(SKEWS)
    brackets, _ = bench.tap_brackets(SKEWS, words_of(table))
    found = crossing.thresholds(SKEWS, table, OFFSET, brackets=brackets)
    assert found["thresholds"] == pytest.approx(line_thresholds(), abs=1e-16)
    assert np.max(found["spread"]) == pytest.approx(0, abs=1e-16)


def test_slope_is_interpolated_out():
    # a(d) steeper than d: single estimates differ by 0.04 * 12.5 ps, the interpolation does not
    table = line_arrivals(SKEWS, slope=1.04)
    brackets, _ = bench.tap_brackets(SKEWS, words_of(table))
    found = crossing.thresholds(SKEWS, table, OFFSET, brackets=brackets)
    assert found["thresholds"] == pytest.approx(line_thresholds(slope=1.04), abs=1e-16)
    assert found["spread"] == pytest.approx(np.full(32, 0.04 * 12.5e-12), rel=1e-6, abs=0)


def test_threshold_sits_between_its_conversions():
    table = line_arrivals(SKEWS)
    brackets, _ = bench.tap_brackets(SKEWS, words_of(table))
    found = crossing.thresholds(SKEWS, table, OFFSET, brackets=brackets)["thresholds"]
    for theta, (low, high) in zip(found, brackets):
        assert low < theta < high


def test_brackets_need_not_be_given():
    table = line_arrivals(SKEWS)
    brackets, _ = bench.tap_brackets(SKEWS, words_of(table))
    given = crossing.thresholds(SKEWS, table, OFFSET, brackets=brackets)["thresholds"]
    found = crossing.thresholds(SKEWS[::-1], table[::-1], OFFSET)["thresholds"]
    assert found == pytest.approx(given, abs=1e-16)


def test_offset_of_each_tap():
    drift = OFFSET + 0.2e-12 * (np.arange(32) - 16)
    table = line_arrivals(SKEWS)
    words = (table < drift[None, :]).astype(int).tolist()
    brackets, _ = bench.tap_brackets(SKEWS, words)
    found = crossing.thresholds(SKEWS, table, drift, brackets=brackets)["thresholds"]
    assert found == pytest.approx(line_thresholds() + drift - OFFSET, abs=1e-16)


def test_offset_of_the_wrong_size_fails():
    with pytest.raises(crossing.MeasureError):
        crossing.thresholds(SKEWS, line_arrivals(SKEWS), np.zeros(31))


def test_neighbours_that_disagree_fail():
    table = line_arrivals(SKEWS)
    brackets, _ = bench.tap_brackets(SKEWS, words_of(table))
    low, _ = brackets[10]
    table[crossing.conversion_at(SKEWS, low), 10] -= 5e-12
    with pytest.raises(crossing.MeasureError, match="disagree"):
        crossing.thresholds(SKEWS, table, OFFSET, brackets=brackets)


def test_offset_outside_the_sweep_bracket_fails():
    # the sweep read tap k high at low and low at high, but a says the threshold lies elsewhere
    table = line_arrivals(SKEWS)
    brackets, _ = bench.tap_brackets(SKEWS, words_of(table))
    with pytest.raises(crossing.MeasureError, match="left its bracket"):
        crossing.thresholds(SKEWS, table, OFFSET + 15e-12, brackets=brackets)


def test_threshold_just_past_its_bracket_is_moved_onto_it():
    table = line_arrivals(SKEWS)
    brackets, _ = bench.tap_brackets(SKEWS, words_of(table))
    hi = crossing.conversion_at(SKEWS, brackets[7][1])
    table[:, 7] -= table[hi, 7] - OFFSET + 0.2e-12
    found = crossing.thresholds(SKEWS, table, OFFSET, brackets=brackets)
    assert found["thresholds"][7] == pytest.approx(brackets[7][1], abs=1e-18)
    assert found["moved"][7] == pytest.approx(-0.2e-12, abs=1e-16)
    assert found["moved"][6] == 0


def test_bracket_without_a_conversion_fails():
    table = line_arrivals(SKEWS)
    brackets, _ = bench.tap_brackets(SKEWS, words_of(table))
    brackets[4] = (brackets[4][0] + 1e-12, brackets[4][1])
    with pytest.raises(crossing.MeasureError, match="no single conversion"):
        crossing.thresholds(SKEWS, table, OFFSET, brackets=brackets)


def test_few_conversions_take_the_nearest():
    # a warm-up and three conversions of a loop deck, 40 ps apart, slope 1.01
    skews = np.array([-20e-12, -60e-12, 20e-12, 60e-12])
    table = line_arrivals(skews, slope=1.01)
    found = crossing.thresholds(skews, table, OFFSET, tolerance=1.5e-12, reach=200e-12)
    exact = line_thresholds(slope=1.01)
    assert found["thresholds"] == pytest.approx(exact, abs=0.01 * 100e-12)
    flips = [k for k in range(32) if -60e-12 < exact[k] < 60e-12]
    assert found["thresholds"][flips] == pytest.approx(exact[flips], abs=1e-16)


def test_far_conversions_must_agree_too():
    skews = np.array([-60e-12, 60e-12])
    table = line_arrivals(skews, slope=1.05)
    with pytest.raises(crossing.MeasureError, match="disagree"):
        crossing.thresholds(skews, table, OFFSET, tolerance=2e-12, reach=300e-12)


def test_tap_with_one_conversion_in_reach_fails():
    skews = np.array([-60e-12, 60e-12])
    table = line_arrivals(skews)
    with pytest.raises(crossing.MeasureError, match="fewer than two"):
        crossing.thresholds(skews, table, OFFSET, reach=12.5e-12)


def test_arrival_table_of_the_wrong_size_fails():
    with pytest.raises(crossing.MeasureError):
        crossing.thresholds(SKEWS, np.zeros((len(SKEWS), 31)), OFFSET)


# ----------------------------------------------------------------------
# Offset
# ----------------------------------------------------------------------
def reads_of(pairs):
    return [{"arrival": a, "high": high} for a, high in pairs]


def bracketing(offset, half=0.2e-12):
    return reads_of([(offset - 3 * half, True), (offset - half, True), (offset + half, False)])


def test_offset_is_the_middle_of_its_reads():
    reads = {8: reads_of([(25e-12, True), (29e-12, True), (30e-12, False), (33e-12, False)]),
             16: bracketing(29.8e-12), 24: bracketing(30.1e-12)}
    found = crossing.offsets(reads)
    assert found["offsets"][8] == pytest.approx(29.5e-12, rel=1e-6, abs=0)
    assert found["offsets"][16] == pytest.approx(29.8e-12, rel=1e-6, abs=0)
    assert found["bounds"][8] == pytest.approx((29e-12, 30e-12), rel=1e-6, abs=0)
    assert found["line"][1] == pytest.approx(0.6e-12 / 16, rel=1e-6, abs=0)


def test_offset_drift_is_a_line_over_the_taps():
    # 0.2 ps a tap, as at tt
    reads = {tap: bracketing(26.6e-12 + 0.2e-12 * tap) for tap in (8, 16, 24)}
    found = crossing.offsets(reads)
    assert found["line"] == pytest.approx((26.6e-12, 0.2e-12), rel=1e-6, abs=0)
    assert found["residual"] == pytest.approx(0, abs=1e-18)
    assert found["offset"] == pytest.approx(26.6e-12 + 0.2e-12 * np.arange(32), rel=1e-6, abs=0)


def test_first_tap_keeps_its_own_offset():
    # tap 0 decides before any sense amplifier has kicked the reference
    reads = {tap: bracketing(26.6e-12 + 0.2e-12 * tap) for tap in (8, 16, 24)}
    reads[0] = bracketing(25.9e-12)
    found = crossing.offsets(reads)
    assert found["offset"][0] == pytest.approx(25.9e-12, rel=1e-6, abs=0)
    assert found["offset"][1] == pytest.approx(26.8e-12, rel=1e-6, abs=0)
    assert found["line"] == pytest.approx((26.6e-12, 0.2e-12), rel=1e-6, abs=0)


def test_offset_off_its_line_fails():
    reads = {8: bracketing(28.2e-12), 16: bracketing(32.0e-12), 24: bracketing(31.8e-12)}
    with pytest.raises(crossing.MeasureError, match="from their line"):
        crossing.offsets(reads, tolerance=1e-12)
    assert crossing.offsets(reads, tolerance=2e-12)["residual"] == pytest.approx(2e-12 * 2 / 3, rel=1e-6, abs=0)


def test_two_offsets_cannot_be_checked():
    with pytest.raises(crossing.MeasureError, match="cannot be checked"):
        crossing.offsets({8: bracketing(29e-12), 24: bracketing(31e-12)})


def test_one_sided_reads_fail():
    with pytest.raises(crossing.MeasureError, match="one side"):
        crossing.offsets({8: reads_of([(29e-12, True), (30e-12, True)])})


def test_reads_out_of_order_fail():
    with pytest.raises(crossing.MeasureError, match="larger"):
        crossing.offsets({8: reads_of([(31e-12, True), (30e-12, False)])})


def test_initial_read_brackets_the_offset():
    table = line_arrivals([0.0])
    word = words_of(table)[0]
    low, high = crossing.initial_bracket(word, table[0])
    assert low < OFFSET < high
    assert high - low == pytest.approx(STEP, rel=1e-6, abs=0)


def test_saturated_initial_read_fails():
    with pytest.raises(crossing.MeasureError, match="saturated"):
        crossing.initial_bracket([1] * 32, np.zeros(32))


def test_threshold_of_bisection_reads():
    reads = [{"shift": 3e-12, "high": True}, {"shift": 5e-12, "high": False}]
    assert crossing.bracket_threshold(0.0, 12.5e-12, reads) == pytest.approx(4e-12, rel=1e-6, abs=0)
    assert crossing.bracket_threshold(0.0, 12.5e-12, []) == pytest.approx(6.25e-12, rel=1e-6, abs=0)
    with pytest.raises(crossing.MeasureError):
        crossing.bracket_threshold(0.0, 12.5e-12, [{"shift": 6e-12, "high": True},
                                                  {"shift": 5e-12, "high": False}])


# ----------------------------------------------------------------------
# Reads printed by the bisection deck
# ----------------------------------------------------------------------
PLAN = {8: (0.0, 12.5e-12, 1.5e-9)}


def read_log(splits, plan=PLAN):
    # splits: per tap, per pass, the split of each try; the first try stops at the planned stop
    lines = ["Circuit: TDC sense-amplifier offset", "fb0 = 3.2e-10"]
    for tap, passes in splits.items():
        low, high, stop = plan[tap]
        for step, tries in enumerate(passes):
            middle = 0.5 * (low + high)
            for n, split in enumerate(tries):
                lines.append(f"read {tap} {step} {middle:.5E} {stop if n == 0 else HELD:.5E} {split:g}")
            if tries[-1] > 0:
                low = middle
            else:
                high = middle
    return "\n".join(lines)


def test_decided_reads_follow_their_path():
    reads = crossing.parse_reads(read_log({8: [[1.8], [-1.79], [1.8]]}), PLAN, 3, 1.8)[8]
    assert [r["shift"] for r in reads] == pytest.approx([6.25e-12, 9.375e-12, 7.8125e-12], rel=1e-6, abs=0)
    assert [r["high"] for r in reads] == [True, False, True]
    assert crossing.bracket_threshold(0.0, 12.5e-12, reads) == pytest.approx(8.59375e-12, rel=1e-6, abs=0)


def test_read_that_never_decides_fails():
    text = read_log({8: [[1.8], [0.31, -0.52], [1.8]]})
    with pytest.raises(crossing.MeasureError, match="still undecided"):
        crossing.parse_reads(text, PLAN, 3, 1.8)


def test_undecided_read_without_a_second_try_fails():
    text = read_log({8: [[1.8], [0.31], [1.8]]})
    with pytest.raises(crossing.MeasureError, match="still undecided"):
        crossing.parse_reads(text, PLAN, 3, 1.8)


def test_undecided_read_is_decided_later():
    reads = crossing.parse_reads(read_log({8: [[1.8], [0.4, -1.8], [1.8]]}), PLAN, 3, 1.8)[8]
    assert [r["tries"] for r in reads] == [1, 2, 1]
    assert reads[1]["high"] is False
    assert reads[1]["stop"] == pytest.approx(HELD, rel=1e-6, abs=0)
    assert reads[2]["shift"] == pytest.approx(7.8125e-12, rel=1e-6, abs=0)


def test_undecided_sign_does_not_pick_the_half():
    # the first try leans high, the held read says low
    reads = crossing.parse_reads(read_log({8: [[0.6, -1.8], [1.8]]}), PLAN, 2, 1.8)[8]
    assert reads[0]["high"] is False
    assert reads[1]["shift"] == pytest.approx(3.125e-12, rel=1e-6, abs=0)


def test_second_try_after_a_decided_read_fails():
    with pytest.raises(crossing.MeasureError, match="after a decided read"):
        crossing.parse_reads(read_log({8: [[1.8, 1.8], [1.8]]}), PLAN, 2, 1.8)


def test_missing_pass_fails():
    with pytest.raises(crossing.MeasureError, match="printed no read"):
        crossing.parse_reads(read_log({8: [[1.8], [1.8]]}), PLAN, 3, 1.8)


def test_read_off_its_path_fails():
    text = read_log({8: [[1.8], [1.8]]}).replace("9.37500E-12", "3.12500E-12")
    with pytest.raises(crossing.MeasureError, match="not at"):
        crossing.parse_reads(text, PLAN, 2, 1.8)


def test_unreadable_read_line_fails():
    text = read_log({8: [[1.8], [1.8]]}) + "\nread 8 1 oops"
    with pytest.raises(crossing.MeasureError, match="unreadable"):
        crossing.parse_reads(text, PLAN, 2, 1.8)


def test_unplanned_read_fails():
    text = read_log({8: [[1.8], [1.8]]}) + "\nread 9 0 6.25E-12 1.5E-09 1.8"
    with pytest.raises(crossing.MeasureError, match="not planned"):
        crossing.parse_reads(text, PLAN, 2, 1.8)


def test_deck_runs_an_undecided_read_again_to_the_held_time():
    centre = {"fb0": 3.2e-10, "ref": 0.3e-9}
    lines = crossing.bisection_control(1.8, centre, {8: (0.0, 12.5e-12, 1.5e-9), 16: (-5e-12, 7.5e-12, 2e-9)}, 2)
    text = "\n".join(lines)
    assert text.count("tran 2p 1.5e-09") == 2
    assert text.count(f"tran 2p {0.3e-9 + bench.DECISION_HELD:g}") == 4
    assert text.count("if abs(split) < 0.9") == 4
    assert text.count("echo read ") == 8
    assert "wrdata read16_1.txt v(ref_clk) v(fb_clk) v(xtdc.ds16) v(xtdc.cf16)" in text


def test_read_stops_end_at_the_held_decision():
    centre = {"ref": 0.3e-9, "clocks": np.linspace(0.29e-9, 3.9e-9, 32)}
    stops = crossing.read_stops(centre)
    assert stops[0] == pytest.approx(0.3e-9 + 0.29e-9 + crossing.READ_MARGIN, rel=1e-6, abs=0)
    assert stops[-1] == pytest.approx(0.3e-9 + bench.DECISION_HELD, rel=1e-6, abs=0)


# files of an earlier run
def test_an_initial_read_never_reads_the_file_of_an_earlier_run(tmp_path, idle_ngspice):
    earlier = idle_ngspice(tmp_path, ["initial.txt"])
    with pytest.raises(bench.SpiceError, match="did not write"):
        crossing.initial_read(tmp_path, "header.sp", "netlist.sp", 1.8)
    assert not earlier[0].exists()


def test_a_bisection_never_reads_the_files_of_an_earlier_run(tmp_path, idle_ngspice):
    plan = {3: (-20e-12, 20e-12, 1.5e-9), 28: (-20e-12, 20e-12, 3.0e-9)}
    earlier = idle_ngspice(tmp_path, [crossing.read_file(tap, step) for tap in plan for step in range(2)])
    with pytest.raises(bench.SpiceError, match="did not write"):
        crossing.bisect(tmp_path, "header.sp", "netlist.sp", 1.8, {"fb0": 0.32e-9, "ref": 0.3e-9}, plan, 2)
    assert not any(path.exists() for path in earlier)
