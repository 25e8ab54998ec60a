import numpy as np
import pytest

from appiqo import calibration
from appiqo.calibration import CODE_MAX, _nearer, sar_search, target_frequency, track, trim_nearest, trim_walk
from appiqo.measure import COUNT_LSB_HZ, lo_count

MHZ = 1e6
PRODUCT_TARGET = calibration.TARGET_COUNT


@pytest.fixture(autouse=True)
def target_of_900_mhz(monkeypatch):
    """The algorithm cases below are worked out about the count of 900 MHz, 480."""
    monkeypatch.setattr(calibration, "TARGET_COUNT", 480)


def linear_dac(code_64_mhz, step_mhz):
    """Free-running frequency in Hz of a linear DAC, given code 64 and the step."""
    return lambda code: (code_64_mhz + step_mhz * (code - 64)) * MHZ


class Runs:
    """Frequency callable that records every simulated code."""

    def __init__(self, frequency_of_code):
        self.frequency_of_code = frequency_of_code
        self.codes = []

    def __call__(self, code):
        assert 0 <= code <= CODE_MAX
        self.codes.append(code)
        return self.frequency_of_code(code)


# SAR

@pytest.mark.parametrize("step_mhz", [1.5, 4.4, 6.0])
@pytest.mark.parametrize("code_64_mhz", [880.3, 897.75, 900.0, 901.874, 901.875, 915.2])
def test_sar_matches_brute_force(step_mhz, code_64_mhz):
    frequency_of_code = linear_dac(code_64_mhz, step_mhz)
    counts = [lo_count(frequency_of_code(code)) for code in range(CODE_MAX + 1)]
    below = [code for code, count in enumerate(counts) if count <= 480]
    expected = max(below) if below else 0
    assert sar_search(lambda code: counts[code]) == expected


def test_sar_edges_and_order():
    trials = []

    def count_of_code(code):
        trials.append(code)
        return 400
    assert sar_search(count_of_code) == CODE_MAX
    assert trials == [64, 96, 112, 120, 124, 126, 127]

    trials.clear()
    assert sar_search(lambda code: trials.append(code) or 600) == 0
    assert trials == [64, 32, 16, 8, 4, 2, 1]


# TRIM

@pytest.mark.parametrize("code_64_mhz, step_mhz, code, partner", [
    (897.5, 4.4, 65, 64),       # SAR code below, code above nearer
    (899.0, 4.4, 64, 65),       # SAR code below and nearer
    (900.5, 4.4, 64, 63),       # SAR code just above by quantisation, and nearer
    (901.7, 3.0, 63, 64),       # SAR code just above, code below nearer
    (898.0, 4.0, 64, 65),       # tie keeps the SAR code
])
def test_trim_nearest(code_64_mhz, step_mhz, code, partner):
    runs = Runs(linear_dac(code_64_mhz, step_mhz))
    result = trim_nearest(runs)
    f_code = runs.frequency_of_code(code)
    f_partner = runs.frequency_of_code(partner)
    assert result.code == code
    assert result.frequency_hz == f_code
    assert abs(f_code - 900 * MHZ) <= abs(f_partner - 900 * MHZ)
    assert result.residual_lsb == pytest.approx((f_code - 900 * MHZ) / (step_mhz * MHZ), rel=1e-9)
    assert result.tried == runs.codes
    assert len(set(runs.codes)) == len(runs.codes)
    assert runs.codes[0] == 64 and {code, partner} <= set(runs.codes)


@pytest.mark.parametrize("code_64_mhz, step_mhz, code, residual_mhz", [
    (905.0 + 64 * 4.4, 4.4, 0, 5.0),                # every code fast
    (901.0 + 64 * 4.4, 4.4, 0, 1.0),                # code 0 just above, no code below
    (899.0 + 64 * 4.4, 4.4, 0, -1.0),               # code 0 just below and nearer than 1
    (890.0 - 63 * 4.4, 4.4, 127, -10.0),            # every code slow
    (900.8 - 63 * 4.4, 4.4, 127, 0.8),              # code 127 just above, 126 farther
])
def test_trim_edges(code_64_mhz, step_mhz, code, residual_mhz):
    runs = Runs(linear_dac(code_64_mhz, step_mhz))
    result = trim_nearest(runs)
    assert result.code == code
    assert result.frequency_hz == pytest.approx((900 + residual_mhz) * MHZ, rel=1e-12)
    assert result.residual_lsb == pytest.approx(residual_mhz / step_mhz, rel=1e-9)
    assert len(set(runs.codes)) == len(runs.codes) <= 9


