startup: bias start-up from the zero-current state with the supply up, and after a 1 us and a 10 ms supply ramp
* Stimulus: four copies of the bias with their loads, each on its own supply ramping through 1 Ohm
* in 1 us (A, C) or 10 ms (B, D). A and B are held at zero current until 1 us after the ramp.
* Load: the real comparator, idle, and the real ota in reset, each output metered by a 0 V source.
* Start-up current: the extracted bias's devices carry no names, so XMS1 and XMS2 are read as bench
* replicas of the same size, driven at the bias's own vbp, xs, vbn and vdd through unity-gain
* sources, which the bias does not feel.
* Figures: settle_us, the worst time from the release (A, B) or the ramp's end (C, D) to the last
* exit from +-2 % of the final current; startup_inject_ua, the smaller of A's and B's peak current
* in XMS1 after the release; startup_idle_ua, the largest start-up current at the end.

* --- START-UP REPLICAS ---
* inject and total read as volts across 1 Ohm, one volt an ampere
.subckt startrep vdd vbn vbp xs inject total
Evdd rvdd 0 vdd 0 1
Evbn rvbn 0 vbn 0 1
Evbp rvbp 0 vbp 0 1
Exs rxs 0 xs 0 1
Vinj rvbp dinj 0
XMS1 dinj rxs 0 0 sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Vpul pxs rxs 0
XMS2 pxs rvbn rvdd rvdd sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Finj 0 inject Vinj 1
Rinj inject 0 1
Ftot1 0 total Vinj 1
Ftot2 0 total Vpul 1
Rtot total 0 1
.ends startrep

* --- SUPPLIES AND REFERENCES ---
VsupA vsupA 0 PWL(0 0 1u {vdd})
RsupA vsupA vddA 1
VsupB vsupB 0 PWL(0 0 10m {vdd})
RsupB vsupB vddB 1
VsupC vsupC 0 PWL(0 0 1u {vdd})
RsupC vsupC vddC 1
VsupD vsupD 0 PWL(0 0 10m {vdd})
RsupD vsupD vddD 1
Vvc vcs 0 0.3
Vvr vrs 0 0.704

* --- BENCH-ONLY HOLDS ---
* A weak-inversion beta multiplier can leave its zero-current point on the ramp's coupling alone,
* so a bench that only ramps the supply passes with the start-up removed. Held and without a
* start-up, the bias at ss, 1.08 V, 0 C starts 44 us after the release, or not within the run.
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e15
VhA hA 0 PWL(0 1 2u 1 2.001u 0)
VhB hB 0 PWL(0 1 10.001m 1 10.001001m 0)
ShA xba.vbn 0 hA 0 swhold
ShB xbb.vbn 0 hB 0 swhold

* --- COPY A ---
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
XrA vddA xba.vbn xba.vbp xba.xs injA suA startrep

* --- COPY B ---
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
XrB vddB xbb.vbn xbb.vbp xbb.xs injB suB startrep

* --- COPY C ---
XbC vddC 0 ibotaC ibcmpC bias
VmoC ldotaC ibotaC 0
VmcC ldcmpC ibcmpC 0
XoC vddC 0 ldotaC vcC outC outC ota
RoC vcs vcC 1k
CoC outC 0 100f
RpC vcs inpC 1k
RmC vrs inmC 1k
XcC vddC 0 ldcmpC inpC inmC tripC comparator
CtC tripC 0 5f
XrC vddC xbc.vbn xbc.vbp xbc.xs injC suC startrep

* --- COPY D ---
XbD vddD 0 ibotaD ibcmpD bias
VmoD ldotaD ibotaD 0
VmcD ldcmpD ibcmpD 0
XoD vddD 0 ldotaD vcD outD outD ota
RoD vcs vcD 1k
CoD outD 0 100f
RpD vcs inpD 1k
RmD vrs inmD 1k
XcD vddD 0 ldcmpD inpD inmD tripD comparator
CtD tripD 0 5f
XrD vddD xbd.vbn xbd.vbp xbd.xs injD suD startrep

.control
save i(VmoA) i(VmcA) i(VmoB) i(VmcB) i(VmoC) i(VmcC) i(VmoD) i(VmcD) v(vddA) v(vddB)
save v(injA) v(injB) v(suA) v(suB) v(suC) v(suD)
* 2 us step limit: the step control takes ns steps through each start, and settle_us lies within
* 10 ns of a run limited to 20 ns (tt, 70 C) and within 1 % of one limited to 0.1 us (ss, 1.08 V, 0 C)
tran 2u 10.03m 0 2u

* output currents, positive
let ioa = abs(i(VmoA))
let ica = abs(i(VmcA))
let iob = abs(i(VmoB))
let icb = abs(i(VmcB))
let ioc = abs(i(VmoC))
let icc = abs(i(VmcC))
let iod = abs(i(VmoD))
let icd = abs(i(VmcD))

