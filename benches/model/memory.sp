* model memory: the model's sourced current after falls of the held output with the input error held,
* as in the level deck's sourcing falls, at powers qpu of the bias memory's growth in the pull-up
.include header.spice
.include rest.spice
.include model_parameters.spice

VDD vdd 0 {vdd}
VPD pd 0 0
VEN en 0 {vdd}

* FALLS OF 30 AND 40 % OF VDD FROM 70 %, 1 US EDGES, SOURCING
VP2 p2 0 pwl(0 {0.7*vdd} 10u {0.7*vdd} 11u {0.4*vdd})
EP2 ip2 0 vol='v(p2) + 0.006*vdd + rest_error'
XBP2 bp2 0 bias_source
NP2 vdd 0 ip2 p2 p2 bp2 pd en ataslewbuffer_model
VP3 p3 0 pwl(0 {0.7*vdd} 10u {0.7*vdd} 11u {0.3*vdd})
EP3 ip3 0 vol='v(p3) + 0.006*vdd + rest_error'
XBP3 bp3 0 bias_source
NP3 vdd 0 ip3 p3 p3 bp3 pd en ataslewbuffer_model

* THE FINAL LEVELS HELD FROM THE START
VQ2 q2 0 {0.4*vdd}
EQ2 iq2 0 vol='v(q2) + 0.006*vdd + rest_error'
XBQ2 bq2 0 bias_source
NQ2 vdd 0 iq2 q2 q2 bq2 pd en ataslewbuffer_model
VQ3 q3 0 {0.3*vdd}
EQ3 iq3 0 vol='v(q3) + 0.006*vdd + rest_error'
XBQ3 bq3 0 bias_source
NQ3 vdd 0 iq3 q3 q3 bq3 pd en ataslewbuffer_model

.control
pre_osdi ataslewbuffer.osdi
set num_threads=1
* one line per power: qpu, then the mean sourced current of each fall and of its held level, 15 to 100 us
let power = 0
while power < 6.01
  altermod ataslewbuffer_model qpu = $&power
  tran 0.1u 100u 0 1u
  meas tran source_2 avg i(VP2) from=15u to=100u
  meas tran source_3 avg i(VP3) from=15u to=100u
  meas tran source_ref_2 avg i(VQ2) from=15u to=100u
  meas tran source_ref_3 avg i(VQ3) from=15u to=100u
  echo "$&power $&source_2 $&source_3 $&source_ref_2 $&source_ref_3" >> memory.txt
  let power = power + 0.25
end
.endc
.end
