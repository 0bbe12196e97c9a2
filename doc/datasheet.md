# phologq datasheet

phologq converts the current of one photodiode, 3.4 pA to 40 nA, into an 8-bit logarithmic code
D = β ln(I / 3.4 pA) with β = 10 codes per neper, so one code is a 10.5 % step in light. The summing
node integrates the photocurrent on a 100 fF capacitor until it has collected 40 fC, and a quantizer
reads the trip time on a clock grid whose steps grow as e^(k/β), so the code is logarithmic without a
logarithmic circuit. It is a hard macro on IHP SG13G2 with a 5-bit production trim of the trip charge.

## Block diagram

```
 vrefin 0.9 V ─1 kΩ─► dac (rppd string, 5-bit vref tree) ─► vc 0.300 V, vref 0.704 V ± 60 mV
 pd ──► core: Cf 100 fF ─ two-stage OTA (PMOS in) ─ out ─► 3-stage comparator ─ trip ─► SR latch ─ hold
              └─ reset T-switch on (hold OR start) ─┘                        start (R, dominant) ─┘
 bias (beta multiplier, rppd, current-sensing start-up) ─► 1 µA to the OTA (filtered), 1 µA to the comparator
 clk, start, hold ─► quantizer (lead-in, code counter, N_k divider, hold synchronizer) ─► d[7:0], done
```

The analog macro (bias, string DAC, core) and the quantizer logic are delivered together. The macro
is drawn as one cell of 219.4 × 89 µm with every port on metal at its edge and a LEF abstract that
Magic writes from the same layout. The quantizer is delivered as SystemVerilog.

## Pins

| pin | direction | domain | description |
|---|---|---|---|
| vdd, vss | supply | | 1.08 V to 1.32 V |
| vrefin | in | analog | 0.9 V reference, the top of the string DAC (about 150 kΩ, 6 µA) |
| pd | in | analog | photodiode cathode, the integrator's summing node, held at vc (0.300 V) |
| clk | in | digital | F_pri, 9.51 MHz in use and 80.8 MHz during trim |
| start | in | digital, synchronous to clk | high resets the integrator and the logic, its fall starts the exposure |
| t4…t0 | in | static | trim code, t4 the most significant |
| hold | out of the macro, into the logic | asynchronous | set at the trip, cleared by start |
| d[7:0] | out | digital | the code, written once an exposure |
| done | out | digital | rises with the code |

On the macro, pd (TopMetal1) and vrefin (Metal2) are on the top edge, start, hold (Metal3) and t4…t0
(Metal2) on the bottom edge, and vdd and vss are Metal1 rails along the top and bottom edges. clk,
d[7:0] and done belong to the quantizer.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.08 | 1.20 | 1.32 | V |
| temperature | 0 | 27 | 70 | °C |
| vrefin | | 0.900 | | V |
| photocurrent | 3.4 p | | 40 n | A |
| photodiode capacitance on pd | | 50 | | fF |
| clk (F_pri) | | 9.51 | | MHz |
| clk during trim | | 80.8 | | MHz |
| start width | 270 | | | ns |

## Timing

clk runs at F_pri = 9.51 MHz (Tp = 105.17 ns) in use and at 8.5 × F_pri = 80.8 MHz (12.37 ns) during
trim. start is launched from a rising clk edge and must stay high across at least two rising edges
and for at least the minimum start width. Its fall starts the exposure, and the integrator's reset
opens about 1 ns later. The quantizer then waits W = 10 periods (a trip there reads full scale, 94),
after which code 93 − k holds for N_k = round(e^(k/β)) periods. hold rises asynchronously at the
trip, and done rises with d[7:0] two rising clk edges after the end of the trip's period. In the dark
the exposure ends after 111 863 periods (11.76 ms at 9.51 MHz) and done rises with d = 0. start
clears done, d and hold.

The minimum start width is the reset's settling of out to 1 mV from a trip at code 31 plus the
comparator's delay. It is longest at ss_cold, 0 °C: 254.3 ns of settling and 15.6 ns of delay, so
269.8 ns (233.7 ns at 70 °C), on the extracted macro. The startw bench converts after a start of
exactly that width and reads the same code as after a 0.4 µs start.

| clock | period | minimum start width |
|---|---|---|
| 9.51 MHz (in use) | 105.17 ns | 3 periods (315.5 ns) |
| 80.8 MHz (trim) | 12.37 ns | 22 periods (272.2 ns) |

