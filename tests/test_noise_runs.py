# ----------------------------------------------------------------------
# test_noise_runs.py    Noise bench figures from stand-in ngspice runs
# ----------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

import dco_noise as noise

FREQUENCY   = 3.2e9
PERIOD      = 1 / FREQUENCY
CAPACITANCE = 4.95e-12
AMPLITUDE   = 0.6
UNIT        = 1 / (CAPACITANCE * AMPLITUDE)    # rad/C, u^2 = 1.1337e23
POINTS      = noise.BIAS_PHASES
SWEEP       = np.logspace(4, 8, 17)            # LOW_BAND at LOW_POINTS a decade


def write_spectrum(path, frequency, density):
    rows = "".join(f" {f:.8e}  {math.sqrt(d):.8e} \n" for f, d in zip(np.atleast_1d(frequency),
                                                                     np.atleast_1d(density)))
    Path(path).write_text(" frequency       inoise_spectrum\n" + rows)


# ----------------------------------------------------------------------
# Frozen-cycle .noise of the DCO
# ----------------------------------------------------------------------
# Node densities at the carrier (A^2/Hz), those of each pair's difference,
# and the flicker of each node's low sweep W + K/f.
CARRIER     = {("tank_p", "tank_p"): 1e-22, ("tank_n", "tank_n"): 4e-22, ("tail", "tail"): 9e-22,
               ("tank_p", "tank_n"): 3e-22, ("tank_p", "tail"): 8e-22, ("tank_n", "tail"): 15e-22}
LOW_WHITE   = {"tank_p": 2e-22, "tank_n": 3e-22, "tail": 5e-22}
FLICKER     = {"tank_p": 1e-18, "tank_n": 2e-18, "tail": 1e-17}


def stand_in_noise_deck(monkeypatch):
    def run_spice(deck, outputs=()):
        folder = Path(deck).parent
        for point in range(POINTS):
            for first, second in noise.PAIRS:
                stem = folder / f"noise_{point}_{first}_{second}"
                write_spectrum(f"{stem}_carrier.dat", FREQUENCY, CARRIER[(first, second)])
                if first == second:
                    write_spectrum(f"{stem}_low.dat", SWEEP, LOW_WHITE[first] + FLICKER[first] / SWEEP)
        return "", 0.0

    monkeypatch.setattr(noise, "noise_deck", lambda *args: (["stand-in"], []))
    monkeypatch.setattr(noise, "run_spice", run_spice)


def test_noise_run_reads_densities_cross_terms_and_flicker(tmp_path, monkeypatch):
    stand_in_noise_deck(monkeypatch)
    density, flicker, low, (swept, spectra), _ = noise.noise_run({}, tmp_path, 64, 32, 8, {}, FREQUENCY)

    # own densities as written
    for node in noise.NODES:
        assert density[(node, node)] == pytest.approx(np.full(POINTS, CARRIER[(node, node)]), rel=1e-6, abs=0)

    # cross density (S_a + S_b - S_a-b) / 2: (1 + 4 - 3) / 2, (1 + 9 - 8) / 2, (4 + 9 - 15) / 2 in 1e-22
    expected = {("tank_p", "tank_n"): 1e-22, ("tank_p", "tail"): 1e-22, ("tank_n", "tail"): -1e-22}
    for pair, value in expected.items():
        assert density[pair] == pytest.approx(np.full(POINTS, value), rel=1e-6, abs=0)

    # K of W + K/f, and the low sweep at 1 MHz: tail 5e-22 + 1e-17 / 1e6 = 5.1e-22
    for node in noise.NODES:
        assert flicker[node] == pytest.approx(np.full(POINTS, FLICKER[node]), rel=1e-4, abs=0)
    assert low["tail"] == pytest.approx(np.full(POINTS, 5.1e-22), rel=1e-6, abs=0)
    assert low["tank_p"] == pytest.approx(np.full(POINTS, 2.01e-22), rel=1e-6, abs=0)
    assert swept == pytest.approx(SWEEP, rel=1e-6, abs=0)
    assert spectra["tail"][3] == pytest.approx(5e-22 + 1e-17 / SWEEP, rel=1e-6, abs=0)


