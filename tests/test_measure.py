import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from appiqo.measure import (
    COUNT_LSB_HZ, F_LO_HZ, F_REF_HZ, MeasureError, RawFileError, check_iq_edges, crossings, frequency,
    fundamental, iq_error_deg, lo_count, lock_check, lock_check_step, power_w, read_raw,
    settled_reading, sliding_mean, sliding_peak_to_peak,
)


# SIGNAL HELPERS

def sampled(stop, points=40000, seed=1):
    """Non-uniform time grid, as a variable-step simulator gives."""
    rng = np.random.default_rng(seed)
    return np.sort(np.concatenate(([0.0, stop], rng.uniform(0.0, stop, points - 2))))


def differential(t, f, phase_deg=0.0, common=0.9, amplitude=0.4):
    """Positive and negative outputs of a differential sine lagging by phase_deg."""
    wave = amplitude * np.sin(2 * np.pi * f * t - np.radians(phase_deg))
    return common + wave, common - wave


def integer_times(t, cycles):
    """Times where a monotonic cycle count passes each integer."""
    numbers = np.arange(math.ceil(cycles[0]), math.floor(cycles[-1]) + 1)
    return np.interp(numbers, cycles, t)


def stepped_reference(f_before, f_after, t_step, t_stop):
    """Rising edges of a reference that changes frequency at t_step without a phase jump."""
    t = np.array([0.0, t_step, t_stop])
    cycles = np.array([0.0, f_before * t_step, f_before * t_step + f_after * (t_stop - t_step)])
    return integer_times(t, cycles)


def locked_lo(ref, pattern_deg=(0.0, 4.0, 8.0), jitter_deg=0.0, seed=1):
    """LO edges locked to 3x the reference, each cycle of a period at its own phase lag."""
    start = ref[:-1, None]
    third = np.diff(ref)[:, None] / 3
    lag = np.asarray(pattern_deg)[None, :] / 360
    edges = start + (np.arange(3)[None, :] + lag) * third
    if jitter_deg:
        rng = np.random.default_rng(seed)
        edges = edges + rng.uniform(-jitter_deg, jitter_deg, edges.shape) / 360 * third
    return edges.ravel()


def free_lo(f, t_stop, offset=0.25):
    return (np.arange(math.floor(f * t_stop)) + offset) / f


# RAW FILES

@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_raw_known_values(rc_raw, kind):
    data = read_raw(rc_raw[kind], ["v(out)", "V(MID)", "v(vdd)", "i(vdd)", "clock"])
    t = data["time"]
    assert t[0] == 0.0 and t[-1] == pytest.approx(10e-9, rel=1e-12)
    assert np.all(np.diff(t) > 0)
    assert np.all(data["V(MID)"] == pytest.approx(1.2, abs=1e-9))
    assert np.interp(2e-9, t, data["v(out)"]) == pytest.approx(1 - math.exp(-1), abs=1e-3)
    assert np.all(data["i(vdd)"] == pytest.approx(-0.6e-3, rel=1e-9))
    assert frequency(t, data["clock"]) == pytest.approx(900e6, rel=1e-6)


def test_raw_binary_and_ascii_agree(rc_raw):
    binary = read_raw(rc_raw["binary"])
    ascii_ = read_raw(rc_raw["ascii"])
    assert list(binary) == list(ascii_)
    for name in binary:
        np.testing.assert_allclose(binary[name], ascii_[name], rtol=1e-12, atol=1e-18)


def test_raw_ngspice_power_sign(rc_raw):
    data = read_raw(rc_raw["binary"], ["v(vdd)", "i(vdd)"])
    watts = power_w(data["time"], data["v(vdd)"], data["i(vdd)"], 1e-9, 9e-9)
    assert watts == pytest.approx(1.8 ** 2 / 3e3, rel=1e-9)


def test_raw_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


def test_raw_missing_trace(rc_raw):
    with pytest.raises(RawFileError, match="no trace"):
        read_raw(rc_raw["binary"], ["v(lo_ip)"])


@pytest.mark.parametrize("kind, cut", [
    ("binary", 8), ("binary", 4000), ("ascii", 3), ("ascii", 500),
])
def test_raw_truncated(rc_raw, tmp_path, kind, cut):
    data = rc_raw[kind].read_bytes()
    damaged = tmp_path / f"cut_{kind}.raw"
    damaged.write_bytes(data[:-cut])
    with pytest.raises(RawFileError):
        read_raw(damaged)


