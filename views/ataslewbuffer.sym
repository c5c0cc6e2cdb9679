v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @@vdd @@vss @@inp @@inn @@out @@ibias @@pd @@en @symname"
template="name=x1"
spice_sym_def="* ataslewbuffer is defined in cells/ataslewbuffer.spice and the block files beside it"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 80 0 100 0 {}
L 4 -100 10 -80 10 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -70 -56 -70 -44 {}
L 4 -76 -50 -64 -50 {}
L 4 -76 -30 -64 -30 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=inp dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=inn dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 -102.5 7.5 -97.5 12.5 {name=ibias dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=pd dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=en dir=in}
T {vdd} 5 -76 0 0 0.2 0.2 {}
T {vss} 5 64 0 0 0.2 0.2 {}
T {inp} -58 -57 0 0 0.2 0.2 {}
T {inn} -58 -37 0 0 0.2 0.2 {}
T {out} 75 -7 0 1 0.2 0.2 {}
T {ibias} -75 3 0 0 0.2 0.2 {}
T {pd} -75 33 0 0 0.2 0.2 {}
T {en} -75 53 0 0 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
