* model level: the sunk current with the input error held while the held output falls or rises across the window
.include header.spice
.include cells.spice
.include rest.spice

VDD vdd 0 {vdd}
VPD pd 0 0
VEN en 0 {vdd}

* FALLING LEVEL
VHOLD out 0 pwl(0 {0.7*vdd} 100u {0.7*vdd} 150u {0.3*vdd})
EINP inp 0 vol='v(out) - 0.08*vdd + rest_error'
XIB ibias 0 bias_source
X1 vdd 0 inp out out ibias pd en ataslewbuffer

* RISING LEVEL
VHOLD2 out2 0 pwl(0 {0.3*vdd} 100u {0.3*vdd} 150u {0.7*vdd})
EINP2 inp2 0 vol='v(out2) - 0.08*vdd + rest_error'
XIB2 ibias2 0 bias_source
X2 vdd 0 inp2 out2 out2 ibias2 pd en ataslewbuffer

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1u 6m 0 2u
let sink_fall = -i(VHOLD)
let sink_rise = -i(VHOLD2)
wrdata level.dat sink_fall sink_rise
.endc
.end
