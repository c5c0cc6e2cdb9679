* bias_nmos: quiescent current and rising slew with ibias drawn by a kit NMOS mirror
.param vlow={0.5*vdd-0.1} vhigh={0.5*vdd+0.1}

* SYSTEM BIAS MIRROR
* 4/4 puts 200 nA near an inversion coefficient of 0.4, so the sink saturates from about
* 100 mV like a system's bias mirror, with 16 um2 a device for a few percent of match.
* The reference comes from ground, so no supply carries the mirror's own current.
.subckt nmos_sink ibias vss
IREF vss nref 200n
XMREF nref nref vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT ibias nref vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends nmos_sink

* QUIESCENT CURRENT, 10 nF, input at mid-supply
VDD1 vdd1 0 {vdd}
VIN1 vin1 0 {0.5*vdd}
RIN1 vin1 inp1 100k
VSINK1 ibias1 sink1 0
XIB1 sink1 0 nmos_sink
VPDS1 pds1 0 0
RPD1 pds1 pd1 10k
VENS1 ens1 0 {vdd}
REN1 ens1 en1 10k
X1 vdd1 0 inp1 out1 out1 ibias1 pd1 en1 ataslewbuffer
VLOAD1 out1 load1 0
XL1 load1 0 electrode_load cload=10n

* SLEW, 200 mVpp step at mid-supply into 10 nF
VDD2 vdd2 0 {vdd}
VIN2 vin2 0 pwl(0 {vlow} 1m {vlow} 1.001m {vhigh} 4m {vhigh} 4.001m {vlow} 7m {vlow})
RIN2 vin2 inp 100k
XIB2 ibias2 0 nmos_sink
VPDS2 pds2 0 0
RPD2 pds2 pd2 10k
VENS2 ens2 0 {vdd}
REN2 ens2 en2 10k
X2 vdd2 0 inp out out ibias2 pd2 en2 ataslewbuffer
XL2 out 0 electrode_load cload=10n

.save i(vdd1) i(vload1) i(vsink1) v(ibias1) v(out) v(inp)

.control
set num_threads=1
tran 2u 7m

* supply current less the current delivered into the electrode's leakage
let isupply = -i(vdd1)
let iload = i(vload1)
meas tran isup avg isupply from=2m to=3m
meas tran iout avg iload from=2m to=3m
meas tran pin avg v(ibias1) from=2m to=3m
meas tran isink avg i(vsink1) from=2m to=3m
let iq_ua = 1e6*(isup - iout)
let pin_mv = 1000*pin
let sink_na = 1e9*isink
print iq_ua pin_mv sink_na

set wr_singlescale
set wr_vecnames
wrdata slew.dat v(out) v(inp)
.endc
.end
