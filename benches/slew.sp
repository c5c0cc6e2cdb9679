* slew: 200 mVpp unity-gain step at mid-supply into 10 nF, rising then falling
.param vlow={0.5*vdd-0.1} vhigh={0.5*vdd+0.1}
VDD vdd 0 {vdd}
VIN vin 0 pwl(0 {vlow} 1m {vlow} 1.001m {vhigh} 4m {vhigh} 4.001m {vlow} 7m {vlow})
RIN vin inp 100k
XIB ibias 0 bias_source
VPDS pds 0 0
RPD pds pd 10k
VENS ens 0 {vdd}
REN ens en 10k
X1 vdd 0 inp out out ibias pd en ataslewbuffer
XL out 0 electrode_load cload=10n

.save v(out) v(inp) i(vdd)

.control
set num_threads=1
tran 2u 7m

* supply current at rest before the first edge, less the line's 10 Mohm leakage
meas tran irest avg i(vdd) from=0.8m to=1m
meas tran vrest avg v(out) from=0.8m to=1m
let iq_ua = -1e6*irest - 1e6*vrest/10Meg
print iq_ua

set wr_singlescale
set wr_vecnames
wrdata slew.dat v(out) v(inp)
.endc
.end
