# ----------------------------------------------------------------------
# test_jitter_figures.py    Jitter and spur picks of the loop bench
# ----------------------------------------------------------------------
import importlib
import json
from pathlib import Path

import numpy as np
import pytest

import model_jitter as mj

CASES = Path(__file__).resolve().parent / "cases"
CORNER = 2e6


def first_order(frequency):
    return 1 / (1 + 1j * np.asarray(frequency) / CORNER)


def high_pass(frequency):
    return 1 - first_order(frequency)


# rows of (share, jitter s, spur dBc, spur Hz); the worst of each sits mid-list
QUIET = [(0.0, 0.61e-12, -62.0, 1e6), (0.2, 0.64e-12, -48.0, 2e6), (0.4, 0.58e-12, -55.0, 3e6)]
NOISY = [(0.0, 0.90e-12, -61.0, 1e6), (0.2, 1.22e-12, -47.0, 2e6), (0.4, 0.85e-12, -54.0, 3e6)]


@pytest.fixture
def bench(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.sp"),
                        ("SIGNOFF_NETLIST", "netlist.sp"), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, value)
    return importlib.import_module("pll_bench")


def test_jitter_is_the_worst_noisy_share_and_spur_the_worst_quiet_one(bench, monkeypatch):
    table = json.loads((CASES / "plant_ss_hot.json").read_text())
    runs = []

    def edge_figures(plant, params, band, carrier):
        runs.append(params)
        return NOISY if params.tdc_noise > 0 else QUIET

    monkeypatch.setattr(mj, "loop_transfers", lambda *args: (first_order, high_pass))
    monkeypatch.setattr(mj, "linear_contributors",
                        lambda *args: {"DCO": 0.4e-12, "TDC noise": 0.2e-12, "TDC quantization": 0.1e-12,
                                       "fine quantization": 0.1e-12})
    monkeypatch.setattr(mj, "edge_figures", edge_figures)
    loop = {"band": table["band"], "gain_register": 0x0F40, "trim": 9, "loop_gain": 0.06}
    offsets = np.logspace(3, 8, 11)
    spectrum = {"offset": offsets, "phase_noise": np.full(offsets.shape, 1e-12)}

    jitter, spur = bench.jitter_figures(table, loop, spectrum, 0.3e-12)
    assert jitter * 1e12 == pytest.approx(1.22, abs=1e-9)
    assert spur == pytest.approx(-48.0, abs=1e-9)

    # White FM through the 2 MHz high pass integrates 1/f^2 |H|^2 to (atan 25 - atan 0.005) / 2 MHz
    # = 7.629e-7 /Hz, so 1 s a period gives sqrt(3.2e9 7.629e-7 / 2) / pi = 11.121 s and the
    # DCO's 0.4 ps takes 35.97 fs a period in the noisy runs.
    quiet, noisy = runs
    assert quiet.tdc_noise == 0 and quiet.dco_jitter == 0
    assert noisy.tdc_noise * 1e12 == pytest.approx(0.3, abs=1e-9)
    assert noisy.dco_jitter * 1e15 == pytest.approx(35.97, abs=0.01)
