"""Behavioural model of the LO: tuning law, phase response to a pulse, locking, I/Q and calibration."""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import least_squares

from appiqo import blockbench, calibration, measure, runs
from appiqo.post import RING_TAP, differential, emit
from appiqo.session import FIXTURE, INCLUDES, RING_SAVED, ROOT, Session, new_folder

EXTRACTED = ROOT / "build/extracted/ring_core_merged.spice"  # the Makefile's rule writes it

F_LO_HZ = measure.F_LO_HZ
T_NOMINAL = 27.0

# BLOCK RUNS
TUNING_CODES = (64, 96, 127, 32, 0)  # read in this order from the fixture's code 64
# The readings only fit the law that picks the model's code, so they settle to a SAR trial's tolerance;
# the code's own frequency is then read to measure.SETTLE_TOLERANCE_HZ.
TUNING_TOLERANCE_HZ = runs.SAR_TOLERANCE_HZ
RAMP_TEMPERATURES = (-40.0, 27.0, 85.0)
PRC_PULSES = 28
PRC_SPACING = 3                      # reference periods from one pulse to the next
RELAX_NS = 3.0                       # ring settles after a pulse before its phase is read again
BEFORE_NS = 6.0                      # window before a pulse that sets the ring's phase
PRC_HARMONICS = 4
MAX_PHASE_GAP_DEG = 75.0
MAX_FIT_ERROR = 0.004                # relative, f(code) fit against its own readings

# CALIBRATION ON THE MODEL
COUNT_SEED = 2013
CORNER_GAPS = 6                      # as the corners bench tracks on transistors
RAMP_GAPS = 126                      # one gap a kelvin from -40 to 85 C
BAND_HZ = runs.BAND_HZ

# TRANSISTOR SEARCH
HALF_WIDTH_HZ = 1.0e6
RESOLUTION_HZ = 2.0e6
PER_SIDE = 2

# REFERENCE PHASE NOISE
# onsemi NBVSPA013 212 MHz LVDS VCXO datasheet, Table 7 (phase noise performance), typical values.
# No 300 MHz part with a tabulated profile was found, so this 212 MHz profile stands in unscaled.
REFERENCE_NOISE = ((100.0, -82.0), (1e3, -110.0), (10e3, -122.0), (100e3, -123.0), (1e6, -132.0))


class ModelError(ValueError):
    pass


# TUNING LAW

class Law(NamedTuple):
    """f(code) = f64 ((code + share) / (64 + share))^exponent at one temperature."""
    f64_hz: float
    share: float                # fixed tail current in DAC units
    exponent: float

    def __call__(self, code):
        return self.f64_hz * ((code + self.share) / (64.0 + self.share)) ** self.exponent


class Tuning(NamedTuple):
    """f(code, T): a law at each fitted temperature, interpolated in T by the Lagrange polynomial through them.

    One temperature gives a law at that temperature alone, and the model refuses any other.
    """
    temperatures: tuple
    laws: tuple

    def __call__(self, code, temperature=None):
        if temperature is None:
            temperature = self.temperatures[0]
        low, high = min(self.temperatures), max(self.temperatures)
        if not low - 1e-6 <= temperature <= high + 1e-6:
            raise ModelError(f"f(code, T) was fitted from {low:g} to {high:g} C, not at {temperature:g} C")
        code = np.asarray(code, dtype=float)
        if np.any(code < 0) or np.any(code > calibration.CODE_MAX):
            raise ModelError(f"code outside 0 to {calibration.CODE_MAX}")
        value = 0.0
        for index, (at, law) in enumerate(zip(self.temperatures, self.laws)):
            weight = 1.0
            for other_index, other in enumerate(self.temperatures):
                if other_index != index:
                    weight *= (temperature - other) / (at - other)
            value = value + weight * law(code)
        return float(value) if np.ndim(value) == 0 else value


