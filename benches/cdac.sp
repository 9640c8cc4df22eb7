* cdac bench: DAC settling, SAMPLE return, top-plate parasitic, break-before-make and staircase residue
.include ../spice/cdac.spice

* Bench-side models of the sequencer's last gates: an inverter (hi1, lo1, hic, loc) or a NAND2 (the rest),
* each behind a small inverter so that the source keeps the output polarity
.subckt seq_inv in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt seq_nand in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp3 out vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 out mid stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3 stack vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

.subckt seq_out_inv in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* The sequencer drives smp and smp_b with larger inverters (1.68/3.36 um), modelled the same way
.subckt seq_strong in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

.subckt strong_inv in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

.param vr=0.97
.param edge=50p

* Supply and references, each through its source impedance
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
vcm_src vcm_s 0 0.9
rcm vcm_s vcm 5
vrefp_src vrefp_s 0 {0.9+vr/2}
rrefp vrefp_s vrefp 5
vrefn_src vrefn_s 0 {0.9-vr/2}
rrefn vrefn_s vrefn 5

* Frames of five 5 ns cycles, SAMPLE first, C1 to C4 after it, and the DAC moving 2.75 ns into a cycle
* To 100 ns, zero input: frame 1 steps b1 alone at 32.75 ns, frame 2 sends every cap away in C1 to C3,
* and frame 3 brings them back at 75.25 ns.
* From 100 ns, one frame per staircase code 3, 9, 16 ... 124 at its code centre, each input set 10 ns
* before its SAMPLE, and the DAC driven with that code's bits: hi moves the residue down, lo moves it up.
vhi1 hi1_s 0 pwl(0 0 32.75n 0 {32.75n+edge} {vdd} 50.25n {vdd} {50.25n+edge} 0 57.75n 0 {57.75n+edge} {vdd}
+ 75.25n {vdd} {75.25n+edge} 0 357.75n 0 {357.75n+edge} {vdd} 375.25n {vdd} {375.25n+edge} 0
+ 382.75n 0 {382.75n+edge} {vdd} 400.25n {vdd} {400.25n+edge} 0 407.75n 0 {407.75n+edge} {vdd}
+ 425.25n {vdd} {425.25n+edge} 0 432.75n 0 {432.75n+edge} {vdd} 450.25n {vdd} {450.25n+edge} 0
+ 457.75n 0 {457.75n+edge} {vdd} 475.25n {vdd} {475.25n+edge} 0 482.75n 0 {482.75n+edge} {vdd}
+ 500.25n {vdd} {500.25n+edge} 0 507.75n 0 {507.75n+edge} {vdd} 525.25n {vdd} {525.25n+edge} 0
+ 532.75n 0 {532.75n+edge} {vdd} 550.25n {vdd} {550.25n+edge} 0 557.75n 0 {557.75n+edge} {vdd}
+ 575.25n {vdd} {575.25n+edge} 0 582.75n 0 {582.75n+edge} {vdd} 600.25n {vdd} {600.25n+edge} 0)
vlo1 lo1_s 0 pwl(0 0 107.75n 0 {107.75n+edge} {vdd} 125.25n {vdd} {125.25n+edge} 0 132.75n 0 {132.75n+edge} {vdd}
+ 150.25n {vdd} {150.25n+edge} 0 157.75n 0 {157.75n+edge} {vdd} 175.25n {vdd} {175.25n+edge} 0
+ 182.75n 0 {182.75n+edge} {vdd} 200.25n {vdd} {200.25n+edge} 0 207.75n 0 {207.75n+edge} {vdd}
+ 225.25n {vdd} {225.25n+edge} 0 232.75n 0 {232.75n+edge} {vdd} 250.25n {vdd} {250.25n+edge} 0
+ 257.75n 0 {257.75n+edge} {vdd} 275.25n {vdd} {275.25n+edge} 0 282.75n 0 {282.75n+edge} {vdd}
+ 300.25n {vdd} {300.25n+edge} 0 307.75n 0 {307.75n+edge} {vdd} 325.25n {vdd} {325.25n+edge} 0
+ 332.75n 0 {332.75n+edge} {vdd} 350.25n {vdd} {350.25n+edge} 0)
vhi2 hi2_s 0 pwl(0 0 62.75n 0 {62.75n+edge} {vdd} 75.25n {vdd} {75.25n+edge} 0 237.75n 0 {237.75n+edge} {vdd}
+ 250.25n {vdd} {250.25n+edge} 0 262.75n 0 {262.75n+edge} {vdd} 275.25n {vdd} {275.25n+edge} 0
+ 287.75n 0 {287.75n+edge} {vdd} 300.25n {vdd} {300.25n+edge} 0 312.75n 0 {312.75n+edge} {vdd}
+ 325.25n {vdd} {325.25n+edge} 0 337.75n 0 {337.75n+edge} {vdd} 350.25n {vdd} {350.25n+edge} 0
+ 487.75n 0 {487.75n+edge} {vdd} 500.25n {vdd} {500.25n+edge} 0 512.75n 0 {512.75n+edge} {vdd}
+ 525.25n {vdd} {525.25n+edge} 0 537.75n 0 {537.75n+edge} {vdd} 550.25n {vdd} {550.25n+edge} 0
+ 562.75n 0 {562.75n+edge} {vdd} 575.25n {vdd} {575.25n+edge} 0 587.75n 0 {587.75n+edge} {vdd}
+ 600.25n {vdd} {600.25n+edge} 0)
vlo2 lo2_s 0 pwl(0 0 112.75n 0 {112.75n+edge} {vdd} 125.25n {vdd} {125.25n+edge} 0 137.75n 0 {137.75n+edge} {vdd}
+ 150.25n {vdd} {150.25n+edge} 0 162.75n 0 {162.75n+edge} {vdd} 175.25n {vdd} {175.25n+edge} 0
+ 187.75n 0 {187.75n+edge} {vdd} 200.25n {vdd} {200.25n+edge} 0 212.75n 0 {212.75n+edge} {vdd}
+ 225.25n {vdd} {225.25n+edge} 0 362.75n 0 {362.75n+edge} {vdd} 375.25n {vdd} {375.25n+edge} 0
+ 387.75n 0 {387.75n+edge} {vdd} 400.25n {vdd} {400.25n+edge} 0 412.75n 0 {412.75n+edge} {vdd}
+ 425.25n {vdd} {425.25n+edge} 0 437.75n 0 {437.75n+edge} {vdd} 450.25n {vdd} {450.25n+edge} 0
+ 462.75n 0 {462.75n+edge} {vdd} 475.25n {vdd} {475.25n+edge} 0)
vhi3 hi3_s 0 pwl(0 0 62.75n 0 {62.75n+edge} {vdd} 75.25n {vdd} {75.25n+edge} 0 162.75n 0 {162.75n+edge} {vdd}
+ 175.25n {vdd} {175.25n+edge} 0 187.75n 0 {187.75n+edge} {vdd} 200.25n {vdd} {200.25n+edge} 0
+ 212.75n 0 {212.75n+edge} {vdd} 225.25n {vdd} {225.25n+edge} 0 287.75n 0 {287.75n+edge} {vdd}
+ 300.25n {vdd} {300.25n+edge} 0 312.75n 0 {312.75n+edge} {vdd} 325.25n {vdd} {325.25n+edge} 0
+ 337.75n 0 {337.75n+edge} {vdd} 350.25n {vdd} {350.25n+edge} 0 437.75n 0 {437.75n+edge} {vdd}
+ 450.25n {vdd} {450.25n+edge} 0 462.75n 0 {462.75n+edge} {vdd} 475.25n {vdd} {475.25n+edge} 0
+ 562.75n 0 {562.75n+edge} {vdd} 575.25n {vdd} {575.25n+edge} 0 587.75n 0 {587.75n+edge} {vdd}
+ 600.25n {vdd} {600.25n+edge} 0)
vlo3 lo3_s 0 pwl(0 0 112.75n 0 {112.75n+edge} {vdd} 125.25n {vdd} {125.25n+edge} 0 137.75n 0 {137.75n+edge} {vdd}
+ 150.25n {vdd} {150.25n+edge} 0 237.75n 0 {237.75n+edge} {vdd} 250.25n {vdd} {250.25n+edge} 0
+ 262.75n 0 {262.75n+edge} {vdd} 275.25n {vdd} {275.25n+edge} 0 362.75n 0 {362.75n+edge} {vdd}
+ 375.25n {vdd} {375.25n+edge} 0 387.75n 0 {387.75n+edge} {vdd} 400.25n {vdd} {400.25n+edge} 0
+ 412.75n 0 {412.75n+edge} {vdd} 425.25n {vdd} {425.25n+edge} 0 487.75n 0 {487.75n+edge} {vdd}
+ 500.25n {vdd} {500.25n+edge} 0 512.75n 0 {512.75n+edge} {vdd} 525.25n {vdd} {525.25n+edge} 0
+ 537.75n 0 {537.75n+edge} {vdd} 550.25n {vdd} {550.25n+edge} 0)
vhi4 hi4_s 0 pwl(0 0 67.75n 0 {67.75n+edge} {vdd} 75.25n {vdd} {75.25n+edge} 0 142.75n 0 {142.75n+edge} {vdd}
+ 150.25n {vdd} {150.25n+edge} 0 217.75n 0 {217.75n+edge} {vdd} 225.25n {vdd} {225.25n+edge} 0
+ 267.75n 0 {267.75n+edge} {vdd} 275.25n {vdd} {275.25n+edge} 0 342.75n 0 {342.75n+edge} {vdd}
+ 350.25n {vdd} {350.25n+edge} 0 392.75n 0 {392.75n+edge} {vdd} 400.25n {vdd} {400.25n+edge} 0
+ 417.75n 0 {417.75n+edge} {vdd} 425.25n {vdd} {425.25n+edge} 0 467.75n 0 {467.75n+edge} {vdd}
+ 475.25n {vdd} {475.25n+edge} 0 517.75n 0 {517.75n+edge} {vdd} 525.25n {vdd} {525.25n+edge} 0
+ 542.75n 0 {542.75n+edge} {vdd} 550.25n {vdd} {550.25n+edge} 0 592.75n 0 {592.75n+edge} {vdd}
+ 600.25n {vdd} {600.25n+edge} 0)
vlo4 lo4_s 0 pwl(0 0 117.75n 0 {117.75n+edge} {vdd} 125.25n {vdd} {125.25n+edge} 0 167.75n 0 {167.75n+edge} {vdd}
+ 175.25n {vdd} {175.25n+edge} 0 192.75n 0 {192.75n+edge} {vdd} 200.25n {vdd} {200.25n+edge} 0
+ 242.75n 0 {242.75n+edge} {vdd} 250.25n {vdd} {250.25n+edge} 0 292.75n 0 {292.75n+edge} {vdd}
+ 300.25n {vdd} {300.25n+edge} 0 317.75n 0 {317.75n+edge} {vdd} 325.25n {vdd} {325.25n+edge} 0
+ 367.75n 0 {367.75n+edge} {vdd} 375.25n {vdd} {375.25n+edge} 0 442.75n 0 {442.75n+edge} {vdd}
+ 450.25n {vdd} {450.25n+edge} 0 492.75n 0 {492.75n+edge} {vdd} 500.25n {vdd} {500.25n+edge} 0
+ 567.75n 0 {567.75n+edge} {vdd} 575.25n {vdd} {575.25n+edge} 0)
vhi5 hi5_s 0 pwl(0 0 67.75n 0 {67.75n+edge} {vdd} 75.25n {vdd} {75.25n+edge} 0 192.75n 0 {192.75n+edge} {vdd}
+ 200.25n {vdd} {200.25n+edge} 0 217.75n 0 {217.75n+edge} {vdd} 225.25n {vdd} {225.25n+edge} 0
+ 317.75n 0 {317.75n+edge} {vdd} 325.25n {vdd} {325.25n+edge} 0 342.75n 0 {342.75n+edge} {vdd}
+ 350.25n {vdd} {350.25n+edge} 0 417.75n 0 {417.75n+edge} {vdd} 425.25n {vdd} {425.25n+edge} 0
+ 442.75n 0 {442.75n+edge} {vdd} 450.25n {vdd} {450.25n+edge} 0 467.75n 0 {467.75n+edge} {vdd}
+ 475.25n {vdd} {475.25n+edge} 0 542.75n 0 {542.75n+edge} {vdd} 550.25n {vdd} {550.25n+edge} 0
+ 567.75n 0 {567.75n+edge} {vdd} 575.25n {vdd} {575.25n+edge} 0 592.75n 0 {592.75n+edge} {vdd}
+ 600.25n {vdd} {600.25n+edge} 0)
vlo5 lo5_s 0 pwl(0 0 117.75n 0 {117.75n+edge} {vdd} 125.25n {vdd} {125.25n+edge} 0 142.75n 0 {142.75n+edge} {vdd}
+ 150.25n {vdd} {150.25n+edge} 0 167.75n 0 {167.75n+edge} {vdd} 175.25n {vdd} {175.25n+edge} 0
+ 242.75n 0 {242.75n+edge} {vdd} 250.25n {vdd} {250.25n+edge} 0 267.75n 0 {267.75n+edge} {vdd}
+ 275.25n {vdd} {275.25n+edge} 0 292.75n 0 {292.75n+edge} {vdd} 300.25n {vdd} {300.25n+edge} 0
+ 367.75n 0 {367.75n+edge} {vdd} 375.25n {vdd} {375.25n+edge} 0 392.75n 0 {392.75n+edge} {vdd}
+ 400.25n {vdd} {400.25n+edge} 0 492.75n 0 {492.75n+edge} {vdd} 500.25n {vdd} {500.25n+edge} 0
+ 517.75n 0 {517.75n+edge} {vdd} 525.25n {vdd} {525.25n+edge} 0)
vhic hic_s 0 pwl(0 0 67.75n 0 {67.75n+edge} {vdd} 75.25n {vdd} {75.25n+edge} 0)
vinp_src vinp_s 0 pwl(0 0.9 90n 0.90000 {90n+edge} 0.52187 115n 0.52187 {115n+edge} 0.55937 140n 0.55937
+ {140n+edge} 0.60313 165n 0.60313 {165n+edge} 0.64062 190n 0.64062 {190n+edge} 0.67812
+ 215n 0.67812 {215n+edge} 0.72188 240n 0.72188 {240n+edge} 0.75938 265n 0.75938
+ {265n+edge} 0.80312 290n 0.80312 {290n+edge} 0.84063 315n 0.84063 {315n+edge} 0.87813
+ 340n 0.87813 {340n+edge} 0.92188 365n 0.92188 {365n+edge} 0.95937 390n 0.95937
+ {390n+edge} 0.99688 415n 0.99688 {415n+edge} 1.04062 440n 1.04062 {440n+edge} 1.07812
+ 465n 1.07812 {465n+edge} 1.12187 490n 1.12187 {490n+edge} 1.15938 515n 1.15938
+ {515n+edge} 1.19687 540n 1.19687 {540n+edge} 1.24063 565n 1.24063 {565n+edge} 1.27813)
vinn_src vinn_s 0 pwl(0 0.9 90n 0.90000 {90n+edge} 1.27813 115n 1.27813 {115n+edge} 1.24063 140n 1.24063
+ {140n+edge} 1.19687 165n 1.19687 {165n+edge} 1.15938 190n 1.15938 {190n+edge} 1.12187
+ 215n 1.12187 {215n+edge} 1.07812 240n 1.07812 {240n+edge} 1.04062 265n 1.04062
+ {265n+edge} 0.99688 290n 0.99688 {290n+edge} 0.95937 315n 0.95937 {315n+edge} 0.92188
+ 340n 0.92188 {340n+edge} 0.87813 365n 0.87813 {365n+edge} 0.84063 390n 0.84063
+ {390n+edge} 0.80312 415n 0.80312 {415n+edge} 0.75938 440n 0.75938 {440n+edge} 0.72188
+ 465n 0.72188 {465n+edge} 0.67812 490n 0.67812 {490n+edge} 0.64062 515n 0.64062
+ {515n+edge} 0.60313 540n 0.60313 {540n+edge} 0.55937 565n 0.55937 {565n+edge} 0.52187)
vsmp smp_s 0 pwl(0 0 0.15n 0 {0.15n+edge} {vdd} 5.15n {vdd} {5.15n+edge} 0 25.15n 0 {25.15n+edge} {vdd}
+ 30.15n {vdd} {30.15n+edge} 0 50.15n 0 {50.15n+edge} {vdd} 55.15n {vdd} {55.15n+edge} 0 75.15n 0
+ {75.15n+edge} {vdd} 80.15n {vdd} {80.15n+edge} 0 100.15n 0 {100.15n+edge} {vdd} 105.15n {vdd}
+ {105.15n+edge} 0 125.15n 0 {125.15n+edge} {vdd} 130.15n {vdd} {130.15n+edge} 0 150.15n 0
+ {150.15n+edge} {vdd} 155.15n {vdd} {155.15n+edge} 0 175.15n 0 {175.15n+edge} {vdd} 180.15n {vdd}
+ {180.15n+edge} 0 200.15n 0 {200.15n+edge} {vdd} 205.15n {vdd} {205.15n+edge} 0 225.15n 0
+ {225.15n+edge} {vdd} 230.15n {vdd} {230.15n+edge} 0 250.15n 0 {250.15n+edge} {vdd} 255.15n {vdd}
+ {255.15n+edge} 0 275.15n 0 {275.15n+edge} {vdd} 280.15n {vdd} {280.15n+edge} 0 300.15n 0
+ {300.15n+edge} {vdd} 305.15n {vdd} {305.15n+edge} 0 325.15n 0 {325.15n+edge} {vdd} 330.15n {vdd}
+ {330.15n+edge} 0 350.15n 0 {350.15n+edge} {vdd} 355.15n {vdd} {355.15n+edge} 0 375.15n 0
+ {375.15n+edge} {vdd} 380.15n {vdd} {380.15n+edge} 0 400.15n 0 {400.15n+edge} {vdd} 405.15n {vdd}
+ {405.15n+edge} 0 425.15n 0 {425.15n+edge} {vdd} 430.15n {vdd} {430.15n+edge} 0 450.15n 0
+ {450.15n+edge} {vdd} 455.15n {vdd} {455.15n+edge} 0 475.15n 0 {475.15n+edge} {vdd} 480.15n {vdd}
+ {480.15n+edge} 0 500.15n 0 {500.15n+edge} {vdd} 505.15n {vdd} {505.15n+edge} 0 525.15n 0
+ {525.15n+edge} {vdd} 530.15n {vdd} {530.15n+edge} 0 550.15n 0 {550.15n+edge} {vdd} 555.15n {vdd}
+ {555.15n+edge} 0 575.15n 0 {575.15n+edge} {vdd} 580.15n {vdd} {580.15n+edge} 0)
vloc loc_s 0 0
vcal cal_s 0 0
rinp vinp_s vinp 50
rinn vinn_s vinn 50
rsmp smp_s smp_r 50
rcal cal_s cal_r 50
rhi1 hi1_s hi1_r 50
rlo1 lo1_s lo1_r 50
rhi2 hi2_s hi2_r 50
rlo2 lo2_s lo2_r 50
rhi3 hi3_s hi3_r 50
rlo3 lo3_s lo3_r 50
rhi4 hi4_s hi4_r 50
rlo4 lo4_s lo4_r 50
rhi5 hi5_s hi5_r 50
rlo5 lo5_s lo5_r 50
rhic hic_s hic_r 50
rloc loc_s loc_r 50

