* model step: the transistors and the model side by side on the same 200 mV step at mid-supply into 4.7, 10 and 22 nF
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

VDD4 vdd4 0 {vdd}
RIN4 vin inp4 100k
XIB4 ibias4 0 bias_source
X4 vdd4 0 inp4 out4 out4 ibias4 pd en ataslewbuffer
XL4 out4 0 electrode_load cload=4.7n

VDD22 vdd22 0 {vdd}
RIN22 vin inp22 100k
XIB22 ibias22 0 bias_source
X22 vdd22 0 inp22 out22 out22 ibias22 pd en ataslewbuffer
XL22 out22 0 electrode_load cload=22n

* MODEL
VDDM vddm 0 {vdd}
RINM vin inpm 100k
XIBM ibiasm 0 bias_source
NM vddm 0 inpm outm outm ibiasm pd en ataslewbuffer_model
XLM outm 0 electrode_load cload=10n

VDDM4 vddm4 0 {vdd}
RINM4 vin inpm4 100k
XIBM4 ibiasm4 0 bias_source
NM4 vddm4 0 inpm4 outm4 outm4 ibiasm4 pd en ataslewbuffer_model
XLM4 outm4 0 electrode_load cload=4.7n

VDDM22 vddm22 0 {vdd}
RINM22 vin inpm22 100k
XIBM22 ibiasm22 0 bias_source
NM22 vddm22 0 inpm22 outm22 outm22 ibiasm22 pd en ataslewbuffer_model
XLM22 outm22 0 electrode_load cload=22n

.save v(inp) v(out) v(outm) v(out4) v(outm4) v(out22) v(outm22) i(vdd) i(vddm)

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

wrdata step.dat v(inp) v(out) v(outm) v(out4) v(outm4) v(out22) v(outm22)
.endc
.end
