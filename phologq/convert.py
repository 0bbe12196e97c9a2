import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from phologq import conversion, spice, trim
from phologq.coderule import FULL_SCALE, I_MIN, ideal_code, trip_time

USAGE = ("usage: python3 -m phologq.convert CURRENT [--corner NAME] [--trim CODE] [--out FOLDER] [--check]"
         "   (make convert I=4n CORNER=tt TRIM=13)")
CELLS = ("bias", "dac_string", "dac_tree", "dac", "ota", "resetsw", "comparator")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "µ": 1e-6, "m": 1e-3}

# Accept a little beyond the channel's 3.4 pA to 40 nA, where the code holds at 0 or at full scale, and
# refuse the rest before anything is built or simulated.
I_LOW = 1e-12                  # A
I_HIGH = 100e-9                # A
I_TOP = 40e-9                  # A, the top of the channel's range


class ArgumentError(ValueError):
    """A bad argument: answered with one line on stderr and exit status 2."""


@dataclass
class Request:
    current: float             # A
    corner: str
    trim_code: int             # None: trim first
    folder: Path
    check: bool


def format_current(value):
    for prefix, scale in (("", 1.0), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12)):
        if value >= scale:
            return f"{value / scale:.4g} {prefix}A"
    return f"{value / 1e-15:.4g} fA"


def parse_current(text):
    """'4n' -> 4e-9, '40e-9' -> 4e-8, '3.4p' -> 3.4e-12, '4nA' -> 4e-9 (A).

    Raises ArgumentError on anything else, or on a current outside I_LOW to I_HIGH.
    """
    word = text.strip()
    if not word:
        raise ArgumentError("no current given: write it in amperes, e.g. I=4n")
    body = word.lower().removesuffix("a")
    try:
        value = float(body)
    except ValueError:
        try:
            value = float(body[:-1]) * SUFFIX[body[-1]]
        except (ValueError, KeyError):
            raise ArgumentError(f"{word!r} is not a current: write it in amperes, e.g. 4n, 40e-9, 3.4p "
                                "or 4nA") from None
    if not math.isfinite(value):
        raise ArgumentError(f"{word!r} is not a finite current")
    if value <= 0:
        raise ArgumentError(f"{word!r}: the photocurrent must be positive")
    if not I_LOW <= value <= I_HIGH:
        raise ArgumentError(f"{word!r} ({format_current(value)}) lies outside the {format_current(I_LOW)} "
                            f"to {format_current(I_HIGH)} that convert accepts (the channel's range is "
                            f"{format_current(I_MIN)} to {format_current(I_TOP)})")
    return value


def corners():
    """The corners of the locked limits, by name."""
    with open(conversion.ROOT / "signoff" / "phologq.limits.toml", "rb") as f:
        return {c["name"]: c for c in tomllib.load(f)["corner"]}


def parse_corner(name):
    known = corners()
    if name not in known:
        raise ArgumentError(f"no corner {name!r} in the locked limits (known: {', '.join(known)})")
    return name


def parse_trim(text):
    """A trim code 0..31, or None (empty) to trim first."""
    if not text.strip():
        return None
    try:
        code = int(text)
    except ValueError:
        raise ArgumentError(f"trim code {text!r} is not a whole number from 0 to {trim.CODES - 1}") from None
    if not 0 <= code < trim.CODES:
        raise ArgumentError(f"trim code {code} lies outside 0 to {trim.CODES - 1}")
    return code


def parse_args(argv):
    """A word starting with one dash is a current (-4n), so the options are read by hand."""
    options = {"--corner": "tt", "--trim": "", "--out": ""}
    words, check = [], False
    rest = list(argv)
    while rest:
        word = rest.pop(0)
        name, equals, value = word.partition("=")
        if word == "--":
            words += rest
            break
        if name in options:
            if not equals:
                if not rest:
                    raise ArgumentError(f"{name} needs a value")
                value = rest.pop(0)
            options[name] = value
        elif word == "--check":
            check = True
        elif word.startswith("--"):
            raise ArgumentError(f"unknown option {word!r}; {USAGE}")
        else:
            words.append(word)
    if not words:
        raise ArgumentError(f"no current given; {USAGE}")
    if len(words) > 1:
        raise ArgumentError(f"one current at a time, not {' '.join(words)}")

    current = parse_current(words[0])
    corner = parse_corner(options["--corner"])
    code = parse_trim(options["--trim"])
    folder = Path(options["--out"]) if options["--out"] else conversion.ROOT / "build" / "convert" / corner
    return Request(current, corner, code, folder, check)


def tt_header():
    """The models of the typical corner, at 1.2 V and 27 C, with the 0.9 V reference."""
    return corner_header("tt")


def corner_header(name, temp=None, vdd=None):
    """The models of one corner of the locked limits, at its own supply and temperature unless given,
    with signoff's simulator options. Raises ValueError on an unknown corner."""
    from phologq.spice import kit_root
    known = corners()
    if name not in known:
        raise ValueError(f"no corner {name!r} in the locked limits")
    c = known[name]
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
    with open(conversion.ROOT / "signoff" / "phologq.toml", "rb") as f:
        return tomllib.load(f)["spice"]["options"]


def cells_netlist():
    return "\n".join(Path(conversion.ROOT, "spice", f"{c}.spice").read_text() for c in CELLS)


def say(text):
    print(text, flush=True)


def convert(request):
    point = corners()[request.corner]
    current, code = request.current, request.trim_code
    request.folder.mkdir(parents=True, exist_ok=True)
    say(f"runs kept in {request.folder}")
    if current > I_TOP:
        say(f"note: {format_current(current)} lies above {format_current(I_TOP)}, so the code holds at "
            f"full scale ({FULL_SCALE})")
    elif current < I_MIN:
        say(f"note: {format_current(current)} lies below {format_current(I_MIN)}, so the code holds at 0")
    header, netlist = corner_header(request.corner), cells_netlist()

    # trim or take the given code
    if code is None:
        say(f"trim at {request.corner}, 27 C, 1.2 V: {format_current(trim.I_TRIM)} through the pins, "
            f"quantizer in the loop at {trim.F_TRIM / 1e6:.1f} MHz, minutes a conversion")
        result = conversion.trim_through_pins(request.folder, header, netlist, log=lambda t: say("  " + t))
        code = result.code
    else:
        say(f"trim skipped: trim code {code} as given")
        conversion.prepare(request.folder)

    # conversion at the corner
    say(f"conversion of {format_current(current)} at {request.corner}, {point['vdd']} V, {point['temp']} C, "
        f"trim code {code}: quantizer in the loop at {conversion.F_PRI / 1e6:.2f} MHz, "
        f"trip expected near {trip_time(current) * 1e6:.4g} us")
    conv = conversion.run(request.folder, "convert", header, netlist, vdd=point["vdd"], i_pd=current,
                          code=code)
    ideal = min(max(ideal_code(current), 0.0), FULL_SCALE)
    say(f"I = {format_current(current)}: code {conv.code} (ideal {ideal:.2f}), "
        f"trip after {conv.t_trip * 1e6:.4f} us, trim code {code}, {request.corner} {conv.vdd:.3g} V "
        f"{conv.temp:g} C, transistors, schematic cells")
    return 0


def main(argv):
    try:
        request = parse_args(argv)
    except ArgumentError as exc:
        print(f"convert: {exc}", file=sys.stderr, flush=True)
        return 2
    if request.check:
        return 0
    try:
        return convert(request)
    except (spice.SimError, trim.TrimError) as exc:
        print(f"convert: {exc}", file=sys.stderr, flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
