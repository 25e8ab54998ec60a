import math
from pathlib import Path

import numpy as np
from spicelib import RawRead


# FREQUENCY PLAN
F_REF_HZ = 300e6
HARMONIC = 3
F_LO_HZ = HARMONIC * F_REF_HZ

# CALIBRATION COUNTER
PRESCALE = 8
CAL_CLOCK_HZ = 30e6
CAL_WINDOW_CYCLES = 128
CAL_WINDOW_S = CAL_WINDOW_CYCLES / CAL_CLOCK_HZ                 # 4.2667 us
COUNT_LSB_HZ = PRESCALE * CAL_CLOCK_HZ / CAL_WINDOW_CYCLES      # 1.875 MHz at the LO


class RawFileError(Exception):
    pass


class MeasureError(ValueError):
    pass


# RAW FILES

def _header_fields(lines, path):
    fields = {}
    for number, line in enumerate(lines):
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: header line without a key: {line!r}")
        if key.strip().lower() == "variables":
            return fields, lines[number + 1:]
        fields[key.strip().lower()] = value.strip()
    raise RawFileError(f"{path}: header has no 'Variables:' section")


def _header_int(fields, key, path):
    try:
        return int(fields[key])
    except KeyError:
        raise RawFileError(f"{path}: header has no '{key}' field") from None
    except ValueError:
        raise RawFileError(f"{path}: header field '{key}' is not an integer: {fields[key]!r}") from None


def _check_values(block, points, variables, path, plot_name):
    if not block.endswith(b"\n"):
        raise RawFileError(f"{path}: plot '{plot_name}' ends in the middle of a line")
    lines = [line for line in block.split(b"\n") if line.strip()]
    if len(lines) != points * variables:
        raise RawFileError(
            f"{path}: plot '{plot_name}' declares {points} points of {variables} variables, "
            f"but holds {len(lines)} values")
    last_index = lines[-variables].split()[0]
    if last_index != str(points - 1).encode():
        raise RawFileError(f"{path}: plot '{plot_name}' ends at point {last_index.decode()!r}, not {points - 1}")


def _scan_plots(data, path):
    """Walk the plots of an ngspice raw file and check that every header matches its data."""
    plots = []
    position = 0
    while position < len(data):
        if not data.startswith(b"Title:", position):
            after = f" after the declared data of plot '{plots[-1]['name']}'" if plots else ""
            raise RawFileError(f"{path}: expected 'Title:' at byte {position}{after}")

        binary_mark = data.find(b"\nBinary:\n", position)
        values_mark = data.find(b"\nValues:\n", position)
        marks = [mark for mark in (binary_mark, values_mark) if mark >= 0]
        if not marks:
            raise RawFileError(f"{path}: header at byte {position} has no 'Binary:' or 'Values:' line")
        mark = min(marks)
        binary = mark == binary_mark
        data_start = mark + len(b"\nBinary:\n")

        try:
            text = data[position:mark].decode("ascii")
        except UnicodeDecodeError:
            raise RawFileError(f"{path}: header at byte {position} is not text") from None
        fields, variable_lines = _header_fields(text.splitlines(), path)
        plot_name = fields.get("plotname", "")
        points = _header_int(fields, "no. points", path)
        variables = _header_int(fields, "no. variables", path)
        if points < 1 or variables < 1:
            raise RawFileError(f"{path}: plot '{plot_name}' declares {points} points of {variables} variables")

        names = []
        for number, line in enumerate(variable_lines):
            parts = line.split()
            if len(parts) < 3 or parts[0] != str(number):
                raise RawFileError(f"{path}: plot '{plot_name}' has a malformed variable line {line!r}")
            names.append(parts[1])
        if len(names) != variables:
            raise RawFileError(
                f"{path}: plot '{plot_name}' declares {variables} variables but lists {len(names)}")

        if binary:
            width = 16 if "complex" in fields.get("flags", "").lower() else 8
            data_stop = data_start + points * variables * width
            if data_stop > len(data):
                raise RawFileError(
                    f"{path}: plot '{plot_name}' is truncated, {points} points need "
                    f"{data_stop - data_start} bytes, {len(data) - data_start} present")
        else:
            data_stop = data.find(b"Title:", data_start)
            if data_stop < 0:
                data_stop = len(data)
            _check_values(data[data_start:data_stop], points, variables, path, plot_name)

        plots.append({"name": plot_name, "points": points, "names": names})
        position = data_stop
    if not plots:
        raise RawFileError(f"{path}: file is empty")
    return plots


