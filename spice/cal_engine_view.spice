* Calibration engine cosimulation view

.subckt cal_engine_view clk rst_n cal_hold eoc dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ cal_en cal_pol trim16_5 trim16_4 trim16_3 trim16_2 trim16_1 trim16_0
+ trim4_5 trim4_4 trim4_3 trim4_2 trim4_1 trim4_0 trim1_5 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ cal_done cal_fail vdd vss

* Read the converter at mid-supply
* The bridge thresholds are taken from ground, so vss must be the ground node.
.model engine_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model engine_out dac_bridge (out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* Run the Icarus image from the simulation folder
* ngspice lowers the case of sim_args, so cal_engine.vvp must be linked into the folder.
* d_cosim delays every output by 1 ns unless told otherwise, so delay is set to 1 ps
* and the 150 ps inside the image is the clock-to-output time.
.model engine_rtl d_cosim (simulation="ivlng" sim_args=["cal_engine.vvp"] delay=1p)

* Inputs, din[11] first and the spare din[0] tied low
ain [clk rst_n cal_hold eoc dout6 dout5 dout4 dout3 dout2 dout1 dout0 vss]
+ [d_clk d_rst_n d_cal_hold d_eoc d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_spare]
+ engine_in

* Outputs, inverted inside the image
aengine [d_clk d_rst_n d_cal_hold d_eoc d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_spare]
+ [q_cal_en q_cal_pol q16_5 q16_4 q16_3 q16_2 q16_1 q16_0 q4_5 q4_4 q4_3 q4_2 q4_1 q4_0
+ q1_5 q1_4 q1_3 q1_2 q1_1 q1_0 q_cal_done q_cal_fail] engine_rtl

aout [q_cal_en q_cal_pol q16_5 q16_4 q16_3 q16_2 q16_1 q16_0 q4_5 q4_4 q4_3 q4_2 q4_1 q4_0
+ q1_5 q1_4 q1_3 q1_2 q1_1 q1_0 q_cal_done q_cal_fail]
+ [b_cal_en b_cal_pol b16_5 b16_4 b16_3 b16_2 b16_1 b16_0 b4_5 b4_4 b4_3 b4_2 b4_1 b4_0
+ b1_5 b1_4 b1_3 b1_2 b1_1 b1_0 b_cal_done b_cal_fail] engine_out

* Drive the circuit through one kit inverter each
xcal_en b_cal_en cal_en vdd vss inv
xcal_pol b_cal_pol cal_pol vdd vss inv
x16_5 b16_5 trim16_5 vdd vss inv
x16_4 b16_4 trim16_4 vdd vss inv
x16_3 b16_3 trim16_3 vdd vss inv
x16_2 b16_2 trim16_2 vdd vss inv
x16_1 b16_1 trim16_1 vdd vss inv
x16_0 b16_0 trim16_0 vdd vss inv
x4_5 b4_5 trim4_5 vdd vss inv
x4_4 b4_4 trim4_4 vdd vss inv
x4_3 b4_3 trim4_3 vdd vss inv
x4_2 b4_2 trim4_2 vdd vss inv
x4_1 b4_1 trim4_1 vdd vss inv
x4_0 b4_0 trim4_0 vdd vss inv
x1_5 b1_5 trim1_5 vdd vss inv
x1_4 b1_4 trim1_4 vdd vss inv
x1_3 b1_3 trim1_3 vdd vss inv
x1_2 b1_2 trim1_2 vdd vss inv
x1_1 b1_1 trim1_1 vdd vss inv
x1_0 b1_0 trim1_0 vdd vss inv
xcal_done b_cal_done cal_done vdd vss inv
xcal_fail b_cal_fail cal_fail vdd vss inv
.ends cal_engine_view
