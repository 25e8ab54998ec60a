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


def test_dac_needs_every_code():
    with pytest.raises(measure.MeasureError):
        post.dac_figures({code: 1e9 for code in range(127)})


# LOCKED FIGURES
def locked_run(iq_lag_deg=90.0, power_w=6e-3, vdd=1.8):
    time = np.arange(0, 460e-9, 4e-12)
    ref = vdd / 2 + vdd / 2 * np.sign(np.sin(2 * np.pi * 300.5e6 * time) + 1e-9)
    phase_i = 2 * np.pi * 3 * 300.5e6 * time
    phase_q = phase_i - np.radians(iq_lag_deg)
    return {
        "time": time, "v(refsrc)": ref, "v(vdd)": np.full_like(time, vdd),
        "i(vdd)": np.full_like(time, -power_w / vdd),
        "v(lo_ip)": np.sin(phase_i), "v(lo_in)": -np.sin(phase_i),
        "v(lo_qp)": np.sin(phase_q), "v(lo_qn)": -np.sin(phase_q),
    }


@pytest.mark.parametrize("lag, error", [(87.0, -3.0), (93.0, 3.0)])
def test_locked_figures(lag, error):
    figures = post.locked_figures(locked_run(lag), 350e-9)
    assert figures["locked"] == 1
    assert figures["f_out_mhz"] == pytest.approx(901.5, abs=0.01)
    assert figures["iq_error_deg"] == pytest.approx(error, abs=0.05)
    assert figures["power_mw"] == pytest.approx(6.0, rel=1e-3)


def test_locked_figures_flag_a_ring_that_ignores_the_step():
    data = locked_run()
    free = 2 * np.pi * 900e6 * data["time"]
    data["v(lo_ip)"], data["v(lo_in)"] = np.sin(free), -np.sin(free)
    assert post.locked_figures(data, 350e-9)["locked"] == 0


# START-UP
def test_startup_time_and_divide_ratio():
    time = np.arange(0, 320e-9, 5e-12)
    amplitude = np.clip((time - 20e-9) / 60e-9, 0, 1)
    data = {"time": time, **ring(time, np.full_like(time, 900e6), amplitude)}
    data["v(vdd)"] = np.full_like(time, 1.8)
    data["v(div_out)"] = 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * 112.5e6 * time) + 1e-9)
    figures = post.startup_figures(data)
    assert figures["div_ratio"] == pytest.approx(8.0, abs=0.01)
    assert figures["t_start_ns"] == pytest.approx(74.0, abs=1.0)


def test_startup_fails_when_the_ring_never_starts():
    time = np.arange(0, 320e-9, 5e-12)
    data = {"time": time, **ring(time, np.full_like(time, 900e6), 0.0)}
    data["v(vdd)"] = np.full_like(time, 1.8)
    data["v(div_out)"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        post.startup_figures(data)


# LOCK-RANGE SEARCH
@pytest.mark.parametrize("low, high", [(-12.3e6, 17.7e6), (-17.7e6, 12.3e6)])
def test_edge_search_finds_both_edges(low, high):
    edges = search_edges(lambda offsets: [low <= o <= high for o in offsets], per_side=3)
    assert edges[+1] == pytest.approx(high, abs=0.2e6)
    assert edges[-1] == pytest.approx(-low, abs=0.2e6)
    assert edges[+1] <= high and edges[-1] <= -low


def test_edge_search_refuses_a_range_wider_than_the_search():
    with pytest.raises(measure.MeasureError):
        search_edges(lambda offsets: [True] * len(offsets), per_side=3)


def test_edge_search_refuses_lock_that_is_not_monotonic():
    # the first round tries 10 and 20 MHz, and only the farther one locks
    with pytest.raises(measure.MeasureError):
        search_edges(lambda offsets: [abs(o) < 5e6 or 19e6 < abs(o) < 21e6 for o in offsets], per_side=3)


@pytest.mark.parametrize("ratio", [7, 9])
def test_startup_catches_a_wrong_divide_ratio(ratio):
    time = np.arange(0, 320e-9, 5e-12)
    data = {"time": time, **ring(time, np.full_like(time, 900e6))}
    data["v(vdd)"] = np.full_like(time, 1.8)
    data["v(div_out)"] = 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * 900e6 / ratio * time) + 1e-9)
    assert post.startup_figures(data)["div_ratio"] == pytest.approx(ratio, abs=0.02)


def test_locked_figures_report_a_slow_ring_as_unlocked():
    data = locked_run()
    slow = 2 * np.pi * 804e6 * data["time"]
    data["v(lo_ip)"], data["v(lo_in)"] = np.sin(slow), -np.sin(slow)
    figures = post.locked_figures(data, 350e-9)
    assert figures["locked"] == 0
    assert figures["f_out_mhz"] == pytest.approx(804.0, abs=0.05)
