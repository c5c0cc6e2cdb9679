* loop_gain: unity-gain loop by Middlebrook's double injection at the inn pin
.param cload=10n
.csparam supply={vdd}
VDD vdd 0 {vdd}
VIN vin 0 {0.5*vdd}
VPDS pds 0 0
VENS ens 0 {vdd}

* Two copies of the buffer at one operating point, one for each injection: a 0 V source
* in series from out to inn, and a current source into inn. A single AC analysis then
* gives both ratios, and the operating point is that of the closed buffer.
RIN1 vin inp1 100k
XIB1 ibias1 0 bias_source
RPD1 pds pd1 10k
REN1 ens en1 10k
X1 vdd 0 inp1 inn1 out1 ibias1 pd1 en1 ataslewbuffer
XL1 out1 0 electrode_load cload={cload}
ILOAD1 out1 0 dc 0
VZ1 inn1 out1 dc 0 ac 1

RIN2 vin inp2 100k
XIB2 ibias2 0 bias_source
RPD2 pds pd2 10k
REN2 ens en2 10k
X2 vdd 0 inp2 inn2 out2 ibias2 pd2 en2 ataslewbuffer
XL2 out2 0 electrode_load cload={cload}
ILOAD2 out2 0 dc 0
VZ2 inn2 out2 dc 0
IZ2 0 inn2 dc 0 ac 1


.control
set num_threads=1

* made before the first analysis, so they stay visible in every later plot
let loads = vector(4)
let loads[0] = 1u
let loads[1] = -1u
let loads[2] = 3u
let loads[3] = -3u
let margin = vector(4)
let level_margin = vector(3)
let level_gain = vector(3)
let index = 0
let vin_30 = 0.3*supply
let vin_70 = 0.7*supply

* AT REST
ac dec 20 0.1 10Meg
let tv = -v(out1)/v(inn1)
let iy = -i(vz2)
let ti = -iy/(1 + iy)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let x3gain = v(x1.x3)/(v(x1.x1a) - v(x1.x1b))
let x3_db = db(x3gain) - db(x3gain[0])
let nw14gain = v(x1.xout.nw14)/v(x1.x3)
let nw14_db = db(nw14gain) - db(nw14gain[0])

meas ac a0_db find loop_db at=1
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_phase when loop_db=0 fall=1
meas ac f180 when loop_phase=-180 fall=1
meas ac gain_at_f180 find loop_db when loop_phase=-180 fall=1
meas ac x3_pole_hz when x3_db=-3 fall=1
meas ac nw14_pole_hz when nw14_db=-3 fall=1
let phase_margin_deg = 180 + phase_at_ugf
let level_margin[1] = phase_margin_deg
let gain_margin_db = -gain_at_f180
print phase_margin_deg gain_margin_db
set wr_singlescale
set wr_vecnames
wrdata loop_gain.dat loop_db loop_phase

* STEADY LOAD
* 1 uA sourced or sunk is the rated steady load; 3 uA is printed beside it
while index < 4
  alter iload1 dc = loads[index]
  alter iload2 dc = loads[index]
  ac dec 20 1 10Meg
  let tv = -v(out1)/v(inn1)
  let iy = -i(vz2)
  let ti = -iy/(1 + iy)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac load_phase find loop_phase when loop_db=0 fall=1
  let margin[index] = 180 + load_phase
  let index = index + 1
end
let pm_source_1u_deg = margin[0]
let pm_sink_1u_deg = margin[1]
let pm_source_3u_deg = margin[2]
let pm_sink_3u_deg = margin[3]
print pm_source_1u_deg pm_sink_1u_deg pm_source_3u_deg pm_sink_3u_deg

* INPUT LEVEL
* at the run's own load, so that the 4.7 nF run gives the highest unity-gain frequency
alter iload1 dc = 0
alter iload2 dc = 0
alter vin dc = vin_30
ac dec 20 0.1 10Meg
let tv = -v(out1)/v(inn1)
let iy = -i(vz2)
let ti = -iy/(1 + iy)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac a0_30_db find loop_db at=1
let level_gain[0] = a0_30_db
meas ac ugf_30_hz when loop_db=0 fall=1
meas ac phase_30 find loop_phase when loop_db=0 fall=1
let level_margin[0] = 180 + phase_30
alter vin dc = vin_70
ac dec 20 0.1 10Meg
let tv = -v(out1)/v(inn1)
let iy = -i(vz2)
let ti = -iy/(1 + iy)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac a0_70_db find loop_db at=1
let level_gain[2] = a0_70_db
meas ac ugf_70_hz when loop_db=0 fall=1
meas ac phase_70 find loop_phase when loop_db=0 fall=1
let level_margin[2] = 180 + phase_70
let pm_30_deg = level_margin[0]
let pm_70_deg = level_margin[2]
let pm_window_deg = vecmin(level_margin)
let a0_window_db = min(level_gain[0], level_gain[2])
print pm_30_deg pm_70_deg pm_window_deg a0_window_db
.endc
.end
