* probe: operating points and noise of named devices in the buffer's schematic
VDD vdd 0 {vdd}
VIN vin 0 dc {0.5*vdd} ac 1
* the source resistor is made noiseless so that only the buffer's own noise is referred to vin
RIN vin inp 100k noisy=0
XIB ibias 0 bias_source
VPDS pds 0 0
RPD pds pd 10k
VENS ens 0 {vdd}
REN ens en 10k
X1 vdd 0 inp out out ibias pd en ataslewbuffer_schematic
XL out 0 electrode_load cload=10n
ILOAD out 0 dc 0

* KLU gives wrong .noise results here
.option sparse

.control
set num_threads=1
let loads = vector(4)
let loads[0] = 1u
let loads[1] = -1u
let loads[2] = 3u
let loads[3] = -3u
let boost = vector(5)
let index = 0

* AT REST
op
let offset_schematic_mv = 1000*(v(out) - v(inp))
let pair_na = 1e9*abs(@m.x1.xin.xm1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.x1.xin.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
let enhancer_rest_na = 1e9*(abs(@m.x1.xsre.xm18.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.x1.xsre.xm20.msky130_fd_pr__nfet_01v8_lvt[id]))
let boost[4] = abs(@m.x1.xsre.xm20.msky130_fd_pr__nfet_01v8_lvt[id])
print offset_schematic_mv pair_na enhancer_rest_na

* R1 R2 AND THE PAIR, REFERRED TO THE INPUT
noise v(out) vin lin 1 1k 1k 1
setplot noise1
let gain = onoise_spectrum/inoise_spectrum
let vn_r12_uv = 1e6*sqrt(onoise_r.x1.xin.xr1.rbody^2 + onoise_r.x1.xin.xr2.rbody^2)/gain
let vn_pair_uv = 1e6*sqrt(onoise.m.x1.xin.xm1.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.x1.xin.xm2.msky130_fd_pr__pfet_01v8_lvt^2)/gain
print vn_r12_uv vn_pair_uv

* poly resistors without thermal noise would make the noise row read low, so the run fails
if vn_r12_uv <= 0
  echo "error: R1 R2 show no thermal noise"
  quit 1
end

* ENHANCER UNDER A STEADY LOAD
* 1 uA sourced or sunk is the rated load, with the enhancer at rest
while index < 4
  alter iload dc = loads[index]
  op
  let boost[index] = abs(@m.x1.xsre.xm20.msky130_fd_pr__nfet_01v8_lvt[id])
  let index = index + 1
end
let enhancer_source_1u_na = 1e9*boost[0]
let enhancer_sink_1u_na = 1e9*boost[1]
let enhancer_source_3u_na = 1e9*boost[2]
let enhancer_sink_3u_na = 1e9*boost[3]
let enhancer_load_ratio = boost[0]/boost[4]
print enhancer_source_1u_na enhancer_sink_1u_na enhancer_source_3u_na enhancer_sink_3u_na enhancer_load_ratio
.endc
.end