A conversion lasts the trip time, 40 fC / I (10 µs at 4 nA, 1.0 µs at 40 nA, 11.76 ms at 3.4 pA), plus
up to three clock periods to done.

## Parameters

Every figure comes from one fresh-clone CI run, `signoff run` at commit 5234c77 on 2026-12-23,
except where the bench column names `make records`: those come from `make records` at commit
79faa46, the model with its parameters from block runs on the cells' schematics at each corner,
against conversions of the macro alone on the same schematics. The source column says where each
figure comes from:

- **extracted macro**: the capacitance-only extraction of the whole macro (bias, string DAC and core
  as one cell), in every bench that places the channel;
- **drawn cells**: the extractions of the cells that a block bench places on its own (the ota, the
  reset switch, the comparator, the bias block and the string DAC), or of one cell alone;
- **model**: phologq's model with its parameters from block runs on the cells' schematics;
- **schematic**: the cells' schematics.

Conditions: the corners are tt (1.2 V, 27 °C unless a temperature is given), ss_cold (slow devices,
1.08 V, worst-case passives) and ff_hot (fast devices, 1.32 V, best-case passives). Rows at 0 and
70 °C run at both. Typical is the tt corner.

| parameter | min | typ | max | unit | bench | conditions | source |
|---|---|---|---|---|---|---|---|
| code at 40 nA after trim (ideal 93.7) | 94 | 94 | 94 | LSB | channel | tt, ss_cold, ff_hot | extracted macro |
| code at 12 nA after trim (ideal 81.7) | 81 | 81 | 81 | LSB | channel | tt, ss_cold, ff_hot | extracted macro |
| code at 4 nA after trim (ideal 70.7) | 70 | 70 | 70 | LSB | channel | tt, ss_cold, ff_hot | extracted macro |
| largest code error, whole channel | | 0.703 | | LSB | channel | tt | extracted macro |
| code at 4 nA after a restart mid-ramp | 70 | 70 | 70 | LSB | channel | tt, ss_cold, ff_hot | extracted macro |
| trip charge after one trim at 27 °C | 39.81 | 40.10 to 40.25 | 40.25 | fC | tripq | every corner at 0 and 70 °C, 1.08 and 1.32 V | extracted macro |
| trip charge after trim, mismatch | 39.73 | | 40.19 | fC | tripq | tt, 6 samples at each temperature and supply | extracted macro |
| untrimmed trip charge (code 16), mismatch | 40.66 | | 41.21 | fC | tripq | tt, 6 samples at each temperature and supply | extracted macro |
| trim code | 4 | 14 | 25 | | tripq | ss_cold, tt, ff_hot, trimmed at 27 °C, 1.2 V | extracted macro |
| vref span, trim code 0 to 31 | 120.8 | 121.6 to 122.4 | 123.5 | mV | dacspan | every corner at 0 and 70 °C | drawn cells (DAC alone) |
| comparator delay, 0.4 V/µs ramp | 7.5 | 9.4 to 13.2 | 16.4 | ns | compdelay | every corner at 0 and 70 °C, codes 0 and 31 | extracted macro |
| comparator delay, extracted core alone | 12.5 | | 15.4 | ns | compdelay_core | every corner at 0 and 70 °C | drawn cells (core alone) |
| phase margin, integrating | 95.7 | 97.2 to 100.2 | 100.9 | deg | pm_int | every corner at 0 and 70 °C | drawn cells |
| phase margin, in reset | 74.4 | 80.5 to 82.2 | 85.8 | deg | pm_rst | every corner at 0 and 70 °C | drawn cells |
| bias start-up to 2 % | 0.23 | 0.29 to 0.31 | 1.01 | µs | startup | every corner at 0 and 70 °C, 1 µs and 10 ms ramps | drawn cells |
| bias start-up to 2 %, bias alone | 0.21 | 0.26 to 0.31 | 1.02 | µs | startup_bias | every corner at 0 and 70 °C, 1 µs and 10 ms ramps | drawn cells (bias alone) |
| noise at the comparator input, rms (estimate) | 0.385 | 0.412 | 0.446 | mV | noise | every corner at 70 °C | extracted macro |
| power, analog blocks and string | | 35.7 | | µW | power | tt | extracted macro |
| model code minus transistor code at 4 nA | 0 | 0 | 0 | LSB | model | tt, ss_cold, ff_hot | model against extracted macro |
| model against transistors, 34 pA to 340 nA | 0 | 0 | 0 | LSB | make records | tt, ss_cold and ff_hot, 18 points | model against schematic |
| model trip time minus the transistors', 4 nA to 340 nA | −0.85 | −0.20 to +1.16 | +11.73 | ns | make records | tt, ss_cold and ff_hot, 12 points | model against schematic |
| two-exposure span within ±2 LSB of ideal | 89.97 | 90.79 | 92.59 | dB | make records | ss_cold, tt and ff_hot | model |
| quantizer setup slack at 12 ns | | 8.15 | | ns | flow | slow and fast Liberty, 5 % derate | routed logic |
| quantizer hold slack | | 0.100 | | ns | flow | slow and fast Liberty, 5 % derate | routed logic |

