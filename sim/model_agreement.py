# ----------------------------------------------------------------------
# model_agreement.py    Loop model against the loop bench's runs
# ----------------------------------------------------------------------
from __future__ import annotations

import math
from typing import NamedTuple

import numpy as np

from model.loop import LoopRun, dither_sequence, simulate
from model.plant import FineTable, Plant, Tdc
from model.step_response import DECAY_LEVEL, logic_parameters
from rtl_params import reset_value

TRIM_CODE     = reset_value("TRIM_RESET")   # 1/64 step a dither code
ALIGN_MOVE    = 0.15           # steps, the first correction of the step is larger
DITHER_SEARCH = 256
RUN_DITHER_SEARCH = 32
JUDGED_CYCLES = 10             # fewest cycles from the first correction to the end of a run
TDC_CODES     = 32
LATENCY       = 2              # cycles from a conversion to the first phase error its fine code moves
LEAST_SWING   = 1.0            # steps a frequency step must move the phase error from its start
FINE_CODES    = 64
MID_BANK      = 32
AIM_MARGIN    = 2              # fine codes the model's run keeps clear of either end of the bank
AIM_RESOLUTION = 0.5           # steps
AIM_DITHERS   = range(8)       # dither positions tried, as the run's place is known only after it


class Agreement(NamedTuple):
    figure_pct:   float        # rms difference as a share of the step
    model:        np.ndarray   # phase error in steps, from the first judged conversion
    measured:     np.ndarray
    first:        int          # index of the first judged conversion in the run
    dither_start: int
    centre:       float        # phase error at the middle of code 16, steps
    step:         float        # initial phase error, steps


class PhaseStepAgreement(NamedTuple):
    figure_pct:   float        # rms difference over the rms of the run, from the first correction
    model:        np.ndarray   # phase error in steps, from the first judged conversion
    measured:     np.ndarray
    first:        int          # index of the first judged conversion in the run
    correction:   int          # cycle of the first correction, counted from the first judged one
    dither_start: int
    step:         float        # phase error at the first judged conversion, steps
    anchor_shift: float        # Hz added to the fine table to meet the whole deck
    centre:       float        # phase error at the middle of the thresholds' code 16, steps
    codes_read:   float        # share of the run's codes that the model's TDC reads alike


class FreqStepAgreement(NamedTuple):
    figure_pct:   float        # rms difference over the rms of the run, from the first correction
    model:        np.ndarray   # phase error in steps, from the first judged conversion
    measured:     np.ndarray
    first:        int          # index of the first judged conversion in the run
    correction:   int          # cycle of the first correction, counted from the first judged one
    dither_start: int
    start:        float        # phase error at the first judged conversion, steps
    swing:        float        # widest move of the run from its start in the window, steps
    anchor_shift: float        # Hz added to the fine table to meet the whole deck
    centre:       float        # phase error at the middle of the thresholds' code 16, steps
    codes_read:   float        # share of the run's codes that the model's TDC reads alike


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------
def _trajectory(name, values) -> np.ndarray:
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError(f"{name} trajectory needs two or more cycles")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} trajectory holds NaN or infinite points")
    return values


def _pair(model, measured) -> tuple[np.ndarray, np.ndarray]:
    model = _trajectory("model", model)
    measured = _trajectory("measured", measured)
    if model.size != measured.size:
        raise ValueError(f"model has {model.size} cycles and the run {measured.size}")
    return model, measured


def settling_error_pct(model, measured, step: float) -> float:
    """Rms difference of two phase-error trajectories as a percentage of the step."""
    model, measured = _pair(model, measured)
    if not math.isfinite(step) or step == 0:
        raise ValueError("step must be finite and nonzero")
    return 100 * math.sqrt(np.mean((model - measured) ** 2)) / abs(step)


