* thd: 200 mVpp at 500 Hz about mid-supply through 100 kohm into 10 nF, on the transistors
VDD vdd 0 {vdd}
VIN vin 0 sin({0.5*vdd} 0.1 500)
RIN vin inp 100k
XIB ibias 0 bias_source
VPDS pds 0 0
RPD pds pd 10k
VENS ens 0 {vdd}
REN ens en 10k
X1 vdd 0 inp out out ibias pd en ataslewbuffer
XL out 0 electrode_load cload=10n

.save v(vin) v(inp) v(out)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1u 12m 0 1u
wrdata thd.dat v(vin) v(inp) v(out)
.endc
.end
