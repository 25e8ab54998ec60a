import shutil

import numpy as np
import pytest

from appiqo.measure import MeasureError
from appiqo.session import Session, SessionError

DECK = "tests/cases/session_rc.cir"


def opened(case, tmp_path, monkeypatch, tstop_ns):
    """A session on a copy of a deck from tests/cases."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    monkeypatch.setenv("SIGNOFF_VDIG", "1.8")
    deck = tmp_path / case.split("/")[-1]
    shutil.copy(case, deck)
    return Session(deck, tmp_path, tstep="10p", tstop_ns=tstop_ns)


@pytest.fixture
def session(tmp_path, monkeypatch):
    run = opened(DECK, tmp_path, monkeypatch, 200)
    yield run
    run.close()


def last(session, vector):
    line = session.command(f"print {vector}[length({vector})-1]")[-1]
    return float(line.split("=")[1])


def test_code_and_time_follow_each_step(session):
    session.advance(5)
    session.set_code(37)
    session.advance(20)
    assert last(session, "v(filtered)") == pytest.approx(37, rel=1e-3)
    # the run stops at the first point past 25 ns, and the session knows where
    assert 25e-9 <= last(session, "time") < 25.02e-9
    assert session.now_ns * 1e-9 == pytest.approx(last(session, "time"), rel=1e-9)
    session.set_code(90)
    session.advance(20)
    assert last(session, "v(filtered)") == pytest.approx(90, rel=1e-3)


def test_reference_moves_keep_the_phase_continuous(session):
    session.advance(5)
    before = last(session, "v(phase)")
    assert before == pytest.approx(300e6 * session.now_ns * 1e-9, rel=1e-6)
    expected = before
    for frequency in (301e6, 299.5e6, 300.5e6, 302e6, np.float64(298e6)):
        session.set_reference(frequency)
        start_ns = session.now_ns
        session.advance(4)
        expected += frequency * (session.now_ns - start_ns) * 1e-9
    # cycles since the start: 300 MHz up to the first stop, then each frequency in turn
    assert last(session, "v(phase)") == pytest.approx(expected, rel=1e-6)
    assert last(session, "v(freq)") == pytest.approx(298e6)


def test_bad_command_and_overrun_fail(session):
    session.advance(5)
    with pytest.raises(SessionError):
        session.command("alter nosuchsource dc = 1")
    with pytest.raises(SessionError):
        session.advance(500)


RING_DECK = "tests/cases/session_ring.cir"


@pytest.fixture
def ring_session(tmp_path, monkeypatch):
    run = opened(RING_DECK, tmp_path, monkeypatch, 600)
    yield run
    run.close()


def test_free_running_waits_for_the_code_to_settle(ring_session):
    # The ring runs at 0.8 GHz + 1 MHz a code and reaches a new code through a 12 ns RC. A 100 MHz
    # jump is read in 10 ns windows until a line over six of them is flat to 0.05 MHz. A
    # neighbouring code is read over two windows 14 ns after the step, as the tracking loop steps.
    ring_session.advance(10)
    assert ring_session.free_running(100) == pytest.approx(900e6, abs=0.05e6)
    # each stop comes at the first point past its target, a few ps late
    windows = (ring_session.now_ns - 24) / 10
    assert windows == pytest.approx(round(windows), abs=0.01) and 8 <= round(windows) <= 24
    start = ring_session.now_ns
    assert ring_session.free_running(101) == pytest.approx(901e6, abs=0.5e6)
    assert ring_session.now_ns - start == pytest.approx(14 + 2 * 10, abs=0.1)
    assert ring_session.free_running(30) == pytest.approx(830e6, abs=0.05e6)


def test_step_in_holds_a_code_unread_and_counts_it_settled(ring_session):
    ring_session.advance(10)
    ring_session.free_running(100)
    ring_session.step_in(40, 80)
    start = ring_session.now_ns
    # the neighbour reads as one step, 14 ns after it, where the deck's 12 ns RC still leaves 0.15 MHz
    assert ring_session.free_running(41) == pytest.approx(841e6, abs=0.2e6)
    assert ring_session.now_ns - start == pytest.approx(14 + 2 * 10, abs=0.1)


def test_free_running_that_never_settles_raises(ring_session):
    ring_session.advance(10)
    # six windows cannot settle a 100 MHz jump with a 12 ns RC
    with pytest.raises(MeasureError, match="did not settle"):
        ring_session.free_running(100, max_windows=6)
