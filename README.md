# phologq — a light-to-code channel on IHP SG13G2

phologq turns one photodiode's current, 3.4 pA to 40 nA, into an 8-bit logarithmic code
D = β ln(I / 3.4 pA) (β = 10 codes per neper) by adaptive logarithmic time-domain quantization: an
integrator trips at a fixed charge of 40 fC, and a quantizer whose code steps last e^(k/β) clock periods
reads the trip time. It is a hard macro with production trim, on IHP SG13G2 at 1.08–1.32 V and 0–70 °C.

```
 vrefin 0.9 V ─1 kΩ─► dac (rppd string, 5-bit vref tree) ─► vc 0.300 V, vref 0.704 V ± 60 mV
 pd ──► core: Cf 100 fF ─ two-stage OTA (PMOS in, 8 + 8 µA) ─ out ─► 3-stage comparator ─ trip ─► SR latch ─ hold
              └─ reset T-switch on (hold OR start) ─┘                              start (R, dominant) ─┘
 bias (beta multiplier, rppd, current-sensing start-up) ─► 1 µA to the OTA (filtered), 1 µA to the comparator
 clk (F_pri 9.51 MHz), start, hold ─► quantizer (SystemVerilog: lead-in, code counter, N_k divider,
                                      hold synchronizer) ─► d[7:0], done
```

## Results