def _pick_plot(plots, plot, path):
    titles = [entry["name"] for entry in plots]
    if plot is None:
        if len(plots) == 1:
            return 0
        matches = [number for number, title in enumerate(titles) if "transient" in title.lower()]
    else:
        matches = [number for number, title in enumerate(titles) if plot.lower() in title.lower()]
    if len(matches) != 1:
        raise RawFileError(f"{path}: cannot choose one plot for {plot!r} among {titles}")
    return matches[0]


def _resolve_name(name, available):
    lowered = {entry.lower(): entry for entry in available}
    candidates = [name.lower(), f"v({name.lower()})"]
    if name.lower().endswith("#branch"):
        candidates.append(f"i({name.lower()[:-len('#branch')]})")
    for candidate in candidates:
        if candidate in lowered:
            return lowered[candidate]
    return None


def read_raw(path, names=None, plot=None):
    """Read traces from an ngspice raw file (binary or ASCII).

    Returns a dict of arrays keyed by the requested names, plus the sweep
    axis under its own name ('time' for a transient). With names=None every
    trace is returned. A file holding several plots needs plot (a part of
    the plot name) unless exactly one of them is a transient.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from error

    plots = _scan_plots(data, path)
    index = _pick_plot(plots, plot, path)
    layout = plots[index]

    wanted = list(layout["names"]) if names is None else list(names)
    resolved = {}
    for name in wanted:
        trace = _resolve_name(name, layout["names"])
        if trace is None:
            raise RawFileError(f"{path}: no trace {name!r} in plot '{layout['name']}', "
                               f"available: {layout['names']}")
        resolved[name] = trace

    # spicelib raises a mix of its own, index and value errors on damaged files
    try:
        raw = RawRead(path, traces_to_read=sorted(set(resolved.values())), dialect="ngspice", verbose=False)
        found = raw.plots[index] if len(raw.plots) == len(plots) else None
        if found is None or found.nPoints != layout["points"]:
            raise RawFileError(f"{path}: spicelib sees a different plot layout than the header")
        axis_name = layout["names"][0]
        result = {}
        if found.has_axis:
            result[axis_name] = np.array(found.get_trace(axis_name).data)
        for name, trace in resolved.items():
            result[name] = np.array(found.get_trace(trace).data)
    except RawFileError:
        raise
    except Exception as error:
        raise RawFileError(f"{path}: unreadable raw file ({error})") from error

    for name, values in result.items():
        if values.shape != (layout["points"],):
            raise RawFileError(f"{path}: trace {name!r} holds {values.size} points, "
                               f"header says {layout['points']}")
        if not np.all(np.isfinite(values)):
            raise RawFileError(f"{path}: trace {name!r} contains non-finite values")
    if found.has_axis and np.any(np.diff(np.real(result[axis_name])) < 0):
        raise RawFileError(f"{path}: axis '{axis_name}' is not monotonic")
    return result


# WAVEFORMS

def crossings(t, v, level=0.0, edge="rise"):
    """Times where v crosses level, interpolated linearly between samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError("t and v must be 1-D arrays of the same length")

    above = v >= 0.0
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    v0 = v[index]
    v1 = v[index + 1]
    return t[index] + (t[index + 1] - t[index]) * (-v0) / (v1 - v0)


def _window(times, t_from, t_to):
    keep = np.ones(times.shape, dtype=bool)
    if t_from is not None:
        keep &= times >= t_from
    if t_to is not None:
        keep &= times <= t_to
    return times[keep]


