import numpy as np
import pytest

from appiqo import measure, post
from appiqo.runs import search_edges


def code_pins(time, codes, tcode, vdig=1.8):
    index = np.minimum((time // tcode).astype(int), len(codes) - 1)
    code = np.asarray(codes)[index]
    return {f"v(code{bit})": vdig * ((code >> bit) & 1) for bit in range(7)}


def ring(time, frequency, amplitude=0.5):
    phase = 2 * np.pi * np.cumsum(np.gradient(time) * frequency)
    return {"v(x.n2p)": 1.4 + amplitude * np.sin(phase) / 2, "v(x.n2n)": 1.4 - amplitude * np.sin(phase) / 2}


# CODE SEGMENTS AND FREE-RUNNING FREQUENCY
def test_segments_follow_the_code_pins():
    time = np.arange(0, 40e-9, 5e-12)
    data = {"time": time, **code_pins(time, [0, 5, 127, 64], 10e-9)}
    segments = post.code_segments(data, settle_s=2e-9)
    assert [code for code, *_ in segments] == [0, 5, 127, 64]
    assert segments[1][1] == pytest.approx(12e-9, abs=10e-12)


def test_free_running_reads_each_code():
    time = np.arange(0, 60e-9, 5e-12)
    codes = [10, 11, 12]
    frequency = np.where(time < 20e-9, 800e6, np.where(time < 40e-9, 804e6, 809e6))
    data = {"time": time, **code_pins(time, codes, 20e-9), **ring(time, frequency)}
    result = post.free_running(data, "x.n2", settle_s=4e-9)
    assert result[10] == pytest.approx(800e6, rel=2e-4)
    assert result[12] == pytest.approx(809e6, rel=2e-4)


# DAC FIGURES
@pytest.mark.parametrize("worst_code", [3, 120])
def test_dac_picks_the_largest_step_wherever_it_is(worst_code):
    f = 600e6 + 4e6 * np.arange(128)
    f[worst_code + 1:] += 3e6
    figures = post.dac_figures(dict(enumerate(f)))
    assert figures["step_max_mhz"] == pytest.approx(7.0)
    assert figures["monotonic"] == 1


@pytest.mark.parametrize("reversed_code", [5, 100])
def test_dac_flags_a_reversal(reversed_code):
    f = 600e6 + 4e6 * np.arange(128)
    f[reversed_code + 1:] -= 5e6
    figures = post.dac_figures(dict(enumerate(f)))
    assert figures["monotonic"] == 0
    assert figures["step_min_mhz"] == pytest.approx(-1.0)


@pytest.mark.parametrize("flat_code", [0, 64, 126])
def test_dac_flat_step_is_not_monotonic(flat_code):
    f = 600e6 + 4e6 * np.arange(128)
    f[flat_code + 1:] -= 4e6            # code flat_code + 1 gives exactly the frequency of flat_code
    figures = post.dac_figures(dict(enumerate(f)))
    assert figures["monotonic"] == 0
    assert figures["step_min_mhz"] == 0.0
    assert figures["step_max_mhz"] == pytest.approx(4.0)


def test_dac_known_figures():
    f = 600e6 + 4e6 * np.arange(128) + 0.5e6 * (np.arange(128) >= 64)
    figures = post.dac_figures(dict(enumerate(f)))
    assert figures == pytest.approx({"step_max_mhz": 4.5, "step_min_mhz": 4.0, "monotonic": 1,
                                     "f0_mhz": 600.0, "f64_mhz": 856.5, "f127_mhz": 1108.5})


# TUNE FIGURES
@pytest.mark.parametrize("f0, f127", [(700e6, 1000e6), (760e6, 930e6)])
def test_tune_figures_known_answers(f0, f127):
    figures = post.tune_figures({0: f0, 64: 880e6, 127: f127})
    assert figures == {"f_min_mhz": f0 / 1e6, "f_max_mhz": f127 / 1e6}


def test_tune_figures_from_a_run():
    time = np.arange(0, 100e-9, 5e-12)
    frequency = np.where(time < 50e-9, 712e6, 1003e6)
    data = {"time": time, **code_pins(time, [0, 127], 50e-9), **ring(time, frequency)}
    figures = post.tune_figures(post.free_running(data, "x.n2", settle_s=4e-9, start_s=10e-9))
    assert figures["f_min_mhz"] == pytest.approx(712.0, abs=0.2)
    assert figures["f_max_mhz"] == pytest.approx(1003.0, abs=0.2)


@pytest.mark.parametrize("missing", [0, 127])
def test_tune_figures_need_both_ends(missing):
    freq = {0: 700e6, 127: 1000e6}
    del freq[missing]
    with pytest.raises(measure.MeasureError):
        post.tune_figures(freq)


def test_dac_needs_every_code():
    with pytest.raises(measure.MeasureError):
        post.dac_figures({code: 1e9 for code in range(127)})


# LOCKED FIGURES
T_STEP, T_JUDGE = 250e-9, 350e-9


def reference_cycles(time, f_before=300e6, f_after=300.5e6, t_step=T_STEP):
    """Cycles of a reference that steps from f_before to f_after at t_step without a phase jump."""
    return f_before * time + (f_after - f_before) * np.maximum(time - t_step, 0.0)


def locked_run(iq_lag_deg=90.0, power_w=6e-3, vdd=1.8):
    """The typ record of a ring locked to three times the reference, which steps at 250 ns."""
    time = np.arange(0, 460e-9, 4e-12)
    cycles = reference_cycles(time)
    ref = vdd * (0.5 + 0.5 * np.tanh(8 * np.sin(2 * np.pi * cycles)))
    phase_i = 2 * np.pi * (3 * cycles + 0.1)
    phase_q = phase_i - np.radians(iq_lag_deg)
    return {
        "time": time, "v(refsrc)": ref, "v(vdd)": np.full_like(time, vdd),
        "i(vdd)": np.full_like(time, -power_w / vdd),
        "v(lo_ip)": np.sin(phase_i), "v(lo_in)": -np.sin(phase_i),
        "v(lo_qp)": np.sin(phase_q), "v(lo_qn)": -np.sin(phase_q),
    }


def free_ring(data, f_ring, iq_lag_deg=90.0):
    """The same record with a ring that runs free at f_ring, I and Q in quadrature."""
    phase = 2 * np.pi * f_ring * data["time"]
    data["v(lo_ip)"], data["v(lo_in)"] = np.sin(phase), -np.sin(phase)
    quadrature = phase - np.radians(iq_lag_deg)
    data["v(lo_qp)"], data["v(lo_qn)"] = np.sin(quadrature), -np.sin(quadrature)
    return data


@pytest.mark.parametrize("lag, error", [(87.0, -3.0), (93.0, 3.0)])
def test_locked_figures(lag, error):
    figures = post.locked_figures(locked_run(lag), T_STEP, T_JUDGE)
    assert figures["locked"] == 1
    assert abs(figures["drift_deg"]) < 0.2 and abs(figures["drift_before_deg"]) < 0.2
    assert figures["f_out_mhz"] == pytest.approx(901.5, abs=0.01)
    assert figures["iq_error_deg"] == pytest.approx(error, abs=0.05)
    assert figures["power_mw"] == pytest.approx(6.0, rel=1e-3)


def test_locked_figures_flag_a_ring_that_ignores_the_step():
    # 900 MHz is three times the reference before the step, and looks locked there
    figures = post.locked_figures(free_ring(locked_run(), 900e6), T_STEP, T_JUDGE)
    assert figures["locked"] == 0
    assert abs(figures["drift_before_deg"]) < 0.2
    assert figures["drift_deg"] == pytest.approx(-360 * 1.5e6 * 30 / 300.5e6, rel=0.01)
    assert "iq_error_deg" not in figures


def test_locked_figures_flag_a_free_ring_at_three_times_the_stepped_reference():
    # 901.5 MHz is three times the reference after the step, and looks locked there
    figures = post.locked_figures(free_ring(locked_run(), 901.5e6), T_STEP, T_JUDGE)
    assert figures["locked"] == 0
    assert abs(figures["drift_deg"]) < 0.2
    assert figures["drift_before_deg"] == pytest.approx(360 * 1.5e6 * 30 / 300e6, rel=0.01)
    assert figures["f_out_mhz"] == pytest.approx(901.5, abs=0.01)
    assert "iq_error_deg" not in figures


def run_post(monkeypatch, capsys, data, bench="typ"):
    monkeypatch.setattr(measure, "read_raw", lambda path: data)
    assert post.main([bench, "run.raw"]) == 0
    return capsys.readouterr().out.splitlines()


def test_typ_output_of_a_locked_run(monkeypatch, capsys):
    lines = run_post(monkeypatch, capsys, locked_run(87.0))
    figures = dict(line.split(" = ") for line in lines)
    assert float(figures["locked"]) == 1
    assert float(figures["iq_error_deg"]) == pytest.approx(-3.0, abs=0.05)
    assert post.IQ_NOT_LOCKED not in lines


@pytest.mark.parametrize("f_ring", [900e6, 901.5e6])
def test_typ_output_of_an_unlocked_run_has_no_iq_error(monkeypatch, capsys, f_ring):
    lines = run_post(monkeypatch, capsys, free_ring(locked_run(), f_ring))
    assert "locked = 0" in lines
    assert not any(line.startswith("iq_error") for line in lines)
    assert post.IQ_NOT_LOCKED in lines
    assert "=" not in post.IQ_NOT_LOCKED and "I/Q error" in post.IQ_NOT_LOCKED
    named = [line for line in lines if " = " in line]
    assert len(named) == len(lines) - 1


# START-UP
def test_startup_time_and_divide_ratio():
    time = np.arange(0, 320e-9, 5e-12)
    amplitude = np.clip((time - 20e-9) / 60e-9, 0, 1)
    data = {"time": time, **ring(time, np.full_like(time, 900e6), amplitude)}
    data["v(vdd)"] = np.full_like(time, 1.8)
    data["v(x.vbp)"] = np.full_like(time, 1.0)
    data["v(div_out)"] = 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * 112.5e6 * time) + 1e-9)
    figures = post.startup_figures(data)
    assert figures["div_ratio"] == pytest.approx(8.0, abs=0.01)
    assert figures["t_start_ns"] == pytest.approx(74.0, abs=1.0)
    assert figures["t_swing_ns"] == pytest.approx(74.0, abs=1.0)


