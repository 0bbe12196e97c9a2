"""The code rule of phologq: one rule for the RTL, the model and the benches.

phologq architecture, section 2.  Primary period Tp = 1/F_pri.  The exposure starts at t0; period n
(n = 1, 2, ...) is [t0 + (n-1) Tp, t0 + n Tp).  A trip (`hold` rising) within period n reads
code_of_period(n):

    n <= W                        94 (full scale; W = round(1/(e^(1/beta) - 1)) = 10)
    then code 93 - k for N_k = round(e^(k/beta)) periods, k = 0 ... 93
    n > TOTAL_PERIODS = 111 863   0 (dark: no trip during the exposure)

Timing of the pins (the same words stand in the header of rtl/channel_logic.sv):
- `clk` is F_pri.  `start` is a synchronous input, launched from a rising clk edge and sampled at
  rising edges; it must be high across at least two rising edges (a shorter pulse is out of
  specification).  While it is sampled high the logic is in (synchronous) reset: d = 0, done = 0.
- t0 is the last rising edge at which `start` is sampled high, i.e. the clk edge that launches its
  fall.  The integrator is released when `start` falls, just after t0.
- `hold` is asynchronous; it passes a two-flop synchronizer.  The code written is the count of the
  period in which `hold` rose (a delayed copy of the count), so the latency is compensated exactly.
- `done` and d change at a rising edge: the DONE_LATENCY_EDGES-th rising edge after the end of
  the trip's period, i.e. at t0 + (n + DONE_LATENCY_EDGES) Tp for a trip in period n.  In the dark
  the end of the exposure acts as a trip in its last period, n = TOTAL_PERIODS (code 0): done rises
  at t0 + (111 863 + 2) Tp.  A trip after that changes nothing until the next start.

A trim that sees only `done` recovers the trip time T = t_trip - t0 from the time of done's rise:
    n = round((t_done - t0) / Tp) - DONE_LATENCY_EDGES,   T in [(n - 1) Tp, n Tp),
    T ~ t_done - t0 - (DONE_LATENCY_EDGES + 0.5) Tp   (the middle of that period, within +-Tp/2),
which is trip_time_from_done() below.
"""

import math

from phologq.nk_table import BETA, CODES, TOTAL_PERIODS, lead_in, nk_table as _nk_table

W = lead_in(BETA)                 # 10 lead-in periods
FULL_SCALE = CODES                # 94, a trip during the lead-in
DONE_LATENCY_EDGES = 2            # rising edges from the end of the trip's period to done
I_MIN = 3.4e-12                   # A, the current that reads 0 (phologq specification, section 1)
Q_TRIP = 40e-15                   # C, 100 fF x 0.4 V
F_PRI = 9.51e6                    # Hz, 1/(T_min (e^(1/beta) - 1)) with T_min = 1 us
F_TRIM = 8.5 * F_PRI              # Hz, the trim's clock (80.8 MHz)


def nk_table():
    """N_k for k = 0 ... 93, the last entry cut (7 867)."""
    return _nk_table(BETA)


def _step_ends():
    """Last period of each step in order: lead-in (code 94), then codes 93 ... 0."""
    ends, n = [W], W
    for nk in nk_table():
        n += nk
        ends.append(n)
    if n != TOTAL_PERIODS:
        raise AssertionError("the steps sum to %d periods, not %d" % (n, TOTAL_PERIODS))
    return ends


_ENDS = _step_ends()


def code_of_period(n):
    """Code of period n (n = 1, 2, ...); 0 past the end of the exposure means dark."""
    if int(n) != n or n < 1:
        raise ValueError("period index must be an integer >= 1, got %r" % (n,))
    for i, end in enumerate(_ENDS):        # i = 0 is the lead-in (94), i = 1 + k is code 93 - k
        if n <= end:
            return FULL_SCALE - i
    return 0


def period_of_time(t, tp):
    """Index n of the period that holds time t after t0 (seconds), for a period tp."""
    if not (tp > 0 and t >= 0):
        raise ValueError("need t >= 0 and tp > 0, got t=%r tp=%r" % (t, tp))
    return int(math.floor(t / tp)) + 1


def code_of_time(t, tp):
    """Code for a trip at time t after t0 (seconds), with primary period tp (seconds)."""
    return code_of_period(period_of_time(t, tp))


def done_period(n):
    """Number of periods after t0 at which done rises, for a trip in period n (None: dark)."""
    last = TOTAL_PERIODS if n is None else min(n, TOTAL_PERIODS)
    return last + DONE_LATENCY_EDGES


def done_time(t, tp):
    """Time after t0 at which done rises for a trip at t after t0 (None: dark)."""
    n = None if t is None else period_of_time(t, tp)
    return done_period(n) * tp


def trip_time_from_done(t_done, t0, tp):
    """Trip time T = t_trip - t0 recovered from done's rise: the middle of the trip's period.
    The true T lies within +-tp/2 of it.  Raises if done is not on the clock grid."""
    edges = (t_done - t0) / tp
    m = round(edges)
    if abs(edges - m) > 0.25 or m - DONE_LATENCY_EDGES < 1:
        raise ValueError("done at %r s is not a rising edge after t0 = %r s" % (t_done, t0))
    return (m - DONE_LATENCY_EDGES - 0.5) * tp


def ideal_code(i):
    """D = beta ln(I / I_min)."""
    return BETA * math.log(i / I_MIN)


def trip_time(i, q=Q_TRIP):
    """T = Q / I: the time from t0 to the trip for a photocurrent I."""
    return q / i


def code_of_current(i, f_pri=F_PRI):
    """The rule alone: code read for a current I, with T = 40 fC / I at F_pri."""
    return code_of_time(trip_time(i), 1.0 / f_pri)
