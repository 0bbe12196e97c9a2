import math
from dataclasses import dataclass, field

CODES = 32                 # 5-bit trim: codes 0 ... 31
MID_CODE = 16              # untrimmed code: Vref - Vc = 404 mV
I_TRIM = 4e-9              # A, trim current
Q_TARGET = 40e-15          # C, trip charge (100 fF x 0.4 V)
T_TARGET = Q_TARGET / I_TRIM   # s, 10 us
F_TRIM = 8.5 * 9.51e6      # Hz, trim clock, 80.8 MHz
PROBES = (8, 24)           # first two codes measured
T_WAIT = 14e-6             # s, the tester's wait for done after start falls


class TrimError(RuntimeError):
    """The trim could not be made: a measurement is missing or makes no sense."""


@dataclass
class TrimResult:
    code: int                       # the chosen trim code
    t: float                        # s, the trip time measured at that code
    at_end: str = ""                # "low" or "high" when the target lies beyond that end
    measured: dict = field(default_factory=dict)   # code -> T, in the order measured
    done: dict = field(default_factory=dict)       # code -> start's fall to done (s), where known

    @property
    def conversions(self):
        return len(self.measured)

    def describe(self):
        text = (f"trim code {self.code}: T = {self.t * 1e6:.4f} us after "
                f"{self.conversions} conversions")
        if self.at_end:
            text += f"; the target lies beyond the {self.at_end} end of the trim range"
        return text


def t_from_done(t_done, t_start, tp, latency_edges):
    """Trip time after t_start (s) from `done`, which rose latency_edges rising edges after the end
    of the trip's period.

    The estimate is the middle of the trip's period, so the grid adds at most tp/2 of error. Raises
    TrimError on a time that is not a finite number or that lies off the clock grid.
    """
    for name, value in (("t_done", t_done), ("t_start", t_start), ("tp", tp)):
        _check_time(name, value)
    if tp <= 0:
        raise TrimError(f"clock period {tp!r} is not positive")
    periods = (t_done - t_start) / tp - latency_edges
    n = round(periods)
    if n < 1 or abs(periods - n) > 0.25:
        raise TrimError(f"done at {t_done!r} s does not lie on the clock grid after the latency "
                        f"({periods:.3f} periods)")
    return (n - 0.5) * tp


def within_wait(t_done, t_fall, wait=T_WAIT):
    """Whether done, risen at t_done (s, or None), came within `wait` of start's fall at t_fall.

    A done later than the wait is one that the tester never sees: a missing measurement.
    """
    _check_time("t_fall", t_fall)
    if t_done is None:
        return False
    _check_time("t_done", t_done)
    return t_done - t_fall <= wait


def _check_time(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TrimError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise TrimError(f"{name} is not finite: {value!r}")


def trim(measure, target=T_TARGET, probes=PROBES):
    """Choose the trim code whose trip time lies nearest `target` (s).

    `measure(code)` runs one conversion at that code and returns T in seconds, or None without done.
    T is a straight line in the code (3.94 mV of Vref - Vc a code), so the line through the two probes
    is interpolated to the target, and the nearest code and its neighbour towards the target are
    measured: three or four conversions. A target beyond either end returns that end with at_end set. A missing T, or one
    that is not a positive finite number, raises TrimError.
    """
    measured = {}

    def t_at(code):
        if code not in measured:
            t = measure(code)
            if t is None:
                raise TrimError(f"no measurement at code {code}")
            _check_time(f"T at code {code}", t)
            if t <= 0:
                raise TrimError(f"T at code {code} is not positive: {t!r}")
            measured[code] = float(t)
        return measured[code]

    # probes and the line through them
    a, b = probes
    ta, tb = t_at(a), t_at(b)
    if tb <= ta:
        raise TrimError(f"T does not rise with the code: {ta!r} s at {a}, {tb!r} s at {b}")
    x = a + (target - ta) * (b - a) / (tb - ta)
    if x < -0.5:
        return TrimResult(0, t_at(0), "low", measured)
    if x > CODES - 0.5:
        return TrimResult(CODES - 1, t_at(CODES - 1), "high", measured)

    # nearest code and its neighbour
    half_step = 0.5 * (tb - ta) / (b - a)
    c = min(max(int(math.floor(x + 0.5)), 0), CODES - 1)
    tc = t_at(c)
    n = c + 1 if tc < target else c - 1
    if not 0 <= n < CODES:
        beyond = abs(tc - target) > half_step
        return TrimResult(c, tc, ("high" if n >= CODES else "low") if beyond else "", measured)
    tn = t_at(n)
    if abs(tn - target) < abs(tc - target):
        c, tc = n, tn
    return TrimResult(c, tc, "", measured)
