# ----------------------------------------------------------------------
# model_jitter.py    Output jitter and spur through the loop model
# ----------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
from scipy.signal import periodogram

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(1, str(ROOT))

from model.gain import filter_gains  # noqa: E402
from model.jitter import integrated_jitter, time_error  # noqa: E402
from model.loop import LoopParameters, closed_loop_transfer, dither_sequence, simulate  # noqa: E402
from model.plant import BandMap, Plant, Tdc  # noqa: E402
from model.step_response import LOGIC_FRACTION_BITS  # noqa: E402

BAND_LOW        = 10e3
BAND_HIGH       = 50e6
OUTPUT_DIVIDE   = 2
GRID_POINTS     = 4000
LATENCY         = 1.5
TARGET_SHARES   = (0.0, 0.2, 0.4, 0.6, 0.8)   # of a fine step
SETTLE_CYCLES   = 2000
RECORD_CYCLES   = 24000                        # 240 us resolves the lower band edge
QUANTIZER_PHASES = 16                          # static phase leads across the locked code
SPUR_FROM       = 100e3
NOISE_SEED      = 1


# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------
def _finite_array(name, values, positive=False):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError(f"{name} needs two or more values in one row")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not finite")
    if positive and np.any(values <= 0):
        raise ValueError(f"{name} must be positive")
    return values


def _band(low, high):
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise ValueError("band must satisfy 0 < low < high")


# ----------------------------------------------------------------------
# Densities and shaping
# ----------------------------------------------------------------------
def band_grid(low=BAND_LOW, high=BAND_HIGH, points=GRID_POINTS):
    _band(low, high)
    return np.logspace(math.log10(low), math.log10(high), points)


def density_on(grid, frequency, density):
    """A swept one-sided density read on the grid, interpolated in log-log.
    The sweep must cover the grid."""
    frequency = _finite_array("frequency", frequency, positive=True)
    density = _finite_array("density", density)
    if frequency.shape != density.shape:
        raise ValueError("frequency and density differ in length")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise")
    if np.any(density <= 0):
        raise ValueError("density must be positive")
    if grid[0] < frequency[0] * (1 - 1e-9) or grid[-1] > frequency[-1] * (1 + 1e-9):
        raise ValueError(f"the sweep from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz "
                         f"does not cover {grid[0]:.3g} to {grid[-1]:.3g} Hz")
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))


def integrate(grid, density, transfer=None):
    """Integral of density times |transfer|^2 over the grid, trapezoids."""
    grid = _finite_array("grid", grid, positive=True)
    density = np.asarray(density, dtype=float)
    if density.shape != grid.shape or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("density must be finite, not negative and on the grid")
    weight = np.ones_like(grid) if transfer is None else np.abs(np.asarray(transfer)) ** 2
    if weight.shape != grid.shape:
        raise ValueError("transfer must be on the grid")
    return float(np.trapezoid(density * weight, grid))


def phase_noise_jitter(frequency, phase_noise, carrier, transfer=None, low=BAND_LOW, high=BAND_HIGH):
    """rms time error (s) of a carrier of single-sideband phase noise L(f)
    (1/Hz), through a transfer given as a function of offset."""
    if not (math.isfinite(carrier) and carrier > 0):
        raise ValueError("carrier must be finite and positive")
    grid = band_grid(low, high)
    density = 2 * density_on(grid, frequency, phase_noise) / (2 * math.pi * carrier) ** 2
    shape = None if transfer is None else transfer(grid)
    return math.sqrt(integrate(grid, density, shape))


def sampled_jitter(sigma, rate, transfer=None, low=BAND_LOW, high=BAND_HIGH):
    """rms time error (s) of a white time sequence of sigma (s rms) at rate
    (Hz), through a transfer. Its one-sided density is 2 sigma^2 / rate up
    to rate / 2."""
    if not (math.isfinite(sigma) and sigma >= 0) or not (math.isfinite(rate) and rate > 0):
        raise ValueError("sigma must be finite and not negative, rate finite and positive")
    if high > rate / 2 * (1 + 1e-9):
        raise ValueError("band reaches above half the sampling rate")
    grid = band_grid(low, high)
    density = np.full(grid.shape, 2 * sigma ** 2 / rate)
    shape = None if transfer is None else transfer(grid)
    return math.sqrt(integrate(grid, density, shape))