def fit_law(codes, frequencies):
    """Least-squares fit of one law, in relative error; a reading missed by over MAX_FIT_ERROR raises ModelError."""
    reference = float(np.median(frequencies))

    def error(params):
        return Law(params[0] * reference, params[1], params[2])(codes) / frequencies - 1.0

    result = least_squares(error, [1.0, 100.0, 0.5], bounds=([0.1, 1.0, 0.05], [10.0, 2000.0, 2.0]),
                           x_scale=[1.0, 100.0, 0.5])
    worst = float(np.max(np.abs(result.fun)))
    if not result.success or worst > MAX_FIT_ERROR:
        raise ModelError(f"the tuning law misses a reading by {worst:.2%}, more than {MAX_FIT_ERROR:.1%}")
    return Law(float(result.x[0] * reference), float(result.x[1]), float(result.x[2]))


def fit_tuning(codes, temperatures, frequencies_hz):
    """f(code, T) from free-running readings at up to three temperatures, four codes or more at each."""
    codes = np.asarray(codes, dtype=float)
    temperatures = np.asarray(temperatures, dtype=float)
    frequencies = np.asarray(frequencies_hz, dtype=float)
    if not codes.shape == temperatures.shape == frequencies.shape or codes.ndim != 1:
        raise ModelError("codes, temperatures and frequencies must be 1-D arrays of one length")
    if not (np.all(np.isfinite(frequencies)) and np.all(frequencies > 0)):
        raise ModelError("every frequency must be a finite positive number")
    if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes > calibration.CODE_MAX):
        raise ModelError(f"codes must be whole numbers from 0 to {calibration.CODE_MAX}")
    if not np.all(np.isfinite(temperatures)):
        raise ModelError("every temperature must be finite")
    distinct = sorted(set(temperatures.tolist()))
    if len(distinct) > 3:
        raise ModelError("the tuning law takes at most three temperatures")
    laws = []
    for temperature in distinct:
        here = temperatures == temperature
        if len(set(codes[here].tolist())) < 4:
            raise ModelError(f"at least four distinct codes are needed at {temperature:g} C")
        laws.append(fit_law(codes[here], frequencies[here]))
    return Tuning(tuple(distinct), tuple(laws))


# PHASE RESPONSE

class PhaseResponse(NamedTuple):
    """Phase step of the ring per pulse against its phase at the reference edge, both in radians.

    PRC(theta) = c0 + sum over h of (a_h cos h theta + b_h sin h theta). A positive step advances
    the ring. Phase 0 is a rising crossing of the differential tap of stage 2.
    """
    c0: float
    cosines: tuple
    sines: tuple

    def __call__(self, theta, strength=1.0):
        theta = np.asarray(theta, dtype=float)
        value = np.full(theta.shape, self.c0)
        for h, (a, b) in enumerate(zip(self.cosines, self.sines), start=1):
            value = value + a * np.cos(h * theta) + b * np.sin(h * theta)
        return strength * value

    def slope(self, theta, strength=1.0):
        theta = np.asarray(theta, dtype=float)
        value = np.zeros(theta.shape)
        for h, (a, b) in enumerate(zip(self.cosines, self.sines), start=1):
            value = value - h * a * np.sin(h * theta) + h * b * np.cos(h * theta)
        return strength * value


def fit_phase_response(phases, steps, harmonics=PRC_HARMONICS):
    """Fourier fit of measured phase steps; the phases must cover the cycle without a gap over MAX_PHASE_GAP_DEG."""
    phases = np.asarray(phases, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if phases.shape != steps.shape or phases.ndim != 1:
        raise ModelError("phases and steps must be 1-D arrays of one length")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(steps))):
        raise ModelError("phases and steps must be finite")
    if phases.size < 2 * harmonics + 3:
        raise ModelError(f"{phases.size} pulses cannot fit {harmonics} harmonics")
    if np.any(np.abs(steps) >= math.pi):
        raise ModelError("a phase step of half a cycle or more cannot be told from a slip")
    wrapped = np.sort(np.mod(phases, 2 * math.pi))
    gaps = np.diff(np.concatenate((wrapped, [wrapped[0] + 2 * math.pi])))
    if gaps.max() > math.radians(MAX_PHASE_GAP_DEG):
        raise ModelError(f"the pulses leave a gap of {math.degrees(gaps.max()):.0f} degrees in phase")
    columns = [np.ones_like(phases)]
    for h in range(1, harmonics + 1):
        columns += [np.cos(h * phases), np.sin(h * phases)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), steps, rcond=None)
    return PhaseResponse(float(coefficients[0]), tuple(coefficients[1::2]), tuple(coefficients[2::2]))


