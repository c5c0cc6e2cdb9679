* function: tracking over 30 to 70 % of vdd, standby hold, wake and off, three copies of the buffer

* TRACKING, 10 nF
* off to active, steps at 30, 50 and 70 % of vdd, a 2 ms standby and a wake with the input unchanged
VDD vdd 0 {vdd}
VIN vin 0 pwl(0 {0.5*vdd} 2.5m {0.5*vdd} 2.501m {0.3*vdd} 4.5m {0.3*vdd} 4.501m {0.7*vdd} 6.5m {0.7*vdd} 6.501m {0.5*vdd})
RIN vin inp 100k
XIB ibias 0 bias_source
VPDS pds 0 pwl(0 {vdd} 0.5m {vdd} 0.501m 0)
RPD pds pd 10k
VENS ens 0 pwl(0 {vdd} 8.5m {vdd} 8.501m 0 10.5m 0 10.501m {vdd})
REN ens en 10k
X1 vdd 0 inp out out ibias pd en ataslewbuffer
XL out 0 electrode_load cload=10n

* HOLD AND WAKE, 4.7 nF
* standby at 3 ms with the input on the line, then the input moves 100 mV up during standby
* and the buffer wakes at 7 ms; standby again at 9 ms, the input moves 100 mV down and the
* buffer wakes at 11 ms
VDD2 vdd2 0 {vdd}
VIN2 vin2 0 pwl(0 {0.5*vdd} 5m {0.5*vdd} 5.001m {0.5*vdd+0.1} 9.5m {0.5*vdd+0.1} 9.501m {0.5*vdd})
RIN2 vin2 inp2 100k
XIB2 ibias2 0 bias_source
VPDS2 pds2 0 pwl(0 {vdd} 0.2m {vdd} 0.201m 0)
RPD2 pds2 pd2 10k
VENS2 ens2 0 pwl(0 {vdd} 3m {vdd} 3.001m 0 7m 0 7.001m {vdd} 9m {vdd} 9.001m 0 11m 0 11.001m {vdd})
REN2 ens2 en2 10k
X2 vdd2 0 inp2 out2 out2 ibias2 pd2 en2 ataslewbuffer
XL2 out2 0 electrode_load cload=4.7n

* LEAKAGE INTO A HELD LINE
* The line is held at mid-supply by VLK3, so its current is the buffer's output leakage.
* Standby to 4 ms, off after; the input is 100 mV above the line, then 100 mV below, in
* each mode. The system's bias source is off together with the buffer.
VDD3 vdd3 0 {vdd}
VIN3 vin3 0 pwl(0 {0.5*vdd+0.1} 2m {0.5*vdd+0.1} 2.001m {0.5*vdd-0.1} 4m {0.5*vdd-0.1} 4.001m {0.5*vdd+0.1} 8m {0.5*vdd+0.1} 8.001m {0.5*vdd-0.1})
RIN3 vin3 inp3 100k
IB3 ibias3 0 pwl(0 200n 4m 200n 4.001m 0)
RIB3 ibias3 0 100Meg
VPDS3 pds3 0 pwl(0 0 4m 0 4.001m {vdd})
RPD3 pds3 pd3 10k
VENS3 ens3 0 0
REN3 ens3 en3 10k
X3 vdd3 0 inp3 out3 out3 ibias3 pd3 en3 ataslewbuffer
VLK3 out3 0 {0.5*vdd}

* RELEASED LINE IN OFF, 4.7 nF
* active and settled at mid-supply, then off at 3 ms with the system's bias source off too;
* the input moves 100 mV above the line at 3.5 ms and 100 mV below it at 5.5 ms
VDD4 vdd4 0 {vdd}
VIN4 vin4 0 pwl(0 {0.5*vdd} 3.5m {0.5*vdd} 3.501m {0.5*vdd+0.1} 5.5m {0.5*vdd+0.1} 5.501m {0.5*vdd-0.1})
RIN4 vin4 inp4 100k
IB4 ibias4 0 pwl(0 200n 3m 200n 3.001m 0)
RIB4 ibias4 0 100Meg
VPDS4 pds4 0 pwl(0 {vdd} 0.2m {vdd} 0.201m 0 3m 0 3.001m {vdd})
RPD4 pds4 pd4 10k
VENS4 ens4 0 {vdd}
REN4 ens4 en4 10k
X4 vdd4 0 inp4 out4 out4 ibias4 pd4 en4 ataslewbuffer
XL4 out4 0 electrode_load cload=4.7n

