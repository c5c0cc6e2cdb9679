* model sweep: output current against the input error with the output held, and the closed-loop transfer
.include header.spice
.include cells.spice

* TRANSCONDUCTANCE
* out and inn held at mid-supply, the error swept over the whole supply in units of vdd, with x3 read inside the cell
VDD vdd 0 {vdd}
VHOLD out 0 {0.5*vdd}
VERR error 0 0
EINP inp 0 vol='0.5*vdd + vdd*v(error)'
XIB ibias 0 bias_source
VPD pd 0 0
VEN en 0 {vdd}
X1 vdd 0 inp out out ibias pd en ataslewbuffer

* CLOSED-LOOP TRANSFER
* unity gain over 30 to 70 % of vdd, the input in units of vdd
VDD2 vdd2 0 {vdd}
VLEVEL level 0 0.5
EIN2 vin2 0 vol='vdd*v(level)'
RIN2 vin2 inp2 100k
XIB2 ibias2 0 bias_source
X2 vdd2 0 inp2 out2 out2 ibias2 pd en ataslewbuffer
XL2 out2 0 electrode_load cload=10n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VERR -0.5 0.5 0.002
let isource = i(VHOLD)
wrdata transconductance.dat v(error) isource v(x1.x3)
dc VLEVEL 0.3 0.7 0.01
wrdata transfer.dat v(level) v(inp2) v(out2)
.endc
.end
