* mirror_stage
.subckt mirror_stage vdd vss x1a x1b x3 act_b
* copies of M7 M8 (gate and well alike), about 100 nA each
XM9 x2 x1a vss x1a sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XM10 x3 x1b vss x1b sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* 20:21 mirror, so 5 % of the branch is left over for the x3 diode. The wells sit on
* x2, which lowers |Vgs5| most where it is largest and leaves M9 its headroom at
* ss_cold. L of 4 um because x2 and x3 differ by up to 0.25 V at ff_hot.
XM5 x2 x2 vdd x2 sky130_fd_pr__pfet_01v8_lvt W=200 L=4 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48
XM6 x3 x2 vdd x2 sky130_fd_pr__pfet_01v8_lvt W=210 L=4 nf=21 ad=31.9 as=31.9 pd=226.38 ps=226.38

* Rx3: one finger of M17, so x3 sits at 1/gm11 and A2 = (gm6 + gm10)/gm11 is a ratio
XM11 x3 x3 vss x3 sky130_fd_pr__nfet_01v8_lvt W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* standby and off: M17 off
XMC x3 act_b vss vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends mirror_stage