def test_raw_data_beyond_points(rc_raw, tmp_path):
    damaged = tmp_path / "long.raw"
    damaged.write_bytes(rc_raw["binary"].read_bytes() + bytes(48))
    with pytest.raises(RawFileError, match="after the declared data"):
        read_raw(damaged)


@pytest.mark.parametrize("old, new", [
    (b"No. Points:", b"No. Pts:"),
    (b"No. Variables: 9", b"No. Variables: 10"),
    (b"\t4\tv(out)\tvoltage", b"\t4\tv(out)"),
    (b"Variables:\n", b"Variable list\n"),
    (b"Title:", b"Titel:"),
])
def test_raw_garbled_header(rc_raw, tmp_path, old, new):
    for kind in ("binary", "ascii"):
        data = rc_raw[kind].read_bytes()
        assert old in data
        damaged = tmp_path / f"garbled_{kind}.raw"
        damaged.write_bytes(data.replace(old, new, 1))
        with pytest.raises(RawFileError):
            read_raw(damaged)


def test_raw_garbled_point_count(rc_raw, tmp_path):
    data = rc_raw["ascii"].read_bytes()
    head, marker, rest = data.partition(b"No. Points:")
    value, newline, tail = rest.partition(b"\n")
    points = int(value)
    for wrong in (points - 1, points + 1):
        damaged = tmp_path / "points.raw"
        damaged.write_bytes(head + marker + f" {wrong}".encode() + newline + tail)
        with pytest.raises(RawFileError):
            read_raw(damaged)


# CROSSINGS AND FREQUENCY

def test_crossings_edges_and_level():
    period = 1 / F_LO_HZ
    t = sampled(20 * period)
    # 30 % duty trapezoid: rises at k T, falls at k T + 0.3 T
    phase = (t / period) % 1.0
    v = np.interp(phase, [0.0, 0.05, 0.3, 0.35, 1.0], [0.0, 1.0, 1.0, 0.0, 0.0])
    rises = crossings(t, v, level=0.5)
    falls = crossings(t, v, level=0.5, edge="fall")
    np.testing.assert_allclose(rises, (np.arange(rises.size) + 0.025) * period, atol=1e-15)
    np.testing.assert_allclose(falls, (np.arange(falls.size) + 0.325) * period, atol=1e-15)
    assert rises.size == falls.size == 20
    with pytest.raises(ValueError):
        crossings(t, v, edge="both")


def test_crossings_sample_on_level():
    t = np.arange(7.0)
    v = np.array([-1.0, 0.0, 1.0, 0.0, -1.0, 0.0, -1.0])
    np.testing.assert_array_equal(crossings(t, v), [1.0, 5.0])
    np.testing.assert_array_equal(crossings(t, v, edge="fall"), [3.0, 5.0])


def test_frequency_of_differential_sine():
    t = sampled(50e-9)
    positive, negative = differential(t, 900e6)
    assert frequency(t, positive - negative) == pytest.approx(900e6, rel=1e-6)


def test_frequency_window():
    t = sampled(40e-9, points=80000)
    cycles = np.where(t < 20e-9, 800e6 * t, 800e6 * 20e-9 + 900e6 * (t - 20e-9))
    v = np.sin(2 * np.pi * cycles)
    assert frequency(t, v, t_to=19e-9) == pytest.approx(800e6, rel=1e-5)
    assert frequency(t, v, t_from=21e-9) == pytest.approx(900e6, rel=1e-5)
    with pytest.raises(MeasureError):
        frequency(t, v, t_from=21e-9, t_to=22e-9)


# CALIBRATION COUNT

def test_lo_count():
    assert lo_count(900e6) == 480
    assert COUNT_LSB_HZ == 1.875e6
    for k in range(-6, 7):
        assert lo_count(900e6 + k * COUNT_LSB_HZ) == 480 + k
    assert lo_count(901.874e6) == 480
    assert lo_count(899.999e6) == 479
    assert lo_count(899.999e6, phase=0.5) == 480
    assert lo_count(840e6) == 448 and lo_count(960e6) == 512
    with pytest.raises(ValueError):
        lo_count(900e6, phase=1.0)