def first_move(trajectory, threshold: float = ALIGN_MOVE) -> int:
    """First cycle that lies further than threshold from the first one."""
    trajectory = _trajectory("phase error", trajectory)
    moved = np.nonzero(np.abs(trajectory - trajectory[0]) > threshold)[0]
    if moved.size == 0:
        raise ValueError("the phase error never moves from its start")
    return int(moved[0])


def judged_window(measured, shortest: int = JUDGED_CYCLES) -> int:
    """Cycle of the first correction, where the phase-step window opens.

    measured starts at the first judged conversion, whose phase error is the
    step. The window runs from the first cycle that the correction moves to
    the end of the run, and the run counts as settled there only if its
    phase error has fallen past 1/e of the step inside the window.
    """
    measured = _trajectory("measured", measured)
    if measured[0] == 0:
        raise ValueError("the run starts with no phase error")
    start = first_move(measured)
    if measured.size - start < shortest:
        raise ValueError(f"only {measured.size - start} cycles from the first correction, "
                         f"{shortest} needed")
    if not np.any(measured[start:] / measured[0] <= DECAY_LEVEL):
        raise ValueError("the run's phase error never falls past 1/e of its start")
    return start


def phase_step_error_pct(model, measured) -> float:
    """Rms difference over the rms of the measured phase error on the window, in percent.

    Both trajectories start at the first judged conversion, in the same units.
    """
    model, measured = _pair(model, measured)
    start = judged_window(measured)
    difference = math.sqrt(np.mean((model[start:] - measured[start:]) ** 2))
    return 100 * difference / math.sqrt(np.mean(measured[start:] ** 2))


def freq_step_window(measured, correction: int = LATENCY, least: float = LEAST_SWING,
                     shortest: int = JUDGED_CYCLES) -> int:
    """Cycle of the first correction, where the frequency-step window opens.

    measured starts at the first judged conversion, near zero phase error,
    and drifts from there before the fine code acts, so the window opens
    at the given correction cycle instead of the first move. The run must
    hold shortest cycles from there and move least steps from its start.
    """
    measured = _trajectory("measured", measured)
    if not 0 < correction < measured.size:
        raise ValueError(f"the first correction at cycle {correction} lies outside the run")
    if measured.size - correction < shortest:
        raise ValueError(f"only {measured.size - correction} cycles from the first correction, "
                         f"{shortest} needed")
    if np.max(np.abs(measured[correction:] - measured[0])) < least:
        raise ValueError(f"the run's phase error never moves from its start by {least:g} or "
                         f"more steps")
    return correction


def freq_step_error_pct(model, measured, correction: int = LATENCY) -> float:
    """Rms difference over the rms of the measured phase error on the window, in percent."""
    model, measured = _pair(model, measured)
    start = freq_step_window(measured, correction)
    difference = math.sqrt(np.mean((model[start:] - measured[start:]) ** 2))
    return 100 * difference / math.sqrt(np.mean(measured[start:] ** 2))


# ----------------------------------------------------------------------
# Run and plant
# ----------------------------------------------------------------------
def first_judged(fine) -> int:
    """Conversion that sets the first fine code away from the preset."""
    fine = np.asarray(fine)
    moved = np.nonzero(fine != fine[0])[0]
    if moved.size == 0 or moved[0] < 1:
        raise ValueError("the fine code never moves from the preset")
    return int(moved[0]) - 1


def find_dither_start(dither, search: int = DITHER_SEARCH) -> int:
    """Position in the dither sequence of the first code given."""
    dither = np.asarray(dither, dtype=np.int64)
    if dither.size < 16:
        raise ValueError("16 or more dither codes are needed to place the sequence")
    sequence = dither_sequence(search + dither.size)
    starts = [start for start in range(search)
              if np.array_equal(sequence[start:start + dither.size], dither)]
    if len(starts) != 1:
        raise ValueError(f"the run's dither codes fit {len(starts)} positions of the sequence")
    return starts[0]


