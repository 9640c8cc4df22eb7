v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {static D latch with reset, transparent while en is high} 0 -360 0 0 0.3 0.3 {}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=d}
C {ipin.sym} -200 -60 0 0 {name=p2 lab=en}
C {ipin.sym} -200 -20 0 0 {name=p3 lab=enb}
C {opin.sym} 1000 -100 0 0 {name=p4 lab=q}
C {opin.sym} 1000 -60 0 0 {name=p5 lab=qb}
C {ipin.sym} -200 20 0 0 {name=p8 lab=rst_n}
C {iopin.sym} -200 60 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 100 0 0 {name=p7 lab=vss}
T {input gate} 100 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l1 lab=d}
C {lab_pin.sym} 80 -200 0 0 {name=l2 lab=enb}
C {lab_pin.sym} 120 -170 0 0 {name=l3 lab=x}
C {lab_pin.sym} 120 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l5 lab=x}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 120 30 0 0 {name=l7 lab=d}
C {lab_pin.sym} 120 0 0 0 {name=l8 lab=vss}
T {minimum transmission gate, the storage node is small} 160 -100 0 0 0.2 0.2 {}
T {storage NAND, rst_n low forces q low} 300 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=x}
C {lab_pin.sym} 320 -170 0 0 {name=l11 lab=qb}
C {lab_pin.sym} 320 -200 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -420 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -450 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 280 -420 0 0 {name=l34 lab=rst_n}
C {lab_pin.sym} 320 -390 0 0 {name=l35 lab=qb}
C {lab_pin.sym} 320 -420 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=qb}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=x}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=rst_mid}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l37 lab=rst_mid}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=rst_n}
C {lab_pin.sym} 320 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l40 lab=vss}
T {stacked pull-down at twice unit width} 360 -100 0 0 0.2 0.2 {}
T {output inverter} 500 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 480 -200 0 0 {name=l18 lab=qb}
C {lab_pin.sym} 520 -170 0 0 {name=l19 lab=q}
C {lab_pin.sym} 520 -200 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l21 lab=q}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=qb}
C {lab_pin.sym} 520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l24 lab=vss}
T {unit inverter} 560 -100 0 0 0.2 0.2 {}
T {feedback gate, open while transparent} 700 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -230 0 0 {name=l25 lab=q}
C {lab_pin.sym} 680 -200 0 0 {name=l26 lab=en}
C {lab_pin.sym} 720 -170 0 0 {name=l27 lab=x}
C {lab_pin.sym} 720 -200 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l29 lab=x}
C {lab_pin.sym} 680 0 0 0 {name=l30 lab=enb}
C {lab_pin.sym} 720 30 0 0 {name=l31 lab=q}
C {lab_pin.sym} 720 0 0 0 {name=l32 lab=vss}
T {minimum transmission gate} 760 -100 0 0 0.2 0.2 {}
