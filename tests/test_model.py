import importlib.util
import math
from pathlib import Path

import pytest

from phologq import coderule
from phologq import model as m

ROOT = Path(__file__).resolve().parent.parent


def _bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


# block-run figures near a typical corner
FIGS = {
    "integ": {"k_noise_gain": 1.5, "zt_1k": 1.0 / (2 * math.pi * 1e3 * 100e-15), "fu_ota": 10e6,
              "a0_ota_db": 64.0, "vn_int_v": 0.3e-3, "out_op": 0.56},
    "release": {"vc_rel": 0.300, "vref_rel": 0.700, "out_rst": 0.301, "out_rel": 0.3012,
                "out_rel2": 0.3012, "hold_max": 1e-7},
    "comparator": {"vos_cmp": -1e-3, "draw_top": 4e-9, "draw_fast": 6e-9, "draw_slow": -5e-9,
                   "vref_cmp": 0.700},
    "leak": {"i_vam": 2e-15, "hold_op": 1e-7},
    "ramp": {"t_ramp_top": 160e-9, "hold_ramp": 1e-7},
    "lag": {"t_ramp_lag": 1.03e-6, "hold_lag": 1e-7},
}


def figs(**changes):
    out = {d: dict(v) for d, v in FIGS.items()}
    for key, value in changes.items():
        deck, name = key.split("__")
        if value is None:
            del out[deck][name]
        else:
            out[deck][name] = value
    return out


# EQUATIONS

def test_zero_nonidealities_reproduce_the_code_rule():
    p = m.ideal()
    assert m.q_trip(p) == pytest.approx(coderule.Q_TRIP)
    for i, want in ((40e-9, 94), (12e-9, 81), (4e-9, 70)):
        assert m.code(i, p) == want == coderule.code_of_current(i)


def test_full_response_is_the_code_rule_with_ideal_parameters():
    p = m.ideal()
    for i, ideal, got in m.response(p, points=61):
        assert got == coderule.code_of_current(i)
        assert -1.17 - 1e-9 <= got - ideal <= 0.77 + 1e-9 or got == 0


def test_the_short_exposure_reads_beta_ln_8_5_lower():
    p = m.ideal()
    rows = m.response(p, currents=[300e-12, 1e-9, 3e-9], f_pri=m.SPAN_FACTOR * coderule.F_PRI)
    for i, ideal, got in rows:
        assert ideal == pytest.approx(coderule.ideal_code(i) - 21.40, abs=0.01)
        assert abs(got - ideal) <= 1.2


def test_two_exposures_span_100_db():
    s = m.span(m.ideal())
    assert s["i_lo"] == pytest.approx(3.4e-12, rel=1e-3)
    assert s["i_hi"] == pytest.approx(340e-9, rel=1e-3)
    assert s["span_db"] == pytest.approx(100.0, abs=0.01)
    assert s["shift"] == pytest.approx(21.4, abs=0.01)


def test_t_lag_shifts_the_40n_trip_by_its_own_amount():
    base = m.ideal()
    lagged = m.with_changes(base, cp=60e-15, omega_u=2 * math.pi * 10e6)
    lag = (1 + 60e-15 / 100e-15) / (2 * math.pi * 10e6)       # 25.5 ns
    assert m.t_lag(lagged) == pytest.approx(lag)
    assert m.t_trip(40e-9, lagged) - m.t_trip(40e-9, base) == pytest.approx(lag, rel=1e-9)
    # 1 us + 25 ns crosses the lead-in's end (10 periods, 1.0515 us) only with more lag: 94 stays
    assert m.code(40e-9, lagged) == 94
    # a lag of 60 ns moves 40 nA out of the lead-in: code 93
    assert m.code(40e-9, m.with_changes(base, omega_u=1 / 60e-9)) == 93


def test_a_factor_of_two_in_cf_is_caught():
    p = m.ideal()
    assert m.code(4e-9, m.with_changes(p, cf=200e-15)) == m.code(4e-9, p) - 7      # beta ln 2 = 6.9
    assert m.code(4e-9, m.with_changes(p, cf=50e-15)) == m.code(4e-9, p) + 7


