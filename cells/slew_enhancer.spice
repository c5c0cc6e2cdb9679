* slew_enhancer
.subckt slew_enhancer vdd vss vbp inn x1a x1b out act act_b
* PROBE BRANCH
* M19 copies the load diode M7 and sinks k times I18 at rest, so n19 sits a few mV
* above vss. k is about 2, not 4, because x1a moves only about half the input error
* during a step.
XMS18 s18 act_b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 2.3 mV at sf_cold
XM18 n19 vbp s18 inn sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MR/20, about 10 nA
XM19 n19 x1a vss x1a sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ k of 1.6 to 2.2
XM20D n19 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the boost ratio

* BOOST MIRROR
* M20: 50 copies of M20D's 1 um finger, light load on n19. The kit's models take the width
* effects of a multi-finger device from its total width, and nf=50 reads 59 times M20D where
* the drawn fingers give 50, so each finger is an instance of its own, as extracted.
XM20_1 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_2 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_3 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_4 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_5 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_6 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_7 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_8 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_9 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_10 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_11 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_12 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_13 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_14 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_15 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_16 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_17 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_18 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_19 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_20 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_21 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_22 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_23 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_24 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_25 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_26 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_27 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_28 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_29 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_30 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_31 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_32 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_33 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_34 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_35 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_36 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_37 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_38 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_39 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_40 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_41 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_42 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_43 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_44 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_45 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_46 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_47 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_48 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_49 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM20_50 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.174 as=0.145 pd=1.548 ps=1.29
XM21 d21 d21 vdd nw22 sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ L for leakage
XM22 out d21 vdd nw22 sky130_fd_pr__pfet_01v8_lvt W=800 L=1 nf=40 ad=116 as=121.8 pd=811.6 ps=852.18 $ 20 x M21, width for sf_cold

* WELL STEERING
* With its well at vdd an L = 1 um lvt PMOS gives about 1 nA/um at sf_cold, so M21 M22
* share a well that M20W pulls down while the boost is on. MWC keeps the forward bias
* under 0.3 V at sf_cold, and RW22 returns the well to vdd at rest.
XM20W nw22 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 40 x M20D
XMWC vdd vdd nw22 nw22 sky130_fd_pr__nfet_01v8_lvt W=120 L=0.5 nf=6 ad=17.4 as=23.2 pd=121.74 ps=162.32 $ well clamp
XRW22 vdd nw22 vss sky130_fd_pr__res_high_po W=0.35 L=2000 $ about 2 Mohm

* STANDBY AND OFF
* MS18 opens, so MCN holds n19 against leakage only. M20 and M20W then have no gate
* drive, and MCP holds d21 against their leakage only.
XMCN n19 act_b vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ leakage only
XMCP d21 act vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ leakage only, L for its own
.ends slew_enhancer
