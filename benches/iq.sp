* iq: quiescent supply current of the unity-gain buffer at mid-supply, 10 nF, with 30 % and 70 % inputs beside it
VDD vdd 0 {vdd}
VIN vin 0 {0.5*vdd}
RIN vin inp 100k
XIB ibias 0 bias_source
VPDS pds 0 0
RPD pds pd 10k
VENS ens 0 {vdd}
REN ens en 10k
X1 vdd 0 inp out out ibias pd en ataslewbuffer
VLOAD out load 0
XL load 0 electrode_load cload=10n

* INPUT LEVELS
* the wells of the pair follow the input, so the rest current moves with the level
VDD30 vdd30 0 {vdd}
VIN30 vin30 0 {0.3*vdd}
RIN30 vin30 inp30 100k
XIB30 ibias30 0 bias_source
X30 vdd30 0 inp30 out30 out30 ibias30 pd en ataslewbuffer
VLOAD30 out30 load30 0
XL30 load30 0 electrode_load cload=10n

VDD70 vdd70 0 {vdd}
VIN70 vin70 0 {0.7*vdd}
RIN70 vin70 inp70 100k
XIB70 ibias70 0 bias_source
X70 vdd70 0 inp70 out70 out70 ibias70 pd en ataslewbuffer
VLOAD70 out70 load70 0
XL70 load70 0 electrode_load cload=10n

.save i(vdd) i(vload) i(vdd30) i(vload30) i(vdd70) i(vload70)

.control
set num_threads=1
tran 5u 3m

* supply current less the current delivered into the electrode's leakage
meas tran isup avg i(vdd) from=2m to=3m
meas tran iout avg i(vload) from=2m to=3m
meas tran isup30 avg i(vdd30) from=2m to=3m
meas tran iout30 avg i(vload30) from=2m to=3m
meas tran isup70 avg i(vdd70) from=2m to=3m
meas tran iout70 avg i(vload70) from=2m to=3m
let iq_ua = -1e6*(isup + iout)
let iq_30_ua = -1e6*(isup30 + iout30)
let iq_70_ua = -1e6*(isup70 + iout70)
let iq_window_ua = max(iq_ua, max(iq_30_ua, iq_70_ua))
print iq_ua iq_30_ua iq_70_ua iq_window_ua
.endc
.end
