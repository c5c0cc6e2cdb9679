* output_stage
.subckt output_stage vdd vss x1a x1b x3 out g13 act act_b
* pull-down. Its rest current is I14, so it is sized for I17/I11 = I14 at rest over
* the leftover that M6 leaves for M11. L of 1 um keeps its gate from pulling the x3 pole
* into the crossover band.
XM17 out x3 vss x3 sky130_fd_pr__nfet_01v8_lvt W=420 L=1 nf=21 ad=63.8 as=63.8 pd=446.38 ps=446.38

* M15 is 2/5 of the load diode M8 (gate x1b) with its well on x1a, about 20 nA into M13
XM15 g13 x1b s15 x1a sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* opens M15's branch in standby and off; under 1 mV at the peak of I15 at ss_cold
XMS s15 act vss vss sky130_fd_pr__nfet_01v8_lvt W=60 L=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* body-steered pull-up mirror, both at L of 1.5 um so the ratio holds as M14's |Vds|
* moves over the window and A3 reaches 46 dB of A0 at 70 % input. At L of 2 um the
* gates of M14 held the margin with 1 uA sourced at sf_cold to 45 degrees. M13 leaves
* M15 only 44 mV at sf_cold, where M14's gate is nearly at vss at rest and the pull-up
* is steered through nw14. M14 gives 5.9 uA at sf, 0.45 V, 0 C with 20 mV of input error.
XM13 g13 g13 vdd x1b sky130_fd_pr__pfet_01v8_lvt W=14 L=1.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM14 out g13 vdd nw14 sky130_fd_pr__pfet_01v8_lvt W=800 L=1.5 nf=40 ad=116 as=121.8 pd=811.6 ps=852.2

* M14's well follows x3 through Rw, about 1 Mohm
XRW x3 nw14 vss sky130_fd_pr__res_high_po W=0.35 L=1000

* Cc, top plate on x3; it loads x3 once the line is an AC ground, so it stays small
XCC x3 out sky130_fd_pr__cap_mim_m3_1 W=6 L=6

* standby and off: M14 off
* g13 clamp, small because M15's branch is open and only leakage opposes it
XMCG g13 act vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nw14 clamp. It holds in off too, where a well that followed x3 down let M14 drive the
* line, so off draws vdd/Rw through it and the x3 clamp. 3 um holds nw14 at the hot
* corners, where M14 leaks; a wider clamp leaks into x3 through Rw in active mode.
XMCW nw14 act vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends output_stage
