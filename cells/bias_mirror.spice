* bias_mirror
.subckt bias_mirror vdd vss ibias inn vbp on on_b
* MR takes the bench current; its well rides on inn like the pair's wells, so the
* mirror ratio to M1 M2 holds as the common mode moves
XMR ibias vg vdd inn sky130_fd_pr__pfet_01v8_lvt W=200 L=2 nf=10 ad=34.8 as=29 pd=243.48 ps=202.9

* DRAIN SERVO
* MG closes MR's diode where |Vgs| of MR is large. Where PMOS are fast and hot, MF's
* leakage must pass MG with little gate drive, so MG holds the pin below vg and MR stays
* saturated.
XMG vg on ibias vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMF vg vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* CB1 CB2 damp the servo. vg and the pin are both high-impedance nodes, and 20 pF of
* line capacitance on the pin made vg ring at a few kHz with 75 % overshoot.
XCB1 vg ibias sky130_fd_pr__cap_mim_m3_1 W=22 L=30
XCB2 vg ibias sky130_fd_pr__cap_mim_m3_1 W=22 L=30

* LEAKAGE FLOOR
* At the fast hot corners a pair device carries 0.6 to 1 uA at zero |Vgs| with its well
* at 30 % input, so MR also carries four copies of an off PMOS's leakage and its |Vgs|
* stays positive at every input level. ML's well is at vdd, so the floor does not
* follow the input.
XML nl vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=60 L=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XMLD nl nl vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLS ibias nl vss vss sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* gate filter between MR and the pair's gates
XRF vg vbp vss sky130_fd_pr__res_high_po W=0.35 L=60

* off: vbp to vdd turns every PMOS mirror off. Every PMOS clamp is at least 1 um
* long, because a short lvt PMOS leaks tens of nA at ff_hot with its gate at vdd.
XMC vbp on vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCL nl on_b vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends bias_mirror
