* pestle-sar converter

.subckt pestle_sar vinp vinn vrefp vcm vrefn clk rst_n cal_hold
+ dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc cal_done cal_fail vdd vss

* sampler and the two arrays, hi steps the residue down on both sides
xsmp vinp vinn vcm topp topn smp smp_b cal cal_b vdd vss sampler
xdacp topp lo1 hi1 lo2 hi2 lo3 hi3 lo4 hi4 lo5 hi5 loc hic vrefp vcm vrefn vdd vss cdac
xdacn topn hi1 lo1 hi2 lo2 hi3 lo3 hi4 lo4 hi5 lo5 hic loc vrefp vcm vrefn vdd vss cdac

* comparator, delay line and time comparator
xcore topp topn clkc vcm code5 code4 code3 code2 code1 code0 sel2 sel1 sel0
+ outp outn valid g vdd vss core

* sequencing and trim select
xseq clk rst_n outp outn valid g cal_en cal_pol
+ dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc clkc smp smp_b cal cal_b
+ hi1 lo1 hi2 lo2 hi3 lo3 hi4 lo4 hi5 lo5 hic loc
+ step1_b step2 step2_b step3_b ckb vdd vss sar_seq
xtrim r16_5 r16_4 r16_3 r16_2 r16_1 r16_0 r4_5 r4_4 r4_3 r4_2 r4_1 r4_0
+ r1_5 r1_4 r1_3 r1_2 r1_1 r1_0 step1_b step2 step2_b step3_b code5 code4 code3 code2 code1 code0 sel2 sel1 sel0
+ vdd vss trim_regs

* calibration engine with the trim registers
xeng ckb rst_n cal_hold eoc dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ cal_en cal_pol r16_5 r16_4 r16_3 r16_2 r16_1 r16_0 r4_5 r4_4 r4_3 r4_2 r4_1 r4_0
+ r1_5 r1_4 r1_3 r1_2 r1_1 r1_0 cal_done cal_fail vdd vss cal_engine_view

.ends pestle_sar
