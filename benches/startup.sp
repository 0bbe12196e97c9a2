startup: bias start-up after a 1 us and after a 1 ms supply ramp
* Stimulus: two copies of the bias with its loads, each on its own supply that ramps from 0 to {vdd}
* through 1 Ohm: copy A in 1 us, copy B in 1 ms. Load: ib_cmp feeds the real comparator (idle: inp at
* 0.3 V, inm at 0.704 V, each through 1 kOhm; trip into 5 fF of latch input and wire); ib_ota feeds
* the real ota, connected as in reset (out tied to inn, inp at 0.3 V through 1 kOhm, 100 fF on out).
* A 0 V source in series with each output meters its current.
* Start state: the multiplier's degenerate zero-current point. A weak-inversion beta multiplier
* (loop gain K = 4 at small currents) can leave that point on the supply ramp's coupling alone, so a
* bench that only ramps the supply passes with the start-up removed. Here a bench-only switch holds
* each copy's NMOS gate line vbn at vss (every multiplier and output device off) until its supply ramp
* ends (1 us, 1 ms) and then opens (1e15 Ohm). The start-up sees the whole ramp. Without it, leakage
* alone lifts the multiplier in ~4-5 us at tt and ff and not within the run at ss, 0 C, so the row
* fails at ss_cold; with it the bias settles within 2 us.
* Figure: settle_us, the worst of the four (2 ramps x 2 outputs) times from the end of the supply
* ramp to the last exit from +-2 % of the final current (the current at 1.02 ms, which must itself be
* steady to 0.2 % over the last 5 us and between 0.3 and 3 uA, or nothing is printed).
VsupA vsupA 0 PWL(0 0 1u {vdd})
RsupA vsupA vddA 1
VsupB vsupB 0 PWL(0 0 1m {vdd})
RsupB vsupB vddB 1
* bench-only holds: closed (1 Ohm) while the control is high, open (1e15 Ohm) after the ramp's end
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e15
VhA hA 0 PWL(0 1 1u 1 1.001u 0)
VhB hB 0 PWL(0 1 1m 1 1.001m 0)
ShA xba.vbn 0 hA 0 swhold
ShB xbb.vbn 0 hB 0 swhold
Vvc vcs 0 0.3
Vvr vrs 0 0.704
* copy A
XbA vddA 0 ibotaA ibcmpA bias
VmoA ldotaA ibotaA 0
VmcA ldcmpA ibcmpA 0
XoA vddA 0 ldotaA vcA outA outA ota
RoA vcs vcA 1k
CoA outA 0 100f
RpA vcs inpA 1k
RmA vrs inmA 1k
XcA vddA 0 ldcmpA inpA inmA tripA comparator
CtA tripA 0 5f
* copy B
XbB vddB 0 ibotaB ibcmpB bias
VmoB ldotaB ibotaB 0
VmcB ldcmpB ibcmpB 0
XoB vddB 0 ldotaB vcB outB outB ota
RoB vcs vcB 1k
CoB outB 0 100f
RpB vcs inpB 1k
RmB vrs inmB 1k
XcB vddB 0 ldcmpB inpB inmB tripB comparator
CtB tripB 0 5f
.control
save i(VmoA) i(VmcA) i(VmoB) i(VmcB) i(VsupA) i(VsupB)
tran 5n 1.02m 0 20n
* final currents and their steadiness over the last 5 us
meas tran foa find i(VmoA) at=1.02m
meas tran fca find i(VmcA) at=1.02m
meas tran fob find i(VmoB) at=1.02m
meas tran fcb find i(VmcB) at=1.02m
meas tran poa find i(VmoA) at=1.015m
meas tran pca find i(VmcA) at=1.015m
meas tran pob find i(VmoB) at=1.015m
meas tran pcb find i(VmcB) at=1.015m
let okv = 1
let fl = vector(4)
let pl = vector(4)
let fl[0] = foa
let fl[1] = fca
let fl[2] = fob
let fl[3] = fcb
let pl[0] = poa
let pl[1] = pca
let pl[2] = pob
let pl[3] = pcb
let k = 0
while k lt 4
  if abs(fl[k]) lt 0.3u
    let okv = 0
  end
  if abs(fl[k]) gt 3u
    let okv = 0
  end
  if abs(fl[k] - pl[k]) gt 0.002 * abs(fl[k])
    let okv = 0
  end
  let k = k + 1
end
* current into each output, positive; flag the samples outside +-2 % of the final value; the last
* flagged time is the last exit from the band (time rises, so it is the largest of time * flag)
let ioa = abs(i(VmoA))
let ica = abs(i(VmcA))
let iob = abs(i(VmoB))
let icb = abs(i(VmcB))
let eoa = abs(ioa - abs(foa)) gt 0.02 * abs(foa)
let eca = abs(ica - abs(fca)) gt 0.02 * abs(fca)
let eob = abs(iob - abs(fob)) gt 0.02 * abs(fob)
let ecb = abs(icb - abs(fcb)) gt 0.02 * abs(fcb)
* settling from the end of each copy's ramp (1 us, 1 ms); in band before the ramp ended reads 0
let soa = (vecmax(time * eoa) - 1u) * 1e6
let sca = (vecmax(time * eca) - 1u) * 1e6
let sob = (vecmax(time * eob) - 1m) * 1e6
let scb = (vecmax(time * ecb) - 1m) * 1e6
let s1 = (soa gt sca) * soa + (soa le sca) * sca
let s2 = (sob gt scb) * sob + (sob le scb) * scb
let s1 = (s1 gt 0) * s1 + 0
let s2 = (s2 gt 0) * s2 + 0
let sw = (s1 gt s2) * s1 + (s1 le s2) * s2
let ia = abs(foa) * 1e6
let ic = abs(fca) * 1e6
if okv = 1
  echo "i_ota_ua = $&ia"
  echo "i_cmp_ua = $&ic"
  echo "settle_1us_ramp_us = $&s1"
  echo "settle_1ms_ramp_us = $&s2"
  echo "settle_us = $&sw"
else
  echo "startup: final current out of 0.3-3 uA or not steady: no figure"
end
.endc
.end
