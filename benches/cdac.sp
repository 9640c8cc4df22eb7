* cdac bench: DAC settling, SAMPLE return, top-plate parasitic, gain with the fixed reference,
* break-before-make and staircase residue
.include ../spice/cdac.spice
.include reference.spice

* bench models of the sequencer's last gates: an inverter (hi1, lo1, hic, loc) or a NAND2 (the rest),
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

* supplies and references
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
vcm_src vcm_s 0 0.9
rcm vcm_s vcm 5
vrefp_src vrefp_s 0 {0.9+vr/2}
rrefp vrefp_s vrefp 5
vrefn_src vrefn_s 0 {0.9-vr/2}
rrefn vrefn_s vrefn 5

* frames of SAMPLE and C1 to C4, each input set 5 ns before its SAMPLE. The DAC moves 0.1 ns after
* a clock fall and every cap returns to vcm 0.1 ns into the next SAMPLE. hi moves the residue down.
*   0, 1   zero input, no DAC move: the clean held value
*   2      b1 step after C1
*   3      b2 and b3 steps after C2
*   4      b4, b5 and calibration cap steps after C3
*   5      every cap away in C1 to C3, back to vcm in the SAMPLE of frame 6
*   6      zero input after that return
*   7, 8   +0.4 and -0.4 V, no DAC move: the sampler's gain over the b1 span
*   9-11   -0.8, +0.8 and 0 V, b3 moves both top plates toward mid-rail after C2: Cp
*   12-31  one staircase code each (codes 3 to 124) at its code centre, with that code's bits
vinp_src vinp_s 0 pwl(0n 0.9 170.2n 0.9 170.25n 1.100000 195.2n 1.100000 195.25n 0.700000 220.2n 0.700000 220.25n 0.500000
+ 245.2n 0.500000 245.25n 1.300000 270.2n 1.300000 270.25n 0.900000 295.2n 0.900000 295.25n 0.521875
+ 320.2n 0.521875 320.25n 0.559375 345.2n 0.559375 345.25n 0.603125 370.2n 0.603125 370.25n 0.640625
+ 395.2n 0.640625 395.25n 0.678125 420.2n 0.678125 420.25n 0.721875 445.2n 0.721875 445.25n 0.759375
+ 470.2n 0.759375 470.25n 0.803125 495.2n 0.803125 495.25n 0.840625 520.2n 0.840625 520.25n 0.878125
+ 545.2n 0.878125 545.25n 0.921875 570.2n 0.921875 570.25n 0.959375 595.2n 0.959375 595.25n 0.996875
+ 620.2n 0.996875 620.25n 1.040625 645.2n 1.040625 645.25n 1.078125 670.2n 1.078125 670.25n 1.121875
+ 695.2n 1.121875 695.25n 1.159375 720.2n 1.159375 720.25n 1.196875 745.2n 1.196875 745.25n 1.240625
+ 770.2n 1.240625 770.25n 1.278125)
vinn_src vinn_s 0 pwl(0n 0.9 170.2n 0.9 170.25n 0.700000 195.2n 0.700000 195.25n 1.100000 220.2n 1.100000 220.25n 1.300000
+ 245.2n 1.300000 245.25n 0.500000 270.2n 0.500000 270.25n 0.900000 295.2n 0.900000 295.25n 1.278125
+ 320.2n 1.278125 320.25n 1.240625 345.2n 1.240625 345.25n 1.196875 370.2n 1.196875 370.25n 1.159375
+ 395.2n 1.159375 395.25n 1.121875 420.2n 1.121875 420.25n 1.078125 445.2n 1.078125 445.25n 1.040625
+ 470.2n 1.040625 470.25n 0.996875 495.2n 0.996875 495.25n 0.959375 520.2n 0.959375 520.25n 0.921875
+ 545.2n 0.921875 545.25n 0.878125 570.2n 0.878125 570.25n 0.840625 595.2n 0.840625 595.25n 0.803125
+ 620.2n 0.803125 620.25n 0.759375 645.2n 0.759375 645.25n 0.721875 670.2n 0.721875 670.25n 0.678125
+ 695.2n 0.678125 695.25n 0.640625 720.2n 0.640625 720.25n 0.603125 745.2n 0.603125 745.25n 0.559375
+ 770.2n 0.559375 770.25n 0.521875)
rinp vinp_s vinp 50
rinn vinn_s vinn 50

