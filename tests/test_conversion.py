"""The conversion deck: stimulus timing, trim pins, photodiode and the figures it asks for."""
import re

import pytest

from phologq import conversion

HEADER = "* corner header\n.temp 70\n.param vdd=1.32\n"


def deck(**kw):
    args = dict(vdd=1.2, i_pd=4e-9, code=16)
    args.update(kw)
    return conversion.deck(HEADER, "* cells\n", **args)


def pwl_points(text):
    m = re.search(r"^Vst sts 0 PWL\((.*)\)$", text, re.MULTILINE)
    vals = m.group(1).replace("{vdd}", "1").split()
    return [(float(vals[i]), float(vals[i + 1])) for i in range(0, len(vals), 2)]


def test_trim_pins_follow_the_code_t4_msb():
    text = deck(code=0b10110)            # 22: t4 t2 t1 high
    pins = dict(re.findall(r"^Rt(\d) t\d (\S+) 1k$", text, re.MULTILINE))
    assert pins == {"0": "0", "1": "vdd", "2": "vdd", "3": "0", "4": "vdd"}


def test_photocurrent_is_pulled_out_of_pd():
    # out ramps up only if the source takes charge out of the summing node (I from pd to ground)
    assert re.search(r"^Ipd pd 0 4e-09$", deck(), re.MULTILINE)
    assert re.search(r"^Ipd pd 0 4e-08$", deck(i_pd=40e-9), re.MULTILINE)


def test_start_falls_just_after_a_rising_clk_edge():
    text = deck(f_clk=9.51e6)
    tp = 1 / 9.51e6
    pts = pwl_points(text)
    t_fall = pts[1][0]
    k = round(t_fall / tp)
    assert 0.5e-9 <= t_fall - k * tp <= 2e-9          # launched from edge k, not before it
    assert k * tp >= 2 * tp                           # high across at least two rising edges
    assert f'echo "t0 = {k * tp:.12g}"' in text


def test_restart_pulse_spans_two_rising_edges_and_moves_t0():
    tp = 1 / 9.51e6
    text = deck(restart_at=5e-6)
    pts = pwl_points(text)
    rise, fall = pts[3][0], pts[5][0]
    edges = [n for n in range(0, 400) if rise < n * tp < fall]
    assert len(edges) >= 2
    t0 = float(re.search(r'echo "t0 = (\S+)"', text).group(1))
    assert t0 == pytest.approx(edges[-1] * tp)
    assert abs(rise - pts[1][0] - 5e-6) < tp


def test_trim_conditions_follow_the_header():
    text = deck(conditions=(27, 1.2))
    head = text.index(".param vdd=1.32")
    assert text.index(".temp 27") > head and text.index(".param vdd=1.2") > head


def test_logic_thresholds_follow_the_supply():
    text = deck(vdd=1.08)
    assert "when v(done)=0.54 " in text and "when v(hold)=0.54 " in text
    assert "out_high=1.08" in text


def test_clock_period_and_edges():
    text = deck(f_clk=80.835e6)
    m = re.search(r"^Vclk clks 0 PULSE\(0 \{vdd\} 0 1n 1n (\S+) (\S+)\)$", text, re.MULTILINE)
    width, period = float(m.group(1)), float(m.group(2))
    assert period == pytest.approx(1 / 80.835e6) and width == pytest.approx(period / 2 - 1e-9)


def test_run_refuses_without_the_compiled_logic(tmp_path):
    with pytest.raises(conversion.spice.SimError, match="compiled logic"):
        conversion.run(tmp_path, "x", HEADER, "", vdd=1.2, i_pd=4e-9, code=16)


def test_typical_header_carries_signoffs_simulator_options():
    from phologq import convert
    opts = convert.sim_options()
    assert "chgtol=1e-15" in opts and "method=gear" in opts
    assert f".option {opts}\n" in convert.tt_header()
