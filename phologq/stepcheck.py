import sys
import time
from concurrent.futures import ThreadPoolExecutor

from phologq import conversion, convert

REFERENCE = 2e-9               # s, the reference run's largest step
TOLERANCE = 5e-4               # relative, on the trip time
CORNERS = ("tt", "ss_cold", "ff_hot")
# the drawn macro, flat, as `signoff extract signoff/channel.toml channel` writes it
EXTRACTED = conversion.ROOT / "build" / "extracted" / "channel.spice"


def macro_netlist():
    """The extracted macro, flat: the deck needs no other cell."""
    if not EXTRACTED.is_file():
        raise SystemExit(f"stepcheck: {EXTRACTED} is missing: run make stepcheck, which extracts it")
    return EXTRACTED.read_text()


def one(corner, conditions, tstep, netlist):
    """Trip time and wall time (s) of one 4 nA conversion at trim code 16, the extracted macro alone.

    conditions is (temp, vdd), or None for the corner's own supply and temperature.
    """
    folder = conversion.ROOT / "build" / "stepcheck" / corner
    header = convert.corner_header(corner, *(conditions or (None, None)))
    name = f"c{'own' if conditions is None else 'trim'}_{tstep * 1e9:g}ns"
    vdd = conditions[1] if conditions else float(header.split(".param vdd=")[1].split()[0])

    start = time.monotonic()
    conv = conversion.run(folder, name, header, netlist, vdd=vdd, i_pd=4e-9, code=16,
                          logic=False, tstep=tstep)
    return conv.t_trip, time.monotonic() - start


def main(argv):
    netlist = macro_netlist()
    steps = [float(a) * 1e-9 for a in argv] or [5e-9, 10e-9, 20e-9]
    cases = [(c, cond) for c in CORNERS for cond in ((27, 1.2), None)]
    jobs = [(c, cond, s) for c, cond in cases for s in [REFERENCE] + steps]
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = list(pool.map(lambda j: (j, _safe(*j, netlist)), jobs))
    got = {j: r for j, r in results}

    # error against the reference
    rows = ["corner   conditions      step_ns  t_trip_us    error_pct  wall_s  verdict"]
    failed = 0
    for c, cond in cases:
        ref = got[(c, cond, REFERENCE)]
        for s in [REFERENCE] + steps:
            r = got[(c, cond, s)]
            where = "27 C 1.2 V" if cond else "own"
            if isinstance(r, str) or isinstance(ref, str):
                rows.append(f"{c:8s} {where:15s} {s * 1e9:7g}  failed: {r if isinstance(r, str) else ref}")
                failed += 1
                continue
            err = (r[0] - ref[0]) / ref[0]
            ok = abs(err) <= TOLERANCE
            failed += not ok
            rows.append(f"{c:8s} {where:15s} {s * 1e9:7g}  {r[0] * 1e6:10.5f}  {err * 100:+9.4f}  "
                        f"{r[1]:6.1f}  {'within' if ok else 'OUTSIDE'} 0.05 %")

    out = conversion.ROOT / "build" / "records" / "stepcheck.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(rows) + "\n")
    print("\n".join(rows))
    return 1 if failed else 0


def _safe(*job):
    try:
        return one(*job)
    except Exception as exc:          # a failed run is a row of the table, not a crash
        return str(exc)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
