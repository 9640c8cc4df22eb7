* Trim select

.subckt trim_regs r16_5 r16_4 r16_3 r16_2 r16_1 r16_0 r4_5 r4_4 r4_3 r4_2 r4_1 r4_0
+ r1_5 r1_4 r1_3 r1_2 r1_1 r1_0 step1_b step2 step2_b step3_b
+ code5 code4 code3 code2 code1 code0 sel2 sel1 sel0 vdd vss

* one-hot cycle select, each from the fall before its cycle to the fall that ends it
xs0 step1_b step2 sel0 vdd vss nor2
xs2 step3_b sel2 vdd vss inv
xs1 step2_b sel2 sel1 vdd vss nor2
xs1b sel1 sel1_b vdd vss inv

* code select: register 16 from the fall of C4 to the fall of C2, then 4, then 1
* The register 16 gates use the sequencer's step2_b directly. It floats while the clock is high,
* when the engine may write new codes, but its gates are then the only ones that are on, so the
* codes kick it by no more than a few tenths of a volt.
xm5a r16_5 code5 step2_b step2 vdd vss tgate
xm5b r4_5 code5 sel1 sel1_b vdd vss tgate
xm5c r1_5 code5 sel2 step3_b vdd vss tgate
xm4a r16_4 code4 step2_b step2 vdd vss tgate
xm4b r4_4 code4 sel1 sel1_b vdd vss tgate
xm4c r1_4 code4 sel2 step3_b vdd vss tgate
xm3a r16_3 code3 step2_b step2 vdd vss tgate
xm3b r4_3 code3 sel1 sel1_b vdd vss tgate
xm3c r1_3 code3 sel2 step3_b vdd vss tgate
xm2a r16_2 code2 step2_b step2 vdd vss tgate
xm2b r4_2 code2 sel1 sel1_b vdd vss tgate
xm2c r1_2 code2 sel2 step3_b vdd vss tgate
xm1a r16_1 code1 step2_b step2 vdd vss tgate
xm1b r4_1 code1 sel1 sel1_b vdd vss tgate
xm1c r1_1 code1 sel2 step3_b vdd vss tgate
xm0a r16_0 code0 step2_b step2 vdd vss tgate
xm0b r4_0 code0 sel1 sel1_b vdd vss tgate
xm0c r1_0 code0 sel2 step3_b vdd vss tgate

* wire estimates, code and select into the delay line, about 40 um
cw_code5 code5 vss 4f
cw_code4 code4 vss 4f
cw_code3 code3 vss 4f
cw_code2 code2 vss 4f
cw_code1 code1 vss 4f
cw_code0 code0 vss 4f
cw_sel2 sel2 vss 4f
cw_sel1 sel1 vss 4f
cw_sel0 sel0 vss 4f
.ends trim_regs
