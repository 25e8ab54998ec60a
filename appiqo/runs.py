"""Whole-circuit testbenches that adapt during the run: calibration, trim, lock and lock-range search."""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from appiqo import calibration, measure
from appiqo.post import differential, emit
from appiqo.session import Session, judge_lock, new_folder, signoff_deck

START_NS = 90.0          # bias settling and ring start-up at code 64
# After injection is enabled the locked phase still drifts while the bias settles: at ss_cold, 1.62 V,
# code 106 it moved 5.8 degrees over the first 100 ns and 1.1 degrees over 100 ns from 210 ns on.
ACQUIRE_NS = 100.0       # injection on, reference at 300 MHz
STEP_HZ = 0.5e6          # reference step, 1.5 MHz at the LO, that a free-running ring cannot follow
SETTLE_NS = 50.0         # after the step, before judging
JUDGE_NS = 110.0         # 30 reference periods and a margin, at 300 MHz
BAND_HZ = 7.5e6 + 0.5e6  # resting band of the loop at the LO, plus drift between gaps
HOLD_NS = float(os.environ.get("APPIQO_HOLD_NS", 600.0))  # lock-range trial, from the locked centre;
                                                          # make holdcheck doubles it once, outside CI
RESOLUTION_HZ = 0.2e6    # lock-range edges, at the LO
SEARCH_HZ = 60e6         # widest offset tried, each side
BRACKET_HZ = 0.2e6       # first bracket about each edge's estimate: with three trials a side, one round
                         # settles an edge within it to RESOLUTION_HZ
# ss_hot, about the trimmed ring: a search with the wire outside the core locked at +26.42 and -18.19 MHz
# and not at +26.56 and -18.35 MHz, and each estimate lies between the two
EDGE_ESTIMATE_HZ = {+1: 26.5e6, -1: 18.3e6}
MAJOR_TRANSITIONS = [(31, 32), (95, 96), (63, 64)]  # the last ends next to the trimmed code
SAR_TOLERANCE_HZ = 0.3e6  # settling of a SAR trial, a sixth of a count
STEP_IN_NS = 48.0         # hold on the code below a major transition after a jump, within 0.15 MHz at tt


class SampleError(RuntimeError):
    """A run whose result must not be counted, with the reason."""


class FreeRunning:
    """f(code) on one running session, each code simulated once.

    A coarse reader (a wider tolerance, for SAR trials) takes a code that its finer partner has
    already read from the partner.
    """

    def __init__(self, session, tolerance_hz=measure.SETTLE_TOLERANCE_HZ, finer=None):
        self.session = session
        self.tolerance_hz = tolerance_hz
        self.finer = finer
        self.measured = {}

    def __call__(self, code):
        if self.finer is not None and code in self.finer.measured:
            return self.finer.measured[code]
        if code not in self.measured:
            self.measured[code] = self.session.free_running(code, tolerance_hz=self.tolerance_hz)
        return self.measured[code]


def lock_at(session, code, reference_hz=measure.F_REF_HZ):
    """Locks at this code, steps the reference and judges lock before and after the step.

    A free ring at three times the reference on either side of the step would pass a judge of that
    side alone, so the JUDGE_NS before the step are judged as well as the JUDGE_NS at the end, and
    the verdict is locked only when both are (measure.lock_check_step).
    """
    session.set_code(code)
    session.set_reference(reference_hz)
    session.set_injection(True)
    session.advance(ACQUIRE_NS + judge_ns(reference_hz))
    t_step_ns = session.now_ns
    session.set_reference(reference_hz + STEP_HZ)
    session.advance(SETTLE_NS + judge_ns(reference_hz + STEP_HZ))
    data = session.data()
    return data, judge_lock(data, (session.now_ns - judge_ns(reference_hz + STEP_HZ)) * 1e-9, t_step_ns * 1e-9)


def judge_ns(reference_hz):
    """Time at the end of a run in which lock is judged: JUDGE_NS, or more where the reference is low.

    lock_check judges the last measure.LOCK_PERIODS periods and needs two more edges after the time it is given,
    so the window holds those and one period to spare. A lock-range trial 26 MHz below the ring at the
    LO (290 MHz) once had 29 periods in JUDGE_NS, and the run stopped with an error. Only the start of
    the window moves: the periods judged are the last ones either way.
    """
    return max(JUDGE_NS, 1e9 * (measure.LOCK_PERIODS + 3) / reference_hz)


def hold_at(session, reference_hz, hold_ns):
    """Moves the reference phase-continuously and judges lock at the end of the hold."""
    session.set_reference(reference_hz)
    session.advance(hold_ns)
    data = session.data()
    return judge_lock(data, (session.now_ns - judge_ns(reference_hz)) * 1e-9)


def open_session(folder, title, code=None):
    """A running session after START_NS, at code 64 or at the code given, which it starts up on."""
    session = Session(signoff_deck(folder, title), folder)
    if code is not None:
        session.set_code(code)
    session.advance(START_NS)
    return session


def band_locked(high, low):
    """1 when lock holds at both ends of the resting band, the high trial and the low one, else 0."""
    return int(bool(high["locked"]) and bool(low["locked"]))


