import argparse
import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from phologq import coderule, conversion, convert, model

# Files written to --out for each corner: params_, response_, span_ and span_summary_ (the model
# alone), and with --transistors stepcheck_ and ends_ (model against transistors, each point within
# 1 LSB or a miss, with the trip times and their difference). The integrator's lag is fitted on the
# 40 nA ramp and SR on the 340 nA one, so the 170 nA point tests the large-signal law between them.
# Transistor codes come from the macro alone, put on the clock grid by the code rule. A failed run
# is written as a failure and makes the exit status 1; a miss is a record, not a failure.
POINTS = (("34p", 34e-12, 1.0), ("400p", 400e-12, 1.0), ("4n", 4e-9, 1.0), ("40n", 40e-9, 1.0),
          ("170n", 170e-9, model.SPAN_FACTOR), ("340n", 340e-9, model.SPAN_FACTOR))
LONG_TSTEP = 50e-9          # s, the largest step of runs longer than LONG_RUN
LONG_RUN = 20e-6            # s
STEP_TOLERANCE = 1e-3       # 0.1 % of the trip time, 1/37 LSB: the long step against the 5 ns one at 400 pA


def revision():
    """The commit the records come from, marked when the tree has changes of its own."""
    import subprocess
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=conversion.ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               cwd=conversion.ROOT, capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    return f"commit {head}" + (" with uncommitted changes" if dirty else "")


def _currents(lo, hi, per_decade=40):
    n = int(round(per_decade * math.log10(hi / lo)))
    return [lo * (hi / lo) ** (k / n) for k in range(n + 1)]


def write_response(path, p, note):
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow([f"# {note}"])
        w.writerow(["i_a", "ideal_code", "rule_code", "model_code", "model_code_minus_1sigma_qn",
                    "model_code_plus_1sigma_qn", "model_t_trip_s"])
        for i in _currents(coderule.I_MIN, 40e-9):
            lo, mid, hi = model.code_spread(i, p)
            w.writerow([f"{i:.5g}", f"{coderule.ideal_code(i):.3f}", coderule.code_of_current(i),
                        mid, lo, hi, f"{model.t_trip(i, p):.6g}"])