* final currents and their steadiness over the last 5 us
meas tran foa find ioa at=10.03m
meas tran fca find ica at=10.03m
meas tran fob find iob at=10.03m
meas tran fcb find icb at=10.03m
meas tran foc find ioc at=10.03m
meas tran fcc find icc at=10.03m
meas tran fod find iod at=10.03m
meas tran fcd find icd at=10.03m
meas tran poa find ioa at=10.025m
meas tran pca find ica at=10.025m
meas tran pob find iob at=10.025m
meas tran pcb find icb at=10.025m
meas tran poc find ioc at=10.025m
meas tran pcc find icc at=10.025m
meas tran pod find iod at=10.025m
meas tran pcd find icd at=10.025m

* held copies just before the release
meas tran zoa find ioa at=1.99u
meas tran zca find ica at=1.99u
meas tran zob find iob at=10.0009m
meas tran zcb find icb at=10.0009m
meas tran uva find v(vddA) at=1.99u
meas tran uvb find v(vddB) at=10.0009m
meas tran eva find v(vddA) at=10.03m
meas tran evb find v(vddB) at=10.03m

* start-up currents
let jxa = abs(v(injA))
let jxb = abs(v(injB))
let sua = abs(v(suA))
let sub = abs(v(suB))
let suc = abs(v(suC))
let sud = abs(v(suD))
meas tran ja max jxa from=2u to=4u
meas tran jb max jxb from=10.001m to=10.003m
meas tran qa find sua at=10.03m
meas tran qb find sub at=10.03m
meas tran qc find suc at=10.03m
meas tran qd find sud at=10.03m

* operating checks
let okv = 1
let fl = vector(8)
let pl = vector(8)
let fl[0] = foa
let fl[1] = fca
let fl[2] = fob
let fl[3] = fcb
let fl[4] = foc
let fl[5] = fcc
let fl[6] = fod
let fl[7] = fcd
let pl[0] = poa
let pl[1] = pca
let pl[2] = pob
let pl[3] = pcb
let pl[4] = poc
let pl[5] = pcc
let pl[6] = pod
let pl[7] = pcd
let k = 0
while k lt 8
  if fl[k] lt 0.3u
    let okv = 0
  end
  if fl[k] gt 3u
    let okv = 0
  end
  if abs(fl[k] - pl[k]) gt 0.002 * fl[k]
    let okv = 0
  end
  let k = k + 1
end
if zoa gt 0.02 * foa
  let okv = 0
end
if zca gt 0.02 * fca
  let okv = 0
end
if zob gt 0.02 * fob
  let okv = 0
end
if zcb gt 0.02 * fcb
  let okv = 0
end
if uva lt 0.99 * eva
  let okv = 0
end
if uvb lt 0.99 * evb
  let okv = 0
end

* settling: time rises, so the last sample outside +-2 % of the final value is the largest of
* time x flag. A copy that settled before its reference time reads 0.
let eoa = abs(ioa - foa) gt 0.02 * foa
let eca = abs(ica - fca) gt 0.02 * fca
let eob = abs(iob - fob) gt 0.02 * fob
let ecb = abs(icb - fcb) gt 0.02 * fcb
let eoc = abs(ioc - foc) gt 0.02 * foc
let ecc = abs(icc - fcc) gt 0.02 * fcc
let eod = abs(iod - fod) gt 0.02 * fod
let ecd = abs(icd - fcd) gt 0.02 * fcd
let st = vector(8)
let st[0] = (vecmax(time * eoa) - 2u) * 1e6
let st[1] = (vecmax(time * eca) - 2u) * 1e6
let st[2] = (vecmax(time * eob) - 10.001m) * 1e6
let st[3] = (vecmax(time * ecb) - 10.001m) * 1e6
let st[4] = (vecmax(time * eoc) - 1u) * 1e6
let st[5] = (vecmax(time * ecc) - 1u) * 1e6
let st[6] = (vecmax(time * eod) - 10m) * 1e6
let st[7] = (vecmax(time * ecd) - 10m) * 1e6
let st = (st gt 0) * st
let sh = vecmax(st[0,3])
let sr = vecmax(st[4,7])
let sw = vecmax(st)
let ia = foa * 1e6
let ic = fca * 1e6
let ji = ((ja lt jb) * ja + (ja ge jb) * jb) * 1e6
let ql = vector(4)
let ql[0] = qa
let ql[1] = qb
let ql[2] = qc
let ql[3] = qd
let qi = vecmax(ql) * 1e6
if okv = 1
  echo "i_ota_ua = $&ia"
  echo "i_cmp_ua = $&ic"
  echo "startup_inject_ua = $&ji"
  echo "startup_idle_ua = $&qi"
  echo "settle_held_us = $&sh"
  echo "settle_ramp_us = $&sr"
  echo "settle_us = $&sw"
else
  echo "startup: zero state not held, supply not up at the release, or a final current out of 0.3-3 uA or not steady: no figure"
end
.endc
.end