def test_the_sign_of_the_offset_is_caught():
    p = m.ideal()
    up, down = m.with_changes(p, v_os=+20e-3), m.with_changes(p, v_os=-20e-3)
    assert m.q_trip(up) == pytest.approx(38e-15)      # V_os,ota lifts out's start: less to integrate
    assert m.q_trip(down) == pytest.approx(42e-15)
    assert m.t_trip(4e-9, up) < m.t_trip(4e-9, p) < m.t_trip(4e-9, down)


def test_the_sign_of_the_leakage_is_caught():
    p = m.ideal()
    # switch leakage into pd opposes the photocurrent: the trip comes later
    into = m.with_changes(p, i_sw=0.5e-12)
    assert m.t_trip(4e-12, into) > m.t_trip(4e-12, p)
    # the photodiode's shunt draws vc/R out of pd, so it adds to the photocurrent
    shunt = m.with_changes(p, r_pd=10e12)
    assert m.i_leak(shunt) == pytest.approx(-0.03e-12)
    assert m.t_trip(4e-12, shunt) == pytest.approx(40e-15 / 4.03e-12)
    # 100 GOhm: 3 pA of dark current; 3.4 pA reads about 6 codes high
    dark = m.with_changes(p, r_pd=100e9)
    assert m.code(3.5e-12, dark) - m.code(3.5e-12, p) in (6, 7)


def test_the_large_signal_lag_slows_the_top_and_leaves_the_middle():
    base = m.with_changes(m.ideal(), cp=60e-15, omega_u=2 * math.pi * 10e6)
    slow = m.with_changes(base, sr=4e6)
    assert m.t_trip(340e-9, slow) - m.t_trip(340e-9, base) > 5e-9
    assert m.t_trip(40e-9, slow) == pytest.approx(m.t_trip(40e-9, base), rel=2e-4)
    # settled on a slow ramp the lag is the steady state's atanh(x)/x
    x = 0.1e6 / 4e6
    assert m.t_trip(10e-9, slow) - 4e-6 == pytest.approx(m.t_lag(base) * math.atanh(x) / x, rel=1e-6)


def test_a_slewing_integrator_trips_no_sooner_than_its_slew_allows():
    p = m.with_changes(m.ideal(), cp=60e-15, omega_u=2 * math.pi * 10e6, sr=2e6)
    t = m.t_trip(1e-6, p)                      # 10 V/us asked of a 2 V/us integrator
    assert math.isfinite(t) and t > 0.4 / 2e6
    assert m.t_trip(2e-6, p) <= t              # still no slower for more light


@pytest.mark.parametrize("sr", [3e6, 6e6, 20e6])
def test_sr_is_recovered_from_its_own_ramp_time(sr):
    p = m.with_changes(m.ideal(), cp=60e-15, omega_u=2 * math.pi * 12e6)
    t = m.ramp_time(0.4, 3.4e6, m.with_changes(p, sr=sr))
    assert m.sr_from_ramp(t, 0.4, 3.4e6, p) == pytest.approx(sr, rel=1e-6)
    assert m.sr_from_ramp(m.ramp_time(0.4, 3.4e6, p), 0.4, 3.4e6, p) == math.inf


def test_the_delay_uses_its_own_exponent_above_the_fast_ramp():
    p = m.with_changes(m.ideal(), t_d=10e-9, s_d=0.4e6, p_d=0.5, p_d_fast=0.2)
    assert m.t_delay(340e-9, p) == pytest.approx(10e-9 * (1 / 8.5) ** 0.2)
    assert m.t_delay(4e-9, p) == pytest.approx(10e-9 * math.sqrt(10))


