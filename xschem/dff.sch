v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC flip-flop, rising edge, with reset and keeper} 0 -560 0 0 0.3 0.3 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=d}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=clk}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=rst_n}
C {opin.sym} 1700 -100 0 0 {name=p4 lab=q}
C {opin.sym} 1700 -60 0 0 {name=p5 lab=qb}
C {iopin.sym} -300 60 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 100 0 0 {name=p7 lab=vss}
T {input stage} 0 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=a}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
T {same load as an inverter on d} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=a}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 -170 0 0 {name=l7 lab=x}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=d}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
T {minimum, x only needs to fall} 60 -20 0 0 0.2 0.2 {}
T {precharged middle stage} 300 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 320 -170 0 0 {name=l15 lab=y}
C {lab_pin.sym} 320 -200 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l17 lab=y}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=x}
C {lab_pin.sym} 320 30 0 0 {name=l19 lab=mid_y}
C {lab_pin.sym} 320 0 0 0 {name=l20 lab=vss}
T {stack at twice unit width} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l21 lab=mid_y}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 320 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l24 lab=vss}
T {output stage} 600 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l26 lab=y}
C {lab_pin.sym} 620 -170 0 0 {name=l27 lab=qb}
C {lab_pin.sym} 620 -200 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l29 lab=qb}
C {lab_pin.sym} 580 0 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 620 30 0 0 {name=l31 lab=mid_q1}
C {lab_pin.sym} 620 0 0 0 {name=l32 lab=vss}
T {three-high stack at twice unit width} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l33 lab=mid_q1}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=y}
C {lab_pin.sym} 620 230 0 0 {name=l35 lab=mid_q2}
C {lab_pin.sym} 620 200 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l37 lab=mid_q2}
C {lab_pin.sym} 580 400 0 0 {name=l38 lab=rst_n}
C {lab_pin.sym} 620 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l40 lab=vss}
T {opens the stack during reset} 660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 880 -200 0 0 {name=l42 lab=rst_n}
C {lab_pin.sym} 920 -170 0 0 {name=l43 lab=qb}
C {lab_pin.sym} 920 -200 0 0 {name=l44 lab=vdd}
T {reset pull-up, q goes low} 960 -220 0 0 0.2 0.2 {}
T {output inverter} 1100 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1080 -200 0 0 {name=l46 lab=qb}
C {lab_pin.sym} 1120 -170 0 0 {name=l47 lab=q}
C {lab_pin.sym} 1120 -200 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l49 lab=q}
C {lab_pin.sym} 1080 0 0 0 {name=l50 lab=qb}
C {lab_pin.sym} 1120 30 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1120 0 0 0 {name=l52 lab=vss}
T {keeper} 1400 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M14 L=1.0 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1380 -200 0 0 {name=l54 lab=q}
C {lab_pin.sym} 1420 -170 0 0 {name=l55 lab=qb}
C {lab_pin.sym} 1420 -200 0 0 {name=l56 lab=vdd}
T {long and weak, holds qb while clk is low} 1460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M15 L=1.0 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l57 lab=qb}
C {lab_pin.sym} 1380 0 0 0 {name=l58 lab=q}
C {lab_pin.sym} 1420 30 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l60 lab=vss}
T {long and weak} 1460 -20 0 0 0.2 0.2 {}
