* model thd: 200 mVpp at 500 Hz about mid-supply through 100 kohm into 10 nF, on the model and on the transistors
.include header.spice
.include cells.spice
.include model_parameters.spice

VDD vdd 0 {vdd}
VIN vin 0 sin({0.5*vdd} 0.1 500)

* MODEL
RIN vin inp 100k
XIB ibias 0 bias_source
VPD pd 0 0
VEN en 0 {vdd}
NM vdd 0 inp out out ibias pd en ataslewbuffer_model
XL out 0 electrode_load cload=10n

* TRANSISTORS
* pd and en through 10 kohm, as in the thd testbench
VDDT vddt 0 {vdd}
RINT vin inpt 100k
XIBT ibiast 0 bias_source
RPDT pd pdt 10k
RENT en ent 10k
X1 vddt 0 inpt outt outt ibiast pdt ent ataslewbuffer
XLT outt 0 electrode_load cload=10n

.save v(inp) v(out) v(outt)

.control
pre_osdi ataslewbuffer.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1u 12m 0 1u
wrdata thd.dat v(inp) v(out) v(outt)
.endc
.end
