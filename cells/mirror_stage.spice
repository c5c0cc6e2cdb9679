* mirror_stage
.subckt mirror_stage vdd vss x1a x1b x3 act_b
* copies of M7 M8 (gate and well alike), about 100 nA each
XM9 x2 x1a vss x1a sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XM10 x3 x1b vss x1b sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* 8:9 mirror, so about 12 % of the branch is left over for the x3 diode. The wells sit on
* x2, which lowers |Vgs5| most where it is largest and leaves M9 its headroom at
* sf_cold. W/L of 25 keeps |Vgs5| near 145 mV at the fast hot corners, where the W/L of 50
* before left M5 at 63 to 104 mV and the ratio followed the input. Both have 12.5 um
* fingers, so the two interdigitate in one diffusion, sharing its source strips.
XM5 x2 x2 vdd x2 sky130_fd_pr__pfet_01v8_lvt W=100 L=4 nf=8 ad=14.5 as=16.31 pd=102.32 ps=115.11
XM6 x3 x2 vdd x2 sky130_fd_pr__pfet_01v8_lvt W=112.5 L=4 nf=9 ad=18.13 as=16.31 pd=127.9 ps=115.11

* Rx3: x3 sits at 1/gm11, so A2 = (gm6 + gm10)/gm11 is a ratio. M11 has M17's length,
* so I17/I11 is a ratio of widths and holds over the window.
XM11 x3 x3 vss x3 sky130_fd_pr__nfet_01v8_lvt W=7 L=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ I17/I11 near 60

* standby and off: M17 off. M6 stays on in standby and carries three to four times its
* rest current when the input sits 100 mV below the held line, so the clamp is sized for
* that at ss_cold. In off it also takes vdd/Rw from the nw14 clamp.
XMC x3 act_b vss vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
.ends mirror_stage