def corners():
    """Calibrates on the model of this corner, then locks at that code and at both ends of the band.

    The model's tuning law is fitted from free-running readings in this run (model.calibrated_code),
    and the logic's SAR and tracking run on it. The ring's own frequency at that code is then read on
    the transistors, since the band is placed about it.
    """
    from appiqo import model

    folder = new_folder()
    session = open_session(folder, "qlo corners")
    try:
        code = model.calibrated_code(session=session)
        f_cal = session.free_running(code)

        _, nominal = lock_at(session, code)
        # The loop rests the ring within BAND_HZ of its target, which sits below three times the
        # reference, so the band's ends are that offset plus and minus BAND_HZ from the resting ring.
        offset_hz = measure.F_LO_HZ - calibration.target_frequency()
        high = hold_at(session, (f_cal + offset_hz + BAND_HZ) / measure.HARMONIC, 300.0)
        low = hold_at(session, (f_cal + offset_hz - BAND_HZ) / measure.HARMONIC, 300.0)
    finally:
        session.close()
    emit({
        "locked": int(nominal["locked"]),
        "locked_band": band_locked(high, low),
        "code": code,
        "f_cal_mhz": f_cal / 1e6,
        "drift_deg": nominal["drift_deg"],
        "drift_band_high_deg": high["drift_deg"],
        "drift_band_low_deg": low["drift_deg"],
    })


def major_step_order(transitions=MAJOR_TRANSITIONS):
    """Codes in the order the major DAC steps are read: each code stepped into from the one below.

    For the transition 31-32 the ring is settled at 30, then 31 is read, then 32, so each reading
    follows a one-LSB move as the tracking loop makes it. The order of the transitions is kept.
    """
    order = []
    for lower, upper in transitions:
        if upper != lower + 1 or lower < 1 or upper > calibration.CODE_MAX:
            raise ValueError(f"a major transition is two neighbouring codes inside the DAC, not {lower}-{upper}")
        order += [lower - 1, lower, upper]
    return order


def sample_failure(verdict, trim):
    """Why a mismatch sample cannot be counted, or None when it can.

    A sample fails when the ring is not locked at its trimmed code (before or after the reference
    step), or when the trim leaves it more than half a DAC step from the target frequency.
    """
    problems = []
    if not verdict["locked"]:
        problems.append(
            f"the ring is not locked at code {trim.code} (drift {verdict.get('drift_before_deg', math.nan):+.3g} deg "
            f"before the reference step and {verdict['drift_deg']:+.3g} deg after, "
            f"{verdict.get('slips_before', 0) + verdict['slips']} slipped periods)")
    if not abs(trim.residual_lsb) <= 0.5:
        problems.append(f"the trim at code {trim.code} leaves the ring {trim.residual_lsb:+.3f} DAC steps "
                        f"from the target, more than half a step")
    return "; ".join(problems) if problems else None


def mismatch():
    """One mismatch sample: the DAC's major transitions, the trim, then lock and I/Q error.

    The run starts up on the code below the first transition, and reads it until it settles. The code
    below each later transition is held for STEP_IN_NS and not read, because only the steps count.
    The last transition read is 63-64, next to the target, so the trim walks from 64 on codes mostly
    read already (calibration.trim_walk) and the lock run starts a code or two from the last reading.
    A sample that is not locked, or whose trim is more than half a DAC step from its target, raises
    SampleError, so the command exits non-zero and prints no figures.
    """
    folder = new_folder()
    order = major_step_order()
    session = open_session(folder, "qlo mismatch sample", code=order[0])
    try:
        ring = FreeRunning(session)
        ring(order[0])
        for number, (lower, upper) in enumerate(MAJOR_TRANSITIONS):
            if number:
                session.step_in(lower - 1, STEP_IN_NS)
            ring(lower)
            ring(upper)
        steps = [(ring.measured[upper] - ring.measured[lower]) / 1e6 for lower, upper in MAJOR_TRANSITIONS]
        trim = calibration.trim_walk(ring, start=order[-1], target=calibration.TARGET_COUNT)
        data, verdict = lock_at(session, trim.code)
    finally:
        session.close()
    failure = sample_failure(verdict, trim)
    if failure:
        raise SampleError(f"mismatch sample fails: {failure}")
    t_judge = (session.now_ns - judge_ns(measure.F_REF_HZ + STEP_HZ)) * 1e-9  # lock_at's last window
    emit({
        "iq_error_deg": measure.iq_error_deg(
            data["time"], differential(data, "lo_i"), differential(data, "lo_q"), t_judge),
        "locked": int(verdict["locked"]),
        "code": trim.code,
        "detune_lsb": trim.residual_lsb,
        "dac_step_major_max_mhz": max(steps),
        "dac_step_major_min_mhz": min(steps),
    })