def tdc_centre(lead, code, dither, trim: float = TRIM_CODE / 64) -> float:
    """Middle of code 16 for equal codes that read most of the run's conversions right.

    lead is the phase error of each conversion and trim the stop shift of
    one dither code, both in steps. Of the offsets that agree with the most
    conversions, the middle of the widest span is taken.
    """
    lead = _trajectory("lead", lead)
    code = np.asarray(code, dtype=float)
    dither = np.asarray(dither, dtype=float)
    if code.shape != lead.shape or dither.shape != lead.shape:
        raise ValueError("lead, code and dither differ in length")
    inside = (code > 0) & (code < 32)
    if np.count_nonzero(inside) < 2:
        raise ValueError("too few conversions inside the TDC range")
    low = (code - 16 - lead - dither * trim)[inside]
    high = low + 1
    edges = np.unique(np.concatenate([low, high]))
    middles = (edges[:-1] + edges[1:]) / 2
    counts = np.array([np.count_nonzero((low <= point) & (point < high)) for point in middles])
    best = np.nonzero(counts == counts.max())[0]
    runs = np.split(best, np.nonzero(np.diff(best) > 1)[0] + 1)
    widest = max(runs, key=lambda run: edges[run[-1] + 1] - edges[run[0]])
    return 0.5 - float((edges[widest[0]] + edges[widest[-1] + 1]) / 2)


def run_dither_position(dither, first: int) -> int:
    """Place in the dither sequence of a whole-deck run's conversion first.

    The run's first conversion comes before the dither generator leaves its
    reset value, so the sequence is placed from the second conversion on,
    among the first RUN_DITHER_SEARCH positions, as a run from reset starts
    near the sequence's beginning. Where several positions fit, they give the
    same codes over the whole run, and the earliest is taken.
    """
    if first < 1:
        raise ValueError("the first judged conversion is the run's first, before the dither starts")
    codes = np.asarray(dither, dtype=np.int64)[1:]
    if codes.size < 12:
        raise ValueError("12 or more dither codes are needed to place the sequence")
    sequence = dither_sequence(RUN_DITHER_SEARCH + codes.size)
    starts = [start for start in range(RUN_DITHER_SEARCH)
              if np.array_equal(sequence[start:start + codes.size], codes)]
    if not starts:
        raise ValueError("the run's dither codes fit no position near the sequence's beginning")
    return starts[0] + first - 1


def fine_frequencies(codes, table, fine_codes: int = 64) -> np.ndarray:
    """DCO frequency of every fine code, linear between the measured points."""
    codes = np.asarray(codes, dtype=float)
    table = np.asarray(table, dtype=float)
    if codes.shape != table.shape or codes.size < 2 or np.any(np.diff(codes) <= 0):
        raise ValueError("fine table needs rising codes and a frequency for each")
    return np.interp(np.arange(fine_codes + 1), codes, table)


def anchored_frequencies(codes, table, anchor_code: float, anchor_hz: float) -> np.ndarray:
    """Fine table moved, slope kept, to pass through the whole deck's frequency at one code."""
    frequency = fine_frequencies(codes, table)
    if not 0 <= anchor_code <= frequency.size - 1:
        raise ValueError(f"anchor code {anchor_code} is outside the fine bank")
    if not math.isfinite(anchor_hz) or anchor_hz <= 0:
        raise ValueError("anchor frequency must be finite and positive")
    return frequency + (anchor_hz - np.interp(anchor_code, np.arange(frequency.size), frequency))


def threshold_tdc(thresholds, tdc_step: float, trim_step: float) -> Tdc:
    """Model TDC from the skews (fb - ref, s) below which each tap reads high.

    The model's threshold c is the lead (ref - fb) at which the code rises
    from c to c + 1, where tap c goes high, so it is -thresholds[c]. The
    skews fall with the tap, and thresholds that rise were given as leads.
    trim_step is the skew by which one dither code moves every code.
    """
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (TDC_CODES,) or not np.all(np.isfinite(thresholds)):
        raise ValueError(f"the TDC needs {TDC_CODES} finite thresholds")
    if np.any(np.diff(thresholds) > 0):
        raise ValueError("TDC thresholds must fall with the tap, as fb - ref skews")
    if not math.isfinite(trim_step):
        raise ValueError("trim step must be finite")
    return Tdc(tdc_step, codes=TDC_CODES, trim_step=trim_step, thresholds=-thresholds)