def frequency(t, v, t_from=None, t_to=None):
    """Mean frequency in Hz from the rising zero crossings inside the window."""
    rises = _window(crossings(t, v), t_from, t_to)
    if rises.size < 2:
        raise MeasureError(f"need two rising crossings for a frequency, found {rises.size}")
    return (rises.size - 1) / (rises[-1] - rises[0])


def sliding_peak_to_peak(t, v, window_s):
    """Peak-to-peak of v over the trailing window [t_i - window_s, t_i] at every sample t_i.

    Exact on the samples of a nonuniform grid: the window holds every sample from the first at or
    after t_i - window_s up to t_i. Near the start of the record the window is shorter.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size == 0:
        raise MeasureError("t and v must be 1-D arrays of the same, non-zero length")
    if not window_s > 0:
        raise MeasureError(f"window must be positive, not {window_s}")
    if np.any(np.diff(t) < 0):
        raise MeasureError("t must not decrease")

    stop = np.arange(t.size)
    start = np.searchsorted(t, t - window_s, side="left")
    level = np.floor(np.log2(stop - start + 1)).astype(int)

    # SPARSE TABLE
    # highs[k][i] and lows[k][i] hold the extremes of v[i:i + 2**k]
    highs, lows = [v], [v]
    for k in range(1, int(level.max()) + 1):
        half = 1 << (k - 1)
        highs.append(np.maximum(highs[-1][:-half], highs[-1][half:]))
        lows.append(np.minimum(lows[-1][:-half], lows[-1][half:]))

    result = np.empty(t.size)
    for k in np.unique(level):
        at = np.flatnonzero(level == k)
        left, right = start[at], stop[at] - (1 << k) + 1
        high = np.maximum(highs[k][left], highs[k][right])
        low = np.minimum(lows[k][left], lows[k][right])
        result[at] = high - low
    return result


def sliding_mean(t, v, window_s):
    """Time-weighted mean of v over the trailing window [t_i - window_s, t_i] at every sample t_i,
    by the trapezoidal rule with v interpolated at the window's start. Near the start of the record
    the window is shorter."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise MeasureError("t and v must be 1-D arrays of the same length, two samples or more")
    if not window_s > 0:
        raise MeasureError(f"window must be positive, not {window_s}")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("t must increase")
    area = np.concatenate([[0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)])
    start = np.maximum(t - window_s, t[0])
    area_start = np.interp(start, t, area)
    span = t - start
    result = v.copy()
    inside = span > 0
    result[inside] = (area[inside] - area_start[inside]) / span[inside]
    return result


# FREE-RUNNING FREQUENCY AFTER A CODE CHANGE
# A one-LSB step, a major transition's glitch too, settles within about 14 ns at tt as the replica loop
# brings vbp back, and a jump of 60 codes to within 0.3 MHz in about 40 ns, with a slower 0.2 MHz tail
# over the next 60 ns. A settled ring near three times the reference still beats with it, which moves
# 10 ns readings by about 0.1 MHz at the beat, 13 to 100 MHz away. Readings after a jump are therefore
# judged by a line over the last six windows, not by pairs, which a beat of 40 ns or more can keep
# apart for ever, and the reading is their mean.
STEP_SETTLE_NS = 14.0
SETTLE_TOLERANCE_HZ = 0.05e6
SETTLE_WINDOW_NS = 10.0
SETTLE_SPAN = 6
SETTLE_MAX_WINDOWS = 24


