* mirror_stage
.subckt mirror_stage vdd vss x1a x1b x3 act_b
* copies of M7 M8 (gate and well alike), about 100 nA each
XM9 x2 x1a vss x1a sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XM10 x3 x1b vss x1b sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* 20:22.5 mirror, so about 12 % of the branch is left over for the x3 diode. The wells sit on
* x2, which lowers |Vgs5| most where it is largest and leaves M9 its headroom at
* ss_cold. L of 4 um because x2 and x3 differ by up to 0.25 V at ff_hot. Both have 25 um
* fingers, so the ratio is 8:9 fingers and the two interdigitate in one diffusion, sharing
* its source strips.
XM5 x2 x2 vdd x2 sky130_fd_pr__pfet_01v8_lvt W=200 L=4 nf=8 ad=29 as=32.63 pd=202.32 ps=227.61
XM6 x3 x2 vdd x2 sky130_fd_pr__pfet_01v8_lvt W=225 L=4 nf=9 ad=36.25 as=32.63 pd=252.9 ps=227.61

* Rx3: x3 sits at 1/gm11, so A2 = (gm6 + gm10)/gm11 is a ratio. M11's width and M6's
* surplus trade the x3 pole against the level at which M17 sinks M14's rest current at
* fs_hot, and with it the gain error at the hot corners. 7/2 spends the margin with 1 uA
* sourced that the smaller M15 branch gave on A2.
XM11 x3 x3 vss x3 sky130_fd_pr__nfet_01v8_lvt W=7 L=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* standby and off: M17 off. M6 stays on in standby and carries three to four times its
* rest current when the input sits 100 mV below the held line, so the clamp is sized for
* that at ss_cold. In off it also takes vdd/Rw from the nw14 clamp.
XMC x3 act_b vss vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
.ends mirror_stage
