v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clocked inverter, drives y while en is high} 0 -320 0 0 0.3 0.3 {}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=a}
C {opin.sym} 900 -60 0 0 {name=p2 lab=y}
C {ipin.sym} -200 -20 0 0 {name=p3 lab=en}
C {ipin.sym} -200 20 0 0 {name=p4 lab=enb}
C {iopin.sym} -200 60 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 100 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -200 0 0 {name=l2 lab=a}
C {lab_pin.sym} 120 -170 0 0 {name=l3 lab=up}
C {lab_pin.sym} 120 -200 0 0 {name=l4 lab=vdd}
T {stacked pairs at twice unit width} 160 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -200 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -230 0 0 {name=l5 lab=up}
C {lab_pin.sym} 340 -200 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 380 -170 0 0 {name=l7 lab=y}
C {lab_pin.sym} 380 -200 0 0 {name=l8 lab=vdd}
T {clock device next to the output} 420 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -200 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -230 0 0 {name=l9 lab=y}
C {lab_pin.sym} 600 -200 0 0 {name=l10 lab=en}
C {lab_pin.sym} 640 -170 0 0 {name=l11 lab=dn}
C {lab_pin.sym} 640 -200 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l13 lab=dn}
C {lab_pin.sym} 80 0 0 0 {name=l14 lab=a}
C {lab_pin.sym} 120 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l16 lab=vss}