# I/Q ERROR

def square(t, rises, falls, edge=40e-12, amplitude=0.4):
    """Differential square wave, +amplitude from each rise to the next fall, with linear edges."""
    knots = []
    for rise, fall in zip(rises, falls):
        knots += [(rise - edge / 2, -amplitude), (rise + edge / 2, amplitude),
                  (fall - edge / 2, amplitude), (fall + edge / 2, -amplitude)]
    times, values = zip(*knots)
    return np.interp(t, times, values)


def clock(t, f, delay_periods=0.0, duty=0.5, cycles=None, **kwargs):
    """Square wave of frequency f rising at (k + delay_periods) / f, high for duty of a period."""
    count = cycles if cycles is not None else int(t[-1] * f) + 2
    rises = (np.arange(-1, count) + delay_periods) / f
    return square(t, rises, rises + duty / f, **kwargs), rises


@pytest.mark.parametrize("lag_deg, expected", [(87.0, -3.0), (93.0, 3.0), (90.0, 0.0)])
def test_iq_error(lag_deg, expected):
    t = sampled(30e-9)
    i_p, i_n = differential(t, 900e6)
    q_p, q_n = differential(t, 900e6, phase_deg=lag_deg)
    error = iq_error_deg(t, i_p - i_n, q_p - q_n, 0.0)
    assert error == pytest.approx(expected, abs=0.01)


def test_iq_error_swapped_outputs():
    t = sampled(30e-9)
    i_p, i_n = differential(t, 900e6)
    q_p, q_n = differential(t, 900e6, phase_deg=87.0)
    swapped = iq_error_deg(t, q_p - q_n, i_p - i_n, 0.0)
    inverted = iq_error_deg(t, i_p - i_n, q_n - q_p, 0.0)
    assert swapped == pytest.approx(183.0, abs=0.01)
    assert inverted == pytest.approx(177.0, abs=0.01)


@pytest.mark.parametrize("lag_deg, expected", [(87.0, -3.0), (93.0, 3.0)])
def test_iq_error_square_waves_in_a_window(lag_deg, expected):
    # 40 ps edges on a 20 ps-class nonuniform grid, judged over a window inside the record
    t = sampled(120e-9, points=60000)
    v_i, _ = clock(t, 901.5e6)
    v_q, _ = clock(t, 901.5e6, delay_periods=lag_deg / 360)
    assert iq_error_deg(t, v_i, v_q, 20e-9, 110e-9) == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("short", ["q", "i"])
def test_iq_error_unequal_duty_reads_the_fundamentals(short):
    # One output high for 45% of a period, the other for 50%, with the centres of their high halves,
    # and so their fundamentals, a quarter period apart. Rising edges alone would read 9 degrees off.
    t = sampled(110e-9, points=60000)
    f = 900e6
    duty_i, duty_q = (0.5, 0.45) if short == "q" else (0.45, 0.5)
    v_i, i_rises = clock(t, f, duty=duty_i)
    centre_q = duty_i / 2 + 0.25
    v_q, q_rises = clock(t, f, delay_periods=centre_q - duty_q / 2, duty=duty_q)
    error = iq_error_deg(t, v_i, v_q, 10e-9, 100e-9)
    assert error == pytest.approx(0.0, abs=0.05)
    edge_error = 360 * (q_rises[1] - i_rises[1]) * f - 90
    assert abs(edge_error) == pytest.approx(9.0, abs=1e-6)
    # the same pair with Q a further 3 degrees late reads +3, so a 0 is not a default
    v_q_late, _ = clock(t, f, delay_periods=centre_q - duty_q / 2 + 3 / 360, duty=duty_q)
    assert iq_error_deg(t, v_i, v_q_late, 10e-9, 100e-9) == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("which, kick", [("q", 0.1), ("q", -0.1), ("i", 0.05), ("i", -0.05)])
