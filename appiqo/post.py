"""Figures of the signoff testbenches, from the raw file that each deck writes into its run folder."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from appiqo import measure

CODE_PINS = [f"v(code{bit})" for bit in range(7)]
JUDGE_AFTER_STEP_S = 100e-9
# Free-running frequency is read at a ring node, whose smooth crossings interpolate well. The LO
# outputs' 40 ps edges fall between time points, which misplaces a crossing by up to about 20 ps.
RING_TAP = "x.n2"
# Start-up swing is the peak-to-peak of the ring node over this trailing window, several ring periods.
ENVELOPE_S = 5e-9
VBP_SETTLED_V = 0.01
FINAL_SWING_S = 20e-9       # the final swing is the median envelope over the end of the record
IQ_NOT_LOCKED = "I/Q error: does not apply, the ring is not locked"


def code_segments(data, settle_s, start_s=0.0):
    """Spans of constant code, each trimmed by the settling time after its change."""
    time = data["time"]
    high = max(float(np.max(data[pin])) for pin in CODE_PINS)
    bits = [(data[pin] > high / 2).astype(int) << bit for bit, pin in enumerate(CODE_PINS)]
    code = np.sum(bits, axis=0) if high > 0.5 else np.zeros(len(time), dtype=int)
    edges = np.flatnonzero(np.diff(code)) + 1
    starts = np.concatenate(([0], edges))
    stops = np.concatenate((edges, [len(time)]))
    segments = []
    for start, stop in zip(starts, stops):
        t_from = max(time[start] + settle_s, start_s)
        t_to = time[stop - 1]
        if t_to - t_from > 2e-9:
            segments.append((int(code[start]), t_from, t_to))
    return segments


def differential(data, pair):
    return data[f"v({pair}p)"] - data[f"v({pair}n)"]


def free_running(data, pair, settle_s, start_s=0.0):
    """Frequency in Hz at each code held in the run."""
    vdiff = differential(data, pair)
    return {code: measure.frequency(data["time"], vdiff, t_from, t_to)
            for code, t_from, t_to in code_segments(data, settle_s, start_s)}


def dac_figures(freq):
    missing = sorted(set(range(128)) - set(freq))
    if missing:
        raise measure.MeasureError(f"codes missing from the sweep: {missing[:8]}")
    f = np.array([freq[code] for code in range(128)]) / 1e6
    steps = np.diff(f)
    return {
        "step_max_mhz": float(np.max(steps)),
        "step_min_mhz": float(np.min(steps)),
        "monotonic": int(np.all(steps > 0)),
        "f0_mhz": float(f[0]),
        "f64_mhz": float(f[64]),
        "f127_mhz": float(f[127]),
    }


def tune_figures(freq):
    for code in (0, 127):
        if code not in freq:
            raise measure.MeasureError(f"code {code} missing from the run")
    return {"f_min_mhz": freq[0] / 1e6, "f_max_mhz": freq[127] / 1e6}


def lo_edges(data):
    """Rising crossings of the reference (at half the supply) and of the I and Q outputs."""
    time = data["time"]
    ref = measure.crossings(time, data["v(refsrc)"] - float(np.median(data["v(vdd)"])) / 2)
    return ref, measure.crossings(time, differential(data, "lo_i")), measure.crossings(time, differential(data, "lo_q"))


def locked_figures(data, t_step, t_judge):
    """Lock, LO frequency, I/Q error and power over the reference periods after t_judge.

    Lock is judged over the reference periods before the step at t_step as well as after t_judge,
    and holds only when both windows are locked. An unlocked run has no iq_error_deg.
    """
    time = data["time"]
    ref, lo_i, lo_q = lo_edges(data)
    verdict = measure.lock_check_step(ref, lo_i, t_step, t_judge)

    window = ref[ref >= t_judge]
    t_from, t_to = window[0], window[-1]
    cycles = 3 * (len(window) - 2)
    first = int(np.searchsorted(lo_i, t_from))
    if first + cycles < len(lo_i):
        f_out = cycles / (lo_i[first + cycles] - lo_i[first])
    else:
        # fewer LO edges than three per reference period: not locked, so any window serves
        f_out = measure.frequency(time, differential(data, "lo_i"), t_from, t_to)
    figures = {
        "locked": int(verdict["locked"]),
        "drift_deg": verdict["drift_deg"],
        "drift_before_deg": verdict["drift_before_deg"],
        "f_out_mhz": f_out / 1e6,
    }
    if verdict["locked"]:
        figures["iq_error_deg"] = measure.iq_error_deg(
            time, differential(data, "lo_i"), differential(data, "lo_q"), t_from, t_to)
    figures["power_mw"] = measure.power_w(time, data["v(vdd)"], data["i(vdd)"], t_from, t_to) * 1e3
    return figures


def startup_figures(data):
    """Time from the start of the supply ramp to 90% of the final ring swing with vbp settled, and the
    divide ratio.

    The swing is the peak-to-peak of the differential ring node over a trailing window of ENVELOPE_S,
    so a ring latched at a DC differential has no swing. The final swing is the median of that
    envelope over the last FINAL_SWING_S, and the start-up time is when the envelope last rises
    through 90% of it, after which it stays above. The ratio counts ring edges between the first and
    last prescaler edges of the last 120 ns, so a ring still settling in frequency does not bias it.
    vbp counts as settled once its trailing mean over ENVELOPE_S stays within VBP_SETTLED_V of its
    mean over the last FINAL_SWING_S, and the start-up time is the later of the two.
    """
    time = data["time"]
    vdiff = differential(data, RING_TAP)
    envelope = measure.sliding_peak_to_peak(time, vdiff, ENVELOPE_S)
    t_end = time[-1]
    final = float(np.median(envelope[time >= t_end - FINAL_SWING_S]))
    if final < 0.2:
        raise measure.MeasureError(f"ring never started, final peak-to-peak swing {final:.3f} V")
    threshold = 0.9 * final
    below = np.flatnonzero(envelope < threshold)
    if below.size == 0:
        t_start = float(time[0])
    elif below[-1] == time.size - 1:
        raise measure.MeasureError("ring swing is below 90% of its final value at the end of the record")
    else:
        # interpolate the last rise through the threshold
        k = below[-1]
        t_start = float(np.interp(threshold, envelope[k:k + 2], time[k:k + 2]))
    t_vbp = vbp_settled(time, data["v(x.vbp)"])
    vdd = float(np.max(data["v(vdd)"]))
    ring_edges = measure.crossings(time, differential(data, RING_TAP))
    divider_edges = measure.crossings(time, data["v(div_out)"] - vdd / 2)
    divider_edges = divider_edges[divider_edges >= t_end - 120e-9]
    if len(divider_edges) < 3:
        raise measure.MeasureError("the prescaler output does not toggle")
    counted = np.count_nonzero((ring_edges >= divider_edges[0]) & (ring_edges < divider_edges[-1]))
    return {"t_start_ns": max(t_start, t_vbp) * 1e9, "t_swing_ns": t_start * 1e9, "t_vbp_ns": t_vbp * 1e9,
            "div_ratio": counted / (len(divider_edges) - 1)}


def vbp_settled(time, vbp):
    mean = measure.sliding_mean(time, vbp, ENVELOPE_S)
    final = float(np.mean(vbp[time >= time[-1] - FINAL_SWING_S]))
    outside = np.flatnonzero(np.abs(mean - final) > VBP_SETTLED_V)
    if outside.size == 0:
        return float(time[0])
    if outside[-1] == time.size - 1:
        raise measure.MeasureError("vbp is not settled at the end of the record")
    return float(time[outside[-1] + 1])


def write_curve(freq, path):
    lines = ["code,f_mhz"] + [f"{code},{freq[code] / 1e6:.4f}" for code in sorted(freq)]
    Path(path).write_text("\n".join(lines) + "\n")


def emit(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["typ", "tune", "dac", "startup"])
    parser.add_argument("raw", help="raw file, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--settle-ns", type=float, default=4.0, help="after each code change")
    parser.add_argument("--start-ns", type=float, default=80.0, help="ring start-up, not measured")
    parser.add_argument("--step-ns", type=float, default=250.0, help="reference step")
    args = parser.parse_args(argv)

    raw = Path(os.environ.get("SIGNOFF_DIR", ".")) / args.raw
    data = measure.read_raw(raw)
    if args.bench == "typ":
        t_step = args.step_ns * 1e-9
        figures = locked_figures(data, t_step, t_step + JUDGE_AFTER_STEP_S)
        emit(figures)
        if "iq_error_deg" not in figures:
            print(IQ_NOT_LOCKED)
    elif args.bench == "startup":
        emit(startup_figures(data))
    else:
        freq = free_running(data, RING_TAP, args.settle_ns * 1e-9, args.start_ns * 1e-9)
        if args.bench == "dac":
            write_curve(freq, raw.with_suffix(".csv"))
            emit(dac_figures(freq))
        else:
            emit(tune_figures(freq))
    return 0


if __name__ == "__main__":
    sys.exit(main())
