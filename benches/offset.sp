* offset: input offset of the unity-gain buffer at mid-supply, and MR's |Vgs| beside it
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
op
let offset_mv = 1000*(v(out) - v(inp))

* supply current less what the line's 10 Mohm leakage takes
let iq_ua = -1e6*i(vdd) - 1e6*v(out)/10Meg

* MR's |Vgs|, with no current in RF; the leakage floor must keep it positive under mismatch
let mr_vgs_mv = 1000*(v(vdd) - v(x1.vbp))

print offset_mv iq_ua mr_vgs_mv
.endc
.end