# ----------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------
def model_run(register: int, frequency, tdc: Tdc, fine_preset: int, initial_lead: float,
              cycles: int, dither_start: int = 0, reference_period: float = 10e-9,
              divide_ratio: int = 32, kp_scale: float = 1.0, ki_scale: float = 1.0,
              plant_scale: float = 1.0) -> LoopRun:
    """Edge-by-edge run of the logic's filter on a fine table and a TDC.

    frequency holds the DCO frequency of every fine code and initial_lead
    the reference minus feedback time at the first conversion, in seconds.
    The scales multiply the proportional gain, the integral gain and the
    fall of frequency with the fine code about the preset.
    """
    frequency = np.asarray(frequency, dtype=float)
    frequency = frequency[fine_preset] + plant_scale * (frequency - frequency[fine_preset])
    target = divide_ratio / reference_period
    fine_step = (frequency[0] - frequency[-1]) / (frequency.size - 1)
    params = logic_parameters(register, fine_step, tdc.step, target, reference_period,
                              fine_preset=fine_preset,
                              dither_start=dither_start)
    params.alpha_p *= kp_scale
    params.alpha_i *= ki_scale
    plant = Plant(FineTable(frequency), tdc, reference_period, divide_ratio)
    return simulate(params, cycles, initial_phase_error=initial_lead, plant=plant)


def model_phase_error(register: int, codes, table, tdc_step: float, fine_preset: int,
                      initial_steps: float, cycles: int, dither_start: int = 0,
                      centre: float = 0.0, reference_period: float = 10e-9,
                      divide_ratio: int = 32, kp_scale: float = 1.0, ki_scale: float = 1.0,
                      plant_scale: float = 1.0) -> np.ndarray:
    """Phase error in steps at each conversion of the model with equal TDC codes.

    centre is the phase error at the middle of code 16, in steps.
    """
    tdc = Tdc(tdc_step, (0.5 - centre) * tdc_step, TDC_CODES, TRIM_CODE / 64 * tdc_step)
    run = model_run(register, fine_frequencies(codes, table), tdc, fine_preset,
                    initial_steps * tdc_step, cycles, dither_start, reference_period,
                    divide_ratio, kp_scale, ki_scale, plant_scale)
    return (run.reference_edges - run.feedback_edges) / tdc_step


def model_phase_step(register: int, frequency, tdc: Tdc, lock_skew: float, tdc_step: float,
                     fine_preset: int, initial_steps: float, cycles: int,
                     dither_start: int = 0, reference_period: float = 10e-9,
                     divide_ratio: int = 32, **scales) -> np.ndarray:
    """Phase error at each conversion of the model, in steps as the loop bench gives it.

    The phase error is (ref + lock_skew - fb) / tdc_step, zero with the
    feedback edge at lock_skew from the reference.
    """
    run = model_run(register, frequency, tdc, fine_preset, initial_steps * tdc_step - lock_skew,
                    cycles, dither_start, reference_period, divide_ratio, **scales)
    return (run.reference_edges - run.feedback_edges + lock_skew) / tdc_step


