# phologq — design notes

One entry for each design failure met on the way: what failed, its cause, the fix, and the run
that showed it. "Scratch" runs are exploratory decks kept outside the project; runs named by
command are the project's own benches. The sections from "The channel" on are from the first cut
(schematic, 2026-12-22). The first two sections answer the third design review: the whole macro
drawn (E5 to E11), then the model (E12, E13). The next two are from 2026-12-23: the top of the span
with the model's large-signal lag, then the work on the corners, CI's time and the drawn core. Each
figure there says whether it comes from the schematic or the extraction. The newest section, the
production trim's wait, comes first, then the 16-pixel column.

## The production trim's wait

- **A slow die gave no trim code.** What failed: once the trim through the pins treated a `done`
  later than the procedure's 12 us wait as a missing measurement, as the tester does, the channel
  bench at ss_cold stopped at the second probe: code 24's done came 12.1605 us after start's fall
  (hold 12.1313 us), on the extracted macro at 27 C and 1.2 V on the slow process (`signoff sim
  signoff/phologq.toml channel --corner ss_cold` at 40278db). Cause: the wait was shorter than the
  range that the trim measures. With Cf at its worst-case end T rises about 108 ns a code, so a die
  that trims to code 4 has T(24) near 12.16 us and T(31) near 12.9 us, and at any process a die
  whose trim lands on code 0 asks for code 24 at about 12.9 us. The benches had missed it because
  their trim ran each conversion for Q_MAX/I plus 24 periods and took any done. Fix: the wait is
  14 us; the circuit, the steps and the limits are unchanged. Runs: a scratch bench under `signoff
  sim` at 40278db, one conversion a code at the trim's set-up on the extracted macro. With the
  quantizer RTL in the loop, code 31's done came 11.765, 12.915 and 10.602 us after start's fall
  on the processes of tt, ss_cold and ff_hot (code 24: 11.072, 12.161 and 9.971 us). Over 100
  mismatch samples on ss_cold's process, done put on the grid by the code rule, code 31 gave
  12.741 to 13.087 us (mean 12.918 us, sigma 71.5 ns; 12.914 us without mismatch). With the 14 us
  wait the same channel command trims ss_cold's process to code 4 in four conversions (8, 24, 4,
  5), its longest done 12.1605 us at code 24, and reads 94, 81 and 70.

## The 16-pixel column

- **Fifteen trips on the shared vc.** What failed: with every core's vc on the string's one filter,
  a victim at 40 nA whose fifteen neighbours tripped 84 ns before it tripped 15 ns early, -1.43 % of
  its trip charge against the 0.5 % budget (scratch deck on the cells' schematics at tt, ideal 1 uA
  bias sinks). vc jumped +15 mV within 10 ns of the trips, fell back within about 70 ns and
  undershot by 1.3 mV. Cause: the reset closes at each trip and the T-switch's short of Cf lifts pd
  by about 0.2 V. The ota's input pair carries that step through its tail into its other gate, vc,
  and back out as the ota pulls pd down again, so each trip puts a doublet of about 2.5 fC on the
  shared node (15 mV on 2.5 pF from fifteen trips). The T-switch's tie to vc is already off when vc
  peaks. The victim's out follows vc by 1 + Cp/Cf. Fix: each pixel's core takes vc from its own 2 pF (two
  22.8 x 30 um MIMs, as vref's filter) behind about 200 kOhm of rhigh (0.4 us). A kick then charges
  the pixel's own capacitor, and the doublet is over before much of it passes the resistor, so the
  shared node barely moves and each victim filters what does reach it once more. The resistor
  carries no DC current (thick-oxide gates, the open tie switch), so its spread and temperature
  coefficient only move the time constant. Run: the slice of the column on the extracted cells (the
  xtalk bench), with the aggressors' lead swept in scratch copies at tt. The shared vc was a scratch
  copy of spice/pixel.spice without the isolation.

  | lead (ns) | 10 | 20-30 | 40-60 | 100 | 150 | 250 | 400 |
  |---|---|---|---|---|---|---|---|
  | shared vc, trip charge change | -0.05 % | -0.97 % | -2.02 % | +0.12 % | +0.69 % | +0.38 % | +0.07 % |
  | isolated vc | +0.09 % | +0.06 % | +0.01 % | -0.03 % | -0.05 % | -0.04 % | -0.03 % |

  The lead is set from the victim's dark trip time. With the shared vc the victim's own trip moves,
  so the measured leads of the columns "20-30" and "40-60" were 20 and 39 ns there, against 30 and
  60 ns with the isolation. `signoff sim signoff/phologq.toml xtalk` at the three corners on the
  isolated column: 0.026 % and 0.014 % at tt (100 and 60 ns), 0.019 % and 0.045 % at ss_cold,
  0.091 % and 0.062 % at ff_hot. The shared vc read 0.116 % and 2.02 % at tt.
- **A crosstalk row at 100 ns alone passed the shared vc.** The kick's doublet crosses zero near
  100 ns at tt, so the shared vc read +0.12 % there, inside the 0.5 % budget. A third run that spread
  the fifteen trips evenly over 20-300 ns before the victim, as a trim spreads them, read +0.0005 %,
  because the doublet integrates to nothing over the spread. Neither run tells the two designs apart.
  Fix: the slice's third run puts all fifteen trips 60 ns before the victim, on the doublet's negative
  lobe, with a row of its own at 0.5 % (column_xtalk_60). The trim's spread of +-160 ns includes that
  lead. Run: the xtalk bench on both designs at tt (scratch copy for the shared vc).
- **The slice's figures were lost between its runs.** What failed: the slice's first transient
  measured the victim's dark trip, and after the second `tran` the deck's arithmetic on it reported
  "vector tvq is not available". Cause: each analysis opens a new plot, and `let` vectors belong to
  the plot that was current. Fix: the figures of earlier runs are kept in control variables (`set
  tvq = $&tvq`). Run: `signoff sim signoff/phologq.toml xtalk --corner tt`.
- **The isolation's noise.** Each pixel's vc now carries its own kT/C, about 0.05 mV at 70 C and
  cap bcs. On the cells' schematics at ff_hot, 70 C (the noise deck with a scratch copy of the
  channel whose core takes vc through the pixel's 200 kOhm and 2 pF) the estimate moves from 0.4883
  to 0.4911 mV: the reset term from 0.3329 to 0.3335 mV and the integrating term from 0.2806 to
  0.2847 mV. The single channel's own noise row is unchanged, since its macro keeps its vc.
- **Sixteen bias currents from one multiplier.** The bias block's two outputs are 1 uA NMOS sinks.
  The column folds each through a PMOS diode and copy into an NMOS diode, and the sixteen sinks of
  each group sit beside that diode at the column's foot (spice/column_bias.spice). Each current then
  runs to its pixel, so the static vss drop along the column (about 0.38 mA of pixel current) moves
  no bias current. A gate voltage sent up the column would have needed the drop between the bias and
  the farthest pixel under 0.5 mV.
- **The fold's sinks ran 11 % high.** What failed: the 16-pixel column drew 531 uW at tt against the
  0.5 mW budget (make column, first run). Cause: the fold's NMOS diode sat at Vds = 0.31 V while its
  sixteen sinks' drains sat at the pixels' diode voltage, 0.71 V, and in weak inversion with l = 4 um
  the sinks then copied 1.111 uA of the diode's 0.985 uA. Every pixel ran its ota and comparator
  11 % above the currents that the channel's rows were met at (the bias block gives 0.969 uA). Fix:
  each sink is cascoded by a copy of itself whose gate comes from a second diode stacked on the
  reference, so every sink's own drain sits at the reference's 0.31 V. The sinks give 0.972 uA at tt
  and 0.680 uA at ss_cold, 1.08 V, 0 C (block 0.690 uA), where the cascode keeps 0.23 V across it. A
  pixel draws 23.75 uA instead of 27.07 uA, and the column 468 uW. The fold costs 4 uA. Run: a
  scratch copy of the slice's deck with ammeters on pixel 0's supply and bias lines and on the fold,
  at tt and ss_cold; the xtalk bench at the three corners after the fix (worst 0.087 %).

## The 16-pixel column's runs

The column bench (`benches/column.toml`, bench `column16`, run by `make column` and `make
column-corners`) simulates the extracted core, tree, string and bias under the schematic pixel,
column bias and column, with the column logic in the loop through d_cosim. Its records (tt and
ff_hot from c108bfa, ss_cold from 2209771, nominal devices, no mismatch sample) give:

| figure | tt | ss_cold | ff_hot | row |
|---|---|---|---|---|
| trim code, every pixel | 14 | SSCODE | 25 | |
| worst code error, 16 currents (LSB) | −1.12 | SSERR | −1.12 | ≤ 2, met |
| trip charge at 4 nA, dark neighbours (fC) | 40.13 | SSQ | 39.99 | 39.2 to 40.8, met |
| victim's change, aggressors 100 ns ahead (%) | −0.096 | SSDQ | −0.188 | ≤ 0.5, met |
| victim's change, aggressors 60 ns ahead (%) | −0.048 | SSDQ60 | −0.132 | ≤ 0.5, met |
| column power (µW) | 531.1 | SSP | 868.8 | ≤ 500 at tt, missed |

Without mismatch the sixteen pixels differ only in their bias lines' wiring, and every pixel read the
same count, code and charge to the printed digits. The aggressors' currents place their trips 100 ns
and 60 ns before the victim's dark-neighbour trip, and the victim's own earlier trip leaves measured
leads of 89.8 and 54.6 ns at tt and 81.0 and 46.6 ns at ff_hot.

- **Wide ports stop the co-simulation.** What failed: a logic-only column deck stopped advancing at
  the trim chain's load (scratch). Cause: ngspice's Icarus shim keeps one 32-bit value a port, so
  column_logic's 110-bit output lost its bits from 32 up, and a change in bits 14 to 31 (110 mod 32
  is 14) never cleared in the shim's output loop. Fix: `benches/column_cosim.sv` wraps the logic with
  its outputs in ports of at most 32 bits, MSB first, so that d_cosim's node list stays vout's. Run:
  the logic-only deck read back every pixel's trim, start and count at both clocks (scratch), and
  the Icarus test in `tests/test_column.py`.
- **Analog clock edges made a column conversion take hours.** What failed: with clk at 80.8 MHz from
  a bench source, the first 0.15 us of a column conversion took 100 s. Cause: every 1 ns edge sets
  analog time points, tens of them an edge, on the column's matrix of about 2 900 MOS and its
  extracted wiring at some 57 ms a point. Fix: the clock and the logic's pin sequence (rst_n, the
  chain, tload, tmode, sel, start) run inside the co-simulation. Only hold crosses into the logic,
  and only done, d, pstart and the trims cross out. A trim conversion then takes 10 to 11.5 minutes
  at the channel's 2 ns step. Run: scratch decks at tt, then `make column`.
