# phologq — a light-to-code channel on IHP SG13G2

phologq turns one photodiode's current, 3.4 pA to 40 nA, into an 8-bit logarithmic code
D = β ln(I / 3.4 pA) (β = 10 codes per neper) by adaptive logarithmic time-domain quantization: an
integrator trips at a fixed charge of 40 fC, and a quantizer whose code steps last e^(k/β) clock periods
reads the trip time. It is a hard macro with production trim, on IHP SG13G2 at 1.08–1.32 V and 0–70 °C.

```
 vrefin 0.9 V ─1 kΩ─► dac (rppd string, 5-bit vref tree) ─► vc 0.300 V, vref 0.704 V ± 60 mV
 pd ──► core: Cf 100 fF ─ two-stage OTA (PMOS in, 8 µA) ─ out ─► 3-stage comparator ─ trip ─► SR latch ─ hold
              └─ reset T-switch on (hold OR start) ─┘                              start (R, dominant) ─┘
 bias (beta multiplier, rppd, current-sensing start-up) ─► 1 µA to the OTA (filtered), 1 µA to the comparator
 clk (F_pri 9.51 MHz), start, hold ─► quantizer (SystemVerilog: lead-in, code counter, N_k divider,
                                      hold synchronizer) ─► d[7:0], done
```

## Results

Each row of the locked limits and of the project's own rows, its worst value over the corners and
conditions that signoff ran, and where that value came from. **Drawn** means the extracted layout
(capacitance only) of the ota, the reset switch with its latch and the comparator, with the core's own
extraction wherever a bench uses the core, and the schematics of the bias block and the string DAC,
which are not drawn. The logic rows come from the quantizer RTL in Icarus and from the quantizer
routed by ORFS at its own slow and fast Liberty corners (signoff labels them tt).

The run that made every figure: CI's `signoff run` on each configuration, from `.ci/run` in a fresh
clone with an empty HOME, on 2026-12-23 at commit 9bd5290 (verdicts: core SIGNOFF PASS, phologq
SIGNOFF OPEN, with the one miss on the pending list; CI wall time 1465 s on 8 cores, CPU time 8468 s).
The table is that run's own tables (build/signoff/phologq/spec and build/signoff/core/spec), with the
row keys and the source column added.

| key | row | limit | worst | unit | where | least | greatest | from | status |
|---|---|---|---|---|---|---|---|---|---|
| code_40n | Code at 40 nA after trim at 27 C (ideal 93.7), whole channel | at least 91.7, at most 95.7 | 93 | LSB | ss_cold | 93 | 94 | drawn | met |
| code_12n | Code at 12 nA after trim at 27 C (ideal 81.7), whole channel | at least 79.7, at most 83.7 | 81 | LSB | tt | 81 | 81 | drawn | met |
| code_4n | Code at 4 nA after trim at 27 C (ideal 70.7), whole channel | at least 68.7, at most 72.7 | 70 | LSB | tt | 70 | 70 | drawn | met |
| channel_typ | Whole channel at typical: largest \|code - ideal\| | at most 2 | 0.703 | LSB | tt | 0.703 | 0.703 | drawn | met |
| trip_charge | Trip charge after one trim at 27 C, at 0 and 70 C and both supply ends | at least 39.2, at most 40.8 | 39.825 | fC | ff_hot temp=0 vdd=1.32 | 39.825 | 40.126 | drawn | met |
| trip_charge_mm | Trip charge after one trim at 27 C, under mismatch | at least 39.2, at most 40.8 | 40.251 | fC | tt temp=0 vdd=1.08 sample 3 | 39.752 | 40.251 | drawn | met |
| trip_spread | Untrimmed trip charge (mid trim code) under mismatch, within 5% | at least 38, at most 42 | 41.437 | fC | tt temp=0 vdd=1.08 sample 3 | 40.892 | 41.437 | drawn | met (stretch) |
| comp_delay | Comparator delay on a 0.4 V/us ramp | at most 20 | 16.383 | ns | ss_cold temp=0 | 7.408 | 16.383 | drawn | met |
| pm_integrate | Integrator phase margin with the photodiode load, integrating | at least 55 | 82.128 | deg | ss_cold temp=70 | 82.128 | 88.889 | drawn | met |
| pm_reset | Integrator phase margin with the photodiode load, in reset | at least 55 | 67.269 | deg | ff_hot temp=70 | 67.269 | 72.331 | drawn | met |
| startup | Bias start-up: time from the end of the supply ramp to within 2% of the final current | at most 10 | 0.91448 | us | ss_cold temp=0 | 0.2121 | 0.91448 | drawn | met |
| noise | Noise at the comparator input, rms, without photocurrent shot noise: an estimate from .noise plus reset kT/C | at most 0.5 | 0.42557 | mV | ff_hot temp=70 | 0.37275 | 0.42557 | drawn | met |
| noise_stretch | Noise at the comparator input, stretch (estimate from .noise plus reset kT/C) | at most 0.35 | 0.42557 | mV | ff_hot temp=70 | 0.37275 | 0.42557 | drawn | missed (stretch) |
| power | Power of the analog blocks and the string, on transistors | at most 40 | 29.873 | uW | tt | 29.873 | 29.873 | drawn | met |
| model_agree | Model code minus transistor code at 4 nA, after trim; parameters from this corner's block runs | at most 1 | 0 | LSB | tt | 0 | 0 | model against drawn | met |
| logic_bench | Self-checking quantizer bench: codes that differ from the reference model | at most 0 | 0 |  | tt | 0 | 0 | quantizer RTL in Icarus | met |
| logic_reset | Reset test: unknown output bits after reset | at most 0 | 0 |  | tt | 0 | 0 | quantizer RTL in Icarus | met |
| flow_setup | Quantizer setup slack, slow and fast corners, 5% derate | at least 0 | 8.0269 | ns | tt | 8.0269 | 8.0269 | routed quantizer (ORFS) | met |
| flow_hold | Quantizer hold slack, slow and fast corners, 5% derate | at least 0 | 0.1029 | ns | tt | 0.1029 | 0.1029 | routed quantizer (ORFS) | met |
| flow_violations | Routing, antenna and DRC violations of the routed quantizer | at most 0 | 9 |  | tt | 9 | 9 | routed quantizer (ORFS) | missed (pending) |
| code_restart | Restart (design review R11): a start mid-ramp with no trip, then 4 nA reads 70 +- 2 | at least 68, at most 72 | 70 | LSB | tt | 70 | 70 | drawn | met |
| start_width | A conversion after a trip at code 31 whose start lasts exactly the minimum width (design review D8): \|code - code after a 0.4 us start\| | at most 2 | 0 | LSB | ss_cold temp=0 | 0 | 0 | drawn | met |
| trim_margin | Trim code's distance from the nearer end of the range, at every corner point | at least 3 | 4 | codes | ss_cold temp=0 vdd=1.08 | 4 | 13 | drawn | met |
| trim_margin_mm | Trim code's distance from the nearer end of the range, under mismatch | at least 3 | 13 | codes | tt temp=0 vdd=1.08 sample 2 | 13 | 14 | drawn | met |
| comp_delay_extracted | Comparator delay on a 0.4 V/us ramp, extracted core, at the worst corner | at most 20 | 15.379 | ns | ss_cold temp=0 | 12.458 | 15.379 | extracted core alone | met |

