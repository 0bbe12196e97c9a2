import csv
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from phologq.coderule import ideal_code  # noqa: E402

SIZE = (6.4, 4.0)
DPI = 100


def rows(path):
    path = Path(path)
    if not path.is_file():
        sys.exit(f"datasheet: {path} is missing (run make records and make test first)")
    with open(path, newline="") as f:
        lines = [line for line in f if not line.startswith('"#') and not line.startswith("#")]
    return list(csv.DictReader(lines))


def finish_log_plot(fig, ax, ylabel, title, path):
    """Log current axis, grid, legend and title, written to path."""
    ax.set_xscale("log")
    ax.set_xlabel("photocurrent (A)")
    ax.set_ylabel(ylabel)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="upper left")
    ax.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def transfer(records, values, out):
    model = rows(records / "response_tt.csv")
    fig, ax = plt.subplots(figsize=SIZE)
    i = [float(r["i_a"]) for r in model]
    ax.plot(i, [ideal_code(x) for x in i], color="0.6", lw=1, label="ideal, β ln(I / 3.4 pA)")
    ax.step(i, [int(r["model_code"]) for r in model], where="mid", color="C1", lw=1.2,
            label="model, tt (make records)")
    for corner, colour, marker in CORNERS:
        path = records / f"ends_{corner}.csv"
        points = [r for r in rows(path) if float(r["f_pri_hz"]) < 20e6 and r["transistor_code"]]
        ax.plot([float(r["i_a"]) for r in points], [int(r["transistor_code"]) for r in points], marker,
                color=colour, mfc="none", label=f"transistors, {corner} (make records)")
    channel = [v for v in values if v["row"] in ("code_40n", "code_12n", "code_4n")]
    if len(channel) < 9:
        sys.exit("datasheet: the signoff values lack the channel codes at 40, 12 and 4 nA")
    current = {"code_40n": 40e-9, "code_12n": 12e-9, "code_4n": 4e-9}
    ax.plot([current[v["row"]] for v in channel], [float(v["value"]) for v in channel], "x", color="k",
            label="whole channel with logic, tt/ss_cold/ff_hot (signoff)")
    ax.set_xlim(3e-12, 5e-8)
    ax.set_ylim(-2, 98)
    finish_log_plot(fig, ax, "code D", "Transfer at F_pri = 9.51 MHz, after trim",
                    out / "datasheet_transfer.png")


CORNERS = (("tt", "C0", "o"), ("ss_cold", "C2", "v"), ("ff_hot", "C3", "s"))
SPAN_FIELDS = ("tolerance_lsb", "i_bottom_a", "i_top_a", "span_db")


def span_summary(records, corner):
    """The records' span within +-tolerance LSB at one corner, and the run that made it."""
    path = Path(records) / f"span_summary_{corner}.csv"
    data = rows(path)
    if len(data) != 1:
        sys.exit(f"datasheet: {path} holds {len(data)} rows, one expected")
    try:
        summary = {k: float(data[0][k]) for k in SPAN_FIELDS}
    except (KeyError, TypeError, ValueError):
        sys.exit(f"datasheet: {path} lacks a number in {', '.join(SPAN_FIELDS)}")
    if not 0 < summary["i_bottom_a"] < summary["i_top_a"]:
        sys.exit(f"datasheet: {path} gives no span ({summary['i_bottom_a']} to {summary['i_top_a']} A)")
    with open(path) as f:
        summary["run"] = f.readline().strip().strip('"').lstrip("# ").split(":")[0]
    return summary


def span(records, out):
    fig, (ax, top) = plt.subplots(1, 2, figsize=(9.6, 4.0), gridspec_kw=dict(width_ratios=(3, 2)))
    runs = set()
    i = [3.4e-12 * 10 ** (n / 40) for n in range(201)]
    for axis in (ax, top):
        axis.plot(i, [ideal_code(x) for x in i], color="0.6", lw=1, label="ideal")
        axis.fill_between(i, [ideal_code(x) - 2 for x in i], [ideal_code(x) + 2 for x in i], color="0.9",
                          lw=0, label="ideal ±2 LSB")
    for corner, colour, marker in CORNERS:
        summary = span_summary(records, corner)
        runs.add(summary["run"])
        data = rows(records / f"span_{corner}.csv")
        ends = [r for r in rows(records / f"ends_{corner}.csv") if float(r["f_pri_hz"]) > 20e6]
        for axis in (ax, top):
            axis.step([float(r["i_a"]) for r in data], [float(r["combined_code"]) for r in data],
                      where="mid", color=colour, lw=1.1, label=f"model, {corner}: within "
                      f"±{summary['tolerance_lsb']:g} LSB over {summary['span_db']:.1f} dB")
            for end in ("i_bottom_a", "i_top_a"):
                axis.axvline(summary[end], color=colour, ls=":", lw=0.8)
            label = f"transistors at 8.5 x F_pri, {corner}"
            for r in ends:
                if r["transistor_code"]:
                    shift = float(r["ideal_code"]) - ideal_code(float(r["i_a"]))
                    axis.plot(float(r["i_a"]), int(r["transistor_code"]) - shift, marker, mfc="none",
                              color=colour, label=label)
                    label = None
    top.set_xlim(20e-9, 400e-9)
    top.set_ylim(88, 118)
    top.set_xscale("log")
    top.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    top.set_xlabel("photocurrent (A)")
    top.grid(True, which="both", lw=0.3)
    top.set_title("the top of the span", fontsize=9)
    run = "; ".join(sorted(runs))
    finish_log_plot(fig, ax, "code, short exposure shifted by β ln 8.5",
                    f"Two exposures: F_pri and 8.5 x F_pri ({run})", out / "datasheet_span.png")


def tripq(values, out):
    points = [v for v in values if v["row"] == "trip_charge"]
    if len(points) < 12:
        sys.exit(f"datasheet: {len(points)} trip-charge values in the signoff run, 12 expected")
    fig, ax = plt.subplots(figsize=SIZE)
    corners = ["ss_cold", "tt", "ff_hot"]
    for v in points:
        corner, temp, vdd = v["where"].split()
        temp = float(temp.split("=")[1])
        vdd = float(vdd.split("=")[1])
        x = corners.index(corner) + (-0.15 if temp < 30 else 0.15)
        ax.plot(x, float(v["value"]), "o" if vdd < 1.2 else "s", mfc="none" if temp < 30 else None,
                color="C0" if vdd < 1.2 else "C3")
    ax.axhline(39.2, color="0.5", ls="--", lw=0.8)
    ax.axhline(40.8, color="0.5", ls="--", lw=0.8)
    ax.axhline(40.0, color="0.8", lw=0.8)
    ax.set_xticks(range(3), corners)
    ax.set_ylabel("trip charge (fC)")
    ax.set_ylim(38.9, 41.1)
    from matplotlib.lines import Line2D
    ax.legend([Line2D([], [], marker="o", ls="", mfc="none", color="C0"),
               Line2D([], [], marker="o", ls="", color="C0"),
               Line2D([], [], marker="s", ls="", mfc="none", color="C3"),
               Line2D([], [], marker="s", ls="", color="C3")],
              ["0 C, 1.08 V", "70 C, 1.08 V", "0 C, 1.32 V", "70 C, 1.32 V"], fontsize=7, ncol=2)
    ax.set_title("Trip charge after one trim at 27 C, limits ±2 % (signoff tripq)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "datasheet_tripq.png", dpi=DPI)
    plt.close(fig)


def table(values):
    """min, typ and max of each row of a signoff run: typ is the tt corner without mismatch samples
    (one value, or the range over its temperatures and supplies)."""
    out = ["| row | min | typ | max | unit | points |", "|---|---|---|---|---|---|"]
    order = []
    for v in values:
        if v["row"] not in order:
            order.append(v["row"])
    for row in order:
        points = [v for v in values if v["row"] == row]
        numbers = [float(v["value"]) for v in points]
        typical = [float(v["value"]) for v in points
                   if v["where"].split()[0] == "tt" and "sample" not in v["where"]]
        if not typical:
            typ = ""
        elif min(typical) == max(typical):
            typ = f"{typical[0]:.4g}"
        else:
            typ = f"{min(typical):.4g} to {max(typical):.4g}"
        out.append(f"| {row} | {min(numbers):.4g} | {typ} | {max(numbers):.4g} | {points[0]['unit']} | "
                   f"{len(points)} |")
    return out


def main(argv):
    records = Path(argv[0]) if argv else ROOT / "build" / "records"
    values_path = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "phologq" / "spec" / "values.csv"
    out = Path(argv[2]) if len(argv) > 2 else ROOT / "doc"
    values = rows(values_path)
    head = [f"Written by doc/plots/datasheet.py from {values_path.name} of a signoff run; every row's",
            "least, typical (tt) and greatest value over the run's corners, temperatures, supplies and",
            "mismatch samples.", ""]
    (out / "datasheet_values.md").write_text("\n".join(head + table(values)) + "\n")
    transfer(records, values, out)
    span(records, out)
    tripq(values, out)
    print(f"datasheet curves in {out}, from {records} and {values_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