def settled_reading(reading, tolerance_hz=SETTLE_TOLERANCE_HZ, max_windows=SETTLE_MAX_WINDOWS,
                    span=SETTLE_SPAN):
    """Reads consecutive windows until a line through the last span readings drifts less than
    tolerance_hz over two windows.

    reading(index) gives the frequency in Hz over window index (0, 1, 2, ... in that order, each
    window following the one before). Returns the mean of the last span readings. Raises MeasureError
    when max_windows readings never settle, or when a reading is not a finite positive number.
    """
    if span < 4 or max_windows < span:
        raise ValueError(f"settling needs a span of at least four windows and as many windows, "
                         f"not {span} and {max_windows}")
    readings = []
    for index in range(max_windows):
        value = float(reading(index))
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"window {index} reads a frequency of {value!r}")
        readings.append(value)
        if len(readings) >= span:
            recent = np.array(readings[-span:])
            drift = np.polyfit(np.arange(span), recent, 1)[0]
            if abs(2 * drift) < tolerance_hz:
                return float(recent.mean())
    moves = ", ".join(f"{(b - a) / 1e6:+.3f}" for a, b in zip(readings[:-1], readings[1:]))
    raise MeasureError(
        f"frequency did not settle to {tolerance_hz / 1e6:g} MHz in {max_windows} windows "
        f"(moves in MHz: {moves})")


def lo_count(f_lo_hz, phase=0.0):
    """Calibration count for an LO frequency.

    The counter sees the ring divided by 8 for 128 cycles of the 30 MHz
    clock. The count is floor(f_lo / 8 * 128 / 30 MHz + phase), where phase
    in [0, 1) is the position of the first prescaled edge in the window. The
    default phase of 0 is the plain floor, so 900 MHz reads exactly 480.
    """
    if not 0.0 <= phase < 1.0:
        raise ValueError(f"counting phase must be in [0, 1), not {phase}")
    return math.floor(f_lo_hz * CAL_WINDOW_CYCLES / (PRESCALE * CAL_CLOCK_HZ) + phase)


# LOCK DETECTOR

LOCK_PERIODS = 30               # reference periods that a lock check judges


def lock_check(t_ref_rise, t_lo_rise, t_judge, periods=LOCK_PERIODS, max_drift_deg=2.0, max_jump_deg=30.0):
    """Judge injection lock of the LO against three times the reference.

    t_judge is the reference step time plus the settling time. The last
    `periods` reference periods are used, and each of them must start after
    t_judge. Every reference period gives one phase, the mean of its three
    LO rising edges against the points r_k + j (r_k+1 - r_k) / 3. A line is
    fitted through these phases, and the run is locked when the fitted drift
    over the window is under max_drift_deg with no cycle slip and no phase
    jump. A slip is a period whose three grid points do not get exactly one
    LO edge each, and a jump is a change of more than max_jump_deg from one
    period to the next. Phase is positive when the LO leads.
    """
    ref = np.asarray(t_ref_rise, dtype=float)
    lo = np.asarray(t_lo_rise, dtype=float)

    # WINDOW
    # One extra period ahead of the window is needed because an LO edge that
    # leads its grid point can sit before the first reference edge.
    judged = np.flatnonzero(ref >= t_judge)
    if judged.size < periods + 2:
        raise MeasureError(
            f"{max(judged.size - 2, 0)} reference periods after t_judge, lock check needs {periods}")
    last = ref.size - 1
    first = last - periods

    # GRID POSITION OF LO EDGES
    # x counts LO cycles of the ideal 3x grid, interpolated between reference edges.
    lo = lo[(lo >= ref[first - 1]) & (lo <= ref[last])]
    x = HARMONIC * np.interp(lo, ref, np.arange(ref.size, dtype=float))

    cells = HARMONIC * periods
    in_window = (x >= HARMONIC * first) & (x < HARMONIC * last)
    if not np.any(in_window):
        return {"locked": False, "drift_deg": math.nan, "slips": periods, "jumps": 0,
                "phase_deg": math.nan, "t_start": float(ref[first]), "t_stop": float(ref[last]),
                "periods": periods}

    # Each LO edge is given to the grid point nearest to the mean phase, so
    # a locked ring sits half a cycle away from any cell boundary.
    fraction = x[in_window] - np.floor(x[in_window])
    offset = np.angle(np.mean(np.exp(2j * np.pi * fraction))) / (2 * np.pi)
    grid = np.floor(x - offset + 0.5).astype(int) - HARMONIC * first
    keep = (grid >= 0) & (grid < cells)
    grid = grid[keep]
    phase = np.unwrap(360.0 * (grid + HARMONIC * first - x[keep]), period=360.0)

    # CYCLE SLIPS
    per_cell = np.bincount(grid, minlength=cells)
    slips = int(np.count_nonzero(np.any(per_cell.reshape(periods, HARMONIC) != 1, axis=1)))

    # PHASE PER REFERENCE PERIOD
    period_of = grid // HARMONIC
    edges = np.bincount(period_of, minlength=periods)
    total = np.bincount(period_of, weights=phase, minlength=periods)
    valid = edges > 0
    period_phase = total[valid] / edges[valid]
    centres = 0.5 * (ref[first:last] + ref[first + 1:last + 1])[valid]

    # DRIFT AND JUMPS
    if period_phase.size >= 2:
        slope = np.polyfit(centres - centres[0], period_phase, 1)[0]
        drift = float(slope * (ref[last] - ref[first]))
        jumps = int(np.count_nonzero(np.abs(np.diff(period_phase)) > max_jump_deg))
    else:
        drift = math.nan
        jumps = 0

    locked = slips == 0 and jumps == 0 and abs(drift) < max_drift_deg
    mean_phase = float(np.mean(period_phase)) if period_phase.size else math.nan
    return {"locked": bool(locked), "drift_deg": drift, "slips": slips, "jumps": jumps,
            "phase_deg": mean_phase, "t_start": float(ref[first]),
            "t_stop": float(ref[last]), "periods": periods}


