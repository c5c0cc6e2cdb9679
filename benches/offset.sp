* offset: input offset of the unity-gain buffer at mid-supply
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

* the schematic beside it, with a mismatch draw of its own, for the enhancer's current
VDD2 vdd2 0 {vdd}
RIN2 vin inp2 100k
XIB2 ibias2 0 bias_source
X2 vdd2 0 inp2 out2 out2 ibias2 pd en ataslewbuffer_schematic
XL2 out2 0 electrode_load cload=10n

.control
set num_threads=1
op
let offset_mv = 1000*(v(out) - v(inp))

* supply current less what the line's 10 Mohm leakage takes
let iq_ua = -1e6*i(vdd) - 1e6*v(out)/10Meg

* M19 is a copy of the load diode M7 and shares its mismatch, so the schematic copy
* prints its own offset beside the enhancer's rest current of the same draw
let offset_schematic_mv = 1000*(v(out2) - v(inp2))
let enhancer_rest_na = 1e9*(abs(@m.x2.xsre.xm18.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.x2.xsre.xm21.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.x2.xsre.xm22.msky130_fd_pr__pfet_01v8_lvt[id]))
print offset_mv iq_ua offset_schematic_mv enhancer_rest_na
.endc
.end
