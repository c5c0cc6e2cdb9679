* model step: the transistors and the model side by side on the same 200 mV step at mid-supply into 10 nF
.include header.spice
.include cells.spice
.include model_parameters.spice

.param vlow={0.5*vdd-0.1} vhigh={0.5*vdd+0.1}
VDD vdd 0 {vdd}
VIN vin 0 pwl(0 {vlow} 1m {vlow} 1.001m {vhigh} 4m {vhigh} 4.001m {vlow} 7m {vlow})
VPD pd 0 0
VEN en 0 {vdd}

* TRANSISTORS
RIN vin inp 100k
XIB ibias 0 bias_source
X1 vdd 0 inp out out ibias pd en ataslewbuffer
XL out 0 electrode_load cload=10n

* MODEL
VDDM vddm 0 {vdd}
RINM vin inpm 100k
XIBM ibiasm 0 bias_source
NM vddm 0 inpm outm outm ibiasm pd en ataslewbuffer_model
XLM outm 0 electrode_load cload=10n

.save v(inp) v(out) v(outm) i(vdd) i(vddm)

.control
pre_osdi ataslewbuffer.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2u 7m

* supply current at rest before the first edge, less the line's 10 Mohm leakage
meas tran i_rest avg i(vdd) from=0.8m to=1m
meas tran i_rest_model avg i(vddm) from=0.8m to=1m
meas tran v_rest avg v(out) from=0.8m to=1m
meas tran v_rest_model avg v(outm) from=0.8m to=1m
let iq_ua = -1e6*i_rest - 1e6*v_rest/10Meg
let iq_model_ua = -1e6*i_rest_model - 1e6*v_rest_model/10Meg
print iq_ua iq_model_ua

wrdata step.dat v(inp) v(out) v(outm)
.endc
.end
