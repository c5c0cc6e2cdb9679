* slew_enhancer
.subckt slew_enhancer vdd vss vbp inn x1a x1b g13 act_b
* PROBE BRANCH
* M19 copies the load diode M7 and sinks k times I18 at rest, so n19 sits a few mV
* above vss. k is about 2, not 4, because x1a moves only about half the input error
* during a step.
XMS18 s18 act_b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 2.3 mV at sf_cold
XM18 n19 vbp s18 inn sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MR/20, about 10 nA
XM19 n19 x1a vss x1a sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ k of 1.6 to 2.2
XM20D n19 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48 $ 10 x M20D's finger, one fifth of M20

* BOOST
* M20 pulls the gate of the pull-up mirror M13 M14 down, so M14 carries the boost. It is
* drawn as fifty fingers of M20D's 1 um, so the ratio of 5 is a finger count; a larger ratio
* overshoots the wake of a 4.7 nF line. The models read a multi-finger device of 1 um fingers
* stronger than its fingers apart (fifty read 58 where the drawn fingers extract to 50), so
* the schematic copy's boost is a little off; every row runs on the extraction.
XM20 g13 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=50 L=1 nf=50 ad=7.25 as=7.25 pd=64.5 ps=64.5 $ 5 x M20D

* STANDBY AND OFF
* MS18 opens, so MCN holds n19 against leakage only, and M20 has no gate drive
* against the g13 clamp.
XMCN n19 act_b vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ leakage only
.ends slew_enhancer
