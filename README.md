# phologq — a light-to-code channel on IHP SG13G2

phologq turns one photodiode's current, 3.4 pA to 40 nA, into an 8-bit logarithmic code
D = β ln(I / 3.4 pA) (β = 10 codes per neper) by adaptive logarithmic time-domain quantization: an
integrator trips at a fixed charge of 40 fC, and a quantizer whose code steps last e^(k/β) clock periods
reads the trip time. It is a hard macro with production trim, on IHP SG13G2 at 1.08–1.32 V and 0–70 °C.

```
 vrefin 0.9 V ─1 kΩ─► dac (rppd string, 5-bit vref tree) ─► vc 0.300 V, vref 0.704 V ± 60 mV
 pd ──► core: Cf 100 fF ─ two-stage OTA (PMOS in) ─ out ─► 3-stage comparator ─ trip ─► SR latch ─ hold
              └─ reset T-switch on (hold OR start) ─┘                         start (R, dominant) ─┘
 bias (beta multiplier, rppd, start-up) ─► 1 µA to the OTA, 1 µA to the comparator
 clk (F_pri 9.51 MHz), start, hold ─► quantizer (SystemVerilog: lead-in, code counter, N_k divider,
                                      hold synchronizer) ─► d[7:0], done
```

## Results

Each row of the locked limits, its worst value over the corners and conditions that signoff ran, and
where that value came from. **Schematic** means the hand-written transistor netlists of `spice/` with
estimated wire loads (no block is drawn yet); nothing here comes from an extracted layout or the model.
The run: `signoff sim signoff/phologq.toml BENCH --corner C` on 2026-12-22 (the bench and corner in the
table); CI's `signoff run` makes the same figures on every landing.

RESULTS_TABLE

Rows not met, and parts not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

## Set-up and the two commands

Needs the tools of this machine kind: ngspice 45 (with XSPICE and Icarus co-simulation), Icarus Verilog
13, GNU make, Python 3.11, the IHP SG13G2 kit under `$PDK_ROOT`, and **signoff**, the sign-off command of
this workplace. Only a last line reading `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every
failing item is on the pending list.

    make convert I=4n     # the main job: trim at typical, then convert 4 nA, print the code
    make test             # build from source, unit tests, signoff run on each configuration, pending list

`make convert` installs the Python packages it needs (`requirements.txt`), trims the channel at tt, 1.2 V,
27 °C through its pins, converts the current with the quantizer RTL in the loop (ngspice d_cosim), and
prints the code, the ideal code and the trip time. `make bench BENCH=pm_int CORNER=ss_cold` runs one
bench at one corner.

## Signal interface

| pin | direction | domain | description |
|---|---|---|---|
| vdd, vss | supply | — | 1.08–1.32 V |
| vrefin | in | analog | 0.9 V reference through 1 kΩ; the string DAC's top |
| pd | in | analog | photodiode cathode, the integrator's summing node (held at vc, 0.300 V) |
| clk | in | digital | F_pri, 9.51 MHz (80.8 MHz during trim) |
| start | in | digital, synchronous to clk | high resets the integrator and the logic; launched from a rising clk edge, high across at least two rising edges; its fall starts the exposure |
| t4 … t0 | in | static | trim code, t4 the most significant; vref = 0.704 V + (code − 16) × 3.9 mV |
| hold | out (macro) / in (logic) | asynchronous | the latch: rises at the trip, held until the next start |
| d[7:0] | out | digital | the code, written once per exposure |
| done | out | digital | rises with the code, two clk edges after the end of the trip's period |

## Trim procedure

`phologq/trim.py` (phologq specification, section 4; architecture, section 5): with 4 nA into `pd` at
27 °C and 1.2 V, clock the logic at 8.5 × F_pri = 80.8 MHz; measure T from start's fall to `done`, less
the synchronizer's two-edge latency, at codes 8 and 24; interpolate the straight line T(code) to 10 µs;
measure the nearest code and its neighbour towards 10 µs and keep the nearer (three or four conversions).
A target beyond either end returns that end and says so; a missing or garbled measurement stops the trim.

## Layout

Not drawn yet (see `signoff/pending`).

## Files

`spice/` one block a file (bias, dac, ota, resetsw, comparator; core and channel above them) ·
`rtl/` the quantizer · `phologq/` trim, code rule, table generator, simulation runner, conversion ·
`benches/` one bench for each locked row · `signoff/` the configuration, the locked limits (a copy) and
the pending list · `docs/review.md` the review of the plan and what answers each finding ·
`docs/design-notes.md` each design failure met, with cause and fix.
