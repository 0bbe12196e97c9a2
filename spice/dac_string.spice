* dac_string: the DAC's rppd string and vc's filter
.subckt dac_string vss vrefin vc tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31

* --- STRING, BOTTOM UP ---
* 151 kOhm with the 1 kOhm source, 5.96 uA from vrefin. Every tap is a ratio of the string, so
* vref - vc follows vrefin and not the supply. The 1 kOhm source at the pin is part of that ratio:
* a tap sits at 0.9 V x R_below / 151 kOhm.
* Every bar is 1 um wide and upright, so that vc and every tap are ratios of like bars. The long
* pieces are split into bars that fit the 40 um row under the vc filter.
* rppd at 27 C, w = 1 um: R = 70.1 + 256.9 Ohm/um x l
* vss to vc: 50.33 kOhm (0.300 V), eight 6.29 kOhm bars
XRB1 vss sb1 vss rppd w=1u l=24.22u b=0
XRB2 sb1 sb2 vss rppd w=1u l=24.22u b=0
XRB3 sb2 sb3 vss rppd w=1u l=24.22u b=0
XRB4 sb3 sb4 vss rppd w=1u l=24.22u b=0
XRB5 sb4 sb5 vss rppd w=1u l=24.22u b=0
XRB6 sb5 sb6 vss rppd w=1u l=24.22u b=0
XRB7 sb6 sb7 vss rppd w=1u l=24.22u b=0
XRB8 sb7 vc vss rppd w=1u l=24.22u b=0
* vc to tap 0: 57.21 kOhm (tap 0 at 0.641 V), nine 6.36 kOhm bars
XRC1 vc sc1 vss rppd w=1u l=24.47u b=0
XRC2 sc1 sc2 vss rppd w=1u l=24.47u b=0
XRC3 sc2 sc3 vss rppd w=1u l=24.47u b=0
XRC4 sc3 sc4 vss rppd w=1u l=24.47u b=0
XRC5 sc4 sc5 vss rppd w=1u l=24.47u b=0
XRC6 sc5 sc6 vss rppd w=1u l=24.47u b=0
XRC7 sc6 sc7 vss rppd w=1u l=24.47u b=0
XRC8 sc7 sc8 vss rppd w=1u l=24.47u b=0
XRC9 sc8 tp0 vss rppd w=1u l=24.47u b=0
* tap 0 to tap 31: 31 steps of 661 Ohm, 3.94 mV at 5.96 uA. The step is 1% over 3.9 mV because
* a step bar's heads are a tenth of its resistance and move unlike the sheet: at res wcs and 70 C
* the span falls 1.1% below tt, and 3.94 mV keeps it over 120 mV there.
XRS1 tp0 tp1 vss rppd w=1u l=2.3u b=0
XRS2 tp1 tp2 vss rppd w=1u l=2.3u b=0
XRS3 tp2 tp3 vss rppd w=1u l=2.3u b=0
XRS4 tp3 tp4 vss rppd w=1u l=2.3u b=0
XRS5 tp4 tp5 vss rppd w=1u l=2.3u b=0
XRS6 tp5 tp6 vss rppd w=1u l=2.3u b=0
XRS7 tp6 tp7 vss rppd w=1u l=2.3u b=0
XRS8 tp7 tp8 vss rppd w=1u l=2.3u b=0
XRS9 tp8 tp9 vss rppd w=1u l=2.3u b=0
XRS10 tp9 tp10 vss rppd w=1u l=2.3u b=0
XRS11 tp10 tp11 vss rppd w=1u l=2.3u b=0
XRS12 tp11 tp12 vss rppd w=1u l=2.3u b=0
XRS13 tp12 tp13 vss rppd w=1u l=2.3u b=0
XRS14 tp13 tp14 vss rppd w=1u l=2.3u b=0
XRS15 tp14 tp15 vss rppd w=1u l=2.3u b=0
XRS16 tp15 tp16 vss rppd w=1u l=2.3u b=0
XRS17 tp16 tp17 vss rppd w=1u l=2.3u b=0
XRS18 tp17 tp18 vss rppd w=1u l=2.3u b=0
XRS19 tp18 tp19 vss rppd w=1u l=2.3u b=0
XRS20 tp19 tp20 vss rppd w=1u l=2.3u b=0
XRS21 tp20 tp21 vss rppd w=1u l=2.3u b=0
XRS22 tp21 tp22 vss rppd w=1u l=2.3u b=0
XRS23 tp22 tp23 vss rppd w=1u l=2.3u b=0
XRS24 tp23 tp24 vss rppd w=1u l=2.3u b=0
XRS25 tp24 tp25 vss rppd w=1u l=2.3u b=0
XRS26 tp25 tp26 vss rppd w=1u l=2.3u b=0
XRS27 tp26 tp27 vss rppd w=1u l=2.3u b=0
XRS28 tp27 tp28 vss rppd w=1u l=2.3u b=0
XRS29 tp28 tp29 vss rppd w=1u l=2.3u b=0
XRS30 tp29 tp30 vss rppd w=1u l=2.3u b=0
XRS31 tp30 tp31 vss rppd w=1u l=2.3u b=0
* tap 31 (0.763 V) to vrefin: 21.97 kOhm, three 7.32 kOhm bars
XRT1 tp31 st1 vss rppd w=1u l=28.23u b=0
XRT2 st1 st2 vss rppd w=1u l=28.23u b=0
XRT3 st2 vrefin vss rppd w=1u l=28.23u b=0
* dummy bars at the ends of the step row and of each group piece, shorted to their neighbour
XRD1 tp0 tp0 vss rppd w=1u l=2.3u b=0
XRD2 tp31 tp31 vss rppd w=1u l=2.3u b=0
XRD3 tp0 tp0 vss rppd w=1u l=24.47u b=0
XRD4 vss vss vss rppd w=1u l=24.22u b=0
XRD5 vrefin vrefin vss rppd w=1u l=28.23u b=0
XRD6 tp31 tp31 vss rppd w=1u l=28.23u b=0

* --- FILTER ---
* bottom plates and their substrate parasitic on vss
* vc, two 28 x 30 um, 2.53 pF typical: kT/C 0.046 mV at 70 C and cap bcs (2.28 pF), under 0.05 mV
XCVC1 vc vss cap_cmim w=28u l=30u
XCVC2 vc vss cap_cmim w=28u l=30u

.ends dac_string
