compdelay: comparator delay on the integrator's own 0.4 V/us ramp, at trim codes 0 and 31
* Stimulus: 40 nA into pd ramps out at 0.4 V/us after start falls at 1 us, in two channels at trim
* codes 0 and 31 (vref 0.642 and 0.763 V). Load: the core's own latch, 5 fF on hold.
* Figure: delay_ns, the worse of the two, from v(out) = v(vref) to trip crossing vdd/2.
.include spice/core.spice
.include spice/channel.spice
* KLU: the extracted string's matrix factors seven times faster than with the default solver
.option klu
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Vrin vrin 0 {vrefin}
RrinA vrin vrefinA 1k
RrinB vrin vrefinB 1k
Vst sts 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
Rst sts start 1k
Cst start 0 10f

* trim codes 0 and 31
Rta0 ta0 0 1k
Rta1 ta1 0 1k
Rta2 ta2 0 1k
Rta3 ta3 0 1k
Rta4 ta4 0 1k
Rtb0 tb0 vdd 1k
Rtb1 tb1 vdd 1k
Rtb2 tb2 vdd 1k
Rtb3 tb3 vdd 1k
Rtb4 tb4 vdd 1k

* photodiodes
IpdA pdA 0 40n
CpdA pdA 0 50f
RpdA pdA 0 10T
IpdB pdB 0 40n
CpdB pdB 0 50f
RpdB pdB 0 10T

* channels
XA vdd 0 vrefinA pdA start ta0 ta1 ta2 ta3 ta4 holdA channel
XB vdd 0 vrefinB pdB start tb0 tb1 tb2 tb3 tb4 holdB channel
ChA holdA 0 5f
ChB holdB 0 5f

.control
save v(xa.xcore.out) v(xa.vref) v(xa.trip) v(xb.xcore.out) v(xb.vref) v(xb.trip) v(vdd) v(xa.vc)
tran 1n 2.6u
meas tran vca avg v(xa.vc) from=0.8u to=0.95u
meas tran vra avg v(xa.vref) from=0.8u to=0.95u
meas tran vrb avg v(xb.vref) from=0.8u to=0.95u
let span0 = (vra - vca) * 1e3
let span31 = (vrb - vca) * 1e3
echo "vref_minus_vc_code0_mv = $&span0"
echo "vref_minus_vc_code31_mv = $&span31"
let vh = v(vdd)[length(v(vdd))-1] / 2
let da = v(xa.xcore.out) - v(xa.vref)
let db = v(xb.xcore.out) - v(xb.vref)
meas tran tca when da=0 rise=1 from=1.05u
meas tran tta when v(xa.trip)=vh rise=1 from=1.05u
meas tran tcb when db=0 rise=1 from=1.05u
meas tran ttb when v(xb.trip)=vh rise=1 from=1.05u
let d0 = (tta - tca) * 1e9
let d31 = (ttb - tcb) * 1e9
let worst = (d0 gt d31) * d0 + (d0 le d31) * d31
echo "delay_code0_ns = $&d0"
echo "delay_code31_ns = $&d31"
echo "delay_ns = $&worst"
.endc
.end
