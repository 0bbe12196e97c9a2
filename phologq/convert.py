"""One conversion of the whole channel at the typical corner (tt, 1.2 V, 27 C), after the trim.

    python3 -m phologq.convert 4n          (or make convert I=4n)

Runs the production trim through the pins, then converts the given photocurrent with the quantizer RTL
in the loop, and prints the code read from the d pins with the ideal code beta ln(I / 3.4 pA).
The runs are left in build/convert/.
"""
import sys
from pathlib import Path

from phologq import conversion
from phologq.coderule import ideal_code

CELLS = ("bias", "dac", "ota", "resetsw", "comparator")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def parse_current(text):
    """'4n' -> 4e-9; '40e-9' -> 4e-8. Raises ValueError on anything else or outside 1 pA ... 1 uA."""
    text = text.strip().lower().rstrip("a")
    scale = SUFFIX.get(text[-1:], None)
    value = float(text[:-1]) * scale if scale else float(text)
    if not 1e-12 <= value <= 1e-6:
        raise ValueError(f"{text}: a photocurrent from 1 pA to 1 uA, please")
    return value


def tt_header():
    """The models of the typical corner, at 1.2 V and 27 C, with the 0.9 V reference."""
    return corner_header("tt")


def corner_header(name, temp=None, vdd=None):
    """The models of one corner of the locked limits, at its own supply and temperature unless given,
    with signoff's simulator options."""
    import tomllib
    from phologq.spice import kit_root
    with open(conversion.ROOT / "signoff" / "phologq.limits.toml", "rb") as f:
        corners = {c["name"]: c for c in tomllib.load(f)["corner"]}
    if name not in corners:
        raise ValueError(f"no corner {name!r} in the locked limits")
    c = corners[name]
    mos = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}[c["process"]]
    res, cap, hbt = (c.get(k, "typ") for k in ("res", "cap", "hbt"))
    dio = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}[c["process"]]
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    libs = [("cornerMOSlv.lib", mos), ("cornerMOShv.lib", mos), ("cornerRES.lib", f"res_{res}"),
            ("cornerCAP.lib", f"cap_{cap}"), ("cornerHBT.lib", f"hbt_{hbt}"), ("cornerDIO.lib", dio)]
    lines = [f"* {name} corner"] + [f".lib {models / f} {s}" for f, s in libs]
    lines += [f".temp {c['temp'] if temp is None else temp}",
              f".param vdd={c['vdd'] if vdd is None else vdd}"]
    lines += [f".param {k}={v}" for k, v in c.get("params", {}).items()]
    lines += ["* the simulator options of signoff's configuration, where their reasons are",
              f".option {sim_options()}"]
    return "\n".join(lines) + "\n"


def sim_options():
    """The simulator options of signoff/phologq.toml's [spice] table, read there so both agree."""
    import tomllib
    with open(conversion.ROOT / "signoff" / "phologq.toml", "rb") as f:
        return tomllib.load(f)["spice"]["options"]


def cells_netlist():
    return "\n".join(Path(conversion.ROOT, "spice", f"{c}.spice").read_text() for c in CELLS)


def main(argv):
    if len(argv) != 1:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    current = parse_current(argv[0])
    folder = conversion.ROOT / "build" / "convert"
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = tt_header(), cells_netlist()
    result = conversion.trim_through_pins(folder, header, netlist, log=lambda t: print("  " + t))
    conv = conversion.run(folder, "convert", header, netlist, vdd=1.2, i_pd=current, code=result.code)
    print(f"I = {current:.4g} A: code {conv.code} (ideal {ideal_code(current):.2f}), "
          f"trip after {conv.t_trip * 1e6:.4f} us, trim code {result.code}, tt 1.2 V 27 C, transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