* Sequencer outputs: one gate for each control, loading both arrays as in the converter
xsmp smp_r smp vdd 0 seq_strong
xsmpb smp smp_b vdd 0 strong_inv
xcal cal_r cal vdd 0 seq_inv
xcalb cal cal_b vdd 0 seq_out_inv
xhi1 hi1_r hi1 vdd 0 seq_inv
xlo1 lo1_r lo1 vdd 0 seq_inv
xhi2 hi2_r hi2 vdd 0 seq_nand
xlo2 lo2_r lo2 vdd 0 seq_nand
xhi3 hi3_r hi3 vdd 0 seq_nand
xlo3 lo3_r lo3 vdd 0 seq_nand
xhi4 hi4_r hi4 vdd 0 seq_nand
xlo4 lo4_r lo4 vdd 0 seq_nand
xhi5 hi5_r hi5 vdd 0 seq_nand
xlo5 lo5_r lo5 vdd 0 seq_nand
xhic hic_r hic vdd 0 seq_inv
xloc loc_r loc vdd 0 seq_inv

* Device under test: sampler and both arrays
xsampler vinp vinn vcm topp topn smp smp_b cal cal_b vdd 0 sampler
xcdacp topp lo1 hi1 lo2 hi2 lo3 hi3 lo4 hi4 lo5 hi5 loc hic vrefp vcm vrefn vdd 0 cdac
xcdacn topn hi1 lo1 hi2 lo2 hi3 lo3 hi4 lo4 hi5 lo5 hic loc vrefp vcm vrefn vdd 0 cdac