def test_injection_and_delay_add_where_the_equation_says():
    p = m.ideal()
    q = m.with_changes(p, q_inj=0.4e-15, t_d=10e-9, s_d=0.4e6, p_d=0.5)
    # at 40 nA the slope is 0.4 V/us: t_d itself; at 4 nA, ten times slower: t_d sqrt(10)
    assert m.t_delay(40e-9, q) == pytest.approx(10e-9)
    assert m.t_delay(4e-9, q) == pytest.approx(10e-9 * math.sqrt(10))
    assert m.t_trip(4e-9, q) == pytest.approx(40.4e-15 / 4e-9 + 10e-9 * math.sqrt(10))


def test_dark_reads_zero_and_noise_moves_the_code():
    p = m.ideal()
    assert m.code(1e-12, p) == 0
    assert m.code(0.0, p) == 0
    noisy = m.with_changes(p, q_n=4e-15)          # 10 % of the trip charge: one code each way
    lo, mid, hi = m.code_spread(4e-9, noisy)
    assert lo > mid > hi


def test_parameters_that_make_no_sense_raise():
    with pytest.raises(ValueError):
        m.Params(cf=0.0, cp=0.0, vc=0.3, vref=0.7)
    with pytest.raises(ValueError):
        m.Params(cf=100e-15, cp=0.0, vc=0.3, vref=0.3)
    with pytest.raises(ValueError):
        m.Params(cf=100e-15, cp=float("nan"), vc=0.3, vref=0.7)


# PARAMETERS FROM BLOCK RUNS

def test_parameters_from_the_block_runs():
    p = m.params_from_figures(FIGS, vdd=1.2, temp=27.0)
    assert p.cf == pytest.approx(100e-15)
    assert p.cp == pytest.approx(50e-15)
    assert p.v_os == pytest.approx(1e-3 - (-1e-3))
    assert p.q_inj == pytest.approx(100e-15 * (0.301 - 0.3012))       # out rose: negative
    assert p.i_sw == pytest.approx(-2e-15)
    assert p.omega_u == pytest.approx(2 * math.pi * 10e6)
    # delay after the offset's share of the crossing: 6 ns + 2.5 ns, -5 ns + 25 ns
    assert p.t_d == pytest.approx(8.5e-9)
    assert m.t_delay(4e-9 + m.i_leak(p), p) == pytest.approx(20e-9, rel=1e-6)
    assert p.q_n > math.sqrt(m.K_B * 300.15 * 150e-15)
    # 4 ns + 0.29 ns at 3.4 V/us against 8.5 ns at 0.4 V/us
    assert p.p_d_fast == pytest.approx(math.log(8.5e-9 / (4e-9 + 1e-3 / 3.4e6)) / math.log(8.5))
    # out rises 0.3988 V + Q_inj/Cf in 160 ns: slower than the linear lag allows, so SR is finite
    u = 0.700 - 0.301 + p.q_inj / p.cf
    assert p.sr < 10e6
    assert m.ramp_time(u, (340e-9 - m.i_leak(p)) / p.cf, p) == pytest.approx(160e-9, rel=1e-6)


def _ramp_figures(t_x, sr):
    """Block-run figures whose two ramp times are those of a model with this t_x and SR."""
    p = m.with_changes(m.params_from_figures(FIGS, vdd=1.2, temp=27.0), t_x=t_x, sr=sr)
    u = 0.700 - 0.301 + p.q_inj / p.cf
    times = {name: m.ramp_time(u, (i - m.i_leak(p)) / p.cf, p)
             for name, i in (("lag__t_ramp_lag", m.I_LAG), ("ramp__t_ramp_top", m.I_TOP))}
    return figs(**times)


@pytest.mark.parametrize("t_x,sr", [(12e-9, 5e6), (6e-9, 5e6), (-5e-9, 5e6), (12e-9, 2.5e6)])
def test_t_x_and_sr_are_recovered_from_their_ramps(t_x, sr):
    p = m.params_from_figures(_ramp_figures(t_x, sr), vdd=1.2, temp=27.0)
    assert p.t_x == pytest.approx(t_x, abs=1e-12)
    assert p.sr == pytest.approx(sr, rel=1e-5)
    assert m.tau(p) == pytest.approx(1.5 / (2 * math.pi * 10e6) + t_x, abs=1e-12)