vclk clk_s 0 pulse(0 {vdd} 0.2n 50p 50p 2.45n 5.0n)
vtrack track_s 0 pwl(0n 0 0.2n 0 0.25n {vdd} 5.2n {vdd} 5.25n 0 25.2n 0 25.25n {vdd} 30.2n {vdd} 30.25n 0 50.2n 0
+ 50.25n {vdd} 55.2n {vdd} 55.25n 0 75.2n 0 75.25n {vdd} 80.2n {vdd} 80.25n 0 100.2n 0 100.25n {vdd}
+ 105.2n {vdd} 105.25n 0 125.2n 0 125.25n {vdd} 130.2n {vdd} 130.25n 0 150.2n 0 150.25n {vdd}
+ 155.2n {vdd} 155.25n 0 175.2n 0 175.25n {vdd} 180.2n {vdd} 180.25n 0 200.2n 0 200.25n {vdd}
+ 205.2n {vdd} 205.25n 0 225.2n 0 225.25n {vdd} 230.2n {vdd} 230.25n 0 250.2n 0 250.25n {vdd}
+ 255.2n {vdd} 255.25n 0 275.2n 0 275.25n {vdd} 280.2n {vdd} 280.25n 0 300.2n 0 300.25n {vdd}
+ 305.2n {vdd} 305.25n 0 325.2n 0 325.25n {vdd} 330.2n {vdd} 330.25n 0 350.2n 0 350.25n {vdd}
+ 355.2n {vdd} 355.25n 0 375.2n 0 375.25n {vdd} 380.2n {vdd} 380.25n 0 400.2n 0 400.25n {vdd}
+ 405.2n {vdd} 405.25n 0 425.2n 0 425.25n {vdd} 430.2n {vdd} 430.25n 0 450.2n 0 450.25n {vdd}
+ 455.2n {vdd} 455.25n 0 475.2n 0 475.25n {vdd} 480.2n {vdd} 480.25n 0 500.2n 0 500.25n {vdd}
+ 505.2n {vdd} 505.25n 0 525.2n 0 525.25n {vdd} 530.2n {vdd} 530.25n 0 550.2n 0 550.25n {vdd}
+ 555.2n {vdd} 555.25n 0 575.2n 0 575.25n {vdd} 580.2n {vdd} 580.25n 0 600.2n 0 600.25n {vdd}
+ 605.2n {vdd} 605.25n 0 625.2n 0 625.25n {vdd} 630.2n {vdd} 630.25n 0 650.2n 0 650.25n {vdd}
+ 655.2n {vdd} 655.25n 0 675.2n 0 675.25n {vdd} 680.2n {vdd} 680.25n 0 700.2n 0 700.25n {vdd}
+ 705.2n {vdd} 705.25n 0 725.2n 0 725.25n {vdd} 730.2n {vdd} 730.25n 0 750.2n 0 750.25n {vdd}
+ 755.2n {vdd} 755.25n 0 775.2n 0 775.25n {vdd} 780.2n {vdd} 780.25n 0)
vcal cal_s 0 0
vhi1 hi1_s 0 pwl(0n 0 57.8n 0 57.85n {vdd} 75.3n {vdd} 75.35n 0 132.8n 0 132.85n {vdd} 150.3n {vdd} 150.35n 0 557.8n 0
+ 557.85n {vdd} 575.3n {vdd} 575.35n 0 582.8n 0 582.85n {vdd} 600.3n {vdd} 600.35n 0 607.8n 0
+ 607.85n {vdd} 625.3n {vdd} 625.35n 0 632.8n 0 632.85n {vdd} 650.3n {vdd} 650.35n 0 657.8n 0
+ 657.85n {vdd} 675.3n {vdd} 675.35n 0 682.8n 0 682.85n {vdd} 700.3n {vdd} 700.35n 0 707.8n 0
+ 707.85n {vdd} 725.3n {vdd} 725.35n 0 732.8n 0 732.85n {vdd} 750.3n {vdd} 750.35n 0 757.8n 0
+ 757.85n {vdd} 775.3n {vdd} 775.35n 0 782.8n 0 782.85n {vdd} 800.3n {vdd} 800.35n 0)
vlo1 lo1_s 0 pwl(0n 0 307.8n 0 307.85n {vdd} 325.3n {vdd} 325.35n 0 332.8n 0 332.85n {vdd} 350.3n {vdd} 350.35n 0
+ 357.8n 0 357.85n {vdd} 375.3n {vdd} 375.35n 0 382.8n 0 382.85n {vdd} 400.3n {vdd} 400.35n 0 407.8n 0
+ 407.85n {vdd} 425.3n {vdd} 425.35n 0 432.8n 0 432.85n {vdd} 450.3n {vdd} 450.35n 0 457.8n 0
+ 457.85n {vdd} 475.3n {vdd} 475.35n 0 482.8n 0 482.85n {vdd} 500.3n {vdd} 500.35n 0 507.8n 0
+ 507.85n {vdd} 525.3n {vdd} 525.35n 0 532.8n 0 532.85n {vdd} 550.3n {vdd} 550.35n 0)
vhi2 hi2_s 0 pwl(0n 0 87.8n 0 87.85n {vdd} 100.3n {vdd} 100.35n 0 137.8n 0 137.85n {vdd} 150.3n {vdd} 150.35n 0
+ 437.8n 0 437.85n {vdd} 450.3n {vdd} 450.35n 0 462.8n 0 462.85n {vdd} 475.3n {vdd} 475.35n 0 487.8n 0
+ 487.85n {vdd} 500.3n {vdd} 500.35n 0 512.8n 0 512.85n {vdd} 525.3n {vdd} 525.35n 0 537.8n 0
+ 537.85n {vdd} 550.3n {vdd} 550.35n 0 687.8n 0 687.85n {vdd} 700.3n {vdd} 700.35n 0 712.8n 0
+ 712.85n {vdd} 725.3n {vdd} 725.35n 0 737.8n 0 737.85n {vdd} 750.3n {vdd} 750.35n 0 762.8n 0
+ 762.85n {vdd} 775.3n {vdd} 775.35n 0 787.8n 0 787.85n {vdd} 800.3n {vdd} 800.35n 0)
vlo2 lo2_s 0 pwl(0n 0 312.8n 0 312.85n {vdd} 325.3n {vdd} 325.35n 0 337.8n 0 337.85n {vdd} 350.3n {vdd} 350.35n 0
+ 362.8n 0 362.85n {vdd} 375.3n {vdd} 375.35n 0 387.8n 0 387.85n {vdd} 400.3n {vdd} 400.35n 0 412.8n 0
+ 412.85n {vdd} 425.3n {vdd} 425.35n 0 562.8n 0 562.85n {vdd} 575.3n {vdd} 575.35n 0 587.8n 0
+ 587.85n {vdd} 600.3n {vdd} 600.35n 0 612.8n 0 612.85n {vdd} 625.3n {vdd} 625.35n 0 637.8n 0
+ 637.85n {vdd} 650.3n {vdd} 650.35n 0 662.8n 0 662.85n {vdd} 675.3n {vdd} 675.35n 0)
vhi3 hi3_s 0 pwl(0n 0 87.8n 0 87.85n {vdd} 100.3n {vdd} 100.35n 0 137.8n 0 137.85n {vdd} 150.3n {vdd} 150.35n 0
+ 262.8n 0 262.85n {vdd} 275.3n {vdd} 275.35n 0 287.8n 0 287.85n {vdd} 300.3n {vdd} 300.35n 0 362.8n 0
+ 362.85n {vdd} 375.3n {vdd} 375.35n 0 387.8n 0 387.85n {vdd} 400.3n {vdd} 400.35n 0 412.8n 0
+ 412.85n {vdd} 425.3n {vdd} 425.35n 0 487.8n 0 487.85n {vdd} 500.3n {vdd} 500.35n 0 512.8n 0
+ 512.85n {vdd} 525.3n {vdd} 525.35n 0 537.8n 0 537.85n {vdd} 550.3n {vdd} 550.35n 0 637.8n 0
+ 637.85n {vdd} 650.3n {vdd} 650.35n 0 662.8n 0 662.85n {vdd} 675.3n {vdd} 675.35n 0 762.8n 0
+ 762.85n {vdd} 775.3n {vdd} 775.35n 0 787.8n 0 787.85n {vdd} 800.3n {vdd} 800.35n 0)
vlo3 lo3_s 0 pwl(0n 0 237.8n 0 237.85n {vdd} 250.3n {vdd} 250.35n 0 312.8n 0 312.85n {vdd} 325.3n {vdd} 325.35n 0
+ 337.8n 0 337.85n {vdd} 350.3n {vdd} 350.35n 0 437.8n 0 437.85n {vdd} 450.3n {vdd} 450.35n 0 462.8n 0
+ 462.85n {vdd} 475.3n {vdd} 475.35n 0 562.8n 0 562.85n {vdd} 575.3n {vdd} 575.35n 0 587.8n 0
+ 587.85n {vdd} 600.3n {vdd} 600.35n 0 612.8n 0 612.85n {vdd} 625.3n {vdd} 625.35n 0 687.8n 0
+ 687.85n {vdd} 700.3n {vdd} 700.35n 0 712.8n 0 712.85n {vdd} 725.3n {vdd} 725.35n 0 737.8n 0
+ 737.85n {vdd} 750.3n {vdd} 750.35n 0)
vhi4 hi4_s 0 pwl(0n 0 117.8n 0 117.85n {vdd} 125.3n {vdd} 125.35n 0 142.8n 0 142.85n {vdd} 150.3n {vdd} 150.35n 0
+ 342.8n 0 342.85n {vdd} 350.3n {vdd} 350.35n 0 417.8n 0 417.85n {vdd} 425.3n {vdd} 425.35n 0 467.8n 0
+ 467.85n {vdd} 475.3n {vdd} 475.35n 0 542.8n 0 542.85n {vdd} 550.3n {vdd} 550.35n 0 592.8n 0
+ 592.85n {vdd} 600.3n {vdd} 600.35n 0 617.8n 0 617.85n {vdd} 625.3n {vdd} 625.35n 0 667.8n 0
+ 667.85n {vdd} 675.3n {vdd} 675.35n 0 717.8n 0 717.85n {vdd} 725.3n {vdd} 725.35n 0 742.8n 0
+ 742.85n {vdd} 750.3n {vdd} 750.35n 0 792.8n 0 792.85n {vdd} 800.3n {vdd} 800.35n 0)
vlo4 lo4_s 0 pwl(0n 0 317.8n 0 317.85n {vdd} 325.3n {vdd} 325.35n 0 367.8n 0 367.85n {vdd} 375.3n {vdd} 375.35n 0
+ 392.8n 0 392.85n {vdd} 400.3n {vdd} 400.35n 0 442.8n 0 442.85n {vdd} 450.3n {vdd} 450.35n 0 492.8n 0
+ 492.85n {vdd} 500.3n {vdd} 500.35n 0 517.8n 0 517.85n {vdd} 525.3n {vdd} 525.35n 0 567.8n 0
+ 567.85n {vdd} 575.3n {vdd} 575.35n 0 642.8n 0 642.85n {vdd} 650.3n {vdd} 650.35n 0 692.8n 0
+ 692.85n {vdd} 700.3n {vdd} 700.35n 0 767.8n 0 767.85n {vdd} 775.3n {vdd} 775.35n 0)
vhi5 hi5_s 0 pwl(0n 0 117.8n 0 117.85n {vdd} 125.3n {vdd} 125.35n 0 142.8n 0 142.85n {vdd} 150.3n {vdd} 150.35n 0
+ 392.8n 0 392.85n {vdd} 400.3n {vdd} 400.35n 0 417.8n 0 417.85n {vdd} 425.3n {vdd} 425.35n 0 517.8n 0
+ 517.85n {vdd} 525.3n {vdd} 525.35n 0 542.8n 0 542.85n {vdd} 550.3n {vdd} 550.35n 0 617.8n 0
+ 617.85n {vdd} 625.3n {vdd} 625.35n 0 642.8n 0 642.85n {vdd} 650.3n {vdd} 650.35n 0 667.8n 0
+ 667.85n {vdd} 675.3n {vdd} 675.35n 0 742.8n 0 742.85n {vdd} 750.3n {vdd} 750.35n 0 767.8n 0
+ 767.85n {vdd} 775.3n {vdd} 775.35n 0 792.8n 0 792.85n {vdd} 800.3n {vdd} 800.35n 0)
vlo5 lo5_s 0 pwl(0n 0 317.8n 0 317.85n {vdd} 325.3n {vdd} 325.35n 0 342.8n 0 342.85n {vdd} 350.3n {vdd} 350.35n 0
+ 367.8n 0 367.85n {vdd} 375.3n {vdd} 375.35n 0 442.8n 0 442.85n {vdd} 450.3n {vdd} 450.35n 0 467.8n 0
+ 467.85n {vdd} 475.3n {vdd} 475.35n 0 492.8n 0 492.85n {vdd} 500.3n {vdd} 500.35n 0 567.8n 0
+ 567.85n {vdd} 575.3n {vdd} 575.35n 0 592.8n 0 592.85n {vdd} 600.3n {vdd} 600.35n 0 692.8n 0
+ 692.85n {vdd} 700.3n {vdd} 700.35n 0 717.8n 0 717.85n {vdd} 725.3n {vdd} 725.35n 0)
vhic hic_s 0 pwl(0n 0 117.8n 0 117.85n {vdd} 125.3n {vdd} 125.35n 0 142.8n 0 142.85n {vdd} 150.3n {vdd} 150.35n 0)
vloc loc_s 0 0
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

