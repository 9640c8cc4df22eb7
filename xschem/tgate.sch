v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {transmission gate, on while en is high} 0 -320 0 0 0.3 0.3 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=b}
C {ipin.sym} -200 -20 0 0 {name=p3 lab=en}
C {ipin.sym} -200 20 0 0 {name=p4 lab=enb}
C {iopin.sym} -200 60 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 100 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l1 lab=a}
C {lab_pin.sym} 80 -200 0 0 {name=l2 lab=enb}
C {lab_pin.sym} 120 -170 0 0 {name=l3 lab=b}
C {lab_pin.sym} 120 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l5 lab=b}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 120 30 0 0 {name=l7 lab=a}
C {lab_pin.sym} 120 0 0 0 {name=l8 lab=vss}
T {minimum pair, it passes logic levels into small gate loads} 160 -100 0 0 0.2 0.2 {}