The noise is an estimate from .noise plus reset kT/C, without the photocurrent's shot noise,
because ngspice has no periodic noise analysis. At ff_hot, 70 °C its terms are 0.319 mV (reset),
0.263 mV (integrating) and 0.167 mV (comparator), with 1 + Cp/Cf = 1.657. The stretch goal of
0.35 mV is not met. The untrimmed spread meets its stretch goal of ±5 %.

The routed quantizer is 280.6 µm square and filled with the kit's own fill. Route DRC, antenna and
the platform's DRC, density rules included, are clean.

## Curves

The transfer at F_pri after trim. The line is the model at tt, the open markers are the transistors
of `make records` at each corner and the crosses the whole channel with the logic in CI.

![transfer](datasheet_transfer.png)

Two exposures, the second at 8.5 × F_pri and shifted by β ln 8.5 = 21.4 codes, give one combined
code. It is the base exposure's code below full scale (94), and the short exposure's code plus 21.4
from there on. The span is the range of currents over which the combined code lies within ±2 LSB of β ln(I / 3.4 pA)
and the base exposure trips before its end. Its bottom is that end of the exposure at every corner.
At its top the integrator's lag and the comparator's delay, about 40 ns together, are three periods
of the short exposure's 12.37 ns clock, so its codes fall under the ideal line as the current rises.

| corner | bottom | top | span | combined code minus ideal at 340 nA |
|---|---|---|---|---|
| tt, 1.2 V, 27 °C | 3.357 pA | 116.3 nA | 90.8 dB | −3.73 LSB |
| ss_cold, 1.08 V, 0 °C | 3.340 pA | 105.2 nA | 90.0 dB | −6.73 LSB |
| ff_hot, 1.32 V, 70 °C | 3.334 pA | 142.0 nA | 92.6 dB | −2.73 LSB |

Each figure comes from `make records` at commit 79faa46, from the model with its parameters from the
block runs on the cells' schematics at that corner and trim code. At 170 nA and 340 nA the
transistors read the model's code at every corner (90 at tt, 87 at ss_cold and 91 at ff_hot at
340 nA). Above the top the short exposure's codes still rise, to its full scale at 777 nA at tt and
495 nA at ff_hot, while at ss_cold out slews and the codes barely rise above 340 nA. These currents
lie above the highest point checked against the transistors and are not given as a span.

![span](datasheet_span.png)

The trip charge after one trim at 27 °C, at each corner, temperature and supply (tripq in CI).

![trip charge](datasheet_tripq.png)

The drawn macro, 219.4 × 89 µm: the core at the top with pd and vrefin on the top edge, the string
DAC (the string with vc's filter, then the tap tree with vref's filter) and the bias block in one row
below it, start, hold and t4…t0 on the bottom edge.

![macro layout](channel_layout.png)

The drawn core, 206.5 × 36 µm: the reset switch with its latch and Cf, the ota, its Miller, output
and filter capacitors, and the comparator.

![core layout](core_layout.png)

`make datasheet` writes these curves from `make records` and the last `make test`, and the table of
every row's minimum, typical and maximum (`datasheet_values.md`).

## Trim

The trip charge is trimmed once, at 27 °C and 1.2 V, with 4 nA into `pd` and the clock at 80.8 MHz,
in three or four conversions. The set-up, the steps, the pass and fail limits and the retest are in
the document *phologq production trim*.