# LOCKING

def lock_edges(prc, strength=1.0, f_lo_hz=F_LO_HZ, points=8192):
    """Detuning f_LO - f_free at the two edges of the locking range, in Hz (low edge negative).

    Per reference period the ring's phase at the edge follows
        theta[n+1] = theta[n] + 2 pi 3 (f_free / f_LO - 1) + s PRC(theta[n]),
    whose fixed point needs s PRC(theta*) = 6 pi (f_LO - f_free) / f_LO and is stable while
    -2 < s PRC'(theta*) < 0. The locked detunings are the images of the stable arcs, and the range is
    the interval among them that holds zero detuning.
    """
    theta = np.linspace(0.0, 2 * math.pi, points, endpoint=False)
    detuning = f_lo_hz * prc(theta, strength) / (6 * math.pi)
    slope = prc.slope(theta, strength)
    stable = (slope < 0) & (slope > -2)
    if not np.any(stable):
        raise ModelError("the phase response has no stable fixed point at any detuning")
    if np.all(stable):
        raise ModelError("the phase response is stable over the whole cycle, which a periodic curve cannot be")

    # STABLE ARCS
    start = int(np.flatnonzero(~stable)[0])
    order = np.roll(np.arange(points), -start)
    intervals = []
    current = []
    for index in order:
        if stable[index]:
            current.append(detuning[index])
        elif current:
            intervals.append((min(current), max(current)))
            current = []
    if current:
        intervals.append((min(current), max(current)))

    # MERGED RANGE ABOUT ZERO
    intervals.sort()
    merged = [list(intervals[0])]
    for low, high in intervals[1:]:
        if low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    for low, high in merged:
        if low <= 0.0 <= high:
            return float(low), float(high)
    raise ModelError("the ring does not lock at its own frequency with this phase response")


def iq_error_deg(offset_hz, f_lo_hz=F_LO_HZ):
    """I/Q error estimate of a locked ring detuned by offset_hz = f_LO - f_free.

    The pulse corrects only stage 1, so stages 3 and 4, which lie between the I and Q taps, keep
    the free-running delay of an eighth of 1/f_free each. Q then lags I by 90 f_LO / f_free degrees.
    """
    f_free = f_lo_hz - np.asarray(offset_hz, dtype=float)
    return 90.0 * (f_lo_hz / f_free - 1.0)


def band_margin_hz(edges, target_count=None, band_hz=BAND_HZ, f_lo_hz=F_LO_HZ):
    """Smallest distance from the resting band about the loop's target to an edge of the locking range."""
    offset = f_lo_hz - calibration.target_frequency(target_count)
    low, high = edges
    return min(high - (offset + band_hz), (offset - band_hz) - low)


def centred_target_count(edges, f_lo_hz=F_LO_HZ):
    """Target count that puts the loop's target nearest the centre of the locking range."""
    centre = 0.5 * (edges[0] + edges[1])
    return int(round((f_lo_hz - centre) / measure.COUNT_LSB_HZ))


# CALIBRATION ON THE MODEL

def model_counts(tuning, temperature_of_step, seed=COUNT_SEED):
    """count(code, step) as the logic reads it, with a random counting phase from a fixed seed."""
    generator = np.random.default_rng(seed)

    def count(code, step):
        return measure.lo_count(tuning(code, temperature_of_step(step)), float(generator.random()))
    return count


def calibrate(tuning, temperature, gaps=CORNER_GAPS, seed=COUNT_SEED):
    """SAR and tracking of appiqo.calibration.track on the model at one temperature."""
    return calibration.track(model_counts(tuning, lambda step: temperature, seed), gaps=gaps)


class Ramp(NamedTuple):
    temperatures: list          # at each gap
    codes: list                 # after each gap's decision
    detuning_hz: list           # resting ring at each gap, from the target frequency
    moves_after_convergence: int
    worst_detuning_hz: float    # after convergence