The same run's planted faults (patches in tests/cases/faults/, each applied to a copy):
bias_cmp_mirror_width (the bias block's comparator output written at a quarter of its size) is caught
by comp_delay, logic_sync_one_flop (the hold synchronizer cut to one flop) by logic_bench, and
layout_core_inn_via (a via stack on the reset switch's inn started one level too high in the core's
layout script) by the core's LVS.

Not in the table: the noise terms at ff_hot, 70 C are 0.312 mV (reset), 0.236 mV (integrating) and
0.167 mV (comparator, its own delay 6.5 ns), with k = 1 + Cp/Cf = 1.650; the trim codes are 4, 13 and
24 at ss_cold, tt and ff_hot; the minimum start width is 286 ns (startw at ss_cold); the extracted wiring
on pd is 10.7 fF against the architecture's 3 fF budget (signoff extract, core). Rows not met, budgets
missed, and parts not built yet are listed with their reasons in `signoff/pending`, which CI prints.

## Set-up and the two commands

Needs the tools of this machine kind: ngspice 45 (with XSPICE and Icarus co-simulation), Icarus Verilog
13, Magic 8.3, GNU make, Python 3.11, the IHP SG13G2 kit under `$PDK_ROOT`, and **signoff**, the sign-off
command of this workplace. Only a last line reading `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every
failing item is on the pending list.

    make convert I=4n     # the main job: trim at typical, then convert 4 nA, print the code
    make test             # build from source, unit tests, signoff run on each configuration, pending list

`make convert` installs the Python packages it needs (`requirements.txt`), trims the channel at tt, 1.2 V,
27 °C through its pins, converts the current with the quantizer RTL in the loop (ngspice d_cosim), and
prints the code, the ideal code and the trip time. It simulates the cells' schematics; the benches of
`make test` see the drawn cells' extraction. `make bench BENCH=pm_int CORNER=ss_cold` runs one bench at
one corner, `make crossings` each block's shortest bench at the crossings of the specification's ranges,
and `make stepcheck` the macro-alone conversion's time step against a 2 ns reference.

## Signal interface

| pin | direction | domain | description |
|---|---|---|---|
| vdd, vss | supply | — | 1.08–1.32 V |
| vrefin | in | analog | 0.9 V reference through 1 kΩ; the string DAC's top |
| pd | in | analog | photodiode cathode, the integrator's summing node (held at vc, 0.300 V) |
| clk | in | digital | F_pri, 9.51 MHz (80.8 MHz during trim) |
| start | in | digital, synchronous to clk | high resets the integrator and the logic; launched from a rising clk edge and high across at least two rising edges and for at least 287 ns (the reset's settling plus the comparator's delay at ss_cold, code 31: 271 + 16 ns, startw bench on the drawn cells), which is three periods at 9.51 MHz and 24 at 80.8 MHz; its fall starts the exposure |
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

![the drawn core](doc/core_layout.png)

The core (193 × 36 µm) is drawn in Magic Tcl from the kit's device generators (`layout/`, `make layout`
into build/layout). Left to right: the reset switch with its latch and Cf, the ota (PMOS pair as a
common-centroid row with dummies, its own n-well on the tail), the Miller, output and filter capacitors,
then the comparator (NMOS pair common-centroid). pd runs on one Metal3 line from Cf's top plate to the
ota's and the switch's inn; trip, hold and start run down the far left edge and under the vss rail.
Each cell is DRC-clean and matches its schematic alone and in the core (`signoff/core.toml`). The
picture is made by `make layout-png` from the built layout.

## Files

`spice/` one block a file (bias, dac, ota, resetsw, comparator; core and channel above them) ·
`layout/` the drawn cells (ota, resetsw, comparator, core) · `rtl/` the quantizer · `phologq/` trim,
code rule, table generator, simulation runner, conversion, model · `benches/` one bench for each locked
row, and the crossings' configuration · `signoff/` the two configurations, the locked limits (copies)
and the pending list · `doc/design_review.rst` the review table · `doc/design-notes.md` each design
failure met, with cause and fix.
