* core: the drawn core of phologq -- the integrating capacitor, the integrator OTA, the reset switch
* with its latch, and the comparator (phologq architecture, sections 1 and 3).
* The photocurrent pulls charge out of pd (the OTA's inverting input, held at vc); Cf supplies it and
* out ramps up from vc at I/Cf. When out rises through vref the comparator sets the latch, and hold
* closes the reset switch until the next start. start (dominant) holds the integrator in reset.
.subckt core vdd vss ib_ota ib_cmp vc vref pd start trip hold
* Cf = C (Vc - Vref) trip charge of 40 fC at 0.4 V: 8.1 um x 8.1 um of MIM = 98.4 fF of area plus
* 1.3 fF of perimeter, 99.7 fF typical (-10 % at cap bcs, +10 % at wcs: the trim takes it up).
* Top plate (PLUS) on the summing node pd, the bottom plate with its substrate parasitic on the
* low-impedance output.
XCf pd out cap_cmim w=8.1u l=8.1u
* integrator: non-inverting input at vc, inverting input at the summing node
Xota vdd vss ib_ota vc pd out ota
* reset: SR latch (S = trip, R = start, R dominant) and the T-switch across Cf on hold OR start
Xrst vdd vss start trip pd out vc hold resetsw
* comparator: out on the non-inverting input, vref on the inverting one, so trip stays low while
* out rises from vc (design review R1)
Xcmp vdd vss ib_cmp out vref trip comparator
.ends core
