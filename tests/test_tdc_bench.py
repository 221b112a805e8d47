# ----------------------------------------------------------------------
# test_tdc_bench.py    Tests of the TDC bench measurements
# ----------------------------------------------------------------------
import numpy as np
import pytest

import tdc_bench as bench
import tdc_crossing as crossing


def staircase(widths, first=100e-12):
    # tap thresholds falling by each code width from tap 0
    return first - np.concatenate([[0.0], np.cumsum(widths)])


def thermometer(thresholds, delay):
    return [int(delay < t) for t in thresholds]


# edges
def test_rising_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.0, 1.0, 1.0])
    assert bench.crossing(time, value, 0.25) == pytest.approx(1.25, rel=1e-6, abs=0)


def test_falling_edge_is_not_read_as_rising():
    time = np.arange(4.0)
    value = np.array([1.0, 0.0, 0.0, 1.0])
    assert bench.crossing(time, value, 0.5) == pytest.approx(2.5, rel=1e-6, abs=0)
    assert bench.crossing(time, value, 0.5, rising=False) == pytest.approx(0.5, rel=1e-6, abs=0)


def test_missing_edge_fails():
    with pytest.raises(bench.MeasureError):
        bench.crossing(np.arange(4.0), np.zeros(4), 0.5)


def test_last_change_of_a_bit():
    time = np.arange(6.0)
    assert bench.last_change(time, [1, 1, 0, 0, 1, 1], 0.5) == 4.0


# words
def test_thermometer_word_has_no_bubble():
    assert bench.bubbles([1] * 5 + [0] * 27) == 0
    assert bench.bubbles([0] * 32) == 0
    assert bench.bubbles([1] * 32) == 0


def test_bubble_is_counted():
    assert bench.bubbles([1, 1, 0, 1] + [0] * 28) == 1


# brackets from the coarse sweep
def test_brackets_hold_every_threshold():
    widths = np.full(31, 7e-12)
    thresholds = staircase(widths)
    delays = np.arange(-150e-12, 151e-12, 12.5e-12)
    words = [thermometer(thresholds, d) for d in delays]
    brackets, flips = bench.tap_brackets(delays, words)
    for (low, high), t in zip(brackets, thresholds):
        assert low < t <= high
        assert high - low == pytest.approx(12.5e-12, rel=1e-6, abs=0)
    assert flips == [1] * 32


def test_sweep_order_does_not_matter():
    thresholds = staircase(np.full(31, 6e-12))
    delays = np.arange(-150e-12, 151e-12, 12.5e-12)
    words = [thermometer(thresholds, d) for d in delays]
    forward, _ = bench.tap_brackets(delays, words)
    backward, _ = bench.tap_brackets(delays[::-1], words[::-1])
    assert forward == backward


def test_tap_outside_the_sweep_fails():
    thresholds = staircase(np.full(31, 7e-12), first=400e-12)
    delays = np.arange(-150e-12, 151e-12, 12.5e-12)
    words = [thermometer(thresholds, d) for d in delays]
    with pytest.raises(bench.MeasureError):
        bench.tap_brackets(delays, words)


def test_tap_that_comes_back_is_counted():
    thresholds = staircase(np.full(31, 7e-12))
    delays = np.arange(-150e-12, 151e-12, 12.5e-12)
    words = [thermometer(thresholds, d) for d in delays]
    words[21][3] = 1
    _, flips = bench.tap_brackets(delays, words)
    assert flips[3] == 3


# widths and figures
def test_widths_come_back_from_thresholds():
    widths = np.linspace(5e-12, 9e-12, 31)
    found = bench.code_widths(staircase(widths))
    assert np.isnan(found[0])
    assert found[1:] == pytest.approx(widths, rel=1e-6, abs=0)


