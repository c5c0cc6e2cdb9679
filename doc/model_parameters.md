# Model parameters

Written by doc/model_table.py (`make model-table`) from the parameter sets that the testbench
`model` wrote in the run `signoff run signoff/ataslewbuffer.toml`, on the extracted layout.
The pull-down does not saturate within the sweep, so ipd is the fitted limit beyond the
largest sunk current seen. The leakage currents are positive into the line.

| parameter | unit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| gm | uA/V | 237.1 | 193.4 | 360.4 | 212.6 | 600 |
| vos0 | mV | -1.82 | -3.71 | -2.665 | -3.295 | -3.987 |
| vos1 | mV/V | -1.1 | -2.68 | -11.15 | -2.36 | -18.71 |
| vos2 | mV/V2 | 7.156 | 8.943 | 21.61 | 8.017 | -11.38 |
| ipu | uA | 21.62 | 19.63 | 30.47 | 12.35 | 76.96 |
| kpu | uA/V2 | 1023 | 1654 | 290.2 | 565.3 | 4122 |
| ipd | uA | 475.4 | 229 | 795.3 | 92.9 | 1054 |
| kpd | uA/V2 | 817.1 | 317 | 1142 | 202.2 | 1244 |
| fp2 | kHz | 20.87 | 19.14 | 36.71 | 18 | 70.4 |
| rout | kohm | 765 | 919.2 | 322.9 | 915.1 | 167.8 |
| iq | uA | 1.919 | 1.525 | 4.546 | 1.514 | 9.111 |
| istb | uA | 1.046 | 0.5952 | 1.635 | 0.5739 | 2.773 |
| ioff | nA | 417.8 | 28.19 | 1161 | 10.71 | 3050 |
| ileak_stb | nA | 4.27 | 1.312 | 470.7 | 0.3382 | 1754 |
| ileak_off | nA | 4.286 | 1.382 | 470.6 | 0.3478 | 1755 |
| rbias | Mohm | 1.013 | 1.782 | 0.1846 | 2.06 | 0.07101 |
