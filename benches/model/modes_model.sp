* model modes on the model: the fixtures of the modes testbench around the Verilog-A model
.include header.spice
.include model_parameters.spice

* ACTIVE, AT REST
VDD vdd 0 {vdd}
VIN vin 0 {0.5*vdd}
RIN vin inp 100k
XIB ibias 0 bias_source
VPD pd 0 0
VEN en 0 {vdd}
NM1 vdd 0 inp out out ibias pd en ataslewbuffer_model
XL out 0 electrode_load cload=10n

* STANDBY
VDD2 vdd2 0 {vdd}
VIN2 vin2 0 {0.5*vdd}
RIN2 vin2 inp2 100k
XIB2 ibias2 0 bias_source
VEN2 en2 0 0
NM2 vdd2 0 inp2 out2 out2 ibias2 pd en2 ataslewbuffer_model
VLINE2 out2 0 {0.5*vdd}

* OFF
VDD3 vdd3 0 {vdd}
RIN3 vin2 inp3 100k
RIB3 ibias3 0 100Meg
VPD3 pd3 0 {vdd}
NM3 vdd3 0 inp3 out3 out3 ibias3 pd3 en2 ataslewbuffer_model
VLINE3 out3 0 {0.5*vdd}

.control
pre_osdi ataslewbuffer.osdi
set num_threads=1
tran 5u 1m
meas tran i_active avg i(vdd) from=0.8m to=1m
meas tran v_out avg v(out) from=0.8m to=1m
meas tran v_bias avg v(ibias) from=0.8m to=1m
meas tran i_standby avg i(vdd2) from=0.8m to=1m
meas tran v_bias_standby avg v(ibias2) from=0.8m to=1m
meas tran i_leak_standby avg i(vline2) from=0.8m to=1m
meas tran i_off avg i(vdd3) from=0.8m to=1m
meas tran i_leak_off avg i(vline3) from=0.8m to=1m
echo "modes $&i_active $&v_out $&v_bias $&i_standby $&v_bias_standby $&i_leak_standby $&i_off $&i_leak_off" > modes.txt
.endc
.end