def test_iq_error_kicked_edge_barely_moves_it(which, kick):
    # One rising edge of 81 judged cycles moved by a tenth (Q) or a twentieth (I) of a period
    t = sampled(110e-9, points=60000)
    f = 900e6
    rises_i = (np.arange(-1, 100)) / f
    rises_q = rises_i + 0.25 / f
    clean = iq_error_deg(t, square(t, rises_i, rises_i + 0.5 / f), square(t, rises_q, rises_q + 0.5 / f),
                         10e-9, 100e-9)
    moved_i, moved_q = rises_i.copy(), rises_q.copy()
    target = moved_q if which == "q" else moved_i
    target[50] += kick / f
    kicked = iq_error_deg(t, square(t, moved_i, rises_i + 0.5 / f), square(t, moved_q, rises_q + 0.5 / f),
                          10e-9, 100e-9)
    assert clean == pytest.approx(0.0, abs=0.02)
    # The kick, 36 or 18 degrees on one of 81 judged cycles, moves the fundamental by about half of
    # kick / 81 (the edge and not the whole cycle moves): 0.2 or 0.1 degrees, in the kick's direction.
    moved = kicked - clean
    share = abs(kick) * 360 / 81
    assert 0.3 * share < abs(moved) < 0.6 * share
    assert np.sign(moved) == np.sign(kick) * (1 if which == "q" else -1)


def test_iq_error_missing_i_edge_fails():
    t = sampled(110e-9, points=60000)
    f = 900e6
    rises_i = np.arange(-1, 100) / f
    rises_q = rises_i + 0.25 / f
    v_q = square(t, rises_q, rises_q + 0.5 / f)
    keep = np.arange(rises_i.size) != 40       # one I pulse, so one I rising edge, gone
    v_i = square(t, rises_i[keep], rises_i[keep] + 0.5 / f)
    with pytest.raises(MeasureError, match="I edge is missing"):
        iq_error_deg(t, v_i, v_q, 10e-9, 100e-9)
    # the same record with every I edge passes
    assert iq_error_deg(t, square(t, rises_i, rises_i + 0.5 / f), v_q, 10e-9, 100e-9) == pytest.approx(0.0, abs=0.02)


def test_iq_error_missing_q_edge_fails():
    t = sampled(110e-9, points=60000)
    f = 900e6
    rises_i = np.arange(-1, 100) / f
    rises_q = rises_i + 0.25 / f
    keep = np.arange(rises_q.size) != 40
    with pytest.raises(MeasureError, match="Q edge"):
        iq_error_deg(t, square(t, rises_i, rises_i + 0.5 / f), square(t, rises_q[keep], rises_q[keep] + 0.5 / f),
                     10e-9, 100e-9)


def test_iq_edges_check():
    period = 1 / 900e6
    i_rise = np.arange(60) * period
    q_rise = i_rise + 0.25 * period
    check_iq_edges(i_rise, q_rise)
    with pytest.raises(MeasureError, match="I edge is missing"):
        check_iq_edges(np.delete(i_rise, 30), q_rise)
    with pytest.raises(MeasureError, match="I edge is missing or extra"):
        check_iq_edges(np.sort(np.append(i_rise, 30.5 * period)), q_rise)
    # an I period 8% long passes, 12% long fails
    stretched = i_rise.copy()
    stretched[31:] += 0.08 * period
    check_iq_edges(stretched, np.sort(np.append(q_rise[:31], q_rise[31:] + 0.08 * period)))
    stretched[31:] += 0.04 * period
    with pytest.raises(MeasureError):
        check_iq_edges(stretched, np.sort(np.append(q_rise[:31], q_rise[31:] + 0.12 * period)))
    with pytest.raises(MeasureError, match="Q edge is missing"):
        check_iq_edges(i_rise, np.delete(q_rise, 20))
    with pytest.raises(MeasureError, match="Q edge is missing or extra"):
        check_iq_edges(i_rise, np.sort(np.append(q_rise, 20.6 * period)))
    with pytest.raises(MeasureError):
        check_iq_edges(i_rise[:1], q_rise)
    with pytest.raises(MeasureError):
        check_iq_edges(i_rise, q_rise[:0])


