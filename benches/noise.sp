noise: noise at the comparator input, rms, without photocurrent shot noise -- an estimate
* An estimate from .noise (ngspice has no periodic noise analysis), in three terms summed in power:
*  reset  the charge that the opening reset switch leaves on the summing node, referred to the output:
*         v(out) - (1 + Cp/Cf) v(pd) in the reset state (design review R7 and the second review's case
*         on the retained charge), with k = 1 + Cp/Cf measured below as v(out)/v(pd) when vc moves
*         (the summing node's own charge balance: vc alone would read low where pd does not follow it
*         fully, 0.70 at ff_hot 70 C), 13.5 Hz to 10 GHz;
*  integ  v(out) - v(vref) while integrating, with the dac, from 13.5 Hz (1/(2 pi 11.76 ms), the longest
*         exposure) to 10 GHz;
*  cmp    the comparator's own noise at its decision point: a comparator with inp = inm = 0.704 V
*         (its systematic offset, under 2 mV, keeps the first stage linear: a gain of ~27 moves o1 by
*         less than 60 mV), the noise of its first stage's output (o1)
*         referred to its input frequency by frequency (inoise) and integrated from 13.5 Hz to
*         20.8 MHz, the noise bandwidth 1/(4 t_d) of a 12 ns decision (the delay budget). The later
*         stages' noise, divided by the first stage's gain, is left out.
* Integrating mode has no DC path through Cf: the operating point is the end of a 6 us transient from
* out = 0.5 V (mid-ramp, by .ic) with the latch at hold = 0, and a bench-only 1e15 H inductor in series
* with 0.2 V gives the DC path that a plain operating point would need; it is open at every analysis
* frequency. No figure is printed unless 0.3 V < v(out) < 0.7 V there (design review R2).
* Each channel: supply through 1 Ohm, reference through 1 kOhm, trim code 16 (t4 high) through 1 kOhm,
* the photodiode 50 fF and 10 TOhm (its current source, noiseless here, is left out: no shot noise).
.include spice/core.spice
.include spice/channel.spice
.param kret = 1.6
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Vrin vrin 0 {vrefin}
Rrini vrin rini 1k
Rrinr vrin rinr 1k
Rrink vrin rink 1k
Rt0 tlo 0 1k
Rt4 thi vdd 1k
Vstlo stlo 0 0
Rstlo stlo stlo_p 1k
Vsthi sthi 0 {vdd}
Rsthi sthi sthi_p 1k
* -- integrating channel: start low, latch reset (nodeset), out held mid-ramp by the bench-only path
Cpdi pdi 0 50f
Rpdi pdi 0 10T
Xi vdd 0 rini pdi stlo_p tlo tlo tlo tlo thi holdi channel
Chi holdi 0 5f
Lbi xi.xcore.out nbi 1e15
Vbi nbi pdi 0.2
* bench-only: the comparator's trip held low through 1 kOhm, so that no glitch of it in the transient
* that finds the operating point sets the latch (out sits 0.2 V below vref, where trip is low anyway)
Rtci xi.trip 0 1k
* -- reset channel: start high (the switch closed); the retained-charge output
Cpdr pdr 0 50f
Rpdr pdr 0 10T
Xr vdd 0 rinr pdr sthi_p tlo tlo tlo tlo thi holdr channel
Chr holdr 0 5f
Bret ret 0 V = v(xr.xcore.out) - kret * v(pdr)
* -- k = 1 + Cp/Cf: out over pd in integrating mode, vc driven by the bench through 1 uF at 10 kHz
Cpdk pdk 0 50f
Rpdk pdk 0 10T
Xk vdd 0 rink pdk stlo_p tlo tlo tlo tlo thi holdk channel
Chk holdk 0 5f
Lbk xk.xcore.out nbk 1e15
Vbk nbk pdk 0.2
Rtck xk.trip 0 1k
Vkac kac 0 0 AC 1
Ckac kac xk.vc 1u
* -- comparator at its decision point, from its own bias: inm at 0.704 V, inp at the balance
* (its OTA output, ibon, is left unloaded: the NMOS sink sits in triode at 0 V and sets nothing)
Xbn vdd 0 ibon ibcn bias
Xcn vdd 0 ibcn cinp cinm ctrip comparator
Ctrip ctrip 0 3f
Vcinm cinm 0 0.704 AC 1
Vcinp cinp 0 0.704
* the latches start from hold = 0 and the operating point is the end of a 6 us transient from there
* (optran, no gmin stepping, which would leave the bistable latch to chance); the integrating outs start
* mid-ramp
.ic v(xi.xcore.xrst.q)=0 v(xi.xcore.xrst.qb)={vdd} v(xk.xcore.xrst.q)=0 v(xk.xcore.xrst.qb)={vdd}
+ v(xi.xcore.out)=0.5 v(pdi)=0.3 v(xk.xcore.out)=0.5 v(pdk)=0.3
.control
optran 0 0 0 10n 6u 0
op
let latch = (v(holdi) lt 0.1) * (v(holdk) lt 0.1) * (v(holdr) lt 0.1)
if latch = 0
  echo "noise: a latch is set at the operating point; no figure"
  quit 1
end
let vout = v(xi.xcore.out)
let guard = (vout gt 0.3) * (vout lt 0.7)
if guard = 0
  echo "noise: the integrating operating point has out outside 0.3-0.7 V; no figure"
  quit 1
end
echo "integrating out at $&vout V"
let o1d1 = v(xcn.o1) - v(xcn.d1)
echo "comparator first stage: o1 - d1 is $&o1d1 V at inp = inm"
* k = 1 + Cp/Cf from the integrating channel's response to vc, as out over pd
ac lin 1 10k 10k
let kmeas = abs(v(xk.xcore.out) / v(pdk))
let kvc = abs(v(xk.xcore.out) / v(xk.vc))
let pdvc = abs(v(pdk) / v(xk.vc))
echo "k from vc $&kvc; pd follows vc by $&pdvc"
set kval = $&kmeas
* the first stage's low-frequency gain (for the record)
ac lin 1 13.5 13.5
let gcmp = abs(v(xcn.o1))
set gval = $&gcmp
* integrating term
noise v(xi.xcore.out, xi.vref) Vkac dec 10 13.5 10g
let vn_int = onoise_total * 1e3
set vint = $&vn_int
* comparator term
noise v(xcn.o1) Vcinm dec 10 13.5 20.8meg
let vn_cmp = inoise_total * 1e3
set vcmp = $&vn_cmp
* reset term, with the measured k
alterparam kret = $kval
reset
noise v(ret) Vkac dec 10 13.5 10g
let vn_rst = onoise_total * 1e3
let vn = sqrt($vint^2 + $vcmp^2 + vn_rst^2)
echo "k_ret = $kval"
echo "cmp_gain = $gval"
echo "vn_reset_mv = $&vn_rst"
echo "vn_int_mv = $vint"
echo "vn_cmp_mv = $vcmp"
echo "vn_mv = $&vn"
.endc
.end
