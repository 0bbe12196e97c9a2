Written by doc/plots/datasheet.py from values.csv of a signoff run; every row's
least, typical (tt) and greatest value over the run's corners, temperatures, supplies and
mismatch samples.

| row | min | typ | max | unit | points |
|---|---|---|---|---|---|
| code_40n | 94 | 94 | 94 | LSB | 3 |
| code_12n | 81 | 81 | 81 | LSB | 3 |
| code_4n | 70 | 70 | 70 | LSB | 3 |
| channel_typ | 0.703 | 0.703 | 0.703 | LSB | 1 |
| trip_charge | 39.81 | 40.1 to 40.25 | 40.25 | fC | 12 |
| trip_charge_mm | 39.73 |  | 40.19 | fC | 24 |
| trip_spread | 40.66 |  | 41.21 | fC | 24 |
| comp_delay | 7.498 | 9.439 to 13.16 | 16.4 | ns | 6 |
| pm_integrate | 95.68 | 97.22 to 100.2 | 100.9 | deg | 6 |
| pm_reset | 74.36 | 80.54 to 82.17 | 85.83 | deg | 6 |
| startup | 0.2306 | 0.2909 to 0.308 | 1.012 | us | 6 |
| noise | 0.3852 | 0.4116 | 0.4457 | mV | 3 |
| noise_stretch | 0.3852 | 0.4116 | 0.4457 | mV | 3 |
| power | 35.75 | 35.75 | 35.75 | uW | 1 |
| model_agree | 0 | 0 | 0 | LSB | 3 |
| logic_bench | 0 | 0 | 0 |  | 1 |
| logic_reset | 0 | 0 | 0 |  | 1 |
| flow_setup | 8.149 | 8.149 | 8.149 | ns | 1 |
| flow_hold | 0.0998 | 0.0998 | 0.0998 | ns | 1 |
| flow_violations | 0 | 0 | 0 |  | 1 |
| code_restart | 70 | 70 | 70 | LSB | 3 |
| start_width | 0 |  | 0 | LSB | 2 |
| trim_margin | 4 | 14 | 14 | codes | 12 |
| trim_margin_mm | 13 |  | 14 | codes | 24 |