def test_t_x_delays_every_settled_trip_by_itself():
    base = m.with_changes(m.ideal(), cp=60e-15, omega_u=2 * math.pi * 10e6)
    for t_x in (13e-9, -4e-9):
        later = m.with_changes(base, t_x=t_x)
        for i in (34e-12, 4e-9, 40e-9):
            assert m.t_trip(i, later) - m.t_trip(i, base) == pytest.approx(t_x, abs=1e-13)
    # 40 nA trips 25.5 ns after 1 us, inside the lead-in (1.0515 us): 30 ns more leaves it
    assert m.code(40e-9, base) == 94
    assert m.code(40e-9, m.with_changes(base, t_x=30e-9)) == 93
    assert m.code(40e-9, m.with_changes(base, t_x=-20e-9)) == 94


def test_a_negative_lag_is_refused():
    base = m.with_changes(m.ideal(), cp=60e-15, omega_u=2 * math.pi * 10e6)
    with pytest.raises(ValueError):
        m.with_changes(base, t_x=-30e-9)


@pytest.mark.parametrize("key", ["integ__zt_1k", "release__out_rel", "comparator__vos_cmp",
                                 "leak__i_vam", "integ__fu_ota", "ramp__t_ramp_top",
                                 "comparator__draw_top", "lag__t_ramp_lag", "lag__hold_lag"])
def test_a_missing_block_run_figure_raises(key):
    with pytest.raises(m.FigureError):
        m.params_from_figures(figs(**{key: None}), vdd=1.2, temp=27.0)


@pytest.mark.parametrize("key", ["release__vref_rel", "lag__t_ramp_lag"])
@pytest.mark.parametrize("value", ["0.7", float("nan"), float("inf"), [0.7], True])
def test_a_garbled_block_run_figure_raises(key, value):
    with pytest.raises(m.FigureError):
        m.params_from_figures(figs(**{key: value}), vdd=1.2, temp=27.0)


def test_a_missing_deck_raises():
    broken = figs()
    del broken["leak"]
    with pytest.raises(m.FigureError):
        m.params_from_figures(broken, vdd=1.2, temp=27.0)


@pytest.mark.parametrize("key,value", [
    ("integ__out_op", 1.15),            # railed integrating operating point
    ("release__hold_max", 1.2),         # latch set during the release run
    ("release__out_rel2", 0.31),        # out still moving after release
    ("integ__k_noise_gain", 0.5),       # 1 + Cp/Cf below 1
    ("comparator__draw_slow", -40e-9),  # negative delay after the offset
    ("ramp__hold_ramp", 1.2),           # the latch set before out reached vref
    ("ramp__t_ramp_top", -1e-9),        # out at vref before the release
    ("lag__hold_lag", 1.2),             # the latch set on the 40 nA ramp
    ("lag__t_ramp_lag", 0.9e-6),        # 0.4 V in 0.9 us on a 0.4 V/us ramp: faster than its charge
    ("lag__t_ramp_lag", -1e-9),
])
def test_block_run_figures_that_cannot_be_raise(key, value):
    with pytest.raises(m.FigureError):
        m.params_from_figures(figs(**{key: value}), vdd=1.2, temp=27.0)


def test_block_decks_ask_for_their_figures():
    for name, builder in m.DECKS.items():
        text = builder("* header\n", "* cells\n", 15, ROOT)
        for fig in m.FIGURES[name]:
            assert f'"{fig} = ' in text, (name, fig)
        assert "t4" in text and ".end" in text


def test_block_decks_follow_the_trim_code():
    text = m.deck_release("* header\n", "* cells\n", 0b10110, ROOT)
    assert "Rt0 t0 0 1k" in text and "Rt1 t1 vdd 1k" in text and "Rt4 t4 vdd 1k" in text
    assert "Rt3 t3 0 1k" in text


# BENCH FIGURE

@pytest.mark.parametrize("model_code,transistor_code,want", [(71, 70, 1), (69, 70, 1), (70, 70, 0),
                                                               (68, 70, 2), (72, 70, 2)])
