from typing import NamedTuple

from .measure import COUNT_LSB_HZ, lo_count


CODE_BITS = 7
CODE_MAX = (1 << CODE_BITS) - 1
# The locking range at ss_hot spans -19.8 to +27.0 MHz about the free-running ring, so the loop rests the
# ring 2 counts (3.75 MHz) below 900 MHz, the whole count nearest its centre. The resting band of 8 MHz
# each way then keeps 15.5 MHz from either edge.
TARGET_COUNT = 478
DEAD_BAND = 1           # no move within TARGET_COUNT +/- 1
HOLD_BAND = 3           # an undo needs a count outside TARGET_COUNT +/- 3
WALK_BEFORE_JUMP = 4    # trim_walk steps up to this many codes before it jumps


def _target(target):
    """The target count, TARGET_COUNT unless given; read at each call so a new value takes hold."""
    value = TARGET_COUNT if target is None else target
    if isinstance(value, bool) or int(value) != value:
        raise ValueError(f"target count must be a whole number, not {value!r}")
    return int(value)


def target_frequency(target=None):
    """Frequency that a target count stands for at the LO."""
    # Count N stands for N * 1.875 MHz: floor(f / LSB + phase) averages f / LSB over the counting phase.
    return _target(target) * COUNT_LSB_HZ


class TrimResult(NamedTuple):
    code: int
    frequency_hz: float
    residual_lsb: float     # (f - target frequency) / local DAC step, positive above
    tried: list


class _Readings:
    """f(code) read once a code through freq_of_code, with the order in which codes were tried."""

    def __init__(self, freq_of_code):
        self.freq_of_code = freq_of_code
        self.measured = {}
        self.tried = []

    def __call__(self, code):
        if code not in self.measured:
            self.measured[code] = float(self.freq_of_code(code))
            self.tried.append(code)
        return self.measured[code]

    def result(self, chosen, pair, target_hz):
        """TrimResult of the chosen code, its residual in steps of the two codes of pair."""
        first, second = pair
        step = abs(self(second) - self(first))
        if step == 0.0:
            raise ValueError(f"codes {first} and {second} give the same frequency, DAC step is zero")
        return TrimResult(chosen, self.measured[chosen], (self.measured[chosen] - target_hz) / step, self.tried)


class TrackResult(NamedTuple):
    codes: list                     # code after the SAR, then after every gap
    changes_after_convergence: int
    converged_gap: int | None       # first gap without a move


def sar_search(count_of_code, target=None):
    """Compare-only SAR over the 7-bit code, MSB first.

    A trial bit is kept when the count is the target count or less (ring at
    or below the target frequency within one count), so the result is the
    largest such code of a monotonic DAC. Code 0 itself is never counted.
    """
    target = _target(target)
    code = 0
    for bit in reversed(range(CODE_BITS)):
        trial = code | (1 << bit)
        if count_of_code(trial) <= target:
            code = trial
    return code


def _nearer(code_a, f_a, code_b, f_b, target_hz):
    """Code whose frequency is nearer the target; a tie keeps code_a."""
    if abs(f_b - target_hz) < abs(f_a - target_hz):
        return code_b
    return code_a


