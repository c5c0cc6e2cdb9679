* iq_schematic: quiescent supply current of the buffer's schematic at mid-supply, 10 nF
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

.save i(vdd) i(vload)

.control
set num_threads=1
tran 5u 3m

* supply current less the current delivered into the electrode's leakage
let isupply = -i(vdd)
let iload = i(vload)
meas tran isup avg isupply from=2m to=3m
meas tran iout avg iload from=2m to=3m
let iq_ua = 1e6*(isup - iout)
print iq_ua
.endc
.end