def ramp(tuning, t_from=-40.0, t_to=85.0, gaps=RAMP_GAPS, seed=COUNT_SEED):
    """Start-up SAR at t_from, then one tracking gap per step of a linear ramp to t_to."""
    sar_steps = calibration.CODE_BITS

    def temperature_of_step(step):
        gap = max(0, step - sar_steps)
        return t_from + (t_to - t_from) * gap / (gaps - 1)

    tracked = calibration.track(model_counts(tuning, temperature_of_step, seed), gaps=gaps)
    target = calibration.target_frequency()
    temperatures = [temperature_of_step(sar_steps + gap) for gap in range(gaps)]
    codes = tracked.codes[1:]
    detuning = [tuning(code, temperature) - target for code, temperature in zip(codes, temperatures)]
    if tracked.converged_gap is None:
        raise ModelError("the loop never rests on the model during the ramp")
    settled = detuning[tracked.converged_gap:]
    return Ramp(temperatures, codes, detuning, tracked.changes_after_convergence,
                float(max(settled, key=abs)))


# PHASE NOISE

def lo_phase_noise(reference=REFERENCE_NOISE, harmonic=measure.HARMONIC):
    """Estimate of the locked LO's phase noise: the reference's plus 20 log10(3) inside the lock range."""
    return [(offset, level + 20 * math.log10(harmonic)) for offset, level in reference]


# DECKS

def with_temperature(header, temperature):
    lines = header.splitlines()
    found = [index for index, line in enumerate(lines) if re.match(r"^\s*\.temp\s", line, re.IGNORECASE)]
    if len(found) != 1:
        raise ModelError(f"the header holds {len(found)} .temp lines, not one")
    lines[found[0]] = f".temp {temperature:g}"
    return "\n".join(lines) + "\n"


def signoff_deck(folder, title, temperature=None):
    """The session deck from signoff's header and netlist, at another temperature when asked."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if temperature is not None:
        header = with_temperature(header, temperature)
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    lines = [title, header, netlist] + [f".include {ROOT / name}" for name in INCLUDES]
    lines += [FIXTURE.read_text(), ".end"]
    deck = Path(folder) / "session.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def corner_deck(folder, title, corner, vdd, temperature):
    """A session deck for make model, outside signoff, from the kit and spice/ as appiqo.blockbench reads
    them, with the drawn core's merged extraction in place of the schematic ring_core, as in the signoff
    benches."""
    if not EXTRACTED.exists():
        raise ModelError(f"there is no {EXTRACTED.relative_to(ROOT)}; make builds it from the drawn core")
    schematic = f".include {ROOT / 'spice/ring_core.spice'}"
    header = blockbench.header(dict(corner, temp=temperature), vdd, corner["params"])
    if header.count(schematic) != 1:
        raise ModelError("the block header does not include spice/ring_core.spice once")
    lines = [title]
    lines += [f".param {name}={value}" for name, value in blockbench.KIT_SWITCHES.items()]
    lines += [".option klu"]
    lines += [f".include {EXTRACTED}" if line == schematic else line for line in header]
    lines += [FIXTURE.read_text(), ".end"]
    deck = Path(folder) / "session.sp"
    deck.write_text("\n".join(lines) + "\n")
    blockbench.write_spiceinit(folder)
    return deck


# BLOCK RUNS ON THE WHOLE CIRCUIT

def read_tuning(session, codes=TUNING_CODES):
    """Free-running frequency at each code, injection off, one settled reading a code."""
    return {code: session.free_running(code, tolerance_hz=TUNING_TOLERANCE_HZ) for code in codes}


def reference_edges(session, after_ns):
    """Rising reference edges in ns after after_ns, from the fixture's phase law."""
    period = 1e9 / session.reference_hz
    cycles = (after_ns * 1e-9) * session.reference_hz + session.phase_offset
    first = math.ceil(cycles)
    return lambda index: (first + index - session.phase_offset) * period


