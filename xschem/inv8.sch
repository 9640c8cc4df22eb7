v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inverter, eight times unit drive} 0 -320 0 0 0.3 0.3 {}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=a}
C {opin.sym} 900 -60 0 0 {name=p2 lab=y}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 20 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=M1 L=0.15 W=6.72 nf=1 mult=1 ad=1.95 as=1.95 pd=14.02 ps=14.02 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -200 0 0 {name=l2 lab=a}
C {lab_pin.sym} 120 -170 0 0 {name=l3 lab=y}
C {lab_pin.sym} 120 -200 0 0 {name=l4 lab=vdd}
T {drives the sampler control, about 50 fF} 160 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -200 0 0 {name=M2 L=0.15 W=3.36 nf=1 mult=1 ad=0.97 as=0.97 pd=7.3 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -230 0 0 {name=l5 lab=y}
C {lab_pin.sym} 340 -200 0 0 {name=l6 lab=a}
C {lab_pin.sym} 380 -170 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 380 -200 0 0 {name=l8 lab=vss}
