* dac: 5-bit rppd string DAC for vc and the trimmed vref
.subckt dac vdd vss vrefin t0 t1 t2 t3 t4 vc vref
* vc 0.300 V, vref 0.704 V + (code - 16) x 3.94 mV, t4 the most significant trim pin
Xstring vss vrefin vc tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31 dac_string
Xtree vdd vss t0 t1 t2 t3 t4 tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31 vref dac_tree
.ends dac