* Comparator input, estimate: preamplifier gate and wire
ccompp topp 0 10f
ccompn topn 0 10f

.control
set num_threads=1
save v(topp) v(topn) v(vinp) v(vinn) v(half) v(vdd) v(hi1) v(hi2) v(hi4) v(xcdacn.xs1.up_b)
+ v(xcdacp.bot1) v(xcdacn.bot1) v(xcdacp.bot2) v(xcdacn.bot2) v(xcdacp.bot3) v(xcdacn.bot3)
+ v(xcdacp.bot4) v(xcdacn.bot4) v(xcdacp.bot5) v(xcdacn.bot5) v(xcdacp.botc) v(xcdacn.botc)
+ @m.xcdacn.xs1.xm1.msky130_fd_pr__pfet_01v8[id] @m.xcdacn.xs1.xm2.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xcdacp.xs1.xm3.msky130_fd_pr__nfet_01v8[id] @m.xcdacp.xs1.xm2.msky130_fd_pr__pfet_01v8_lvt[id]
tran 25p 600n
let lsb = 0.0125
let top = v(topp) - v(topn)

* Mark every single measure, so that one that finds no event is caught below
let unset = 1e30
let t_edge = unset
let top_check = unset
let top_final = unset
let topp_before = unset
let topn_before = unset
let botp_before = unset
let botn_before = unset
let topp_after = unset
let topn_after = unset
let botp_after = unset
let botn_after = unset
let t_edge2 = unset
let top_check2 = unset
let top_final2 = unset
let t_edge3 = unset
let top_check3 = unset
let top_final3 = unset
let t_switch = unset
let t_rise20 = unset
let t_rise80 = unset
let top_track = unset
let in_track = unset
let in_track_n = unset
let held_clean = unset
let held_return = unset
let refp_peak = unset
let refn_peak = unset
let up_make_overlap = unset
let up_break_overlap = unset
let dn_make_overlap = unset
let dn_break_overlap = unset
let up_make_shoot = unset
let up_break_shoot = unset
let dn_make_shoot = unset
let dn_break_shoot = unset

