import math

import numpy as np
import pytest

from appiqo import calibration, measure, runs
from appiqo.calibration import TrimResult

MHZ = 1e6
VDD = 1.8


def dac(code_64_mhz=900.0, step_mhz=4.4, major=None):
    """Free-running frequency in Hz of a DAC with the given steps at its major transitions."""
    major = major or {}

    def frequency(code):
        f = code_64_mhz + step_mhz * (code - 64)
        for lower, step in major.items():
            if code > lower >= 64:
                f += step - step_mhz
            elif code <= lower < 64:
                f -= step - step_mhz
        return f * MHZ
    return frequency


class FakeSession:
    """Stand-in for appiqo.session.Session: a ring that follows three times the reference, or runs free.

    The reference moves phase-continuously as in the session fixture, free_running returns the DAC's
    frequency of the code, and data() gives the typ vectors from time 0 to now.
    """

    def __init__(self, ring="locked", f_free=901.5e6, frequency_of_code=None, iq_lag_deg=90.0):
        self.ring = ring
        self.f_free = f_free
        self.frequency_of_code = frequency_of_code or dac()
        self.iq_lag_deg = iq_lag_deg
        self.now_ns = 0.0
        self.reference = [(0.0, measure.F_REF_HZ)]
        self.codes = []
        self.read = []
        self.injection = False
        self.closed = False

    def set_code(self, code):
        self.codes.append(code)

    def set_injection(self, enabled):
        self.injection = enabled

    def step_in(self, code, hold_ns):
        self.set_code(code)
        self.advance(hold_ns)

    def set_reference(self, frequency_hz):
        if frequency_hz != self.reference[-1][1]:
            self.reference.append((self.now_ns, float(frequency_hz)))

    def advance(self, duration_ns):
        self.now_ns += duration_ns

    def free_running(self, code, tolerance_hz=None):
        self.set_code(code)
        self.read.append(code)
        self.advance(20.0)
        return self.frequency_of_code(code)

    def reference_cycles(self, time):
        cycles = np.zeros_like(time)
        starts = [start * 1e-9 for start, _ in self.reference] + [math.inf]
        for (start, frequency), stop in zip(self.reference, starts[1:]):
            cycles += frequency * np.clip(time - start * 1e-9, 0.0, stop - start * 1e-9)
        return cycles

    def data(self):
        time = np.arange(0.0, self.now_ns * 1e-9, 10e-12)
        cycles = self.reference_cycles(time)
        if self.ring == "locked":
            lo = 3 * cycles + 0.1
        else:
            lo = self.f_free * time
        phase_i = 2 * np.pi * lo
        phase_q = phase_i - np.radians(self.iq_lag_deg)
        return {
            "time": time, "v(refsrc)": VDD * (0.5 + 0.5 * np.tanh(8 * np.sin(2 * np.pi * cycles))),
            "v(vdd)": np.full_like(time, VDD), "i(vdd)": np.full_like(time, -3e-3),
            "v(lo_ip)": np.sin(phase_i), "v(lo_in)": -np.sin(phase_i),
            "v(lo_qp)": np.sin(phase_q), "v(lo_qn)": -np.sin(phase_q),
        }

    def close(self):
        self.closed = True


def started(session):
    session.advance(runs.START_NS)
    return session


# LOCK AROUND THE REFERENCE STEP

def test_lock_at_judges_before_and_after_the_step():
    session = started(FakeSession("locked"))
    _, verdict = runs.lock_at(session, 64)
    assert verdict["locked"] and verdict["locked_before"] and verdict["locked_after"]
    assert abs(verdict["drift_deg"]) < 0.2 and abs(verdict["drift_before_deg"]) < 0.2
    # injection on, JUDGE_NS judged after ACQUIRE_NS, the step, then SETTLE_NS and JUDGE_NS
    t_step = runs.START_NS + runs.ACQUIRE_NS + runs.JUDGE_NS
    assert session.reference == [(0.0, 300e6), (t_step, 300.5e6)]
    assert session.now_ns == t_step + runs.SETTLE_NS + runs.JUDGE_NS
    assert session.codes == [64] and session.injection


def test_lock_at_free_ring_at_three_times_the_stepped_reference():
    _, verdict = runs.lock_at(started(FakeSession("free", 901.5e6)), 64)
    assert not verdict["locked"]
    assert verdict["locked_after"] and not verdict["locked_before"]
    assert verdict["drift_before_deg"] == pytest.approx(360 * 1.5e6 * 30 / 300e6, rel=0.01)