def test_err_lsb_is_absolute_for_errors_of_both_signs(model_code, transistor_code, want):
    assert _bench().err_lsb(model_code, transistor_code) == want


@pytest.mark.parametrize("bad", [None, 70.5, "70", True])
def test_err_lsb_refuses_a_garbled_code(bad):
    with pytest.raises(ValueError):
        _bench().err_lsb(bad, 70)
    with pytest.raises(ValueError):
        _bench().err_lsb(70, bad)


# RECORDS

def test_records_write_the_response_and_the_span(tmp_path):
    import csv
    from phologq import records
    p = m.ideal()
    records.write_response(tmp_path / "response.csv", p, "ideal parameters")
    rows = list(csv.reader(open(tmp_path / "response.csv")))[2:]
    assert float(rows[0][0]) == pytest.approx(3.4e-12) and float(rows[-1][0]) == pytest.approx(40e-9)
    assert all(r[2] == r[3] for r in rows)                     # ideal model = the code rule
    lines = records.write_span(tmp_path, p, "ideal parameters")
    assert any("span: 100.00 dB" in line for line in lines)
    assert any("within +-2 LSB of ideal (the combined code): 3.4006 pA to 426.70 nA, 101.97 dB" in line
               for line in lines)
    summary = list(csv.DictReader(line for line in open(tmp_path / "span_summary.csv")
                                  if not line.lstrip('"').startswith("#")))
    assert len(summary) == 1
    assert float(summary[0]["i_top_a"]) == pytest.approx(426.70e-9, rel=1e-4)
    assert float(summary[0]["span_db"]) == pytest.approx(101.971, abs=1e-3)
    assert float(summary[0]["stop_rising_span_db"]) == pytest.approx(100.0, abs=1e-3)
    span_rows = list(csv.reader(open(tmp_path / "span.csv")))[2:]
    assert float(span_rows[-1][0]) == pytest.approx(340e-9)
    # 340 nA reads full scale in the short exposure, as 40 nA does in the base one; combined with
    # the shift of beta ln 8.5 it lies within 1 LSB of beta ln(340 nA / 3.4 pA) = 115.1
    assert int(span_rows[-1][2]) == 94 and int(span_rows[-1][3]) == 94
    assert abs(float(span_rows[-1][4]) - float(span_rows[-1][1])) < 1
    mid = [r for r in span_rows if 1e-9 < float(r[0]) < 2e-9][0]
    assert int(mid[2]) - int(mid[3]) in (21, 22)         # the short exposure reads 21.4 codes lower


# SPAN WITHIN +-2 LSB

def test_the_accurate_span_of_the_code_rule():
    s = m.accurate_span(m.ideal())
    # the bottom is the exposure's end; the top is where the short exposure's full scale, 94 + 21.40,
    # lies 2 LSB under beta ln(I / I_min)
    assert s["i_bottom"] == pytest.approx(m.span(m.ideal())["i_lo"], rel=1e-9)
    top = coderule.I_MIN * math.exp((coderule.FULL_SCALE + m.BETA * math.log(8.5) + 2.0) / m.BETA)
    assert s["i_top"] == pytest.approx(top, rel=1e-9)                  # 426.7 nA
    assert s["span_db"] == pytest.approx(20 * math.log10(top / s["i_bottom"]), rel=1e-12)
    assert m.accurate_span(m.ideal(), tolerance=4.0)["i_top"] == pytest.approx(top * math.exp(0.2),
                                                                              rel=1e-9)
    # the rule's own rounding reaches -1.17 LSB, so +-1 LSB ends inside the base exposure
    one = m.accurate_span(m.ideal(), tolerance=1.0)
    assert one["i_top"] < 40e-9
    assert m.combined_code(one["i_top"] * 1.001, m.ideal()) - coderule.ideal_code(one["i_top"] * 1.001) < -1


def test_the_combined_code_takes_the_short_exposure_from_full_scale():
    p = m.ideal()
    assert m.combined_code(4e-9, p) == 70.0
    assert m.combined_code(200e-9, p) == pytest.approx(m.code(200e-9, p, 8.5 * coderule.F_PRI) + 21.40,
                                                       abs=0.01)


