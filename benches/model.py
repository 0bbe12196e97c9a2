import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from phologq import conversion, model, spice  # noqa: E402

# Stimulus: the production trim at 27 C and 1.2 V through the trim pins of the macro alone, then
# six short block runs at the trimmed code for the model's parameters, and one 4 nA conversion at
# the corner's own supply and temperature (F_pri = 9.51 MHz), the code read from the d pins. Load: as
# in the channel bench (the logic's inputs, the photodiode of 50 fF and 10 TOhm).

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

        # The trim runs on the macro alone, its done time put on the 80.8 MHz grid by the code rule as
        # in the trip-charge bench: with the logic in the loop it cost about 1000 s of CPU a corner.
        result = conversion.trim_through_pins(folder, header, netlist, log, logic=False)
        code = result.code
        conversion.prepare(folder)

        # conversion beside the block runs
        from concurrent.futures import ThreadPoolExecutor
        with ThreadPoolExecutor(max_workers=1) as pool:
            fconv = pool.submit(conversion.run, folder, "convert_4n", header, netlist, vdd=vdd,
                                i_pd=I_MEAS, code=code)
            try:
                _, figs = model.measure_params(folder, header, netlist, code, vdd, 27.0,
                                               conversion.ROOT, log, workers=1)
            finally:
                conv = fconv.result()

        # The header sets the temperature, so it is read from the conversion's log (for q_n's kT),
        # along with the reset release after the clock edge.
        params = model.params_from_figures(figs, vdd, conv.temp, t_start=conv.t_start - conv.t0)
        conv_temp = conv.temp
        log(f"at {conv_temp:g} C and {conv.vdd:.3f} V, trim code {code}")
        log(model.describe(params))

        # model against transistors
        t_model = model.t_trip(I_MEAS, params)
        model_code = model.code(I_MEAS, params)
        transistor_code = conv.code
        log(f"4 nA: model trips {t_model * 1e6:.5f} us after release and reads {model_code}; the "
            f"transistors trip {conv.t_trip * 1e6:.5f} us after release and read {transistor_code} "
            f"(trip time differs by {(t_model - conv.t_trip) * 1e9:+.2f} ns)")
        err = err_lsb(model_code, transistor_code)

    print(f"err_lsb = {err}")
    print(f"model_code = {model_code}")
    print(f"transistor_code = {transistor_code}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "model")
