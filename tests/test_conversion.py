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
    pins = dict(re.findall(r"^Vt(\d) ts\d 0 (\S+)$", text, re.MULTILINE))
    assert pins == {"0": "0", "1": "{vdd}", "2": "{vdd}", "3": "0", "4": "{vdd}"}
    assert len(re.findall(r"^Rt(\d) ts\1 t\1 1k$", text, re.MULTILINE)) == 5


def test_trim_decks_differ_only_in_the_trim_sources():
    # one die under mismatch: every conversion of a trim is the same netlist but for those sources
    a, b = (deck(code=c, f_clk=80.835e6, logic=False).splitlines() for c in (8, 24))
    differ = [(x, y) for x, y in zip(a, b) if x != y]
    assert len(a) == len(b)
    assert all(x.startswith(("* phologq conversion", "Vt")) for x, _ in differ)
    assert sum(x.startswith("Vt") for x, _ in differ) == 1        # 8 and 24 differ in t4 alone


def test_macro_alone_has_no_clock_nor_logic():
    text = deck(logic=False)
    assert "Vclk" not in text and "d_cosim" not in text and "xtrtol" not in text
    assert "stop when v(hold) > 1.08" in text
    assert f"tran {conversion.ANALOG_TSTEP:.3g} " in text


@pytest.mark.parametrize("t, n", [(0.5e-6, 5), (1.05e-6, 10), (1.06e-6, 11), (10.0e-6, 96)])
def test_trip_is_put_on_the_grid_as_done_would_show_it(t, n):
    from phologq import coderule
    tp = 1 / 9.51e6
    t0 = 3e-6
    got = conversion.on_grid(t0 + t, t0, tp)
    assert got["code"] == coderule.code_of_time(t, tp)
    assert got["t_done"] == pytest.approx(t0 + (n + coderule.DONE_LATENCY_EDGES) * tp)


def test_a_trip_before_the_exposure_fails():
    with pytest.raises(conversion.spice.SimError):
        conversion.on_grid(2.9e-6, 3e-6, 1 / 9.51e6)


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


FLAT_CHANNEL = (".subckt channel vdd vss vrefin pd start t0 t1 t2 t3 t4 hold\n"
                "X0 pd xcore_out cap_cmim l=8.1u w=8.1u\n.ends\n")
SCHEMATIC_CELLS = ".subckt core vdd vss\nXota vdd vss ota\n.ends\n.subckt bias vdd vss\n.ends\n"


def test_levels_of_the_schematic_are_included(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    lines = conversion.levels(SCHEMATIC_CELLS)
    assert [line.rsplit("/", 1)[1] for line in lines] == ["dac.spice", "channel.spice"]


def test_an_extracted_channel_needs_no_level(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "/any/cells.spice")
    assert conversion.levels(FLAT_CHANNEL) == []


def test_under_signoff_a_missing_level_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "/any/cells.spice")
    with pytest.raises(conversion.spice.SimError, match="dac, channel"):
        conversion.levels(SCHEMATIC_CELLS)
    with pytest.raises(conversion.spice.SimError, match="channel"):
        conversion.deck(HEADER, SCHEMATIC_CELLS, vdd=1.2, i_pd=4e-9, code=16)


