* slew_probe: device currents of the buffer's schematic on the 200 mVpp step into 10 nF
.param vlow={0.5*vdd-0.1} vhigh={0.5*vdd+0.1}
VDD vdd 0 {vdd}
VIN vin 0 pwl(0 {vlow} 1m {vlow} 1.001m {vhigh} 4m {vhigh} 4.001m {vlow} 7m {vlow})
RIN vin inp 100k
XIB ibias 0 bias_source
VPDS pds 0 0
RPD pds pd 10k
VENS ens 0 {vdd}
REN ens en 10k
X1 vdd 0 inp out out ibias pd en ataslewbuffer_schematic
XL out 0 electrode_load cload=10n

.save v(out) v(inp) @m.x1.xout.xm13.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xout.xm14.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.x1.xsre.xm18.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xsre.xm20.msky130_fd_pr__nfet_01v8_lvt[id]

.control
set num_threads=1
tran 2u 7m
let i13 = @m.x1.xout.xm13.msky130_fd_pr__pfet_01v8_lvt[id]
let i14 = @m.x1.xout.xm14.msky130_fd_pr__pfet_01v8_lvt[id]
let i18 = @m.x1.xsre.xm18.msky130_fd_pr__pfet_01v8_lvt[id]
let i20 = @m.x1.xsre.xm20.msky130_fd_pr__nfet_01v8_lvt[id]
set wr_singlescale
set wr_vecnames
wrdata slew_probe.dat v(out) v(inp) i13 i14 i18 i20
.endc
.end