def test_alternating_codes_fail_what_their_mean_passes():
    # first-loop pattern at ss_hot: 10.4 and 3.6 ps, mean 7 ps
    widths = np.where(np.arange(1, 32) % 2, 10.4e-12, 3.6e-12)
    figures = bench.width_figures(bench.code_widths(staircase(widths)))
    assert figures["mean_step"] == pytest.approx(np.mean(widths), rel=1e-6, abs=0)
    assert figures["step"] == pytest.approx(10.4e-12, rel=1e-6, abs=0)
    assert figures["mid_spread"] == pytest.approx(100 * (1 - 3.6e-12 / np.mean(widths)), rel=1e-6, abs=0)
    assert figures["dnl"] == pytest.approx(1 - 3.6e-12 / np.mean(widths), rel=1e-6, abs=0)


def test_even_codes_pass():
    figures = bench.width_figures(bench.code_widths(staircase(np.full(31, 7e-12))))
    assert figures["step"] == pytest.approx(7e-12, rel=1e-6, abs=0)
    assert figures["dnl"] == pytest.approx(0, abs=1e-9)
    assert figures["mid_spread"] == pytest.approx(0, abs=1e-6)
    assert figures["missing"] == 0


def test_step_ignores_the_end_codes():
    widths = np.full(31, 7e-12)
    widths[0] = widths[-1] = 14e-12
    figures = bench.width_figures(bench.code_widths(staircase(widths)))
    assert figures["step"] == pytest.approx(7e-12, rel=1e-6, abs=0)
    assert figures["widest"] == pytest.approx(14e-12, rel=1e-6, abs=0)


# one middle code narrow, another wide by less, neither at the middle's ends
MIDDLE_CASES = [(13, 4.2e-12, 18, 8.4e-12), (18, 4.2e-12, 13, 8.4e-12),
                (13, 9.8e-12, 18, 6.3e-12), (18, 9.8e-12, 13, 6.3e-12)]


@pytest.mark.parametrize("first, first_width, second, second_width", MIDDLE_CASES)
def test_mid_spread_is_the_largest_departure_of_either_sign(first, first_width, second, second_width):
    widths = np.linspace(6.5e-12, 7.5e-12, 31)
    widths[first - 1] = first_width
    widths[second - 1] = second_width
    figures = bench.width_figures(bench.code_widths(staircase(widths)))
    mean = np.mean(widths)
    departures = [abs(first_width / mean - 1), abs(second_width / mean - 1)]
    assert figures["mid_spread"] == pytest.approx(100 * max(departures), rel=1e-9, abs=0)
    assert figures["mid_spread"] > 100 * min(departures) + 5


def test_crossed_thresholds_are_missing_codes():
    widths = np.full(31, 7e-12)
    widths[10] = -1e-12
    widths[11] = 0.0
    figures = bench.width_figures(bench.code_widths(staircase(widths)))
    assert figures["missing"] == 2


def test_code16_and_range():
    thresholds = staircase(np.full(31, 8e-12), first=130e-12)
    code16, reach = bench.place_figures(thresholds)
    assert code16 == pytest.approx(130e-12 - 15.5 * 8e-12, rel=1e-6, abs=0)
    assert reach == pytest.approx(15.5 * 8e-12, rel=1e-6, abs=0)



@pytest.mark.parametrize("flip", [False, True])
def test_range_is_the_nearer_end_with_uneven_codes_in_both_orders(flip):
    widths = 6e-12 + 3e-12 * (np.arange(31) / 30) ** 2
    if flip:
        widths = widths[::-1]
    code16, reach = bench.place_figures(staircase(widths, first=130e-12))
    above = (np.sum(widths[:15]) + widths[15] / 2) * 1e12
    below = (widths[15] / 2 + np.sum(widths[16:])) * 1e12
    assert abs(above - below) > 10
    assert code16 * 1e12 == pytest.approx(130 - above, abs=1e-6)
    assert reach * 1e12 == pytest.approx(min(above, below), abs=1e-6)

# dither trim and settling
def test_dither_trim_of_unequal_steps():
    delays = np.array([100.0, 104.0, 107.5, 112.0, 115.0, 119.5, 123.0, 128.0]) * 1e-12
    steps, lsb = bench.dither_trim(delays)
    assert steps * 1e12 == pytest.approx([4.0, 3.5, 4.5, 3.0, 4.5, 3.5, 5.0], abs=1e-9)
    assert lsb * 1e12 == pytest.approx(4.0, abs=1e-9)


