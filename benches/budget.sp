* budget: operating points of the buffer for budget/budget.py
.param level=0.5
.csparam supply={vdd}
.csparam sweep_from={0.5*vdd-0.05}
.csparam sweep_to={0.5*vdd+0.25}
.csparam window_from={0.25*vdd}
.csparam window_to={0.75*vdd}
.csparam window_step={vdd/250}
VDD1 vdd1 0 {vdd}
VDD2 vdd2 0 {vdd}
VPDS pds 0 0
RPD1 pds pd1 10k
RPD2 pds pd2 10k
VENS ens 0 {vdd}
REN1 ens en1 10k
REN2 ens en2 10k

* closed buffer at rest and in off
VIN vin 0 {level*vdd}
RIN vin inp 100k
XIB2 ibias2 0 bias_source
X2 vdd2 0 inp out out ibias2 pd2 en2 ataslewbuffer
XL out 0 electrode_load cload=10n

* line held, so vstep - v(line) is the input error that the pull-up answers
VSTEP vstep 0 {0.5*vdd}
VLINE line 0 {0.5*vdd}
XIB1 ibias1 0 bias_source
X1 vdd1 0 vstep line line ibias1 pd1 en1 ataslewbuffer
RLK line 0 10Meg

* open loop at 4.7 nF for A0, the unity-gain frequency and the internal poles: LFB and CFB
* close the loop at DC and hold inn at AC
VDD3 vdd3 0 {vdd}
RPD3 pds pd3 10k
REN3 ens en3 10k
VIN3 vin3 0 {level*vdd} ac 1
RIN3 vin3 inp3 100k
XIB3 ibias3 0 bias_source
X3 vdd3 0 inp3 inn3 out3 ibias3 pd3 en3 ataslewbuffer
XL3 out3 0 electrode_load cload=4.7n
LFB out3 inn3 1G
CFB inn3 0 1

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
  alter vin3 dc = vin_level
  op
  wrdata rest$&index v(vdd2) v(inp) v(out) v(x2.vbp) v(x2.x1a) v(x2.x1b) v(x2.xin.g34) v(x2.xmir.x2) v(x2.x3) v(x2.g13) v(x2.xout.nw14) i(vdd2)
  + @m.x2.xbias.xmr.msky130_fd_pr__pfet_01v8_lvt[id] @m.x2.xin.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
  + @m.x2.xin.xm1.msky130_fd_pr__pfet_01v8_lvt[gmbs] @m.x2.xin.xm3.msky130_fd_pr__nfet_01v8_lvt[id]
  + @m.x2.xin.xm3.msky130_fd_pr__nfet_01v8_lvt[gmbs] @m.x2.xin.xm7.msky130_fd_pr__nfet_01v8_lvt[id]
  + @m.x2.xin.xm7.msky130_fd_pr__nfet_01v8_lvt[gm] @m.x2.xin.xm7.msky130_fd_pr__nfet_01v8_lvt[gmbs]
  + @m.x2.xmir.xm9.msky130_fd_pr__nfet_01v8_lvt[id] @m.x2.xmir.xm10.msky130_fd_pr__nfet_01v8_lvt[gm]
  + @m.x2.xmir.xm10.msky130_fd_pr__nfet_01v8_lvt[gmbs] @m.x2.xmir.xm11.msky130_fd_pr__nfet_01v8_lvt[id]
  + @m.x2.xmir.xm11.msky130_fd_pr__nfet_01v8_lvt[gm] @m.x2.xmir.xm11.msky130_fd_pr__nfet_01v8_lvt[gmbs]
  + @m.x2.xmir.xm6.msky130_fd_pr__pfet_01v8_lvt[gds] @m.x2.xmir.xm10.msky130_fd_pr__nfet_01v8_lvt[gds]
  + @m.x2.xout.xm15.msky130_fd_pr__nfet_01v8_lvt[id] @m.x2.xout.xm14.msky130_fd_pr__pfet_01v8_lvt[id]
  + @m.x2.xout.xm14.msky130_fd_pr__pfet_01v8_lvt[gds] @m.x2.xout.xm14.msky130_fd_pr__pfet_01v8_lvt[gmbs] @m.x2.xout.xm17.msky130_fd_pr__nfet_01v8_lvt[id]
  + @m.x2.xout.xm17.msky130_fd_pr__nfet_01v8_lvt[gm] @m.x2.xout.xm17.msky130_fd_pr__nfet_01v8_lvt[gmbs]
  + @m.x2.xout.xm17.msky130_fd_pr__nfet_01v8_lvt[gds] @m.x2.xsre.xm20.msky130_fd_pr__nfet_01v8_lvt[id]
  + @m.x2.xsre.xm18.msky130_fd_pr__pfet_01v8_lvt[id] @m.x2.xout.xm13.msky130_fd_pr__pfet_01v8_lvt[id]
  + @m.x2.xmir.xm10.msky130_fd_pr__nfet_01v8_lvt[id] v(ibias2)
  + @r.x2.xin.xr1.rbody[resistance]
  ac dec 10 0.01 10Meg
  let hz = real(frequency)
  let a0 = mag(v(out3)/(v(inp3) - v(inn3)))
  let x3_stage = mag(v(x3.x3)/(v(x3.x1a) - v(x3.x1b)))
  let nw14_stage = mag(v(x3.xout.nw14)/v(x3.x3))
  wrdata gain$&index hz a0 x3_stage nw14_stage
  let index = index + 1
end

* CLOSED LOOP ACROSS THE WINDOW
dc vin $&window_from $&window_to $&window_step
let iin = (v(vin) - v(inp))/100k
wrdata transfer.dat v(vin) v(out) iin

* PULL-UP AGAINST THE INPUT ERROR, MID-SUPPLY
* device currents are vectors of a sweep only when saved by name
save all @m.x1.xout.xm13.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xout.xm14.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.x1.xsre.xm20.msky130_fd_pr__nfet_01v8_lvt[id]
dc vstep $&sweep_from $&sweep_to 2m
let error = v(vstep) - v(line)
let pullup = i(vline)
let i13 = @m.x1.xout.xm13.msky130_fd_pr__pfet_01v8_lvt[id]
let i14 = @m.x1.xout.xm14.msky130_fd_pr__pfet_01v8_lvt[id]
let i20 = @m.x1.xsre.xm20.msky130_fd_pr__nfet_01v8_lvt[id]
wrdata pullup.dat error pullup i13 i14 i20 v(x1.x1a)

* sizes of the trip pair, in m
wrdata trip.dat @m.x1.xsre.xm18.msky130_fd_pr__pfet_01v8_lvt[w] @m.x1.xsre.xm18.msky130_fd_pr__pfet_01v8_lvt[l]
+ @m.x1.xsre.xm19.msky130_fd_pr__nfet_01v8_lvt[w] @m.x1.xsre.xm19.msky130_fd_pr__nfet_01v8_lvt[l]

* OFF, INPUT AND HELD LINE AT MID-SUPPLY
* the system's bias source is off in this mode too
alter vpds dc = supply
alter @i.xib1.ib[dc] = 0
alter vstep dc = 0.5*supply
op
let off_supply_na = -1e9*i(vdd1)
print off_supply_na
wrdata off.dat i(vdd1) @m.x1.xin.xm1.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xin.xm2.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.x1.xbias.xmr.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xbias.xmc.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.x1.xmir.xm6.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xout.xm13.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.x1.xout.xm14.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xout.xmcg.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.x1.xout.xmcw.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xsre.xm20.msky130_fd_pr__nfet_01v8_lvt[id]
.endc
.end