echo "b1 step in frame 1"
meas tran t_edge when v(hi1)=v(half) rise=1
let t_check = t_edge + 2.4e-9
meas tran top_check find top at=$&t_check
meas tran top_final find top at=49.5n

echo "top-plate parasitic from the same step"
meas tran topp_before find v(topp) at=32.5n
meas tran topn_before find v(topn) at=32.5n
meas tran botp_before find v(xcdacp.bot1) at=32.5n
meas tran botn_before find v(xcdacn.bot1) at=32.5n
meas tran topp_after find v(topp) at=49.5n
meas tran topn_after find v(topn) at=49.5n
meas tran botp_after find v(xcdacp.bot1) at=49.5n
meas tran botn_after find v(xcdacn.bot1) at=49.5n

echo "later steps in frame 2, against the value just before the next step"
meas tran t_edge2 when v(hi2)=v(half) rise=1
let t_check2 = t_edge2 + 2.4e-9
meas tran top_check2 find top at=$&t_check2
meas tran top_final2 find top at=67.7n
meas tran t_edge3 when v(hi4)=v(half) rise=1
let t_check3 = t_edge3 + 2.4e-9
meas tran top_check3 find top at=$&t_check3
meas tran top_final3 find top at=75.1n

echo "delay and input edge of the b1 cells"
meas tran t_switch when v(xcdacn.xs1.up_b)=v(half) fall=1
let level20 = 0.2 * v(vdd)[0]
let level80 = 0.8 * v(vdd)[0]
meas tran t_rise20 when v(hi1)=$&level20 rise=1
meas tran t_rise80 when v(hi1)=$&level80 rise=1

