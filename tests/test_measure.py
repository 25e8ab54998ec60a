import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from appiqo.measure import (
    COUNT_LSB_HZ, F_LO_HZ, F_REF_HZ, MeasureError, RawFileError, crossings, frequency,
    iq_error_deg, lo_count, lock_check, power_w, read_raw,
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

@pytest.mark.parametrize("lag_deg, expected", [(87.0, -3.0), (93.0, 3.0), (90.0, 0.0)])
def test_iq_error(lag_deg, expected):
    t = sampled(30e-9)
    i_p, i_n = differential(t, 900e6)
    q_p, q_n = differential(t, 900e6, phase_deg=lag_deg)
    error = iq_error_deg(crossings(t, i_p - i_n), crossings(t, q_p - q_n))
    assert error == pytest.approx(expected, abs=0.01)


def test_iq_error_swapped_outputs():
    t = sampled(30e-9)
    i_p, i_n = differential(t, 900e6)
    q_p, q_n = differential(t, 900e6, phase_deg=87.0)
    swapped = iq_error_deg(crossings(t, q_p - q_n), crossings(t, i_p - i_n))
    inverted = iq_error_deg(crossings(t, i_p - i_n), crossings(t, q_n - q_p))
    assert swapped == pytest.approx(183.0, abs=0.01)
    assert inverted == pytest.approx(177.0, abs=0.01)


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