- **A negative delay stopped the pin sequence.** What failed: the chain's sequence stopped after its
  first tck pulse (Icarus, scratch). Cause: `#(t - $realtime)` with $realtime already rounded past t
  by the 1 ps grid is a negative delay, which never ends. Fix: a wait that does nothing once its time
  has passed. Run: the Icarus test.
- **Time reversals at 5 ns.** What failed: the first tt run, with the co-simulated step at 5 ns, was
  voided by the shim's "Error: time reversal (1.871764e-05->1.871630739e-05)". Cause: a step
  rejected at a trip backs ngspice up after the logic has already run to the rejected point. Fix:
  the co-simulated runs keep the channel's 2 ns step, and the bench logs each reversal, which is at
  most one step, so the logic takes a hold that rose in that span at most 2 ns late (a sixth of a
  trim clock period). A longer one voids the run. Run: `make column`, two to four reversals a trim
  conversion, at most 1.6 ns.
- **The sixteen-currents deck lost its operating point at ss_cold.** What failed: `make
  column-corners` at c108bfa, ss_cold: "Transient solution failed" at the operating point of the
  9.51 MHz deck, every node nan, after the trim's four decks at 27 C and 1.2 V had converged. Cause:
  d_cosim's outputs read 0 at the operating point, before the logic has run, so every pixel's start
  pin sat low and the integrators had no DC path. A first fix passed each pstart through an XSPICE
  OR with a bench pulse; the second ss_cold run (2209771) failed the same way, since the operating
  point's first analog pass still sees the bridge at 0. Fix: each start pin is driven from the
  larger of the logic's pstart and a bench pulse that is high for the first 10 ns (a B source, in
  the bench only), and the logic holds pstart high itself from its first event. Run: the ss_cold
  sixteen-currents deck converged with it (scratch), then `make column-run COLUMN_AT=ss_cold` with
  the recorded trim codes.
- **The column's power is over its budget.** What failed: 531.1 µW at tt (supply and vrefin, from
  start's fall to the read-out of the sixteen-currents conversion) against the 0.5 mW of the
  architecture's budget. Cause: the column draws about 438 µA from vdd, some 27 µA (33 µW) for
  each pixel with its share of the bias, where the budget took 28 µW a pixel from the first-cut
  channel. The drawn channel draws 35.7 µW against its own 30 µW budget for the same reason, the
  ota's second stage at 8 µA for the top of the span. Fix: none in the column, whose circuit is
  fixed. The row stays missed in the records and listed as pending.
- **A trim load disturbs the shared string for microseconds.** Loading code 24 into all sixteen
  pixels from code 0 (rst_n) pulls their sixteen 2 pF vref filters onto one tap at once. The string
  sags and vc with it, 9.6 mV at 0.5 us, and each core's vc recovers with about 1.7 us: 8.2 mV low
  1 us after the load, 0.37 mV after 8 us, where the pixel's vref is within 0.2 mV (scratch deck at
  tt, analog column, trims switched by bench sources). A trip charge moves by about Cpd times vc's
  drift over the exposure (0.07 % for 0.4 mV), so the bench starts every exposure 8 us after
  `tload`, and a tester must wait as long after a trim load.

## The whole macro drawn

- **Bias layout: every device drawn at x = 0.** What failed: the first build placed all the
  generated devices over one another at the left edge, and Magic's extraction of that cell ran for
  17 minutes before it was stopped. Cause: Magic's `move by 5um 2um` reports "Coordinate value
  cannot be parsed" and moves only vertically. Fix: instances are moved with `move to`, computed
  from their bounding box. Run: a scratch Magic script, then `make layout`.
- **Bias layout: Metal1 spacing at the pull-up's drain.** What failed: KLayout M1.b (0.18 um) at
  (48.82, 34.75). Cause: the via stack on XMS2's 0.3 um drain contact came within 0.115 um of its gate
  contact row. Fix: the via sits 0.5 um above the contact on a Metal1 stub. Run: `signoff run
  signoff/bias.toml --only drc,lvs,pex`.
- **Startup bench: device probes fail on the drawn bias.** What failed: with the bias extracted,
  `benches/startup.sp` stopped with "no such vector as sua". Cause: an extracted cell's devices are
  renumbered, so `@n.xba.xms1...[ids]` names nothing. Fix: XMS1 and XMS2 are read as bench replicas
  driven at the cell's vbp, xs, vbn and vdd through unity-gain sources. On the schematic at tt, 70 C
  they read 22.49 uA peak and 21.99 nA idle, against 22.60 uA and 21.99 nA from the devices' own
  probes. Run: `signoff sim signoff/phologq.toml startup --corner tt` and a scratch comparison.
- **Bias alone: the ota's gate filter sets the settling.** The bias-alone bench (design review E9)
  with bare diode loads settles in 0.47 us at ss_cold, 0 C, and with the ota's rppd-cmim gate filter
  in 1.02 us, because XCb holds the filter node near vdd and ib_ota stays high for about a
  microsecond (at ss_cold, 0 C, 1 us after the ramp XMO1's drain is 68 mV above its final value and
  its current 2.1 % high). The bench load keeps the filter. Run: `signoff sim signoff/bias.toml
  startup` at every corner, with and without the filter (scratch copy).
- **Bias cell wider than its floorplan aim.** The cell is 57.26 x 40 um against an aim of 42 um. The
  1:4 row of twelve 1/4 um fingers in five diffusions needs 55.7 um, and the 43 um rppd bars (0.5 um,
  the kit's minimum) fit a 40 um cell only lying down. Shorter copies would lose the output
  resistance that the schematic relies on, so the cell stays as it is; the macro keeps its area
  budget (19 530 um2 against 20 000).
- **The span fell short with 1 um step bars.** What failed: 119.4 mV at res wcs, 70 C, with a 3.9 mV
  step (scratch ngspice on the string). Cause: a step bar's heads (70 of 654 Ohm) track the sheet less
  well than the long bars' heads do. Fix: 2.30 um step bars, 3.94 mV at tt (design review C1). Run:
  `signoff run signoff/dac.toml`, worst span 120.83 mV at ss_cold, 70 C, on the extracted dac.
- **The tree's LVS failed on the first build.** What failed: 62 nets in the layout against 75 in the
  schematic. Cause: the contact and finger offsets read from the generated cell's labels had the wrong
  sign, so each selector's two input tracks overlapped and shorted neighbouring outputs. Fix: the
  offsets are taken as magnitudes. Run: LVS passes on all three DAC cells.
- **DAC metal rules.** The two MIMs of a filter (Magic's generator stops at 30 um) stand 1.3 um apart,
  so their TopMetal1 keeps 1.64 um. Tap stacks in the Metal3 plane needed 0.4 um pads and shared
  holes. The plane keeps 0.6 um from the gate lines and stays under 30 um wide, so it needs no slits.
- **The drawn string slowed every transient of the macro.** What failed: the compdelay deck (two
  channels, tt, 0 C) took 160 s with the extracted DAC against about 20 s with its schematic, and
  the noise deck 626 s, which would have taken CI past its CPU budget. Cause: Magic gives each rppd
  body of the string its own node, coupled by a few aF to the taps, and ngspice's default solver
  spent its time factoring that matrix (the timepoints were the same). Fix: every transient of the
  macro runs with KLU (`.option klu`): 23 s, with delay_ns the same to 1 ps; the power deck gives
  the same 35.748 uW at tt and pm_int, tried on KLU, the same 97.2164 deg, though pm_int and pm_rst
  stay on the default solver (a trip-charge conversion at tt, 70 C, 1.32 V gave the same trip time
  to its printed digits, 10.854 us). KLU prints nothing for a .noise analysis, so the noise deck and
  the model's integrating run switch back with `option sparse` before each .noise (and again after
  `reset`); the noise figure is then the default solver's to the last digit (0.411559 mV at tt, 70
  C) in 346 s. Run: scratch copies of signoff's decks, then `signoff sim` of each bench at tt.
- **vc crossed start, hold and trip inside the core (design review E10).** vc ran on Metal2 from the
  core's left edge under the three Metal3 wires that go down that edge (0.127 fF to them together in
  the core's extraction). In the column sixteen pixels share vc, so every edge kicks all of them. Fix:
  vc enters the core from its bottom edge, right of trip's riser; start and hold leave by the left
  edge; where vc passes under the trip track, trip hops to Metal4 over a Metal3 vss shield. In the
  core's extraction vc now couples 0.023 fF to trip and nothing to start and hold; in the macro's,
  0.042 fF to all three. The macro places the DAC so that vc rises straight into that entry between
  two vss wires, and vc and vref cross no digital wire. Run: `signoff run signoff/core.toml` and
  `signoff run signoff/channel.toml` (DRC, LVS, extraction).
- **Reference wiring over its budget.** The architecture's budget for the macro's wiring on vc and
  vref is 30 fF each. The extracted macro has 40.4 fF on vc (27.6 fF of it inside the DAC and 11.7 fF
  inside the core) and 80.9 fF on vref (39.6 fF inside the DAC, 8.9 fF inside the core, 32.3 fF of
  the route around the core). Of these, 31.3 fF and 66.2 fF go to vss, which only adds to the 2.5 pF
  and 2.1 pF filters, and 7.9 fF and 13.2 fF go to signal nets, almost all inside the cells (the
  ota's input pair, the tree's own nodes and the static trim lines). The budget stays in the pending
  list.
- **Figures that moved with the extraction.** The fresh-clone CI run at commit 5234c77 simulates the
  whole macro's extraction wherever a bench places the channel, where the run at 7c12247 had the
  drawn core with the bias and DAC schematics and their wire-load estimates (and a 3.9 mV trim
  step). The codes at 40, 12 and 4 nA (94, 81, 70), the restart (70), the trim codes (4, 14 and 25
  at ss_cold, tt and ff_hot), the comparator's delay (16.399 ns worst, was 16.398) and the power
  (35.748 uW) are unchanged, and the minimum start width is 269.8 ns (254.3 ns of settling and 15.6
  ns of delay; was 269.6). The trip charge after trim spans 39.815 to 40.249 fC (was 39.838 to
  40.245), under mismatch 39.732 to 40.189 fC (39.807 to 40.086), and the untrimmed charge 40.656 to
  41.205 fC (40.272 to 41.596). The noise is 0.44571 mV at ff_hot, 70 C (0.44515), with the reset
  term 0.319 mV (0.318) and 1 + Cp/Cf = 1.657 (1.650). The bias start-up, now on the drawn bias with
  its start-up current read by replicas, is 1.012 us at ss_cold, 0 C (0.966). The phase margins
  moved by 0.001 deg. The model's t_x on the extracted macro is 12.29, 12.06 and 9.67 ns at tt,
  ss_cold and ff_hot, and the model and the transistors read the same code at 4 nA at every corner
  (trip times 0.84 to 1.35 ns apart).
