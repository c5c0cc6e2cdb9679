* iq_schematic: quiescent supply current of the buffer's schematic at mid-supply, 10 nF, and the pair current at 30, 50 and 70 % input
VDD vdd 0 {vdd}
VIN vin 0 {0.5*vdd}
RIN vin inp 100k
XIB ibias 0 bias_source
VPDS pds 0 0
RPD pds pd 10k
VENS ens 0 {vdd}
REN ens en 10k
X1 vdd 0 inp out out ibias pd en ataslewbuffer_schematic
VLOAD out load 0
XL load 0 electrode_load cload=10n

* PAIR CURRENT AT THE WINDOW ENDS
* the bias must hold it as the pair's wells follow the input
VDD30 vdd30 0 {vdd}
VIN30 vin30 0 {0.3*vdd}
RIN30 vin30 inp30 100k
XIB30 ibias30 0 bias_source
X30 vdd30 0 inp30 out30 out30 ibias30 pd en ataslewbuffer_schematic
XL30 out30 0 electrode_load cload=10n

VDD70 vdd70 0 {vdd}
VIN70 vin70 0 {0.7*vdd}
RIN70 vin70 inp70 100k
XIB70 ibias70 0 bias_source
X70 vdd70 0 inp70 out70 out70 ibias70 pd en ataslewbuffer_schematic
XL70 out70 0 electrode_load cload=10n

.save i(vdd) i(vload) @m.x1.xin.xm1.msky130_fd_pr__pfet_01v8_lvt[id] @m.x30.xin.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.x70.xin.xm1.msky130_fd_pr__pfet_01v8_lvt[id]

.control
set num_threads=1
tran 5u 3m

* supply current less the current delivered into the electrode's leakage
let isupply = -i(vdd)
let iload = i(vload)
meas tran isup avg isupply from=2m to=3m
meas tran iout avg iload from=2m to=3m
let iq_ua = 1e6*(isup - iout)

let pair50 = abs(@m.x1.xin.xm1.msky130_fd_pr__pfet_01v8_lvt[id])
let pair30 = abs(@m.x30.xin.xm1.msky130_fd_pr__pfet_01v8_lvt[id])
let pair70 = abs(@m.x70.xin.xm1.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran i50 avg pair50 from=2m to=3m
meas tran i30 avg pair30 from=2m to=3m
meas tran i70 avg pair70 from=2m to=3m
let pair_30_na = 1e9*i30
let pair_50_na = 1e9*i50
let pair_70_na = 1e9*i70
let pair_spread_pct = 100*(max(i30, max(i50, i70)) - min(i30, min(i50, i70)))/min(i30, min(i50, i70))
print iq_ua pair_30_na pair_50_na pair_70_na pair_spread_pct
.endc
.end
