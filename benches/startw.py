import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from phologq import conversion, spice  # noqa: E402
from phologq.coderule import F_PRI, F_TRIM  # noqa: E402

# Stimulus: the analog macro at trim code 31 (the reset's longest swing) on the 80.8 MHz grid, at the
# corner's own supply and temperature. A 40 nA trip gives the start width W. Then a start of width W
# after the trip is followed by 4 nA, and the same on the same die with a 0.4 us start. Load: the
# logic's inputs (start 10 fF, hold 5 fF), the photodiode of 50 fF and 10 TOhm.

CODE = 31
I_TRIP = 40e-9
I_AFTER = 4e-9
T_REF = 0.4e-6        # s, the reset that every other conversion begins with
BAND = 1e-3           # V, settled


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = spice.signoff_inputs()
    common = dict(vdd=vdd, code=CODE, f_clk=F_TRIM, logic=False)

    # trip at 40 nA, reset held by hold
    first = conversion.run(folder, "trip", header, netlist, i_pd=I_TRIP, t_max=2.5e-6,
                           stop_at_trip=False, figures=["settle_ns", "delay_ns"],
                           measures=_settle_lines(conversion.core_node(netlist, "out")), **common)
    settle, delay = first.extra["settle_ns"], first.extra["delay_ns"]
    if not (0 < settle < 1000 and 0 < delay < 100):
        raise spice.SimError(f"settling {settle} ns or delay {delay} ns makes no sense")
    width = max(2e9 / F_TRIM, settle + delay)
    width_951 = max(2e9 / F_PRI, settle + delay)

    # start of width W against 0.4 us
    restart = dict(i_pd=I_TRIP, i_restart=I_AFTER, restart_at=first.t_hold - first.t0, t_max=14e-6,
                   **common)
    short, ref = conversion.run_many(
        [(folder, "start_short", header, netlist), (folder, "start_ref", header, netlist)],
        kwargs=[dict(restart, restart_width=width * 1e-9), dict(restart, restart_width=T_REF)])
    shift = (short.t_trip - ref.t_trip) / ref.t_trip * 100

    with open(folder / "startw.log", "w") as log:
        log.write(f"trip at {first.t_trip * 1e6:.4f} us; out settles to {BAND * 1e3:g} mV {settle:.1f} ns "
                  f"after hold; comparator delay {delay:.2f} ns; W = {width:.1f} ns at 80.8 MHz, "
                  f"{width_951:.1f} ns at 9.51 MHz\n")
        log.write(f"start of {width:.1f} ns: 4 nA trips after {short.t_trip * 1e6:.5f} us, code "
                  f"{short.code}; start of {T_REF * 1e9:g} ns: {ref.t_trip * 1e6:.5f} us, code {ref.code}\n")

    print(f"settle_ns = {settle:.2f}")
    print(f"delay_ns = {delay:.3f}")
    print(f"width_ns = {width:.2f}")
    print(f"width_951_ns = {width_951:.2f}")
    print(f"code_short = {short.code}")
    print(f"code_ref = {ref.code}")
    print(f"code_err_lsb = {abs(short.code - ref.code)}")
    print(f"trip_shift_pct = {shift:.4f}")
    return 0


def _settle_lines(out):
    """Settling of out after hold and the comparator's delay, in the first run's own control block."""
    return [f"let dd = v(xch.{out}) - v(xch.vref)",
            "let t_hold_from = t_hold - 100e-9",
            "let t_fin_a = t_hold + 1.1e-6",
            "let t_fin_b = t_hold + 1.2e-6",
            "meas tran tx when dd=0 rise=1 from=$&t_hold_from",
            f"meas tran vfin avg v(xch.{out}) from=$&t_fin_a to=$&t_fin_b",
            f"let outside = abs(v(xch.{out}) - vfin) gt {BAND}",
            "let after = time gt t_hold",
            "let tlast = vecmax(time * outside * after)",
            "let settle = (tlast - t_hold) * 1e9",
            "let dly = (t_hold - tx) * 1e9",
            'echo "settle_ns = $&settle"',
            'echo "delay_ns = $&dly"']


if __name__ == "__main__":
    spice.bench_main(main, "startw")