def phase_response_run(session, f_free_hz, pulses=PRC_PULSES, seed=COUNT_SEED):
    """Single pulses from the real pulse generator, PRC_SPACING reference periods apart.

    A strong phase response draws evenly spaced pulses into a few phases, so each spacing is
    PRC_SPACING reference periods plus a random fraction of a ring cycle (fixed seed). The
    reference is moved for each spacing, which keeps it between about 270 and 300 MHz. inj_en is
    raised a quarter period before the chosen edge and dropped a quarter period after, while the
    generator's NAND is held off by the reference's own level, so exactly one pulse passes.
    """
    generator = np.random.default_rng(seed)
    session.set_injection(False)
    session.set_reference(measure.F_REF_HZ)
    planned = []
    for index in range(pulses):
        if planned:
            spacing_ns = 1e9 * (3 * PRC_SPACING + generator.random()) / f_free_hz
            elapsed_ns = session.now_ns - planned[-1]
            session.set_reference(1e9 * (PRC_SPACING - elapsed_ns * session.reference_hz * 1e-9)
                                  / (spacing_ns - elapsed_ns))
            t_edge = reference_edges(session, session.now_ns)(PRC_SPACING - 1)
        else:
            t_edge = reference_edges(session, session.now_ns + BEFORE_NS)(0)
        period_ns = 1e9 / session.reference_hz
        session.advance(t_edge - 0.25 * period_ns - session.now_ns)
        session.set_injection(True)
        session.advance(0.5 * period_ns)
        session.set_injection(False)
        planned.append(t_edge)
    session.advance(planned[-1] + 1e9 * 3 * PRC_SPACING / f_free_hz - session.now_ns)
    data = session.data("prc.raw", RING_SAVED + ["v(refsrc)", "v(vdd)"])
    vdd = float(np.median(data["v(vdd)"]))
    measured = measure.crossings(data["time"], data["v(refsrc)"] - vdd / 2)
    edges = []
    for t_edge in planned:
        nearest = measured[np.argmin(np.abs(measured - t_edge * 1e-9))]
        if abs(nearest - t_edge * 1e-9) > 0.1e-9:
            raise measure.MeasureError(f"no reference edge near the planned {t_edge:.3f} ns")
        edges.append(nearest)
    return phase_steps(data["time"], differential(data, RING_TAP), np.array(edges))


def phase_steps(time_s, ring, edges_s):
    """Ring phase at each pulse's reference edge and the phase step that the pulse left, in radians.

    The rising crossings before the pulse and after it has relaxed are fitted together with one
    period, one origin and one shift after the pulse; the step is the shift in radians, positive
    when the crossings come early.
    """
    rises = measure.crossings(time_s, ring)
    phases, steps = [], []
    for index, edge in enumerate(edges_s):
        previous = edges_s[index - 1] if index else -np.inf
        following = edges_s[index + 1] if index + 1 < len(edges_s) else rises[-1] + 1e-12
        before = rises[(rises > max(edge - BEFORE_NS * 1e-9, previous + RELAX_NS * 1e-9)) & (rises <= edge)]
        after = rises[(rises > edge + RELAX_NS * 1e-9) & (rises < following)]
        if before.size < 3 or after.size < 3:
            raise measure.MeasureError(f"pulse {index}: {before.size} crossings before and {after.size} after, "
                                       f"need three each")
        period = float(np.mean(np.diff(before)))
        times = np.concatenate((before, after))
        cycles = np.round((times - before[-1]) / period)
        shifted = np.concatenate((np.zeros(before.size), np.ones(after.size)))
        design = np.column_stack((np.ones(times.size), cycles, shifted))
        (origin, period, shift), *_ = np.linalg.lstsq(design, times - before[-1], rcond=None)
        origin += before[-1]
        phases.append(2 * math.pi * (((edge - origin) / period) % 1.0))
        steps.append(-2 * math.pi * shift / period)
    return np.array(phases), np.array(steps)


class BlockFit(NamedTuple):
    tuning: Tuning
    readings: dict               # code: Hz
    code: int                    # the model's calibrated code
    f_code_hz: float             # its free-running frequency, simulated
    prc: PhaseResponse | None
    prc_points: tuple | None     # (phases, steps) from the run
    simulated_ns: float
    cpu_s: float


def corner_temperature():
    return float(os.environ.get("SIGNOFF_TEMP", T_NOMINAL))


