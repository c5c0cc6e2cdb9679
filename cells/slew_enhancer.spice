* slew_enhancer
.subckt slew_enhancer vdd vss vbp inn x1b x3 out act act_b
* 10 nA probe current, a twentieth of MR with the same well
XM18 n19 vbp vdd inn sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* three fingers of M17: sinks M18 and more at rest, so n19 sits near vss
XM19 n19 x3 vss x3 sky130_fd_pr__nfet_01v8_lvt W=15 L=2 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16

* boost path, off at rest. Once M19 lets go, M18's current lands in the diode M20D
* and M20 copies it 100 times, so the boost is a ratio of the bias and cannot run away
* at ff_hot; at ss_cold the boost is limited by M21 M22 instead.
XM20D n19 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM20 d21 n19 vss x1b sky130_fd_pr__nfet_01v8_lvt W=200 L=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
XM21 d21 d21 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XM22 out d21 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=320 L=0.5 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86

* wake hold: the hold node is charged in standby and bled by a small copy of M4
* after wake, so n19 stays clamped until x3 is back. MHP is long and narrow because
* its off-state leakage at ff_hot must stay well under the bleed current.
XMHP hold act vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHN hold x1b vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCH hold vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XMCN n19 hold vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* standby and off: M22 off
XMCP d21 act vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends slew_enhancer
