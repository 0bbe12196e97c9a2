dacspan: vref over the 32 trim codes, on the dac alone
* Stimulus: vrefin at {vrefin} through 1 kOhm; each trim pin through 1 kOhm from a bench source
* that the loop sets to 0 or vdd, one operating point a code.
* Load: the core's input gates, the ota pair on vc (60/0.4 um thick-oxide PMOS) and the
* comparator pair's inm half on vref (8/1 um NMOS), their channels at the rails for the most gate
* current.
* Figures: span_mv (code 31 minus code 0), steps_not_positive (steps of zero or less among the
* 31), step_min_mv. Each operating point counts only when the trim pins read the code just set,
* so a failed one cannot leave the previous code's values behind.
Vsup vdd 0 {vdd}
Vrin vrin 0 {vrefin}
Rrin vrin vrefin 1k
Vt0 s0 0 0
Vt1 s1 0 0
Vt2 s2 0 0
Vt3 s3 0 0
Vt4 s4 0 0
Rt0 s0 t0 1k
Rt1 s1 t1 1k
Rt2 s2 t2 1k
Rt3 s3 t3 1k
Rt4 s4 t4 1k
Xdac vdd 0 vrefin t0 t1 t2 t3 t4 vc vref dac

* core's input gates
XLvc vdd vc vdd vdd sg13_hv_pmos w=60u l=0.4u ng=6 as=10.2p ad=10.2p ps=62u pd=62u
XLvref 0 vref 0 0 sg13_lv_nmos w=8u l=1u ng=4 as=1.36p ad=1.36p ps=10u pd=10u

* the supply for the control loop, which sets the trim pins to 0 or vdd
.csparam vd = {vdd}

.control
let vr = vector(32)
let ok = 1
let code = 0
while code lt 32
  let rest = code
  let bit = 0
  while bit lt 5
    let level = const.vd * (rest - 2 * floor(rest / 2))
    alter vt$&bit = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  op

  * operating point guard: every trim pin at the level just set
  let rest = const.code
  let err = abs(v(t0) - const.vd * (rest - 2 * floor(rest / 2)))
  let rest = floor(rest / 2)
  let err = err + abs(v(t1) - const.vd * (rest - 2 * floor(rest / 2)))
  let rest = floor(rest / 2)
  let err = err + abs(v(t2) - const.vd * (rest - 2 * floor(rest / 2)))
  let rest = floor(rest / 2)
  let err = err + abs(v(t3) - const.vd * (rest - 2 * floor(rest / 2)))
  let rest = floor(rest / 2)
  let err = err + abs(v(t4) - const.vd * (rest - 2 * floor(rest / 2)))
  let const.ok = const.ok & (err lt 0.01) & (v(vref) gt v(vc)) & (v(vref) lt v(vrefin))
  let const.vr[const.code] = v(vref)
  let const.code = const.code + 1
end

let steps = const.vr[1,31] - const.vr[0,30]
let span = (const.vr[31] - const.vr[0]) * 1e3
let nonpositive = mean(steps le 0) * length(steps)
let smallest = vecmin(steps) * 1e3
let first = const.vr[0]
let last = const.vr[31]
if const.ok
  echo "vref_code0_v = $&first"
  echo "vref_code31_v = $&last"
  echo "span_mv = $&span"
  echo "steps_not_positive = $&nonpositive"
  echo "step_min_mv = $&smallest"
else
  echo "dacspan: no figure, an operating point failed its checks"
end
.endc
.end