def block_fit(deck, folder, temperature, with_prc=True, vdig=None):
    """One whole-circuit session: the tuning codes, the model's calibrated code, then the PRC there."""
    started = os.times()
    session = Session(deck, folder)
    if vdig is not None:
        session.vdig = vdig
    try:
        session.advance(runs.START_NS)
        readings = read_tuning(session)
        tuning = fit_tuning(list(readings), [temperature] * len(readings), list(readings.values()))
        code = calibrate(tuning, temperature).codes[-1]
        # The code is read again even when it is a tuning code, because the session has moved on.
        f_code = session.free_running(code, tolerance_hz=measure.SETTLE_TOLERANCE_HZ)
        prc = points = None
        if with_prc:
            points = phase_response_run(session, f_code)
            prc = fit_phase_response(*points)
        simulated = session.now_ns
    finally:
        session.close()
    return BlockFit(tuning, readings, code, f_code, prc, points, simulated, child_cpu(started))


def child_cpu(before):
    """CPU seconds of the ngspice runs ended since os.times() gave before."""
    after = os.times()
    return (after.children_user - before.children_user) + (after.children_system - before.children_system)


def calibrated_code(folder=None, session=None):
    """The code the calibration loop rests at on the model of this corner (SIGNOFF_* environment).

    Reads the tuning codes at the corner's temperature on the given running session (injection
    off), or on a session of its own in folder, fits f(code), then runs the logic's SAR and
    tracking on the model. Its own session costs about 1.2 CPU minutes at tt.
    """
    temperature = corner_temperature()
    if session is None:
        folder = Path(folder) if folder else new_folder() / "model"
        folder.mkdir(parents=True, exist_ok=True)
        own = Session(signoff_deck(folder, "qlo model block run"), folder)
        try:
            own.advance(runs.START_NS)
            readings = read_tuning(own)
        finally:
            own.close()
    else:
        readings = read_tuning(session)
    tuning = fit_tuning(list(readings), [temperature] * len(readings), list(readings.values()))
    return calibrate(tuning, temperature).codes[-1]


# BENCHES

def model_figures(fit, temperature):
    low, high = lock_edges(fit.prc)
    half_low, half_high = lock_edges(fit.prc, strength=0.5)
    offset = F_LO_HZ - calibration.target_frequency()
    noise = dict(lo_phase_noise())
    return {
        "model_range_mhz": (high - low) / 1e6,
        "model_edge_high_mhz": high / 1e6,
        "model_edge_low_mhz": low / 1e6,
        "model_asymmetry_mhz": (high + low) / 1e6,
        "model_symmetric_range_mhz": 2 * min(high, -low) / 1e6,
        "model_band_margin_mhz": band_margin_hz((low, high)) / 1e6,
        "model_centred_target_count": centred_target_count((low, high)),
        "model_code": fit.code,
        "model_f_code_mhz": fit.tuning(fit.code, temperature) / 1e6,
        "sim_f_code_mhz": fit.f_code_hz / 1e6,
        "model_iq_error_at_target_deg": float(iq_error_deg(offset)),
        "model_range_half_strength_mhz": (half_high - half_low) / 1e6,
        "tuning_exponent": fit.tuning.laws[0].exponent,
        "tuning_share": fit.tuning.laws[0].share,
        "pn_lo_estimate_10khz_dbchz": noise[10e3],
        "pn_lo_estimate_1mhz_dbchz": noise[1e6],
        "block_cpu_min": fit.cpu_s / 60,
    }


def fit_bench():
    folder = new_folder()
    temperature = corner_temperature()
    fit = block_fit(signoff_deck(folder, "qlo model block run"), folder, temperature)
    emit(model_figures(fit, temperature))


def transistor_edges(folder, code, centre_hz, estimate, workers):
    """Both edges by appiqo.runs.search_edges about the model's estimate, with the first unlocked offsets."""
    trials = []

    def locks(offsets):
        folders = [folder / f"trial{len(trials) + index}" for index in range(len(offsets))]
        with ThreadPoolExecutor(max_workers=workers) as pool:
            held = list(pool.map(lambda item: runs.lockrange_trial(item[0], code, centre_hz, item[1]),
                                 zip(folders, offsets)))
        trials.extend(zip(offsets, held))
        return held

    locked = runs.search_edges(locks, per_side=PER_SIDE, estimate=estimate, half_width=HALF_WIDTH_HZ,
                               resolution_hz=RESOLUTION_HZ)
    unlocked = {}
    for side in (+1, -1):
        failed = [abs(offset) for offset, held in trials if not held and offset * side > 0]
        if not failed:
            raise measure.MeasureError(f"no unlocked trial on side {side:+d}")
        unlocked[side] = min(failed)
    return locked, unlocked, len(trials)