# ----------------------------------------------------------------------
# Settling run
# ----------------------------------------------------------------------
def settling_agreement(figures: dict, register: int, codes, table, tdc_step: float,
                       fine_preset: int, reference_period: float = 10e-9,
                       divide_ratio: int = 32, in_run_centre: bool = True,
                       initial_steps: float | None = None) -> Agreement:
    """The model's step response against the settling run's cycle figures.

    figures holds per conversion the TDC code, the dither, the fine code
    after it and the phase error from the edges (true_error, in steps).
    Cycle 0 is the first conversion that the filter takes, and the step is
    the run's phase error there unless initial_steps is given. With
    in_run_centre, code 16 is placed where the run's own conversions put it
    instead of at zero phase error.
    """
    for key in ("code", "dither", "fine", "true_error"):
        if key not in figures:
            raise ValueError(f"settling figures hold no {key}")
    measured_all = _trajectory("measured", figures["true_error"])
    first = first_judged(figures["fine"])
    measured = measured_all[first:]
    if measured.size < 16:
        raise ValueError(f"only {measured.size} cycles after the first judged conversion")
    start = find_dither_start(np.asarray(figures["dither"])[first:])
    centre = 0.0
    if in_run_centre:
        centre = tdc_centre(measured_all, figures["code"], figures["dither"])
    step = measured[0] if initial_steps is None else initial_steps
    model = model_phase_error(register, codes, table, tdc_step, fine_preset, step,
                              measured.size, start, centre, reference_period, divide_ratio)

    # The first correction must show in the same cycle of both.
    model_move, run_move = first_move(model), first_move(measured_all)
    if model_move != run_move - first:
        raise ValueError(f"the model first moves at cycle {model_move} and the run at "
                         f"{run_move - first}")
    return Agreement(settling_error_pct(model, measured, step), model, measured, first,
                     start, centre, float(step))


# ----------------------------------------------------------------------
# Whole-deck phase-step runs
# ----------------------------------------------------------------------
def _deck_figures(figures: dict, kind: str, fine_code: int, named: str) -> None:
    for key in ("code", "dither", "fine", "true_error"):
        if key not in figures:
            raise ValueError(f"{kind} figures hold no {key}")
    if len({len(figures[key]) for key in ("code", "dither", "fine", "true_error")}) != 1:
        raise ValueError("code, dither, fine and true_error differ in length")
    if int(figures["fine"][0]) != fine_code:
        raise ValueError(f"the run starts at fine code {figures['fine'][0]}, not {named} "
                         f"{fine_code}")


def _deck_plant(codes, table, anchor_code: float, anchor_hz: float, thresholds,
                trim_step: float, lock_skew: float, tdc_step: float):
    """Model TDC, code 16's centre in steps, anchored fine table and its shift."""
    tdc = threshold_tdc(thresholds, tdc_step, trim_step)
    lead_low, lead_high = tdc.thresholds[15], tdc.thresholds[16]
    if not lead_low <= -lock_skew < lead_high:
        raise ValueError(f"lock_skew {lock_skew * 1e12:.2f} ps lies outside the thresholds' "
                         f"code 16")
    centre = (lock_skew + (lead_low + lead_high) / 2) / tdc_step
    frequency = anchored_frequencies(codes, table, anchor_code, anchor_hz)
    shift = float(frequency[0] - fine_frequencies(codes, table)[0])
    return tdc, centre, frequency, shift


def _codes_read(tdc: Tdc, code, measured, dither, tdc_step: float, lock_skew: float) -> float:
    """Share of the run's codes that the model's TDC reads from the run's own edges."""
    read = [tdc.code(lead, int(value)) for lead, value in
            zip(np.asarray(measured) * tdc_step - lock_skew, dither)]
    return float(np.mean(np.asarray(read) == np.asarray(code)))


