* channel: the analog macro of phologq -- bias, string DAC and core (phologq architecture, section 3).
* Ports: supply, the bench reference vrefin (0.9 V through 1 kOhm), the photodiode cathode pd, start,
* the five trim pins (t4 the most significant) and hold, which the quantizer logic samples.
.subckt channel vdd vss vrefin pd start t0 t1 t2 t3 t4 hold
* beta-multiplier bias: 1 uA into the OTA and 1 uA into the comparator
Xbias vdd vss ib_ota ib_cmp bias
* rppd string: vc = 0.300 V, vref = 0.704 V + (code - 16) x 3.9 mV
Xdac vdd vss vrefin t0 t1 t2 t3 t4 vc vref dac
Xcore vdd vss ib_ota ib_cmp vc vref pd start trip hold core
* wire load estimates: the bias lines and the reference lines run across the macro
Cw_ibo ib_ota vss 3f
Cw_ibc ib_cmp vss 3f
Cw_vc vc vss 5f
Cw_vref vref vss 5f
.ends channel
