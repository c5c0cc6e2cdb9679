# Model parameters

Written by doc/model_table.py (`make model-table`) from the parameter sets that the testbench
`model` wrote in the run `signoff run signoff/ataslewbuffer.toml`, on the extracted layout.
The pull-down does not saturate within the sweep, so ipd is the fitted limit beyond the
largest sunk current seen. The leakage currents are positive into the line.

| parameter | unit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| gm | uA/V | 366.8 | 302.2 | 560.2 | 327.5 | 972.6 |
| vos0 | mV | -1.383 | -2.773 | -1.262 | -2.461 | -1.24 |
| vos1 | mV/V | -0.8706 | -2.043 | -5.135 | -1.811 | -4.059 |
| vos2 | mV/V2 | 5.289 | 6.465 | 12.25 | 5.82 | 1.609 |
| ipu | uA | 29.08 | 23.8 | 30.22 | 12.97 | 68.16 |
| kpu | uA/V2 | 1223 | 2244 | 0 | 0 | 2258 |
| ipd | uA | 651.1 | 280.1 | 1083 | 91.83 | 1341 |
| kpd | uA/V2 | 925.8 | 88.34 | 1232 | 1.458 | 712.2 |
| fp2 | kHz | 21.88 | 19.95 | 35.03 | 18.93 | 59.79 |
| rout | kohm | 675.9 | 807.1 | 318.2 | 812.9 | 183 |
| iq | uA | 2.041 | 1.615 | 4.557 | 1.593 | 8.531 |
| istb | uA | 1.046 | 0.595 | 1.634 | 0.5736 | 2.779 |
| ioff | nA | 417.3 | 28.19 | 1190 | 10.7 | 3290 |
| ileak_stb | nA | 2.378 | 1.293 | 204.8 | 0.3324 | 760.7 |
| ileak_off | nA | 2.396 | 1.361 | 205.1 | 0.338 | 760.7 |
| rbias | Mohm | 1.012 | 1.78 | 0.1832 | 2.058 | 0.06991 |
