* SAR sequencer

.subckt sar_seq clk rst_n outp outn valid g cal_en cal_pol
+ dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc clkc smp smp_b cal cal_b
+ hi1 lo1 hi2 lo2 hi3 lo3 hi4 lo4 hi5 lo5 hic loc
+ step1_b step2 step2_b step3_b ckb vdd vss

* clock buffer
xck1 clk ckn vdd vss inv4
xck2 ckn ckb vdd vss inv4

* master clock, low phase after the comparator clock has fallen
* The masters set the DAC steps, so opening them two gates late lets a sign taken at the end of the
* window reach the bit latches before the DAC moves.
xmo clk clkc mopen vdd vss nor2
xmob mopen mopen_b vdd vss inv

* divide-by-five counter: SAMPLE 000, C1 100, C2 110, C3 111, C4 011
* Each master node holds the complement of the next state from the falling edge on. Reset forces
* q1 and q3 low at the next clock edge, so one edge in reset is enough whatever the dynamic nodes
* held at power-up: the state is then SAMPLE, or 010, which also goes to C1.
xm1 q3b rst_n m1 mopen mopen_b vdd vss cnand2
xs1 m1 q1 ckb ckn vdd vss cinv
xm2 q1 step1_b mopen mopen_b vdd vss cinv
xs2 step1_b q2 ckb ckn vdd vss cinv
xm3 q1 q2 rst_n step2_b mopen mopen_b vdd vss cnand3
xs3 step2_b q3 ckb ckn vdd vss cinv
xq1b q1 q1b vdd vss inv
xq2b q2 q2b vdd vss inv
xq3b q3 q3b vdd vss inv

* DAC steps, each from the fall of C1, C2 or C3 to the fall of C4
xa1 step1_b a1 vdd vss inv
xa2 step2_b step2 vdd vss inv
xa3 m1 step2 step3_b vdd vss nand2

* next cycle is SAMPLE
xns m1 step1_b next_b vdd vss nand2
xnsi next_b next vdd vss inv

* end of conversion
xeoc q1 q2 eoc vdd vss nor2

* sampler control: tracks from the fall of C4, opened at the start of C1 by the clock edge itself
xtr clk next_b q1 track vdd vss aoi21
xsb track smp_b vdd vss inv8
xsp smp_b smp vdd vss inv4

* comparator clock, never before the sampler has opened
* In C1 it waits for smp_b four gates later, because the sampler's own gates release the top plates
* one and two stages after smp_b, and the comparator must start 0.1 ns after that at ff_cold too.
xsd1 smp smp_d1 vdd vss inv
xsd2 smp_d1 smp_d2 vdd vss inv
xsd3 smp_d2 smp_bd vdd vss inv
xcc clk smp_bd clkc_b vdd vss nand2
xcd clkc_b clkc vdd vss inv4

* sign register, written while the clock is high, and s xnor g
* valid is not used: outp and outn each drive one write gate of the register, so they carry equal loads.
xsr outp outn clk sq sqb vdd vss signreg
xs sqb s vdd vss inv
xsn sq sn vdd vss inv
xd1 sn dout1 vdd vss inv
xgb g gb vdd vss inv
xx1 sn sxb g gb vdd vss tgate
xx2 s sxb gb g vdd vss tgate
xd0 sxb dout0 vdd vss inv

* bit latches, dynamic, each node holding the complement of its bit
* Two gates in series open b1 in C1 and b2, b3 in C1 and C2, so each closes at the clock edge after
* its cycle, long after the sign has settled. The inner gate is the one that stays on while the latch
* is closed, so the node between the gates only ever holds the latch's own value. The nodes drive only
* inverters: a dynamic node on a DAC driver's wide gate was kicked half a volt below ground when the
* driver's output fell.
xb1a sn w1 q2b q2 vdd vss tgate
xb1 w1 x1 q1 q1b vdd vss tgate
xb1o x1 dout6 vdd vss inv
xb2a sn w2 q3b q3 vdd vss tgate
xb2 w2 x2 q1 q1b vdd vss tgate
xb2o x2 dout5 vdd vss inv
xb3a sxb w3 q3b q3 vdd vss tgate
xb3 w3 x3 q1 q1b vdd vss tgate
xb3o x3 dout4 vdd vss inv
xb4 sn x4 q1 q1b vdd vss tgate
xb4o x4 dout3 vdd vss inv
xb5 sxb x5 q1 q1b vdd vss tgate
xb5o x5 dout2 vdd vss inv

