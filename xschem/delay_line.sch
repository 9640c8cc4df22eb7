v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Delay line} 0 -420 0 0 0.6 0.6 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -200 40 0 0 {name=p2 lab=out}
C {ipin.sym} -400 80 0 0 {name=p3 lab=code5}
C {ipin.sym} -400 120 0 0 {name=p4 lab=code4}
C {ipin.sym} -400 160 0 0 {name=p5 lab=code3}
C {ipin.sym} -400 200 0 0 {name=p6 lab=code2}
C {ipin.sym} -400 240 0 0 {name=p7 lab=code1}
C {ipin.sym} -400 280 0 0 {name=p8 lab=code0}
C {ipin.sym} -400 320 0 0 {name=p9 lab=sel2}
C {ipin.sym} -400 360 0 0 {name=p10 lab=sel1}
C {ipin.sym} -400 400 0 0 {name=p11 lab=sel0}
C {ipin.sym} -400 440 0 0 {name=p12 lab=vcm}
C {iopin.sym} -600 480 0 0 {name=p13 lab=vdd}
C {iopin.sym} -600 520 0 0 {name=p14 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mpre L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ramp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {restores the ramp while in is low} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=Mfoot L=0.15 W=10.78 nf=1 mult=1 ad=3.1262 as=3.1262 pd=22.14 ps=22.14 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=foot}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
T {common switch, as the comparator tail} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=Msel0 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=ramp}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=sel0}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=leg0}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
T {wide, the C2 leg sets the current} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=Mleg0 L=1.15 W=38.5 nf=1 mult=1 ad=11.165 as=11.165 pd=77.58 ps=77.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=leg0}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=vcm}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=foot}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vss}
T {C2 leg, input device replica, sets the 16-LSB code} 1000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=Msel1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=ramp}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=sel1}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=leg1}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=vss}
T {narrow, little junction on ramp} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Mleg1 L=1.15 W=26 nf=1 mult=1 ad=7.54 as=7.54 pd=52.58 ps=52.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=leg1}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=vcm}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=foot}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=vss}
T {C3 leg, sets the C3 step} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=Msel2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=ramp}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=sel2}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=leg2}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=vss}
T {narrow, little junction on ramp} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 260 0 0 {name=Mleg2 L=1.15 W=19 nf=1 mult=1 ad=5.51 as=5.51 pd=38.58 ps=38.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l29 lab=leg2}
C {lab_pin.sym} 300 260 0 0 {name=l30 lab=vcm}
C {lab_pin.sym} 340 290 0 1 {name=l31 lab=foot}
C {lab_pin.sym} 340 260 0 1 {name=l32 lab=vss}
T {C4 leg, sets the C4 step} 360 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 260 0 0 {name=Mbasea L=0.3 W=11.5 nf=1 mult=1 ad=3.335 as=3.335 pd=23.58 ps=23.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l33 lab=sel0}
C {lab_pin.sym} 620 260 0 0 {name=l34 lab=ramp}
C {lab_pin.sym} 660 290 0 1 {name=l35 lab=sel0}
C {lab_pin.sym} 660 260 0 1 {name=l36 lab=vss}
T {MOS base load, on in C3 and C4} 680 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 260 0 0 {name=Mbaseb L=0.3 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l37 lab=sel2}
C {lab_pin.sym} 940 260 0 0 {name=l38 lab=ramp}
C {lab_pin.sym} 980 290 0 1 {name=l39 lab=sel2}
C {lab_pin.sym} 980 260 0 1 {name=l40 lab=vss}
T {MOS base load, on in C2 and C3} 1000 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 260 0 0 {name=Mbankp0 L=0.15 W=0.46 nf=1 mult=1 ad=0.1334 as=0.1334 pd=1.5 ps=1.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1260 260 0 0 {name=l42 lab=code0}
C {lab_pin.sym} 1300 290 0 1 {name=l43 lab=bank0}
C {lab_pin.sym} 1300 260 0 1 {name=l44 lab=vdd}
T {inverts the code bit} 1320 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 260 0 0 {name=Mbankn0 L=0.15 W=0.92 nf=1 mult=1 ad=0.2668 as=0.2668 pd=2.42 ps=2.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l45 lab=bank0}
C {lab_pin.sym} 1580 260 0 0 {name=l46 lab=code0}
C {lab_pin.sym} 1620 290 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1620 260 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=Mcap0 L=0.3 W=0.47 nf=1 mult=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=bank0}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=ramp}
C {lab_pin.sym} 20 550 0 1 {name=l51 lab=bank0}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 520 0 0 {name=Mbankp1 L=0.15 W=0.46 nf=1 mult=1 ad=0.1334 as=0.1334 pd=1.5 ps=1.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 490 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 300 520 0 0 {name=l54 lab=code1}
C {lab_pin.sym} 340 550 0 1 {name=l55 lab=bank1}
C {lab_pin.sym} 340 520 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 520 0 0 {name=Mbankn1 L=0.15 W=0.92 nf=1 mult=1 ad=0.2668 as=0.2668 pd=2.42 ps=2.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 490 0 1 {name=l57 lab=bank1}
C {lab_pin.sym} 620 520 0 0 {name=l58 lab=code1}
C {lab_pin.sym} 660 550 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 660 520 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 520 0 0 {name=Mcap1 L=0.3 W=0.94 nf=1 mult=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 490 0 1 {name=l61 lab=bank1}
C {lab_pin.sym} 940 520 0 0 {name=l62 lab=ramp}
C {lab_pin.sym} 980 550 0 1 {name=l63 lab=bank1}
C {lab_pin.sym} 980 520 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 520 0 0 {name=Mbankp2 L=0.15 W=0.46 nf=1 mult=1 ad=0.1334 as=0.1334 pd=1.5 ps=1.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 490 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1260 520 0 0 {name=l66 lab=code2}
C {lab_pin.sym} 1300 550 0 1 {name=l67 lab=bank2}
C {lab_pin.sym} 1300 520 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 520 0 0 {name=Mbankn2 L=0.15 W=0.92 nf=1 mult=1 ad=0.2668 as=0.2668 pd=2.42 ps=2.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l69 lab=bank2}
C {lab_pin.sym} 1580 520 0 0 {name=l70 lab=code2}
C {lab_pin.sym} 1620 550 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1620 520 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=Mcap2 L=0.3 W=1.88 nf=1 mult=1 ad=0.5452 as=0.5452 pd=4.34 ps=4.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l73 lab=bank2}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=ramp}
C {lab_pin.sym} 20 810 0 1 {name=l75 lab=bank2}
C {lab_pin.sym} 20 780 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 780 0 0 {name=Mbankp3 L=0.15 W=0.92 nf=1 mult=1 ad=0.2668 as=0.2668 pd=2.42 ps=2.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 750 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 300 780 0 0 {name=l78 lab=code3}
C {lab_pin.sym} 340 810 0 1 {name=l79 lab=bank3}
C {lab_pin.sym} 340 780 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 780 0 0 {name=Mbankn3 L=0.15 W=1.85 nf=1 mult=1 ad=0.5365 as=0.5365 pd=4.28 ps=4.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 750 0 1 {name=l81 lab=bank3}
C {lab_pin.sym} 620 780 0 0 {name=l82 lab=code3}
C {lab_pin.sym} 660 810 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 660 780 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 780 0 0 {name=Mcap3 L=0.3 W=3.71 nf=1 mult=1 ad=1.0759 as=1.0759 pd=8 ps=8 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 750 0 1 {name=l85 lab=bank3}
C {lab_pin.sym} 940 780 0 0 {name=l86 lab=ramp}
C {lab_pin.sym} 980 810 0 1 {name=l87 lab=bank3}
C {lab_pin.sym} 980 780 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 780 0 0 {name=Mbankp4 L=0.15 W=1.85 nf=1 mult=1 ad=0.5365 as=0.5365 pd=4.28 ps=4.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 750 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1260 780 0 0 {name=l90 lab=code4}
C {lab_pin.sym} 1300 810 0 1 {name=l91 lab=bank4}
C {lab_pin.sym} 1300 780 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 780 0 0 {name=Mbankn4 L=0.15 W=3.7 nf=1 mult=1 ad=1.073 as=1.073 pd=7.98 ps=7.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 750 0 1 {name=l93 lab=bank4}
C {lab_pin.sym} 1580 780 0 0 {name=l94 lab=code4}
C {lab_pin.sym} 1620 810 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1620 780 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=Mcap4 L=0.3 W=7.32 nf=1 mult=1 ad=2.1228 as=2.1228 pd=15.22 ps=15.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l97 lab=bank4}
C {lab_pin.sym} -20 1040 0 0 {name=l98 lab=ramp}
C {lab_pin.sym} 20 1070 0 1 {name=l99 lab=bank4}
C {lab_pin.sym} 20 1040 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 1040 0 0 {name=Mbankp5 L=0.15 W=3.7 nf=1 mult=1 ad=1.073 as=1.073 pd=7.98 ps=7.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1010 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 300 1040 0 0 {name=l102 lab=code5}
C {lab_pin.sym} 340 1070 0 1 {name=l103 lab=bank5}
C {lab_pin.sym} 340 1040 0 1 {name=l104 lab=vdd}
T {scaled with the bit} 360 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1040 0 0 {name=Mbankn5 L=0.15 W=7.39 nf=1 mult=1 ad=2.1431 as=2.1431 pd=15.36 ps=15.36 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1010 0 1 {name=l105 lab=bank5}
C {lab_pin.sym} 620 1040 0 0 {name=l106 lab=code5}
C {lab_pin.sym} 660 1070 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 660 1040 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 1040 0 0 {name=Mcap5 L=0.3 W=14.63 nf=1 mult=1 ad=4.2427 as=4.2427 pd=29.84 ps=29.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1010 0 1 {name=l109 lab=bank5}
C {lab_pin.sym} 940 1040 0 0 {name=l110 lab=ramp}
C {lab_pin.sym} 980 1070 0 1 {name=l111 lab=bank5}
C {lab_pin.sym} 980 1040 0 1 {name=l112 lab=vss}
T {binary, big bits trimmed for DNL} 1000 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1040 0 0 {name=Mdetp L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1010 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1260 1040 0 0 {name=l114 lab=ramp}
C {lab_pin.sym} 1300 1070 0 1 {name=l115 lab=sense}
C {lab_pin.sym} 1300 1040 0 1 {name=l116 lab=vdd}
T {senses the falling ramp} 1320 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1040 0 0 {name=Mdetn L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 1 {name=l117 lab=sense}
C {lab_pin.sym} 1580 1040 0 0 {name=l118 lab=ramp}
C {lab_pin.sym} 1620 1070 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1620 1040 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=Mslowp L=0.44 W=1.07 nf=1 mult=1 ad=0.3103 as=0.3103 pd=2.72 ps=2.72 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l122 lab=sense}
C {lab_pin.sym} 20 1330 0 1 {name=l123 lab=slow}
C {lab_pin.sym} 20 1300 0 1 {name=l124 lab=vdd}
T {long, slower when hot as the comparator} 40 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1300 0 0 {name=Mslown L=0.44 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1270 0 1 {name=l125 lab=slow}
C {lab_pin.sym} 300 1300 0 0 {name=l126 lab=sense}
C {lab_pin.sym} 340 1330 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 340 1300 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 1300 0 0 {name=Moutp L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1270 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 620 1300 0 0 {name=l130 lab=slow}
C {lab_pin.sym} 660 1330 0 1 {name=l131 lab=out}
C {lab_pin.sym} 660 1300 0 1 {name=l132 lab=vdd}
T {drives the time comparator clock} 680 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1300 0 0 {name=Moutn L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1270 0 1 {name=l133 lab=out}
C {lab_pin.sym} 940 1300 0 0 {name=l134 lab=slow}
C {lab_pin.sym} 980 1330 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 980 1300 0 1 {name=l136 lab=vss}
