v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {static master-slave flip-flop, rising edge, with reset} 0 -560 0 0 0.3 0.3 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=d}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=clk}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=rst}
C {opin.sym} 2600 -100 0 0 {name=p4 lab=q}
C {opin.sym} 2600 -60 0 0 {name=p5 lab=qb}
C {iopin.sym} -300 60 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 100 0 0 {name=p7 lab=vss}
T {local clock pair} 0 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=ckn}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=ckn}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {unit inverters, one load each side} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=ckn}
C {lab_pin.sym} 220 -170 0 0 {name=l11 lab=ckp}
C {lab_pin.sym} 220 -200 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l13 lab=ckp}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=ckn}
C {lab_pin.sym} 220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l16 lab=vss}
T {master, open while clk is low} 400 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l17 lab=d}
C {lab_pin.sym} 380 -200 0 0 {name=l18 lab=ckp}
C {lab_pin.sym} 420 -170 0 0 {name=l19 lab=m}
C {lab_pin.sym} 420 -200 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l21 lab=m}
C {lab_pin.sym} 380 0 0 0 {name=l22 lab=ckn}
C {lab_pin.sym} 420 30 0 0 {name=l23 lab=d}
C {lab_pin.sym} 420 0 0 0 {name=l24 lab=vss}
T {minimum gate, d sees diffusion only} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l26 lab=m}
C {lab_pin.sym} 620 -170 0 0 {name=l27 lab=mb}
C {lab_pin.sym} 620 -200 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l29 lab=mb}
C {lab_pin.sym} 580 0 0 0 {name=l30 lab=m}
C {lab_pin.sym} 620 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=l34 lab=mb}
C {lab_pin.sym} 820 -170 0 0 {name=l35 lab=mf}
C {lab_pin.sym} 820 -200 0 0 {name=l36 lab=vdd}
T {feedback at minimum width} 860 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l37 lab=mf}
C {lab_pin.sym} 780 0 0 0 {name=l38 lab=mb}
C {lab_pin.sym} 820 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l41 lab=mf}
C {lab_pin.sym} 980 -200 0 0 {name=l42 lab=ckn}
C {lab_pin.sym} 1020 -170 0 0 {name=l43 lab=m}
C {lab_pin.sym} 1020 -200 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l45 lab=m}
C {lab_pin.sym} 980 0 0 0 {name=l46 lab=ckp}
C {lab_pin.sym} 1020 30 0 0 {name=l47 lab=mf}
C {lab_pin.sym} 1020 0 0 0 {name=l48 lab=vss}
T {slave, open while clk is high} 1200 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l49 lab=mb}
C {lab_pin.sym} 1180 -200 0 0 {name=l50 lab=ckn}
C {lab_pin.sym} 1220 -170 0 0 {name=l51 lab=sl}
C {lab_pin.sym} 1220 -200 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l53 lab=sl}
C {lab_pin.sym} 1180 0 0 0 {name=l54 lab=ckp}
C {lab_pin.sym} 1220 30 0 0 {name=l55 lab=mb}
C {lab_pin.sym} 1220 0 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=M15 L=0.15 W=1.68 nf=1 mult=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1380 -400 0 0 {name=l58 lab=sl}
C {lab_pin.sym} 1420 -370 0 0 {name=l59 lab=q_mid}
C {lab_pin.sym} 1420 -400 0 0 {name=l60 lab=vdd}
T {NOR pull-up stack at twice unit width} 1460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M16 L=0.15 W=1.68 nf=1 mult=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l61 lab=q_mid}
C {lab_pin.sym} 1380 -200 0 0 {name=l62 lab=rst}
C {lab_pin.sym} 1420 -170 0 0 {name=l63 lab=q}
C {lab_pin.sym} 1420 -200 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l65 lab=q}
C {lab_pin.sym} 1380 0 0 0 {name=l66 lab=sl}
C {lab_pin.sym} 1420 30 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l69 lab=q}
C {lab_pin.sym} 1580 0 0 0 {name=l70 lab=rst}
C {lab_pin.sym} 1620 30 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l72 lab=vss}
T {reset pulls q low} 1660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1780 -200 0 0 {name=l74 lab=q}
C {lab_pin.sym} 1820 -170 0 0 {name=l75 lab=qb}
C {lab_pin.sym} 1820 -200 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l77 lab=qb}
C {lab_pin.sym} 1780 0 0 0 {name=l78 lab=q}
C {lab_pin.sym} 1820 30 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 0 {name=l81 lab=qb}
C {lab_pin.sym} 1980 -200 0 0 {name=l82 lab=ckp}
C {lab_pin.sym} 2020 -170 0 0 {name=l83 lab=sl}
C {lab_pin.sym} 2020 -200 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l85 lab=sl}
C {lab_pin.sym} 1980 0 0 0 {name=l86 lab=ckn}
C {lab_pin.sym} 2020 30 0 0 {name=l87 lab=qb}
C {lab_pin.sym} 2020 0 0 0 {name=l88 lab=vss}
T {slave feedback, closed while clk is low} 2060 -20 0 0 0.2 0.2 {}
