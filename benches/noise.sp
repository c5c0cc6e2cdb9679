* noise: input-referred noise density of the unity-gain buffer at 1 kHz, and its spectrum for doc/plots.py
VDD vdd 0 {vdd}
VIN vin 0 dc {0.5*vdd} ac 1
* the source resistor is made noiseless so that only the buffer's own noise is referred to vin
RIN vin inp 100k noisy=0
XIB ibias 0 bias_source
VPDS pds 0 0
RPD pds pd 10k
VENS ens 0 {vdd}
REN ens en 10k
X1 vdd 0 inp out out ibias pd en ataslewbuffer
XL out 0 electrode_load cload=10n

* KLU gives wrong .noise results here
.option sparse

.control
set num_threads=1
op
noise v(out) vin lin 1 1k 1k 1
setplot noise1
let vn_1k_uv = 1e6*inoise_spectrum
print vn_1k_uv

* SPECTRUM
* A noise analysis leaves its integrated noise as the current plot, and the spectrum is the plot before it.
noise v(out) vin dec 20 1 100k
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum
.endc
.end