# ----------------------------------------------------------------------
# DCO phase noise estimate
# ----------------------------------------------------------------------
# An ideal tank whose nodes have the sensitivities below (rad/C): the tank
# nodes +-u cos x, the tail u (1 + cos 2x).
def sensitivity(node, phase):
    if node == "tank_p":
        return UNIT * np.cos(phase)
    if node == "tank_n":
        return -UNIT * np.cos(phase)
    return UNIT * (1 + np.cos(2 * phase))


def crossings(schedule, stop, scale):
    """Rising crossings of the ideal tank kicked by the schedule's charges times
    scale. Each kick's phase is read on the crossings that earlier kicks moved."""
    edges = PERIOD * np.arange(int(stop / PERIOD) + 1)
    for time, node, charge in schedule:
        index = np.searchsorted(edges, time, side="right") - 1
        phase = 2 * math.pi * (time - edges[index]) / PERIOD
        shift = scale * charge * sensitivity(node, phase)
        edges[index + 1:] -= shift / (2 * math.pi * FREQUENCY)
    return edges


def stand_in_estimate(monkeypatch, tail_low):
    def kick_run(env, work, name, band, fine, tail, schedule, stop, scale, start):
        return crossings(schedule, stop, scale), 0.0

    def noise_run(env, work, band, fine, tail, voltages, frequency):
        flat = np.full(POINTS, 1.0)
        density = {("tank_p", "tank_p"): 1e-22 * flat, ("tank_n", "tank_n"): 1e-22 * flat,
                   ("tail", "tail"): 2e-22 * flat, ("tank_p", "tank_n"): 0 * flat,
                   ("tank_p", "tail"): 0 * flat, ("tank_n", "tail"): 0 * flat}
        flicker = {"tank_p": 0 * flat, "tank_n": 0 * flat, "tail": 1e-17 * flat}
        low = {"tank_p": 1e-22 * flat, "tank_n": 1e-22 * flat, "tail": tail_low * flat}
        spectra = {node: np.tile(low[node][:, None], (1, SWEEP.size)) for node in noise.NODES}
        return density, flicker, low, (SWEEP, spectra), 0.0

    def bias_points(wave, reference):
        phases = 2 * math.pi * np.arange(POINTS) / POINTS
        return phases, {node: np.zeros(POINTS) for node in noise.NODES}

    monkeypatch.setattr(noise, "settle_run", lambda *args: ({"period": PERIOD}, 0.0))
    monkeypatch.setattr(noise, "kick_run", kick_run)
    monkeypatch.setattr(noise, "crossings_of", lambda wave: wave)
    monkeypatch.setattr(noise, "bias_points", bias_points)
    monkeypatch.setattr(noise, "noise_run", noise_run)


def test_dco_estimate_of_an_ideal_tank(tmp_path, monkeypatch):
    # The varying parts carry the carrier noise: u^2 / 2 (1e-22 + 1e-22) from the tank nodes and
    # u^2 / 2 2e-22 from the tail, so 2e-22 u^2 = 22.67 rad^2/s. The tail's mean u takes its low
    # density 2e-22 at 1 MHz, another 22.67. L = 45.35 / (2 (2 pi 1e6)^2) = 5.743e-13, -122.41 dBc/Hz.
    # Flicker u^2 1e-17 over the white 2e-22 u^2 is a 50 kHz corner, and the period jitter
    # sqrt(5.743e-13 1e12 / 3.2e9^3) is 4.187 fs.
    stand_in_estimate(monkeypatch, tail_low=2e-22)
    figures, spectrum, _ = noise.dco_estimate({}, tmp_path, 8, setting=(64, 32))
    assert figures["dco_pn_1mhz_dbc"] == pytest.approx(-122.41, abs=0.02)
    assert figures["dco_flicker_corner_khz"] == pytest.approx(50.0, rel=2e-3, abs=0)
    assert figures["dco_jitter_fs"] == pytest.approx(4.187, rel=2e-3, abs=0)
    assert spectrum["frequency"] == pytest.approx(FREQUENCY, rel=1e-9, abs=0)

    # the spectrum falls 20 dB a decade from -122.41 dBc/Hz at 1 MHz
    level = 10 * np.log10(spectrum["phase_noise"])
    assert level == pytest.approx(-122.41 - 20 * np.log10(SWEEP / 1e6), abs=0.02)


