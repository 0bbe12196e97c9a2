import re
from pathlib import Path

from phologq import convert, spice

ROOT = Path(__file__).resolve().parent.parent


def run_deck(tmp_path, name, edit):
    text = (ROOT / "benches" / name).read_text()
    title, body = text.split("\n", 1)
    body = body.replace(".include spice/", f".include {ROOT}/spice/")
    changed = edit(body)
    assert changed != body, "the edit found nothing to change"
    deck = "\n".join([title, convert.tt_header(), convert.cells_netlist(), changed])
    spice.write_spiceinit(tmp_path)
    (tmp_path / "deck.sp").write_text(deck)
    import subprocess
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=900, stdin=subprocess.DEVNULL)
    return proc.stdout + proc.stderr


def figures(log, name):
    return re.findall(rf"^\s*{name}\s*=\s*\S+", log, re.MULTILINE)


def test_pm_int_prints_nothing_when_out_rails(tmp_path):
    # 40 nA left on with the bench-only DC path: out runs to the rail
    log = run_deck(tmp_path, "pm_int.sp", lambda s: re.sub(r"^Ipd pd 0 \S+", "Ipd pd 0 40n", s,
                                                          flags=re.MULTILINE))
    assert "Doing analysis at TEMP" in log
    assert not figures(log, "pm_deg")


def test_noise_prints_nothing_when_out_leaves_the_window(tmp_path):
    # the integrating channel's out released 0.6 V above pd instead of 0.2 V: outside 0.3-0.7 V
    log = run_deck(tmp_path, "noise.sp", lambda s: s.replace("Vbi nbi pdi 0.2", "Vbi nbi pdi 0.6"))
    assert "Doing analysis at TEMP" in log
    assert not figures(log, "vn_mv")
    assert "outside 0.3-0.7 V" in log


def test_noise_prints_nothing_when_the_k_channel_is_off_its_point(tmp_path):
    # the AC reaches vc through 1 uF, which the transient that finds the operating point cannot
    # charge, so vc and pd sit near 0 V
    log = run_deck(tmp_path, "noise.sp", lambda s: s.replace(
        "Vrini vrini 0 {vrefin} AC 1", "Vrini vrini 0 {vrefin}\nVkac kac 0 0 AC 1\nCkac kac xi.vc 1u"))
    assert "Doing analysis at TEMP" in log
    assert not figures(log, "vn_mv")
    assert "k channel is off its operating point" in log


def test_dacspan_prints_nothing_when_a_trim_pin_is_off_its_level(tmp_path):
    # a second 1 kOhm from t0 to ground halves its high level, so every odd code fails the guard
    log = run_deck(tmp_path, "dacspan.sp", lambda s: s.replace("Rt0 s0 t0 1k", "Rt0 s0 t0 1k\nRt0g t0 0 1k"))
    assert "Doing analysis at TEMP" in log
    assert not figures(log, "span_mv")
    assert "an operating point failed its checks" in log


def test_dacspan_prints_its_figures_on_the_schematic(tmp_path):
    # the unchanged circuit (the helper needs an edit, so the source's 1k is written out)
    log = run_deck(tmp_path, "dacspan.sp", lambda s: s.replace("Rrin vrin vrefin 1k", "Rrin vrin vrefin 1000"))
    assert figures(log, "span_mv")
    assert figures(log, "steps_not_positive")
