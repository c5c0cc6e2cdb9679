* budget: operating points of the buffer for budget/budget.py, out held at the input level
.param level=0.5
.csparam supply={vdd}
.csparam sweep_from={0.5*vdd-0.05}
.csparam sweep_to={0.5*vdd+0.25}
VDD vdd 0 {vdd}
VIN vin 0 {level*vdd}
VOUT line 0 {level*vdd}
XIB ibias 0 bias_source
VPDS pds 0 0
RPD pds pd 10k
VENS ens 0 {vdd}
REN ens en 10k
* inn follows the held line, so vin - v(line) is the input error of the closed buffer
X1 vdd 0 vin line line ibias pd en ataslewbuffer
RLK line 0 10Meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* AT REST, INPUT AT 30, 50 AND 70 % OF THE SUPPLY
let levels = vector(3)
let levels[0] = 0.3
let levels[1] = 0.5
let levels[2] = 0.7
let index = 0
while index < 3
  let vin_level = levels[index]*supply
  alter vin dc = vin_level
  alter vout dc = vin_level
  op
  wrdata rest$&index v(vdd) v(vin) v(x1.vbp) v(x1.x1a) v(x1.x1b) v(x1.xin.g34) v(x1.xmir.x2) v(x1.x3) v(x1.xout.g13) v(x1.xout.nw14) i(vout) i(vdd)
  + @m.x1.xbias.xmr.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xin.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
  + @m.x1.xin.xm1.msky130_fd_pr__pfet_01v8_lvt[gmbs] @m.x1.xin.xm3.msky130_fd_pr__nfet_01v8_lvt[id]
  + @m.x1.xin.xm3.msky130_fd_pr__nfet_01v8_lvt[gmbs] @m.x1.xin.xm7.msky130_fd_pr__nfet_01v8_lvt[id]
  + @m.x1.xin.xm7.msky130_fd_pr__nfet_01v8_lvt[gm] @m.x1.xin.xm7.msky130_fd_pr__nfet_01v8_lvt[gmbs]
  + @m.x1.xmir.xm9.msky130_fd_pr__nfet_01v8_lvt[id] @m.x1.xmir.xm10.msky130_fd_pr__nfet_01v8_lvt[gm]
  + @m.x1.xmir.xm10.msky130_fd_pr__nfet_01v8_lvt[gmbs] @m.x1.xmir.xm11.msky130_fd_pr__nfet_01v8_lvt[id]
  + @m.x1.xmir.xm11.msky130_fd_pr__nfet_01v8_lvt[gm] @m.x1.xmir.xm11.msky130_fd_pr__nfet_01v8_lvt[gmbs]
  + @m.x1.xmir.xm6.msky130_fd_pr__pfet_01v8_lvt[gds] @m.x1.xmir.xm10.msky130_fd_pr__nfet_01v8_lvt[gds]
  + @m.x1.xout.xm15.msky130_fd_pr__nfet_01v8_lvt[id] @m.x1.xout.xm14.msky130_fd_pr__pfet_01v8_lvt[id]
  + @m.x1.xout.xm14.msky130_fd_pr__pfet_01v8_lvt[gds] @m.x1.xout.xm17.msky130_fd_pr__nfet_01v8_lvt[id]
  + @m.x1.xout.xm17.msky130_fd_pr__nfet_01v8_lvt[gm] @m.x1.xout.xm17.msky130_fd_pr__nfet_01v8_lvt[gmbs]
  + @m.x1.xout.xm17.msky130_fd_pr__nfet_01v8_lvt[gds] @m.x1.xsre.xm22.msky130_fd_pr__pfet_01v8_lvt[id]
  + @m.x1.xsre.xm22.msky130_fd_pr__pfet_01v8_lvt[gds] @m.x1.xsre.xm18.msky130_fd_pr__pfet_01v8_lvt[id]
  + @r.x1.xin.xr1.rbody[resistance]
  let index = index + 1
end

* PULL-UP AGAINST THE INPUT ERROR, MID-SUPPLY
alter vin dc = 0.5*supply
alter vout dc = 0.5*supply
dc vin $&sweep_from $&sweep_to 2m
let error = v(vin) - v(line)
let pullup = -i(vout)
let i14 = @m.x1.xout.xm14.msky130_fd_pr__pfet_01v8_lvt[id]
let i22 = @m.x1.xsre.xm22.msky130_fd_pr__pfet_01v8_lvt[id]
let i17 = @m.x1.xout.xm17.msky130_fd_pr__nfet_01v8_lvt[id]
wrdata pullup.dat error pullup i14 i22 i17 v(x1.x1a)

* OFF, LINE HELD AT MID-SUPPLY
alter vpds dc = supply
op
wrdata off.dat i(vdd) @m.x1.xin.xm1.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xin.xm2.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.x1.xbias.xmr.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xmir.xm5.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.x1.xmir.xm6.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xout.xm13.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.x1.xout.xm14.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xsre.xm18.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.x1.xsre.xm21.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xsre.xm22.msky130_fd_pr__pfet_01v8_lvt[id]
.endc
.end
