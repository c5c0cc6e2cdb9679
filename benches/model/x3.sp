* model x3: the gate of M17 fed by a current of its own, and stepped by the input, with the output held
.include header.spice
.include cells.spice
.include rest.spice

VDD vdd 0 {vdd}
VPD pd 0 0
VEN en 0 {vdd}

* INJECTION
* The input sits at the rest error, and the source reaches x3 inside the extracted cell by its flattened name.
VHOLD out 0 {0.5*vdd}
VIN inp 0 {0.5*vdd + rest_error}
XIB ibias 0 bias_source
X1 vdd 0 inp out out ibias pd en ataslewbuffer
IX3 0 x1.x3 dc 0 ac 1

* INPUT STEP
* a rising error of 20 % of vdd with a 1 us edge, which drains x3 through M10
VHOLD2 out2 0 {0.5*vdd}
VIN2 inp2 0 pwl(0 {0.5*vdd + rest_error} 10u {0.5*vdd + rest_error} 11u {0.7*vdd + rest_error})
XIB2 ibias2 0 bias_source
X2 vdd 0 inp2 out2 out2 ibias2 pd en ataslewbuffer

* FALLING INPUT STEP
* an error of -40 % of vdd with a 1 us edge, which shows how fast a large error reaches x3
VHOLD4 out4 0 {0.5*vdd}
VIN4 inp4 0 pwl(0 {0.5*vdd + rest_error} 10u {0.5*vdd + rest_error} 11u {0.1*vdd + rest_error})
XIB4 ibias4 0 bias_source
X4 vdd 0 inp4 out4 out4 ibias4 pd en ataslewbuffer

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc IX3 -2u 4u 10n
let isource = i(VHOLD)
wrdata x3_dc.dat v(x1.x3) isource
ac dec 20 1 10meg
let z3_mag = abs(v(x1.x3))
let z3_phase = 180/pi*cph(v(x1.x3))
let well_phase = 180/pi*cph(v(x1.xout_nw14)/v(x1.x3))
wrdata x3_ac.dat z3_mag z3_phase well_phase
tran 0.05u 40u 0 0.05u
wrdata x3_step.dat v(x2.x3) v(x4.x3) v(inp4)
.endc
.end
