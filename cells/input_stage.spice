* input_stage
.subckt input_stage vdd vss inp inn vbp x1a x1b on_b
* bulk-driven pair, 1:1 copies of MR (200 nA each); W x L of 400 um2 each for offset. Each half
* has an even finger count with drains at both ends, so no source diffusion faces the
* well's edge, because that sidewall is forward biased and leaks into the input at 70 C.
XM1 x1a vbp vdd inp sky130_fd_pr__pfet_01v8_lvt W=200 L=2 nf=12 ad=38.67 as=29 pd=271.31 ps=203.48
XM2 x1b vbp vdd inn sky130_fd_pr__pfet_01v8_lvt W=200 L=2 nf=12 ad=38.67 as=29 pd=271.31 ps=203.48

* loads with cross-coupled wells, 75 % of the branch current, so x is near 0.49 at tt and
* at most 0.60 (fs_hot); A1 carries the loop gain that the gain error needs. 61/4 with
* 19/4 gave 0.8 dB more A0 and cost the margin with 1 uA sourced at sf_cold 4 degrees.
XM3 x1a g34 vss x1b sky130_fd_pr__nfet_01v8_lvt W=60 L=4 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
XM4 x1b g34 vss x1a sky130_fd_pr__nfet_01v8_lvt W=60 L=4 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74

* well-tied diodes, 25 % of the branch; they set the differential load as 1/gm, so
* the positive-feedback factor gmb3/(gm7 + gmb7) is a ratio and cannot reach 1
XM7 x1a x1a vss x1a sky130_fd_pr__nfet_01v8_lvt W=20 L=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM8 x1b x1b vss x1b sky130_fd_pr__nfet_01v8_lvt W=20 L=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* common gate node, about 2 Mohm each side, well above 1/gm7
XR1 x1a g34 vss sky130_fd_pr__res_high_po W=0.35 L=2000
XR2 x1b g34 vss sky130_fd_pr__res_high_po W=0.35 L=2000

* off
XMC g34 on_b vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends input_stage
