v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input sampler, both sides} -600 -600 0 0 0.2 0.2 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=vinp}
C {ipin.sym} -600 40 0 0 {name=p2 lab=vinn}
C {iopin.sym} -600 80 0 0 {name=p3 lab=vcm}
C {iopin.sym} -600 120 0 0 {name=p4 lab=topp}
C {iopin.sym} -600 160 0 0 {name=p5 lab=topn}
C {ipin.sym} -600 200 0 0 {name=p6 lab=smp}
C {ipin.sym} -600 240 0 0 {name=p7 lab=smp_b}
C {ipin.sym} -600 280 0 0 {name=p8 lab=cal}
C {ipin.sym} -600 320 0 0 {name=p9 lab=cal_b}
C {iopin.sym} -600 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -600 400 0 0 {name=p11 lab=vss}
T {smp is not used inside the cell. Every edge is taken from smp_b.} -600 480 0 0 0.2 0.2 {}
T {cal select buffers} -200 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -440 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -470 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -180 -410 0 0 {name=l2 lab=cal_pre_b}
C {lab_pin.sym} -220 -440 0 0 {name=l3 lab=cal}
C {lab_pin.sym} -180 -440 0 0 {name=l4 lab=vdd}
T {small first stage, cal and cal_b come from minimum inverters} -160 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -320 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -350 0 0 {name=l5 lab=cal_pre_b}
C {lab_pin.sym} -180 -290 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -220 -320 0 0 {name=l7 lab=cal}
C {lab_pin.sym} -180 -320 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 -200 0 0 {name=M3 L=0.15 W=32 nf=4 mult=1 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -180 -170 0 0 {name=l10 lab=cal_buf}
C {lab_pin.sym} -220 -200 0 0 {name=l11 lab=cal_pre_b}
C {lab_pin.sym} -180 -200 0 0 {name=l12 lab=vdd}
T {drive about 2.5 pF of select gates each, so the select settles early in SAMPLE} -160 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -80 0 0 {name=M4 L=0.15 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -110 0 0 {name=l13 lab=cal_buf}
C {lab_pin.sym} -180 -50 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -220 -80 0 0 {name=l15 lab=cal_pre_b}
C {lab_pin.sym} -180 -80 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 40 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 10 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -180 70 0 0 {name=l18 lab=cal_pre}
C {lab_pin.sym} -220 40 0 0 {name=l19 lab=cal_b}
C {lab_pin.sym} -180 40 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 160 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 130 0 0 {name=l21 lab=cal_pre}
C {lab_pin.sym} -180 190 0 0 {name=l22 lab=vss}
C {lab_pin.sym} -220 160 0 0 {name=l23 lab=cal_b}
C {lab_pin.sym} -180 160 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 280 0 0 {name=M7 L=0.15 W=32 nf=4 mult=1 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 250 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -180 310 0 0 {name=l26 lab=cal_buf_b}
C {lab_pin.sym} -220 280 0 0 {name=l27 lab=cal_pre}
C {lab_pin.sym} -180 280 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 400 0 0 {name=M8 L=0.15 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 370 0 0 {name=l29 lab=cal_buf_b}
C {lab_pin.sym} -180 430 0 0 {name=l30 lab=vss}
C {lab_pin.sym} -220 400 0 0 {name=l31 lab=cal_pre}
C {lab_pin.sym} -180 400 0 0 {name=l32 lab=vss}
T {sampling edges: nfets open first, then pfets, then the pfet dummies} -200 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 660 0 0 {name=M9 L=0.15 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 630 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -180 690 0 0 {name=l34 lab=track_n}
C {lab_pin.sym} -220 660 0 0 {name=l35 lab=smp_b}
C {lab_pin.sym} -180 660 0 0 {name=l36 lab=vdd}
T {fast rise starts tracking early in SAMPLE} -160 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 780 0 0 {name=M10 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 750 0 0 {name=l37 lab=track_n}
C {lab_pin.sym} -180 810 0 0 {name=l38 lab=vss}
C {lab_pin.sym} -220 780 0 0 {name=l39 lab=smp_b}
C {lab_pin.sym} -180 780 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 920 0 0 {name=M11 L=0.15 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 890 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} -180 950 0 0 {name=l42 lab=track_p}
C {lab_pin.sym} -220 920 0 0 {name=l43 lab=track_n}
C {lab_pin.sym} -180 920 0 0 {name=l44 lab=vdd}
T {fast rise: a slow pfet edge sends less charge to the top plate at high input and the dummy overcorrects} -160 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 1040 0 0 {name=M12 L=0.15 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1010 0 0 {name=l45 lab=track_p}
C {lab_pin.sym} -180 1070 0 0 {name=l46 lab=vss}
C {lab_pin.sym} -220 1040 0 0 {name=l47 lab=track_n}
C {lab_pin.sym} -180 1040 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 1180 0 0 {name=M13 L=0.15 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1150 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -180 1210 0 0 {name=l50 lab=dummy_p}
C {lab_pin.sym} -220 1180 0 0 {name=l51 lab=track_p}
C {lab_pin.sym} -180 1180 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 1300 0 0 {name=M14 L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1270 0 0 {name=l53 lab=dummy_p}
C {lab_pin.sym} -180 1330 0 0 {name=l54 lab=vss}
C {lab_pin.sym} -220 1300 0 0 {name=l55 lab=track_p}
C {lab_pin.sym} -180 1300 0 0 {name=l56 lab=vss}
T {pfet dummies turn on only after the pfets are off} -160 1290 0 0 0.2 0.2 {}
T {p side} 400 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=M15 L=0.35 W=360 nf=36 mult=1 ad=52.2 as=55.1 pd=370.44 ps=391.02 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l57 lab=vinp}
C {lab_pin.sym} 420 -270 0 0 {name=l58 lab=selp}
C {lab_pin.sym} 380 -300 0 0 {name=l59 lab=cal_buf}
C {lab_pin.sym} 420 -300 0 0 {name=l60 lab=vdd}
T {pin select, on through conversion, so its size costs no injection. Only the lvt pfet conducts at mid-rail at ss -40 C.} 440 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -160 0 0 {name=M16 L=0.15 W=108 nf=11 mult=1 ad=17.0836 as=17.0836 pd=121.2982 ps=121.2982 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -190 0 0 {name=l61 lab=selp}
C {lab_pin.sym} 420 -130 0 0 {name=l62 lab=vinp}
C {lab_pin.sym} 380 -160 0 0 {name=l63 lab=cal_buf_b}
C {lab_pin.sym} 420 -160 0 0 {name=l64 lab=vss}
T {carries the low end where the pfet fades} 440 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -20 0 0 {name=M17 L=0.35 W=360 nf=36 mult=1 ad=52.2 as=55.1 pd=370.44 ps=391.02 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -50 0 0 {name=l65 lab=vcm}
C {lab_pin.sym} 420 10 0 0 {name=l66 lab=selp}
C {lab_pin.sym} 380 -20 0 0 {name=l67 lab=cal_buf_b}
C {lab_pin.sym} 420 -20 0 0 {name=l68 lab=vdd}
T {vcm select: settles the first SAMPLE of cal mode from full scale} 440 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -300 0 0 {name=M18 L=0.15 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 0 {name=l69 lab=topp}
C {lab_pin.sym} 1120 -270 0 0 {name=l70 lab=selp}
C {lab_pin.sym} 1080 -300 0 0 {name=l71 lab=track_n}
C {lab_pin.sym} 1120 -300 0 0 {name=l72 lab=vss}
T {sampling gate, drain on the top plate} 1140 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -160 0 0 {name=M19 L=0.35 W=54 nf=5 mult=1 ad=9.396 as=9.396 pd=66.54 ps=66.54 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -190 0 0 {name=l73 lab=selp}
C {lab_pin.sym} 1120 -130 0 0 {name=l74 lab=topp}
C {lab_pin.sym} 1080 -160 0 0 {name=l75 lab=track_p}
C {lab_pin.sym} 1120 -160 0 0 {name=l76 lab=vdd}
T {sets the track time constant at 0.8 to 0.9 V at ss -40 C} 1140 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -20 0 0 {name=M20 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -50 0 0 {name=l77 lab=topp}
C {lab_pin.sym} 1120 10 0 0 {name=l78 lab=topp}
C {lab_pin.sym} 1080 -20 0 0 {name=l79 lab=track_p}
C {lab_pin.sym} 1120 -20 0 0 {name=l80 lab=vss}
T {nfet dummy, a fifth of the gate. Larger ones bend the DAC steps.} 1140 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 120 0 0 {name=M21 L=0.35 W=25.5 nf=2 mult=1 ad=3.6975 as=7.395 pd=26.08 ps=52.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 90 0 0 {name=l81 lab=topp}
C {lab_pin.sym} 1120 150 0 0 {name=l82 lab=topp}
C {lab_pin.sym} 1080 120 0 0 {name=l83 lab=dummy_p}
C {lab_pin.sym} 1120 120 0 0 {name=l84 lab=vdd}
T {pfet dummy, about half the gate. It stays on in hold, and its channel is top-plate capacitance.} 1140 110 0 0 0.2 0.2 {}
T {n side} 2000 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -300 0 0 {name=M22 L=0.35 W=360 nf=36 mult=1 ad=52.2 as=55.1 pd=370.44 ps=391.02 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 0 {name=l85 lab=vinn}
C {lab_pin.sym} 2020 -270 0 0 {name=l86 lab=seln}
C {lab_pin.sym} 1980 -300 0 0 {name=l87 lab=cal_buf}
C {lab_pin.sym} 2020 -300 0 0 {name=l88 lab=vdd}
T {pin select, on through conversion, so its size costs no injection. Only the lvt pfet conducts at mid-rail at ss -40 C.} 2040 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -160 0 0 {name=M23 L=0.15 W=108 nf=11 mult=1 ad=17.0836 as=17.0836 pd=121.2982 ps=121.2982 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -190 0 0 {name=l89 lab=seln}
C {lab_pin.sym} 2020 -130 0 0 {name=l90 lab=vinn}
C {lab_pin.sym} 1980 -160 0 0 {name=l91 lab=cal_buf_b}
C {lab_pin.sym} 2020 -160 0 0 {name=l92 lab=vss}
T {carries the low end where the pfet fades} 2040 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -20 0 0 {name=M24 L=0.35 W=360 nf=36 mult=1 ad=52.2 as=55.1 pd=370.44 ps=391.02 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -50 0 0 {name=l93 lab=vcm}
C {lab_pin.sym} 2020 10 0 0 {name=l94 lab=seln}
C {lab_pin.sym} 1980 -20 0 0 {name=l95 lab=cal_buf_b}
C {lab_pin.sym} 2020 -20 0 0 {name=l96 lab=vdd}
T {vcm select: settles the first SAMPLE of cal mode from full scale} 2040 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 -300 0 0 {name=M25 L=0.15 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -330 0 0 {name=l97 lab=topn}
C {lab_pin.sym} 2720 -270 0 0 {name=l98 lab=seln}
C {lab_pin.sym} 2680 -300 0 0 {name=l99 lab=track_n}
C {lab_pin.sym} 2720 -300 0 0 {name=l100 lab=vss}
T {sampling gate, drain on the top plate} 2740 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -160 0 0 {name=M26 L=0.35 W=54 nf=5 mult=1 ad=9.396 as=9.396 pd=66.54 ps=66.54 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -190 0 0 {name=l101 lab=seln}
C {lab_pin.sym} 2720 -130 0 0 {name=l102 lab=topn}
C {lab_pin.sym} 2680 -160 0 0 {name=l103 lab=track_p}
C {lab_pin.sym} 2720 -160 0 0 {name=l104 lab=vdd}
T {sets the track time constant at 0.8 to 0.9 V at ss -40 C} 2740 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 -20 0 0 {name=M27 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -50 0 0 {name=l105 lab=topn}
C {lab_pin.sym} 2720 10 0 0 {name=l106 lab=topn}
C {lab_pin.sym} 2680 -20 0 0 {name=l107 lab=track_p}
C {lab_pin.sym} 2720 -20 0 0 {name=l108 lab=vss}
T {nfet dummy, a fifth of the gate. Larger ones bend the DAC steps.} 2740 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 120 0 0 {name=M28 L=0.35 W=25.5 nf=2 mult=1 ad=3.6975 as=7.395 pd=26.08 ps=52.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 90 0 0 {name=l109 lab=topn}
C {lab_pin.sym} 2720 150 0 0 {name=l110 lab=topn}
C {lab_pin.sym} 2680 120 0 0 {name=l111 lab=dummy_p}
C {lab_pin.sym} 2720 120 0 0 {name=l112 lab=vdd}
T {pfet dummy, about half the gate. It stays on in hold, and its channel is top-plate capacitance.} 2740 110 0 0 0.2 0.2 {}
