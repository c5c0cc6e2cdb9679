* model thd: 200 mVpp at 500 Hz about mid-supply into 10 nF, on the model
.include header.spice
.include model_parameters.spice

VDD vdd 0 {vdd}
VIN vin 0 sin({0.5*vdd} 0.1 500)
RIN vin inp 100k
XIB ibias 0 bias_source
VPD pd 0 0
VEN en 0 {vdd}
NM vdd 0 inp out out ibias pd en ataslewbuffer_model
XL out 0 electrode_load cload=10n

.save v(inp) v(out)

.control
pre_osdi ataslewbuffer.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1u 12m 0 1u
wrdata thd.dat v(inp) v(out)
.endc
.end
