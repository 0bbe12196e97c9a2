phologq design review
=====================

We keep one table for every finding of the reviews of the plan: the first review (R1 to R11), the
second review's cases on the logic and the noise bench (S1 to S4), the second round read against
the landed design (D1 to D11), and the third round on the whole macro and the 16-pixel column (E1 to
E13, with C1 to C3 for design choices of that work that change the plan), and the fourth round on
the modes and the drawn macro (F1 to F10), and T1, a fault of the production trim found in the
landed macro. Each row gives the failing case, its severity, the fix or the reason
for none, and the test or run that covers it. A row whose part is not built yet says so, and the part
stands in the pending list of the sign-off.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 28 30

   * - id
     - severity
     - failing case
     - fix or reason
     - test or run
   * - R1
     - serious
     - With vref on the comparator's non-inverting input, trip is high at the reset's release and
       every code reads 94.
     - out drives the comparator's inp and vref its inm; pd is the ota's inverting input and vc its
       non-inverting one.
     - The channel bench reads 94, 81 and 70; the trip-charge bench fails any run whose trip rises
       before 0.9 of the trip time.
   * - R2
     - serious
     - Integrating mode has no DC path through Cf, so the ota rails and the phase margin and noise are
       taken about a railed stage.
     - A bench-only DC path across Cf, open at the analysis frequencies; no figure unless
       0.3 V < out < 0.7 V.
     - pm_int and noise; tests/test_bench_guards.py runs both decks off their point and requires no
       figure.
   * - R3
     - serious
     - A 100 GOhm photodiode shunt is a 3 pA dark current, and 3.4 pA reads about 6 LSB high.
     - The bench photodiode is 50 fF in parallel with 10 TOhm (0.03 pA); the model carries it.
     - Every bench's photodiode; tests/test_model.py moves the low end by 6 to 7 codes with 100 GOhm.
   * - R4
     - serious
     - The trim sees T only through done, on the 105 ns grid, wider than one trim step.
     - The trim clocks the logic at 80.8 MHz and subtracts the synchronizer's latency; benches trim
       through the pins.
     - tests/test_trim.py on both grids; the channel bench trims with the logic in the loop; the
       trip-charge and model benches put hold on the same grid through the code rule.
   * - R5
     - serious
     - The trim range is off centre for the cmim corners, and cap bcs saturates the trim.
     - vref - vc is 404 mV at code 16, so cap wcs needs code 5.6 and cap bcs 26.2.
     - tests/test_trim.py; the trim_margin row (at least 3 codes from either end at every corner
       point and mismatch sample).
   * - R6
     - serious
     - At the trim extremes the comparator's pair loses tail headroom at ss, 1.08 V, 0 C.
     - The pair is sized at vref 0.642 V.
     - compdelay at codes 0 and 31, on the schematic channel and on the drawn core.
   * - R7
     - serious
     - The noise sum left out the reset term's size, vc's gain and the ota's noise sampled at reset.
     - Reset term from a .noise of the reset state, band from 13.5 Hz, each term printed.
     - The noise bench prints each term and the sum.
   * - R8
     - serious
     - A trim walk in each of the trim benches puts CI past 30 minutes.
     - Two measurements, interpolation, the neighbour: three or four conversions.
     - tests/test_trim.py; .ci/run prints its wall and CPU time.
   * - R9
     - minor
     - The comparator's delay bench cannot drive out, and an unlabelled out cannot be probed after
       extraction.
     - 40 nA into pd ramps out at 0.4 V/us; out is labelled in the core's layout.
     - compdelay on the schematic; comp_delay_extracted on the drawn core.
   * - R10
     - minor
     - round(e^9.3) periods for code 0 make the exposure 12.09 ms.
     - Code 0's step is cut at T_max (111 863 periods) in the table, the RTL and the model.
     - The logic bench checks done at 111 863 periods in the dark.
   * - R11
     - serious
     - A short start mid-ramp leaves the integrator unsettled, and the model lacks the integrator's
       lag.
     - R dominates S; the minimum start width comes from the measured reset settling; t_lag is in the
       model.
     - code_restart and start_width rows; the model's agreement row; make records at 340 nA (the
       large-signal lag is D10).