- **The time step on the extracted macro.** `make stepcheck` now converts 4 nA at code 16 on the
  extracted macro (signoff extract of the channel) at every corner, at 27 C, 1.2 V and at the
  corner's own point: 5 ns, the step of the CI conversions without the logic, stays within 0.0051 %
  of a 2 ns reference, and 10 and 20 ns within 0.0083 %. The long records keep their own 50 ns step
  check at 400 pA on the cells' schematics (`make records`).

## The model's lag on a slow ramp and the span's accuracy

- **The model tripped 11 to 14 ns early at every current (design review E12).** What failed: at
  ff_hot, trim code 26, the model tripped 11.4 ns early at 4 nA, 11.6 ns at 40 nA and 11.2 ns at
  170 nA, where it read 86 against the transistors' 85 (`python3 -m phologq.records --transistors
  --corners ff_hot`, cells' schematics); at tt and ss_cold 13 to 14 ns. Cause: the integrator's lag
  behind a slow ramp. A scratch rerun of the 4 nA, 40 nA and 170 nA conversions at each corner with
  the macro's inner nodes saved placed every candidate. The reset switch's drive (`on`) falls through
  vdd/2 0.22 ns after start's mid-fall, which is where both the conversion deck and the block runs
  count from. From out = vref + V_os,cmp to hold the transistors took 17.64 ns at 4 nA at tt, and
  the comparator's block run gives 17.67 ns. out settled on its ramp within 200 ns of the release.
  What was left is the settled lag itself: out ran 29.3 to 29.6 ns behind the charge's ramp at tt,
  where the model took (1 + Cp/Cf)/omega_u = 15.6 ns. Two figures of the `integ` block run do not
  describe a ramp. omega_u is where the open-loop gain crosses unity, which the left-half-plane zero
  of Rz and Cc lifts above the first stage's gm/Cc that sets a ramp's lag. And Cp comes from the k
  channel, where vc moves pd and the input pair's gate-source capacitance rides on the tail, while
  the photocurrent moves pd against a fixed vc and loads that capacitance as well. Scratch AC runs of
  the integrating channel (f |A| at 1 MHz for gm/Cc, and the charge balance at pd from 1 to 3 MHz
  for the capacitance there) give, on the cells' schematics:

  | corner | open-loop crossing | gm/Cc | Cp, k channel | Cp, differential | lag from these | lag on the 40 nA ramp |
  |---|---|---|---|---|---|---|
  | tt | 16.42 MHz | 10.37 MHz | 61.1 fF | 98.3 fF | 30.5 ns | 29.9 ns |
  | ss_cold | 10.14 MHz | 7.30 MHz | 62.5 fF | 95.9 fF | 40.9 ns | 38.6 ns |
  | ff_hot | 22.44 MHz | 14.09 MHz | 61.5 fF | 102.1 fF | 24.1 ns | 23.6 ns |

  Fix: the model's lag is tau = (1 + Cp/Cf)/omega_u + t_x. The term t_x is fitted to a sixth block
  run, `lag`, the integrating channel released into 40 nA (0.4 V/us) until out reaches vref, about
  5 s of CPU at a 1 ns step (0.03 ns from a 0.2 ns one). The large-signal equations take tau
  whole, so t_x and SR are fitted in turn, SR on the 340 nA ramp as before. t_x is 14.30 ns at tt,
  13.93 ns at ss_cold and 11.62 ns at ff_hot on the cells' schematics (make records at 79faa46), and
  12.24, 12.04 and 9.63 ns on the drawn cells (signoff sim model at each corner). Runs: make records
  at 79faa46 at tt, ss_cold and ff_hot (trim codes 15, 5 and 26), every point within 1 LSB and every
  code the transistors' own:

  | point | tt | ss_cold | ff_hot |
  |---|---|---|---|
  | 34 pA, 9.51 MHz | 23, −34.2 ns | 23, −4.5 ns | 23, +29.6 ns |
  | 400 pA, 9.51 MHz | 47, +47.4 ns | 47, −6.4 ns | 47, +47.7 ns |
  | 4 nA, 9.51 MHz | 70, +1.16 ns | 70, +0.76 ns | 70, +0.16 ns |
  | 40 nA, 9.51 MHz | 94, +0.03 ns | 94, +0.23 ns | 94, +0.06 ns |
  | 170 nA, 80.8 MHz | 85, +0.26 ns | 84, +11.73 ns | 85, −0.37 ns |
  | 340 nA, 80.8 MHz | 90, −0.20 ns | 87, −0.85 ns | 91, −0.03 ns |

  Each cell gives the code and the model's trip time minus the transistors'. The 34 pA and 400 pA
  runs take the 50 ns step, whose own error the step check measures at 400 pA: −0.047 % (−46.7 ns)
  at tt and −0.049 % (−48.4 ns) at ff_hot, so at 400 pA the model lies within 1 ns of the 5 ns
  reference. 34 pA has no 5 ns run (its trip comes after 1.17 ms). Its −34.2 ns (tt) and +29.6 ns
  (ff_hot) are 0.003 % of the trip time, under the 50 ns step's error measured at 400 pA. The model bench on the drawn cells reads 70 against 70 at every corner, its trip time
  +1.00 ns (tt), +0.44 ns (ss_cold) and +0.34 ns (ff_hot) from the transistors'.
- **SR fitted again, and the large-signal law at ss_cold (open).** With the lag taken apart, SR is
  4.43 V/us at tt, 1.84 V/us at ss_cold and 7.46 V/us at ff_hot (was 2.97, 1.76 and 3.58), and the
  170 nA point, which no fit sees, lies within 0.4 ns at tt and ff_hot. At ss_cold the model trips
  11.7 ns late there: at x = s/SR = 0.84 the tanh law's atanh(x)/x takes the lag from 38.6 to
  56.4 ns, while the transistors follow the 1.55 V/us ramp about 44.7 ns behind it. A scratch 340 nA
  run at ss_cold shows why. pd falls 200 mV under vc, x1 falls from 0.41 to 0.10 V to turn M5 off,
  and out's slope rises to 1.75 V/us, dips to 1.35 V/us while x1 falls and ends at 2.2 V/us, so the
  second stage, not the pair's tanh, limits out there. SR = I_tail/Cc (about 4.2 V/us at ss_cold,
  6.7 V/us at tt) is not reached at any corner. A hard limit at SR in place of the tanh (scratch fit
  on the same runs) gave −1.3, −2.5 and −0.9 ns at 170 nA, but it leaves out the pair's compression
  seen at tt (v_id 68 mV at 3.3 V/us, against about 50 mV from gm/Cc), and one point cannot choose between
  laws, so the tanh law stays. 11.7 ns is under one period at 80.8 MHz and under half a code there
  (two periods a code at 84), so the point keeps its code. Next: a second-stage limit from its own
  block run, checked at a third slope.
- **The span was given where codes stop rising (design review E13).** At 340 nA in the short
  exposure the codes lie 3.73 (tt), 6.73 (ss_cold) and 2.73 (ff_hot) LSB under the ideal line, while
  the datasheet gave the span as the current at which the codes stop rising. Fix: the records give
  the span over which the combined code (the base exposure below full scale, else the short one plus
  β ln 8.5) lies within ±2 LSB of ideal and the base exposure trips before T_max, searched outwards
  from 4 nA at 200 points a decade and bisected at each end. make records at 79faa46: 3.357 pA to
  116.3 nA, 90.79 dB at tt; 3.340 pA to 105.2 nA, 89.97 dB at ss_cold; 3.334 pA to 142.0 nA,
  92.59 dB at ff_hot. With the new lag the current where the codes stop rising moved to 777 nA at
  tt (107.3 dB, was 110.9) and 495 nA at ff_hot. At ss_cold the tanh law's tail above the records'
  last point lets the code creep from 87 to 88 between 340 nA and 4 uA, which the old figure reads
  as 120.8 dB; it is kept in the records but no longer given as a span.

## The top of the span and the model's large-signal lag

- **The top of the span was lost to the ota's slew.** What failed: at 340 nA with F_pri at
  8.5 x 9.51 MHz the transistors read 82 at tt and 77 at ss_cold against the ideal 93.7, while the
  model read 92 (make records on the cells' schematics, 340 nA at tt; scratch runs of the macro alone
  at tt, ss_cold and ff_hot with the trim codes of CI). Cause: out must rise at 3.4 V/us, and it
  drives CL, Cc and the comparator's input (about 1.9 pF), so it needs 6.5 uA. The second stage ran
  at 3 uA, and out slewed at 1.5 V/us after an 80 ns stall in which x1 fell to turn M5 off. pd fell
  to -0.16 V meanwhile. Fix: eight load fingers (8 uA) in the second stage. The first try also
  widened M5 to w = 8 um for the same current density, which put M5's gate capacitance on x1 behind
  Rz: the reset phase margin fell to 22.6 deg at ff_hot, 0 C, and the noise rose to 0.530 mV (signoff
  sim on the drawn cells). With M5 kept at w = 3 um and Rz at 80 um the reset margin was 51 deg at
  ff, 0 C (scratch, schematic ota in the drawn benches' decks), and Rz = 56 um brought it to 77 deg.
  On the drawn cells (signoff sim of pm_int, pm_rst, noise, power, startup and compdelay at tt,
  ss_cold and ff_hot) the reset margin is 74.4 deg at worst, the integrating one 95.7 deg, the noise
  0.445 mV at ff_hot, 70 C (was 0.426), the comparator's delay unchanged at 16.4 ns, and the power
  35.7 uW at tt (was 29.9, limit 40, budget 30). At ss_cold the channel bench reads 94, 81 and 70
  (code_restart 70) and startw gives a minimum start width of 269.6 ns at 0 C (was 286), each met
  (signoff sim on the drawn cells). `make crossings` meets every row at all four crossings: the
  reset margin is 74.7 deg at worst (ss with the passives' bcs corner, was 60.8) and the comparator
  delay 14.7 ns. The ota's layout gained five load fingers, and its
  output trunk now stands to the right of the load's last drain (the first build left two drains
  unconnected, which LVS found). At 340 nA the macro alone now reads 90 at tt, 87 at ss_cold and 91
  at ff_hot.
- **The model's lag was the linear one only (design review D10).** What failed: the model read 92
  at 340 nA where the transistors of the first cut read 90, and 92 against 82 once the ota's slew
  above was seen. Cause: t_lag = (1 + Cp/Cf)/omega_u holds only while the input pair is near
  balance. Fix: the model steps the integrator's two equations, d(out)/dt = SR tanh(omega_u v_id/SR)
  for a pair in weak inversion and (Cf + Cp) d(v_id)/dt = I - Cf d(out)/dt, so that a settled ramp
  lags by (1 + Cp/Cf) v_id/s with v_id = (SR/omega_u) atanh(s/SR), and a ramp steeper than SR slews.
  SR is fitted to the time out takes to reach vref in a block run with 340 nA flowing (the `ramp`
  deck), and the comparator's delay is measured on a 3.4 V/us ramp too, with its own exponent above
  0.4 V/us. The fitted SR is 2.97 V/us at tt and 1.76 V/us at ss_cold. It stands for the whole
  large-signal lag and is lower than I_tail/Cc (6.7 V/us) or the second stage's 8 uA over 1.9 pF.
  Runs (make records, cells' schematics, each corner trimmed on the macro alone, codes 15 and 5):

  | current | F_pri | tt model | tt transistors | ss_cold model | ss_cold transistors |
  |---|---|---|---|---|---|
  | 34 pA | 9.51 MHz | 23 | 23 | 23 | 23 |
  | 400 pA | 9.51 MHz | 47 | 47 | 47 | 47 |
  | 4 nA | 9.51 MHz | 70 | 70 | 70 | 70 |
  | 40 nA | 9.51 MHz | 94 | 94 | 94 | 94 |
  | 170 nA | 80.8 MHz | 85 | 85 | 84 | 84 |
  | 340 nA | 80.8 MHz | 90 | 90 | 87 | 87 |

  Every point is within 1 LSB. Because SR is fitted at 340 nA, the 340 nA point checks only the rest
  of the model there. The 170 nA point checks the law between the ends, and the model trips 13.5 ns
  early at tt (262.2 against 275.7 ns, 1.3 LSB of time), so the same code there is partly the grid's
  luck. At 4 nA and 40 nA the model also trips 13 to 14 ns early at both corners (0.13 % at 4 nA).
- **The long runs' step.** The 34 pA conversions trip after 1.17 ms. Runs longer than 20 us take a
  50 ns step, checked first against the 5 ns step on the 400 pA run (trip after 99.7 us): -0.047 %
  at tt and +0.0007 % at ss_cold, the same code, inside the 0.1 % (1/37 LSB) that make records
  requires.
- **The span.** Two exposures, F_pri and 8.5 x F_pri, in the model (make records): at tt the bottom
  is 3.36 pA and the short exposure's codes keep rising up to 1.18 uA (92, the fastest trip 148 ns,
  while full scale needs 117.6 ns), 110.9 dB. At ss_cold, 1.08 V, 0 C the short exposure's highest
  code, 87, is reached at 314 nA, so the span there is 99.5 dB. At 340 nA the codes lie 3.7 LSB (tt)
  and 6.7 LSB (ss_cold) under the ideal line, because of the lag above.

- **CI's CPU time nearly spent.** What failed: the fresh-clone CI at 9bd5290 used 8468 s of its
  9000 s of CPU, and the larger model (a fifth block run) and a third planted fault would not fit.
  Cause: the model bench trimmed through the pins with the quantizer in the loop at 80.8 MHz, about
  1000 s of CPU a corner, while the trip-charge bench already trims on the macro alone. Fix: the
  model bench trims on the macro alone too, its done time put on the 80.8 MHz grid by the code rule;
  its 4 nA conversion keeps the logic in the loop. signoff sim model at tt took 165 s of wall and
  201 s of CPU (was about 12 minutes), and the fresh-clone CI at c75ca4a used 1066 s of wall and
  5679 s of CPU.

## Corners, CI time and the drawn core

- **Trip-charge bench too slow for CI.** What failed: CI took 3141 s on 8 cores, and the trip-charge
  bench's 36 runs took 402 of the 478 CPU minutes of its run folders. Cause: every run trimmed
  through the pins with the quantizer in the loop at 80.8 MHz, where each clock edge is a breakpoint
  of the transient (about 95 s a conversion). Fix: the bench trims on the analog macro alone. hold's
  rise is put on the 80.8 MHz grid by the code rule exactly as done would show it, so the trim sees
  what production sees, and every conversion of one point is the same deck but for the trim pins'
  sources (one die under mismatch). Without clock breakpoints the largest step was chosen against a
  2 ns reference (make stepcheck, 4 nA at code 16, at 27 C 1.2 V and at each corner's own point):
  5 ns stays within 0.004 % of the reference at every corner, 10 ns is 0.086 % off at ss_cold, and
  20 ns 0.098 %. A 5 ns conversion takes 6 to 8 s against 13 to 16 s at 2 ns; signoff sim tripq at
  ss_cold (4 points and 24 mismatch samples) took 158 s of wall and 1076 s of CPU.

  | corner | conditions | 2 ns (us) | 5 ns | 10 ns | 20 ns |
  |---|---|---|---|---|---|
  | tt | 27 C, 1.2 V | 10.11829 | +0.0020 % | +0.0030 % | +0.0030 % |
  | tt | own | 10.11829 | +0.0020 % | +0.0030 % | +0.0030 % |
  | ss_cold | 27 C, 1.2 V | 11.13629 | -0.0009 % | -0.0862 % | -0.0979 % |
  | ss_cold | own | 11.14609 | +0.0009 % | -0.0888 % | -0.0807 % |
  | ff_hot | 27 C, 1.2 V | 9.10053 | +0.0002 % | +0.0034 % | +0.0011 % |
  | ff_hot | own | 9.09298 | -0.0038 % | -0.0019 % | -0.0004 % |

- **Noise bench measured k at a wrong operating point.** What failed: the k channel's vc was driven
  through 1 uF, which the 6 us transient that finds the operating point cannot charge, so vc and pd
  sat near 0 V and k read 1.73 at ff_hot (1.64 tt, 1.57 ss_cold). Fix: the AC rides on the
  integrating channel's own reference source, so vc moves and its DC point does not, and the deck
  prints nothing unless vc is within 10 % of vrefin/3 and pd within 20 mV of vc. k is now 1.699
  ff_hot, 1.626 tt, 1.569 ss_cold (signoff sim noise, schematic) and pd follows vc by 0.9995. The
  model's integrating block run had the same channel; it now measures k as out over pd the same way
  and guards the point.
- **Latch states set by .ic on inner nodes.** Extraction renames a nested node, and ngspice only
  warns of an initial condition on a node that is not there. The integrating decks (pm_int, noise,
  the model's block runs) now clear the latch with a start pulse: a bench capacitor charged to vdd
  decays through 1 kOhm into start, and a bench switch holds out 0.2 V above pd until the reset has
  opened. The run wrapper treats "IC on non-existent node" and "Nodeset on non-existent node" as
  fatal.
- **Noise row: the comparator's band.** The comparator term is now integrated to 1/(4 t_d) with t_d
  measured in the deck at this corner (out = vref to trip on the 0.4 V/us ramp at code 16: 3.1 ns at
  ff_hot, 3.6 ns at tt, 5.2 ns at ss_cold, 70 C), in place of a fixed 20.8 MHz. The term rose from
  0.116 to 0.255 mV at ff_hot, 70 C, so the sum rose to 0.541 mV (schematic).
- **Noise row: the bias block's noise through the ota's ib.** Fix: an rppd-cmim low-pass (4 x 52 kOhm,
  1.4 pF to vdd, about 0.55 MHz) on the mirror gates of the tail and the second-stage load. The
  integrating term fell from 0.370 to 0.331 mV at ff_hot, 70 C (old noise bench: sum 0.526 to
  0.496 mV).
- **Bias start-up that never acted when hot (fixed).** The capacitor kick is gone. XMS3 senses the
  multiplier's current: with the multiplier off vbn sits at vss, XMS2 (thick-oxide PMOS, 0.3/20 um,
  gate on vbn) holds xs at vdd and XMS1 pulls vbp down, so the mirror drives current into XMN1; once
  running, XMS3 takes xs to vss. The startup bench now starts each copy from the zero-current state
  with the supply up, and after a 1 us and a 10 ms ramp. settle_us 0.39/0.25 tt, 0.93/0.48 ss_cold,
  0.21/0.23 ff_hot at 0/70 C; the start-up injects 15 to 39 uA at the release and draws 1.4 to 58 nA
  once running (signoff sim startup). A scratch copy without the start-up gave 12.7 us at tt 0 C and
  no figure at ss_cold 0 C (the 10 ms copy never started), so the row fails there. On the way: a
  thin-oxide pull-up with its gate at vss drew 0.55 uA once running, and a thick-oxide one 10 um long
  105 nA at ff; 20 um long gives 52 to 58 nA.
- **Minimum start width.** At ss_cold, code 31, 40 nA, out settled to 1 mV 192 ns after hold rose
  and the comparator's delay was 11.7 ns in the first cut's schematics, so start had to last 204 ns
  at 80.8 MHz and 210 ns (two periods) at 9.51 MHz (signoff sim startw). A conversion at 4 nA after a
  start of exactly that width, launched at the trip, reads the same code as one after a 0.4 us
  start, its trip 0.15 % later: the start_width row. With the drawn cells and the 1.2 pF Miller
  capacitor the reset settles in 271 ns and the comparator decides in 15.5 ns at 0 C, so the width
  is 286 ns (244 ns at 70 C), three periods at 9.51 MHz; the trip moves 0.10 % (signoff sim startw).
- **Noise row closed (attempts).** Every figure is at ff_hot, 70 C, reset / integrating / comparator
  = sum in mV, on the noise bench as it now stands unless said. Attempts 2 to 9 ran on a private copy
  of the schematic with the comparator's and reset switch's wire-load estimates already gone
  (baseline 0.342 / 0.332 / 0.299 = 0.563, t_d 2.4 ns).
  1. Low-pass on the ota's mirror gates (above): 0.526 to 0.496 on the old bench.
  2. An ideal 20 fF at the comparator's o1: 0.342 / 0.332 / 0.150 = 0.500, compdelay at ss_cold 0 C
     19.2 ns (10 fF: 14.3 ns).
  3. Ota tail 4 to 6 uA, Cc 20 to 24.5 um, Rz 80 to 53 um: 0.545; pm_rst 50.2 deg, fails.
  4. Ota CL 14 to 20 um alone: 0.333 / 0.285 / 0.354 = 0.563 (the comparator term follows its delay,
     2.26 ns).
  5. Attempts 3 and 4 with a comparator tail of 15 fingers and 10 or 14 fF at o1: no figure, or
     0.726; the extra tail current moves the systematic offset. Rejected.
  6. Attempts 3 and 4 with 10 fF at o1: 0.467; pm_rst 40 to 47 deg, fails.
  7. Tail 6 uA, Cc 24.5 um, Rz 90 um, CL 20 um and a 2.6 um cmim at o1: 0.467; the reset settled in
     248 ns at ss_cold 0 C (193 before), fails. With CL 24 um: 0.452, dropped for the same Rz.
  8. Tail 8 uA, Cc 24.5 um, Rz 80 um, CL 20 um (pm_rst at least 59.4, pm_int at least 75.9, settling
     193 ns, power 29.9 uW) with a 2.6 um cmim at o1: 0.465; with CL 22 um 0.458 but pm_rst 57.2.
  9. The same with a 3 x 3 um cmim at o1: 0.331 / 0.263 / 0.169 = 0.455 on the schematic (tt 0.420,
     ss_cold 0.395), compdelay 16.9 ns at ss_cold 0 C.
  On the drawn cells (ota, reset switch, comparator and core extracted; signoff sim noise compdelay),
  attempt 9 read 0.314 / 0.246 / 0.149 = 0.426 mV but the comparator's delay was 20.8 ns at ss_cold,
  0 C: the drawn o1 carries 4.8 fF of its own. With a 2 x 2 um cmim: 0.314 / 0.246 / 0.167 =
  0.432 mV at ff_hot (tt 0.401, ss_cold 0.378), compdelay 16.4 ns worst. That is the design now. The
  stretch row (0.35 mV) stays missed: the reset term alone, about sqrt(kT (Cf + Cp))/Cf, is 0.29 to
  0.31 mV, and only a slower switch or a smaller Cp moves it.
- **Transient operating point stopped at tt, 70 C.** With the new start-up the noise deck's optran
  (10 ns steps) stopped with 'timestep too small' at tt, 70 C and gave nan everywhere. Cause: the
  start-up's 20 to 40 uA injection at power-on inside a coarse step. Fix: 2 ns steps in every
  optran (noise, pm_int, the model's block runs). A 1 us supply ramp in optran also ran but left out
  at 0.20 V, outside the guard. Run: the failing deck rerun in plain ngspice with each option.
- **Crossings (make crossings, on the drawn cells).** Each block's shortest bench (startup for the
  bias, pm_rst and pm_int for the ota, compdelay for the comparator and the string's two ends,
  startw for the reset switch and latch) at ss, 1.08 V, 0 C with typical passives; ff, 1.08 V, 70 C;
  ss with res and cap bcs; ff, 1.32 V, with res and cap wcs; each at 0 and 70 C (benches/crossings.toml).
  The first run failed twice. pm_rst at ss with the bcs passives read 50.6 deg at 70 C (53.1 at
  0 C): with the 8 uA tail the crossover had moved up against the output pole, which the smaller
  bcs capacitors and the slow second stage bring down. A sweep on the schematic (Rz, CL, the second
  stage's current, Cc) found the margin moving the other way at ff_hot for most levers; Cc at
  28 um alone held it everywhere (61.5 deg worst on the schematic), so Cc is now 28 um, at the cost
  of the reset's settling (194 to 266 ns at ss_cold, code 31). pm_int printed no figure at ss, 0 C
  with typical passives: the bench's switch released out at 1.3 us, before the bias had started
  (0.8 us) and the ota had settled, so out sat at 0.70 V, outside the guard. The bench's start pulse
  now decays three times slower (switch released at about 4 us) in pm_int, noise and the model's
  block run. The second run, every row met:

  | crossing | startup (us) | pm_rst (deg) | pm_int (deg) | comp_delay (ns) | start width (ns) |
  |---|---|---|---|---|---|
  | ss, 1.08 V, typical passives | 0.81 | 65.5 | 79.8 | 14.7 | 233 |
  | ff, 1.08 V, 70 C | 0.26 | 66.2 | 82.3 | 9.7 | 147 |
  | ss, res and cap bcs | 0.70 | 60.8 | 77.5 | 13.0 | 183 |
  | ff, 1.32 V, res and cap wcs | 0.26 | 73.1 | 90.3 | 13.4 | 236 |

  vref - vc stayed 341.0 to 342.2 mV at code 0 and 462.3 to 462.6 mV at code 31 at every crossing.
  The failing case stays in the crossings' configuration, outside CI: adding a corner to the CI
  configuration would run every row there.
- **Planted circuit fault hidden by the drawn comparator.** The old fault lengthened the comparator's
  second-stage PMOS in its schematic; once the comparator is simulated from its extraction the patch
  reaches nothing. The same slip in the layout script makes a 4 um device that overlaps its
  neighbours (LVS: 5 PMOS against 7). The fault now sits in the bias block, which is simulated from
  its schematic: its comparator output copy at w = 0.5 um, one finger, gives 34.4 ns at ss_cold,
  0 C (scratch copy, signoff sim compdelay).

### The drawn cells

The ota, the reset switch with its latch and the comparator are Magic cells of their own, and the
core places them with Cf (layout/, make layout). Each is DRC-clean in the kit's KLayout deck and
matches its schematic (signoff run signoff/core.toml). Extracted wiring (capacitance only):

| net | fF | note |
|---|---|---|
| pd (core) | 10.7 | 7.0 inside the ota (the pair's inn gate bus over the tail and x2), 1.4 core routing, 1.9 Cf's own plate fringe; the architecture's budget is 3 fF |
| out (core) | 49.0 | 33.7 of it to vss, with CL's and Cc's plates |
| trip (core) | 21.2 | the latch sits at the far left, so trip runs back about 190 um under the vss rail |
| o1 (comparator) | 4.8 | with the band-limit cmim's own fringe |
| q, qb, on, offn (latch) | 2.3 to 4.1 | each estimated at 0.5 to 1 fF before |

- **Reset switch, first DRC: 52 errors.** N-well enclosure of the n-tap at the strip ends (NW.e) and
  narrow Metal1 gaps between via pads and gate straps (M1.b). Fix: the tap pulled 0.24 um in from the
  cell's edges, Metal1 at 0.3 um between contact and via, straps 0.26 um wide.
- **Reset switch: the switch devices' junctions.** The kit's generator draws the 0.15 um devices with
  0.3 um contact heads, so the extracted as/ad next to inn are about twice the schematic's. LVS
  does not compare them; the extraction carries them into every bench (the model bench's leakage
  run measures the switch's current into inn on the drawn cell).
- **Comparator, first LVS: 8 PMOS against 7.** The generator's joined gate bar put the load's
  dummy gates on d1, and LVS drops a dummy only when gate, drain and source share a net. Fix: our own
  gate bar over the active fingers, the dummies' gates on vdd.
- **Comparator: o1 at 6.8 fF on the first cut**, 3.8 fF of it to d1, from full-width parallel Metal2
  drain straps. Fix: drains rerouted, o1 0.2 um wide to XM5: 3.3 fF (4.8 fF with the cmim).
- **Comparator script: helper procs named `contact` and `port`** hid Magic's own commands, so labels
  went missing. Fix: renamed.
- **Ota: the generator labels no strip after the last gate**, so XM7's last drain floated; the
  script adds that strip. Via4 within 0.81 um of a MIM broke MIM.i; Metal2 on the thick-oxide gate
  pads and rppd heads was under the minimum area.
- **Ota: no EXTBlock on rppd.** This Magic writes no 111/0 layer over rppd, which the kit's LVS needs.
  The script writes a small GDS of 111/0 rectangles over the resistor columns and places it as a
  read-only cell.
- **Ota: the NMOS mirror is dummy, XM3, XM4, dummy.** Each side is one finger, so the mirror can be
  interdigitated no further than that; a common-centroid mirror would need each device split in the
  schematic. Not changed.
- **Core: M1.b at the ib_cmp via** (a 0.3 um pad on a 0.26 um strap notched the gate bar). Fix: the
  via moved 0.25 um up the strap.
- **Planted layout fault.** The via stack that joins the reset switch's inn riser to the pd line
  started one level too high: DRC stays clean and the core's LVS fails ("port pd lacks 1
  sg13_hv_pmos source/drain"). It is the layout fault of the core's configuration.

## The channel, its conversion benches and the noise bench


- **Whole-channel conversions too slow for CI.** What failed: one 4 nA conversion with the logic at
  80.8 MHz took 3 min 52 s (44 705 time points for 15.6 us) and would have put the trim of every tripq
  point at 15 minutes. Cause: ngspice tightens trtol to 1 when XSPICE devices are present, and every
  event of the co-simulated logic (both clock edges) is a breakpoint after which the time step restarts
  small; a 1 ns maximum step (`tran 1n`) added the rest. Fix: `.option xtrtol=7` (ngspice's own default
  trtol; trip time moved by 0.05 %), a 10 ns maximum step (trip time moved by 0.5 ns at 40 nA), and
  `stop when v(done) > 0.9 vdd`: 1 min 44 s. Run: scratch copies of the conversion deck, tt, 4 nA.
  A clock made inside the digital domain (d_osc) gave the same point count: the events, not the analog
  clock edges, set it.
- **Trip-charge runs stopped at the trip at ff_hot.** What failed: in CI's signoff run, the 9.51 MHz
  conversion of tripq stopped with 'timestep too small, cause unrecorded' at the trip, at ff_hot 0 C
  1.32 V and 70 C 1.08 V (2 of 12 corner points); the same decks at 80.8 MHz ran. Cause: with few clock
  breakpoints the step had grown to its 10 ns maximum as the comparator's second stage began to
  regenerate (o2 from 0.06 to 0.42 V in the last 10 ns step; its decision takes 3.6 to 10 ns), and the
  next step's Newton iteration failed at every step size. Fix: a 2 ns maximum step, under the
  comparator's decision: both points convert (code 70), in 25 s against 15 s; the 80.8 MHz trim
  conversions are unchanged in time (94 s and 95 s) and in their done edge (10.4299 and 10.4301 us).
  Run: the failing decks of the CI run, copied and rerun with a 2 ns step; then signoff sim tripq at
  ff_hot.
- **Transients stopped at the trip, at one corner or another (chgtol).** What failed: after the 2 ns
  step, CI's next signoff run stopped the 80.8 MHz trim conversion at ss_cold, code 5 (27 C, 1.2 V),
  with 'timestep too small, cause unrecorded' at 10.389 us, as trip rose through 0.5 V; that deck is
  in the channel, tripq and model benches at ss_cold, so those rows gave no value there. A 0.5 fF
  wire-load estimate on each of the reset latch's nets q, qb and qn (they had none) let that deck and
  all 32 trim codes at tt, ss_cold and ff_hot convert, but the next CI run stopped compdelay at
  ss_cold, 0 C, 10 ns after its comparator crossed ('trouble with node vdd'), where it had run before.
  Each netlist change moved the failure to another corner. Cause: ngspice's step control compares
  each node's charge error with chgtol, 1e-14 C by default, more than a 1 fF latch or comparator node
  holds at 1 V, so those nodes did not limit the step, and Newton failed at every step size once the
  latch regenerated inside a long step. Its iteration limit (itl4 100) and gmin did not help; trtol 1,
  Gear order 1, trapezoidal integration and chgtol 1e-16 each ran. Fix: chgtol = 1e-15 C in the
  signoff configuration's simulator options (and in the typical header of `make convert` and `make
  records`), keeping the latch's wire loads, which a drawn latch will have. In that trim deck (with the
  latch's loads) hold rises at 10.3898 us with 1e-14, 10.3923 us with 1e-15 and 10.3919 us with 1e-16;
  compdelay at ss_cold, 0 C reads 10.28 ns (10.24 before the loads). Run times were not compared
  cleanly (the reruns shared the machine with a CI run); CI's wall time is the record. Run: the failing decks of both CI runs, copied and
  rerun with each option; then CI.
- **Control-language comparisons redirected output.** What failed: `let worst = (d0 > d31) * ...` in
  compdelay and `(v(d0) > vh)` in the conversion deck wrote stray files and left figures empty. Cause: `>`
  is output redirection in ngspice's control language. Fix: `gt`, `le` throughout.
- **Inner nets of the channel named wrongly.** What failed: compdelay measured `v(xa.xcore.trip)`, which
  does not exist. Cause: trip is a port of the core, so its net is the channel's, `xa.trip`. Fix: the
  channel-level names (`xa.trip`, `xa.vref`) and the core-level one only for `xa.xcore.out`.
- **Noise bench: the latch set at its operating point.** What failed: the integrating channel's
  operating point had hold = 1 (switch closed) and k read 2.54. Cause: gmin stepping drops `.nodeset`,
  and in the transient that finds the operating point the comparator's trip is high for a moment and sets
  the latch. Fix: optran from `.ic` on the latch with hold = 0, trip held low through a bench-only 1 kOhm
  (out sits 0.2 V under vref there, where trip is low anyway), and no figure unless every latch is at
  hold = 0 and the reset channel's is too: k = 1.59. Run: signoff sim noise, tt.
- **Noise bench: a servo to balance the comparator did not settle.** What failed: an inductor-fed DC
  servo (1e15 H) never moved in the transient that finds the operating point (vn_cmp read 1.6e8 mV), and a
  pair of DC sweeps to the exact balance took 5 minutes and then failed the transient operating point at
  the balanced, very high gain point. Fix: the comparator term is taken at inp = inm, where its first
  stage is linear (systematic offset under 2 mV, first-stage gain ~18-27), from the first stage's output
  noise referred to the input; the later stages' noise is left out and said so in the deck.
- **Noise over the limit (open).** First figure: vn_mv 0.66 mV at tt, 70 C (reset 0.335, integrating
  0.558 up to 10 GHz, comparator 0.128): the integrating term is the OTA's noise at out multiplied by
  k = 1 + Cp/Cf, with a plateau of the out node up to ~100 MHz. Fix tried: a MIM load capacitor at the
  OTA's output (with the Miller capacitor and zero resistor resized to keep the phase margins, pm_rst
  63.3 and pm_int 79.8 degrees at the worst corner), which cuts the plateau: 0.490 mV at tt and
  0.526 mV at ff_hot, 70 C (signoff sim noise). Still over 0.5 mV at ff_hot; on the pending list.
- **Noise bench: k read from vc under-stated the retained charge.** What failed: k taken as out over
  vc read 1.59 at tt but would read low at ff_hot, where the bench photodiode node follows vc only by
  0.70 at 10 kHz. Cause: k = 1 + Cp/Cf is the summing node's own charge balance, so it must be referred
  to the node that holds the charge, not to the source that moves it. Fix: k measured as v(out) over
  v(pd) with vc driven at 10 kHz: 1.64 at tt, 1.57 at ss_cold and 1.73 at ff_hot (Cf at its bcs value),
  where out over vc reads 1.21 (CI's signoff run, noise at 70 C). Why pd follows vc only 0.70
  there is not explained yet.
- **Flow: die-level density violations (closed).** On a die of about 50 flip-flops the kit's density
  rules (AFil.g/g1, M1-M5.j/k, M2-M4Fil.h/k) failed: no fill 12, USE_FILL=1 9, a denser core 13.
  The kit's own fill on the routed GDS and a 281 um die bring them to 0 (nine attempts in "Quantizer
  logic, code rule, d_cosim and flow" below).

## Integrator OTA and reset switch


- **OTA input gate leaks into the summing node.** First cut: thin-oxide sg13_lv_pmos pair
  (W 8 um, L 1 um). Its gate current into inn was 5.9 pA at tt, 2.0 pA at ss/0 C and 19.7 pA at
  ff/70 C (op, scratch deck), opposite to the photocurrent, which is more than the 3.4 pA at the
  bottom of the range. Cause: direct tunnelling through the thin oxide (gate about 0.45 V from
  source, plus a per-width overlap part: about 2.3 pA even at L = 0.13 um). Fix: a thick-oxide
  sg13_hv_pmos pair, W 60 um, L 0.4 um, bulk on the tail (own n-well) for headroom. Gate current
  now below 1 fA at every corner; tail keeps 155 mV at ss, 1.08 V, 0 C with 1 uA bias.
- **Switch PMOS next to inn leaks.** Thin-oxide T-switch PMOS (gate at vdd, 1 V from inn) leaked
  0.55 pA into inn at ff/70 C (budget 0.3 pA). Cause: gate-overlap tunnelling. Fix: that one
  device is thick-oxide (sg13_hv_pmos 0.3/0.4 um); leakage now below 0.015 pA (ff, 70 C, out at
  0.3, 0.5 and 0.8 V, inn offset -2 to +8 mV). Scratch deck, transient to steady state.
- **Junction areas off by 1e6.** First deck wrote as = W*0.29 with no unit on 0.29 (m^2 taken
  as um^2): two poles near 100 Hz in the first AC run. Fix: numbers from the kit's finger rule.
- **Latch state at the operating point.** The pm_int operating point landed at hold = 1 (switch
  closed) at ff_hot in the scratch runs and at tt with the real comparator. Cause: the op
  needs gmin stepping (direct Newton fails, in part on the floating Rz-Cc node), which drops
  .nodeset; during stepping and at a UIC start the comparator's trip is high for a moment
  and sets the latch. Fix: pm_int drives the latch inputs from the bench (start and trip low
  through 1 kOhm; the comparator's trip drives a 4 fF stand-in of the latch input), starts the
  latch from q = 0, and takes the operating point from a 6 us transient (optran, no gmin or
  source stepping). The guard (hold, start, 0.3 < out < 0.7, pd at vc, no DC-path current)
  prints nothing otherwise; checked with 40 nA left on, which rails out at 1.2 V: no figure.
- **ngspice traps met.** `reset` after alterparam segfaulted in an OSDI deck (used `alter
  @src[acmag]` instead); `<` and `>` inside `let` are shell redirections in the control language
  (use lt, gt); vectors made in the op plot must be read as op1.name after an AC run.
- **GBW and reset settling at ss_cold on the bias block's current.** With Cc = 0.73 pF the OTA
  drew 5.4 uA at ss/1.08 V/0 C (bias output 0.68 uA), GBW 6.9 MHz and the reset from vref took
  226 ns to settle to 1 mV (budget 200 ns with the comparator delay). Fix: Cc 0.60 pF: GBW
  8.1-8.3 MHz there, settling 180 ns (scratch transient with the real bias, dac, comparator).
- **Noise budget missed (open).** Integrated OTA noise at out while integrating, ideal bias and
  a noiseless vc, 13.5 Hz up: 0.20 mV to 10 MHz, 0.51 mV to 1 GHz at tt, 70 C (budget 0.15 mV).
  Cause: in-band white noise goes as G*kT*n(1+gm3/gm1)/Cc with G = 1 + Cp/Cf ~ 1.6 and Cc set
  by GBW >= 8 MHz on a 4 uA tail; above the loop band the second stage and Rz leave a
  ~25 nV/rtHz plateau at out up to ~100 MHz, which is the out node's kT/C and only the
  comparator's bandwidth filters. Not fixed: it needs more current (Cc and gm1 up together) or
  a lower GBW, both outside this block's budget. Scratch decks; no committed noise bench here.
- **Noise row missed: 0.663 mV at tt, 70 C (limit 0.5).** signoff noise, before this change: tt
  0.663, ss_cold 0.639, ff_hot 0.648 mV; integrating term 0.54-0.58 mV. Cause: with ~50 fF of wire
  and gate on out, above the loop band out is held only by 1/gm5 through Cc and Rz, and the noise
  of M5, M6 and Rz there (10 MHz-300 MHz) integrated to ~0.47 mV of the 0.56 (scratch .noise
  spectra, tt, 70 C, with the real bias and dac; 0.52 mV with ideal ones). Fix: CL, a 14 x 14 um
  cmim (~0.30 pF) from out to vss, with Rz 36 -> 42 kOhm (rppd l 70 -> 80 um) for the phase margin.
  Now (signoff noise): tt 0.482, ss_cold 0.467, ff_hot 0.450 mV; pm_reset >= 63.3 deg, pm_integrate
  >= 79.8 deg at every corner at 0 and 70 C. Tried and dropped (scratch): CL 16-18 um with Rz
  100 um (noise 0.44-0.47 mV, but the reset from vref settled in 210-224 ns at ss, 1.08 V, 0 C,
  and the reset margin at ff, 70 C was 61.4 deg with 18 um); Cc 0.49 pF (settles in 155-166 ns but
  the reset margin at ff, 70 C falls to 55-57 deg).
- **Bias noise reaches out through ib (open).** About 0.15 mV rms of the integrating term (tt,
  70 C) is the bias block's output current noise on the ota's ib (with an ideal 1 uA there the
  term falls from 0.31 to 0.26 mV; the comparator's ib is not the path). It enters through both
  the tail M7 and the load M6, partly cancelling; an RC filter on the mirror gates (resistor plus
  ~1 pF) is the next step; not tried.
- **Reset settling at the top trim code (open).** Scratch transient with the real bias, dac and
  comparator, ss, 1.08 V, 0 C, 40 nA, settling to 1 mV from hold rising: code 16 180 ns with
  this ota (and with the first cut), but code 31 (vref 0.763 V) took 193 ns with the first cut,
  which is over 200 - 12 ns; not rerun at code 31 with CL.

## Comparator, bias and string DAC


- **Comparator: mirror ratios off by 50 % (first cuts).** What failed: the tail gave 4.8 uA for a
  3 uA design (ratio 6 of a 1 um-wide reference into one 6 um finger). Cause: narrow-width effect of
  sg13_lv_nmos at w = 1 um against a single wide finger. Fix: every mirror in unit fingers
  (w = 1 um, l = 2 um, ng = N). Run: scratch operating point, tt.
- **Comparator: delay hidden by systematic offset.** What failed: early cuts read 4-9 ns on the
  0.4 V/us ramp because stage 2's W/L did not match the stage-1 load, so the trip came 1-5 mV
  before v(inp) = v(inm) (and at ss, 1.08 V, vref 0.763 V, -5 mV, a negative delay). Cause: the
  second stage switches where its current equals its sink, not at the balance of stage 1. Fix:
  stage-2 device sized (0.3/0.4 um, one 0.5 uA sink finger) so the static trip point stays within
  +-1.8 mV of inm at every corner, and delays judged with that offset in view. Run: scratch DC sweep
  and 0.4 V/us ramp, tt, ss 1.08 V 0 C, ff 1.32 V 70 C.
- **Comparator: 20-28 ns delay with a 2 um-long stage-2 gate on o1.** Cause: the first stage's gm
  over the capacitance at o1 sets the response to a slow ramp (o1 moves as omega_u1 * s * t^2 / 2);
  the 2 um^2 gate of stage 2 dominated that capacitance. Fix: a small stage-2 device and a 4.5 uA
  tail: 6.3-11.9 ns at both vref ends at tt, ss_cold, ff_hot and the crossings. Run: scratch ramp.
- **Comparator noise over budget (open).** The estimate (stage-1 output noise over its 30 MHz
  bandwidth, divided by its gain of 27) reads 0.33 mV at tt and 0.27 mV at ff, 70 C, against the
  0.15 mV budget; white noise of the pair and its PMOS load dominates (flicker is small from
  13.5 Hz). Longer, narrower loads tried once: 0.26 mV but the systematic offset rose to -6 mV and
  the pair lost headroom at vref 0.763 V. Not fixed; next: more tail current within the 8 uA (the
  stages after the pair draw only after a trip) or a stage-1 bandwidth set by design, each checked
  against the 12 ns delay. Run: scratch .noise, tt and ff 70 C.
- **Bench control lines: `>` in ngspice control language is output redirection.** What failed: the
  first startup deck wrote files named `0.02` and `sca)` and its figures were empty. Cause: `let x =
  (a > b) * a ...` redirects. Fix: `gt`, `lt`, `le` in every comparison. Run: scratch startup deck.
- **Bias self-starts without its start-up.** With the start-up device removed the weak-inversion
  multiplier (loop gain K = 4 at small currents) still started in 0.5 us at tt from leakage; the
  start-up is kept (it starts the bias within the supply ramp at every corner) but its removal is not
  a fault that the startup row would catch.
- **Comparator chattered and oscillated on a 1 mV/ms ramp at ss, 1.08 V, 0 C.** What failed: trip
  rose, fell and rose again within 60 ns of the crossing and o3 kept swinging rail to rail for the
  rest of the run. Cause: stage 3 was an NMOS common source with a PMOS current source whose gate was
  ib; o3's 1 V swing coupled into ib through that gate-drain capacitance (ib is a 1/gm node of
  ~50 kOhm) and moved the tail and sink currents, a loop with gain at the near-zero overdrive of a
  slow ramp. Fix: stage 3 is a CMOS inverter on o2, with nothing tied to the bias lines; one clean
  trip and no further edge for 0.5 ms after it at ss_cold and 0.8 ms at tt. Cost: delay up ~1-2 ns
  (12.7 ns worst at ss_cold, vref 0.642 V, over the 12 ns budget, under the 20 ns limit). Run: scratch
  slow-ramp deck (inp and inm each through 1 kOhm, 2 pF on inm).
- **Bias output spread 0.69-1.40 uA (open).** The weak-inversion beta multiplier is PTAT and follows
  the rppd corner: 0.97 uA at tt 27 C, 0.69 uA at ss_cold 0 C, 1.39 uA at ff_hot 70 C (signoff sim
  startup, each corner). At 0.69 uA the comparator's delay at ss, 1.08 V, 0 C, vref 0.642 V is
  14.7 ns (scratch ramp deck with a 0.69 uA ib), against 12.7 ns at 1 uA: over the 12 ns budget,
  under the 20 ns limit. Not fixed; next: a flatter reference (a beta multiplier nearer strong
  inversion, or a PTAT/CTAT sum) or more delay margin in the comparator.

### Second pass (scratch and sign-off runs of 2026-12-22, schematic)

- **Start-up bench passed with the start-up removed.** What failed: with the kick device (XMS1)
  deleted from a scratch copy of the bias, the startup deck still printed settle_us = 0.01 us at tt:
  the supply ramp's coupling alone lifts the multiplier out of its zero-current point. Cause: the
  deck began from whatever state the ramp left, never from the degenerate one. Fix: a bench-only
  switch holds each copy's vbn at vss (every multiplier and output device off) until its supply ramp
  ends, then opens (1e15 Ohm); the start-up still sees the whole ramp. With the start-up: settle_us
  0.76-1.70 us over tt, ss_cold, ff_hot at 0 and 70 C (signoff sim startup, each corner). Without it
  (scratch copy, plain ngspice on the same deck): no figure at ss, 1.08 V, 0 C (the bias never starts
  within the run), so the row fails; but 4.9 us at tt 27 C and 4.1 us at ff 0 C, under the 10 us limit.
  Cause of the partial catch: the weak-inversion multiplier (K = 4) has loop gain above 1 at the zero
  point and grows out of it from leakage, fast where leakage is high. Not changed: making the zero
  point stable so that the fault shows everywhere would weaken the bias.
- **Comparator noise 0.20 mV against 0.15 (fixed).** Cause: the pair (4/2 um, 2.25 uA a side) sat in
  moderate inversion, so its gm/Id was low and the white noise of pair and load (42 nV/rtHz over
  20.8 MHz) set 0.19 mV. Fix: the pair at W/L = 8 (8/1 um, same gate area, so the same Pelgrom
  mismatch and flicker) and the tail at 5.5 uA: vn_cmp_mv 0.128 at tt 70 C and 0.116 at ff_hot 70 C
  (signoff sim noise). A 16/1 um pair read 0.115 but its drain capacitance at o1 cost ~2 ns of delay.
- **Comparator delay 16.2 ns at ss_cold 0 C with the real bias current (fixed).** What failed: the
  first cut's 12.7 ns (ideal 1 uA) became 16.2 ns on the whole channel (signoff sim compdelay, ss_cold,
  0 C, code 0), where the bias gives 0.69 uA. Cause: o2 was charged by a 0.5 uA (0.35 uA at ss 0 C)
  stage and o1 by a moderate-inversion pair. Fix: the pair above, stage 2 at 1 uA (M5 0.5/0.4 um, two
  sink fingers, M5 resized for a systematic offset of -0.1 to -2.1 mV from ss 0 C to ff 70 C):
  10.2 ns worst (ss_cold 0 C, code 0), 7.9 ns tt, 6.2 ns ff_hot. Run: signoff sim compdelay per corner.
- **Minimum-length stage-3 inverter stopped the channel transient (reverted).** What failed: with the
  o3 inverter at l = 0.13 um the compdelay deck at ff, 1.32 V, 70 C stopped with 'timestep too small'
  at the trip and printed no delay. Cause: not found; the run completes with l = 0.3 um. Fix: kept
  l = 0.3 um (0.7 ns slower). Run: signoff sim compdelay --corner ff_hot, and the same run deck with
  each comparator swapped in.
- **Comparator current over 8 uA while trip is high (open).** Idle 7.4 uA at tt (ideal 1 uA into ib,
  scratch transient); while trip is high, from a trip until the reset brings out under vref, stage 2
  adds 1.4 uA (1 uA nominal: its sink fingers sit at Vds = vdd against the 0.45 V of their diode), 8.9
  uA. Next: a cascoded or longer sink, or a stage 2 that turns off once the latch has set.
- **Start-up kick absent on the 1 ms ramp at 70 C (open).** What failed: at tt, 70 C the start-up
  node xs sits at 18 mV at the end of the 1 ms ramp, so XMS1 never conducts; the 1.70 us settling
  there comes from leakage (1.77 us with the start-up removed, same deck). Cause: CS's coupling current
  on a 1 ms ramp (~0.18 nA) is drained by the off-state current of the release device XMS3
  (0.5/2 um) at 70 C. Tried once in scratch: XMS3 at 0.3/8 um lifts xs to 0.12 V and gives 1.32 us
  (tt 70 C) and 1.16 us (ff 70 C), still no full kick; not adopted. Next: a larger CS against a
  release device with far less off-state current (a stacked or thick-oxide device), checked for the
  zero-static-current condition once started. Run: scratch copy of the startup deck, tt and ff 70 C.
- **Bias output spread 0.69-1.40 uA: not worked on in this pass.**

## Quantizer logic, code rule, d_cosim and flow


- Logic bench, first run (benches/logic.py, 2026-12-22): failures = 250 on a correct RTL.  Cause:
  the bench read hold times and done times in ps into 32-bit integers; every time beyond
  2^31 ps (2.147 ms) wrapped negative.  Fix: `longint` for both in benches/logic_tb.sv.
  Rerun: failures = 0, unknowns = 0.
- Logic bench too slow (same day): 80 s and then 130 s wall with a checker that woke at every
  clock edge and a clock whose half periods were recomputed from integers every cycle.  Fix:
  event-driven checks (an edge counter, a monitor on done's edges), half periods held as realtime,
  the vectors split into two files of equal length run side by side, mid-period duplicates kept
  only where steps start before period 2000.  Now 25-26 s wall.
- d_cosim with a missing .vvp (scratch deck and tests/test_cosim.py, ngspice 45): ngspice exits 0
  after "Unable to open input file" and "mismatched XSPICE/co-simulator input counts", with the
  outputs stuck; in one of two runs of the same deck it deadlocked (two threads in futex wait)
  until the 300 s time-out.  Fix: phologq/cosim.run_ngspice checks that each .vvp exists before
  ngspice starts, runs with stdin closed and a time-out, and check_log raises on those warnings.
- d_cosim path case (scratch deck): sim_args=["Chan.vvp"] opened "chan.vvp".  Fix: link_lower()
  makes a lower-case link in the run folder and ngspice runs in that folder.
- Cosim done time (tests/test_cosim.py, first run): done's analog edge came 0.19 ns later than
  the bridges' 0.7 ns, against a 0.2 ns tolerance.  Cause: adc_bridge sees clk only at analog time
  points (1 ns maximum step).  Fix: tolerance 1 ns, still 12x below one period at 80.8 MHz; noted
  in phologq/cosim.py.
- tests/test_nk_table.py, first run: T_max = 111 863 periods checked at 9.51 MHz missed 40 fC /
  3.4 pA by 2 us.  Cause: 111 863 comes from the exact F_pri = 1/(1 us (e^0.1 - 1)) = 9.508 MHz.
  Fix: the test uses the exact F_pri; the code rule still runs the bench clock at 9.51 MHz.
- Flow violations (flow/run.sh), met on 2026-12-23: 0 routing DRC, 0 antenna nets and 0 items of
  the platform's KLayout deck (sg13g2_minimal.lydrc, every rule) on a 280.6 um die.  The deck checks
  the kit's global density rules over the whole die, one item per rule: Activ 35-55 %, GatPoly at
  least 15 %, Metal1-5 35-60 %, and 25-75 % on each metal for any 800 um square (wider than the
  die).  The fill patterns cap what a fully empty area reaches: the kit's Activ squares 3.4 um on a
  5 um pitch 46 %, its Metal1-2 squares 3.5 um on 5 um 49 %, Metal3-5 4 um on 6 um 44 %, ORFS's
  2 x 5 um pieces about 50 %.  Among the routing, fill reaches 10-25 % on Metal2-5, and so does the
  left and right margin under the TopMetal1 ring, where every Metal1 rail ends in a via stack at a
  3.78 um pitch.  The die average reaches 35 % only once the routed cluster is a small part of the
  die.  Each attempt, with what it changed and the items left:
  1. CORE_UTILIZATION 25, no fill: 12 (AFil.g/g1, M1-M5.j/k, M2-M5Fil.h/k, TM1.c/d, TM2.c/d).
  2. + USE_FILL = 1: 9 (AFil.g/g1, M1-M5.j/k, M2-M4Fil.h/k).
  3. + CORE_UTILIZATION 55, PLACE_DENSITY 0.75: 13 (adds AFil.g2/g3, GFil.g, M1Fil.h/k); reverted.
  4. Attempt 2 + the kit's own fill (sg13g2_filler_ActGatP.lym and sg13g2_filler_Metal.lym, run in
     place from the kit by flow/fill.py on the routed GDS): 3 (M2-M4.j/k at 29.0 / 28.2 / 34.2 %;
     Activ 40.1, M1 38.2, M5 37.7 %).  The kit's fill alone, without ORFS's (scratch copy with the
     x/22 layers stripped, the kit's TopMetal fill added), gave M2-M5 29.6 / 24.5 / 30.0 / 31.7 %:
     ORFS's fill stays, and the kit's fills around it.  The kit's macros fill only inside
     EdgeSeal's hole; fill.py draws a 39/0 frame around the die while they run and removes it.
  5. + PLACE_DENSITY 0.85: 4 (M2-M4.j/k, and M1.b: a decap placed after routing had its Metal1
     0.145 um from a Via1 pad, which the router never saw).
  6. CORE_UTILIZATION 15 (236 um die), PLACE_DENSITY 0.55: 3 (M1.b again, M2.j/k, M3.j/k).
  7. CORE_UTILIZATION 15, PLACE_DENSITY 0.85: 1 (M2.j/k, 34.6 %).
  8. + decaps and fill cells placed before detailed routing (flow/fillcells.tcl; FILL_CELLS after
     routing only sg13g2_fill_1/2): 1 (M2.j/k, 34.6 %); M1.b does not come back.
  9. CORE_UTILIZATION 10 (281 um die), PLACE_DENSITY 0.85, fill cells before routing: 0.
  With the routing tracks on the cells' grid (flow/tracks.tcl, 0.48 x 0.42 um on Metal1-5, layer
  adjustment 0.3), the lowest Metal2/Metal3 density was, against die size: CORE_UTILIZATION 15,
  M2 34.7 % (1 item); 12, M2 35.4 % (0); 10, M3 36.0 % (0); 8, M3 37.7 % (0).  Kept: 10.  Its
  densities: Activ 40.9, GatPoly 33.4, Metal1-5 40.8 / 37.0 / 36.0 / 37.2 / 39.0, TopMetal1-2
  33.9 / 35.3 %.  Metal3 keeps 1 % of margin, so an RTL change that adds routing can bring M3.j/k
  back.  The kit's full deck (sg13g2_maximal.lydrc, one run outside the bench) gives 0 on the
  filled GDS, the fill rules included, and 6 (AFil.g/g1, M1-M5.j/k) on the unfilled merge.
  On the way: a plain `make drc` merges the GDS again (its rule has a phony prerequisite) and
  copies the unfilled merge over the filled one; the first run with fill counted 6, the unfilled
  figure.  run.sh now fills 6_1_merged.gds into 6_final.gds, runs `make -o 6_final.gds drc` after
  removing the old report, and fails if the GDS changed under it.  The fill goes in after
  extraction: 6_final.spef carries no fill coupling, as with ORFS's own fill before, and the fast
  hold slack was not rechecked with it.  Slack: setup 8.1489 ns (slow), hold 0.0998 ns (fast).
  Flow time on a clean build (NUM_CORES 2): 320 s CPU, 3:50 wall before; 233 s CPU, 3:09 wall
  after (the fill 8.5 s, the DRC 10.6 s against 7.0 s; global routing 78 to 14 s and detailed
  routing 186 to 148 s with the tracks on the cells' grid).

## Column logic, its bench and flow


- Column flow, first run (flow/run.sh column, CORE_UTILIZATION 40, 394 um die, 2 703 cells after
  synthesis): 0 routing DRC and 0 antenna nets, but 4 items of the platform's KLayout deck, M2.j/k,
  M3.j/k, M2Fil.h/k and M3Fil.h/k, with Metal2 at 22.5 % and Metal3 at 22.7 % on the filled GDS
  (7.6 and 6.5 % of it wiring).  Cause: the routed rows cover most of the die, and neither the
  platform's 5 x 2 um fill pieces, kept 1 um from every wire, nor the kit's squares on a 2.5 um
  (Metal2) and 3 um (Metal3) pitch find room between the wires.  The quantizer's way out, a die
  mostly empty at 10 %, would make this one about four times larger, and detailed routing, two
  thirds of the run, grows with the die.  Fix: flow/column/fill.json gives ORFS's fill on Metal2
  and Metal3 pieces from 5 x 2 um down to 1 x 1 um at the rules' 0.42 um spacing (M2Fil.b, M2Fil.c).
  On a scratch copy of the routed run, fill and DRC redone: Metal2 38.7 %, Metal3 43.0 %, 0 items;
  Activ 40.1, GatPoly 26.0, Metal1, 4 and 5 39.7 / 37.1 / 39.8 %.  6_final.spef is the same with
  either fill but for its date line.
- The next clean run still counted the same 4 items: the platform's config.mk sets FILL_CONFIG with
  `=` after the design's file is read.  Fix: `override export FILL_CONFIG` in flow/column/config.mk.
  Then 0 violations, setup 3.0707 ns and hold 0.0939 ns with rst_n cut from all timing; with
  rst_n timed as a clk input into the synchronous resets (cut only towards tck, whose chain it
  clears without a clock edge), the last clean run (signoff sim column_flow, NUM_CORES 2): 0
  violations, setup slack 3.2584 ns (slow, sel to d through the read-out multiplexer, an
  input-to-output path), hold slack 0.0946 ns (fast); 401 s wall and 666 s CPU, of which detailed
  routing 238 s wall and 459 s CPU.
- Column logic bench: with a read-out index one pixel off (sel + 1, so pixel 15 reads past the last
  register) the counts came back unknown, and the script stopped on the unreadable COUNT line instead
  of counting a failure.  Fix: an unknown count is a failure.
- Reset test, first version: it raised start to load the trim chain, and start resets the quantizer
  too, so a quantizer left out of rst_n's reset still passed.  Fix: the test enables every pixel
  with start held low, in the exposure that rst_n alone began, and checks every output bit to its
  end.
- The bench was then run on 20 slips applied to scratch copies of the RTL: the chain's order
  reversed (for en, for the trims), the trim field one bit high, sel one pixel off (for d, for
  done), tdo taken one stage before the chain's end, tload copying the chain shifted by one or
  shifting it as well, the count one period late, a count that wraps, an enable that does not reset
  its pixel, pstart without the enable, the trim-mode multiplexer one bit off, start clearing the
  trims, rst_n sparing the chain, the quantizer or the period count, the one-flop synchronizer, the
  pixels written with the current period's code instead of the one two periods back, and the end
  of the exposure taken two periods early.  Each gave failures > 0 (the last only 1, the dark
  pixel's done), and unknowns > 0 as well where rst_n spared the chain or the count.

## The model and its bench


- OTA open-loop run (model block run "integ"): with the DC feedback through 1e15 H and inn held by 1 F,
  the operating point from `optran` is the transient's end, where the 1 F still holds inn at 0 V: the
  OTA sat railed (out 1.2 V) and the unity-gain frequency read 67 kHz. Cause: an L-C DC path cannot
  settle in a 6 us transient op. Fix: unity feedback with the test source in the loop (out = inn +
  0.2 V DC, AC 1), gain = -v(out)/v(inn) (inn is a gate): 10.8 MHz, 64 dB at tt. Run: scratch decks
  at tt, 2026-12-22.
- Same deck: the three AC excitations (1 A into one channel's pd, 1 V into another's vc, the OTA's
  test source) shared one supply through 1 Ohm and reached each other through it: the OTA's gain
  read 3 dB at 10 Hz. Fix: each instance on its own supply source. Run: as above.
- First bench run under signoff at tt (22:07): the trim conversion at code 8 stopped with "timestep
  too small" at the string DAC node xch.xdac.sb2 at 0.42 us, with spice/ota.spice under rework in
  the working tree (Rz 80 um, CL 14 um). The bench failed as it must (no figure, exit 1). The
  figures in the report come from a run by hand on the committed cells.
- The two-exposure records first added beta ln 8.5 to the ideal code of the fast exposure; a faster
  clock reads the same trip time as a lower code (80.8 MHz reads 21.4 codes lower). Caught by the
  records' test on the span file (34 LSB apart at 1 nA); fixed in model.response() and
  records.run_ends(). The ends.csv of the 40 nA / 340 nA run (scratch, tt) was written before the fix:
  its ideal column for 340 nA reads 136.53 where it should read 93.73; the model and transistor codes
  in it are unaffected.
- Model against transistors at 340 nA, 8.5 x F_pri (tt, trim code 15, cells of the 21:32 channel run):
  the model reads 92, the transistors 90 (trip 144.7 ns against 168.5 ns). At 3.4 V/us the OTA's
  first stage carries Cc x slope = 2 uA of its 4 uA tail, so its input leaves the linear range and the
  lag exceeds the linear (1 + Cp/Cf)/omega_u that the model carries (22.4 ns). Not fixed: it needs a
  large-signal lag term (tail current and Cc from a block run). 40 nA at F_pri agrees (94, 94; 1.0293
  against 1.0268 us).
