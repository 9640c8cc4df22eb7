v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Time comparator} 0 -420 0 0 0.6 0.6 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {ipin.sym} -400 40 0 0 {name=p2 lab=clk}
C {opin.sym} -200 80 0 0 {name=p3 lab=q}
C {iopin.sym} -600 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mdp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=d_up}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {input stage, transparent while clk is low} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=Mclkp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 30 0 1 {name=l5 lab=dbar}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 340 -30 0 1 {name=l7 lab=d_up}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=Mdn L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=dbar}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=d}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
T {pulls dbar down fast when valid rises} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=Mpre L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l13 lab=eval}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 980 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vdd}
T {precharge while clk is low} 1000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=Mevaln L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=eval}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=dbar}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=eval_s}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Mclkn L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=eval_s}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=Mqbp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=qbar}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=eval}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=vdd}
T {qbar floats while clk is low} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 260 0 0 {name=Mclkq L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l29 lab=qbar}
C {lab_pin.sym} 300 260 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 340 290 0 1 {name=l31 lab=qbar_s}
C {lab_pin.sym} 340 260 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 260 0 0 {name=Mqbn L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l33 lab=qbar_s}
C {lab_pin.sym} 620 260 0 0 {name=l34 lab=eval}
C {lab_pin.sym} 660 290 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 660 260 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 260 0 0 {name=Mqp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 290 0 1 {name=l37 lab=q}
C {lab_pin.sym} 940 260 0 0 {name=l38 lab=qbar}
C {lab_pin.sym} 980 230 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 980 260 0 1 {name=l40 lab=vdd}
T {drives one inverter} 1000 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 260 0 0 {name=Mqn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=l41 lab=q}
C {lab_pin.sym} 1260 260 0 0 {name=l42 lab=qbar}
C {lab_pin.sym} 1300 290 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1300 260 0 1 {name=l44 lab=vss}