def compare_bench(workers):
    folder = new_folder()
    temperature = corner_temperature()
    started = os.times()
    fit = block_fit(signoff_deck(folder, "qlo model block run"), folder, temperature)
    figures = model_figures(fit, temperature)
    low, high = lock_edges(fit.prc)

    estimate = {+1: max(high, RESOLUTION_HZ), -1: max(-low, RESOLUTION_HZ)}
    locked, unlocked, trials = transistor_edges(folder, fit.code, fit.f_code_hz, estimate, workers)
    # The transistor edge is the middle of its last bracket, so the bracket's half-width is its error.
    edge_high = 0.5 * (locked[+1] + unlocked[+1])
    edge_low = -0.5 * (locked[-1] + unlocked[-1])
    transistor_range = edge_high - edge_low
    model_range = high - low
    cpu = child_cpu(started)
    emit({
        "lr_error_pct": 100 * abs(model_range - transistor_range) / transistor_range,
        "lr_error_signed_pct": 100 * (model_range - transistor_range) / transistor_range,
        "model_range_mhz": model_range / 1e6,
        "transistor_range_mhz": transistor_range / 1e6,
        "model_edge_high_mhz": high / 1e6,
        "model_edge_low_mhz": low / 1e6,
        "transistor_edge_high_mhz": edge_high / 1e6,
        "transistor_edge_low_mhz": edge_low / 1e6,
        "transistor_bracket_mhz": max(unlocked[+1] - locked[+1], unlocked[-1] - locked[-1]) / 1e6,
        "model_code": fit.code,
        "f_code_mhz": fit.f_code_hz / 1e6,
        "trials": trials,
        "block_cpu_min": fit.cpu_s / 60,
        "cpu_min": cpu / 60,
        **{name: value for name, value in figures.items() if name.startswith("pn_")},
    })


# CODE TABLE AND RAMP FOR MAKE MODEL

def corner_job(kind, name, vdd, temperatures):
    corner = blockbench.corners()[name]
    readings = []
    for temperature in temperatures:
        folder = ROOT / "build/model" / f"{kind}_{name}_{vdd:g}V_{temperature:g}C"
        folder.mkdir(parents=True, exist_ok=True)
        deck = corner_deck(folder, "qlo model block run", corner, vdd, temperature)
        session = Session(deck, folder)
        session.vdig = float(corner["params"]["vdig"])
        try:
            session.advance(runs.START_NS)
            for code, frequency in read_tuning(session).items():
                readings.append((code, temperature, frequency))
        finally:
            session.close()
    codes, temps, frequencies = zip(*readings)
    return fit_tuning(codes, temps, frequencies), readings