def sequence_jitter(sequence, rate, transfer=None, low=BAND_LOW, high=BAND_HIGH):
    """rms time error (s) of a time sequence (s) at rate, through a transfer,
    from its Hann-windowed periodogram."""
    sequence = _finite_array("sequence", sequence)
    frequency, density = periodogram(sequence, fs=rate, window="hann", detrend="constant",
                                     scaling="density")
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 8:
        raise ValueError("the sequence is too short for the band")
    weight = 1.0 if transfer is None else np.abs(transfer(frequency[inside])) ** 2
    return math.sqrt(float(np.sum(density[inside] * weight)) * (frequency[1] - frequency[0]))


def loop_transfers(kp, ki, loop_gain, rate, latency=LATENCY):
    """Reference-side transfer T and DCO-side error transfer 1 - T of the loop."""
    def reference_side(frequency):
        return closed_loop_transfer(frequency, kp, ki, loop_gain, latency, rate)

    def dco_side(frequency):
        return 1 - closed_loop_transfer(frequency, kp, ki, loop_gain, latency, rate)

    return reference_side, dco_side


def white_fm_phase_noise(period_jitter, carrier, frequency):
    """L(f) (1/Hz) of white frequency noise of period_jitter (s rms a period)."""
    frequency = np.asarray(frequency, dtype=float)
    return period_jitter ** 2 * carrier ** 3 / frequency ** 2


def equivalent_period_jitter(target, carrier, transfer, low=BAND_LOW, high=BAND_HIGH):
    """Period jitter of white frequency noise that gives target (s rms) through
    the transfer in the band."""
    if not (math.isfinite(target) and target >= 0):
        raise ValueError("target must be finite and not negative")
    grid = band_grid(low, high)
    unit = phase_noise_jitter(grid, white_fm_phase_noise(1.0, carrier, grid), carrier, transfer, low, high)
    return target / unit