def test_fundamental_known_phasor():
    t = sampled(20e-9, points=20000)
    f = 900e6
    v = 0.4 * np.cos(2 * np.pi * f * t - np.radians(30.0))
    stop = 15 / f
    phasor = fundamental(t, v, f, 0.0, stop)
    # 0.4 cos(wt - 30 deg) projects to 0.2 exp(-j 30 deg) for the length of the window
    assert abs(phasor) == pytest.approx(0.2 * stop, rel=1e-4)
    assert np.degrees(np.angle(phasor)) == pytest.approx(-30.0, abs=0.01)
    with pytest.raises(MeasureError):
        fundamental(t, v, f, 0.0, 25e-9)


# POWER

def test_power_time_weighted_and_sign():
    dense = np.linspace(0.0, 10e-9, 1001)
    sparse = np.linspace(10e-9, 20e-9, 11)[1:]
    t = np.concatenate((dense, sparse))
    current = np.where(t <= 10e-9, -1e-3, -3e-3)      # source delivering
    voltage = np.full_like(t, 1.0)
    # 10 ns at 1 mW, a 1 ns ramp, then 9 ns at 3 mW
    watts = power_w(t, voltage, current, 0.0, 20e-9)
    assert watts == pytest.approx(1.95e-3, rel=1e-9)
    assert np.mean(-voltage * current) < 1.1e-3
    assert power_w(t, voltage, -current, 0.0, 20e-9) == pytest.approx(-1.95e-3, rel=1e-9)
    assert power_w(t, voltage, current, 12.5e-9, 17.5e-9) == pytest.approx(3e-3, rel=1e-12)
    with pytest.raises(MeasureError):
        power_w(t, voltage, current, 5e-9, 25e-9)


# LOCK DETECTOR

def test_lock_beat_and_drift_sign():
    ref = stepped_reference(F_REF_HZ, F_REF_HZ, 0.0, 200e-9)
    fast = lock_check(ref, free_lo(905e6, 200e-9), 50e-9)
    slow = lock_check(ref, free_lo(895e6, 200e-9), 50e-9)
    window = 30 / F_REF_HZ
    assert not fast["locked"] and not slow["locked"]
    assert fast["drift_deg"] == pytest.approx(360 * 5e6 * window, rel=0.01)
    assert slow["drift_deg"] == pytest.approx(-360 * 5e6 * window, rel=0.01)


@pytest.mark.parametrize("step_hz", [-0.5e6, 0.5e6])
def test_lock_free_running_ring_needs_reference_step(step_hz):
    f_ring = 900.03e6
    t_step, t_settle, t_stop = 300e-9, 100e-9, 600e-9
    lo = free_lo(f_ring, t_stop)

    # Without the step the drift test alone cannot tell this ring from a locked one.
    steady = stepped_reference(F_REF_HZ, F_REF_HZ, t_step, t_step)
    before = lock_check(steady, lo[lo <= t_step], 100e-9)
    assert before["locked"]
    assert before["drift_deg"] == pytest.approx(360 * 0.03e6 * 100e-9, rel=0.01)

    ref = stepped_reference(F_REF_HZ, F_REF_HZ + step_hz, t_step, t_stop)
    after = lock_check(ref, lo, t_step + t_settle)
    detuning = f_ring - 3 * (F_REF_HZ + step_hz)
    assert not after["locked"]
    assert after["drift_deg"] == pytest.approx(360 * detuning * 30 / (F_REF_HZ + step_hz), rel=0.01)
    assert abs(after["drift_deg"]) >= (54.0 if step_hz < 0 else 52.0)


def test_lock_follows_reference_step():
    ref = stepped_reference(F_REF_HZ, F_REF_HZ + 0.5e6, 300e-9, 600e-9)
    result = lock_check(ref, locked_lo(ref, jitter_deg=0.2), 400e-9)
    assert result["locked"] and result["slips"] == 0
    assert abs(result["drift_deg"]) < 0.2


@pytest.mark.parametrize("edges", [89, 90, 91])
def test_lock_pattern_any_window(edges):
    ref = stepped_reference(F_REF_HZ, F_REF_HZ, 0.0, 40 / F_REF_HZ) + 0.5 / F_REF_HZ
    # The first edge of every period sits on the reference edge, and the jitter
    # puts it on either side of it.
    lo = locked_lo(ref, jitter_deg=0.3)[:edges]
    ref = ref[ref <= lo[-1]]
    assert lo.size == edges
    # 28 complete periods fit in every record
    result = lock_check(ref, lo, 0.0, periods=28)
    assert result["locked"]
    assert result["slips"] == 0 and result["jumps"] == 0
    assert abs(result["drift_deg"]) < 0.2
    assert result["phase_deg"] == pytest.approx(-4.0, abs=0.2)