Second review: the logic and the noise bench
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 28 30

   * - id
     - severity
     - failing case
     - fix or reason
     - test or run
   * - S1
     - serious
     - A start pulse that meets only its analog minimum can be missed or half-seen by the logic.
     - start is synchronous, launched from a rising clk edge and high across at least two of them;
       the SDC times it against clk.
     - flow_setup and flow_hold; the logic bench drives the shortest allowed pulse and a restart.
   * - S2
     - serious
     - The reset term measured v(out) and missed most of the retained charge.
     - The reset term is v(out) - k v(pd), with k = 1 + Cp/Cf measured in the same deck.
     - The noise bench.
   * - S3
     - minor
     - The noise bench biased the comparator far from its trip point.
     - A comparator at its decision point, inp = inm = 0.704 V.
     - The noise bench.
   * - S4
     - serious
     - The model-agreement row passed any negative error.
     - err_lsb is the absolute difference.
     - tests/test_model.py with errors of both signs.

Second round: the landed design
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 28 30

   * - id
     - severity
     - failing case
     - fix or reason
     - test or run
   * - D1
     - serious
     - CI took 3141 s on 8 cores, 2450 s of it the trip-charge bench, and would pass CI's two hours
       on 2 cores.
     - The trip-charge bench trims on the analog macro, with T from hold put on the 80.8 MHz grid by
       the code rule, every conversion of a point on one die, at a 5 ns largest step chosen against a
       2 ns reference.
     - make stepcheck (within 0.004 % of the reference at every corner); .ci/run prints wall and CPU
       time: 1465 s and 8468 s in a fresh clone on 8 cores, with the drawn core (budgets 1800 s and
       9000 s).
   * - D2
     - serious
     - The k channel was driven through 1 uF, which the transient operating point cannot charge, so
       vc and pd sat near 0 V and k read 1.73 at ff_hot.
     - The AC rides on the channel's own reference source, so vc moves and its DC point does not;
       the operating point is guarded, in the noise deck and in the model's integrating block run.
     - tests/test_bench_guards.py puts the 1 uF back and requires no figure; k at tt, ss_cold and
       ff_hot went from 1.64, 1.57 and 1.73 to 1.626, 1.569 and 1.699 (schematic); 1.586, 1.536 and
       1.650 on the drawn cells.
   * - D3
     - serious
     - The noise row missed (0.526 mV at ff_hot, 70 C), and its comparator term used a fixed band.
     - The comparator's band is 1/(4 t_d) with t_d measured in the deck at this corner. The ota's
       mirror gates are low-pass filtered, its tail doubled to 8 uA with Cc at 1.2 pF and CL at
       0.6 pF, and a 2 x 2 um cmim sets the comparator's first-stage band.
     - The noise row: 0.426 mV at ff_hot, 70 C on the drawn cells (0.470 on the cells' schematics,
       which no longer carry wire-load estimates); every attempt stands in the design notes.
   * - D4
     - serious
     - Trim candidates measured side by side are different dies under mismatch.
     - Every conversion of one point is the same deck but for the trim sources: one die.
     - tests/test_conversion.py checks that trim decks differ only there; trip_charge_mm.
   * - D5
     - serious
     - One flat extracted core removes five benches, and .ic on an inner node is only a warning.
     - Each block is drawn as its own cell; latch states are set by a start pulse; the run wrapper
       fails on an initial condition or nodeset on a missing node.
     - tests/test_spice.py; every locked row runs on the drawn cells (signoff/phologq.toml lists
       each drawn cell with its layout, and the core, so channel-level benches see the core's own
       extraction).
   * - D6
     - serious
     - The drawn core's row cannot run on undrawn blocks.
     - The core's bench feeds it from NMOS mirrors at the bias block's lowest output and from the
       string's source resistance with the filter capacitors.
     - comp_delay_extracted in the core's configuration: 15.4 ns at ss_cold, 0 C.
   * - D7
     - serious
     - On the 1 ms ramp at 70 C the capacitor kick never acts, and the bias starts from leakage.
     - A start-up that senses the multiplier's current and injects until it flows.
     - The startup bench from the zero-current state with the supply up and after 1 us and 10 ms
       ramps, printing the start-up's own current (15 to 39 uA at the release, under 0.06 uA once
       running); without the start-up a scratch copy gives no figure at ss_cold, 0 C.
   * - D8
     - minor
     - The minimum start width was stated in clock edges, 24.8 ns at 80.8 MHz against about 190 ns of
       reset settling.
     - The width in time is the larger of two clock periods and the reset's settling plus the
       comparator's delay, measured at ss_cold and code 31.
     - The start_width row: a conversion after a trip whose start lasts exactly that width reads the
       code of a 0.4 us start (286 ns at ss_cold on the drawn cells, stated in the README's pin
       table).
   * - D9
     - minor
     - The review table had no severity and stood apart from the specification's place for it.
     - This table.
     - None needed.
   * - D10
     - serious
     - At 340 nA and 80.8 MHz the model reads 92 and the transistors 90.
     - The model steps the integrator's two equations with the input pair's tanh law, so the lag
       grows on a steep ramp and out slews at SR. SR is fitted to the ramp time of a block run with
       340 nA flowing, and the comparator's delay is measured on a 3.4 V/us ramp as well.
     - make records at tt and ss_cold: model against transistors at 34 pA, 400 pA, 4 nA, 40 nA and,
       at 8.5 x F_pri, 170 nA and 340 nA (D11's circuit: 90 and 90 at tt, 87 and 87 at ss_cold at
       340 nA). The model_agree row at every corner.
   * - D11
     - serious
     - Found while D10 was worked: at 340 nA and 80.8 MHz the transistors read 82 at tt and 77 at
       ss_cold (ideal 93.7). out must rise at 3.4 V/us into CL + Cc (about 1.9 pF), and the ota's
       3 uA second stage slewed at 1.5 V/us, so the top of the 100 dB span was lost.
     - The second stage runs at 8 uA (eight load fingers). M5 keeps its size, because a wider M5
       put its gate on x1 behind Rz and cut the reset phase margin to 23 deg at ff. Rz goes from 80 to
       56 um to restore the reset margin. Power is 35.7 uW at tt (limit 40, budget 30).
     - Every row at every corner in CI; make crossings; make records at 170 and 340 nA. The top
       of the short exposure now reads 90 at tt and 87 at ss_cold.

