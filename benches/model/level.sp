* model level: the output current with the input error held while the held output falls or rises,
* against the same error with the final level held from the start
.include header.spice
.include cells.spice
.include rest.spice

VDD vdd 0 {vdd}
VPD pd 0 0
VEN en 0 {vdd}

* FALLS OF 20, 30 AND 40 % OF VDD FROM 70 %, 1 US EDGES, SINKING
* the error held at 8 % of vdd below rest, where the buffer sinks about 14 uA at tt
VS1 s1 0 pwl(0 {0.7*vdd} 10u {0.7*vdd} 11u {0.5*vdd})
ES1 is1 0 vol='v(s1) - 0.08*vdd + rest_error'
XBS1 bs1 0 bias_source
XS1 vdd 0 is1 s1 s1 bs1 pd en ataslewbuffer
VS2 s2 0 pwl(0 {0.7*vdd} 10u {0.7*vdd} 11u {0.4*vdd})
ES2 is2 0 vol='v(s2) - 0.08*vdd + rest_error'
XBS2 bs2 0 bias_source
XS2 vdd 0 is2 s2 s2 bs2 pd en ataslewbuffer
VS3 s3 0 pwl(0 {0.7*vdd} 10u {0.7*vdd} 11u {0.3*vdd})
ES3 is3 0 vol='v(s3) - 0.08*vdd + rest_error'
XBS3 bs3 0 bias_source
XS3 vdd 0 is3 s3 s3 bs3 pd en ataslewbuffer

* FALLS OF 30 AND 40 % OF VDD, SOURCING
* the error held at 0.6 % of vdd above rest, where the buffer sources about 1.3 uA at tt
VP2 p2 0 pwl(0 {0.7*vdd} 10u {0.7*vdd} 11u {0.4*vdd})
EP2 ip2 0 vol='v(p2) + 0.006*vdd + rest_error'
XBP2 bp2 0 bias_source
XP2 vdd 0 ip2 p2 p2 bp2 pd en ataslewbuffer
VP3 p3 0 pwl(0 {0.7*vdd} 10u {0.7*vdd} 11u {0.3*vdd})
EP3 ip3 0 vol='v(p3) + 0.006*vdd + rest_error'
XBP3 bp3 0 bias_source
XP3 vdd 0 ip3 p3 p3 bp3 pd en ataslewbuffer

* THE FINAL LEVELS HELD FROM THE START, AT BOTH ERRORS
VR1 r1 0 {0.5*vdd}
ER1 ir1 0 vol='v(r1) - 0.08*vdd + rest_error'
XBR1 br1 0 bias_source
XR1 vdd 0 ir1 r1 r1 br1 pd en ataslewbuffer
VR2 r2 0 {0.4*vdd}
ER2 ir2 0 vol='v(r2) - 0.08*vdd + rest_error'
XBR2 br2 0 bias_source
XR2 vdd 0 ir2 r2 r2 br2 pd en ataslewbuffer
VR3 r3 0 {0.3*vdd}
ER3 ir3 0 vol='v(r3) - 0.08*vdd + rest_error'
XBR3 br3 0 bias_source
XR3 vdd 0 ir3 r3 r3 br3 pd en ataslewbuffer
VQ2 q2 0 {0.4*vdd}
EQ2 iq2 0 vol='v(q2) + 0.006*vdd + rest_error'
XBQ2 bq2 0 bias_source
XQ2 vdd 0 iq2 q2 q2 bq2 pd en ataslewbuffer
VQ3 q3 0 {0.3*vdd}
EQ3 iq3 0 vol='v(q3) + 0.006*vdd + rest_error'
XBQ3 bq3 0 bias_source
XQ3 vdd 0 iq3 q3 q3 bq3 pd en ataslewbuffer

* RISING RAMP FROM 30 TO 70 % OF VDD OVER 50 US, SINKING
VU u 0 pwl(0 {0.3*vdd} 100u {0.3*vdd} 150u {0.7*vdd})
EU iu 0 vol='v(u) - 0.08*vdd + rest_error'
XBU bu 0 bias_source
XU vdd 0 iu u u bu pd en ataslewbuffer

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1u 2m 0 2u
* currents out of each held output, positive where the buffer sinks
let sink_1 = -i(VS1)
let sink_2 = -i(VS2)
let sink_3 = -i(VS3)
let sink_ref_1 = -i(VR1)
let sink_ref_2 = -i(VR2)
let sink_ref_3 = -i(VR3)
let source_2 = i(VP2)
let source_3 = i(VP3)
let source_ref_2 = i(VQ2)
let source_ref_3 = i(VQ3)
let sink_rise = -i(VU)
wrdata level.dat sink_1 sink_2 sink_3 sink_ref_1 sink_ref_2 sink_ref_3 source_2 source_3 source_ref_2 source_ref_3 sink_rise
.endc
.end
