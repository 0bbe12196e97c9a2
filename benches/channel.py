import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from phologq import conversion, spice  # noqa: E402
from phologq.coderule import ideal_code  # noqa: E402

# Stimulus: the production trim at 27 C and 1.2 V through the trim pins, a done later than the
# procedure's wait counting as a missing measurement, then conversions of 40, 12 and 4 nA at the
# corner's own supply and temperature (F_pri = 9.51 MHz), and a second start 5 us into a 4 nA ramp.
# Load: the logic's inputs (10 fF on clk and start, 5 fF on hold), the photodiode of 50 fF and
# 10 TOhm.

CURRENTS = (("code_40n", 40e-9), ("code_12n", 12e-9), ("code_4n", 4e-9))
RESTART_AT = 5e-6     # s after the first start: out is about 0.5 V at 4 nA, below every vref


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = spice.signoff_inputs()
    with open(folder / "channel.log", "w") as logf:
        def log(text):
            logf.write(text + "\n")
            logf.flush()

        result = conversion.trim_through_pins(folder, header, netlist, log)

        # three currents and the restart
        jobs = [(folder, name, header, netlist, dict(vdd=vdd, i_pd=i, code=result.code))
                for name, i in CURRENTS]
        jobs.append((folder, "code_restart", header, netlist,
                     dict(vdd=vdd, i_pd=4e-9, code=result.code, restart_at=RESTART_AT)))
        convs = conversion.run_many([(f, n, h, nl) for f, n, h, nl, _ in jobs], workers=2,
                                    kwargs=[kw for *_, kw in jobs])

        figures = {}
        errors = []
        for (name, i), conv in zip(CURRENTS, convs):
            figures[name] = conv.code
            errors.append(abs(conv.code - ideal_code(i)))
            log(f"{name}: {i * 1e9:g} nA reads {conv.code} (ideal {ideal_code(i):.2f}), "
                f"trip after {conv.t_trip * 1e6:.4f} us, done at {(conv.t_done - conv.t0) * 1e6:.4f} us")
        restart = convs[-1]
        log(f"restart: 4 nA after a start {RESTART_AT * 1e6:g} us into the ramp reads {restart.code}")

    for name, _ in CURRENTS:
        print(f"{name} = {figures[name]}")
    print(f"err_lsb = {max(errors):.3f}")
    print(f"code_restart = {restart.code}")
    print(f"trim_code = {result.code}")
    print(f"trim_done_us = {conversion.longest_done(result) * 1e6:.4f}")
    if result.at_end:
        print(f"note: the trim target lies beyond the {result.at_end} end of the trim range")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "channel")