def test_lock_small_beat_with_pattern():
    ref = stepped_reference(F_REF_HZ, F_REF_HZ, 0.0, 200e-9)
    beating = stepped_reference(F_REF_HZ + 0.1e6 / 3, F_REF_HZ + 0.1e6 / 3, 0.0, 200e-9)
    result = lock_check(ref, locked_lo(beating), 50e-9)
    assert not result["locked"]
    assert result["slips"] == 0
    assert result["drift_deg"] == pytest.approx(360 * 0.1e6 * 30 / F_REF_HZ, rel=0.02)

    half = stepped_reference(F_REF_HZ + 0.02e6 / 3, F_REF_HZ + 0.02e6 / 3, 0.0, 200e-9)
    assert lock_check(ref, locked_lo(half), 50e-9)["locked"]


def adler_edges(detuning_hz, half_range_hz=10e6, t_hold=600e-9):
    """Reference and LO edges of a ring pulled by the Adler equation.

    The ring is locked at the centre until t = 0, when the reference moves
    without a phase jump to detuning_hz above it.
    """
    def rate(_, phi):
        return 2 * np.pi * (detuning_hz - half_range_hz * np.sin(phi))

    t = np.linspace(0.0, t_hold, 60001)
    solution = solve_ivp(rate, (0.0, t_hold), [0.0], t_eval=t, rtol=1e-10, atol=1e-12)
    assert solution.success
    phi = solution.y[0]

    f_injection = F_LO_HZ + detuning_hz
    lead_in = np.linspace(-20e-9, 0.0, 2001)[:-1]
    t_all = np.concatenate((lead_in, t))
    injection = np.concatenate((F_LO_HZ * lead_in, f_injection * t))
    ring = injection - np.concatenate((np.zeros(lead_in.size), phi)) / (2 * np.pi)
    return integer_times(t_all, injection / 3), integer_times(t_all, ring + 0.1)


def test_lock_adler_inside_edge():
    ref, lo = adler_edges(10e6 - 0.1e6)
    result = lock_check(ref, lo, 0.0)
    assert result["locked"], result
    assert result["slips"] == 0


def test_lock_adler_outside_edge():
    ref, lo = adler_edges(10e6 + 0.1e6)
    result = lock_check(ref, lo, 0.0)
    # The slowest slip, at the bottleneck, still drifts 0.1 MHz x 360 x 100 ns.
    assert not result["locked"]
    assert result["drift_deg"] < -3.6


def test_lock_slip_jump_and_dead_ring():
    ref = stepped_reference(F_REF_HZ, F_REF_HZ, 0.0, 200e-9)
    lo = locked_lo(ref)

    missing = np.delete(lo, 130)
    slipped = lock_check(ref, missing, 50e-9)
    assert not slipped["locked"] and slipped["slips"] >= 1

    stepped = lo.copy()
    stepped[3 * 45:] += 40 / 360 / F_LO_HZ
    jumped = lock_check(ref, stepped, 50e-9)
    assert not jumped["locked"] and jumped["jumps"] == 1 and jumped["slips"] == 0

    dead = lock_check(ref, lo[lo < 160e-9], 50e-9)
    assert not dead["locked"] and dead["slips"] >= 10

    silent = lock_check(ref, lo[lo < 40e-9], 50e-9)
    assert not silent["locked"] and silent["slips"] == 30


def test_lock_needs_periods_after_judge():
    ref = stepped_reference(F_REF_HZ, F_REF_HZ, 0.0, 200e-9)
    lo = locked_lo(ref)
    with pytest.raises(MeasureError):
        lock_check(ref, lo, 200e-9 - 30 / F_REF_HZ)
    assert lock_check(ref, lo, 200e-9 - 32 / F_REF_HZ)["locked"]


# LOCK AROUND THE REFERENCE STEP

T_STEP, T_JUDGE, T_STOP = 300e-9, 400e-9, 520e-9


def step_reference():
    return stepped_reference(F_REF_HZ, F_REF_HZ + 0.5e6, T_STEP, T_STOP)