def test_dco_estimate_adds_the_tail_low_frequency_noise(tmp_path, monkeypatch):
    # without the tail's low-frequency noise only the 22.67 rad^2/s of white is left, 3.01 dB lower
    stand_in_estimate(monkeypatch, tail_low=1e-40)
    figures, _, _ = noise.dco_estimate({}, tmp_path, 8, setting=(64, 32))
    assert figures["dco_pn_1mhz_dbc"] == pytest.approx(-125.42, abs=0.02)


# ----------------------------------------------------------------------
# TDC timing noise
# ----------------------------------------------------------------------
EDGE_START = 1.2e-9
EDGE_SLOPE = 20e9                   # V/s
SUPPLY     = 1.8


def stand_in_timing_runs(monkeypatch):
    stages = noise.timing_stages()

    def run_spice(deck, outputs=()):
        folder = Path(deck).parent
        if Path(deck).name == "tdc_stage_noise.sp":
            for index in range(len(stages)):
                (folder / f"stage{index}_current.dat").write_text(" i(vhold)\n -1.0e-04\n")
                write_spectrum(folder / f"stage{index}_noise.dat", noise.WHITE_AT, 4e-22 if index == 0 else 1e-22)
        return "", 0.0

    def read_raw(path):
        time = np.arange(0, 3e-9, 1e-12)
        ramp = np.clip((time - EDGE_START) * EDGE_SLOPE, 0, SUPPLY)
        return {"time": time, **{f"v({net})": ramp for net in noise.hold_nets()}}

    monkeypatch.setattr(noise, "timing_lines", lambda env, title: [title])
    monkeypatch.setattr(noise, "run_spice", run_spice)
    monkeypatch.setattr(noise, "read_raw", read_raw)


def test_timing_noise_sums_the_stages_by_their_passes(tmp_path, monkeypatch):
    # Every edge leaves its rail (5% of 1.8 V) 40.5 ps before mid-supply at 20 V/ns, so a stage
    # of 1e-22 A^2/Hz at 100 uA gives sqrt(0.5 1e-22 40.5e-12) / 1e-4 = 450 fs. Stage 0, the
    # reference buffer's first, has four times the density and gives 900 fs. The 82 passes
    # then sum to 450^2 (81 + 4), so 450 sqrt(85) = 4148.8 fs.
    stand_in_timing_runs(monkeypatch)
    assert sum(count for *_, count in noise.timing_stages()) == 82
    sigma, _ = noise.timing_noise_run({"vdd": SUPPLY}, tmp_path)
    assert sigma * 1e15 == pytest.approx(4148.8, abs=0.1)


def test_bench_prints_the_timing_noise_in_femtoseconds(tmp_path, monkeypatch, capsys):
    figures = {"dco_pn_1mhz_dbc": -122.41, "dco_flicker_corner_khz": 50.0, "dco_jitter_fs": 4.187}
    monkeypatch.setattr(noise, "dco_estimate", lambda env, work, tail: (dict(figures), {}, 0.0))
    monkeypatch.setattr(noise, "timing_noise_run", lambda env, work: (4148.8e-15, 0.0))
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.sp"),
                        ("SIGNOFF_NETLIST", "netlist.sp"), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, value)
    assert noise.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["tdc_noise_fs"]) == pytest.approx(4148.8, abs=0.1)
    assert float(printed["dco_pn_1mhz_dbc"]) == pytest.approx(-122.41, abs=0.01)