def lockrange_trial(folder, code, centre_hz, offset_hz):
    """Lock at the ring's own frequency, then hold the reference at centre + offset (at the LO)."""
    folder.mkdir(parents=True, exist_ok=True)
    session = open_session(folder, "qlo lock-range trial")
    try:
        session.set_code(code)
        session.set_reference(centre_hz / measure.HARMONIC)
        session.set_injection(True)
        session.advance(ACQUIRE_NS)
        verdict = hold_at(session, (centre_hz + offset_hz) / measure.HARMONIC, HOLD_NS)
    finally:
        session.close()
    return bool(verdict["locked"])


def search_edges(locks, per_side, estimate, half_width=BRACKET_HZ, search_hz=SEARCH_HZ,
                 resolution_hz=RESOLUTION_HZ):
    """Narrows both edges of the locking range with per_side parallel trials a side each round.

    locks(offsets) returns, for each offset from the centre at the LO, whether lock held. The first
    round brackets each edge by estimate[side] +/- half_width. A bracket whose outer end still locks
    moves outwards in steps of twice half_width, up to search_hz, and one whose inner end fails is
    split down to the centre, so a poor estimate costs rounds but never the answer. A split takes
    only as many trials as bring the bracket under resolution_hz. Returns the largest locked offset
    magnitude on each side, +1 above and -1 below the centre.
    """
    locked = {+1: 0.0, -1: 0.0}
    unlocked = {+1: None, -1: None}
    plan = {}
    for side in (+1, -1):
        first = max(resolution_hz, estimate[side] - half_width)
        last = min(search_hz, estimate[side] + half_width)
        plan[side] = [first + (last - first) * index / (per_side - 1) for index in range(per_side)]

    while plan:
        jobs = [(side, magnitude) for side, magnitudes in plan.items() for magnitude in magnitudes]
        for (side, magnitude), held in zip(jobs, locks([side * magnitude for side, magnitude in jobs])):
            if held:
                locked[side] = max(locked[side], magnitude)
            elif unlocked[side] is None or magnitude < unlocked[side]:
                unlocked[side] = magnitude

        plan = {}
        for side in (+1, -1):
            low, high = locked[side], unlocked[side]
            if high is not None and low >= high:
                raise measure.MeasureError(f"lock is not monotonic in offset on side {side:+d}")
            if high is None:
                if low >= search_hz:
                    raise measure.MeasureError(f"still locked {search_hz / 1e6:g} MHz from the centre")
                plan[side] = sorted({min(search_hz, low + 2 * half_width * index)
                                     for index in range(1, per_side + 1)})
            elif high - low > resolution_hz:
                count = min(per_side, math.ceil((high - low) / resolution_hz) - 1)
                plan[side] = [low + (high - low) * index / (count + 1) for index in range(1, count + 1)]
    return locked


def edge_figures(edges):
    """Locking range and its edges in MHz from the locked offset magnitudes of search_edges.

    edges[+1] is the largest locked offset above the centre and edges[-1] the largest below, both
    as magnitudes in Hz, so the range is their sum and the low edge is printed negative.
    """
    try:
        high, low = float(edges[+1]), float(edges[-1])
    except (KeyError, TypeError, ValueError) as error:
        raise measure.MeasureError(f"lock-range edges need a number at +1 and -1, not {edges!r}") from error
    if not (math.isfinite(high) and math.isfinite(low) and high >= 0 and low >= 0):
        raise measure.MeasureError(f"lock-range edges are magnitudes, not {high!r} and {low!r}")
    return {"range_mhz": (high + low) / 1e6, "edge_high_mhz": high / 1e6, "edge_low_mhz": -low / 1e6}


def lockrange(workers):
    """Trims the ring, then narrows each edge of the locking range by parallel trials.

    The edges are found about the trimmed ring's own frequency, so a corner whose tuning range
    stops short of 900 MHz still gives its true locking range.
    """
    folder = new_folder()
    session = open_session(folder, "qlo lock-range trim")
    try:
        ring = FreeRunning(session)
        trim = calibration.trim_nearest(ring, sar_frequency=FreeRunning(session, SAR_TOLERANCE_HZ, finer=ring))
    finally:
        session.close()

    trials = []

    def locks(offsets):
        folders = [folder / f"trial{len(trials) + index}" for index in range(len(offsets))]
        trials.extend(offsets)
        with ThreadPoolExecutor(max_workers=workers) as pool:
            return list(pool.map(lambda item: lockrange_trial(item[0], trim.code, trim.frequency_hz, item[1]),
                                 zip(folders, offsets)))

    edges = search_edges(locks, per_side=max(2, workers // 2), estimate=EDGE_ESTIMATE_HZ)
    emit({
        **edge_figures(edges),
        "code": trim.code,
        "f_trim_mhz": trim.frequency_hz / 1e6,
        "detune_lsb": trim.residual_lsb,
        "trials": len(trials),
        "hold_ns": HOLD_NS,
    })


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["corners", "mismatch", "lockrange"])
    parser.add_argument("--workers", type=int, default=min(8, os.cpu_count() or 1))
    args = parser.parse_args(argv)
    try:
        if args.bench == "corners":
            corners()
        elif args.bench == "mismatch":
            mismatch()
        else:
            lockrange(args.workers)
    except SampleError as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