def lock_check_step(t_ref_rise, t_lo_rise, t_step, t_judge, periods=LOCK_PERIODS, **limits):
    """Judge lock around a reference step: the periods before the step and after t_judge.

    A free ring that happens to sit at three times the reference on one side of the step reads
    locked over that window alone, so both windows are judged, each with lock_check, and the run
    is locked only when both are. The window before the step is the last `periods` reference
    periods ending at the last reference edge at or before t_step; the ring must have been locked
    for one period more. The result is lock_check's result after the step, with 'locked' for
    both windows, 'locked_after', and the window before the step under 'locked_before',
    'drift_before_deg', 'slips_before' and 'jumps_before'.
    """
    ref = np.asarray(t_ref_rise, dtype=float)
    lo = np.asarray(t_lo_rise, dtype=float)
    if t_judge < t_step:
        raise MeasureError(f"judging starts at {t_judge!r} s, before the reference step at {t_step!r} s")
    before_ref = ref[ref <= t_step]
    if before_ref.size < periods + 2:
        raise MeasureError(
            f"{max(before_ref.size - 2, 0)} reference periods before the step, lock check needs {periods}")
    before = lock_check(before_ref, lo, before_ref[-(periods + 2)], periods, **limits)
    after = lock_check(ref, lo, t_judge, periods, **limits)
    result = dict(after)
    result.update({
        "locked": bool(before["locked"] and after["locked"]),
        "locked_after": after["locked"],
        "locked_before": before["locked"],
        "drift_before_deg": before["drift_deg"],
        "slips_before": before["slips"],
        "jumps_before": before["jumps"],
    })
    return result


# QUADRATURE AND POWER

IQ_PERIOD_TOLERANCE = 0.10      # an I period this far from the median means a missing or extra edge


