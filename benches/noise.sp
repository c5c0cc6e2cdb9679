* noise: input-referred noise density of the unity-gain buffer at 1 kHz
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

* the schematic beside it, for the noise of named devices
VIN2 vin2 0 dc {0.5*vdd} ac 1
RIN2 vin2 inp2 100k noisy=0
XIB2 ibias2 0 bias_source
X2 vdd 0 inp2 out2 out2 ibias2 pd en ataslewbuffer_schematic
XL2 out2 0 electrode_load cload=10n

* KLU gives wrong .noise results here
.option sparse

.control
set num_threads=1
op

* R1 R2 and the pair of the schematic, referred to the input
noise v(out2) vin2 lin 1 1k 1k 1
setplot noise1
let gain = onoise_spectrum/inoise_spectrum
let r12 = sqrt(onoise_r.x2.xin.xr1.rbody^2 + onoise_r.x2.xin.xr2.rbody^2)/gain
let pair = sqrt(onoise.m.x2.xin.xm1.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.x2.xin.xm2.msky130_fd_pr__pfet_01v8_lvt^2)/gain
let vn_schematic_uv = 1e6*inoise_spectrum
let vn_r12_uv = 1e6*r12
let vn_pair_uv = 1e6*pair
print vn_schematic_uv vn_r12_uv vn_pair_uv

* poly resistors without thermal noise would make the figure read low, so the run fails
if vn_r12_uv <= 0
  echo "error: R1 R2 show no thermal noise"
  quit 1
end

* the buffer
noise v(out) vin lin 1 1k 1k 1
let vn_1k_uv = 1e6*inoise_spectrum
print vn_1k_uv
.endc
.end
