* comparator: continuous-time, three stages (NMOS-input pair, PMOS common source, CMOS inverter)
* and an inverter to the rail. trip is high when inp > inm.
* inp: the integrator output `out` (ramps up through vref); inm: vref from the dac (cmim-filtered).
* ib: the bias block sinks 1 uA from this node; the diode-connected PMOS here holds it and every
* current of the comparator is mirrored from it.
* Currents at tt (ib = 1 uA): reference 1 + 0.5, tail 5.5 (idle, 7.0 uA nominal, 7.4 uA simulated:
* the mirror copies sit at a higher Vds than their diodes); stage 2 adds 1.0 (1.4 simulated) only
* while trip is high, i.e. from a trip until the reset brings inp back under inm; stage 3 and the
* output inverter draw only while switching.
* Unit fingers (w = 1 um, l = 2 um) in every mirror, so narrow-width effects cancel in the ratios.
.subckt comparator vdd vss ib inp inm trip

* --- bias: 1 uA reference in, NMOS gate voltage nb out ---
* diode that holds ib; two unit fingers, l = 2 um for matching and output resistance
XMP0 ib ib vdd vdd sg13_lv_pmos w=2u l=2u ng=2 as=0.58p ad=0.58p ps=5.16u pd=5.16u
* one finger: 0.5 uA into the NMOS reference diode
XMP1 nb ib vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* NMOS reference diode, unit finger, 0.5 uA
XMN0 nb nb vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* --- stage 1: NMOS pair at the input common mode 0.64-0.76 V ---
* tail: 11 unit fingers, 5.5 uA: the pair's gm sets both the input noise (white, 2qI/gm^2 a device)
* and the delay on a slow ramp (gm over the capacitance at o1); Vds,sat ~ 0.1 V, and the wide pair's
* low Vgs keeps the tail node >= 150 mV at vref 0.642 V, ss, 1.08 V, 0 C
XMN1 tail nb vss vss sg13_lv_nmos w=11u l=2u ng=11 as=3.19p ad=3.19p ps=28.38u pd=28.38u
* input pair: W*L = 8 um^2 each for sigma(dVt) = 3.9 mV*um/sqrt(8 um^2) = 1.4 mV a device
* (pair 1.95 mV, 3 sigma offset <= 8 mV with the load). W/L = 8 (two 4 um fingers, l = 1 um) puts
* it deep in weak inversion (gm/Id near 1/(n*Ut)): the input noise falls with 1/gm while the gate
* area, and so Pelgrom mismatch and flicker, stay those of a 4/2 um device. Wider (16/1 um) was
* quieter still but its drain capacitance at o1 slowed the decision by ~2 ns.
* inp sits on the output side (o1), inm on the diode side: o1 falls as inp rises.
XM1 d1 inm tail vss sg13_lv_nmos w=8u l=1u ng=2 as=2.320p ad=2.320p ps=17.16u pd=17.16u
XM2 o1 inp tail vss sg13_lv_nmos w=8u l=1u ng=2 as=2.320p ad=2.320p ps=17.16u pd=17.16u
* PMOS mirror load, 4 unit fingers each (8 um^2: sigma 0.8 mV a device, seen at the input scaled
* by gm_p/gm_n < 1); wide for low |Vgs| so the pair keeps Vds at vref 0.763 V and 1.08 V
XM3 d1 d1 vdd vdd sg13_lv_pmos w=4u l=2u ng=4 as=1.16p ad=1.16p ps=10.32u pd=10.32u
XM4 o1 d1 vdd vdd sg13_lv_pmos w=4u l=2u ng=4 as=1.16p ad=1.16p ps=10.32u pd=10.32u
* band limit at o1, 2 x 2 um cmim: the first stage's white noise reaches the decision over a band
* set by its own speed, and with only device and wire capacitance at o1 it decided in 2.4 ns at ff,
* 70 C, where its noise read 0.30 mV. With the cap and the drawn wiring (about 5 fF) it decides in
* 6.5 ns there (0.17 mV) and in 16.4 ns at ss, 1.08 V, 0 C; 3 x 3 um took that to 20.8 ns
XC_o1 o1 vss cap_cmim w=2u l=2u

* --- stage 2: PMOS common source on o1, sink 1 uA ---
* small (0.5/0.4 um) so its gate adds little to the set capacitance at o1; W/L chosen so the stage
* switches at the o1 of balance with the load at 2.75 uA a side (systematic offset -0.1 to -2 mV
* from ss 0 C to ff 70 C)
XM5 o2 o1 vdd vdd sg13_lv_pmos w=0.5u l=0.4u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
* sink: two unit fingers, 1 uA: twice the first cut's, so o2 charges through vdd/2 sooner (-3 ns at
* ss, 1.08 V, 0 C)
XMN2 o2 nb vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.58p ad=0.58p ps=5.16u pd=5.16u

* --- stage 3: CMOS inverter on o2 (o2 swings rail to rail) ---
* An NMOS common source with a PMOS current source mirrored from ib oscillated on a 1 mV/ms ramp at
* ss, 1.08 V, 0 C: o3's swing coupled into ib through that source's gate-drain capacitance and moved
* every current of the comparator. The inverter keeps o3 off the bias lines.
* l = 0.3 um: at the minimum length (0.7 ns faster) the channel's transient at ff, 1.32 V, 70 C
* stopped on a too-small time step at the trip
XM6 o3 o2 vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP2 o3 o2 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u

* --- inverter to the rail: drives a NOR input of the reset latch ---
XM7 trip o3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM8 trip o3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u

.ends comparator
