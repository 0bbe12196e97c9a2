compdelay: comparator delay of the drawn core on the integrator's own 0.4 V/us ramp, codes 0 and 31
* Stimulus: 40 nA into pd ramps out at 0.4 V/us after start falls at 1 us, in two cores with vref
* at codes 0 and 31 (0.642 and 0.763 V). Load: the core's own latch, 5 fF on hold.
* Figure: delay_ns, the worse of the two, from v(out) = v(vref) to trip crossing vdd/2.
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Vst sts 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
Rst sts start 1k
Cst start 0 10f

* --- BIAS ---
* The core alone is drawn, so NMOS mirrors stand in for the bias block's outputs, at 0.69 uA, its
* lowest output over the corners (ss_cold, 0 C).
Iref vdd nb 0.69u
XMR nb nb 0 0 sg13_lv_nmos w=2u l=4u ng=2 as=0.58p ad=0.58p ps=5.16u pd=5.16u
XMOA iboa nb 0 0 sg13_lv_nmos w=2u l=4u ng=2 as=0.58p ad=0.58p ps=5.16u pd=5.16u
XMCA ibca nb 0 0 sg13_lv_nmos w=2u l=4u ng=2 as=0.58p ad=0.58p ps=5.16u pd=5.16u
XMOB ibob nb 0 0 sg13_lv_nmos w=2u l=4u ng=2 as=0.58p ad=0.58p ps=5.16u pd=5.16u
XMCB ibcb nb 0 0 sg13_lv_nmos w=2u l=4u ng=2 as=0.58p ad=0.58p ps=5.16u pd=5.16u

* --- REFERENCES ---
* the string's Thevenin voltages and source resistances (33.6 kOhm at vc, 31.0 and 19.5 kOhm at
* codes 0 and 31) with the dac's filters; the tap tree's on-resistance is left out
Evc vcs 0 vrin 0 {50.34/151.01}
Evr0 vr0s 0 vrin 0 {(50.34 + 57.21)/151.01}
Evr31 vr31s 0 vrin 0 {(50.34 + 57.21 + 31*0.661)/151.01}
Vrin vrin 0 {vrefin}
Rvca vcs vca 33.6k
XCVCA vca 0 cap_cmim w=41u l=41u
Rvcb vcs vcb 33.6k
XCVCB vcb 0 cap_cmim w=41u l=41u
Rvr0 vr0s vref0 31.0k
XCVR0 vref0 0 cap_cmim w=37u l=37u
Rvr31 vr31s vref31 19.5k
XCVR31 vref31 0 cap_cmim w=37u l=37u

* --- PHOTODIODES ---
IpdA pdA 0 40n
CpdA pdA 0 50f
RpdA pdA 0 10T
IpdB pdB 0 40n
CpdB pdB 0 50f
RpdB pdB 0 10T

* --- CORES ---
XA vdd 0 iboa ibca vca vref0 pdA start tripA holdA core
XB vdd 0 ibob ibcb vcb vref31 pdB start tripB holdB core
ChA holdA 0 5f
ChB holdB 0 5f

.control
save v(xa.out) v(vref0) v(tripA) v(xb.out) v(vref31) v(tripB) v(vdd)
tran 1n 2.6u
let vh = v(vdd)[length(v(vdd))-1] / 2
let da = v(xa.out) - v(vref0)
let db = v(xb.out) - v(vref31)
meas tran tca when da=0 rise=1 from=1.05u
meas tran tta when v(tripA)=vh rise=1 from=1.05u
meas tran tcb when db=0 rise=1 from=1.05u
meas tran ttb when v(tripB)=vh rise=1 from=1.05u
let d0 = (tta - tca) * 1e9
let d31 = (ttb - tcb) * 1e9
let worst = (d0 gt d31) * d0 + (d0 le d31) * d31
echo "delay_code0_ns = $&d0"
echo "delay_code31_ns = $&d31"
echo "delay_ns = $&worst"
.endc
.end