@pytest.mark.parametrize("low,high", [(3.0, -3.0), (-3.0, 3.0), (3.0, 3.0), (-3.0, -3.0)])
def test_either_sign_of_error_ends_the_span(low, high):
    def error(i):
        return low if i < 10e-12 else high if i > 100e-9 else 0.5
    bottom, top = m.span_ends(error, 1e-12, 2.0)
    assert bottom == pytest.approx(10e-12, rel=1e-9)
    assert top == pytest.approx(100e-9, rel=1e-9)


def test_the_span_stops_at_the_end_of_the_exposure():
    bottom, top = m.span_ends(lambda i: 0.0 if i < 1e-6 else 5.0, 3.4e-12, 2.0)
    assert bottom == pytest.approx(3.4e-12, rel=1e-9) and top == pytest.approx(1e-6, rel=1e-9)


def test_a_missing_span_raises():
    with pytest.raises(ValueError):
        m.span_ends(lambda i: 2.5, 3.4e-12, 2.0)            # the reference itself misses
    with pytest.raises(ValueError):
        m.span_ends(lambda i: -2.5, 3.4e-12, 2.0)
    with pytest.raises(ValueError):
        m.span_ends(lambda i: 0.0, 3.4e-12, 2.0)            # no end within 1e-13 ... 1e-5 A


@pytest.mark.parametrize("tolerance", ["2", None, float("nan"), 0.0, -2.0, True])
def test_a_garbled_span_tolerance_raises(tolerance):
    with pytest.raises(ValueError):
        m.accurate_span(m.ideal(), tolerance=tolerance)


def _fake_conversion(offsets, p):
    """A stand-in for the records' conversion: the model's trip time plus an offset a point, or a
    failure where the offset is None."""
    from phologq import conversion

    def run(folder, name, header, netlist, vdd, i, code, f_pri, tstep=None):
        offset = offsets[name]
        if offset is None:
            raise RuntimeError("ngspice exited 1")
        t0, t_start = 1e-6, 1e-6 + 1.5e-9
        t_hold = t_start + m.t_trip(i, p) + offset
        grid = conversion.on_grid(t_hold, t0, 1.0 / f_pri)
        return conversion.Conversion(t0, t_start, t_hold, grid["t_done"], grid["code"], vdd, 27.0, {})
    return run


def test_records_print_the_trip_time_difference_with_its_sign(tmp_path, monkeypatch):
    import csv
    from phologq import records
    p = m.with_changes(m.ideal(), t_start=1.5e-9)
    offsets = {"point_34p": 4e-9, "point_400p": -4e-9, "point_4n": 13e-9, "point_40n": -13e-9,
               "point_170n": 0.0, "point_340n": None}
    monkeypatch.setattr(records, "_conversion", _fake_conversion(offsets, p))
    logged = []
    failed = records.run_points(tmp_path, tmp_path, "", "", 1.2, 15, p, "fake", "", logged.append)
    assert failed == 1
    rows = {r["i_a"]: r for r in csv.DictReader(line for line in open(tmp_path / "ends.csv")
                                                if not line.lstrip('"').startswith("#"))}
    # model minus transistors: a transistor trip 13 ns late reads -13 ns
    assert float(rows["4e-09"]["model_minus_transistor_s"]) == pytest.approx(-13e-9, abs=1e-12)
    assert float(rows["4e-08"]["model_minus_transistor_s"]) == pytest.approx(13e-9, abs=1e-12)
    assert float(rows["3.4e-11"]["model_minus_transistor_s"]) == pytest.approx(-4e-9, abs=1e-11)
    assert float(rows["4e-10"]["model_minus_transistor_s"]) == pytest.approx(4e-9, abs=1e-11)
    assert rows["3.4e-07"]["verdict"].startswith("failed") and rows["3.4e-07"]["transistor_code"] == ""
    assert any("model minus transistors -13.00 ns" in line for line in logged)
    assert any("model minus transistors +13.00 ns" in line for line in logged)