def fine_step_sigma(fine_step, carrier, reference_period):
    """rms time error (s) a reference cycle that a first-order sigma-delta on
    the fine code leaves: its residue, uniform over one unit, times the time
    one unit moves the edge in a cycle."""
    for name, value in (("fine step", fine_step), ("carrier", carrier),
                        ("reference period", reference_period)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be finite and positive")
    return fine_step / carrier * reference_period / math.sqrt(12)


def quantization_error(thresholds, trim_step, subtracted, phase_lead, dither):
    """Conversion error (s) of a static phase lead: the code less the
    subtracted dither, read at the mean width of the codes taken, less the
    phase lead.

    thresholds are the phase leads (s) at which the code rises, trim_step (s)
    the phase lead that one dither code adds and subtracted the trim in codes
    that the logic takes off for one dither code.
    """
    thresholds = _finite_array("thresholds", thresholds)
    if np.any(np.diff(thresholds) < 0):
        raise ValueError("thresholds must not fall with the code")
    dither = np.asarray(dither)
    codes = np.searchsorted(thresholds, phase_lead + dither * trim_step, side="right")
    if np.any(codes < 1) or np.any(codes > thresholds.size - 1):
        raise ValueError("a dithered conversion of the phase lead saturates")
    widths = np.diff(thresholds)[codes - 1]
    width = codes.size / np.sum(1.0 / widths)
    centre = thresholds.size // 2
    middle = 0.5 * (thresholds[centre - 1] + thresholds[centre])
    return (codes - centre - dither * subtracted) * width - (phase_lead - middle)


# ----------------------------------------------------------------------
# Spur
# ----------------------------------------------------------------------
def largest_spur(edges, output_frequency, low=SPUR_FROM):
    """Largest tone (dBc) of the phase of a clock's edges above low, from the
    Hann-windowed time error. A tone of mean-square time error P puts each
    sideband at (2 pi f)^2 P / 2 of the carrier."""
    error, period = time_error(edges)
    frequency, density = periodogram(error, fs=1 / period, window="hann", detrend=False,
                                     scaling="density")
    resolution = frequency[1] - frequency[0]
    power = np.convolve(density, np.ones(5), mode="same") * resolution
    inside = np.nonzero(frequency >= low)[0]
    if inside.size < 8:
        raise ValueError("the record is too short for the spur search")
    peak = inside[np.argmax(power[inside])]
    level = (2 * math.pi * output_frequency) ** 2 * power[peak] / 2
    return 10 * math.log10(max(level, 1e-30)), float(frequency[peak])


# ----------------------------------------------------------------------
# Loop runs
# ----------------------------------------------------------------------
def plant_of(table):
    """The model's plant of a plant.json table, in the band the loop locked to."""
    band_map = BandMap(table["band_map"]["highest_hz"], table["band_map"]["coarse"], table["band_map"]["fine"])
    tdc = table["tdc"]
    return Plant(band_map, Tdc(tdc["mean_step_s"], 0.0, 32, tdc["trim_step_s"], tdc["thresholds_s"]),
                 table["reference_period_s"], table["divide_ratio"])


def loop_parameters(table, register, trim, **changes):
    """Parameters with the logic's rounded gains for the GAIN and TRIM that
    normalization wrote."""
    kp, ki = filter_gains(register)
    gain = register / 256
    step = table["tdc"]["mean_step_s"]
    settings = dict(reference_period=table["reference_period_s"], divide_ratio=table["divide_ratio"],
                    tdc_step=step, dither=True, dither_step=trim / 64 * step, gain=gain,
                    alpha_p=kp / gain, alpha_i=ki / gain, fraction_bits=LOGIC_FRACTION_BITS)
    settings.update(changes)
    return LoopParameters(**settings)


def locked_run(table, params, band, share, cycles=RECORD_CYCLES, settle=SETTLE_CYCLES, seed=NOISE_SEED):
    """Output edges in lock with the target moved by share of a fine step.

    The loop starts at the fractional code that meets the target, with no
    phase error, and the first settle cycles are dropped.
    """
    plant = plant_of(table)
    plant.coarse = band
    code = plant.dco.fine_code_at(band, plant.nominal)
    step = plant.dco.fine_step(band, int(math.floor(code)))
    plant.offset = share * step
    start = code + share
    fine = int(math.floor(start))
    params.fine_preset = float(fine)
    run = simulate(params, cycles, initial_integral=start - fine, output=True, seed=seed, plant=plant)
    edges = run.output_edges
    keep = edges >= run.reference_edges[settle]
    return edges[keep], run


def edge_figures(table, params, band, carrier):
    """Integrated jitter and largest spur of the output at every target share."""
    rows = []
    for share in TARGET_SHARES:
        edges, _ = locked_run(table, params, band, share)
        rows.append((share, integrated_jitter(edges), *largest_spur(edges, carrier / OUTPUT_DIVIDE)))
    return rows


def linear_contributors(table, register, loop_gain, band, trim, phase_noise, tdc_noise):
    """Contributors (s rms) of the linear white-noise check.

    phase_noise is a pair of offsets and the DCO's L(f), tdc_noise the rms
    timing noise of one conversion.
    """
    kp, ki = filter_gains(register)
    period = table["reference_period_s"]
    rate = 1 / period
    reference_side, dco_side = loop_transfers(kp, ki, loop_gain, rate)
    plant = plant_of(table)
    carrier = plant.nominal
    fine = int(math.floor(plant.dco.fine_code_at(band, carrier)))
    fine_step = plant.dco.fine_step(band, fine)

    # TDC quantization at static phase leads across the code the loop sits on
    tdc = table["tdc"]
    thresholds = np.asarray(tdc["thresholds_s"])
    centre = thresholds.size // 2
    dither = dither_sequence(RECORD_CYCLES)
    span = thresholds[centre] - thresholds[centre - 1]
    phase_leads = thresholds[centre - 1] + (np.arange(QUANTIZER_PHASES) + 0.5) / QUANTIZER_PHASES * span
    quantization = [sequence_jitter(quantization_error(thresholds, tdc["trim_step_s"], trim / 64, phase, dither),
                                    rate, reference_side) for phase in phase_leads]

    return {"DCO": phase_noise_jitter(*phase_noise, carrier, dco_side),
            "TDC noise": sampled_jitter(tdc_noise, rate, reference_side),
            "TDC quantization": math.sqrt(float(np.mean(np.square(quantization)))),
            "fine quantization": sampled_jitter(fine_step_sigma(fine_step, carrier, period), rate, dco_side)}


def total(contributors):
    return math.sqrt(sum(value ** 2 for value in contributors.values()))
