# Model parameters

Written by doc/model_table.py (`make model-table`) from the parameter sets that the testbench
`model` wrote in the run `signoff run signoff/ataslewbuffer.toml`, on the extracted layout.
The pull-down does not saturate within the sweep, so ipd is the fitted limit beyond the
largest sunk current seen. The leakage currents are positive into the line.

| parameter | unit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| gm | uA/V | 361.2 | 316.8 | 1210 | 310.3 | 2255 |
| vos0 | mV | -1.206 | -2.385 | -0.9015 | -2.609 | -0.9061 |
| vos1 | mV/V | -0.7851 | -1.774 | -0.5247 | -1.943 | -0.4754 |
| vos2 | mV/V2 | 3.397 | 4.015 | 2.931 | 3.995 | 2.647 |
| ipu | uA | 26.6 | 21.45 | 53.1 | 11.01 | 115.7 |
| kpu | uA/V2 | 854.6 | 1664 | 0 | 0 | 0 |
| ipd | uA | 580.5 | 74.1 | 1593 | 35.19 | 452.7 |
| kpd | uA/V2 | 741.4 | 0 | 574.6 | 0 | 0 |
| fp2 | kHz | 20.56 | 17.99 | 55.08 | 17.89 | 99.11 |
| rout | kohm | 938.8 | 1114 | 284.3 | 1147 | 158.8 |
| iq | uA | 1.884 | 1.495 | 7.77 | 1.457 | 15.71 |
| istb | uA | 1.056 | 0.593 | 3.406 | 0.5699 | 7.02 |
| ioff | nA | 415.9 | 23.94 | 1368 | 7.266 | 4006 |
| ileak_stb | nA | 1.469 | 0.8375 | 143.6 | 0.1944 | 544.8 |
| ileak_off | nA | 1.477 | 0.8794 | 144.2 | 0.1964 | 545 |
| rbias | Mohm | 1.072 | 1.78 | 1.294 | 2.059 | 1.737 |
