import math

import numpy as np
import pytest

from appiqo import calibration, measure, model
from appiqo.model import ModelError, PhaseResponse, Tuning

F_LO = measure.F_LO_HZ


def sine_prc(amplitude, offset=0.0):
    """PRC(theta) = offset - amplitude sin(theta)."""
    return PhaseResponse(offset, (0.0,), (-amplitude,))


# LOCKING RANGE

def test_sine_prc_gives_adler_range():
    low, high = model.lock_edges(sine_prc(0.3))
    adler = 0.3 * F_LO / (6 * math.pi)          # 14.32 MHz each way
    assert low == pytest.approx(-adler, rel=1e-4)
    assert high == pytest.approx(adler, rel=1e-4)


def test_offset_prc_moves_both_edges_one_way():
    low, high = model.lock_edges(sine_prc(0.3, offset=0.1))
    step = F_LO / (6 * math.pi)
    assert high == pytest.approx(0.4 * step, rel=1e-4)
    assert low == pytest.approx(-0.2 * step, rel=1e-4)


def test_strength_scales_the_range():
    prc = sine_prc(0.2, offset=0.05)
    low, high = model.lock_edges(prc)
    half_low, half_high = model.lock_edges(prc, strength=0.5)
    assert half_high == pytest.approx(high / 2, rel=1e-4)
    assert half_low == pytest.approx(low / 2, rel=1e-4)


def test_overdriven_prc_is_unstable_at_zero_detuning():
    # With an amplitude over 2 the map doubles its period where the ring would sit at f_LO.
    with pytest.raises(ModelError):
        model.lock_edges(sine_prc(3.0))


def test_prc_that_never_returns_to_zero_does_not_lock():
    with pytest.raises(ModelError):
        model.lock_edges(sine_prc(0.1, offset=0.3))


# PHASE RESPONSE FIT

def test_fourier_fit_recovers_a_known_prc():
    truth = PhaseResponse(0.4, (0.0, -0.6, 0.0, 0.08), (0.0, -0.1, 0.0, -0.1))
    phases = np.linspace(0, 2 * math.pi, 28, endpoint=False) + 0.05
    fitted = model.fit_phase_response(phases, truth(phases))
    grid = np.linspace(0, 2 * math.pi, 100)
    assert np.max(np.abs(fitted(grid) - truth(grid))) < 1e-9
    assert fitted.slope(1.0) == pytest.approx(float(truth.slope(1.0)), abs=1e-9)


@pytest.mark.parametrize("phases, steps", [
    (np.linspace(0, 6, 20), np.full(19, 0.1)),                          # lengths differ
    (np.linspace(0, 6, 20), np.r_[np.full(19, 0.1), np.nan]),           # a lost reading
    (np.linspace(0, 3, 20), np.full(20, 0.1)),                          # half the cycle unseen
    (np.linspace(0, 6, 5), np.full(5, 0.1)),                            # too few pulses
    (np.linspace(0, 6, 20), np.full(20, 3.5)),                          # a slip, not a step
])
def test_garbled_phase_steps_fail(phases, steps):
    with pytest.raises(ModelError):
        model.fit_phase_response(phases, steps)


def test_phase_steps_read_sign_and_phase():
    f = 900e6
    edges = np.array([20e-9, 31e-9, 42e-9])
    jumps = np.array([0.3, -0.2, 0.1])
    time = np.arange(0, 55e-9, 2e-12)
    phase = 2 * math.pi * f * time
    for edge, jump in zip(edges, jumps):
        phase = phase + jump * (time > edge + 0.4e-9)
    found, steps = model.phase_steps(time, np.sin(phase), edges)
    assert steps == pytest.approx(jumps, abs=2e-3)
    accumulated = np.concatenate(([0.0], np.cumsum(jumps)[:-1]))
    expected = np.mod(2 * math.pi * f * edges + accumulated, 2 * math.pi)
    assert found == pytest.approx(expected, abs=2e-3)


# TUNING LAW

def law(code, temperature):
    delta = temperature - 27.0
    return 650e6 * (1 - 8e-4 * delta + 2e-6 * delta ** 2) * ((code + 140.0) / 204.0) ** 0.9


