* bias_step: the bias servo's step response, a 20 % step of the bias current with 20 pF on the pin
.csparam supply={vdd}
VDD vdd 0 {vdd}
VIN vin 0 {0.5*vdd}
RIN vin inp 100k
VPDS pds 0 0
RPD pds pd 10k
VENS ens 0 {vdd}
REN ens en 10k
X1 vdd 0 inp out out ibias pd en ataslewbuffer
XL out 0 electrode_load cload=10n

* BIAS SOURCE WITH ITS STEP
* the system's bias line and its sink add capacitance on the pin
IB ibias 0 pwl(0 200n 1m 200n 1.001m 240n)
RIB ibias 0 100Meg
CPIN ibias 0 20p

.save v(ibias) v(x1.vbp)

.control
set num_threads=1
tran 0.2u 1.6m 0.8m
meas tran before find v(x1.vbp) at=0.99m
meas tran after find v(x1.vbp) at=1.6m
meas tran lowest min v(x1.vbp) from=1m to=1.6m

* more current draws vbp down, so the overshoot lies below its final value
let bias_overshoot_pct = 100*(after - lowest)/(before - after)
let vbp_step_mv = 1e3*(after - before)
print vbp_step_mv bias_overshoot_pct
.endc
.end