def test_nearer_either_order():
    target = 900 * MHZ
    for low, high, expected in ((897.5, 901.9, 65), (899.0, 903.4, 64)):
        low_hz, high_hz = low * MHZ, high * MHZ
        assert _nearer(64, low_hz, 65, high_hz, target) == expected
        assert _nearer(65, high_hz, 64, low_hz, target) == expected
    assert _nearer(64, 898 * MHZ, 65, 902 * MHZ, target) == 64
    assert _nearer(65, 902 * MHZ, 64, 898 * MHZ, target) == 65


def test_trim_zero_step():
    with pytest.raises(ValueError):
        trim_nearest(lambda code: 950 * MHZ)


# TRACKING

def scripted(sar_count, gap_counts):
    return lambda code, step_index: sar_count(code) if step_index < 7 else gap_counts[step_index - 7]


def test_track_scripted():
    counts = [482, 478, 476, 484, 480, 482, 483, 477, 476, 479, 478]
    result = track(scripted(lambda code: 480 + 3 * (code - 50), counts), len(counts))
    assert result.codes == [50, 49, 49, 50, 49, 49, 48, 47, 47, 48, 48, 49]
    assert result.converged_gap == 1
    assert result.changes_after_convergence == 6


def test_track_clamped_move_is_not_a_move():
    result = track(scripted(lambda code: 300, [470, 482]), 2)
    assert result.codes == [127, 127, 126]
    result = track(scripted(lambda code: 600, [490, 478]), 2)
    assert result.codes == [0, 0, 1]


def counted_dac(code_64_counts, step_mhz, seed=1, drift_mhz_per_count=0.0):
    """count(code, step_index) of a linear DAC with a random counting phase."""
    rng = np.random.default_rng(seed)
    frequency_of_code = linear_dac(code_64_counts * COUNT_LSB_HZ / MHZ, step_mhz)

    def count(code, step_index):
        return lo_count(frequency_of_code(code) + drift_mhz_per_count * step_index * MHZ,
                        phase=rng.random())
    return count


@pytest.mark.parametrize("step_mhz", [4.4, 4.83, 6.0])
def test_track_hold_rule_rests(step_mhz):
    for code_64_counts in np.arange(476.0, 481.01, 0.25):
        result = track(counted_dac(code_64_counts, step_mhz), 1000)
        assert result.converged_gap is not None
        assert result.changes_after_convergence <= 1, (code_64_counts, result.codes[:20])
        assert abs(lo_count(linear_dac(code_64_counts * COUNT_LSB_HZ / MHZ, step_mhz)(result.codes[-1]))
                   - 480) <= 3


@pytest.mark.parametrize("step_mhz", [4.4, 4.83, 6.0])
def test_track_plain_dead_band_toggles(step_mhz):
    # Code 64 reads 478 or 479 and code 65 reads 481 or more, so a plain
    # +/-1 dead band moves between them, and the hold rule stops it.
    plain = track(counted_dac(478.8, step_mhz), 1000, hold_band=1)
    held = track(counted_dac(478.8, step_mhz), 1000)
    assert plain.changes_after_convergence >= 50
    assert set(plain.codes[-200:]) == {64, 65}
    assert held.changes_after_convergence <= 1
    assert len(set(held.codes[-900:])) == 1


@pytest.mark.parametrize("drift, direction", [(0.02, -1), (-0.02, 1)])
def test_track_follows_drift(drift, direction):
    result = track(counted_dac(479.5, 4.4, drift_mhz_per_count=drift), 1000)
    codes = np.array(result.codes)
    moves = np.diff(codes)
    assert np.all(moves * direction >= 0)
    assert (codes[-1] - codes[0]) * direction >= 3


# TARGET COUNT

def test_target_count_and_its_frequency():
    assert PRODUCT_TARGET == 478
    assert target_frequency(PRODUCT_TARGET) == 896.25e6
    assert target_frequency() == 900e6
    assert target_frequency(476) == 892.5e6
    assert target_frequency(483) == 905.625e6
    for garbled in (479.5, "480", True, 480.25):
        with pytest.raises(ValueError):
            target_frequency(garbled)


@pytest.mark.parametrize("target", [476, 483])
@pytest.mark.parametrize("code_64_mhz", [880.3, 897.75, 901.875])
def test_sar_keeps_a_bit_at_or_below_the_target(target, code_64_mhz):
    frequency_of_code = linear_dac(code_64_mhz, 4.4)
    counts = [lo_count(frequency_of_code(code)) for code in range(CODE_MAX + 1)]
    expected = max(code for code, count in enumerate(counts) if count <= target)
    assert sar_search(lambda code: counts[code], target) == expected
    # the largest code kept counts at most the target, the next one above it
    assert counts[expected] <= target < counts[expected + 1]


