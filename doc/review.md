# phologq — review table

Each finding of the review of the plan ("phologq — design review of the plan"), the test or run that
answers it here, and its state. The second table holds the cases of a second review of the plan (read
against the plan and the specification, nothing simulated there); each was checked here by the run named.
States: **met** (the run or test exists and passes), **open** (with the reason), **not built** (the part
that answers it does not exist yet; it stands in `signoff/pending`).

## First review (R1–R11)

| id | finding | answered by | state |
|---|---|---|---|
| R1 | comparator polarity left implicit | `spice/core.spice`: out on the comparator's inp, vref on inm, pd on the OTA's inverting input, vc on inp. `benches/tripq.py` fails a run whose trip rises before 0.9 of the trip time (`conversion.deck(watch_trip=True)`); the channel bench reads 94, 81, 70 | met at tt (channel bench); tripq at every corner in CI |
| R2 | no DC operating point when integrating | `benches/pm_int.sp` and `benches/noise.sp`: a bench-only inductor in series with 0.2 V across Cf, the latch started at hold = 0, and no figure unless 0.3 V < out < 0.7 V (pm_int also checks hold, start, pd at vc, no DC-path current). With 40 nA left on in pm_int, out rails and no figure is printed (scratch rerun of the deck) | met; the guard's railed case is a scratch run, not a committed test |
| R3 | bench photodiode shunt of 100 GΩ | every bench's photodiode is 50 fF in parallel with 10 TΩ (`phologq/conversion.py`, compdelay, power, noise, pm_int, pm_rst); the model carries the shunt's −0.03 pA, and `tests/test_model.py` shows a 100 GΩ shunt moving the low end by 6 to 7 codes | met; the model's full response (3.4 pA–40 nA) is recorded by `make records`; the transistor record at 34 pA (a 1.2 ms transient) was not run |
| R4 | trim sees T only through `done` | `phologq/trim.py` with T from done at 80.8 MHz less the two-edge latency; `tests/test_trim.py` shows the fine grid lands within a grid period of the best code over 90–110 fF, and the 9.51 MHz grid lands further off; the channel and tripq benches trim through the pins (`conversion.trim_through_pins`) | met |
| R5 | trim range off-centre for cmim corners | vref − vc = 404 mV at code 16 (`spice/dac.spice`, 403.99 mV at tt); `tests/test_trim.py` finds codes 26 and 6 for 90.1 and 110 fF, five codes or more from either end; tripq prints trim_code at each point and logs its distance from both ends | met |
| R6 | comparator common mode at the trim extremes | `benches/compdelay.sp` runs codes 0 and 31 side by side and prints the worse | met: delay_ns within 20 ns at every corner at 0 and 70 °C |
| R7 | noise sum left terms out | `benches/noise.sp` prints the reset, integrating and comparator terms and their sum, labelled an estimate; vc and vref noise enter through the real dac | open: the sum misses 0.5 mV (signoff/pending) |
| R8 | CI time of trim walks | the trim makes three or four conversions (`tests/test_trim.py`), the first two side by side; `.ci/run` prints its wall time | met for the trim (three or four conversions); CI's wall time is 3141 s at the last fresh-clone run, over the 30-minute aim (signoff/pending, ci_time) |
| R9 | comparator delay bench cannot reach `out` | compdelay drives 40 nA into pd (0.4 V/µs at out by construction) and probes out as an inner net | met on the schematic; `out` labelled in the layout waits for the layout |
| R10 | exposure 12.09 ms against 11.8 ms | `phologq/nk_table.py` cuts code 0's step to 7 867 periods (111 863 in all); `benches/logic.py` checks done at 111 863 + 2 edges in the dark | met |
| R11 | restart and the range ends in the model | (a) `spice/resetsw.spice`: R (start) dominates S; the channel bench's restart case (code_restart, a project row: 70 ± 2). (b) `phologq/model.py` carries t_lag = (1 + Cp/Cf)/ω_u from its own OTA run; `make records` compares model and transistors at 40 nA and, at 8.5 × F_pri, 340 nA | (a) met; (b) built: 40 nA agrees (94 and 94, tt); at 340 nA the model reads 92 and the transistors 90 (tt, a record, not a row): at 3.4 V/µs the OTA's first stage leaves its linear range and the lag exceeds the linear term; open |

## Second review of the plan (S1–S4)

| id | case | answered by | state |
|---|---|---|---|
| S1 | a start pulse that meets only its analog minimum can be missed or half-seen by the logic | start is a synchronous input (the header of `rtl/channel_logic.sv`, `phologq/coderule.py`, README's interface table): launched from a rising clk edge, high across at least two rising edges; the flow's SDC times it against clk (input delay 20 % of the period) with setup and hold slack met at both corners; the logic bench starts every exposure with the shortest allowed pulse and restarts mid-exposure | fixed in the logic and the SDC; the datasheet's statement of it is not written yet |
| S2 | the reset noise term measured v(out), missing most of the retained charge | `benches/noise.sp` integrates v(out) − k·v(pd) in the reset state, with k = 1 + Cp/Cf measured in the same deck (out over pd while integrating, with vc driven at 10 kHz), through a bench-only controlled source | fixed (k = 1.64 at tt, 1.57 at ss_cold, 1.73 at ff_hot, 70 °C; CI's signoff run) |
| S3 | the noise bench biased the comparator far from its trip point | `benches/noise.sp` adds a comparator at its decision point (inp = inm = 0.704 V, first stage linear), its first-stage output noise referred to its input and integrated to 20.8 MHz, in the sum | fixed |
| S4 | the model-agreement row passes any negative error | `benches/model.py` prints err_lsb = \|model code − transistor code\|; `tests/test_model.py` tests it with errors of both signs | fixed |
