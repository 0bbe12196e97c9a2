"""Records too long for CI, made with the model (phologq specification, sections 5 and 10).

    python3 -m phologq.records [--code N] [--transistors] [--out build/model] [--netlist CELLS]

At the typical corner (tt, 1.2 V, 27 C): the model's parameters from its block runs (phologq/model.py)
at the trim code, then
- response.csv: the model's code over 3.4 pA ... 40 nA at F_pri = 9.51 MHz, with the ideal code and
  the code rule alone, and the codes at q_n = -1 and +1 sigma;
- span.csv: the two exposures, F_pri and 8.5 x F_pri, over 3.4 pA ... 340 nA, and span.txt with the
  span in dB (design review R11 and the specification's 100 dB);
- with --transistors, ends.csv: model against transistors at 34 pA and 40 nA (F_pri) and at 340 nA
  (8.5 x F_pri) (design review R11). These are long runs: 34 pA trips after about 1.2 ms.
Without --code the production trim runs through the pins first (four conversions on transistors).
Every file names the run that made it: the model, with parameters from the schematic's block runs.
"""
import argparse
import csv
import math
import sys
from pathlib import Path

from phologq import coderule, conversion, convert, model

ENDS = (("34p", 34e-12, 1.0), ("40n", 40e-9, 1.0), ("340n", 340e-9, model.SPAN_FACTOR))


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


def write_span(folder, p, note):
    f_short = model.SPAN_FACTOR * coderule.F_PRI
    s = model.span(p)
    shift = s["shift"]
    with open(folder / "span.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow([f"# {note}"])
        w.writerow(["i_a", "ideal_code", "code_base", "code_short", "combined_code"])
        for i in _currents(coderule.I_MIN, 340e-9):
            base, short = model.code(i, p), model.code(i, p, f_short)
            combined = base if base < coderule.FULL_SCALE else short + shift
            w.writerow([f"{i:.5g}", f"{coderule.ideal_code(i):.3f}", base, short, f"{combined:.2f}"])
    ideal_s = model.span(model.ideal())
    lines = [note,
             f"bottom (trips at the end of the base exposure, {model.exposure() * 1e3:.3f} ms): "
             f"{s['i_lo'] * 1e12:.4f} pA",
             f"top (trips at T_min of the exposure at 8.5 x F_pri, {model.t_min(f_short) * 1e9:.2f} ns): "
             f"{s['i_hi'] * 1e9:.3f} nA",
             f"span: {s['span_db']:.2f} dB (the code rule alone: {ideal_s['span_db']:.2f} dB); "
             f"the short exposure reads {shift:.2f} codes below the base",
             f"model code minus ideal at 3.4 pA (base): "
             f"{model.code(3.4e-12 * 1.001, p) - coderule.ideal_code(3.4e-12 * 1.001):+.2f}; at 340 nA "
             f"(8.5 x F_pri): {model.code(340e-9, p, f_short) + shift - coderule.ideal_code(340e-9):+.2f}"]
    (folder / "span.txt").write_text("\n".join(lines) + "\n")
    return lines


def run_ends(folder, header, netlist, code, p, note, log=print, workers=2, names=None):
    """Model against transistors at 34 pA, 40 nA (F_pri) and 340 nA (8.5 x F_pri), at tt (or those
    of them named)."""
    ends = [e for e in ENDS if names is None or e[0] in names]
    conversion.prepare(folder)
    jobs, kwargs = [], []
    for name, i, factor in ends:
        kw = dict(vdd=1.2, i_pd=i, code=code, f_clk=factor * coderule.F_PRI)
        jobs.append((folder, f"ends_{name}", header, netlist))
        kwargs.append(kw)
    convs = conversion.run_many(jobs, workers=workers, kwargs=kwargs)
    with open(folder / "ends.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow([f"# {note}; transistor codes from phologq/conversion.py at tt, 1.2 V, 27 C"])
        w.writerow(["i_a", "f_pri_hz", "ideal_code", "model_code", "transistor_code", "model_t_trip_s",
                    "transistor_t_trip_s"])
        for (name, i, factor), conv in zip(ends, convs):
            f_pri = factor * coderule.F_PRI
            mc = model.code(i, p, f_pri)
            ideal = coderule.ideal_code(i) - model.BETA * math.log(factor)
            w.writerow([f"{i:.4g}", f"{f_pri:.4g}", f"{ideal:.2f}", mc, conv.code,
                        f"{model.t_trip(i, p):.6g}", f"{conv.t_trip:.6g}"])
            log(f"{name} at {f_pri / 1e6:.2f} MHz: model {mc}, transistors {conv.code}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--code", type=int, help="trim code (default: the production trim through the pins)")
    ap.add_argument("--transistors", action="store_true", help="also model against transistors at the ends")
    ap.add_argument("--out", default=str(conversion.ROOT / "build" / "model"))
    ap.add_argument("--netlist", help="cells netlist to use (default: spice/ of the working tree)")
    ap.add_argument("--ends", default="34p,40n,340n",
                    help="with --transistors, which ends to run (default 34p,40n,340n)")
    ap.add_argument("--workers", type=int, default=2, help="ngspice runs at once (default 2)")
    args = ap.parse_args(argv)
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    header = convert.tt_header()
    netlist = Path(args.netlist).read_text() if args.netlist else convert.cells_netlist()
    code = args.code
    if code is None:
        code = conversion.trim_through_pins(folder, header, netlist).code
    if not 0 <= code <= 31:
        raise SystemExit(f"trim code {code} is outside 0 ... 31")
    p, _ = model.measure_params(folder, header, netlist, code, 1.2, 27.0, conversion.ROOT,
                                workers=args.workers)
    p = model.with_changes(p, t_start=model.T_LAUNCH)
    note = (f"model (phologq/model.py), parameters from the schematic's block runs at tt, 1.2 V, 27 C, "
            f"trim code {code}; written by phologq/records.py")
    (folder / "params.txt").write_text(note + "\n" + model.describe(p) + "\n")
    write_response(folder / "response.csv", p, note)
    for line in write_span(folder, p, note):
        print(line)
    if args.transistors:
        names = [n.strip() for n in args.ends.split(",") if n.strip()]
        unknown = set(names) - {e[0] for e in ENDS}
        if unknown:
            raise SystemExit(f"unknown ends {sorted(unknown)}: choose from 34p, 40n, 340n")
        run_ends(folder, header, netlist, code, p, note, workers=args.workers, names=names)
    print(f"records in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
