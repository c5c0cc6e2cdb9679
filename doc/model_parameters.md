# Model parameters

Written by doc/model_table.py (`make model-table`) from the parameter sets that the testbench
`model` wrote in the run `signoff run signoff/ataslewbuffer.toml`, on the extracted layout.
The names are those of models/ataslewbuffer.va, where each parameter's comment says what it
stands for. The leakage currents are positive into the line.

| parameter | unit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| vos0 | mV | -1.206 | -2.385 | -0.9015 | -2.609 | -0.9061 |
| vos1 | mV/V | -0.7851 | -1.774 | -0.5247 | -1.943 | -0.4754 |
| vos2 | mV/V2 | 3.397 | 4.015 | 2.931 | 3.995 | 2.647 |
| fp2 | kHz | 63.61 | 57.59 | 142.1 | 57.49 | 238.3 |
| ve2 | mV | 17.21 | 27.48 | 10.78 | 48.18 | 10.78 |
| i3 | nA | 29.29 | 20.29 | 116.2 | 18.8 | 235.3 |
| gx3 | uA/V | 5.075 | 5.863 | 17.56 | 6.212 | 41.22 |
| kx3 | uA/V2 | 19.79 | 5.434 | 29.95 | -2.702 | -30.9 |
| ix3 | uA | 79.78 | 1.432 | 222.2 | 0.8366 | 272.9 |
| ix3n | nA | 171.2 | 157.8 | 619.8 | 146.6 | 1452 |
| vx | mV | 27.12 | 59.28 | 36.8 | 48.99 | 45.39 |
| c3 | pF | 2.168 | 2.233 | 2.321 | 2.073 | 2.629 |
| v3 | mV | 245.8 | 279.1 | 236.8 | 237.1 | 300.9 |
| nvt3 | mV | 35.3 | 31.12 | 41.33 | 30.63 | 41.33 |
| fw | kHz | 113.3 | 110.4 | 91.43 | 105.5 | 63.03 |
| vcm | mV | 197.8 | 414.7 | 210.5 | 418 | 299.5 |
| pcm |  | 3.8 | 2.2 | 3.7 | 1 | 3.4 |
| tfall | us | 2599 | 79.79 | 65.39 | 4.029 | 28.06 |
| trise | us | 37.37 | 54.98 | 21.98 | 6.368 | 23.71 |
| qpu |  | 1.44 | 3.678 | 1.29 | 1 | 1.528 |
| r17 |  | 54.19 | 47.57 | 53.35 | 45.15 | 45.85 |
| vbody | mV | 156.9 | 133.5 | 255.3 | 122 | 237.8 |
| ipu | uA | 26.6 | 21.45 | 53.12 | 11.01 | 115.7 |
| gpu | uA/V | 29.63 | 14.51 | 133.8 | 3.537 | 242.3 |
| kpu | uA/V2 | 680.7 | 552.3 | 2196 | 500.4 | 3706 |
| rout | kohm | 938.8 | 1114 | 284.3 | 1147 | 158.8 |
| iq | uA | 1.884 | 1.495 | 7.77 | 1.457 | 15.71 |
| istb | uA | 1.056 | 0.593 | 3.406 | 0.5699 | 7.02 |
| ioff | nA | 415.9 | 23.94 | 1368 | 7.266 | 4006 |
| ileak_stb | nA | 1.469 | 0.8375 | 143.6 | 0.1944 | 544.8 |
| ileak_off | nA | 1.477 | 0.8794 | 144.2 | 0.1964 | 545 |
| rbias | Mohm | 1.072 | 1.78 | 1.294 | 2.059 | 1.737 |
