* model ac: transadmittance and output conductance at the rest point
.include header.spice
.include cells.spice
.include rest.spice

* TRANSADMITTANCE
* output and inn held at mid-supply, the input at the error of zero output current
VDD vdd 0 {vdd}
VHOLD out 0 {0.5*vdd}
VIN inp 0 dc {0.5*vdd + rest_error} ac 1
XIB ibias 0 bias_source
VPD pd 0 0
VEN en 0 {vdd}
X1 vdd 0 inp out out ibias pd en ataslewbuffer

* OUTPUT CONDUCTANCE
* both inputs held, the output driven
VDD2 vdd2 0 {vdd}
VHOLD2 out2 0 dc {0.5*vdd} ac 1
VIN2 inp2 0 {0.5*vdd + rest_error}
VINN2 inn2 0 {0.5*vdd}
XIB2 ibias2 0 bias_source
X2 vdd2 0 inp2 inn2 out2 ibias2 pd en ataslewbuffer

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1 1e6
let y_mag = abs(i(VHOLD))
let y_phase = 180/pi*cph(-i(VHOLD))
let x3_phase = 180/pi*cph(-v(x1.x3))
let g_out = abs(i(VHOLD2))
wrdata transadmittance.dat y_mag y_phase g_out x3_phase
.endc
.end