@pytest.mark.parametrize("target, code_64_mhz, code", [
    (476, 893.0, 64),       # 892.5 MHz: code 64 is 0.5 MHz above, code 63 3.9 MHz below
    (476, 894.5, 64),       # 2.0 above against 2.4 below
    (476, 895.1, 63),       # 2.6 above against 1.8 below
    (483, 905.0, 64),       # 905.625 MHz: 0.625 below against 3.775 above
    (483, 902.9, 65),       # 2.725 below against 1.675 above
])
def test_trim_aims_at_the_target_frequency(target, code_64_mhz, code):
    runs = Runs(linear_dac(code_64_mhz, 4.4))
    result = trim_nearest(runs, target=target)
    target_hz = target * COUNT_LSB_HZ
    assert result.code == code
    assert result.residual_lsb == pytest.approx((result.frequency_hz - target_hz) / 4.4e6, rel=1e-9)
    assert abs(result.residual_lsb) <= 0.5


def test_default_target_follows_the_constant(monkeypatch):
    monkeypatch.setattr(calibration, "TARGET_COUNT", 476)
    runs = Runs(linear_dac(895.1, 4.4))
    assert trim_nearest(runs).code == 63
    assert target_frequency() == 892.5e6
    counts = [lo_count(linear_dac(897.75, 4.4)(code)) for code in range(CODE_MAX + 1)]
    assert sar_search(lambda code: counts[code]) == max(c for c, n in enumerate(counts) if n <= 476)


@pytest.mark.parametrize("target", [476, 484])
def test_track_rests_about_the_target(target):
    for code_64_counts in np.arange(476.0, 481.01, 0.5):
        result = track(counted_dac(code_64_counts, 4.4), 400, target=target)
        final = lo_count(linear_dac(code_64_counts * COUNT_LSB_HZ / MHZ, 4.4)(result.codes[-1]))
        assert result.changes_after_convergence <= 1
        assert abs(final - target) <= 3


def test_track_dead_band_about_the_target():
    # target 470: a count of 471 is inside the dead band, 472 moves down, 468 moves up
    result = track(scripted(lambda code: 470 + 3 * (code - 50), [471, 472, 468]), 3, target=470)
    assert result.codes == [50, 50, 49, 49]
    result = track(scripted(lambda code: 470 + 3 * (code - 50), [468, 469]), 2, target=470)
    assert result.codes == [50, 51, 51]


# TRIM BY ONE-LSB MOVES

@pytest.mark.parametrize("code_64_mhz, step_mhz, start", [
    (900.0, 4.4, 64), (903.0, 4.4, 64), (897.5, 4.4, 64), (901.0, 6.0, 64),
    (780.0, 4.4, 64), (1010.0, 4.83, 64), (900.0, 4.4, 0), (900.0, 4.4, 127)])
def test_walk_agrees_with_the_sar_and_its_partner(code_64_mhz, step_mhz, start):
    expected = trim_nearest(linear_dac(code_64_mhz, step_mhz))
    runs = Runs(linear_dac(code_64_mhz, step_mhz))
    result = trim_walk(runs, start)
    assert (result.code, result.residual_lsb) == pytest.approx((expected.code, expected.residual_lsb))
    assert abs(result.residual_lsb) <= 0.5


@pytest.mark.parametrize("code_64_mhz, code", [(901.0, 64), (899.0, 64), (902.5, 63), (897.5, 65)])
def test_walk_reads_few_codes_near_the_target(code_64_mhz, code):
    runs = Runs(linear_dac(code_64_mhz, 4.4))
    assert trim_walk(runs, 64).code == code
    assert len(runs.codes) <= 3
    assert len(set(runs.codes)) == len(runs.codes)


def test_walk_jumps_over_a_far_start():
    runs = Runs(linear_dac(900.0, 4.4))
    assert trim_walk(runs, 10).code == 64
    assert len(runs.codes) <= 6


@pytest.mark.parametrize("code_64_mhz, code, residual_mhz", [(500.0, CODE_MAX, 900 - 500 - 63 * 4.4),
                                                             (1300.0, 0, 1300 - 64 * 4.4 - 900)])
def test_walk_stops_at_the_ends(code_64_mhz, code, residual_mhz):
    result = trim_walk(Runs(linear_dac(code_64_mhz, 4.4)), 64)
    assert result.code == code
    assert result.residual_lsb == pytest.approx(-residual_mhz / 4.4 if code else residual_mhz / 4.4)


def test_walk_refuses_a_start_outside_the_dac():
    with pytest.raises(ValueError):
        trim_walk(Runs(linear_dac(900.0, 4.4)), 128)


def test_walk_steps_a_few_codes_without_a_jump():
    runs = Runs(linear_dac(900.0 - 4 * 4.4, 4.4))
    assert trim_walk(runs, 64).code == 68
    assert runs.codes == [64, 65, 66, 67, 68]