def phase_step_agreement(figures: dict, register: int, anchor_code: float, anchor_hz: float,
                         codes, table, thresholds, trim_step: float, lock_skew: float,
                         tdc_step: float, fine_preset: int, reference_period: float = 10e-9,
                         divide_ratio: int = 32, **scales) -> PhaseStepAgreement:
    """The model against one closed-loop run of the whole transistor deck.

    figures are the run's cycle figures: per conversion the TDC code, the
    dither, the fine code in force after it and the phase error from the
    edges (true_error, in steps of tdc_step, zero with fb at lock_skew from
    ref). Cycle 0 is the first judged conversion, and the model starts there
    from the run's phase error, the fine preset and the run's place in the
    dither sequence. Its fine table is codes and table moved to pass
    through anchor_hz at anchor_code, and its TDC is threshold_tdc of the
    thresholds and trim_step, so code 16 is never fitted to the run.
    scales are kp_scale, ki_scale and plant_scale of model_run.
    """
    _deck_figures(figures, "phase-step", fine_preset, "the preset")
    tdc, centre, frequency, shift = _deck_plant(codes, table, anchor_code, anchor_hz, thresholds,
                                                trim_step, lock_skew, tdc_step)

    # run from the first judged conversion
    measured_all = _trajectory("measured", figures["true_error"])
    first = first_judged(figures["fine"])
    measured = measured_all[first:]
    dither = np.asarray(figures["dither"])[first:]
    start = run_dither_position(figures["dither"], first)
    model = model_phase_step(register, frequency, tdc, lock_skew, tdc_step, fine_preset,
                             measured[0], measured.size, start, reference_period,
                             divide_ratio, **scales)

    # The first correction must show in the same cycle of both.
    model_move, run_move = first_move(model), first_move(measured)
    if model_move != run_move:
        raise ValueError(f"the model first moves at cycle {model_move} and the run at {run_move}")
    figure = phase_step_error_pct(model, measured)
    inside_bank(figures["fine"], first)
    codes_read = _codes_read(tdc, np.asarray(figures["code"])[first:], measured, dither,
                             tdc_step, lock_skew)
    return PhaseStepAgreement(figure, model, measured, first, run_move, start,
                              float(measured[0]), shift, centre, codes_read)


def inside_bank(fine, first: int, fine_codes: int = FINE_CODES) -> tuple[int, int]:
    """Lowest and highest fine code from the first judged conversion on, which
    set the phase error over the whole window.

    A code at either end of the bank clamps the response, and there the
    figure loses its sensitivity to the gain, so such a run is refused.
    """
    window = np.asarray(fine)[first:]
    low, high = int(window.min()), int(window.max())
    if low <= 0 or high >= fine_codes:
        raise ValueError(f"the fine code reaches {low if low <= 0 else high} inside the window, "
                         f"the end of the bank")
    return low, high


# ----------------------------------------------------------------------
# Band and step of the phase-step runs
# ----------------------------------------------------------------------
def recentre_neighbour(band: int, lock_code: float, bands: int = 128) -> int | None:
    """Neighbour of band toward which the logic's re-centring would step."""
    neighbour = band + 1 if lock_code > MID_BANK else band - 1
    return neighbour if 0 <= neighbour < bands else None


def nearest_mid_bank(lock_codes: dict) -> int:
    """Band whose lock code lies nearest mid-bank, of those that reach the target.

    lock_codes maps each band to its fine code at the target, or None where
    the band's table does not reach it.
    """
    reaching = {band: code for band, code in lock_codes.items() if code is not None}
    if not reaching:
        raise ValueError(f"no band of {sorted(lock_codes)} reaches the target")
    return min(reaching, key=lambda band: (abs(reaching[band] - MID_BANK), band))


def run_band(plans: dict, margin: int = AIM_MARGIN) -> int:
    """Band for one phase-step run.

    plans maps each band to its lock code and the lowest and highest fine code
    of the model's run there. Of the bands whose run keeps the fine code margin
    codes inside the bank, the one whose lock code lies nearest mid-bank is
    taken, else the one that leaves the most room.
    """
    if not plans:
        raise ValueError("no band to run the phase step in")
    inside = [band for band, (_, (low, high)) in plans.items()
              if low >= margin and high <= FINE_CODES - margin]
    if inside:
        return min(inside, key=lambda band: (abs(plans[band][0] - MID_BANK), band))
    return max(sorted(plans), key=lambda band: min(plans[band][1][0], FINE_CODES - plans[band][1][1]))