def test_lock_step_free_ring_at_three_times_the_stepped_reference():
    ref = step_reference()
    lo = free_lo(901.5e6, T_STOP)
    # the window after the step alone cannot tell this ring from a locked one
    after_only = lock_check(ref, lo, T_JUDGE)
    assert after_only["locked"]
    result = lock_check_step(ref, lo, T_STEP, T_JUDGE)
    assert not result["locked"]
    assert result["locked_after"] and not result["locked_before"]
    # 1.5 MHz against 900 MHz over the 30 periods before the step
    assert result["drift_before_deg"] == pytest.approx(360 * 1.5e6 * 30 / F_REF_HZ, rel=0.01)
    assert abs(result["drift_deg"]) < 0.2


def test_lock_step_free_ring_at_three_times_the_first_reference():
    ref = step_reference()
    lo = free_lo(900.0e6, T_STOP)
    result = lock_check_step(ref, lo, T_STEP, T_JUDGE)
    assert not result["locked"]
    assert result["locked_before"] and not result["locked_after"]
    assert abs(result["drift_before_deg"]) < 0.2
    assert result["drift_deg"] == pytest.approx(-360 * 1.5e6 * 30 / (F_REF_HZ + 0.5e6), rel=0.01)


def test_lock_step_ring_that_follows_the_step():
    ref = step_reference()
    result = lock_check_step(ref, locked_lo(ref, jitter_deg=0.2), T_STEP, T_JUDGE)
    assert result["locked"] and result["locked_before"] and result["locked_after"]
    assert result["slips"] == 0 and result["slips_before"] == 0
    assert abs(result["drift_deg"]) < 0.2 and abs(result["drift_before_deg"]) < 0.2
    # the window before the step ends at the last reference edge at or before the step
    assert result["t_start"] >= T_JUDGE


def test_lock_step_ring_that_slips_before_the_step():
    ref = step_reference()
    lo = locked_lo(ref)
    slipped = np.delete(lo, np.searchsorted(lo, T_STEP - 50e-9))
    result = lock_check_step(ref, slipped, T_STEP, T_JUDGE)
    assert not result["locked"] and result["slips_before"] >= 1 and result["locked_after"]


def test_lock_step_needs_both_windows():
    ref = step_reference()
    lo = locked_lo(ref)
    with pytest.raises(MeasureError, match="before the step"):
        lock_check_step(ref, lo, 30.5 / F_REF_HZ, T_JUDGE)
    # 32 reference edges, so 31 periods, before the step are enough
    assert lock_check_step(ref, lo, 31.5 / F_REF_HZ, T_JUDGE)["locked"]
    with pytest.raises(MeasureError):
        lock_check_step(ref, lo, T_STEP, T_STOP - 20e-9)
    with pytest.raises(MeasureError, match="before the reference step"):
        lock_check_step(ref, lo, T_STEP, T_STEP - 1e-9)


# SETTLING OF THE FREE-RUNNING FREQUENCY

def exponential_windows(f_final, jump, tau=12e-9, settle=4e-9, window=10e-9, calls=None):
    """Mean frequency over consecutive windows after a code change that settles with tau."""
    def reading(index):
        if calls is not None:
            calls.append(index)
        start = settle + index * window
        return f_final + jump * tau / window * (math.exp(-start / tau) - math.exp(-(start + window) / tau))
    return reading


@pytest.mark.parametrize("jump", [5e6, -5e6, 40e6, 150e6, -200e6])
def test_settled_reading_on_exponential_settling(jump):
    calls = []
    value = settled_reading(exponential_windows(900e6, jump, calls=calls))
    assert value == pytest.approx(900e6, abs=0.05e6)
    assert calls == list(range(len(calls)))
    # a single window read 4 ns after the change is still far off
    assert abs(exponential_windows(900e6, jump)(0) - 900e6) > 0.5e6


def test_settled_reading_stops_at_the_first_flat_span():
    readings = [880e6, 899e6, 899.9e6, 899.96e6, 899.99e6, 900e6, 900e6, 900e6, 900e6]
    calls = []
    value = settled_reading(lambda index: calls.append(index) or readings[index])
    # 899.9 to 900 MHz is the first span of six whose line moves less than 0.05 MHz in two windows
    assert calls == [0, 1, 2, 3, 4, 5, 6, 7]
    assert value == pytest.approx(sum(readings[2:8]) / 6)