def write_span(folder, p, note, suffix=""):
    f_short = model.SPAN_FACTOR * coderule.F_PRI
    s = model.span(p)
    shift = s["shift"]
    with open(folder / f"span{suffix}.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow([f"# {note}"])
        w.writerow(["i_a", "ideal_code", "code_base", "code_short", "combined_code"])
        for i in _currents(coderule.I_MIN, 340e-9):
            base, short = model.code(i, p), model.code(i, p, f_short)
            combined = model.combined_code(i, p)
            w.writerow([f"{i:.5g}", f"{coderule.ideal_code(i):.3f}", base, short, f"{combined:.2f}"])
    ideal_s = model.span(model.ideal())
    if s["i_hi"] is None:
        top = (f"top: no current reaches full scale in the exposure at 8.5 x F_pri; the fastest trip, "
               f"{s['t_fastest'] * 1e9:.2f} ns, reads {s['code_short_max']} at {s['i_fastest'] * 1e9:.1f} nA")
        span_line = (f"span: {s['span_db']:.2f} dB to the current of the fastest trip (the code rule "
                     f"alone: {ideal_s['span_db']:.2f} dB)")
    else:
        top = (f"top (trips at T_min of the exposure at 8.5 x F_pri, {model.t_min(f_short) * 1e9:.2f} ns): "
               f"{s['i_hi'] * 1e9:.3f} nA")
        span_line = (f"span: {s['span_db']:.2f} dB (the code rule alone: {ideal_s['span_db']:.2f} dB); "
                     f"the short exposure reads {shift:.2f} codes below the base")
    a = model.accurate_span(p)
    accurate = (f"within +-{a['tolerance']:g} LSB of ideal (the combined code): {a['i_bottom'] * 1e12:.4f} pA "
                f"to {a['i_top'] * 1e9:.2f} nA, {a['span_db']:.2f} dB")
    with open(folder / f"span_summary{suffix}.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow([f"# {note}"])
        w.writerow(["tolerance_lsb", "i_bottom_a", "i_top_a", "span_db", "stop_rising_i_top_a",
                    "stop_rising_span_db"])
        w.writerow([f"{a['tolerance']:g}", f"{a['i_bottom']:.5g}", f"{a['i_top']:.5g}",
                    f"{a['span_db']:.3f}", f"{(s['i_hi'] or s['i_fastest']):.5g}", f"{s['span_db']:.3f}"])
    lines = [note,
             f"bottom (trips at the end of the base exposure, {model.exposure() * 1e3:.3f} ms): "
             f"{s['i_lo'] * 1e12:.4f} pA",
             top, span_line, accurate,
             f"model code minus ideal at 3.4 pA (base): "
             f"{model.code(3.4e-12 * 1.001, p) - coderule.ideal_code(3.4e-12 * 1.001):+.2f}; at 340 nA "
             f"(8.5 x F_pri): {model.code(340e-9, p, f_short) + shift - coderule.ideal_code(340e-9):+.2f}"]
    (folder / f"span{suffix}.txt").write_text("\n".join(lines) + "\n")
    return lines


def _conversion(folder, name, header, netlist, vdd, i, code, f_pri, tstep=None):
    """One conversion of the macro alone. Its trip time is read from a print of t_hold, because the
    deck's echo keeps six digits, 10 ns at the 1.2 ms of 34 pA."""
    t_expected = coderule.Q_TRIP / i
    if tstep is None:
        tstep = LONG_TSTEP if t_expected > LONG_RUN else conversion.ANALOG_TSTEP
    conv = conversion.run(folder, name, header, netlist, vdd=vdd, i_pd=i, code=code, f_clk=f_pri,
                          logic=False, tstep=tstep, measures=["let t_hold_print = t_hold",
                                                             "print t_hold_print"],
                          figures=["t_hold_print"])
    conv.t_hold = conv.extra["t_hold_print"]
    grid = conversion.on_grid(conv.t_hold, conv.t0, 1.0 / f_pri)
    conv.t_done, conv.code = grid["t_done"], grid["code"]
    return conv


def step_check(folder, header, netlist, vdd, code, log=print):
    """400 pA with the 5 ns step and with LONG_TSTEP; returns (lines, held). The long runs (34 pA
    trips after 1.2 ms) take LONG_TSTEP only if this holds."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(_conversion, folder, f"step_{s * 1e9:g}ns", header, netlist, vdd, 400e-12,
                            code, coderule.F_PRI, s) for s in (conversion.ANALOG_TSTEP, LONG_TSTEP)]
        ref, long_ = (r.result() for r in runs)
    err = (long_.t_trip - ref.t_trip) / ref.t_trip
    held = abs(err) <= STEP_TOLERANCE and long_.code == ref.code
    lines = [f"400 pA, trim code {code}: trip {ref.t_trip * 1e6:.5f} us at a 5 ns step, "
             f"{long_.t_trip * 1e6:.5f} us at {LONG_TSTEP * 1e9:g} ns ({err * 100:+.4f} %), codes "
             f"{ref.code} and {long_.code}: {'within' if held else 'OUTSIDE'} {STEP_TOLERANCE * 100:g} %"]
    log(lines[0])
    return lines, held


def run_points(folder, out, header, netlist, vdd, code, p, note, suffix, log=print, workers=2):
    """Model against transistors at POINTS, run in folder, written to out; returns the number of
    failed runs."""

    def one(point):
        name, i, factor = point
        try:
            return _conversion(folder, f"point_{name}", header, netlist, vdd, i, code,
                               factor * coderule.F_PRI)
        except Exception as exc:             # a failed run is a row of the record
            return f"failed: {exc}".replace("\n", " ")

    with ThreadPoolExecutor(max_workers=workers) as pool:
        convs = list(pool.map(one, POINTS))
    failed = 0
    with open(out / f"ends{suffix}.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow([f"# {note}; transistor codes from conversions of the macro alone on the cells' "
                    f"schematics, put on the clock grid by the code rule"])
        w.writerow(["i_a", "f_pri_hz", "ideal_code", "model_code", "transistor_code", "model_t_trip_s",
                    "transistor_t_trip_s", "model_minus_transistor_s", "verdict"])
        for (name, i, factor), conv in zip(POINTS, convs):
            f_pri = factor * coderule.F_PRI
            mc = model.code(i, p, f_pri)
            ideal = coderule.ideal_code(i) - model.BETA * math.log(factor)
            if isinstance(conv, str):
                failed += 1
                w.writerow([f"{i:.4g}", f"{f_pri:.4g}", f"{ideal:.2f}", mc, "", f"{model.t_trip(i, p):.6g}",
                            "", "", conv])
                log(f"{name} at {f_pri / 1e6:.2f} MHz: model {mc}, transistors {conv}")
                continue
            verdict = "within 1 LSB" if abs(mc - conv.code) <= 1 else "MISS"
            t_model = model.t_trip(i, p)
            w.writerow([f"{i:.4g}", f"{f_pri:.4g}", f"{ideal:.2f}", mc, conv.code, f"{t_model:.6g}",
                        f"{conv.t_trip:.6g}", f"{t_model - conv.t_trip:.4g}", verdict])
            log(f"{name} at {f_pri / 1e6:.2f} MHz: model {mc}, transistors {conv.code}; trip "
                f"{t_model * 1e9:.1f} ns against {conv.t_trip * 1e9:.1f} ns, model minus transistors "
                f"{(t_model - conv.t_trip) * 1e9:+.2f} ns: {verdict}")
    return failed


def one_corner(corner, out, transistors, workers, log=print):
    folder = out / corner
    folder.mkdir(parents=True, exist_ok=True)
    header = convert.corner_header(corner)
    vdd = float(header.split(".param vdd=")[1].split()[0])
    temp = float(header.split(".temp ")[1].split()[0])
    netlist = convert.cells_netlist()
    code = conversion.trim_through_pins(folder, header, netlist, log=log, logic=False).code
    p, _ = model.measure_params(folder, header, netlist, code, vdd, temp, conversion.ROOT, log=log,
                                workers=workers)
    p = model.with_changes(p, t_start=model.T_LAUNCH)
    note = (f"make records at {revision()}: model (phologq/model.py), parameters from the block runs "
            f"on the cells' schematics at {corner}, {vdd:g} V, {temp:g} C, trim code {code} (trimmed at "
            f"27 C, 1.2 V on the macro alone); written by phologq/records.py")
    suffix = f"_{corner}"
    (out / f"params{suffix}.txt").write_text(note + "\n" + model.describe(p) + "\n")
    write_response(out / f"response{suffix}.csv", p, note)
    for line in write_span(out, p, note, suffix):
        log(line)
    failed = 0
    if transistors:
        lines, held = step_check(folder, header, netlist, vdd, code, log)
        (out / f"stepcheck{suffix}.txt").write_text(note + "\n" + "\n".join(lines) + "\n")
        failed += not held
        failed += run_points(folder, out, header, netlist, vdd, code, p, note, suffix, log, workers)
    return failed


def main(argv=None):
    ap = argparse.ArgumentParser(description="The model's records and the model against the "
                                             "transistors, at each corner given")
    ap.add_argument("--corners", default="tt,ss_cold,ff_hot",
                    help="corners of the locked limits (tt,ss_cold,ff_hot)")
    ap.add_argument("--transistors", action="store_true", help="also model against transistors")
    ap.add_argument("--out", default=str(conversion.ROOT / "build" / "records"))
    ap.add_argument("--workers", type=int, default=2, help="ngspice runs at once (default 2)")
    args = ap.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    failed = 0
    for corner in [c.strip() for c in args.corners.split(",") if c.strip()]:
        def log(text, corner=corner):
            print(f"{corner}: {text}", flush=True)
        try:
            failed += one_corner(corner, out, args.transistors, args.workers, log)
        except Exception as exc:
            log(f"failed: {exc}")
            (out / f"failed_{corner}.txt").write_text(f"{exc}\n")
            failed += 1
    print(f"records in {out}; {failed} failed run(s) or check(s)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