def test_core_nets_follow_the_channels_extraction(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert conversion.core_node(SCHEMATIC_CELLS, "out") == "xcore.out"
    assert conversion.core_node(FLAT_CHANNEL, "out") == "xcore_out"
    hierarchical = FLAT_CHANNEL.replace("X0 pd", "Xcore vdd vss core\nX0 pd")
    assert conversion.core_node(hierarchical, "out") == "xcore.out"
    assert "v(xch.xcore_out)" in conversion.deck(HEADER, FLAT_CHANNEL, vdd=1.2, i_pd=4e-9, code=16,
                                                 logic=False)


# THE TRIM THROUGH THE PINS ON A STAND-IN DIE

def stand_in_die(trip_after_fall, runs=None):
    """conversion.run for a die whose trip at trim code c comes trip_after_fall(c) after start's fall,
    with done where the quantizer puts it on the trim clock's grid."""
    from phologq import coderule, trim
    tp = 1 / trim.F_TRIM

    def run(folder, name, header, netlist, **kw):
        if runs is not None:
            runs.append(kw["code"])
        t0 = 33 * tp
        t_start = t0 + 1.5e-9                   # the deck's start falls 1 to 2 ns after the edge
        t_hold = t_start + trip_after_fall(kw["code"])
        t_done = t0 + coderule.done_time(t_hold - t0, tp)
        return conversion.Conversion(t0, t_start, t_hold, t_done, 0, kw["vdd"], 27.0)
    return run


def line_die(t_code24, code_at_target=4):
    """A die whose trip time is a line in the code through 10 us at code_at_target and t_code24."""
    slope = (t_code24 - 10e-6) / (24 - code_at_target)
    return lambda code: 10e-6 + (code - code_at_target) * slope


def trim_stand_in(monkeypatch, trip_after_fall, runs=None):
    monkeypatch.setattr(conversion, "run", stand_in_die(trip_after_fall, runs))
    return conversion.trim_through_pins("unused", "", "", log=lambda text: None, logic=False)


def test_a_done_past_the_wait_is_a_missing_measurement(monkeypatch):
    from phologq import trim
    with pytest.raises(trim.TrimError, match="no measurement at code 24"):
        trim_stand_in(monkeypatch, line_die(trim.T_WAIT - 20e-9))    # done comes a few periods later


def test_a_done_inside_the_wait_is_measured(monkeypatch):
    from phologq import trim
    result = trim_stand_in(monkeypatch, line_die(trim.T_WAIT - 100e-9))
    assert result.code == 4 and result.at_end == ""
    longest = conversion.longest_done(result)
    assert result.done[24] == longest and trim.T_WAIT - 100e-9 < longest <= trim.T_WAIT


def test_the_slow_process_die_trims_within_the_wait(monkeypatch):
    # hold 12.137 us after start's fall at code 24 and about 108 ns a code, as the extracted macro
    # at the slow corner's process, 27 C and 1.2 V: its trim lands on code 4
    runs = []
    result = trim_stand_in(monkeypatch, lambda code: 12.137e-6 - (24 - code) * 108e-9, runs)
    assert result.code == 4 and runs[:2] == [8, 24] and set(runs[2:]) == {4, 5}
    assert conversion.longest_done(result) == pytest.approx(12.137e-6, abs=40e-9)


@pytest.mark.parametrize("x", [-0.45, 31.45])
def test_a_die_at_either_end_of_the_trim_range_meets_the_wait(monkeypatch, x):
    # the target 10 us at trim code x, T proportional to Vref - Vc (3.94 mV a code, 404 mV at code
    # 16), so a die that trims to code 0 asks for its longest conversion at code 24
    from phologq import trim

    def swing(code):
        return 0.404 + (code - trim.MID_CODE) * 3.94e-3
    runs = []
    result = trim_stand_in(monkeypatch, lambda code: 10e-6 * swing(code) / swing(x), runs)
    assert result.code == round(x) and result.at_end == ""
    assert max(result.done.values()) == conversion.longest_done(result) <= trim.T_WAIT


def test_the_trim_conversion_runs_past_the_wait():
    # a done that comes after the wait must still be seen, so that it reads as late, not as missing
    from phologq import trim
    text = deck(i_pd=trim.I_TRIM, f_clk=trim.F_TRIM, conditions=(27, 1.2))
    t_stop = float(re.search(r"^tran \S+ (\S+)$", text, re.MULTILINE).group(1))
    t_fall = float(re.search(r'^echo "t_start = (\S+)"$', text, re.MULTILINE).group(1))
    assert t_stop - t_fall > trim.T_WAIT + 3 / trim.F_TRIM


def test_longest_done_refuses_an_incomplete_record():
    from phologq import trim
    result = trim.TrimResult(4, 10e-6, measured={8: 10.4e-6, 24: 12e-6}, done={8: 10.45e-6})
    with pytest.raises(conversion.spice.SimError):
        conversion.longest_done(result)