def test_tuning_fit_recovers_exact_data():
    codes, temps, freqs = [], [], []
    for temperature in (-40.0, 27.0, 85.0):
        for code in (0, 32, 64, 96, 127):
            codes.append(code)
            temps.append(temperature)
            freqs.append(law(code, temperature))
    fitted = model.fit_tuning(codes, temps, freqs)
    for fitted_law in fitted.laws:
        assert fitted_law.share == pytest.approx(140.0, rel=1e-4)
        assert fitted_law.exponent == pytest.approx(0.9, rel=1e-4)
    assert fitted.laws[1].f64_hz == pytest.approx(650e6, rel=1e-6)
    # the temperature factor is quadratic, so the three-point interpolation is exact between them
    assert fitted(50, 10.0) == pytest.approx(law(50, 10.0), rel=1e-6)
    assert fitted(127, -40.0) == pytest.approx(law(127, -40.0), rel=1e-6)
    with pytest.raises(ModelError):
        fitted(64, 100.0)


def test_single_temperature_fit_holds_only_there():
    codes = [0, 32, 64, 96, 127]
    fitted = model.fit_tuning(codes, [85.0] * 5, [law(code, 85.0) for code in codes])
    assert fitted(70) == pytest.approx(law(70, 85.0), rel=1e-6)
    with pytest.raises(ModelError):
        fitted(70, 27.0)


@pytest.mark.parametrize("codes, freqs", [
    ([0, 32, 64, 96, 127], [law(0, 27), law(32, 27), -1.0, law(96, 27), law(127, 27)]),
    ([0, 32, 64, 96, 130], [law(code, 27) for code in (0, 32, 64, 96, 127)]),
    ([0, 64, 64, 127, 127], [law(code, 27) for code in (0, 64, 64, 127, 127)]),
    ([0, 32, 64, 96, 127], [law(code, 27) * (1.03 if code == 64 else 1) for code in (0, 32, 64, 96, 127)]),
])
def test_garbled_tuning_fails(codes, freqs):
    with pytest.raises(ModelError):
        model.fit_tuning(codes, [27.0] * len(codes), freqs)


# QUADRATURE, BAND AND NOISE

def test_iq_error_of_a_slow_ring_is_positive():
    assert float(model.iq_error_deg(9e6)) == pytest.approx(90 * 9 / 891, rel=1e-9)
    assert float(model.iq_error_deg(-9e6)) == pytest.approx(-90 * 9 / 909, rel=1e-9)


def test_band_margin_about_the_target():
    # target 477 counts is 894.375 MHz, 5.625 MHz below the LO
    assert model.band_margin_hz((-10.2e6, 41.7e6), target_count=477) == pytest.approx(7.825e6)
    assert model.band_margin_hz((-30e6, 10e6), target_count=477) == pytest.approx(-3.625e6)


def test_centred_target_count():
    assert model.centred_target_count((-10e6, 40e6)) == round((900e6 - 15e6) / 1.875e6)


def test_lo_noise_is_reference_plus_three_times():
    noise = model.lo_phase_noise(((1e3, -110.0), (1e6, -140.0)))
    assert noise[0] == (1e3, pytest.approx(-100.458, abs=1e-3))
    assert noise[1][1] == pytest.approx(-130.458, abs=1e-3)


# CALIBRATION ON THE MODEL

def linear_tuning(alpha=0.0):
    """4.4 MHz a code, code 64 at the target frequency at 27 C, drifting by alpha a kelvin."""
    target = calibration.target_frequency()
    laws = tuple(model.Law(target * (1 + alpha * (temperature - 27.0)), 140.0, 1.0) for temperature in (-40.0, 85.0))
    return Tuning((-40.0, 85.0), laws)


def test_calibration_rests_next_to_the_target():
    tuning = linear_tuning()
    code = model.calibrate(tuning, 27.0).codes[-1]
    assert abs(measure.lo_count(tuning(code)) - calibration.TARGET_COUNT) <= calibration.DEAD_BAND + 1
    assert abs(code - 64) <= 1


def test_ramp_follows_a_drifting_ring():
    result = model.ramp(linear_tuning(alpha=-4e-4))
    assert result.codes[-1] > result.codes[0]
    assert abs(result.worst_detuning_hz) <= model.BAND_HZ
    assert result.moves_after_convergence >= 5


# DECKS

def test_temperature_is_replaced_once():
    header = "* tt\n.option seed=1 klu\n.temp 27\n.param vdd=1.8\n"
    assert ".temp -40" in model.with_temperature(header, -40.0)
    assert ".temp 27" not in model.with_temperature(header, -40.0)
    with pytest.raises(ModelError):
        model.with_temperature("* tt\n.param vdd=1.8\n", 85.0)