def fine_excursion(register: int, frequency, tdc: Tdc, lead: float, fine_preset: int,
                   cycles: int, dithers=AIM_DITHERS) -> tuple[int, int]:
    """Lowest and highest fine code of the model's runs from lead over the dither positions."""
    low, high = FINE_CODES, 0
    for start in dithers:
        run = model_run(register, frequency, tdc, fine_preset, lead, cycles, start)
        low, high = min(low, int(run.fine_code.min())), max(high, int(run.fine_code.max()))
    return low, high


def step_aim(register: int, frequency, tdc: Tdc, lock_skew: float, tdc_step: float,
             fine_preset: int, sense: int, cycles: int, aim: float, least: float,
             margin: int = AIM_MARGIN) -> tuple[float, tuple[int, int]]:
    """Largest phase step from aim down to least whose model run keeps the fine code
    margin codes inside the bank, and that run's code range.

    sense is +1 for a feedback edge early and -1 for late. Where even least
    reaches the margin, least is returned, and the run itself is judged.
    """
    if least > aim:
        raise ValueError(f"the least step {least:g} exceeds the aim {aim:g}")
    for steps in np.arange(aim, least - 1e-9, -AIM_RESOLUTION):
        lead = sense * steps * tdc_step - lock_skew
        low, high = fine_excursion(register, frequency, tdc, lead, fine_preset, cycles)
        if low >= margin and high <= FINE_CODES - margin:
            return float(steps), (low, high)
    return float(least), (low, high)


# ----------------------------------------------------------------------
# Whole-deck frequency-step run
# ----------------------------------------------------------------------
def freq_step_agreement(figures: dict, register: int, anchor_code: float, anchor_hz: float,
                        codes, table, thresholds, trim_step: float, lock_skew: float,
                        tdc_step: float, start_code: int, reference_period: float = 10e-9,
                        divide_ratio: int = 32, **scales) -> FreqStepAgreement:
    """The model against a whole-deck run started in phase at a fine code off the preset.

    figures are the run's cycle figures, as phase_step_agreement takes them,
    and start_code is the fine code that the logic starts from. The model
    starts at the first judged conversion from the run's phase error, the
    fine code in force there and the run's place in the dither sequence, on
    the anchored fine table and the thresholds' TDC, and the window runs
    from the first correction to the end of the run.
    """
    _deck_figures(figures, "frequency-step", start_code, "the start code")
    tdc, centre, frequency, shift = _deck_plant(codes, table, anchor_code, anchor_hz, thresholds,
                                                trim_step, lock_skew, tdc_step)

    # run from the first judged conversion
    measured_all = _trajectory("measured", figures["true_error"])
    first = first_judged(figures["fine"])
    fine_code = int(figures["fine"][first])
    measured = measured_all[first:]
    dither = np.asarray(figures["dither"])[first:]
    start = run_dither_position(figures["dither"], first)

    # The model holds its start in DCO cycles at the target frequency and reads it
    # at the start code's, so the lead is scaled to start where the run starts.
    lead = ((measured[0] * tdc_step - lock_skew) * frequency[fine_code]
            * reference_period / divide_ratio)
    run = model_run(register, frequency, tdc, fine_code, lead, measured.size, start,
                    reference_period, divide_ratio, **scales)
    model = (run.reference_edges - run.feedback_edges + lock_skew) / tdc_step

    figure = freq_step_error_pct(model, measured, LATENCY)
    swing = float(np.max(np.abs(measured[LATENCY:] - measured[0])))
    codes_read = _codes_read(tdc, np.asarray(figures["code"])[first:], measured, dither,
                             tdc_step, lock_skew)
    return FreqStepAgreement(figure, model, measured, first, LATENCY, start,
                             float(measured[0]), swing, shift, centre, codes_read)