def test_dither_trim_that_falls_or_lacks_a_code_fails():
    delays = np.array([100.0, 104.0, 107.5, 112.0, 115.0, 119.5, 123.0, 128.0]) * 1e-12
    for bad in (delays[::-1], np.where(np.arange(8) == 4, 111e-12, delays), delays[:7]):
        with pytest.raises(bench.MeasureError):
            bench.dither_trim(bad)


def test_latest_bit_counts_from_each_conversion_own_reference_in_both_orders():
    # the latest change of all (4.0 ns) belongs to a later reference edge
    conversions = [{"ref": 0.30e-9, "settled": [1.0e-9, 4.0e-9]},
                   {"ref": 0.10e-9, "settled": [3.9e-9, 2.0e-9]},
                   {"ref": 0.20e-9, "settled": [3.6e-9, 3.1e-9]}]
    for order in (conversions, conversions[::-1]):
        assert bench.latest_settling(order) * 1e9 == pytest.approx(3.8, abs=1e-9)
    with pytest.raises(bench.MeasureError):
        bench.latest_settling([])


def test_bisection_centre_takes_the_earliest_reference_and_latest_clocks_in_both_orders():
    conversions = [{"ref": 0.31e-9, "clocks": np.array([0.29e-9, 0.36e-9])},
                   {"ref": 0.30e-9, "clocks": np.array([0.30e-9, 0.35e-9])},
                   {"ref": 0.32e-9, "clocks": np.array([0.28e-9, 0.34e-9])}]
    for order in (conversions, conversions[::-1]):
        found = bench.centre({"fb0": 0.33e-9, "conversions": order})
        assert found["fb0"] * 1e12 == pytest.approx(330, abs=1e-6)
        assert found["ref"] * 1e12 == pytest.approx(300, abs=1e-6)
        assert found["clocks"] * 1e12 == pytest.approx([300, 360], abs=1e-6)


def dither_file(path, vdd=1.8):
    # ref_clk rises at 1.0 ns and falls at 2.2 ns; cf0 pulses on either side of both
    time = np.arange(0, 3e-9, 2e-12)

    def level(edges, start):
        value = np.full(time.size, start * vdd)
        for at in edges:
            rising = value[np.searchsorted(time, at) - 1] < 0.5 * vdd
            ramp = np.clip((time - at) / 20e-12 + 0.5, 0, 1) * vdd
            value = np.where(time >= at - 10e-12, ramp if rising else vdd - ramp, value)
        return value

    ref = level([1.0e-9, 2.2e-9], 0)
    cf0 = level([0.6e-9, 0.8e-9, 1.1e-9, 1.23e-9, 1.9e-9, 2.5e-9], 1)
    np.savetxt(path, np.column_stack([time, ref, cf0]), header="time v(ref_clk) v(xtdc.cf0)", comments="")


def test_dither_delay_is_the_first_rising_cf0_after_the_reference(tmp_path):
    dither_file(tmp_path / "dither3.txt")
    assert bench.read_dither(tmp_path / "dither3.txt", 1.8) * 1e12 == pytest.approx(230, abs=0.1)


# deck and conversion records
def test_conversions_save_the_tap_edges():
    lines = bench.conversion_control("sweep3.txt", -112.5e-12)
    written = [line for line in lines if line.startswith("wrdata")][0].split()
    assert written[1] == "sweep3.txt"
    assert written[2:4] == ["v(ref_clk)", "v(fb_clk)"]
    assert written[4:36] == [f"v(tdc_q{k})" for k in range(32)]
    assert written[36:] == crossing.tap_nodes()
    saved = bench.centre_control(1.8)[2].split()
    assert set(crossing.tap_nodes()) <= set(saved)


