* ataslewbuffer
.subckt ataslewbuffer vdd vss inp inn out ibias pd en
xctl vdd vss pd en on on_b act act_b control
xbias vdd vss ibias inn vbp on on_b bias_mirror
xin vdd vss inp inn vbp x1a x1b on_b input_stage
xmir vdd vss x1a x1b x3 act_b mirror_stage
xout vdd vss x1a x1b x3 out g13 act act_b output_stage
xsre vdd vss vbp inn x1a x1b g13 act_b slew_enhancer
.ends ataslewbuffer