* sampler and comparator control as the sequencer builds it: track through an inv4 to smp_b,
* another inv4 to smp, and clkc = clk and smp_b through a NAND2 and an inv4
rclk clk_s clk 50
rtrack track_s track 50
xtrack track smp_b vdd 0 inv4
xsmp smp_b smp vdd 0 inv4
xcc clk smp_b clkc_b vdd 0 nand2
xcd clkc_b clkc vdd 0 inv4

* cal select from minimum inverters
rcal cal_s cal_in 50
xcal1 cal_in cal_b vdd 0 inv
xcal2 cal_b cal vdd 0 inv

* DAC controls: one gate each, loading both arrays as in the converter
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

* device under test: sampler, both arrays and the comparator
xsampler vinp vinn vcm topp topn smp smp_b cal cal_b vdd 0 sampler
xcdacp topp lo1 hi1 lo2 hi2 lo3 hi3 lo4 hi4 lo5 hi5 loc hic vrefp vcm vrefn vdd 0 cdac
xcdacn topn hi1 lo1 hi2 lo2 hi3 lo3 hi4 lo4 hi5 lo5 hic loc vrefp vcm vrefn vdd 0 cdac

* comparator on the top plates, with the core's clkc wire and the sequencer's input gates as loads
xcmp topp topn clkc outp outn valid vdd 0 comparator
cwire_clkc clkc 0 8f
xloadp outp outp_b vdd 0 inv
xloadn outn outn_b vdd 0 inv
xloadv valid vdd valid_b vdd 0 nand2