Third round: the whole macro and the column
-------------------------------------------

E1 to E4 concern the 16-pixel column, which is built on the cells' extractions and not drawn yet. E7
concerns the short-exposure mode, which is not built and stands in the pending list. "CI" below is
the fresh-clone CI run at commit 5234c77 for E5 to E13, and the column's rows come from the CI run
named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 28 30

   * - id
     - severity
     - failing case
     - fix or reason
     - test or run
   * - E1
     - serious
     - Only the selected pixel's done reaches a pin, so trimming a column through sel takes 48 to 64
       column conversions.
     - In trim mode each pixel captures a 12-bit count of clk periods at its synchronized hold
       (a trip in period n reads n + 1, saturating at 4095), read through sel after the conversion,
       so the whole column trims in three or four column conversions.
     - column_logic_bench (CI: counts checked against the code rule at 80.8 MHz, up to saturation);
       the column's trim through the logic's pins in make column.
   * - E2
     - serious
     - With start as the only reset, the trim chain is either unknown after reset or cleared by every
       exposure.
     - The chain and its parallel copy are cleared by rst_n alone and written by tck, tdi and tload;
       start never touches them. rst_n also resets the quantizer and every pixel's register.
     - column_logic_bench (the chain loaded and read back through tdo, start never touching the
       trims) and column_logic_reset (every output bit known after rst_n), both in CI; the planted
       fault column_trim_one_bit_high is caught by the bench.
   * - E3
     - serious
     - The column trims under its own crosstalk: the last pixel to trip sees 8 to 30 mV on out.
     - Each pixel's core takes vc from its own 2 pF behind about 200 kOhm (design choice C2), so a
       trip's kick stays in its own pixel. On the shared vc fifteen trips 60 ns before a victim
       moved its trip charge by 2.02 % (extracted cells, tt); with the isolation by 0.091 % at most
       over 100 and 60 ns and the three corners. Each pixel has an enable bit, so a trim can still run
       pixels apart.
     - column_xtalk and column_xtalk_60 in signoff/phologq.toml (CI, the slice of the column at tt,
       ss_cold and ff_hot); the lead swept from 10 to 400 ns in the design notes; the column's trim
       and trip-charge records (make column).
   * - E4
     - serious
     - A 16-pixel column in CI breaks the wall and CPU budgets.
     - CI keeps the column logic's bench, reset test and flow and a transistor slice of the column
       (xtalk: the whole column's analog side at 40 nA, three transients a corner, about 200 CPU-s
       each corner). The 16-pixel trim, currents, trip charges and victim runs are make column and
       make column-corners, with recorded results. The noise deck's two single-point ac analyses
       became one and its operating-point guards run first, which took about 130 CPU-s out of CI.
     - .ci/run's printed wall and CPU times (README); the column records (make column).
   * - E5
     - serious
     - Both circuit faults patched only spice/bias.spice; once the bias is drawn, compdelay and power
       simulate its extraction, so the comparator's slip left comp_delay at 16.4 ns (a copy with the
       slip in the schematic alone: 16.398 ns at ss_cold, 0 C).
     - Each patch writes its slip into spice/bias.spice and layout/bias.tcl alike (one line each) and
       its fault entry rebuilds with make layout. Both patched cells stay DRC- and LVS-clean.
     - The faults check of signoff/phologq.toml on the drawn macro (CI): comp_delay 46.2 ns at
       ss_cold, 0 C (limit 20) and power 54.6 uW at tt (limit 40).
   * - E6
     - minor
     - The command benches did not list the channel, and the conversion code included
       spice/channel.spice when a level was missing, so their figures would leave the macro's wiring
       out while being labelled extracted.
     - The command benches list the channel; under signoff a level missing from signoff's netlist
       fails the run instead of including its schematic. Core nets are named as the channel's
       extraction names them (xcore_out).
     - tests/test_conversion.py (a missing level under signoff raises, an extracted channel needs no
       level, the core's out follows the extraction); channel, tripq, startw and model in CI.
   * - E7
     - minor
     - The short exposure's latency compensation had the wrong sign.
     - Not built yet. The lead-in is lengthened by the latency, measured per die.
     - The mode's records, when built.
   * - E8
     - minor
     - The DAC's row was called locked.
     - The span and step rows are the project's own, in signoff/dac.toml, which includes no locked
       limits; signoff notes that and passes its lock check.
     - signoff run signoff/dac.toml in CI: SIGNOFF PASS, worst span 120.83 mV at ss_cold, 70 C, no
       step of zero or less at any corner at 0 and 70 C.
   * - E9
     - minor
     - The startup bench loads the bias with the real ota and comparator, so a configuration that
       lists only the bias fails on unknown subcircuits.
     - benches/startup_bias.sp runs the bias alone, each output into bench copies of the input it
       feeds (the ota's XM0 with its gate filter and mirror gates, the comparator's XMP0 and XMP1's
       gate). The start-up current is read by bench replicas at the extracted nodes.
     - startup_extracted in signoff/bias.toml (CI): 1.02 us at ss_cold, 0 C (limit 10).
   * - E10
     - minor
     - vc ran on Metal2 under start, hold and trip inside the core (0.127 fF to them together in the
       core's extraction), which the column's shared vc would add up over sixteen pixels.
     - vc now enters the core from its bottom edge, right of trip's riser. start and hold leave by
       the left edge, and where vc passes under the trip track, trip hops to Metal4 over a Metal3 vss
       shield. In the macro vc and vref run between vss wires over a vss plate and cross no digital
       wire.
     - signoff extract of the core: vc to trip 0.023 fF, to start and hold none. In the macro's
       extraction (signoff run signoff/channel.toml) vc couples 0.077 fF to start, hold and trip
       together.
       The column slice simulates the drawn core in each pixel (column_xtalk).
   * - E11
     - minor
     - One dac cell held the string, one tree and both filters, while the column needs one string
       and sixteen trees.
     - The string with vc's filter and the tree with vref's filter are cells of their own, each
       40 um tall; dac places them side by side with the taps on Metal4 across the joint.
     - DRC and LVS of dac_string, dac_tree and dac in signoff/dac.toml and signoff/channel.toml. The
       column's layout is not built.
   * - E12
     - serious
     - At ff_hot the model tripped 11.4 ns early at 4 nA, 11.6 ns at 40 nA and 11.2 ns at 170 nA (86
       against 85); 13 to 14 ns at tt and ss_cold; SR at 340 nA carried the same delay.
     - The lag behind a ramp is set by gm/Cc and the pair's differential capacitance at pd, not by the
       open-loop crossing (lifted by the Rz-Cc zero) and the vc-driven Cp. The model's lag is
       (1 + Cp/Cf)/omega_u + t_x, with t_x from its own 40 nA block run (14.30, 13.93 and 11.62 ns at
       tt, ss_cold and ff_hot); SR is fitted after it (4.43, 1.84, 7.46 V/us).
     - make records at 79faa46 at tt, ss_cold and ff_hot: 18 points, every code the transistors'
       own, trip times within 1.2 ns from 4 nA up but +11.7 ns at 170 nA at ss_cold (open, design
       notes); model_agree at each corner; tests/test_model.py.
   * - E13
     - minor
     - At 340 nA in the short exposure the codes lie 2.7 (ff_hot), 3.7 (tt) and 6.7 (ss_cold) LSB
       under ideal, while the span was given where codes stop rising.
     - The records and the datasheet give, for each corner, the span over which the combined code is
       within +-2 LSB of ideal: 90.79 dB (tt), 89.97 dB (ss_cold), 92.59 dB (ff_hot).
     - make records at 79faa46 (span_summary_*.csv); tests/test_model.py, tests/test_datasheet.py.
   * - C1
     - minor
     - With every string bar 1 um wide, a 3.9 mV step gave a span of 119.4 mV at res wcs, 70 C, under
       the trim's 120 mV: a short step bar's heads are a tenth of its resistance and move unlike the
       sheet.
     - The step is 3.94 mV (2.30 um bars), so vref = 0.704 V + (code - 16) x 3.94 mV; the trim range
       grows by 1 %.
     - vref_span in signoff/dac.toml (CI).
   * - C2
     - serious
     - Sixteen cores on the string's one vc filter: fifteen trips lift vc by about 15 mV within
       10 ns and undershoot by 1.3 mV, a doublet, so a victim's trip charge moves by -2.02 % when they
       trip 60 ns before it and by +0.69 % at 150 ns (extracted cells, tt).
     - vc is isolated per pixel: the shared vc reaches each core through about 200 kOhm of rhigh into
       the pixel's own 2 pF (0.4 us), in spice/pixel.spice. The resistor carries no DC current. The
       noise estimate moves by 0.003 mV (schematic, ff_hot, 70 C), and the isolation adds 2 pF of MIM
       to each pixel.
     - column_xtalk and column_xtalk_60 (CI); the lead sweep before and after in the design notes.
   * - C3
     - minor
     - A gate voltage sent up the column to per-pixel NMOS mirrors would turn each 1 mV of vss drop
       into about 3 % of bias current, with about 0.42 mA flowing in the column's rails.
     - Currents are distributed: the bias block's two outputs are folded into one NMOS diode each, and
       all 32 sinks sit beside it at the column's foot (spice/column_bias.spice), so the pixels' vss
       drop moves no bias current. Each sink is cascoded so that its drain sits at its diode's Vds;
       without the cascodes the sinks gave 1.111 uA of the block's 0.969 uA. The fold costs 4 uA.
     - The column slice and the 16-pixel records simulate the fold with the drawn bias block.


Fourth round: the modes and the drawn macro
-------------------------------------------

F1 to F7 and F10 concern the modes and the core's revision, which are not built yet; they stand in
the pending list with F8.

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 28 30

   * - id
     - severity
     - failing case
     - fix or reason
     - test or run
   * - F1
     - serious
     - With N_k = round(e^(k/20)) the fine table reads -1.9 LSB near 27 nA from its own rounding and
       -2.3 to -2.7 LSB with the analog latency, while rows at 40, 12 and 4 nA would pass.
     - Not built yet. Each step's end at the period nearest T_min e^((k+1)/20) plus one period, and
       rows also at the top decade's two worst currents.
     - The fine mode's rows, when built.
   * - F2
     - serious
     - One lat from 340 nA over-compensates ss_cold below it, where the ota slews.
     - Not built yet. lat from the mean of L at 170 and 340 nA; rows at 40, 170, 240 and 340 nA; the
       ota's fast setting for the slew.
     - The short exposure's rows, when built.
   * - F3
     - serious
     - A 3 uA second stage with Rz kept loses the reset phase margin (18 to 62 deg at ff_hot).
     - Not built yet. Rz switched with the leg.
     - lp's phase-margin rows, with the core's revision.
   * - F4
     - minor
     - lat measured at the corner's own temperature, which production never runs.
     - Not built yet. lat measured at 27 C and 1.2 V on the corner's process.
     - The short exposure's rows, when built.
   * - F5
     - minor
     - The low-power row had no margin.
     - Not built yet. The row is the saving, at least 5 uW.
     - lp's power row, when built.
   * - F6
     - minor
     - lp at the bias would kick the shared, filtered gate node of the tail.
     - Not built yet. A switched leg in each ota, and a start at least 2 us after a change.
     - The first conversion after an lp change, when built.
   * - F7
     - minor
     - A mode pin changed near start's last sampled edge loads a mix of two tables.
     - Not built yet. Mode pins stable from one period before start falls.
     - The logic bench, changing pins while start is high, when the modes are built.
   * - F8
     - minor
     - The datasheet gives power at tt only, while ff_hot draws 54.7 uW.
     - Not answered yet: the datasheet's electrical table still gives power at tt.
     - The datasheet, when the power bench runs at each corner's own point.
   * - F9
     - minor
     - Fifteen kicks on one shared vc filter give about -3.6 mV at 100 ns and move a victim's out by
       about 6 mV, two to three times the column's budget.
     - vc isolated per pixel (C2). The slice measured the shared vc at +0.12 % at 100 ns and -2.02 %
       at 60 ns, the isolated one at 0.091 % at most.
     - column_xtalk and column_xtalk_60 (CI); the design notes' lead sweep.
   * - F10
     - minor
     - Under mismatch at ss_cold the trim code's margin reaches 3 codes, the row's limit.
     - Not built yet. The range centred one code higher with the core's revision.
     - The trim-margin rows, with the core's revision.


Production trim
---------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 28 30

   * - id
     - severity
     - failing case
     - fix or reason
     - test or run
   * - T1
     - serious
     - At the slow process, code 24's done comes 12.16 us after start falls, past the 12 us wait: no
       trim code.
     - A 14 us wait, over code 31 at the slow process under mismatch.
     - The trim_wait row at every corner; tests/test_conversion.py.
