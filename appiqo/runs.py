"""Whole-circuit testbenches that adapt during the run: calibration, trim, lock and lock-range search."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from appiqo import calibration, measure
from appiqo.post import emit, lo_edges
from appiqo.session import Session, judge_lock, new_folder, signoff_deck

START_NS = 90.0          # bias settling and ring start-up at code 64
ACQUIRE_NS = 120.0       # injection on, reference at 300 MHz
STEP_HZ = 0.5e6          # reference step, 1.5 MHz at the LO, that a free-running ring cannot follow
SETTLE_NS = 100.0        # after the step, before judging
JUDGE_NS = 110.0         # 30 reference periods and a margin
BAND_HZ = 7.5e6 + 0.5e6  # resting band of the loop at the LO, plus drift between gaps
HOLD_NS = 600.0          # lock-range trial, from the locked centre
RESOLUTION_HZ = 0.2e6    # lock-range edges, at the LO
SEARCH_HZ = 30e6         # widest offset tried, each side
MAJOR_TRANSITIONS = [(31, 32), (63, 64), (95, 96)]


class FreeRunning:
    """f(code) on one running session, each code simulated once."""

    def __init__(self, session):
        self.session = session
        self.measured = {}

    def __call__(self, code):
        if code not in self.measured:
            self.measured[code] = self.session.free_running(code)
        return self.measured[code]


def lock_at(session, code, reference_hz=measure.F_REF_HZ):
    """Locks at this code, steps the reference and judges lock after the step."""
    session.set_code(code)
    session.set_reference(reference_hz)
    session.set_injection(True)
    session.advance(ACQUIRE_NS)
    session.set_reference(reference_hz + STEP_HZ)
    session.advance(SETTLE_NS + JUDGE_NS)
    data = session.data()
    return data, judge_lock(data, (session.now_ns - JUDGE_NS) * 1e-9)


def hold_at(session, reference_hz, hold_ns):
    """Moves the reference phase-continuously and judges lock at the end of the hold."""
    session.set_reference(reference_hz)
    session.advance(hold_ns)
    data = session.data()
    return judge_lock(data, (session.now_ns - JUDGE_NS) * 1e-9)


def open_session(folder, title):
    session = Session(signoff_deck(folder, title), folder)
    session.advance(START_NS)
    return session


def corners():
    """Calibrates as the logic does, then locks at the resting code and at both ends of the band."""
    folder = new_folder()
    session = open_session(folder, "qlo corners")
    try:
        ring = FreeRunning(session)
        tracked = calibration.track(lambda code, step: measure.lo_count(ring(code)), gaps=6)
        code = tracked.codes[-1]
        f_cal = ring(code)

        _, nominal = lock_at(session, code)
        high = hold_at(session, (f_cal + BAND_HZ) / measure.HARMONIC, 300.0)
        low = hold_at(session, (f_cal - BAND_HZ) / measure.HARMONIC, 300.0)
    finally:
        session.close()
    emit({
        "locked": int(nominal["locked"]),
        "locked_band": int(high["locked"] and low["locked"]),
        "code": code,
        "f_cal_mhz": f_cal / 1e6,
        "drift_deg": nominal["drift_deg"],
        "drift_band_high_deg": high["drift_deg"],
        "drift_band_low_deg": low["drift_deg"],
        "codes_run": len(ring.measured),
    })


def mismatch():
    """One mismatch sample: the DAC's major transitions, the trim, then lock and I/Q error."""
    folder = new_folder()
    session = open_session(folder, "qlo mismatch sample")
    try:
        ring = FreeRunning(session)
        steps = [(ring(upper) - ring(lower)) / 1e6 for lower, upper in MAJOR_TRANSITIONS]
        trim = calibration.trim_nearest(ring)
        data, verdict = lock_at(session, trim.code)
    finally:
        session.close()
    t_judge = (session.now_ns - JUDGE_NS) * 1e-9
    _, lo_i, lo_q = lo_edges(data)
    emit({
        "iq_error_deg": measure.iq_error_deg(lo_i[lo_i >= t_judge], lo_q[lo_q >= t_judge]),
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


def search_edges(locks, per_side, search_hz=SEARCH_HZ, resolution_hz=RESOLUTION_HZ):
    """Narrows both edges of the locking range with per_side parallel trials a side each round.

    locks(offsets) returns, for each offset from the centre at the LO, whether lock held. The first
    round tries the widest offset too, since a range wider than the search cannot be measured.
    Returns the largest locked offset magnitude on each side, +1 above and -1 below the centre.
    """
    brackets = {+1: [0.0, search_hz], -1: [0.0, search_hz]}
    first_round = True
    while any(high - low > resolution_hz for low, high in brackets.values()):
        jobs = []
        for side, (low, high) in brackets.items():
            if high - low <= resolution_hz:
                continue
            count = per_side - 1 if first_round else per_side
            if first_round:
                jobs.append((side, high))
            jobs += [(side, low + (high - low) * index / (count + 1)) for index in range(1, count + 1)]
        results = locks([side * magnitude for side, magnitude in jobs])
        for (side, magnitude), locked in zip(jobs, results):
            low, high = brackets[side]
            if first_round and magnitude == search_hz and locked:
                raise measure.MeasureError(f"still locked {search_hz / 1e6:g} MHz from the centre")
            if locked:
                low = max(low, magnitude)
            else:
                high = min(high, magnitude)
            if low >= high:
                raise measure.MeasureError(f"lock is not monotonic in offset on side {side:+d}")
            brackets[side] = [low, high]
        first_round = False
    return {side: low for side, (low, high) in brackets.items()}


def lockrange(workers):
    """Trims the ring, then narrows each edge of the locking range by parallel trials.

    The edges are found about the trimmed ring's own frequency, so a corner whose tuning range
    stops short of 900 MHz still gives its true locking range.
    """
    folder = new_folder()
    session = open_session(folder, "qlo lock-range trim")
    try:
        trim = calibration.trim_nearest(FreeRunning(session))
    finally:
        session.close()

    trials = []

    def locks(offsets):
        folders = [folder / f"trial{len(trials) + index}" for index in range(len(offsets))]
        trials.extend(offsets)
        with ThreadPoolExecutor(max_workers=workers) as pool:
            return list(pool.map(lambda item: lockrange_trial(item[0], trim.code, trim.frequency_hz, item[1]),
                                 zip(folders, offsets)))

    edges = search_edges(locks, per_side=max(2, workers // 2))
    emit({
        "range_mhz": (edges[+1] + edges[-1]) / 1e6,
        "edge_high_mhz": edges[+1] / 1e6,
        "edge_low_mhz": -edges[-1] / 1e6,
        "code": trim.code,
        "f_trim_mhz": trim.frequency_hz / 1e6,
        "detune_lsb": trim.residual_lsb,
        "trials": len(trials),
    })


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["corners", "mismatch", "lockrange"])
    parser.add_argument("--workers", type=int, default=min(8, os.cpu_count() or 1))
    args = parser.parse_args(argv)
    if args.bench == "corners":
        corners()
    elif args.bench == "mismatch":
        mismatch()
    else:
        lockrange(args.workers)
    return 0


if __name__ == "__main__":
    sys.exit(main())