def test_startup_waits_for_vbp():
    # vbp falls from vdd with a 20 ns time constant from 10 ns, and ends 0.8 V lower
    time = np.arange(0, 320e-9, 5e-12)
    amplitude = np.clip((time - 20e-9) / 60e-9, 0, 1)
    data = {"time": time, **ring(time, np.full_like(time, 900e6), amplitude)}
    data["v(vdd)"] = np.full_like(time, 1.8)
    data["v(x.vbp)"] = 1.0 + 0.8 * np.exp(-np.clip(time - 10e-9, 0, None) / 20e-9)
    data["v(div_out)"] = 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * 112.5e6 * time) + 1e-9)
    figures = post.startup_figures(data)
    # the trailing 5 ns mean is within 10 mV once 0.8 exp(-(t - 10 ns) / 20 ns) sinks below about 8.8 mV
    expected = 10 + 20 * np.log(0.8 / 0.01) + 20 * np.log((np.exp(5 / 20) - 1) / (5 / 20))
    assert figures["t_vbp_ns"] == pytest.approx(expected, abs=0.5)
    assert figures["t_start_ns"] == pytest.approx(figures["t_vbp_ns"])
    assert figures["t_swing_ns"] == pytest.approx(74.0, abs=1.0)


def test_startup_refuses_vbp_moving_at_the_end():
    time = np.arange(0, 320e-9, 5e-12)
    data = {"time": time, **ring(time, np.full_like(time, 900e6), np.ones_like(time))}
    data["v(vdd)"] = np.full_like(time, 1.8)
    data["v(x.vbp)"] = 1.0 + 2e6 * time   # 2 mV a ns to the end
    data["v(div_out)"] = 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * 112.5e6 * time) + 1e-9)
    with pytest.raises(measure.MeasureError, match="vbp"):
        post.startup_figures(data)


