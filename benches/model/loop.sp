* model loop: unity-gain loop gain of the transistors and of the model, 10 nF
* The loop is opened at inn for AC alone: 1 GH from out closes it at DC, and 1 F feeds the test signal.
.include header.spice
.include cells.spice
.include model_parameters.spice

VDD vdd 0 {vdd}
VIN vin 0 {0.5*vdd}
VPD pd 0 0
VEN en 0 {vdd}
VAC drive 0 dc 0 ac 1

* TRANSISTORS
RIN vin inp 100k
XIB ibias 0 bias_source
X1 vdd 0 inp inn out ibias pd en ataslewbuffer
XL out 0 electrode_load cload=10n
LDC out inn 1G
CAC inn drive 1

* MODEL
VDDM vddm 0 {vdd}
RINM vin inpm 100k
XIBM ibiasm 0 bias_source
NM vddm 0 inpm innm outm ibiasm pd en ataslewbuffer_model
XLM outm 0 electrode_load cload=10n
LDCM outm innm 1G
CACM innm drive 1

.control
pre_osdi ataslewbuffer.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 10 1e6
let loop_mag = abs(v(out)/v(inn))
let loop_phase = 180/pi*cph(-v(out)/v(inn))
let loop_mag_model = abs(v(outm)/v(innm))
let loop_phase_model = 180/pi*cph(-v(outm)/v(innm))
wrdata loop.dat loop_mag loop_phase loop_mag_model loop_phase_model
.endc
.end