def test_lock_at_free_ring_at_three_times_the_first_reference():
    _, verdict = runs.lock_at(started(FakeSession("free", 900.0e6)), 64)
    assert not verdict["locked"]
    assert verdict["locked_before"] and not verdict["locked_after"]


@pytest.mark.parametrize("offset_mhz", [-60.0, -26.0, 0.0, 27.0])
def test_hold_at_judges_a_locked_ring_at_any_reference_of_the_search(offset_mhz):
    # the lowest references of a lock-range search hold fewer than 33 periods in JUDGE_NS
    session = started(FakeSession("locked"))
    reference_hz = (900e6 + offset_mhz * MHZ) / measure.HARMONIC
    verdict = runs.hold_at(session, reference_hz, runs.HOLD_NS)
    assert verdict["locked"] and verdict["periods"] == measure.LOCK_PERIODS
    assert runs.judge_ns(reference_hz) * 1e-9 * reference_hz >= measure.LOCK_PERIODS + 3
    assert runs.judge_ns(measure.F_REF_HZ) == runs.JUDGE_NS


# MISMATCH SAMPLE DECISION

def beating_verdict(f_ring=900.3e6):
    """lock_check_step of a ring beating against the reference, which steps at 300 ns."""
    t = np.linspace(0, 520e-9, 400001)
    ref = measure.crossings(t, np.sin(2 * np.pi * (300e6 * t + 0.5e6 * np.maximum(t - 300e-9, 0))))
    lo = (np.arange(math.floor(f_ring * 520e-9)) + 0.25) / f_ring
    return measure.lock_check_step(ref, lo, 300e-9, 400e-9)


def trim(residual_lsb, code=64):
    return TrimResult(code, 900e6 + residual_lsb * 4.4e6, residual_lsb, [64, code])


def test_sample_failure_of_a_beating_sample():
    verdict = beating_verdict()
    assert not verdict["locked"]
    message = runs.sample_failure(verdict, trim(0.2))
    assert message is not None and "not locked at code 64" in message
    assert "half a step" not in message


@pytest.mark.parametrize("residual, fails", [(0.2, False), (-0.2, False), (0.5, False), (-0.5, False),
                                             (0.6, True), (-0.6, True), (math.nan, True)])
def test_sample_failure_of_the_trim(residual, fails):
    locked = {"locked": True, "drift_deg": 0.1, "slips": 0, "drift_before_deg": 0.1, "slips_before": 0}
    message = runs.sample_failure(locked, trim(residual, code=71))
    assert (message is not None) == fails
    if fails:
        assert "code 71" in message and "half a step" in message and "not locked" not in message


def test_sample_failure_names_both_reasons():
    message = runs.sample_failure(beating_verdict(), trim(-0.7))
    assert "not locked" in message and "half a step" in message


def test_major_step_order():
    assert runs.major_step_order() == [30, 31, 32, 94, 95, 96, 62, 63, 64]
    assert runs.major_step_order([(10, 11)]) == [9, 10, 11]
    for bad in ([(31, 33)], [(0, 1)], [(127, 128)]):
        with pytest.raises(ValueError):
            runs.major_step_order(bad)


# WHOLE MISMATCH SAMPLE ON THE FAKE SESSION

@pytest.fixture
def sample(monkeypatch, tmp_path):
    """Runs runs.main for a bench on a fake session, returning (exit code, session)."""
    def run(bench, session):
        monkeypatch.setattr(runs, "new_folder", lambda: tmp_path)
        monkeypatch.setattr(runs, "open_session", lambda folder, title, code=None: started(session))
        return runs.main([bench])
    return run