def trim_nearest(freq_of_code, target=None, sar_frequency=None):
    """Trim the DAC code to the free-running frequency nearest the target.

    The target is the frequency of the target count, target_frequency(target).
    The SAR runs on counts of the measured frequency. The partner code is
    then the neighbour on the other side of the target: code + 1 when the
    SAR code is at or below the target, code - 1 when the count quantisation
    left it just above. The nearer of the two by measured frequency is kept.
    At code 0 and 127, where the partner does not exist, the SAR code is
    kept and the inward neighbour sets the local step. Every code is
    simulated once by freq_of_code. The SAR may read its trials through the
    cheaper sar_frequency, since a count is 1.875 MHz wide; the SAR code and
    its partner are read by freq_of_code all the same.
    """
    target = _target(target)
    target_hz = target_frequency(target)
    frequency_at = _Readings(freq_of_code)
    coarse = {}

    def sar_frequency_at(code):
        if code in frequency_at.measured or sar_frequency is None:
            return frequency_at(code)
        if code not in coarse:
            coarse[code] = float(sar_frequency(code))
            frequency_at.tried.append(code)
        return coarse[code]

    code = sar_search(lambda trial: lo_count(sar_frequency_at(trial)), target)
    f_code = frequency_at(code)

    partner = code - 1 if f_code > target_hz else code + 1
    if 0 <= partner <= CODE_MAX:
        chosen = _nearer(code, f_code, partner, frequency_at(partner), target_hz)
        neighbour = partner
    else:
        chosen = code
        neighbour = code + 1 if code == 0 else code - 1
    return frequency_at.result(chosen, (code, neighbour), target_hz)


def trim_walk(freq_of_code, start, target=None):
    """Trim the DAC code to the free-running frequency nearest the target by one-LSB moves from start.

    On a monotonic DAC this is the code that the SAR and its partner run return. Each move reads the
    next code toward the target until two neighbours bracket it, and the nearer is kept. Where the
    local step leaves the target more than WALK_BEFORE_JUMP codes away, the walk jumps to one code
    short of it, so a start far from the target costs a few large moves rather than one read a code.
    """
    target_hz = target_frequency(target)
    frequency_at = _Readings(freq_of_code)
    measured = frequency_at.measured

    code = int(start)
    if not 0 <= code <= CODE_MAX:
        raise ValueError(f"the walk starts inside the DAC, not at code {start}")
    while True:
        direction = 1 if frequency_at(code) < target_hz else -1
        following = code + direction
        if not 0 <= following <= CODE_MAX:
            chosen, neighbour = code, code - direction
            break
        if (frequency_at(following) - target_hz) * direction >= 0:
            chosen = _nearer(code, measured[code], following, measured[following], target_hz)
            neighbour = following if chosen == code else code
            break

        # JUMP
        # A settled reading after a jump costs about five one-LSB readings, so short walks step.
        step = abs(measured[following] - measured[code])
        codes_left = int(abs(target_hz - measured[following]) // step) if step > 0 else 0
        jump = codes_left - 1 if codes_left > WALK_BEFORE_JUMP else 0
        code = min(CODE_MAX, max(0, following + direction * jump))

    return frequency_at.result(chosen, (chosen, neighbour), target_hz)


def track(count, gaps, dead_band=DEAD_BAND, hold_band=HOLD_BAND, target=None):
    """SAR, then one tracking decision per idle gap.

    count(code, step_index) returns the calibration count, where step_index
    numbers every count taken (0 to 6 for the SAR, 7 onwards for the gaps).
    At each gap the code moves one LSB toward the target count when the
    count is outside target +/- dead_band. A move that would undo the
    previous move needs the count outside target +/- hold_band. A move past
    code 0 or 127 is dropped and does not count as a move. The SAR result is
    not a move.
    """
    target = _target(target)
    step_index = 0

    def take_count(code):
        nonlocal step_index
        value = int(count(code, step_index))
        step_index += 1
        return value

    code = sar_search(take_count, target)
    codes = [code]
    last_move = 0
    changes = 0
    converged_gap = None

    for gap in range(gaps):
        error = take_count(code) - target

        # DECISION
        move = 0
        if error > dead_band:
            move = -1
        elif error < -dead_band:
            move = 1

        # HOLD RULE
        if move != 0 and move == -last_move and abs(error) <= hold_band:
            move = 0

        if not 0 <= code + move <= CODE_MAX:
            move = 0

        if move != 0:
            code += move
            last_move = move
            if converged_gap is not None:
                changes += 1
        elif converged_gap is None:
            converged_gap = gap
        codes.append(code)

    return TrackResult(codes, changes, converged_gap)
