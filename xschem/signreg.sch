v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sign register, q set by p and cleared by n while en is high} 0 -320 0 0 0.3 0.3 {}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=p}
C {ipin.sym} -200 -60 0 0 {name=p2 lab=n}
C {ipin.sym} -200 -20 0 0 {name=p3 lab=en}
C {opin.sym} 900 20 0 0 {name=p4 lab=q}
C {opin.sym} 900 60 0 0 {name=p5 lab=qb}
C {iopin.sym} -200 100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 140 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=M1 L=0.15 W=1.68 nf=1 mult=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -200 0 0 {name=l2 lab=qb}
C {lab_pin.sym} 120 -170 0 0 {name=l3 lab=q}
C {lab_pin.sym} 120 -200 0 0 {name=l4 lab=vdd}
T {wide pull-ups for a fast flip after a short write} 160 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -200 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -230 0 0 {name=l5 lab=q}
C {lab_pin.sym} 340 -200 0 0 {name=l6 lab=qb}
C {lab_pin.sym} 380 -170 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 380 -200 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 -200 0 0 {name=M3 L=0.15 W=1.68 nf=1 mult=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 600 -200 0 0 {name=l10 lab=q}
C {lab_pin.sym} 640 -170 0 0 {name=l11 lab=qb}
C {lab_pin.sym} 640 -200 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l13 lab=qb}
C {lab_pin.sym} 80 0 0 0 {name=l14 lab=q}
C {lab_pin.sym} 120 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M5 L=0.15 W=2.52 nf=1 mult=1 ad=0.73 as=0.73 pd=5.62 ps=5.62 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l17 lab=qb}
C {lab_pin.sym} 340 0 0 0 {name=l18 lab=p}
C {lab_pin.sym} 380 30 0 0 {name=l19 lab=wp}
C {lab_pin.sym} 380 0 0 0 {name=l20 lab=vss}
T {write stacks overpower the 1.68 um pull-up} 420 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=M6 L=0.15 W=2.52 nf=1 mult=1 ad=0.73 as=0.73 pd=5.62 ps=5.62 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l21 lab=wp}
C {lab_pin.sym} 600 0 0 0 {name=l22 lab=en}
C {lab_pin.sym} 640 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 640 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=M7 L=0.15 W=2.52 nf=1 mult=1 ad=0.73 as=0.73 pd=5.62 ps=5.62 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l25 lab=q}
C {lab_pin.sym} 80 200 0 0 {name=l26 lab=n}
C {lab_pin.sym} 120 230 0 0 {name=l27 lab=wn}
C {lab_pin.sym} 120 200 0 0 {name=l28 lab=vss}
T {p and n each see one equal gate} 160 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 200 0 0 {name=M8 L=0.15 W=2.52 nf=1 mult=1 ad=0.73 as=0.73 pd=5.62 ps=5.62 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 170 0 0 {name=l29 lab=wn}
C {lab_pin.sym} 340 200 0 0 {name=l30 lab=en}
C {lab_pin.sym} 380 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l32 lab=vss}
