v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ataslewbuffer.sym} 0 0 0 0 {name=x1}
C {iopin.sym} 0 -100 3 0 {name=p1 lab=supply}
C {iopin.sym} 0 100 1 0 {name=p2 lab=ground}
C {ipin.sym} -100 -50 0 0 {name=p3 lab=reference}
C {ipin.sym} -100 -30 0 0 {name=p4 lab=feedback}
C {opin.sym} 100 0 0 0 {name=p5 lab=line}
C {ipin.sym} -100 10 0 0 {name=p6 lab=bias}
C {ipin.sym} -100 40 0 0 {name=p7 lab=sleep}
C {ipin.sym} -100 60 0 0 {name=p8 lab=drive}