def latched_startup(t_latch=10e-9, t_oscillate=290e-9, dc=0.8, amplitude=0.5):
    """A ring latched at a DC differential from t_latch, oscillating from t_oscillate on."""
    time = np.arange(0, 320e-9, 5e-12)
    level = dc * np.clip((time - t_latch) / 1e-9, 0, 1)
    swing = amplitude * np.sin(2 * np.pi * 900e6 * (time - t_oscillate))
    vdiff = np.where(time < t_oscillate, level, swing)
    return {"time": time, "v(x.n2p)": 1.4 + vdiff / 2, "v(x.n2n)": 1.4 - vdiff / 2,
            "v(vdd)": np.full_like(time, 1.8), "v(x.vbp)": np.full_like(time, 1.0),
            "v(div_out)": 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * 112.5e6 * time) + 1e-9)}


@pytest.mark.parametrize("t_oscillate", [290e-9, 150e-9])
def test_startup_reads_a_latched_ring_from_when_it_oscillates(t_oscillate):
    # |v| reaches 90% of the final 0.5 V amplitude at the 10 ns latch, but the swing starts later
    figures = post.startup_figures(latched_startup(t_oscillate=t_oscillate))
    assert figures["t_start_ns"] == pytest.approx(t_oscillate * 1e9, abs=1.5)


