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
COUNT_TARGET = 480                                              # count at exactly 900 MHz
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

def lock_check(t_ref_rise, t_lo_rise, t_judge, periods=30, max_drift_deg=2.0, max_jump_deg=30.0):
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


# QUADRATURE AND POWER

def iq_error_deg(t_i_rise, t_q_rise):
    """Mean delay from each I rising edge to the next Q rising edge, in degrees, minus 90."""
    i_rise = np.asarray(t_i_rise, dtype=float)
    q_rise = np.asarray(t_q_rise, dtype=float)
    if i_rise.size < 2 or q_rise.size < 1:
        raise MeasureError("need two I edges and one Q edge for an I/Q error")

    start = i_rise[:-1]
    period = np.diff(i_rise)
    following = np.searchsorted(q_rise, start, side="right")
    paired = following < q_rise.size
    if not np.any(paired):
        raise MeasureError("no Q edge follows an I edge")

    delay = q_rise[following[paired]] - start[paired]
    if np.any(delay >= period[paired]):
        raise MeasureError("an I cycle holds no Q edge")
    return float(np.mean(360.0 * delay / period[paired]) - 90.0)


def power_w(t, v, i, t_from, t_to):
    """Mean power delivered by a source over [t_from, t_to], from its voltage and ngspice current.

    ngspice gives a source current that is negative when the source delivers
    power, so the delivered power is -v * i.
    """
    t = np.asarray(t, dtype=float)
    p = -np.asarray(v, dtype=float) * np.asarray(i, dtype=float)
    if not t[0] <= t_from < t_to <= t[-1]:
        raise MeasureError(f"power window [{t_from}, {t_to}] is outside the record [{t[0]}, {t[-1]}]")

    inside = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[inside], [t_to]))
    watts = np.concatenate(([np.interp(t_from, t, p)], p[inside], [np.interp(t_to, t, p)]))
    energy = np.sum(0.5 * (watts[1:] + watts[:-1]) * np.diff(times))
    return float(energy / (t_to - t_from))
