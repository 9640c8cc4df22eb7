* Calibration engine cosimulation view

* Output buffer, two kit inverters
.subckt cal_engine_driver in out vdd vss
Xn1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
Xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
Xn2 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
Xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
.ends cal_engine_driver

.subckt cal_engine_view clk rst_n cal_hold eoc dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ cal_en cal_pol data5 data4 data3 data2 data1 data0 addr1 addr0 we cal_done cal_fail vdd vss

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

aengine [d_clk d_rst_n d_cal_hold d_eoc d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_spare]
+ [q_cal_en q_cal_pol q_data5 q_data4 q_data3 q_data2 q_data1 q_data0 q_addr1 q_addr0 q_we q_cal_done q_cal_fail
+ q_spare2 q_spare1 q_spare0] engine_rtl

aout [q_cal_en q_cal_pol q_data5 q_data4 q_data3 q_data2 q_data1 q_data0 q_addr1 q_addr0 q_we q_cal_done q_cal_fail]
+ [b_cal_en b_cal_pol b_data5 b_data4 b_data3 b_data2 b_data1 b_data0 b_addr1 b_addr0 b_we b_cal_done b_cal_fail]
+ engine_out

* Drive the circuit through real inverters
Xcal_en b_cal_en cal_en vdd vss cal_engine_driver
Xcal_pol b_cal_pol cal_pol vdd vss cal_engine_driver
Xdata5 b_data5 data5 vdd vss cal_engine_driver
Xdata4 b_data4 data4 vdd vss cal_engine_driver
Xdata3 b_data3 data3 vdd vss cal_engine_driver
Xdata2 b_data2 data2 vdd vss cal_engine_driver
Xdata1 b_data1 data1 vdd vss cal_engine_driver
Xdata0 b_data0 data0 vdd vss cal_engine_driver
Xaddr1 b_addr1 addr1 vdd vss cal_engine_driver
Xaddr0 b_addr0 addr0 vdd vss cal_engine_driver
Xwe b_we we vdd vss cal_engine_driver
Xcal_done b_cal_done cal_done vdd vss cal_engine_driver
Xcal_fail b_cal_fail cal_fail vdd vss cal_engine_driver
.ends cal_engine_view
