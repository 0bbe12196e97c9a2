"""model: the model of phologq against the transistors at 4 nA, parameters from this corner's block runs.

Stimulus: four short block runs on this corner's cells (phologq/model.py: the integrating channel's
1 + Cp/Cf, transimpedance (Cf), integrating noise and the OTA's unity-gain frequency; reset level and
release with no photocurrent (OTA offset, charge injection, vc, vref); the comparator on 0.4 and
0.04 V/us ramps and a DC sweep (delay to hold, offset); the open reset switch's leakage into the
summing node). Then the production trim at 27 C and 1.2 V through the trim pins (phologq/trim.py), and
one conversion at 4 nA with F_pri = 9.51 MHz at this corner's own supply and temperature, the code read
from the d pins with `done` required (phologq/conversion.py). The block runs use the trimmed code.
Load: as in the channel bench (the logic's inputs, the photodiode of 50 fF and 10 TOhm).

Figures: err_lsb = |model code - transistor code| at 4 nA (an absolute difference), model_code,
transistor_code. Details go to model.log in the run folder. Nothing is cached or shared with another
bench; any failure prints no figure and exits non-zero.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from phologq import conversion, model, spice  # noqa: E402

I_MEAS = 4e-9


def err_lsb(model_code, transistor_code):
    """|model code - transistor code|: an error of either sign counts."""
    for name, v in (("model code", model_code), ("transistor code", transistor_code)):
        if isinstance(v, bool) or not isinstance(v, int):
            raise ValueError(f"{name} is not an integer code: {v!r}")
    return abs(model_code - transistor_code)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = spice.signoff_inputs()
    with open(folder / "model.log", "w") as logf:
        def log(text):
            logf.write(text + "\n")
            logf.flush()

        result = conversion.trim_through_pins(folder, header, netlist, log)
        code = result.code
        # the transistor conversion beside the block runs, one ngspice run each: two at once
        from concurrent.futures import ThreadPoolExecutor
        with ThreadPoolExecutor(max_workers=1) as pool:
            fconv = pool.submit(conversion.run, folder, "convert_4n", header, netlist, vdd=vdd,
                                i_pd=I_MEAS, code=code)
            try:
                _, figs = model.measure_params(folder, header, netlist, code, vdd, 27.0,
                                               conversion.ROOT, log, workers=1)
            finally:
                conv = fconv.result()
        # the header sets the block runs' temperature; the conversion's log says which it was
        # (q_n's kT), and the conversion fixes the reset release after the clock edge
        params = model.params_from_figures(figs, vdd, conv.temp, t_start=conv.t_start - conv.t0)
        conv_temp = conv.temp
        log(f"at {conv_temp:g} C and {conv.vdd:.3f} V, trim code {code}")
        log(model.describe(params))
        t_model = model.t_trip(I_MEAS, params)
        m_code = model.code(I_MEAS, params)
        t_code = conv.code
        log(f"4 nA: model trips {t_model * 1e6:.5f} us after release and reads {m_code}; the "
            f"transistors trip {conv.t_trip * 1e6:.5f} us after release and read {t_code} "
            f"(trip time differs by {(t_model - conv.t_trip) * 1e9:+.2f} ns)")
        err = err_lsb(m_code, t_code)
    print(f"err_lsb = {err}")
    print(f"model_code = {m_code}")
    print(f"transistor_code = {t_code}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "model")