.control
set num_threads=1
save v(topp) v(topn) v(vinp) v(vinn) v(half) v(vdd) v(vrefp_s) v(vrefn_s) v(hi1) v(xcdacn.xs1.up_b)
+ v(xcdacp.bot1) v(xcdacn.bot1) v(xcdacp.bot2) v(xcdacn.bot2) v(xcdacp.bot3) v(xcdacn.bot3)
+ v(xcdacp.bot4) v(xcdacn.bot4) v(xcdacp.bot5) v(xcdacn.bot5) v(xcdacp.botc) v(xcdacn.botc)
+ @m.xcdacn.xs1.xm1.msky130_fd_pr__pfet_01v8[id] @m.xcdacn.xs1.xm2.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xcdacp.xs1.xm3.msky130_fd_pr__nfet_01v8[id] @m.xcdacp.xs1.xm2.msky130_fd_pr__pfet_01v8_lvt[id]
tran 10p 800.5n
let lsb = 0.0125
let top = v(topp) - v(topn)
let pins = v(vinp) - v(vinn)

* mark every measure, so that one that finds no event is caught below
let unset = 1e30
let level20 = 0.2 * v(vdd)[0]
let level80 = 0.8 * v(vdd)[0]
let bottom_residual = (32 * (v(xcdacp.bot1) - v(xcdacn.bot1)) + 16 * (v(xcdacp.bot2) - v(xcdacn.bot2))
+ + 8 * (v(xcdacp.bot3) - v(xcdacn.bot3)) + 4 * (v(xcdacp.bot4) - v(xcdacn.bot4))
+ + 2 * (v(xcdacp.bot5) - v(xcdacn.bot5)) + (v(xcdacp.botc) - v(xcdacn.botc))) / 63
let i_refp = abs(@m.xcdacn.xs1.xm1.msky130_fd_pr__pfet_01v8[id])
let i_cmn = abs(@m.xcdacn.xs1.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
let i_refn = abs(@m.xcdacp.xs1.xm3.msky130_fd_pr__nfet_01v8[id])
let i_cmp = abs(@m.xcdacp.xs1.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
let both_up = (i_refp gt 1u) * (i_cmn gt 1u)
let both_dn = (i_refn gt 1u) * (i_cmp gt 1u)
let shoot_up = both_up * ((i_refp lt i_cmn) * i_refp + (i_refp ge i_cmn) * i_cmn)
let shoot_dn = both_dn * ((i_refn lt i_cmp) * i_refn + (i_refn ge i_cmp) * i_cmp)
echo "clean held value and b1 step, zero input, read with the comparator in reset"
let held_clean = unset
meas tran held_clean find top at=35.00n
let held_late = unset
meas tran held_late find top at=50.00n
let top_b1 = unset
meas tran top_b1 find top at=60.00n
let top_b1_final = unset
meas tran top_b1_final find top at=75.00n
let t_edge = unset
meas tran t_edge when v(hi1)=v(half) rise=1
let t_switch = unset
meas tran t_switch when v(xcdacn.xs1.up_b)=v(half) fall=1
let t_rise20 = unset
meas tran t_rise20 when v(hi1)=$&level20 rise=1
let t_rise80 = unset
meas tran t_rise80 when v(hi1)=$&level80 rise=1
echo "b2 and b3 step after C2, b4, b5 and calibration cap step after C3"
let top_c2 = unset
meas tran top_c2 find top at=90.00n
let top_c2_final = unset
meas tran top_c2_final find top at=100.00n
let top_c3 = unset
meas tran top_c3 find top at=120.00n
let top_c3_final = unset
meas tran top_c3_final find top at=125.00n
echo "SAMPLE return in frame 6, 4.9 ns into SAMPLE"
let bottom_return = unset
meas tran bottom_return find bottom_residual at=155.10n
let top_track = unset
meas tran top_track find top at=155.10n
let pins_track = unset
meas tran pins_track find pins at=155.10n
let held_return = unset
meas tran held_return find top at=160.00n
echo "sampler gain over the b1 span"
let pins_p4 = unset
meas tran pins_p4 find pins at=180.10n
let held_p4 = unset
meas tran held_p4 find top at=185.00n
let pins_m4 = unset
meas tran pins_m4 find pins at=205.10n
let held_m4 = unset
meas tran held_m4 find top at=210.00n
echo "Cp from the b3 step after C2, each side"
let tb_m8_p = unset
meas tran tb_m8_p find v(topp) at=235.00n
let ta_m8_p = unset
meas tran ta_m8_p find v(topp) at=240.00n
let bb_m8_p = unset
meas tran bb_m8_p find v(xcdacp.bot3) at=235.00n
let ba_m8_p = unset
meas tran ba_m8_p find v(xcdacp.bot3) at=240.00n
let tb_m8_n = unset
meas tran tb_m8_n find v(topn) at=235.00n
let ta_m8_n = unset
meas tran ta_m8_n find v(topn) at=240.00n
let bb_m8_n = unset
meas tran bb_m8_n find v(xcdacn.bot3) at=235.00n
let ba_m8_n = unset
meas tran ba_m8_n find v(xcdacn.bot3) at=240.00n
let tb_p8_p = unset
meas tran tb_p8_p find v(topp) at=260.00n
let ta_p8_p = unset
meas tran ta_p8_p find v(topp) at=265.00n
let bb_p8_p = unset
meas tran bb_p8_p find v(xcdacp.bot3) at=260.00n
let ba_p8_p = unset
meas tran ba_p8_p find v(xcdacp.bot3) at=265.00n
let tb_p8_n = unset
meas tran tb_p8_n find v(topn) at=260.00n
let ta_p8_n = unset
meas tran ta_p8_n find v(topn) at=265.00n
let bb_p8_n = unset
meas tran bb_p8_n find v(xcdacn.bot3) at=260.00n
let ba_p8_n = unset
meas tran ba_p8_n find v(xcdacn.bot3) at=265.00n
let tb_z_p = unset
meas tran tb_z_p find v(topp) at=285.00n
let ta_z_p = unset
meas tran ta_z_p find v(topp) at=290.00n
let bb_z_p = unset
meas tran bb_z_p find v(xcdacp.bot3) at=285.00n
let ba_z_p = unset
meas tran ba_z_p find v(xcdacp.bot3) at=290.00n
let tb_z_n = unset
meas tran tb_z_n find v(topn) at=285.00n
let ta_z_n = unset
meas tran ta_z_n find v(topn) at=290.00n
let bb_z_n = unset
meas tran bb_z_n find v(xcdacn.bot3) at=285.00n
let ba_z_n = unset
meas tran ba_z_n find v(xcdacn.bot3) at=290.00n
echo "break-before-make of the b1 cells: time and current with both switches above 1 uA"
let refp_peak = unset
meas tran refp_peak max i_refp from=57.70n to=60.00n
let refn_peak = unset
meas tran refn_peak max i_refn from=57.70n to=60.00n
let up_make_overlap = unset
meas tran up_make_overlap integ both_up from=57.70n to=60.00n
let up_break_overlap = unset
meas tran up_break_overlap integ both_up from=75.20n to=77.70n
let dn_make_overlap = unset
meas tran dn_make_overlap integ both_dn from=57.70n to=60.00n
let dn_break_overlap = unset
meas tran dn_break_overlap integ both_dn from=75.20n to=77.70n
let up_make_shoot = unset
meas tran up_make_shoot max shoot_up from=57.70n to=60.00n
let up_break_shoot = unset
meas tran up_break_shoot max shoot_up from=75.20n to=77.70n
let dn_make_shoot = unset
meas tran dn_make_shoot max shoot_dn from=57.70n to=60.00n
let dn_break_shoot = unset
meas tran dn_break_shoot max shoot_dn from=75.20n to=77.70n

echo "staircase: code-centre input, that code's bits on the DAC, residue in C4 with the fixed reference"
compose codes values 3 9 16 22 28 35 41 48 54 60 67 73 79 86 92 99 105 111 118 124
compose ideal values 1.5 (-0.5) (-1.5) 0.5 (-1.5) 1.5 (-0.5) (-1.5) 0.5 (-1.5) 1.5 (-0.5) 1.5 0.5 (-1.5) 1.5 (-0.5) 1.5 0.5 (-1.5)
let residue = vector(20)
let index = 0
while index lt 20
  let t_residue = 3.2500e-07 + 2.5000e-08 * index
  let value = unset
  meas tran value find top at=$&t_residue
  let residue[index] = value
  let index = index + 1
end

* stop without figures if any measure found no event
let missing = 0
foreach name held_clean held_late top_b1 top_b1_final t_edge t_switch t_rise20 t_rise80 top_c2 top_c2_final top_c3 top_c3_final bottom_return top_track pins_track held_return pins_p4 held_p4 pins_m4 held_m4 tb_m8_p ta_m8_p bb_m8_p ba_m8_p tb_m8_n ta_m8_n bb_m8_n ba_m8_n tb_p8_p ta_p8_p bb_p8_p ba_p8_p tb_p8_n ta_p8_n bb_p8_n ba_p8_n tb_z_p ta_z_p bb_z_p ba_z_p tb_z_n ta_z_n bb_z_n ba_z_n refp_peak refn_peak up_make_overlap up_break_overlap dn_make_overlap dn_break_overlap up_make_shoot up_break_shoot dn_make_shoot dn_break_shoot
  if $name eq unset
    echo "error: measure $name found no event"
    let missing = missing + 1
  end
end
if vecmax(residue) eq unset
  echo "error: a staircase residue was not found"
  let missing = missing + 1
end
* the overlap figures mean nothing unless the switch currents were probed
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

* b1 step in LSB of input: the top-plate step over the sampler's gain across the b1 span
let sampler_gain = (held_p4 - held_m4) / (pins_p4 - pins_m4)
let b1_step_top_lsb = (held_clean - top_b1) / lsb
let b1_step_lsb = b1_step_top_lsb / sampler_gain
let conv_gain_rel_tt_pct = 100 * (32 / b1_step_lsb - 1)
let vr_for_32_lsb = (v(vrefp_s)[0] - v(vrefn_s)[0]) * 32 / b1_step_lsb
print sampler_gain b1_step_top_lsb b1_step_lsb conv_gain_rel_tt_pct vr_for_32_lsb

let cp_m8_p = (8 / 63) * (ba_m8_p - bb_m8_p) / (ta_m8_p - tb_m8_p) - 1
let cp_m8_n = (8 / 63) * (ba_m8_n - bb_m8_n) / (ta_m8_n - tb_m8_n) - 1
let cp_p8_p = (8 / 63) * (ba_p8_p - bb_p8_p) / (ta_p8_p - tb_p8_p) - 1
let cp_p8_n = (8 / 63) * (ba_p8_n - bb_p8_n) / (ta_p8_n - tb_p8_n) - 1
let cp_z_p = (8 / 63) * (ba_z_p - bb_z_p) / (ta_z_p - tb_z_p) - 1
let cp_z_n = (8 / 63) * (ba_z_n - bb_z_n) / (ta_z_n - tb_z_n) - 1
let cp_0v5_pct = 50 * (cp_m8_p + cp_p8_n)
let cp_0v9_pct = 50 * (cp_z_p + cp_z_n)
let cp_1v3_pct = 50 * (cp_m8_n + cp_p8_p)
let cp_low_change_pct = 100 * (cp_0v5_pct / cp_0v9_pct - 1)
let cp_high_change_pct = 100 * (cp_1v3_pct / cp_0v9_pct - 1)
print cp_0v5_pct cp_0v9_pct cp_1v3_pct cp_low_change_pct cp_high_change_pct

let held_drift_lsb = (held_late - held_clean) / lsb
let b1_step_error_lsb = (top_b1 - top_b1_final) / lsb
let c2_step_error_lsb = (top_c2 - top_c2_final) / lsb
let c3_step_error_lsb = (top_c3 - top_c3_final) / lsb
print held_drift_lsb b1_step_error_lsb c2_step_error_lsb c3_step_error_lsb

let return_bottom_error_lsb = bottom_return / lsb
let return_top_error_lsb = (top_track - pins_track) / lsb
let return_sample_error_lsb = (held_return - held_clean) / lsb
print return_bottom_error_lsb return_top_error_lsb return_sample_error_lsb

let b1_switch_delay_ps = 1e12 * (t_switch - t_edge)
let b1_input_rise_ps = 1e12 * (t_rise80 - t_rise20)
print b1_switch_delay_ps b1_input_rise_ps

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

* residue error of each code: the top-plate residue in LSB less the ideal, no scaling
let residue_error = residue / lsb - ideal
let index = 0
while index lt 20
  let code = codes[index]
  let code_error = residue_error[index]
  echo "code $&code: residue error $&code_error LSB"
  let index = index + 1
end
let stair_residue_max_lsb = vecmax(abs(residue_error))
print stair_residue_max_lsb
.endc
.end