echo "SAMPLE return in frame 3"
let bottom_residual = (32 * (v(xcdacp.bot1) - v(xcdacn.bot1)) + 16 * (v(xcdacp.bot2) - v(xcdacn.bot2))
+ + 8 * (v(xcdacp.bot3) - v(xcdacn.bot3)) + 4 * (v(xcdacp.bot4) - v(xcdacn.bot4))
+ + 2 * (v(xcdacp.bot5) - v(xcdacn.bot5)) + (v(xcdacp.botc) - v(xcdacn.botc))) / 63
meas tran bottom_return find bottom_residual at=79.9n
meas tran top_track find top at=79.9n
meas tran in_track find v(vinp) at=79.9n
meas tran in_track_n find v(vinn) at=79.9n
meas tran held_clean find top at=31.5n
meas tran held_return find top at=81.5n

echo "break-before-make of the b1 cells: time and current with both switches above 1 uA"
let i_refp = abs(@m.xcdacn.xs1.xm1.msky130_fd_pr__pfet_01v8[id])
let i_cmn = abs(@m.xcdacn.xs1.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
let i_refn = abs(@m.xcdacp.xs1.xm3.msky130_fd_pr__nfet_01v8[id])
let i_cmp = abs(@m.xcdacp.xs1.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
let both_up = (i_refp gt 1u) * (i_cmn gt 1u)
let both_dn = (i_refn gt 1u) * (i_cmp gt 1u)
let shoot_up = both_up * ((i_refp lt i_cmn) * i_refp + (i_refp ge i_cmn) * i_cmn)
let shoot_dn = both_dn * ((i_refn lt i_cmp) * i_refn + (i_refn ge i_cmp) * i_cmp)
meas tran refp_peak max i_refp from=32n to=40n
meas tran refn_peak max i_refn from=32n to=40n
meas tran up_make_overlap integ both_up from=32n to=40n
meas tran up_break_overlap integ both_up from=50n to=57n
meas tran dn_make_overlap integ both_dn from=32n to=40n
meas tran dn_break_overlap integ both_dn from=50n to=57n
meas tran up_make_shoot max shoot_up from=32n to=40n
meas tran up_break_shoot max shoot_up from=50n to=57n
meas tran dn_make_shoot max shoot_dn from=32n to=40n
meas tran dn_break_shoot max shoot_dn from=50n to=57n

echo "staircase residue: code-centre input, that code's bits on the DAC, residue in C4"
compose codes values 3 9 16 22 28 35 41 48 54 60 67 73 79 86 92 99 105 111 118 124
compose ideal values 1.5 (-0.5) (-1.5) 0.5 (-1.5) 1.5 (-0.5) (-1.5) 0.5 (-1.5) 1.5 (-0.5) 1.5 0.5 (-1.5) 1.5 (-0.5) 1.5 0.5 (-1.5)
let sampled = vector(20)
let residue = vector(20)
let index = 0
while index lt 20
  let t_frame = 100e-9 + 25e-9 * index
  let t_held = t_frame + 6.5e-9
  let t_residue = t_frame + 22.5e-9
  let value = unset
  meas tran value find top at=$&t_held
  let sampled[index] = value
  let value = unset
  meas tran value find top at=$&t_residue
  let residue[index] = value
  let index = index + 1
end

* Stop without figures if any measure found no event
let missing = 0
foreach name t_edge top_check top_final topp_before topn_before botp_before botn_before topp_after topn_after botp_after botn_after t_edge2 top_check2 top_final2 t_edge3 top_check3 top_final3 t_switch t_rise20 t_rise80 bottom_return top_track in_track in_track_n held_clean held_return refp_peak refn_peak up_make_overlap up_break_overlap dn_make_overlap dn_break_overlap up_make_shoot up_break_shoot dn_make_shoot dn_break_shoot
  if $name eq unset
    echo "error: measure $name found no event"
    let missing = missing + 1
  end
end
if vecmax(sampled) eq unset
  echo "error: a sampled staircase value was not found"
  let missing = missing + 1
end
if vecmax(residue) eq unset
  echo "error: a staircase residue was not found"
  let missing = missing + 1
end
* The overlap figures mean nothing unless the switch currents were probed
if refp_peak lt 10u
  echo "error: no current seen in the vrefp switch of the b1 cells"
  let missing = missing + 1
end
if refn_peak lt 10u
  echo "error: no current seen in the vrefn switch of the b1 cells"
  let missing = missing + 1
end
if missing gt 0
  quit 1
end

let b1_step_error_lsb = (top_check - top_final) / lsb
print b1_step_error_lsb

let bottom_step = (botp_after - botp_before) - (botn_after - botn_before)
let top_step = (topp_after - topp_before) - (topn_after - topn_before)
let cp_ratio = (32 / 63) * bottom_step / top_step - 1
let cp_pct = 100 * cp_ratio
let vr_needed_v = 0.7875 * (1 + cp_ratio)
print cp_pct vr_needed_v

let c2_step_error_lsb = (top_check2 - top_final2) / lsb
let c3_step_error_lsb = (top_check3 - top_final3) / lsb
print c2_step_error_lsb c3_step_error_lsb

let b1_switch_delay_ps = 1e12 * (t_switch - t_edge)
let b1_input_rise_ps = 1e12 * (t_rise80 - t_rise20)
print b1_switch_delay_ps b1_input_rise_ps

let return_bottom_error_lsb = bottom_return / lsb
let return_top_error_lsb = (top_track - (in_track - in_track_n)) / lsb
let return_sample_error_lsb = (held_return - held_clean) / lsb
print return_bottom_error_lsb return_top_error_lsb return_sample_error_lsb

let up_make_overlap_ps = 1e12 * up_make_overlap
let up_break_overlap_ps = 1e12 * up_break_overlap
let dn_make_overlap_ps = 1e12 * dn_make_overlap
let dn_break_overlap_ps = 1e12 * dn_break_overlap
compose shoots values $&up_make_shoot $&up_break_shoot $&dn_make_shoot $&dn_break_shoot
let shoot_through_ua = 1e6 * vecmax(shoots)
let b1_refp_peak_ma = 1e3 * refp_peak
let b1_refn_peak_ma = 1e3 * refn_peak
print up_make_overlap_ps up_break_overlap_ps dn_make_overlap_ps dn_break_overlap_ps shoot_through_ua
print b1_refp_peak_ma b1_refn_peak_ma

* Scale every DAC step so that the b1 step is exactly 32 LSB, as the converter's reference is set,
* then compare each residue with its code's ideal
let scale = 32 * lsb / (held_clean - top_final)
let corrected = sampled * (1 - scale) + scale * residue
let residue_error = corrected / lsb - ideal
let index = 0
while index lt 20
  let code = codes[index]
  let code_error = residue_error[index]
  echo "code $&code: residue error $&code_error LSB"
  let index = index + 1
end
let stair_residue_max_lsb = vecmax(abs(residue_error))
let stair_reference_scale = scale
print stair_residue_max_lsb stair_reference_scale
.endc
.end