def check_iq_edges(t_i_rise, t_q_rise, tolerance=IQ_PERIOD_TOLERANCE):
    """Rejects I and Q edges that do not make a clean quadrature pair.

    Every I period must lie within tolerance of the median I period (a missing I edge makes one
    period twice as long), and every I cycle, from one I rising edge to the next, must hold
    exactly one Q rising edge.
    """
    i_rise = np.asarray(t_i_rise, dtype=float)
    q_rise = np.asarray(t_q_rise, dtype=float)
    if i_rise.size < 2 or q_rise.size < 1:
        raise MeasureError(f"need two I edges and one Q edge for an I/Q error, "
                           f"found {i_rise.size} and {q_rise.size}")
    period = np.diff(i_rise)
    median = float(np.median(period))
    off = np.flatnonzero(np.abs(period - median) > tolerance * median)
    if off.size:
        first = int(off[0])
        raise MeasureError(
            f"I period {first} is {period[first] * 1e12:.1f} ps against a median of {median * 1e12:.1f} ps "
            f"({off.size} periods more than {tolerance:.0%} off): an I edge is missing or extra")
    held = np.diff(np.searchsorted(q_rise, i_rise, side="left"))
    wrong = np.flatnonzero(held != 1)
    if wrong.size:
        first = int(wrong[0])
        raise MeasureError(f"I cycle {first} holds {held[first]} Q edges, not one "
                           f"({wrong.size} cycles wrong): a Q edge is missing or extra")


def fundamental(t, v, f_hz, t_from, t_to):
    """Integral of v(t) exp(-j 2 pi f t) over [t_from, t_to], trapezoidal on the samples of v."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError("t and v must be 1-D arrays of the same length")
    times, values = window_samples(t, v, t_from, t_to)
    product = values * np.exp(-2j * np.pi * f_hz * times)
    return complex(np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(times)))


def window_samples(t, y, t_from, t_to, what="window"):
    """The samples of y inside [t_from, t_to], with both ends interpolated onto the window's edges."""
    if not t[0] <= t_from < t_to <= t[-1]:
        raise MeasureError(f"{what} [{t_from}, {t_to}] is outside the record [{t[0]}, {t[-1]}]")
    inside = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[inside], [t_to]))
    values = np.concatenate(([np.interp(t_from, t, y)], y[inside], [np.interp(t_to, t, y)]))
    return times, values


def iq_error_deg(t, v_i, v_q, t_from, t_to=None):
    """I/Q phase error in degrees from the fundamentals of the I and Q waveforms.

    v_i and v_q are the differential I and Q outputs sampled at t (any grid). The I rising edges
    inside [t_from, t_to] set the window, a whole number of LO periods from the first to the last,
    and the LO frequency f over it. The edges must pass check_iq_edges. Each waveform is projected
    onto exp(-j 2 pi f t) over the window, and the error is the lag of Q behind I minus 90
    degrees, in [-90, 270): 0 in quadrature, positive when Q lags by more than 90 degrees. Duty
    cycle and single edges move it only through the fundamental.
    """
    t = np.asarray(t, dtype=float)
    t_to = float(t[-1]) if t_to is None else t_to
    i_rise = crossings(t, v_i)
    q_rise = crossings(t, v_q)
    i_rise = i_rise[(i_rise >= t_from) & (i_rise <= t_to)]
    q_rise = q_rise[(q_rise >= t_from) & (q_rise <= t_to)]
    check_iq_edges(i_rise, q_rise)

    start, stop = float(i_rise[0]), float(i_rise[-1])
    f_hz = (i_rise.size - 1) / (stop - start)
    phasor_i = fundamental(t, v_i, f_hz, start, stop)
    phasor_q = fundamental(t, v_q, f_hz, start, stop)
    if abs(phasor_i) == 0.0 or abs(phasor_q) == 0.0:
        raise MeasureError("I or Q has no fundamental over the window")
    lag = math.degrees(np.angle(phasor_i) - np.angle(phasor_q))
    return float(lag % 360.0 - 90.0)


def power_w(t, v, i, t_from, t_to):
    """Mean power delivered by a source over [t_from, t_to], from its voltage and ngspice current.

    ngspice gives a source current that is negative when the source delivers
    power, so the delivered power is -v * i.
    """
    t = np.asarray(t, dtype=float)
    p = -np.asarray(v, dtype=float) * np.asarray(i, dtype=float)
    times, watts = window_samples(t, p, t_from, t_to, "power window")
    energy = np.sum(0.5 * (watts[1:] + watts[:-1]) * np.diff(times))
    return float(energy / (t_to - t_from))
