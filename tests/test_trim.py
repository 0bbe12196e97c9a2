import math

import pytest

from phologq import trim as tr

VC = 0.300
STEP = 3.9e-3
LATENCY = 2          # edges from the end of the trip's period to done, in this stand-in


def vref(code):
    return 0.704 + (code - 16) * STEP


def channel(cf, offset=0.0, i=tr.I_TRIM, tp=None, calls=None):
    """A stand-in channel: T = Cf (Vref - Vc - offset) / I, seen through done on a grid of tp."""
    def measure(code):
        if calls is not None:
            calls.append(code)
        t = cf * (vref(code) - VC - offset) / i
        if tp is None:
            return t
        n = math.floor(t / tp) + 1                    # the period the trip falls in
        t_done = 5e-9 + (n + LATENCY) * tp            # start fell at 5 ns, on a clk edge
        return tr.t_from_done(t_done, 5e-9, tp, LATENCY)
    return measure


def best_code(cf, offset=0.0):
    return min(range(32), key=lambda c: abs(cf * (vref(c) - VC - offset) / tr.I_TRIM - tr.T_TARGET))


def test_nominal_capacitor_picks_code_15():
    # 100 fF needs Vref - Vc = 400 mV: code 16 - 4/3.9 = 14.97
    res = tr.trim(channel(100e-15))
    assert res.code == 15 and res.at_end == ""
    assert res.t == pytest.approx(100e-15 * (vref(15) - VC) / 4e-9)


@pytest.mark.parametrize("cf, code", [(90.1e-15, 26), (110e-15, 6), (95e-15, 20), (105e-15, 10)])
def test_cmim_corners_land_on_the_nearest_code(cf, code):
    assert best_code(cf) == code
    assert tr.trim(channel(cf)).code == code


def test_offset_moves_the_code_up():
    # a comparator offset of -10 mV trips early: the trim must raise Vref by ~2.6 codes
    assert tr.trim(channel(100e-15, offset=-10e-3)).code == best_code(100e-15, -10e-3) == 12
    assert tr.trim(channel(100e-15, offset=+10e-3)).code == best_code(100e-15, +10e-3) == 18


def test_three_or_four_conversions():
    for cf in (90.1e-15, 95e-15, 100e-15, 110e-15):
        calls = []
        res = tr.trim(channel(cf, calls=calls))
        assert 3 <= len(calls) <= 4 and len(set(calls)) == len(calls)
        assert res.conversions == len(calls)


def test_target_beyond_high_end_returns_31_and_says_so():
    res = tr.trim(channel(80e-15))        # needs 500 mV, code 40.6
    assert res.code == 31 and res.at_end == "high"
    assert "high end" in res.describe()


def test_target_beyond_low_end_returns_0_and_says_so():
    res = tr.trim(channel(125e-15))       # needs 320 mV, code -5.5
    assert res.code == 0 and res.at_end == "low"


def test_end_codes_themselves_are_reachable():
    cf31 = tr.Q_TARGET / (vref(31) - VC)
    cf0 = tr.Q_TARGET / (vref(0) - VC)
    assert tr.trim(channel(cf31)).code == 31 and tr.trim(channel(cf31)).at_end == ""
    assert tr.trim(channel(cf0)).code == 0 and tr.trim(channel(cf0)).at_end == ""


def test_missing_measurement_raises():
    with pytest.raises(tr.TrimError, match="no measurement"):
        tr.trim(lambda code: None)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), -1e-6, 0.0, "10e-6", True])
def test_garbled_measurement_raises(bad):
    good = channel(100e-15)
    with pytest.raises(tr.TrimError):
        tr.trim(lambda code: bad if code == 24 else good(code))


def test_falling_t_raises():
    with pytest.raises(tr.TrimError, match="does not rise"):
        tr.trim(lambda code: 20e-6 - code * 0.1e-6)


def true_error(cf, code):
    """Relative trip-charge error after trim, from the stand-in's exact T."""
    return abs(cf * (vref(code) - VC) / tr.I_TRIM / tr.T_TARGET - 1)


SWEEP = [90e-15 + k * 0.25e-15 for k in range(81)]     # 90 ... 110 fF


def test_fine_grid_picks_the_true_code_or_a_tie():
    # 80.8 MHz: 12.4 ns grid, 0.12 % of 10 us, much finer than a 0.97 % code step; a wrong pick can only
    # be a near-tie within one grid period
    tp = 1 / tr.F_TRIM
    for cf in SWEEP:
        code = tr.trim(channel(cf, tp=tp)).code
        assert true_error(cf, code) <= true_error(cf, best_code(cf)) + tp / tr.T_TARGET, cf
    worst = max(true_error(cf, tr.trim(channel(cf, tp=tp)).code) for cf in SWEEP)
    assert worst < 0.0062       # half a code step (0.49 %) plus the grid (0.12 %)


def test_coarse_grid_trims_outside_the_fine_bound():
    # 9.51 MHz: a 105 ns grid (1.05 % of 10 us) is wider than a code step, so the trim can land a code
    # off, which the fine grid never does
    tp = 1 / 9.51e6
    worst = max(true_error(cf, tr.trim(channel(cf, tp=tp)).code) for cf in SWEEP)
    assert worst > 0.0062


def test_t_from_done_inverts_the_grid():
    tp = 12.38e-9
    for t in (1e-6, 9.99e-6, 10.0e-6, 10.013e-6):
        n = math.floor(t / tp) + 1
        est = tr.t_from_done(1e-9 + (n + LATENCY) * tp, 1e-9, tp, LATENCY)
        assert abs(est - t) <= tp / 2 + 1e-15


def test_t_from_done_catches_a_wrong_latency_or_swapped_edges():
    tp = 12.38e-9
    with pytest.raises(tr.TrimError):
        tr.t_from_done(1e-9, 5e-6, tp, LATENCY)          # done before start
    with pytest.raises(tr.TrimError):
        tr.t_from_done(1e-9 + 100.5 * tp, 1e-9, tp, LATENCY)   # off the clock grid
    with pytest.raises(tr.TrimError):
        tr.t_from_done(None, 0.0, tp, LATENCY)


def test_within_wait_counts_a_late_or_missing_done_as_missing():
    assert tr.within_wait(1e-6 + tr.T_WAIT, 1e-6)
    assert not tr.within_wait(1e-6 + tr.T_WAIT + 1e-12, 1e-6)
    assert not tr.within_wait(None, 1e-6)
    with pytest.raises(tr.TrimError):
        tr.within_wait(float("nan"), 1e-6)
    with pytest.raises(tr.TrimError):
        tr.within_wait(5e-6, None)


def test_the_wait_is_the_one_the_procedure_and_the_row_give():
    import re
    import tomllib
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    text = (root / "doc" / "trim-procedure.md").read_text()
    waits = re.findall(r"at least ([\d.]+) µs after start\s+falls|no `done` within ([\d.]+) µs", text)
    assert len(waits) == 2
    assert {float(a or b) for a, b in waits} == {tr.T_WAIT * 1e6}
    config = tomllib.loads((root / "signoff" / "phologq.toml").read_text())
    row, = [s for s in config["spec"] if s["name"] == "trim_wait"]
    assert row["figure"] == "channel.trim_done_us" and row["max"] == pytest.approx(tr.T_WAIT * 1e6)
