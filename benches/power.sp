power: power of the analog blocks and the string, from a transient over conversions at typical
* Stimulus: the whole macro at code 16 converting 4 nA (the trip at ~10 us), with start pulses at 1 us
* and 15 us (1 kOhm, 1 ns edges), supply through 1 Ohm, the reference 0.9 V through 1 kOhm.
* Figure: p_uw, the average over 2-22 us of the supply power plus the power into the vrefin pin.
.include spice/core.spice
.include spice/channel.spice
* KLU: the extracted string's matrix factors seven times faster than with the default solver
.option klu
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Vrin vrin 0 {vrefin}
Rrin vrin vrefin 1k
Vst sts 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 15u 0 15.001u {vdd} 15.2u {vdd} 15.201u 0)
Rst sts start 1k
Cst start 0 10f
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 t4 vdd 1k
Ipd pd 0 4n
Cpd pd 0 50f
Rpd pd 0 10T
Xch vdd 0 vrefin pd start t0 t1 t2 t3 t4 hold channel
Chold hold 0 5f
.control
save v(vdd) i(vsup) v(vrefin) i(vrin) v(hold)
tran 5n 22u
let psup = -v(vdd) * i(vsup)
let pref = -v(vrefin) * i(vrin)
meas tran ps avg psup from=2u to=22u
meas tran pr avg pref from=2u to=22u
meas tran th when v(hold)=0.6 rise=1 from=1.1u
let p = (ps + pr) * 1e6
let psu = ps * 1e6
echo "p_supply_uw = $&psu"
echo "p_uw = $&p"
.endc
.end
