* channel: the analog macro, with bias, string DAC and core
.subckt channel vdd vss vrefin pd start t0 t1 t2 t3 t4 hold
* 1 uA to the ota and 1 uA to the comparator
Xbias vdd vss ib_ota ib_cmp bias
* vc 0.300 V, vref 0.704 V + (code - 16) x 3.94 mV, t4 the most significant trim pin
Xdac vdd vss vrefin t0 t1 t2 t3 t4 vc vref dac
Xcore vdd vss ib_ota ib_cmp vc vref pd start trip hold core
.ends channel
