"""One ngspice transient driven step by step through its pipe interface, for trims and searches."""

import os
import re
import subprocess
import tempfile
import time
from pathlib import Path

from appiqo import measure
from appiqo.post import RING_TAP, differential, lo_edges

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "bench/session_fixture.spice"
INCLUDES = ["spice/qlo_top.spice", "bench/mixer_load.spice"]
MARK = "@@appiqo@@"
PROMPT = re.compile(r"^ngspice \d+ -> ")
RING_SAVED = [f"v({RING_TAP}p)", f"v({RING_TAP}n)"]
SAVED = ["v(lo_ip)", "v(lo_in)", "v(lo_qp)", "v(lo_qn)", "v(refsrc)", "v(vdd)", "i(vdd)"] + RING_SAVED


class SessionError(RuntimeError):
    pass


def signoff_deck(folder, title):
    """The testbench deck from signoff's header and netlist, the upper levels and the fixture."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    lines = [title, header, netlist]
    lines += [f".include {ROOT / name}" for name in INCLUDES]
    lines += [FIXTURE.read_text(), ".end"]
    deck = Path(folder) / "session.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


class Session:
    """A transient that stops at each requested time, so sources can be changed between steps."""

    def __init__(self, deck, folder, tstep="20p", tstop_ns=20000):
        self.folder = Path(folder)
        self.vdig = float(os.environ.get("SIGNOFF_VDIG", "1.8"))
        self.log = open(self.folder / "session.log", "w")
        self.opened = time.monotonic()
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", str(deck)], cwd=self.folder, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.now_ns = 0.0
        self.command("set num_threads=1")
        self.tstep = tstep
        self.tstop_ns = tstop_ns
        self.started = False
        self.reference_hz = measure.F_REF_HZ
        self.code = 64                       # the fixture starts at code 64
        self.settled = False                 # a free-running reading taken at self.code
        self.phase_offset = 0.0

    def command(self, text):
        self.log.write(f"@@ {time.monotonic() - self.opened:.2f} s: {text}\n")
        self.log.flush()
        self.process.stdin.write(f"{text}\necho {MARK}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SessionError(f"ngspice ended during '{text}'")
            self.log.write(line)
            if line.strip() == MARK:
                break
            if not PROMPT.match(line):
                lines.append(line)
        for line in lines:
            lowered = line.lower().strip()
            # ngspice warns when one operating-point method gives way to the next
            if lowered.startswith("warning"):
                continue
            if lowered.startswith("error") or "fatal" in lowered or "failed" in lowered or "aborted" in lowered:
                raise SessionError(f"'{text}': {line.strip()}")
        return lines

    def advance(self, duration_ns):
        """Runs the transient on by duration_ns."""
        target = self.now_ns + duration_ns
        if target >= self.tstop_ns:
            raise SessionError(f"run would pass its stop time of {self.tstop_ns} ns")
        # ngspice keeps every earlier stop condition armed, so only the new one is left. An equality
        # stop was once passed without stopping (corners, tt, 1.98 V, 354 ns), and the run went on to
        # its stop time, so the run stops at the first time point past the target and reads where.
        self.command("delete all")
        self.command(f"stop when time > {target}n")
        if self.started:
            self.command("resume")
        else:
            self.command(f"tran {self.tstep} {self.tstop_ns}n")
            self.started = True
        self.now_ns = self.time_ns()
        if not target <= self.now_ns < target + 1.0:
            raise SessionError(f"run stopped at {self.now_ns} ns, not just past {target} ns")

    def time_ns(self):
        """Time of the last point simulated, in ns."""
        lines = [line for line in self.command("print time[length(time)-1]") if "=" in line]
        try:
            return float(lines[-1].split("=")[1]) * 1e9
        except (IndexError, ValueError):
            raise SessionError(f"ngspice gave no time of the last point: {lines!r}") from None

    def set_code(self, code):
        if abs(int(code) - self.code) > 1:
            self.settled = False
        self.code = int(code)
        for bit in range(7):
            self.command(f"alter vcode{bit} dc = {self.vdig if (int(code) >> bit) & 1 else 0}")

    def step_in(self, code, hold_ns):
        """Moves to code and holds it for hold_ns without reading it, so that the next reading, one
        LSB away, counts as a step from a settled code."""
        self.set_code(code)
        self.advance(hold_ns)
        self.settled = True

    def set_injection(self, enabled):
        self.settled = False
        self.command(f"alter vinj dc = {self.vdig if enabled else 0}")

    def set_reference(self, frequency_hz):
        """Moves the reference to frequency_hz from now on, phase-continuously."""
        frequency_hz = float(frequency_hz)
        if frequency_hz == self.reference_hz:
            return
        self.phase_offset += (self.reference_hz - frequency_hz) * self.now_ns * 1e-9
        self.command(f"alter vfreq dc = {frequency_hz!r}")
        self.command(f"alter vphi dc = {self.phase_offset!r}")
        self.reference_hz = frequency_hz

    def data(self, name="session.raw", vectors=SAVED):
        self.command(f"write {name} " + " ".join(vectors))
        return measure.read_raw(self.folder / name)

    def free_running(self, code, settle_ns=measure.STEP_SETTLE_NS, window_ns=measure.SETTLE_WINDOW_NS,
                     max_windows=measure.SETTLE_MAX_WINDOWS, tolerance_hz=measure.SETTLE_TOLERANCE_HZ):
        """Free-running frequency in Hz at this code; the injection must be off.

        A code one LSB from the last reading is read over two windows after settle_ns, as the
        tracking loop steps. A larger move, or the first reading of a run, is read over consecutive
        windows until it settles to tolerance_hz (measure.settled_reading), and one that never settles
        raises MeasureError.
        """
        stepped = self.settled and abs(int(code) - self.code) <= 1
        self.set_code(code)
        self.advance(settle_ns)

        def reading(index):
            self.advance(window_ns)
            data = self.data("ring.raw", RING_SAVED)
            t_to = self.now_ns * 1e-9
            return measure.frequency(data["time"], differential(data, RING_TAP), t_to - window_ns * 1e-9, t_to)

        if stepped:
            value = 0.5 * (reading(0) + reading(1))
        else:
            value = measure.settled_reading(reading, tolerance_hz, max_windows)
        self.settled = True
        return value

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.log.close()


def judge_lock(data, t_judge, t_step=None):
    """Lock of the I output against the reference after t_judge, and before t_step when given."""
    ref, lo_i, _ = lo_edges(data)
    if t_step is None:
        return measure.lock_check(ref, lo_i, t_judge)
    return measure.lock_check_step(ref, lo_i, t_step, t_judge)


def new_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="appiqo_"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder
