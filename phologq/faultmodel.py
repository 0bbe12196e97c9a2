import argparse
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

from phologq import coderule, model
from phologq.conversion import ROOT

# The fault's patch goes onto a copy of the sources (build/fault-model/tree); the model's block runs
# then run on the cells' schematics at tt in this tree and in the copy, each with its own spice/ and
# phologq/, and the figures the fault moves go to build/records/fault_model.txt, failures too.
PATCH = "tests/cases/faults/bias_ota_mirror_width.patch"
TRIM_CODE = 15                # tt's trim on the macro alone (make records)
VDD = 1.2
TEMP = 27.0
FIGURES_FILE = "figures.json"

# name, unit, scale
ROWS = (("fu_ota", "MHz", 1e-6), ("a0_ota", "dB", 1.0), ("k_noise_gain", "", 1.0),
        ("t_lag", "ns", 1e9), ("t_trip_4n", "us", 1e6), ("code_4n", "", 1.0),
        ("t_trip_40n", "us", 1e6), ("code_40n", "", 1.0),
        ("t_trip_340n", "ns", 1e9), ("code_340n_short", "", 1.0))


def copy_tree(source, dest):
    """The project's sources without build/ and .git into dest, emptied first."""
    dest = Path(dest)
    if dest.exists():
        shutil.rmtree(dest)
    shutil.copytree(source, dest, symlinks=True,
                    ignore=shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache"))
    return dest


def apply_patch(tree, patch):
    """patch -p1 in tree; a patch that does not apply cleanly is a failure."""
    proc = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(Path(patch).resolve())],
                          cwd=tree, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if proc.returncode != 0:
        raise RuntimeError(f"{patch} does not apply: {proc.stdout.strip()} {proc.stderr.strip()}")


def is_planted(patch):
    """A planted bug's patch says so on its first line."""
    with open(patch) as f:
        return "deliberate test bug" in f.readline().lower()


def figures_of(figs):
    """The table's figures from the block runs' figures {deck: {name: value}}."""
    p = model.params_from_figures(figs, VDD, TEMP)
    f_short = model.SPAN_FACTOR * coderule.F_PRI
    return {"fu_ota": figs["integ"]["fu_ota"], "a0_ota": figs["integ"]["a0_ota_db"],
            "k_noise_gain": 1.0 + p.cp / p.cf, "t_lag": model.t_lag(p),
            "t_trip_4n": model.t_trip(4e-9, p), "code_4n": model.code(4e-9, p),
            "t_trip_40n": model.t_trip(40e-9, p), "code_40n": model.code(40e-9, p),
            "t_trip_340n": model.t_trip(340e-9, p), "code_340n_short": model.code(340e-9, p, f_short)}


def format_table(clean, patched):
    """One line a figure: name, unit, clean, patched. A missing or non-finite figure raises
    ValueError."""
    lines = [f"{'figure':<18}{'unit':<6}{'clean':>12}{'patched':>12}"]
    for name, unit, scale in ROWS:
        values = []
        for side, figures in (("clean", clean), ("patched", patched)):
            v = figures.get(name)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                raise ValueError(f"{side} figure {name} is missing or not a number: {v!r}")
            values.append(v * scale)
        lines.append(f"{name:<18}{unit:<6}" + "".join(f"{v:>12.4f}" for v in values))
    return lines


def measure(folder):
    """The block runs of the tree this process runs in, their figures written to folder."""
    from phologq import convert
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    _, figs = model.measure_params(folder, convert.tt_header(), convert.cells_netlist(), TRIM_CODE,
                                   VDD, TEMP, ROOT)
    (folder / FIGURES_FILE).write_text(json.dumps(figs, indent=1) + "\n")


def run_side(tree, folder, log):
    """The block runs in a tree of their own (its phologq and spice), as a child process."""
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    with open(folder / "run.log", "w") as out:
        proc = subprocess.run([sys.executable, "-m", "phologq.faultmodel", "--measure", str(folder)],
                              cwd=tree, stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if proc.returncode != 0:
        tail = (folder / "run.log").read_text().strip().splitlines()[-1:]
        raise RuntimeError(f"block runs in {tree} failed: {' '.join(tail)} (see {folder / 'run.log'})")
    figs = json.loads((folder / FIGURES_FILE).read_text())
    log(f"block runs in {tree}: done")
    return figures_of(figs)


def main(argv=None):
    ap = argparse.ArgumentParser(description="The planted circuit fault's reach into the model")
    ap.add_argument("--patch", default=PATCH)
    ap.add_argument("--measure", help=argparse.SUPPRESS)
    args = ap.parse_args(argv)
    if args.measure:
        measure(args.measure)
        return 0

    build = ROOT / "build" / "fault-model"
    record = ROOT / "build" / "records" / "fault_model.txt"
    record.parent.mkdir(parents=True, exist_ok=True)
    patch = ROOT / args.patch
    lines = [f"planted fault {patch.stem}: the model's figures, clean and patched",
             f"model (phologq/model.py), parameters from the block runs on the cells' schematics at tt, "
             f"{VDD} V, {TEMP:g} C, trim code {TRIM_CODE}; written by phologq/faultmodel.py",
             "t_lag is the small-slope lag (1 + Cp/Cf) / omega_u + t_x; code_340n_short is read at "
             "8.5 x F_pri, the other codes at F_pri", ""]
    failed = False
    try:
        if not is_planted(patch):
            raise RuntimeError(f"{patch} does not begin by saying it is a deliberate test bug")
        tree = copy_tree(ROOT, build / "tree")
        apply_patch(tree, patch)
        clean = run_side(ROOT, build / "clean", print)
        patched = run_side(tree, build / "patched", print)
        lines += format_table(clean, patched)
    except Exception as exc:
        lines.append(f"FAILED: {exc}")
        failed = True
    record.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
