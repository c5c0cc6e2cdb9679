* bias_mirror
.subckt bias_mirror vdd vss ibias inn vbp on
* MR takes the bench current; its well rides on inn like the pair's wells, so the
* mirror ratio to M1 M2 holds as the common mode moves
XMR ibias ibias vdd inn sky130_fd_pr__pfet_01v8_lvt W=200 L=2 nf=10 ad=34.8 as=29 pd=243.48 ps=202.9
* gate filter between the pin and the pair's gates
XRF ibias vbp vss sky130_fd_pr__res_high_po W=0.35 L=60
* off: vbp to vdd turns every PMOS mirror off. Every PMOS clamp is at least 1 um
* long, because a short lvt PMOS leaks tens of nA at ff_hot with its gate at vdd.
XMC vbp on vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_mirror