def conversion_file(path, skew=-10e-12, ref=0.3e-9, code=14, vdd=1.8):
    time = np.arange(0, 5.6e-9, 2e-12)

    def edge(at):
        return np.clip((time - at) / 20e-12 + 0.5, 0, 1) * vdd

    columns = [edge(ref), edge(ref + skew)]
    columns += [vdd - edge(2e-9 + 50e-12 * k) if k >= code else np.full(time.size, vdd) for k in range(32)]
    columns += [edge(ref + 0.2e-9 + 72e-12 * k + skew) for k in range(32)]
    columns += [edge(ref + 0.29e-9 + 65e-12 * k) for k in range(32)]
    header = " ".join(["time", "v(ref_clk)", "v(fb_clk)"] + [f"v(tdc_q{k})" for k in range(32)] + crossing.tap_nodes())
    np.savetxt(path, np.column_stack([time] + columns), header=header, comments="")


def test_conversion_record_carries_arrivals(tmp_path):
    conversion_file(tmp_path / "sweep0.txt")
    found = bench.read_conversion(tmp_path / "sweep0.txt", 1.8)
    assert found["delay"] == pytest.approx(-10e-12, abs=1e-15)
    assert sum(found["word"]) == 14 and bench.bubbles(found["word"]) == 0
    k = np.arange(32)
    assert found["arrivals"] == pytest.approx(0.2e-9 + 72e-12 * k - 10e-12 - 0.29e-9 - 65e-12 * k, abs=1e-15)
    assert found["clocks"] == pytest.approx(0.29e-9 + 65e-12 * k, abs=1e-15)


def test_conversion_without_tap_edges_fails(tmp_path):
    conversion_file(tmp_path / "sweep0.txt")
    data = np.loadtxt(tmp_path / "sweep0.txt", skiprows=1)
    np.savetxt(tmp_path / "old.txt", data[:, :35], header="old", comments="")
    with pytest.raises(bench.MeasureError):
        bench.read_conversion(tmp_path / "old.txt", 1.8)


def test_value_line_is_read():
    assert bench.parse_value("vib#branch = 4.59e-05", "vib#branch") == pytest.approx(4.59e-5, rel=1e-6, abs=0)
    with pytest.raises(bench.MeasureError):
        bench.parse_value("nothing here", "fb0")


# thresholds of the bench
def synthetic_record(offset):
    skews = np.array(bench.SWEEP_PS) * 1e-12 + 2e-12
    table = skews[:, None] + np.arange(32)[None, :] * 7e-12 - 100e-12
    conversions = [{"delay": d, "word": [int(a < offset) for a in row], "arrivals": row,
                    "ref": 0.3e-9, "clocks": 0.29e-9 + 65e-12 * np.arange(32)} for d, row in zip(skews, table)]
    return {"fb0": 0.32e-9, "input_offset": 2e-12, "conversions": conversions}


def test_bench_thresholds_from_crossing_times(monkeypatch):
    offset = 29.7e-12
    record = synthetic_record(offset)
    taken = {}

    def offset_bisection(work, header, netlist, vdd, taps, brackets, centre):
        taken.update(taps=taps, brackets=brackets, centre=centre)
        reads = {k: [{"arrival": offset - 0.1e-12, "high": True}, {"arrival": offset + 0.1e-12, "high": False}]
                 for k in taps}
        return crossing.offsets(reads)

    monkeypatch.setattr(crossing, "offset_bisection", offset_bisection)
    found, flips, _ = bench.crossing_thresholds(None, "header", "netlist", 1.8, record)
    assert found == pytest.approx(offset + 100e-12 - 7e-12 * np.arange(32), abs=1e-16)
    assert flips == [1] * 32
    assert taken["taps"] == crossing.OFFSET_TAPS
    for k in taken["taps"]:
        low, high = taken["brackets"][k]
        assert low < found[k] - 2e-12 < high
    assert taken["centre"]["ref"] == pytest.approx(0.3e-9, rel=1e-6, abs=0)


# files of an earlier run
def test_a_sweep_never_reads_the_files_of_an_earlier_run(tmp_path, idle_ngspice):
    names = [f"sweep{k}.txt" for k in range(len(bench.SWEEP_PS))] + [f"dither{code}.txt" for code in range(8)]
    earlier = idle_ngspice(tmp_path, names)
    with pytest.raises(bench.SpiceError, match="did not write"):
        bench.sweep(tmp_path, "header.sp", "netlist.sp", 1.8, "TDC sweep")
    assert not any(path.exists() for path in earlier)