Each row of the locked limits and of the project's own rows, its worst value over the corners and
conditions that signoff ran, and where that value came from. **Extracted macro** means the
capacitance-only extraction of the whole analog macro (bias, string DAC and core, drawn as one cell),
which every bench that places the channel simulates. **Drawn cells** means the extractions of the
cells that a block bench places on its own (the ota, the reset switch, the comparator, the bias and
the string DAC in pm_int, pm_rst, startup and the noise deck's comparator term). The logic rows come
from the quantizer RTL in Icarus and from the quantizer routed by ORFS at its own slow and fast
Liberty corners (signoff labels them tt).

The run that made every figure: CI's `signoff run` on each configuration, from `.ci/run` in a fresh
clone with an empty HOME, on 2026-12-24 at commit 345317a (verdicts: bias, channel, core, dac and
phologq SIGNOFF PASS; 284 unit tests passed; CI wall time 1690 s on 8 cores, CPU time 9974 s, over
the 9000 s budget, which the pending list carries).
The table is that run's own tables (build/signoff/*/spec/table.md), with the row keys, the
configuration and the source column added.

| key | row | limit | worst | unit | where | least | greatest | from | status |
|---|---|---|---|---|---|---|---|---|---|
| code_40n | Code at 40 nA after trim at 27 C (ideal 93.7), whole channel | at least 91.7, at most 95.7 | 94 | LSB | tt | 94 | 94 | extracted macro | met |
| code_12n | Code at 12 nA after trim at 27 C (ideal 81.7), whole channel | at least 79.7, at most 83.7 | 81 | LSB | tt | 81 | 81 | extracted macro | met |
| code_4n | Code at 4 nA after trim at 27 C (ideal 70.7), whole channel | at least 68.7, at most 72.7 | 70 | LSB | tt | 70 | 70 | extracted macro | met |
| channel_typ | Whole channel at typical: largest \|code - ideal\| | at most 2 | 0.703 | LSB | tt | 0.703 | 0.703 | extracted macro | met |
| trip_charge | Trip charge after one trim at 27 C, at 0 and 70 C and both supply ends | at least 39.2, at most 40.8 | 40.249 | fC | tt temp=0 vdd=1.08 | 39.815 | 40.249 | extracted macro | met |
| trip_charge_mm | Trip charge after one trim at 27 C, under mismatch | at least 39.2, at most 40.8 | 39.732 | fC | tt temp=70 vdd=1.32 sample 3 | 39.732 | 40.189 | extracted macro | met |
| trip_spread | Untrimmed trip charge (mid trim code) under mismatch, within 5% | at least 38, at most 42 | 41.205 | fC | tt temp=0 vdd=1.08 sample 2 | 40.656 | 41.205 | extracted macro | met (stretch) |
| comp_delay | Comparator delay on a 0.4 V/us ramp | at most 20 | 16.399 | ns | ss_cold temp=0 | 7.498 | 16.399 | extracted macro | met |
| pm_integrate | Integrator phase margin with the photodiode load, integrating | at least 55 | 95.677 | deg | ss_cold temp=70 | 95.677 | 100.94 | drawn cells | met |
| pm_reset | Integrator phase margin with the photodiode load, in reset | at least 55 | 74.357 | deg | ff_hot temp=70 | 74.357 | 85.827 | drawn cells | met |
| startup | Bias start-up: time from the end of the supply ramp to within 2% of the final current | at most 10 | 1.0124 | us | ss_cold temp=0 | 0.23062 | 1.0124 | drawn cells | met |
| noise | Noise at the comparator input, rms, without photocurrent shot noise: an estimate from .noise plus reset kT/C | at most 0.5 | 0.44571 | mV | ff_hot temp=70 | 0.38525 | 0.44571 | extracted macro | met |
| noise_stretch | Noise at the comparator input, stretch (estimate from .noise plus reset kT/C) | at most 0.35 | 0.44571 | mV | ff_hot temp=70 | 0.38525 | 0.44571 | extracted macro | missed (stretch) |
| power | Power of the analog blocks and the string, on transistors | at most 40 | 35.748 | uW | tt | 35.748 | 35.748 | extracted macro | met |
| model_agree | Model code minus transistor code at 4 nA, after trim; parameters from this corner's block runs | at most 1 | 0 | LSB | tt | 0 | 0 | model against extracted macro | met |
| logic_bench | Self-checking quantizer bench: codes that differ from the reference model | at most 0 | 0 |  | tt | 0 | 0 | quantizer RTL in Icarus | met |
| logic_reset | Reset test: unknown output bits after reset | at most 0 | 0 |  | tt | 0 | 0 | quantizer RTL in Icarus | met |
| flow_setup | Quantizer setup slack, slow and fast corners, 5% derate | at least 0 | 8.1489 | ns | tt | 8.1489 | 8.1489 | routed quantizer (ORFS) | met |
| flow_hold | Quantizer hold slack, slow and fast corners, 5% derate | at least 0 | 0.0998 | ns | tt | 0.0998 | 0.0998 | routed quantizer (ORFS) | met |
| flow_violations | Routing, antenna and DRC violations of the routed quantizer | at most 0 | 0 |  | tt | 0 | 0 | routed quantizer (ORFS) | met |
| code_restart | Restart (design review R11): a start mid-ramp with no trip, then 4 nA reads 70 +- 2 | at least 68, at most 72 | 70 | LSB | tt | 70 | 70 | extracted macro | met |
| start_width | A conversion after a trip at code 31 whose start lasts exactly the minimum width (design review D8): \|code - code after a 0.4 us start\| | at most 2 | 0 | LSB | ss_cold temp=0 | 0 | 0 | extracted macro | met |
| trim_wait | Production trim at 27 C and 1.2 V on the corner's process: longest time from start's fall to done of the conversions that the routine asked for, against the trim procedure's wait | at most 14 | 12.161 | us | ss_cold | 10.057 | 12.161 | extracted macro | met |
| trim_margin | Trim code's distance from the nearer end of the range, at every corner point | at least 3 | 4 | codes | ss_cold temp=0 vdd=1.08 | 4 | 14 | extracted macro | met |
| trim_margin_mm | Trim code's distance from the nearer end of the range, under mismatch | at least 3 | 13 | codes | tt temp=0 vdd=1.08 sample 2 | 13 | 14 | extracted macro | met |
| column_xtalk | Column: a victim's trip-charge change when the fifteen other pixels trip 100 ns before it (design review E3) | at most 0.5 | 0.087358 | % | ff_hot | 0.021397 | 0.087358 | column slice on the drawn cells' extractions | met |
| column_xtalk_60 | Column: a victim's trip-charge change when the fifteen other pixels trip 60 ns before it, on the kick's negative lobe | at most 0.5 | 0.054691 | % | ff_hot | 0.02102 | 0.054691 | column slice on the drawn cells' extractions | met |
| column_logic_bench | Self-checking column logic bench: codes, counts, read-out and trim chain that differ from the reference model | at most 0 | 0 |  | tt | 0 | 0 | column logic RTL in Icarus | met |
| column_logic_reset | Column reset test: unknown output bits after rst_n | at most 0 | 0 |  | tt | 0 | 0 | column logic RTL in Icarus | met |
| column_flow_setup | Column logic setup slack, slow and fast corners, 5% derate | at least 0 | 3.2584 | ns | tt | 3.2584 | 3.2584 | routed column logic (ORFS) | met |
| column_flow_hold | Column logic hold slack, slow and fast corners, 5% derate | at least 0 | 0.0946 | ns | tt | 0.0946 | 0.0946 | routed column logic (ORFS) | met |
| column_flow_violations | Routing, antenna and DRC violations of the routed column logic | at most 0 | 0 |  | tt | 0 | 0 | routed column logic (ORFS) | met |
| power_extracted | Power of the extracted analog macro (analog blocks and the string), on transistors | at most 40 | 35.748 | uW | tt | 35.748 | 35.748 | extracted macro alone | met |
| startup_extracted | Bias start-up of the extracted bias block alone: time from the end of the supply ramp to within 2% of the final current | at most 10 | 1.022 | us | ss_cold temp=0 | 0.20577 | 1.022 | extracted bias alone | met |
| comp_delay_extracted | Comparator delay on a 0.4 V/us ramp, extracted core, at the worst corner | at most 20 | 15.405 | ns | ss_cold temp=0 | 12.483 | 15.405 | extracted core alone | met |
| vref_span | vref from trim code 0 to code 31, the trim's +-60 mV | at least 120 | 120.83 | mV | ss_cold temp=70 | 120.83 | 123.45 | extracted DAC alone | met |
| vref_steps | Steps of vref between neighbouring trim codes that are zero or negative, of 31 | at most 0 | 0 |  | tt temp=0 | 0 | 0 | extracted DAC alone | met |

The same run's planted faults (patches in tests/cases/faults/, each applied to a copy):
bias_cmp_mirror_width (the bias block's comparator output written at a quarter of its size, in its
schematic and its layout script alike) is caught by comp_delay (46.2 ns at ss_cold, 0 C),
bias_ota_mirror_width (the bias block's ota output written at twice its size, in both views) by
power (54.6 uW), logic_sync_one_flop (the hold synchronizer cut to one flop) by logic_bench,
column_trim_one_bit_high (each pixel's trim code taken one bit too high in the column logic's trim
register) by column_logic_bench, and
layout_core_inn_via (a via stack on the reset switch's inn started one level too high in the core's
layout script) by the core's LVS. The ota fault moves the model: its unity-gain frequency goes from 16.4 to 50.4 MHz and the
small-slope lag t_lag from 29.9 to 17.2 ns, and 340 nA at 8.5 x F_pri reads 92 instead of 90 (`make
fault-model`, the model's block runs on the cells' schematics at tt, trim code 15).

Not in the table: the noise terms at ff_hot, 70 C are 0.319 mV (reset), 0.263 mV (integrating) and
0.167 mV (comparator, its own delay 6.6 ns), with k = 1 + Cp/Cf = 1.657; the trim codes are 4, 14 and 25 at
ss_cold, tt and ff_hot; the minimum start width is 269.8 ns (startw at ss_cold, 0 C); the
extracted wiring on pd is 11.4 fF against the architecture's 3 fF budget, and on vc and vref 40.4 and
80.9 fF against 30 fF each (the macro's extraction, signoff run signoff/channel.toml); the macro is
219.4 × 89 µm (19 530 µm², budget 20 000); the routed quantizer is 280.6 µm square, filled with the
kit's own fill. Every row of the specification is met but the stretch goal on noise, which is printed
and gates nothing. Four budgets of the architecture are missed (pd's and the references' wiring, the
comparator's delay and the power), and `signoff/pending`, which CI prints, lists them with their
reasons, with the 16-pixel column's layout, the modes and the datasheet's power over the corners,
which are not built yet.

The model's records (`make records` at commit 79faa46, the model with parameters from block runs on
the cells' schematics, each corner trimmed on the macro alone): model and transistors read the same
code at 34 pA, 400 pA, 4 nA and 40 nA at 9.51 MHz and at 170 nA and 340 nA at 80.8 MHz, at tt, ss_cold
and ff_hot. From 4 nA up the model's trip time lies within 1.2 ns of the transistors', except 11.7 ns
at 170 nA at ss_cold. The two-exposure span within ±2 LSB of ideal is 90.8 dB at tt (3.357 pA to
116.3 nA), 90.0 dB at ss_cold and 92.6 dB at ff_hot. The figures, the curves and the conditions of
every parameter are in the [phologq datasheet](doc/datasheet.md).

## Set-up and the two commands

Needs the tools of this machine kind: ngspice 45 (with XSPICE and Icarus co-simulation), Icarus Verilog
13, Magic 8.3, GNU make, Python 3.11, the IHP SG13G2 kit under `$PDK_ROOT`, and **signoff**, the sign-off
command of this workplace. Only a last line reading `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every
failing item is on the pending list.

    make convert I=4n     # the main job: trim at 27 °C and 1.2 V, then convert 4 nA at tt, print the code
    make test             # build from source, unit tests, signoff run on each configuration, pending list

`make convert` checks its arguments first, then installs the Python packages it needs
(`requirements.txt`) and builds the quantizer RTL. It trims the channel through its pins at 27 °C and
1.2 V, then converts the current with the quantizer RTL in the loop (ngspice d_cosim). It prints each
trim conversion, the trim code, and a last line with the code, the ideal code, the trip time, the
corner, the supply and the temperature. `CORNER=ss_cold` (or `ff_hot`) trims with that corner's models
and converts at its own supply and temperature. `TRIM=14` takes a known trim code and skips the trim
(one conversion, under a minute at 4 nA, against about 6 minutes with the trim). The current is
written in amperes (`4n`, `40e-9`, `3.4p`, `4nA`) from 1 pA to 100 nA, and anything else is refused
with one line. Below 3.4 pA the code reads 0 and above 40 nA it reads full scale (94). A conversion
takes longer as the current falls, since the trip time is 40 fC / I. The runs are kept in
`build/convert/<corner>/`. It simulates the cells' schematics, while the benches of `make test` see
the extracted macro.

Other targets: `make bench BENCH=pm_int CORNER=ss_cold` runs one bench at one corner, `make crossings`
each block's shortest bench at the crossings of the specification's ranges, `make stepcheck` the
time step of a conversion on the extracted macro alone against a 2 ns reference, `make records` the model's long records
with the model against the transistors (below), `make fault-model` the planted circuit fault's reach
into the model, `make datasheet` the datasheet's curves, and `make column` (tt) and `make
column-corners` (ss_cold, ff_hot) the 16-pixel column's runs (below), about two hours a corner.

## Signal interface

| pin | direction | domain | description |
|---|---|---|---|
| vdd, vss | supply | — | 1.08–1.32 V |
| vrefin | in | analog | 0.9 V reference through 1 kΩ; the string DAC's top |
| pd | in | analog | photodiode cathode, the integrator's summing node (held at vc, 0.300 V) |
| clk | in | digital | F_pri, 9.51 MHz (80.8 MHz during trim) |
| start | in | digital, synchronous to clk | high resets the integrator and the logic; launched from a rising clk edge and high across at least two rising edges and for at least 270 ns (the reset's settling plus the comparator's delay at ss_cold, 0 C, code 31: 254.3 + 15.6 ns, startw bench on the extracted macro), which is three periods at 9.51 MHz and 22 at 80.8 MHz; its fall starts the exposure |
| t4 … t0 | in | static | trim code, t4 the most significant; vref = 0.704 V + (code − 16) × 3.94 mV |
| hold | out (macro) / in (logic) | asynchronous | the latch: rises at the trip, held until the next start |
| d[7:0] | out | digital | the code, written once per exposure |
| done | out | digital | rises with the code, two clk edges after the end of the trip's period |

## Trim procedure

The trip charge is trimmed once per die, at 27 °C and 1.2 V, with 4 nA into `pd` and the clock at
80.8 MHz: T is measured at codes 8 and 24, the straight line T(code) is interpolated to 10 µs, and the
nearest code and its neighbour towards 10 µs are measured and the nearer is kept (`phologq/trim.py`,
three or four conversions). The set-up, the limits and the retest for production are in
[phologq production trim](doc/trim-procedure.md).

## Layout

![the drawn macro](doc/channel_layout.png)

The macro (219.4 × 89 µm, `layout/channel.tcl`) is one cell with every port of `spice/channel.spice`
on metal at its edge and a LEF abstract that Magic writes from the same layout (`build/layout/
channel.lef`, pins on their metal, the rest obstruction). The core sits at the top with pd on
TopMetal1 at the top edge, beside vrefin; the string DAC and the bias block sit in one row of cells
below it, on shared rails. vc rises from the string's filter straight into the core between two vss
wires. vref, vrefin and the two bias currents run in a band of tracks under the core, up a column on
the right and over the core's top to their pins, vref between vss tracks over a vss plate. start,
hold and t4…t0 leave by the bottom edge, so no switching wire crosses vc or vref. vdd runs along the
top edge and vss along the bottom edge as Metal1 rails that the level above can strap.

![the drawn core](doc/core_layout.png)

The core (206.5 × 36 µm) is drawn in Magic Tcl from the kit's device generators (`layout/`, `make
layout` into build/layout). Left to right: the reset switch with its latch and Cf, the ota (PMOS pair
as a common-centroid row with dummies, its own n-well on the tail), the Miller, output and filter
capacitors, then the comparator (NMOS pair common-centroid). pd runs on one Metal3 line from Cf's top
plate to the ota's and the switch's inn. start and hold leave by the left edge; vc enters from the
bottom edge, where trip's return under the vss rail hops to Metal4 over a vss shield.

The bias block (57.3 × 40 µm) has the multiplier's 1:4 NMOS pair as one common-centroid row with
dummies, the PMOS mirror interdigitated and R's four rppd bars between two dummies. The string DAC is
two cells, the string with vc's filter (61.5 × 40 µm) and the tap tree with vref's filter
(68.8 × 40 µm), each filter two MIMs over its cell's devices; every bar of the string is 1 µm wide, the
31 steps in one row in tap order with a dummy at each end. Each cell is DRC-clean and matches its
schematic alone, in the core and in the macro (`signoff/bias.toml`, `dac.toml`, `core.toml`,
`channel.toml`). The pictures are made by `make layout-png` from the built layout.

## Files

`spice/` one block a file (bias, dac_string, dac_tree, ota, resetsw, comparator; dac, core and
channel above them; pixel, column_bias and column for the 16-pixel column) · `layout/` the drawn
cells (bias, dac with its string and tree, ota, resetsw, comparator, core, channel) · `rtl/` the
quantizer and the column logic · `phologq/` trim, code rule, table generator, simulation runner,
conversion, model, records, the planted fault's model record, the Icarus runner of the logic benches
and the 16-pixel column's runs · `benches/` one bench for each locked row, the project's own rows on
the bias alone, the DAC alone and the column (its slice, its logic and its flow), the crossings'
configuration and the 16-pixel column's configuration · `signoff/` the five configurations, the
locked limits (copies) and the pending list · `tests/` unit tests, and the planted faults' patches in
`tests/cases/faults/` · `flow/` the ORFS configurations of the quantizer and of the column logic
(`flow/column/`) · `doc/` the datasheet, the production trim, the review table
(`design_review.rst`), the design notes (each design failure met, with cause and fix) and the plots
with their scripts (`doc/plots/`; the PNG files are written by `make datasheet` and `make
layout-png`, and `datasheet_values.md` by `make datasheet`).
