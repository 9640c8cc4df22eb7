v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator} 0 -420 0 0 0.6 0.6 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=clkc}
C {opin.sym} -200 120 0 0 {name=p4 lab=outp}
C {opin.sym} -200 160 0 0 {name=p5 lab=outn}
C {opin.sym} -200 200 0 0 {name=p6 lab=valid}
C {iopin.sym} -600 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 280 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Minp L=1.15 W=6.5 nf=1 mult=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=pre_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {area for offset, 14 fF in reset} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=Minn L=1.15 W=6.5 nf=1 mult=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=pre_n}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
T {matched to Minp} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=Mtail L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=clkc}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
T {switch, tail within 10 mV of ground while deciding} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=Mtailpre L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=clkc}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vdd}
T {tail to vdd in reset, no input channel} 1000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=Mprep L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=clkc}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=pre_p}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=vdd}
T {small, light pre node} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=Mpren L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=clkc}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=pre_n}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=Minjp L=0.3 W=14 nf=1 mult=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=pre_p}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=inj_p}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=vdd}
T {short and wide, early latch start} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 260 0 0 {name=Minjn L=0.3 W=14 nf=1 mult=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 300 260 0 0 {name=l30 lab=pre_n}
C {lab_pin.sym} 340 290 0 1 {name=l31 lab=inj_n}
C {lab_pin.sym} 340 260 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 260 0 0 {name=Mcrossp L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l33 lab=inj_p}
C {lab_pin.sym} 620 260 0 0 {name=l34 lab=lat_n}
C {lab_pin.sym} 660 290 0 1 {name=l35 lab=lat_p}
C {lab_pin.sym} 660 260 0 1 {name=l36 lab=vdd}
T {cuts the loser once decided} 680 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 260 0 0 {name=Mcrossn L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l37 lab=inj_n}
C {lab_pin.sym} 940 260 0 0 {name=l38 lab=lat_p}
C {lab_pin.sym} 980 290 0 1 {name=l39 lab=lat_n}
C {lab_pin.sym} 980 260 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 260 0 0 {name=Mkeepp L=0.15 W=0.8 nf=1 mult=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=l41 lab=lat_p}
C {lab_pin.sym} 1260 260 0 0 {name=l42 lab=lat_n}
C {lab_pin.sym} 1300 290 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1300 260 0 1 {name=l44 lab=vss}
T {small, light latch nodes} 1320 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 260 0 0 {name=Mkeepn L=0.15 W=0.8 nf=1 mult=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l45 lab=lat_n}
C {lab_pin.sym} 1580 260 0 0 {name=l46 lab=lat_p}
C {lab_pin.sym} 1620 290 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1620 260 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=Mrelp L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=lat_p}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=pre_p}
C {lab_pin.sym} 20 550 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=vss}
T {weak, releases the latch early} 40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 520 0 0 {name=Mreln L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 490 0 1 {name=l53 lab=lat_n}
C {lab_pin.sym} 300 520 0 0 {name=l54 lab=pre_n}
C {lab_pin.sym} 340 550 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 340 520 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 520 0 0 {name=Mdetpp L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 490 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 620 520 0 0 {name=l58 lab=lat_p}
C {lab_pin.sym} 660 550 0 1 {name=l59 lab=det_p}
C {lab_pin.sym} 660 520 0 1 {name=l60 lab=vdd}
T {trips well above the metastable level} 680 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 520 0 0 {name=Mdetpn L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 490 0 1 {name=l61 lab=det_p}
C {lab_pin.sym} 940 520 0 0 {name=l62 lab=lat_p}
C {lab_pin.sym} 980 550 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 980 520 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 520 0 0 {name=Mdetnp L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 490 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1260 520 0 0 {name=l66 lab=lat_n}
C {lab_pin.sym} 1300 550 0 1 {name=l67 lab=det_n}
C {lab_pin.sym} 1300 520 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 520 0 0 {name=Mdetnn L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l69 lab=det_n}
C {lab_pin.sym} 1580 520 0 0 {name=l70 lab=lat_n}
C {lab_pin.sym} 1620 550 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1620 520 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=Moutpp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=det_p}
C {lab_pin.sym} 20 810 0 1 {name=l75 lab=outp}
C {lab_pin.sym} 20 780 0 1 {name=l76 lab=vdd}
T {drives one flip-flop input} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 780 0 0 {name=Moutpn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 750 0 1 {name=l77 lab=outp}
C {lab_pin.sym} 300 780 0 0 {name=l78 lab=det_p}
C {lab_pin.sym} 340 810 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 340 780 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 780 0 0 {name=Moutnp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 750 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 620 780 0 0 {name=l82 lab=det_n}
C {lab_pin.sym} 660 810 0 1 {name=l83 lab=outn}
C {lab_pin.sym} 660 780 0 1 {name=l84 lab=vdd}
T {same as outp so loads match} 680 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 780 0 0 {name=Moutnn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 750 0 1 {name=l85 lab=outn}
C {lab_pin.sym} 940 780 0 0 {name=l86 lab=det_n}
C {lab_pin.sym} 980 810 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 980 780 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 780 0 0 {name=Mvalidp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 750 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1260 780 0 0 {name=l90 lab=det_p}
C {lab_pin.sym} 1300 810 0 1 {name=l91 lab=valid}
C {lab_pin.sym} 1300 780 0 1 {name=l92 lab=vdd}
T {either side raises valid alike} 1320 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 780 0 0 {name=Mvalidn L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 750 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1580 780 0 0 {name=l94 lab=det_n}
C {lab_pin.sym} 1620 810 0 1 {name=l95 lab=valid}
C {lab_pin.sym} 1620 780 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=Mstacka1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l97 lab=valid}
C {lab_pin.sym} -20 1040 0 0 {name=l98 lab=det_p}
C {lab_pin.sym} 20 1070 0 1 {name=l99 lab=stack_a}
C {lab_pin.sym} 20 1040 0 1 {name=l100 lab=vss}
T {two stacks in opposite order} 40 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1040 0 0 {name=Mstacka2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1010 0 1 {name=l101 lab=stack_a}
C {lab_pin.sym} 300 1040 0 0 {name=l102 lab=det_n}
C {lab_pin.sym} 340 1070 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 340 1040 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 1040 0 0 {name=Mstackb1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1010 0 1 {name=l105 lab=valid}
C {lab_pin.sym} 620 1040 0 0 {name=l106 lab=det_n}
C {lab_pin.sym} 660 1070 0 1 {name=l107 lab=stack_b}
C {lab_pin.sym} 660 1040 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 1040 0 0 {name=Mstackb2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1010 0 1 {name=l109 lab=stack_b}
C {lab_pin.sym} 940 1040 0 0 {name=l110 lab=det_p}
C {lab_pin.sym} 980 1070 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 980 1040 0 1 {name=l112 lab=vss}