def write_codes(jobs, rst, png):
    corners = blockbench.corners()
    plan = [("corner", name, vdd) for name in corners for vdd in (1.62, 1.98)]
    plan += [("ramp", "tt", vdd) for vdd in (1.62, 1.98)]

    def run(item):
        kind, name, vdd = item
        temperatures = [corners[name]["temp"]] if kind == "corner" else list(RAMP_TEMPERATURES)
        return corner_job(kind, name, vdd, temperatures)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(run, plan))

    command = "make model (python3 -m appiqo.model codes)"
    out = [f".. Generated by ``{command}`` from whole-circuit block runs, schematic around the extracted ring_core; do not edit.", ""]
    out += ["Calibrated codes", "~~~~~~~~~~~~~~~~", ""]
    out += ["Each corner's f(code) is fitted from one run of codes 0, 32, 64, 96 and 127 at the",
            f"corner's temperature. The loop's SAR and {CORNER_GAPS} tracking gaps then run on the model,",
            f"with a random counting phase (seed {COUNT_SEED}). Target count {calibration.TARGET_COUNT}.", ""]
    table = [("corner", "vdd (V)", "temp (C)", "code", "f(code) model (MHz)", "from target (MHz)",
              "f(0) (MHz)", "f(127) (MHz)")]
    target = calibration.target_frequency()
    for (kind, name, vdd), (tuning, _) in zip(plan, results):
        if kind != "corner":
            continue
        temperature = corners[name]["temp"]
        code = calibrate(tuning, temperature).codes[-1]
        table.append((name, f"{vdd:g}", f"{temperature:g}", str(code), f"{tuning(code) / 1e6:.2f}",
                      f"{(tuning(code) - target) / 1e6:+.2f}", f"{tuning(0) / 1e6:.1f}",
                      f"{tuning(127) / 1e6:.1f}"))
    out += rst_table(table)

    out += ["", "Temperature ramp", "~~~~~~~~~~~~~~~~", ""]
    out += [f"f(code, T) at tt is fitted from runs at {', '.join(f'{t:g}' for t in RAMP_TEMPERATURES)} C.",
            f"On the model, the SAR runs at -40 C, then {RAMP_GAPS} tracking gaps follow a linear ramp to 85 C.",
            "The table lists the gaps where the code moves.", ""]
    ramps = {}
    summary = [("vdd (V)", "SAR code", "moves after rest", "worst detuning (MHz)", "codes over ramp")]
    for (kind, name, vdd), (tuning, _) in zip(plan, results):
        if kind != "ramp":
            continue
        result = ramp(tuning)
        ramps[vdd] = result
        summary.append((f"{vdd:g}", str(result.codes[0]), str(result.moves_after_convergence),
                        f"{result.worst_detuning_hz / 1e6:+.2f}", f"{min(result.codes)} to {max(result.codes)}"))
        print(f"ramp at tt, {vdd:g} V: gap, temperature (C), code, detuning (MHz)")
        for gap, (temperature, code, detuning) in enumerate(zip(result.temperatures, result.codes,
                                                                 result.detuning_hz)):
            print(f"  {gap:3d} {temperature:6.1f} {code:4d} {detuning / 1e6:+6.2f}")
    out += rst_table(summary)
    for vdd, result in ramps.items():
        moves = [("gap", "temp (C)", "code", "detuning (MHz)")]
        for gap, (temperature, code, detuning) in enumerate(zip(result.temperatures, result.codes, result.detuning_hz)):
            if gap == 0 or code != result.codes[gap - 1]:
                moves.append((str(gap), f"{temperature:.0f}", str(code), f"{detuning / 1e6:+.2f}"))
        out += ["", f"Moves at {vdd:g} V:", ""] + rst_table(moves)
    Path(rst).write_text("\n".join(out) + "\n")
    print("\n".join(out))
    plot_ramp(ramps, png)


def rst_table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule] + ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.insert(2, rule)
    return lines + [rule]


def plot_ramp(ramps, png):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for vdd, result in ramps.items():
        top.step(result.temperatures, result.codes, where="post", label=f"{vdd:g} V")
        bottom.plot(result.temperatures, np.array(result.detuning_hz) / 1e6, label=f"{vdd:g} V")
    top.set_ylabel("code")
    top.legend()
    top.set_title("Calibration through a temperature ramp at tt (model)", fontsize=10)
    bottom.axhspan(-BAND_HZ / 1e6, BAND_HZ / 1e6, color="0.9")
    bottom.set_ylabel("ring - target (MHz)")
    bottom.set_xlabel("temperature (C)")
    figure.text(0.01, 0.005, "make model: fitted from block runs on the extracted ring_core", fontsize=7)
    figure.tight_layout()
    figure.savefig(png, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["bench", "fit", "code", "codes"])
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--rst", default="doc/results/model_codes.rst")
    parser.add_argument("--png", default="doc/model_ramp.png")
    args = parser.parse_args(argv)
    if args.bench == "bench":
        compare_bench(args.workers)
    elif args.bench == "fit":
        fit_bench()
    elif args.bench == "code":
        emit({"code": calibrated_code()})
    else:
        write_codes(args.workers, args.rst, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
