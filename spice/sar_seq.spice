* SAR sequencer

.subckt sar_seq clk rst_n outp outn valid g cal_en cal_pol
+ dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc clkc smp smp_b cal cal_b
+ hi1 lo1 hi2 lo2 hi3 lo3 hi4 lo4 hi5 lo5 hic loc
+ l1 l2 l3 l4 ckb vdd vss

* clock buffer
xck1 clk ckn vdd vss inv4
xck2 ckn ckb vdd vss inv4

* delayed clock, it closes the sign window before the DAC moves
xdl1 ckb dl1 vdd vss inv
xdl2 dl1 dl2 vdd vss inv
xdl3 dl2 dl3 vdd vss inv
xdl4 dl3 ckd vdd vss inv

* low phase, from the delayed fall to the next rise
xlo ckb ckd cklo vdd vss nor2
xlob cklo cklob vdd vss inv

* phase thermometer: 0000 SAMPLE, 1000 C1, 1100 C2, 1110 C3, 1111 C4
* Static flip-flops here, because each next state is formed from outputs of the same edge.
xrst rst_n rst vdd vss inv
xt1 t4b ckb rst t1 t1b vdd vss dffr
xn2 t1b t4 n2 vdd vss nor2
xt2 n2 ckb rst t2 t2b vdd vss dffr
xn3 t2b t4 n3 vdd vss nor2
xt3 n3 ckb rst t3 t3b vdd vss dffr
xn4 t3b t4 n4 vdd vss nor2
xt4 n4 ckb rst t4 t4b vdd vss dffr

* sampler, open from the start of C1
xs1 t1 smp vdd vss inv4
xs2 smp smp_b vdd vss inv4

* comparator clock, gated by the sampler's own control so that it rises after the sampler opens
* Two more inverters let the sampler's dummies settle before the comparator starts in C1.
xsd1 smp_b smp_bd1 vdd vss inv
xsd2 smp_bd1 smp_bd vdd vss inv
xcc1 ckd smp_bd clkc_n vdd vss nand2
xcc2 clkc_n clkc vdd vss inv4

* sign register, one for each latch output so that both carry the same load
xvw1 valid ckd vw_n vdd vss nand2
xvw2 vw_n vw vdd vss inv
xsp outp vw vdd s s_q vdd vss dff
xsn outn vw vdd sn sn_q vdd vss dff

* low bit of a pair, s xnor g
xgi g gb vdd vss inv
xx1 s g sx1 vdd vss nand2
xx2 sn gb sx2 vdd vss nand2
xx3 sx1 sx2 sx vdd vss nand2

* bit latches follow s through their own cycle and close at its end
* The DAC reads them only from the fall, so the stale s at the start of a cycle never reaches it.
xe1 t1b t2 e1 vdd vss nor2
xe1i e1 e1b vdd vss inv
xe2 t2b t3 e2 vdd vss nor2
xe2i e2 e2b vdd vss inv
xe3 t3b t4 e3 vdd vss nor2
xe3i e3 e3b vdd vss inv
xe4 t4 e4b vdd vss inv
xe4i e4b e4 vdd vss inv

* bit latches
xb1 s e1 e1b q1 q1b vdd vss dlatch
xb2 s e2 e2b q2 q2b vdd vss dlatch
xb3 sx e2 e2b q3 q3b vdd vss dlatch
xb4 s e3 e3b q4 q4b vdd vss dlatch
xb5 sx e3 e3b q5 q5b vdd vss dlatch

* output register, open through C4 and closed at the start of SAMPLE
xo6 q1 e4 e4b dout6 o6b vdd vss dlatch
xo5 q2 e4 e4b dout5 o5b vdd vss dlatch
xo4 q3 e4 e4b dout4 o4b vdd vss dlatch
xo3 q4 e4 e4b dout3 o3b vdd vss dlatch
xo2 q5 e4 e4b dout2 o2b vdd vss dlatch
xo1 s e4 e4b dout1 o1b vdd vss dlatch
xo0 sx e4 e4b dout0 o0b vdd vss dlatch

* thermometer delayed by half a cycle
xl1 t1 cklo cklob l1 l1b vdd vss dlatch
xl2 t2 cklo cklob l2 l2b vdd vss dlatch
xl3 t3 cklo cklob l3 l3b vdd vss dlatch
xl4 t4 cklo cklob l4 l4b vdd vss dlatch

* DAC activity after C1, C2 and C3, cleared at the start of SAMPLE
xa1 l1b t1b a1 vdd vss nor2
xa2 l2b t1b a2 vdd vss nor2
xa3 l3b t1b a3 vdd vss nor2

* frame mode, taken in the first half of SAMPLE only
xg1 ckb l4 gk_b vdd vss nand2
xg2 gk_b gk vdd vss inv
xm1 cal_en gk gk_b calm calmb rst_n vdd vss dlatch_r
xm2 cal_pol gk gk_b polm polmb rst_n vdd vss dlatch_r

* calibration steps: +T puts b2 up, then b3 and b4, then b5 and the calibration cap down
xk1p a1 calm polm k1p_b vdd vss nand3
xk1n a1 calm polmb k1n_b vdd vss nand3
xk2p a2 calm polm k2p_b vdd vss nand3
xk2n a2 calm polmb k2n_b vdd vss nand3
xk3p a3 calm polm k3p_b vdd vss nand3
xk3n a3 calm polmb k3n_b vdd vss nand3

* DAC controls, hi moves the residue down and lo moves it up
xh1a a1 calmb q1 h1_b vdd vss nand3
xh1 h1_b hi1 vdd vss inv
xw1a a1 calmb q1b w1_b vdd vss nand3
xw1 w1_b lo1 vdd vss inv
xh2a a2 calmb q2 h2_b vdd vss nand3
xh2 h2_b k1n_b hi2 vdd vss nand2
xw2a a2 calmb q2b w2_b vdd vss nand3
xw2 w2_b k1p_b lo2 vdd vss nand2
xh3a a2 calmb q3 h3_b vdd vss nand3
xh3 h3_b k2p_b hi3 vdd vss nand2
xw3a a2 calmb q3b w3_b vdd vss nand3
xw3 w3_b k2n_b lo3 vdd vss nand2
xh4a a3 calmb q4 h4_b vdd vss nand3
xh4 h4_b k2p_b hi4 vdd vss nand2
xw4a a3 calmb q4b w4_b vdd vss nand3
xw4 w4_b k2n_b lo4 vdd vss nand2
xh5a a3 calmb q5 h5_b vdd vss nand3
xh5 h5_b k3p_b hi5 vdd vss nand2
xw5a a3 calmb q5b w5_b vdd vss nand3
xw5 w5_b k3n_b lo5 vdd vss nand2
xhc k3p_b hic vdd vss inv
xwc k3n_b loc vdd vss inv

* calibration select and status
xc1 calmb cal vdd vss inv
xc2 calm cal_b vdd vss inv
xeoc t1 eoc vdd vss inv

.ends sar_seq
