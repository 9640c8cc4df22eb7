* Trim registers

.subckt trim_regs data5 data4 data3 data2 data1 data0 addr1 addr0 we clk rst_n
+ l1 l2 l3 l4 code5 code4 code3 code2 code1 code0 sel2 sel1 sel0 vdd vss

* write strobes, open in the low phase before the rising edge that writes
xckn clk ckn vdd vss inv
xa1n addr1 a1n vdd vss inv
xa0n addr0 a0n vdd vss inv
xd16 addr1 addr0 dec16 vdd vss nor2
xd4 addr1 a0n dec4 vdd vss nor2
xd1 a1n addr0 dec1 vdd vss nor2
xw16 we ckn dec16 w16_b vdd vss nand3
xw16i w16_b w16 vdd vss inv
xw4 we ckn dec4 w4_b vdd vss nand3
xw4i w4_b w4 vdd vss inv
xw1 we ckn dec1 w1_b vdd vss nand3
xw1i w1_b w1 vdd vss inv

* registers, reset to the typical trimmed codes
xrst rst_n rst vdd vss inv
* register 16, reset to 49
xr16_5 data5 w16 w16_b r16_5 r16_5_b rst vdd vss dlatch_s
xr16_4 data4 w16 w16_b r16_4 r16_4_b rst vdd vss dlatch_s
xr16_3 data3 w16 w16_b r16_3 r16_3_b rst_n vdd vss dlatch_r
xr16_2 data2 w16 w16_b r16_2 r16_2_b rst_n vdd vss dlatch_r
xr16_1 data1 w16 w16_b r16_1 r16_1_b rst_n vdd vss dlatch_r
xr16_0 data0 w16 w16_b r16_0 r16_0_b rst vdd vss dlatch_s
* register 4, reset to 38
xr4_5 data5 w4 w4_b r4_5 r4_5_b rst vdd vss dlatch_s
xr4_4 data4 w4 w4_b r4_4 r4_4_b rst_n vdd vss dlatch_r
xr4_3 data3 w4 w4_b r4_3 r4_3_b rst_n vdd vss dlatch_r
xr4_2 data2 w4 w4_b r4_2 r4_2_b rst vdd vss dlatch_s
xr4_1 data1 w4 w4_b r4_1 r4_1_b rst vdd vss dlatch_s
xr4_0 data0 w4 w4_b r4_0 r4_0_b rst_n vdd vss dlatch_r
* register 1, reset to 36
xr1_5 data5 w1 w1_b r1_5 r1_5_b rst vdd vss dlatch_s
xr1_4 data4 w1 w1_b r1_4 r1_4_b rst_n vdd vss dlatch_r
xr1_3 data3 w1 w1_b r1_3 r1_3_b rst_n vdd vss dlatch_r
xr1_2 data2 w1 w1_b r1_2 r1_2_b rst vdd vss dlatch_s
xr1_1 data1 w1 w1_b r1_1 r1_1_b rst_n vdd vss dlatch_r
xr1_0 data0 w1 w1_b r1_0 r1_0_b rst_n vdd vss dlatch_r

* cycle select, from the fall of the cycle before to the fall of the cycle that uses it
xl1b l1 l1b vdd vss inv
xl2b l2 l2b vdd vss inv
xl3b l3 l3b vdd vss inv
xs0 l1b l2 sel0 vdd vss nor2
xs1 l2b l3 sel1 vdd vss nor2
xs2 l3b l4 sel2 vdd vss nor2

* code select, register 16 unless C3 or C4 is selected
xs1b sel1 sel1b vdd vss inv
xs2b sel2 sel2b vdd vss inv
xdf sel1 sel2 pick16 vdd vss nor2
xdfb pick16 pick16b vdd vss inv
xm5a r16_5 code5 pick16 pick16b vdd vss tgate
xm5b r4_5 code5 sel1 sel1b vdd vss tgate
xm5c r1_5 code5 sel2 sel2b vdd vss tgate
xm4a r16_4 code4 pick16 pick16b vdd vss tgate
xm4b r4_4 code4 sel1 sel1b vdd vss tgate
xm4c r1_4 code4 sel2 sel2b vdd vss tgate
xm3a r16_3 code3 pick16 pick16b vdd vss tgate
xm3b r4_3 code3 sel1 sel1b vdd vss tgate
xm3c r1_3 code3 sel2 sel2b vdd vss tgate
xm2a r16_2 code2 pick16 pick16b vdd vss tgate
xm2b r4_2 code2 sel1 sel1b vdd vss tgate
xm2c r1_2 code2 sel2 sel2b vdd vss tgate
xm1a r16_1 code1 pick16 pick16b vdd vss tgate
xm1b r4_1 code1 sel1 sel1b vdd vss tgate
xm1c r1_1 code1 sel2 sel2b vdd vss tgate
xm0a r16_0 code0 pick16 pick16b vdd vss tgate
xm0b r4_0 code0 sel1 sel1b vdd vss tgate
xm0c r1_0 code0 sel2 sel2b vdd vss tgate

.ends trim_regs
