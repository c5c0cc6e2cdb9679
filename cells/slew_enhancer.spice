* slew_enhancer
.subckt slew_enhancer vdd vss vbp inn x1a x1b out act act_b
* PROBE BRANCH
XMS18 s18 act_b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM18 n19 vbp s18 inn sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM19 n19 x1a vss x1a sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM20D n19 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BOOST MIRROR
XM20 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=100 L=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
XM21 d21 d21 vdd nw22 sky130_fd_pr__pfet_01v8_lvt W=75 L=1 nf=5 ad=8.7 as=13.05 pd=61.16 ps=91.74
XM22 out d21 vdd nw22 sky130_fd_pr__pfet_01v8_lvt W=600 L=1 nf=40 ad=87 as=91.35 pd=611.6 ps=642.18

* WELL STEERING
XM20W nw22 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=60 L=1 nf=6 ad=8.7 as=10.44 pd=61.74 ps=74.08
XMWC vdd vdd nw22 nw22 sky130_fd_pr__nfet_01v8_lvt W=60 L=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XRW22 vdd nw22 vss sky130_fd_pr__res_high_po W=0.35 L=2000

* STANDBY AND OFF CLAMPS
XMCN n19 act_b vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP d21 act vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire load, until drawn
CW18 s18 vss 2f
CW19 n19 vss 5f
CW21 d21 vss 5f
CW22 nw22 vss 300f
.ends slew_enhancer
