#!/usr/bin/env python3
# ----------------------------------------------------------------------
# freq_step.py    Model against the whole deck on a frequency step
# ----------------------------------------------------------------------
import json
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

# pll_bench goes first, since it puts the project's root on the path for model.
import pll_bench as bench
import loop_measure as measure
from model.gain import gain_preset
from model_agreement import anchored_frequencies, freq_step_agreement
from pll_bench import log
from rtl_params import reset_value
from spice_run import LAST, print_cpu, set_priority

FREQ_STEP_CODES = 6            # fine codes between the start and the lock preset
FREQ_STEP_RUN   = 16           # conversions, 11 from the first correction
FINE_TOP        = 64

# The closed whole deck took 5.2 CPU s a simulated ns at tt on an idle machine
# and more under load, so 16 conversions are what fits the bench's 30 minutes.


# ----------------------------------------------------------------------
# Presets and start
# ----------------------------------------------------------------------
def start_point(opened, anchor_code, codes, table, lock_skew):
    """Lock preset on the block table moved onto the open run, the start code
    FREQ_STEP_CODES off it towards the middle of the bank, and the shift of
    the reference that puts the first conversion at lock_skew.

    The open run's feedback edge moves with the change of DCO period from the
    open run's code to the start code over the cycles that lead to it.
    """
    anchored = anchored_frequencies(codes, table, anchor_code, opened["frequency"])
    every_code = np.arange(anchored.size)
    preset = int(np.clip(round(bench.fine_for(every_code, anchored, bench.F_TARGET)), 0, FINE_TOP))
    direction = 1 if preset < FINE_TOP / 2 else -1
    start = preset + direction * FREQ_STEP_CODES
    if not 0 <= start <= FINE_TOP:
        raise RuntimeError(f"start code {start} lies outside the fine bank")

    f_start = float(anchored[start])
    measured, skew = bench.skew_at(opened, lock_skew, f_start)
    log(f"open loop: {opened['frequency'] / 1e9:.5f} GHz at fine {anchor_code}, skew "
        f"{measured * 1e12:.1f} ps; preset {preset} at {anchored[preset] / 1e9:.5f} GHz, "
        f"start {start} at {f_start / 1e9:.5f} GHz, skew there {skew * 1e12:.1f} ps")
    return {"preset": preset, "start": start, "shift": skew - lock_skew,
            "anchor": (anchor_code, opened["frequency"])}


# ----------------------------------------------------------------------
# Whole-deck run
# ----------------------------------------------------------------------
def step_run(band, point, tdc, gain):
    run, cpu = bench.whole_deck("freq_step", band, point["start"], loop=True, shift=point["shift"],
                                cycles=FREQ_STEP_RUN, gain=gain)
    cycles = bench.cycle_figures(run, tdc["step"], tdc["lock_skew"], "fine")
    log(f"frequency step: true error {np.round(cycles['true_error'], 2)}, codes {cycles['code']}, "
        f"dither {cycles['dither']}, fine {cycles['fine']}, CPU {cpu:.0f} s")
    return cycles, cpu


def record(cycles, point, tdc, codes, table, gain):
    """Everything the comparison takes, so that it can be made again from the run folder."""
    text = json.dumps({
        "gain_register": gain, "start_code": point["start"], "preset": point["preset"],
        "anchor_code": point["anchor"][0], "anchor_hz": point["anchor"][1],
        "fine_codes": list(codes), "fine_table_hz": list(table),
        "thresholds_s": np.asarray(tdc["thresholds"]).tolist(), "trim_step_s": tdc["trim"],
        "lock_skew_s": tdc["lock_skew"], "tdc_step_s": tdc["step"],
        "reference_period_s": bench.REF_PERIOD,
        **{key: np.asarray(cycles[key]).tolist() for key in ("code", "dither", "fine", "true_error")},
    }, indent=1)
    (bench.RUN / "freq_step.json").write_text(text + "\n")


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------
def run_bench():
    with ThreadPoolExecutor(max_workers=16) as pool:
        tdc_job = pool.submit(bench.tdc_runs, pool)
        bands = bench.band_map(pool)
        band = bands["band"]
        open_job = pool.submit(bench.open_loop, "open", band, bands["fine"], reset_value("GAIN_RESET"))
        table, _ = bench.fine_table(pool, band)
        codes = bench.FINE_CODES
        tdc = tdc_job.result()
        fine_step = measure.local_fine_step(codes, table, bench.fine_for(codes, table, bench.F_TARGET))
        gain = gain_preset(fine_step, tdc["step"], bench.F_TARGET, bench.REF_PERIOD).register
        log(f"GAIN preset 0x{gain:04X} from a fine step of {fine_step / 1e3:.1f} kHz and a TDC step "
            f"of {tdc['step'] * 1e12:.2f} ps")
        opened = open_job.result()
        point = start_point(opened, bands["fine"], codes, table, tdc["lock_skew"])
        cycles, cpu = step_run(band, point, tdc, gain)
    record(cycles, point, tdc, codes, table, gain)

    print(f"band = {band}")
    print(f"gain_preset = {gain}")
    print(f"fine_preset = {point['preset']}")
    print(f"freq_step_start_code = {point['start']}")
    print(f"freq_step_codes = {point['start'] - point['preset']}")
    print(f"open_cpu_s = {opened['cpu']:.1f}")
    print(f"freq_step_cpu_s = {cpu:.1f}")

    anchor_code, anchor_hz = point["anchor"]
    result = freq_step_agreement(cycles, gain, anchor_code, anchor_hz, codes, table,
                                 tdc["thresholds"], tdc["trim"], tdc["lock_skew"], tdc["step"],
                                 point["start"], bench.REF_PERIOD)
    log(f"frequency step: {result.figure_pct:.2f}% from conversion {result.first}, first correction "
        f"{result.correction} cycles on, dither from position {result.dither_start}, start "
        f"{result.start:.2f} steps, swing {result.swing:.2f} steps, table moved "
        f"{result.anchor_shift / 1e6:+.3f} MHz onto the open run, code 16 centred "
        f"{result.centre:.3f} steps off lock_skew, {100 * result.codes_read:.0f}% of codes read alike")
    log("frequency step: model " + " ".join(f"{value:5.2f}" for value in result.model))
    log("frequency step: run   " + " ".join(f"{value:5.2f}" for value in result.measured))
    print(f"freq_step_start_steps = {result.start:.3f}")
    print(f"freq_step_swing_steps = {result.swing:.3f}")
    print(f"freq_step_error_pct = {result.figure_pct:.3f}")


def main():
    bench.RUN.mkdir(parents=True, exist_ok=True)
    set_priority(LAST)
    try:
        run_bench()
    finally:
        print_cpu()


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # noqa: BLE001
        log(f"frequency step failed: {error}")
        sys.exit(1)
