* output_stage
.subckt output_stage vdd vss x1a x1b x3 out act act_b
* pull-down, 60 fingers of M11, about 0.6 uA at rest; L of 2 um for ro17
XM17 out x3 vss x3 sky130_fd_pr__nfet_01v8_lvt W=300 L=2 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98

* M15 copies M4 (gate x1b, well x1a) at 5/13, about 50 nA into M13
XM15 g13 x1b vss x1a sky130_fd_pr__nfet_01v8_lvt W=20 L=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* body-steered pull-up mirror, 1:12 at equal wells. L of 1 um for ro14, and wide
* enough that the rising slew holds at sf, 0.45 V, 0 C.
XM13 g13 g13 vdd x1b sky130_fd_pr__pfet_01v8_lvt W=30 L=1 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
XM14 out g13 vdd nw14 sky130_fd_pr__pfet_01v8_lvt W=360 L=1 nf=36 ad=52.2 as=55.1 pd=370.44 ps=391.02

* M14's well follows x3 through Rw, about 1 Mohm
XRW x3 nw14 vss sky130_fd_pr__res_high_po W=0.35 L=1000

* Cc, top plate on x3
XCC x3 out sky130_fd_pr__cap_mim_m3_1 W=12 L=12

* standby and off: M14 gate and well to vdd. MCG must beat M15, which stays on in
* standby, at ss_cold. MCW is kept small because its off-state leakage at 70 C runs
* through Rw into x3; it cannot fully hold nw14 against vdd/Rw at ss_cold.
XMCG g13 act vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMCW nw14 act vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends output_stage