def figures_of(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_mismatch_sample_figures(sample, capsys):
    session = FakeSession("locked", frequency_of_code=dac(901.0, 4.4, {31: 5.0, 63: 6.0, 95: 3.0}),
                          iq_lag_deg=87.0)
    assert sample("mismatch", session) == 0
    figures = figures_of(capsys.readouterr().out)
    # each major step read from its lower neighbour, held unread after a jump, then the trim, which
    # reuses the codes read there
    assert session.read[:7] == [30, 31, 32, 95, 96, 63, 64]
    assert session.codes[:9] == [30, 31, 32, 94, 95, 96, 62, 63, 64]
    assert len(set(session.read)) == len(session.read)
    assert figures["dac_step_major_max_mhz"] == pytest.approx(6.0)
    assert figures["dac_step_major_min_mhz"] == pytest.approx(3.0)
    # the target count, 478, stands for 896.25 MHz, nearest to code 63 (895 MHz, 6 MHz below 64)
    assert figures["code"] == 63 and figures["locked"] == 1
    assert figures["detune_lsb"] == pytest.approx(-1.25 / 6.0, rel=1e-5)
    assert figures["iq_error_deg"] == pytest.approx(-3.0, abs=0.05)
    assert session.closed


def test_mismatch_sample_that_beats_fails(sample, capsys):
    session = FakeSession("free", 901.5e6)
    assert sample("mismatch", session) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "mismatch sample fails" in err and "not locked" in err


def test_mismatch_sample_out_of_reach_fails(sample, capsys):
    # every code runs fast, so the trim stops at code 0, 5 MHz (more than a step) above the target
    session = FakeSession("locked", frequency_of_code=dac(905.0 + 64 * 4.4, 4.4))
    assert sample("mismatch", session) == 1
    out, err = capsys.readouterr()
    assert out == "" and "half a step" in err and "code 0" in err


def test_mismatch_trims_to_the_target_count(sample, capsys, monkeypatch):
    # 476 counts stand for 892.5 MHz, 1.7 steps below code 64's 900 MHz
    monkeypatch.setattr(calibration, "TARGET_COUNT", 476)
    session = FakeSession("locked", frequency_of_code=dac(900.0, 4.4))
    assert sample("mismatch", session) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["code"] == 62
    assert figures["detune_lsb"] == pytest.approx((891.2 - 892.5) / 4.4, rel=1e-5)


# CORNERS

@pytest.mark.parametrize("high, low, expected", [(True, True, 1), (True, False, 0), (False, True, 0),
                                                 (False, False, 0)])
def test_band_locked(high, low, expected):
    assert runs.band_locked({"locked": high}, {"locked": low}) == expected


@pytest.mark.parametrize("target, code", [(480, 64), (476, 62)])
def test_corners_on_the_fake_session(sample, capsys, monkeypatch, target, code):
    monkeypatch.setattr(calibration, "TARGET_COUNT", target)
    session = FakeSession("locked", frequency_of_code=dac(900.5, 4.4))
    assert sample("corners", session) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["code"] == code
    assert figures["locked"] == 1 and figures["locked_band"] == 1
    assert figures["f_cal_mhz"] == pytest.approx(900.5 + 4.4 * (code - 64))
    # the band trials move the reference 8 MHz each way about the calibrated ring's own detuning,
    # three times the reference less the target's frequency
    f_cal = figures["f_cal_mhz"] * MHZ
    offset = 900e6 - target * 1.875e6
    moves = [frequency for _, frequency in session.reference[2:]]
    assert moves == pytest.approx([(f_cal + offset + 8e6) / 3, (f_cal + offset - 8e6) / 3])


def test_corners_band_needs_both_ends(sample, capsys):
    # a ring that runs free at the calibrated frequency locks at neither end of the band
    session = FakeSession("free", 900.5e6, frequency_of_code=dac(900.5, 4.4))
    assert sample("corners", session) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["locked"] == 0 and figures["locked_band"] == 0


# LOCK-RANGE ARITHMETIC

@pytest.mark.parametrize("high, low", [(17.7e6, 12.3e6), (12.3e6, 17.7e6)])
def test_edge_figures(high, low):
    figures = runs.edge_figures({+1: high, -1: low})
    assert figures["range_mhz"] == pytest.approx(30.0)
    assert figures["edge_high_mhz"] == pytest.approx(high / 1e6)
    assert figures["edge_low_mhz"] == pytest.approx(-low / 1e6)


def test_edge_figures_from_the_search():
    edges = runs.search_edges(lambda offsets: [-12.3e6 <= o <= 17.7e6 for o in offsets], per_side=3,
                              estimate={+1: 16e6, -1: 14e6})
    figures = runs.edge_figures(edges)
    assert figures["range_mhz"] == pytest.approx(30.0, abs=0.4)
    assert figures["edge_high_mhz"] == pytest.approx(17.7, abs=0.2)
    assert figures["edge_low_mhz"] == pytest.approx(-12.3, abs=0.2)


@pytest.mark.parametrize("edges", [{+1: 5e6}, {-1: 5e6}, {+1: 5e6, -1: -1e6}, {+1: math.nan, -1: 5e6},
                                   {+1: "5", -1: None}, None])
def test_edge_figures_refuse_missing_or_garbled_edges(edges):
    with pytest.raises(measure.MeasureError):
        runs.edge_figures(edges)