def test_settled_reading_averages_the_beat_with_the_reference():
    # a settled ring whose single windows alternate by 0.24 MHz reads its mean
    value = settled_reading(lambda index: 947.2e6 + 0.12e6 * (-1) ** index)
    assert value == pytest.approx(947.2e6, abs=1.0)


@pytest.mark.parametrize("period", [2, 3, 4, 6, 8, 12])
@pytest.mark.parametrize("phase", [0.0, 1.0, 2.5, 4.0])
def test_settled_reading_of_a_slow_beat(period, phase):
    # a beat of 20 to 120 ns and 0.12 MHz, as a ring 8 to 50 MHz from three times the reference sees,
    # settles and reads within its amplitude, where pairs of pairs never agreed for some phases
    value = settled_reading(lambda index: 887.3e6 + 0.12e6 * math.sin(2 * math.pi * index / period + phase))
    assert value == pytest.approx(887.3e6, abs=0.12e6)


def test_settled_reading_of_a_settling_ring_that_beats():
    settling = exponential_windows(887.3e6, -5e6, tau=25e-9)
    value = settled_reading(lambda index: settling(index) + 0.1e6 * math.sin(2 * math.pi * index / 4 + 1))
    assert value == pytest.approx(887.3e6, abs=0.1e6)


@pytest.mark.parametrize("reading", [
    lambda index: 900e6 + 0.1e6 * index,                    # drifts for ever
    exponential_windows(900e6, 200e6, tau=50e-9),           # settles too slowly for 24 windows
])
def test_settled_reading_raises_when_never_settled(reading):
    calls = []
    with pytest.raises(MeasureError, match="did not settle"):
        settled_reading(lambda index: calls.append(index) or reading(index))
    assert len(calls) == 24


def test_settled_reading_refuses_bad_readings_and_counts():
    with pytest.raises(MeasureError):
        settled_reading(lambda index: math.nan)
    with pytest.raises(MeasureError):
        settled_reading(lambda index: 0.0)
    with pytest.raises(ValueError):
        settled_reading(lambda index: 900e6, max_windows=5)
    with pytest.raises(ValueError):
        settled_reading(lambda index: 900e6, span=3)


# ENVELOPE

def test_sliding_peak_to_peak_against_brute_force():
    rng = np.random.default_rng(3)
    t = np.sort(rng.uniform(0.0, 50e-9, 3000))
    v = rng.normal(size=t.size)
    window = 5e-9
    result = sliding_peak_to_peak(t, v, window)
    for index in range(0, t.size, 37):
        inside = (t >= t[index] - window) & (t <= t[index])
        assert result[index] == np.ptp(v[inside])


def test_sliding_peak_to_peak_of_a_sine_and_a_dc_level():
    t = sampled(60e-9)
    v = np.where(t < 30e-9, 0.8, 0.5 * np.sin(2 * np.pi * 900e6 * (t - 30e-9)))
    envelope = sliding_peak_to_peak(t, v, 5e-9)
    assert np.all(envelope[(t > 1e-9) & (t < 30e-9)] == 0.0)
    np.testing.assert_allclose(envelope[t > 36e-9], 1.0, atol=2e-3)
    with pytest.raises(MeasureError):
        sliding_peak_to_peak(t, v[:-1], 5e-9)
    with pytest.raises(MeasureError):
        sliding_peak_to_peak(t, v, 0.0)


# SLIDING MEAN
def test_sliding_mean_of_a_sine_over_whole_periods_is_its_offset():
    t = np.linspace(0, 100e-9, 20001)
    v = 0.8 + 0.1 * np.sin(2 * np.pi * 1e9 * t)
    mean = sliding_mean(t, v, 5e-9)
    assert np.allclose(mean[t >= 5e-9], 0.8, atol=1e-4)


def test_sliding_mean_follows_a_ramp_half_a_window_behind():
    t = np.linspace(0, 50e-9, 501)
    v = t * 1e9
    mean = sliding_mean(t, v, 10e-9)
    assert mean[-1] == pytest.approx(45.0, abs=1e-9)
    assert mean[0] == 0.0
