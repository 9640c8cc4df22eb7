v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC bottom-plate switch} -600 -600 0 0 0.2 0.2 {}
T {One cell drives eight units (b3). The array scales it with m, driver included.} -600 -560 0 0 0.2 0.2 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=bot}
C {ipin.sym} -600 40 0 0 {name=p2 lab=up}
C {ipin.sym} -600 80 0 0 {name=p3 lab=dn}
C {iopin.sym} -600 120 0 0 {name=p4 lab=vrefp}
C {iopin.sym} -600 160 0 0 {name=p5 lab=vcm}
C {iopin.sym} -600 200 0 0 {name=p6 lab=vrefn}
C {iopin.sym} -600 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 280 0 0 {name=p8 lab=vss}
T {home: NOR of both requests} 0 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M5 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -270 0 0 {name=l2 lab=home1}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=up}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
T {small: one sequencer gate drives sixteen cells in b1} 40 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=M6 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -210 0 0 {name=l5 lab=home1}
C {lab_pin.sym} 20 -150 0 0 {name=l6 lab=home}
C {lab_pin.sym} -20 -180 0 0 {name=l7 lab=dn}
C {lab_pin.sym} 20 -180 0 0 {name=l8 lab=vdd}
T {slow rise only delays the return to vcm} 40 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l9 lab=home}
C {lab_pin.sym} 20 -30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -20 -60 0 0 {name=l11 lab=up}
C {lab_pin.sym} 20 -60 0 0 {name=l12 lab=vss}
T {minimum, either request pulls home down} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -90 0 0 {name=l13 lab=home}
C {lab_pin.sym} 220 -30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 180 -60 0 0 {name=l15 lab=dn}
C {lab_pin.sym} 220 -60 0 0 {name=l16 lab=vss}
T {cm_b: vcm switch gate} 0 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M9 L=0.15 W=5 nf=2 mult=1 ad=0.725 as=1.45 pd=5.58 ps=11.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l18 lab=cm_b}
C {lab_pin.sym} -20 200 0 0 {name=l19 lab=home}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vdd}
T {strong pull-up opens the vcm switch first} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M10 L=0.15 W=3.4 nf=1 mult=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l21 lab=cm_b}
C {lab_pin.sym} 20 350 0 0 {name=l22 lab=vss}
C {lab_pin.sym} -20 320 0 0 {name=l23 lab=home}
C {lab_pin.sym} 20 320 0 0 {name=l24 lab=vss}
T {closes the vcm switch within the SAMPLE cycle} 40 310 0 0 0.2 0.2 {}
T {up_b: vrefp switch gate, low only while cm_b is high} 700 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 720 -270 0 0 {name=l26 lab=up_b}
C {lab_pin.sym} 680 -300 0 0 {name=l27 lab=up}
C {lab_pin.sym} 720 -300 0 0 {name=l28 lab=vdd}
T {breaks vrefp within one gate delay} 740 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 920 -270 0 0 {name=l30 lab=up_b}
C {lab_pin.sym} 880 -300 0 0 {name=l31 lab=cm_b}
C {lab_pin.sym} 920 -300 0 0 {name=l32 lab=vdd}
T {minimum, up_b already rises through M11} 940 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -160 0 0 {name=M13 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -190 0 0 {name=l33 lab=up_b}
C {lab_pin.sym} 720 -130 0 0 {name=l34 lab=up1}
C {lab_pin.sym} 680 -160 0 0 {name=l35 lab=up}
C {lab_pin.sym} 720 -160 0 0 {name=l36 lab=vss}
T {series pair waits for cm_b} 740 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -40 0 0 {name=M14 L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -70 0 0 {name=l37 lab=up1}
C {lab_pin.sym} 720 -10 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 680 -40 0 0 {name=l39 lab=cm_b}
C {lab_pin.sym} 720 -40 0 0 {name=l40 lab=vss}
T {switches, sized for eight 2.85 x 2.85 um units} 1400 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=M1 L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l41 lab=vrefp}
C {lab_pin.sym} 1420 -270 0 0 {name=l42 lab=bot}
C {lab_pin.sym} 1380 -300 0 0 {name=l43 lab=up_b}
C {lab_pin.sym} 1420 -300 0 0 {name=l44 lab=vdd}
T {vrefp is 1.3 V or more, where a plain pfet is strong} 1440 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -160 0 0 {name=M2 L=0.35 W=24 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -190 0 0 {name=l45 lab=vcm}
C {lab_pin.sym} 1420 -130 0 0 {name=l46 lab=bot}
C {lab_pin.sym} 1380 -160 0 0 {name=l47 lab=cm_b}
C {lab_pin.sym} 1420 -160 0 0 {name=l48 lab=vdd}
T {lvt and wide. At 1.62 V and -40 C a plain pfet or any nfet is off at 0.9 V.} 1440 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -20 0 0 {name=M3 L=0.15 W=24 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -50 0 0 {name=l49 lab=bot}
C {lab_pin.sym} 1420 10 0 0 {name=l50 lab=dn_mid}
C {lab_pin.sym} 1380 -20 0 0 {name=l51 lab=cm_b}
C {lab_pin.sym} 1420 -20 0 0 {name=l52 lab=vss}
T {vrefn path is cm_b and dn in series, so it closes only after cm_b has opened the vcm switch} 1440 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=M4 L=0.15 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l53 lab=dn_mid}
C {lab_pin.sym} 1420 130 0 0 {name=l54 lab=vrefn}
C {lab_pin.sym} 1380 100 0 0 {name=l55 lab=dn}
C {lab_pin.sym} 1420 100 0 0 {name=l56 lab=vss}
T {kept narrow, since dn drives it. Together they match a single 3.4 um switch.} 1440 90 0 0 0.2 0.2 {}
