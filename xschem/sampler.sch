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
T {smp is not connected. Both sampling edges come from smp_b, so their order does not depend on the sequencer.} -600 480 0 0 0.2 0.2 {}
T {sampling edges: natives open first, then the pfets} -200 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -440 0 0 {name=M1 L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -470 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -180 -410 0 0 {name=l2 lab=gn}
C {lab_pin.sym} -220 -440 0 0 {name=l3 lab=smp_b}
C {lab_pin.sym} -180 -440 0 0 {name=l4 lab=vdd}
T {starts tracking early in SAMPLE} -160 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -320 0 0 {name=M2 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -350 0 0 {name=l5 lab=gn}
C {lab_pin.sym} -180 -290 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -220 -320 0 0 {name=l7 lab=smp_b}
C {lab_pin.sym} -180 -320 0 0 {name=l8 lab=vss}
T {sized with the gn load so that the natives stop within 0.2 ns at ss -40 C} -160 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -200 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -180 -170 0 0 {name=l10 lab=gp_b}
C {lab_pin.sym} -220 -200 0 0 {name=l11 lab=smp_b}
C {lab_pin.sym} -180 -200 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 -80 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -110 0 0 {name=l13 lab=gp_b}
C {lab_pin.sym} -180 -50 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -220 -80 0 0 {name=l15 lab=smp_b}
C {lab_pin.sym} -180 -80 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 40 0 0 {name=M5 L=0.15 W=12 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 10 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -180 70 0 0 {name=l18 lab=gp}
C {lab_pin.sym} -220 40 0 0 {name=l19 lab=gp_b}
C {lab_pin.sym} -180 40 0 0 {name=l20 lab=vdd}
T {fast rise, the pfets open within one stage of the natives} -160 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 160 0 0 {name=M6 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 130 0 0 {name=l21 lab=gp}
C {lab_pin.sym} -180 190 0 0 {name=l22 lab=vss}
C {lab_pin.sym} -220 160 0 0 {name=l23 lab=gp_b}
C {lab_pin.sym} -180 160 0 0 {name=l24 lab=vss}
T {cal select drivers, static through a frame} -200 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 400 0 0 {name=M7 L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 370 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -180 430 0 0 {name=l26 lab=cs}
C {lab_pin.sym} -220 400 0 0 {name=l27 lab=cal_b}
C {lab_pin.sym} -180 400 0 0 {name=l28 lab=vdd}
T {about 0.6 pF of select gates, settled early in SAMPLE} -160 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 520 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 490 0 0 {name=l29 lab=cs}
C {lab_pin.sym} -180 550 0 0 {name=l30 lab=vss}
C {lab_pin.sym} -220 520 0 0 {name=l31 lab=cal_b}
C {lab_pin.sym} -180 520 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 640 0 0 {name=M9 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 610 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -180 670 0 0 {name=l34 lab=cs_b}
C {lab_pin.sym} -220 640 0 0 {name=l35 lab=cal}
C {lab_pin.sym} -180 640 0 0 {name=l36 lab=vdd}
T {about 0.2 pF of native select gates} -160 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 760 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 730 0 0 {name=l37 lab=cs_b}
C {lab_pin.sym} -180 790 0 0 {name=l38 lab=vss}
C {lab_pin.sym} -220 760 0 0 {name=l39 lab=cal}
C {lab_pin.sym} -180 760 0 0 {name=l40 lab=vss}
T {p side} 400 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 -300 0 0 {name=M11 L=0.55 W=60 nf=12 mult=1 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l41 lab=selp}
C {lab_pin.sym} 420 -270 0 0 {name=l42 lab=vinp}
C {lab_pin.sym} 380 -300 0 0 {name=l43 lab=cs_b}
C {lab_pin.sym} 420 -300 0 0 {name=l44 lab=vss}
T {pin select, on through conversion, so its size costs no injection. Native, so it conducts over the whole range at ss -40 C.} 440 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -160 0 0 {name=M12 L=0.35 W=80 nf=16 mult=1 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -190 0 0 {name=l45 lab=vinp}
C {lab_pin.sym} 420 -130 0 0 {name=l46 lab=selp}
C {lab_pin.sym} 380 -160 0 0 {name=l47 lab=cs}
C {lab_pin.sym} 420 -160 0 0 {name=l48 lab=vdd}
T {carries the top of the range, where the native weakens} 440 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 -20 0 0 {name=M13 L=0.55 W=45 nf=9 mult=1 ad=6.525 as=7.975 pd=47.61 ps=58.19 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 420 -50 0 0 {name=l49 lab=selp}
C {lab_pin.sym} 420 10 0 0 {name=l50 lab=vcm}
C {lab_pin.sym} 380 -20 0 0 {name=l51 lab=cs}
C {lab_pin.sym} 420 -20 0 0 {name=l52 lab=vss}
T {vcm select for cal mode: W=45 sets the common mode that cal frames release equal to that of conversion frames (W=30 left it 0.6 mV low, W=60 0.55 mV high, sampler bench at tt)} 440 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1100 -300 0 0 {name=M14 L=0.58 W=22 nf=4 mult=1 ad=3.19 as=4.785 pd=23.16 ps=34.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 0 {name=l53 lab=topp}
C {lab_pin.sym} 1120 -270 0 0 {name=l54 lab=selp}
C {lab_pin.sym} 1080 -300 0 0 {name=l55 lab=gn}
C {lab_pin.sym} 1120 -300 0 0 {name=l56 lab=vss}
T {sampling gate, drain on the top plate. L = 0.58 um, because shorter natives leak in hold at 125 C (0.16 uA at 0.5 um, ss).} 1140 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -160 0 0 {name=M15 L=0.35 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -190 0 0 {name=l57 lab=selp}
C {lab_pin.sym} 1120 -130 0 0 {name=l58 lab=topp}
C {lab_pin.sym} 1080 -160 0 0 {name=l59 lab=gp}
C {lab_pin.sym} 1120 -160 0 0 {name=l60 lab=wellp}
T {small, only flattens the path resistance at the top of the range. Its channel charge sets most of the gain error.} 1140 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1100 -20 0 0 {name=M16 L=0.55 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1120 -50 0 0 {name=l61 lab=wellp}
C {lab_pin.sym} 1120 10 0 0 {name=l62 lab=selp}
C {lab_pin.sym} 1080 -20 0 0 {name=l63 lab=gn}
C {lab_pin.sym} 1120 -20 0 0 {name=l64 lab=vss}
T {ties the pfet well to its source while tracking. A native passes the whole input range.} 1140 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 120 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 90 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1120 150 0 0 {name=l66 lab=wellp}
C {lab_pin.sym} 1080 120 0 0 {name=l67 lab=gn}
C {lab_pin.sym} 1120 120 0 0 {name=l68 lab=vdd}
T {pulls the pfet well to vdd in hold} 1140 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1100 260 0 0 {name=D1 model=model__parasitic__diode_pd2nw area=31.5 perim=23 spiceprefix=X}
C {lab_pin.sym} 1100 290 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1100 230 0 0 {name=l70 lab=wellp}
T {pfet well to substrate, 7 x 4.5 um} 1140 250 0 0 0.2 0.2 {}
T {n side} 2000 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2000 -300 0 0 {name=M18 L=0.55 W=60 nf=12 mult=1 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 0 {name=l71 lab=seln}
C {lab_pin.sym} 2020 -270 0 0 {name=l72 lab=vinn}
C {lab_pin.sym} 1980 -300 0 0 {name=l73 lab=cs_b}
C {lab_pin.sym} 2020 -300 0 0 {name=l74 lab=vss}
T {pin select, on through conversion, so its size costs no injection. Native, so it conducts over the whole range at ss -40 C.} 2040 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -160 0 0 {name=M19 L=0.35 W=80 nf=16 mult=1 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -190 0 0 {name=l75 lab=vinn}
C {lab_pin.sym} 2020 -130 0 0 {name=l76 lab=seln}
C {lab_pin.sym} 1980 -160 0 0 {name=l77 lab=cs}
C {lab_pin.sym} 2020 -160 0 0 {name=l78 lab=vdd}
T {carries the top of the range, where the native weakens} 2040 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2000 -20 0 0 {name=M20 L=0.55 W=45 nf=9 mult=1 ad=6.525 as=7.975 pd=47.61 ps=58.19 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2020 -50 0 0 {name=l79 lab=seln}
C {lab_pin.sym} 2020 10 0 0 {name=l80 lab=vcm}
C {lab_pin.sym} 1980 -20 0 0 {name=l81 lab=cs}
C {lab_pin.sym} 2020 -20 0 0 {name=l82 lab=vss}
T {vcm select for cal mode, sized as M13} 2040 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2700 -300 0 0 {name=M21 L=0.58 W=22 nf=4 mult=1 ad=3.19 as=4.785 pd=23.16 ps=34.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2720 -330 0 0 {name=l83 lab=topn}
C {lab_pin.sym} 2720 -270 0 0 {name=l84 lab=seln}
C {lab_pin.sym} 2680 -300 0 0 {name=l85 lab=gn}
C {lab_pin.sym} 2720 -300 0 0 {name=l86 lab=vss}
T {sampling gate, drain on the top plate. L = 0.58 um, because shorter natives leak in hold at 125 C (0.16 uA at 0.5 um, ss).} 2740 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -160 0 0 {name=M22 L=0.35 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -190 0 0 {name=l87 lab=seln}
C {lab_pin.sym} 2720 -130 0 0 {name=l88 lab=topn}
C {lab_pin.sym} 2680 -160 0 0 {name=l89 lab=gp}
C {lab_pin.sym} 2720 -160 0 0 {name=l90 lab=welln}
T {small, only flattens the path resistance at the top of the range. Its channel charge sets most of the gain error.} 2740 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2700 -20 0 0 {name=M23 L=0.55 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2720 -50 0 0 {name=l91 lab=welln}
C {lab_pin.sym} 2720 10 0 0 {name=l92 lab=seln}
C {lab_pin.sym} 2680 -20 0 0 {name=l93 lab=gn}
C {lab_pin.sym} 2720 -20 0 0 {name=l94 lab=vss}
T {ties the pfet well to its source while tracking. A native passes the whole input range.} 2740 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 120 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 90 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 2720 150 0 0 {name=l96 lab=welln}
C {lab_pin.sym} 2680 120 0 0 {name=l97 lab=gn}
C {lab_pin.sym} 2720 120 0 0 {name=l98 lab=vdd}
T {pulls the pfet well to vdd in hold} 2740 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 2700 260 0 0 {name=D2 model=model__parasitic__diode_pd2nw area=31.5 perim=23 spiceprefix=X}
C {lab_pin.sym} 2700 290 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 2700 230 0 0 {name=l100 lab=welln}
T {pfet well to substrate, 7 x 4.5 um} 2740 250 0 0 0.2 0.2 {}