.save v(out) v(inp) i(vdd) v(out2) i(vdd2) i(vdd3) i(vlk3) v(out4)

.control
set num_threads=1
tran 5u 13m

* TRACKING ERROR
let err = v(out) - v(inp)
meas tran e_mid find err at=2.45m
meas tran e_low find err at=4.45m
meas tran e_high find err at=6.45m
meas tran e_back find err at=8.45m
meas tran e_wake find err at=12.45m
let track_error_mv = 1000*max(max(max(abs(e_mid), abs(e_low)), max(abs(e_high), abs(e_back))), abs(e_wake))

* WAKE GLITCH
* excursion beyond both the line at the wake edge and its settled value 1.95 ms later
meas tran w1_edge find v(out) at=10.5m
meas tran w1_end find v(out) at=12.45m
meas tran w1_max max v(out) from=10.5m to=12.45m
meas tran w1_min min v(out) from=10.5m to=12.45m
let w1 = max(w1_max - max(w1_edge, w1_end), min(w1_edge, w1_end) - w1_min)
meas tran w2_edge find v(out2) at=7m
meas tran w2_end find v(out2) at=8.95m
meas tran w2_max max v(out2) from=7m to=8.95m
meas tran w2_min min v(out2) from=7m to=8.95m
let w2 = max(w2_max - max(w2_edge, w2_end), min(w2_edge, w2_end) - w2_min)
meas tran w3_edge find v(out2) at=11m
meas tran w3_end find v(out2) at=12.95m
meas tran w3_max max v(out2) from=11m to=12.95m
meas tran w3_min min v(out2) from=11m to=12.95m
let w3 = max(w3_max - max(w3_edge, w3_end), min(w3_edge, w3_end) - w3_min)
let wake_glitch_mv = 1000*max(max(w1, w2), w3)

* STANDBY DROOP
* fall of the line over the first 2 ms of standby, 4.7 nF, input on the line
meas tran d_start find v(out2) at=3m
meas tran d_end find v(out2) at=5m
let standby_droop_mv = 1000*(d_start - d_end)

* DRIFT OF A RELEASED LINE
* largest move of the 4.7 nF line from its value at release, with the electrode's 10 Mohm in
* place: standby from 3 to 7 ms (input on the line, then 100 mV above) and from 9 to 11 ms
* (100 mV below), off from 3 to 7.5 ms (100 mV above, then below)
meas tran s1_start find v(out2) at=3.005m
meas tran s1_max max v(out2) from=3.005m to=7m
meas tran s1_min min v(out2) from=3.005m to=7m
meas tran s2_start find v(out2) at=9.005m
meas tran s2_max max v(out2) from=9.005m to=11m
meas tran s2_min min v(out2) from=9.005m to=11m
meas tran o_start find v(out4) at=3.005m
meas tran o_max max v(out4) from=3.005m to=7.5m
meas tran o_min min v(out4) from=3.005m to=7.5m
let s1 = max(s1_max - s1_start, s1_start - s1_min)
let s2 = max(s2_max - s2_start, s2_start - s2_min)
let standby_drift_mv = 1000*max(s1, s2)
let off_drift_mv = 1000*max(o_max - o_start, o_start - o_min)

* LEAKAGE AND SUPPLY CURRENT
* leakage is the current the buffer drives into the held line, positive upwards
meas tran lk_sup avg i(vlk3) from=1.5m to=2m
meas tran lk_sdn avg i(vlk3) from=3.5m to=4m
meas tran lk_oup avg i(vlk3) from=7.5m to=8m
meas tran lk_odn avg i(vlk3) from=11.5m to=12m
meas tran is_up avg i(vdd3) from=1.5m to=2m
meas tran is_dn avg i(vdd3) from=3.5m to=4m
meas tran io_up avg i(vdd3) from=7.5m to=8m
meas tran io_dn avg i(vdd3) from=11.5m to=12m
let standby_leak_up_na = 1e9*lk_sup
let standby_leak_down_na = 1e9*lk_sdn
let off_leak_up_na = 1e9*lk_oup
let off_leak_down_na = 1e9*lk_odn
let standby_ua = -1e6*min(is_up, is_dn)
let off_supply_na = -1e9*min(io_up, io_dn)

print track_error_mv wake_glitch_mv standby_droop_mv standby_drift_mv off_drift_mv standby_ua off_supply_na
print standby_leak_up_na standby_leak_down_na off_leak_up_na off_leak_down_na
.endc
.end
