* ota: the integrator's two-stage Miller OTA (phologq architecture, sections 1 and 3).
* inp: vc (0.300 V, the reset level); inn: the summing node pd; out: the integrator output, which
* ramps from vc up through vref (0.642-0.763 V) and must swing to 0.85 V with its gain kept.
* ib: the bias block sinks 1 uA from this node; the diode-connected PMOS here holds it and both
* stage currents are mirrored from it. Currents at tt (ib = 1 uA): reference 1, tail 8, second
* stage 3: 12 uA (14.4 uW).
* Unit PMOS finger w = 2 um, l = 2 um (1 uA) in every mirror so the ratios are finger counts.
* Junction areas follow the kit's finger rule (0.34 um outer, 0.38 um inner diffusion).
.subckt ota vdd vss ib inp inn out

* --- bias: the 1 uA reference ---
* diode, one unit finger; l = 2 um for output resistance and matching of the copies below
XM0 ib ib vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* low-pass on the mirror gates: the bias block's current noise would reach out through the tail
* and the load; 4 x 52 kOhm rppd with 1.4 pF of cmim to vdd puts the corner near 0.55 MHz
XRf1 ib nf1 vss rppd w=0.5u l=100u b=0
XRf2 nf1 nf2 vss rppd w=0.5u l=100u b=0
XRf3 nf2 nf3 vss rppd w=0.5u l=100u b=0
XRf4 nf3 nbf vss rppd w=0.5u l=100u b=0
XCb nbf vdd cap_cmim w=30u l=30u

* --- stage 1: PMOS pair at the 0.3 V common mode ---
* tail, eight unit fingers: 8 uA, doubled with Cc so that the in-band noise at out, about kT/Cc,
* falls while the crossover stays where it was
XM7 tail nbf vdd vdd sg13_lv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
* input pair, thick-oxide PMOS: inn is the summing node, and a thin-oxide gate there leaks 6 pA
* (tt) to 20 pA (ff, 70 C) of tunnelling current into it, more than the 3.4 pA at the low end
* of the range; the thick oxide leaks nothing measurable. Bulk on the tail (own n-well) for the
* lower |Vt| that the headroom needs. W = 60 um (six 10 um fingers): weak inversion,
* gm/Id ~ 24, gm ~ 90 uS at 4 uA for GBW = gm/(2 pi Cc) ~ 12 MHz; W*L = 24 um^2: sigma(dVt) =
* 4.5 mV*um/sqrt(24 um^2) = 0.9 mV a device. Minimum thick-oxide l = 0.4 um keeps Cgg ~ 38 fF.
* inp's side drives the output node x1, the diode is on inn's side: x1 falls as inp rises.
XM1 x1 inp tail tail sg13_hv_pmos w=60u l=0.4u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u
XM2 x2 inn tail tail sg13_hv_pmos w=60u l=0.4u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u
* NMOS mirror load: l = 4 um for output resistance (the thin-oxide NMOS gds sets the first
* stage's gain, ~34 dB) and W*L = 8 um^2 for matching (3.9 mV*um / 2.8 um = 1.4 mV a device,
* divided by gm1/gm3 ~ 2 at the input); at 4 uA a side gm3 ~ 45 uS keeps the mirror pole well
* above the crossover
XM3 x2 x2 vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 x1 x2 vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* --- stage 2: NMOS common source, PMOS source load ---
* 3 uA; w = 3 um, l = 2 um: gm5 ~ 44 uS for the second pole well above the crossover, l = 2 um
* for gain (second stage ~30 dB) without loading x1 with more than ~35 fF
XM5 out x1 vss vss sg13_lv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* source load, three unit fingers: 3 uA; Vds,sat ~ 0.17 V, so out reaches 0.85 V at 1.08 V
XM6 out nbf vdd vdd sg13_lv_pmos w=6u l=2u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u

* --- Miller compensation ---
* Cc: 28 x 28 um cmim ~ 1.2 pF. The in-band noise at out scales as kT/Cc; with the 8 uA tail the
* crossover stays low enough that the reset's phase margin holds 61 deg at ss with the passives'
* bcs corner (24.5 um gave 51 deg there). The slew rate, I_tail/Cc, sets the reset's settling:
* about 270 ns to 1 mV from code 31 at ss, 1.08 V, 0 C
XCc cz out cap_cmim w=28u l=28u
* nulling resistor, rppd 0.5 x 80 um ~ 42 kOhm (> 1/gm5 ~ 23 kOhm): the left-half-plane zero
* at 1/(2 pi Cc (Rz - 1/gm5)) ~ 7 MHz near the output pole gm5/CL holds the phase margin in reset
* (unity feedback) with CL below; a longer Rz slowed the reset's last millivolt
XRz x1 cz vss rppd w=0.5u l=80u b=0
* output capacitor, 20 x 20 um cmim ~ 0.60 pF: above the loop band the out node is held only by
* 1/gm5 through Cc and Rz, and the noise of M5, M6 and Rz there integrates to about kT/C of out.
* More CL lowers the output pole gm5/CL under the crossover: with Cc above, 20 um keeps the reset
* phase margin at 67 deg or more at every corner
XCL out vss cap_cmim w=20u l=20u

.ends ota
