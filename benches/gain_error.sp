* gain_error: unity-gain transfer swept up and down over 25 % to 75 % of the supply
.param vlo={0.25*vdd} vhi={0.75*vdd} vstep={vdd/250}
.csparam vlo={vlo}
.csparam vhi={vhi}
.csparam vstep={vstep}
VDD vdd 0 {vdd}
VIN vin 0 {0.5*vdd}
RIN vin inp 100k
XIB ibias 0 bias_source
VPDS pds 0 0
RPD pds pd 10k
VENS ens 0 {vdd}
REN ens en 10k
X1 vdd 0 inp out out ibias pd en ataslewbuffer
XL out 0 electrode_load cload=10n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vin $&vlo $&vhi $&vstep
let iin = (v(vin) - v(inp))/100k
wrdata sweep_up.dat v(vin) v(inp) v(out) iin v(ibias)
dc vin $&vhi $&vlo -$&vstep
let iin = (v(vin) - v(inp))/100k
wrdata sweep_down.dat v(vin) v(inp) v(out) iin v(ibias)
.endc
.end