def test_startup_refuses_a_ring_latched_to_the_end():
    with pytest.raises(measure.MeasureError, match="never started"):
        post.startup_figures(latched_startup(t_oscillate=400e-9))


def test_startup_refuses_a_swing_that_falls_at_the_end():
    data = latched_startup(t_latch=400e-9, t_oscillate=0.0)
    vdiff = 0.5 * np.sin(2 * np.pi * 900e6 * data["time"]) * np.where(data["time"] > 312e-9, 0.5, 1.0)
    data["v(x.n2p)"], data["v(x.n2n)"] = 1.4 + vdiff / 2, 1.4 - vdiff / 2
    with pytest.raises(measure.MeasureError, match="end of the record"):
        post.startup_figures(data)


def test_startup_fails_when_the_ring_never_starts():
    time = np.arange(0, 320e-9, 5e-12)
    data = {"time": time, **ring(time, np.full_like(time, 900e6), 0.0)}
    data["v(vdd)"] = np.full_like(time, 1.8)
    data["v(x.vbp)"] = np.full_like(time, 1.0)
    data["v(div_out)"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        post.startup_figures(data)


# LOCK-RANGE SEARCH
def counting(low, high):
    """A lock predicate for the range [low, high] that records every offset it is asked about."""
    asked = []

    def locks(offsets):
        asked.extend(offsets)
        return [low <= o <= high for o in offsets]
    return locks, asked


@pytest.mark.parametrize("low, high", [(-12.3e6, 17.7e6), (-17.7e6, 12.3e6)])
@pytest.mark.parametrize("estimate", [{+1: 15e6, -1: 15e6}, {+1: 2e6, -1: 28e6}, {+1: 28e6, -1: 2e6}])
def test_edge_search_finds_both_edges(low, high, estimate):
    locks, _ = counting(low, high)
    edges = search_edges(locks, per_side=3, estimate=estimate)
    assert edges[+1] == pytest.approx(high, abs=0.2e6)
    assert edges[-1] == pytest.approx(-low, abs=0.2e6)
    assert edges[+1] <= high and edges[-1] <= -low


# Near a good estimate, three trials a side 0.2 MHz apart bracket each edge to the resolution at once.
# Where the upper bracket's outer end still locks, three trials 0.4 MHz apart go beyond it, then one split.
@pytest.mark.parametrize("low, high, trials", [(-12.4e6, 17.6e6, 6), (-12.3e6, 17.7e6, 10)],
                         ids=["near_a_good_estimate_takes_one_round", "past_the_bracket_moves_out"])
def test_edge_search_trials(low, high, trials):
    locks, asked = counting(low, high)
    edges = search_edges(locks, per_side=3, estimate={+1: 17.5e6, -1: 12.5e6})
    assert edges[+1] == pytest.approx(high, abs=0.2e6)
    assert edges[-1] == pytest.approx(-low, abs=0.2e6)
    assert len(asked) == trials


def test_edge_search_refuses_a_range_wider_than_the_search():
    with pytest.raises(measure.MeasureError):
        search_edges(lambda offsets: [True] * len(offsets), per_side=3, estimate={+1: 20e6, -1: 20e6})


def test_edge_search_refuses_lock_that_is_not_monotonic():
    # the first round tries 19.8, 20 and 20.2 MHz on each side, and only the middle one locks
    with pytest.raises(measure.MeasureError):
        search_edges(lambda offsets: [abs(o) < 5e6 or 19.9e6 < abs(o) < 20.1e6 for o in offsets],
                     per_side=3, estimate={+1: 20e6, -1: 20e6})


@pytest.mark.parametrize("ratio", [7, 9])
def test_startup_catches_a_wrong_divide_ratio(ratio):
    time = np.arange(0, 320e-9, 5e-12)
    data = {"time": time, **ring(time, np.full_like(time, 900e6))}
    data["v(vdd)"] = np.full_like(time, 1.8)
    data["v(x.vbp)"] = np.full_like(time, 1.0)
    data["v(div_out)"] = 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * 900e6 / ratio * time) + 1e-9)
    assert post.startup_figures(data)["div_ratio"] == pytest.approx(ratio, abs=0.02)


def test_locked_figures_report_a_slow_ring_as_unlocked():
    figures = post.locked_figures(free_ring(locked_run(), 804e6), T_STEP, T_JUDGE)
    assert figures["locked"] == 0
    assert figures["f_out_mhz"] == pytest.approx(804.0, abs=0.05)
    assert "iq_error_deg" not in figures


def test_locked_figures_need_periods_before_the_step():
    with pytest.raises(measure.MeasureError):
        post.locked_figures(locked_run(), 100e-9, T_JUDGE)