* frame mode, taken from the fall of C4 to the fall of SAMPLE
xmc cal_en xcal next next_b vdd vss tgate
xmc1 xcal cal_b vdd vss inv
xmc2 cal_b cal vdd vss inv
xmp cal_pol xpol next next_b vdd vss tgate
xmp1 xpol pol_b vdd vss inv
xmp2 pol_b pol vdd vss inv

* b1 cap, idle in calibration
xk1 a1 cal_b k1_b vdd vss nand2
xn1 dout6 hi1_d vdd vss inv
xdrv1 k1_b hi1_d dout6 hi1 lo1 vdd vss dacdrv

* b2 cap, stepped after C1 in calibration
xk2 cal a1 step2 k2_b vdd vss aoi21
xe2n dout5 lo2_d cal_b cal vdd vss tgate
xe2c pol_b lo2_d cal cal_b vdd vss tgate
xe2i lo2_d hi2_d vdd vss inv
xdrv2 k2_b hi2_d lo2_d hi2 lo2 vdd vss dacdrv

* b3 cap
xe3n dout4 lo3_d cal_b cal vdd vss tgate
xe3c pol lo3_d cal cal_b vdd vss tgate
xe3i lo3_d hi3_d vdd vss inv
xdrv3 step2_b hi3_d lo3_d hi3 lo3 vdd vss dacdrv

* b4 cap, a copy of b3 in calibration
xn4 dout3 hi4_d vdd vss inv
xdrv4 step3_b hi4_d dout3 hi4_n lo4_n vdd vss dacdrv
xh4n hi4_n hi4 cal_b cal vdd vss tgate
xh4c hi3 hi4 cal cal_b vdd vss tgate
xl4n lo4_n lo4 cal_b cal vdd vss tgate
xl4c lo3 lo4 cal cal_b vdd vss tgate

* b5 cap
xe5n dout2 lo5_d cal_b cal vdd vss tgate
xe5c pol lo5_d cal cal_b vdd vss tgate
xe5i lo5_d hi5_d vdd vss inv
xdrv5 step3_b hi5_d lo5_d hi5 lo5 vdd vss dacdrv

* calibration cap, a copy of b5 in calibration and idle in conversion
xhc hi5 hic cal cal_b vdd vss tgate
xhc0 vss hic cal_b cal vdd vss tgate
xlc lo5 loc cal cal_b vdd vss tgate
xlc0 vss loc cal_b cal vdd vss tgate

* wire estimates: DAC controls to both arrays about 80 um, sampler controls about 40 um,
* outputs to the engine about 80 um
cw_hi1 hi1 vss 8f
cw_lo1 lo1 vss 8f
cw_hi2 hi2 vss 8f
cw_lo2 lo2 vss 8f
cw_hi3 hi3 vss 8f
cw_lo3 lo3 vss 8f
cw_hi4 hi4 vss 8f
cw_lo4 lo4 vss 8f
cw_hi5 hi5 vss 8f
cw_lo5 lo5 vss 8f
cw_hic hic vss 8f
cw_loc loc vss 8f
cw_smp smp vss 4f
cw_smp_b smp_b vss 4f
cw_cal cal vss 4f
cw_cal_b cal_b vss 4f
cw_dout6 dout6 vss 8f
cw_dout5 dout5 vss 8f
cw_dout4 dout4 vss 8f
cw_dout3 dout3 vss 8f
cw_dout2 dout2 vss 8f
cw_dout1 dout1 vss 8f
cw_dout0 dout0 vss 8f
cw_eoc eoc vss 8f
cw_ckb ckb vss 8f
.ends sar_seq
