* mirror_stage
.subckt mirror_stage vdd vss x1a x1b x3 stb on_b
* copies of M7 M8 (gate and well alike), about 100 nA each
XM9 x2 x1a vss x1a sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XM10 x3 x1b vss x1b sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* 20:22 mirror, so 10 % of the branch is left over for the x3 diode. The wells sit on
* x2, which lowers |Vgs5| most where it is largest and leaves M9 its headroom at
* ss_cold. L of 4 um because x2 and x3 differ by up to 0.25 V at ff_hot.
XM5 x2 x2 vdd x2 sky130_fd_pr__pfet_01v8_lvt W=200 L=4 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48
XM6 x3 x2 vdd x2 sky130_fd_pr__pfet_01v8_lvt W=220 L=4 nf=22 ad=31.9 as=34.8 pd=222.9 ps=254.32

* Rx3: x3 sits at 1/gm11, so A2 = (gm6 + gm10)/gm11 is a ratio. With the 20:22 mirror,
* 8/2 puts the x3 pole near four times the unity-gain frequency and holds 45 degrees
* with 1 uA sourced, with x3 high enough for M17 to sink M14's rest current at fs_hot.
XM11 x3 x3 vss x3 sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* standby: M17 off. M6 stays on in standby and carries three to four times its rest
* current when the input sits 100 mV below the held line, so the clamp is sized for
* that at ss_cold.
XMC x3 stb vss vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* off: a diode holds x3 instead of a hard clamp. nw14 follows x3 through Rw in off, and
* M14 leaks less with its well a diode drop above vss than at vss. What reaches x3 in
* off is leakage, and the diode is wide enough that M17 then draws under 2 uA from the
* line at fs_hot. Its switch sits at vss with full gate drive.
XMD x3 x3 d3 x3 sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMDS d3 on_b vss vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
.ends mirror_stage
