# ----------------------------------------------------------------------
# model_cases.py    Cold start of the logic around a measured plant
# ----------------------------------------------------------------------
from __future__ import annotations

import os

import cocotb

from cold_start import (LOCK_BUDGET, MODEL_PLANT, SIT_CYCLES, STEP_LOCK, band_search_path, calibrate,
                        lock_figures, measured_plant, results_path, unlocked_figures, write_result)
from rtl_harness import CaseFailure, Harness, require_ports

# A lock time beyond the limit is still measured, so the run goes on past it.
RUN_LIMIT = 2 * LOCK_BUDGET


@cocotb.test()
async def measured_cold_start(dut):
    path = results_path()
    figures = {"passed": False}
    harness = None
    try:
        require_ports(dut, ("fb_clk",))
        plant, target = measured_plant(os.environ[MODEL_PLANT])
        harness = Harness(dut, plant)
        await harness.start()
        result = await calibrate(harness, RUN_LIMIT)
        figures.update(step=result.step, status=result.status, band=result.band,
                       gain_register=result.gain, slope_sum=result.slope, trim=result.trim)
        if result.step != STEP_LOCK:
            # A flagged or timed-out calibration runs on to the limit, so that
            # the lock time still gets its figure, a lower bound past the limit.
            ended = harness.index
            await harness.wait(max(RUN_LIMIT - harness.index, 0))
            figures.update(unlocked_figures(harness, result, RUN_LIMIT))
            raise CaseFailure(f"calibration ended in step {result.step} with STATUS "
                              f"{result.status:#x} after {ended} cycles, and no lock by "
                              f"cycle {harness.index}")
        await harness.wait(SIT_CYCLES)
        figures.update(lock_figures(harness, result))
        figures["nearest_band"] = plant.dco.nearest(target)[0]
        figures["passed"] = True
    except BaseException as error:
        figures["reason"] = f"{type(error).__name__}: {error}"
        raise
    finally:
        if harness is not None:
            figures["band_search"] = band_search_path(harness.cycles, harness.plant)
        write_result(path, figures)

