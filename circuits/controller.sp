.subckt controller ef rst_n cmp0 cmp1 cmp2 cmp3 fw0 fw1 fw2 fw3 fl0 fl1 fl2 fl3
+ p0 p1 p2 p3 s0 s1 s2 s3 c0 c1 c2 c3 r0 r1 r2 r3 cal
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5
+ data valid err vdd vss delay=1n

* input buffers
* unit drive, each sees only its bridge and a short wire
xin_ef ef vss vss vdd vdd ef_in sky130_fd_sc_hd__buf_1
xin_rst_n rst_n vss vss vdd vdd rst_n_in sky130_fd_sc_hd__buf_1
xin_cmp0 cmp0 vss vss vdd vdd cmp0_in sky130_fd_sc_hd__buf_1
xin_cmp1 cmp1 vss vss vdd vdd cmp1_in sky130_fd_sc_hd__buf_1
xin_cmp2 cmp2 vss vss vdd vdd cmp2_in sky130_fd_sc_hd__buf_1
xin_cmp3 cmp3 vss vss vdd vdd cmp3_in sky130_fd_sc_hd__buf_1
xin_fw0 fw0 vss vss vdd vdd fw0_in sky130_fd_sc_hd__buf_1
xin_fw1 fw1 vss vss vdd vdd fw1_in sky130_fd_sc_hd__buf_1
xin_fw2 fw2 vss vss vdd vdd fw2_in sky130_fd_sc_hd__buf_1
xin_fw3 fw3 vss vss vdd vdd fw3_in sky130_fd_sc_hd__buf_1
xin_fl0 fl0 vss vss vdd vdd fl0_in sky130_fd_sc_hd__buf_1
xin_fl1 fl1 vss vss vdd vdd fl1_in sky130_fd_sc_hd__buf_1
xin_fl2 fl2 vss vss vdd vdd fl2_in sky130_fd_sc_hd__buf_1
xin_fl3 fl3 vss vss vdd vdd fl3_in sky130_fd_sc_hd__buf_1

* buffer to bridge wiring
cw_ef_in ef_in vss 2f
cw_rst_n_in rst_n_in vss 2f
cw_cmp0_in cmp0_in vss 2f
cw_cmp1_in cmp1_in vss 2f
cw_cmp2_in cmp2_in vss 2f
cw_cmp3_in cmp3_in vss 2f
cw_fw0_in fw0_in vss 2f
cw_fw1_in fw1_in vss 2f
cw_fw2_in fw2_in vss 2f
cw_fw3_in fw3_in vss 2f
cw_fl0_in fl0_in vss 2f
cw_fl1_in fl1_in vss 2f
cw_fl2_in fl2_in vss 2f
cw_fl3_in fl3_in vss 2f

* input bridge
aadc [fl3_in fl2_in fl1_in fl0_in fw3_in fw2_in fw1_in fw0_in cmp3_in cmp2_in cmp1_in cmp0_in
+ rst_n_in ef_in] [fl3_d fl2_d fl1_d fl0_d fw3_d fw2_d fw1_d fw0_d cmp3_d cmp2_d cmp1_d cmp0_d
+ rst_n_d ef_d] bridge_in
.model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* logic in icarus
* each d_cosim vector is listed from its most significant bit, out_roles before out_codes
alogic [fl3_d fl2_d fl1_d fl0_d fw3_d fw2_d fw1_d fw0_d cmp3_d cmp2_d cmp1_d cmp0_d rst_n_d ef_d]
+ [cal_q r3_q r2_q r1_q r0_q c3_q c2_q c1_q c0_q s3_q s2_q s1_q s0_q p3_q p2_q p1_q p0_q err_q
+ valid_q data_q trim3_5_q trim3_4_q trim3_3_q trim3_2_q trim3_1_q trim3_0_q trim2_5_q trim2_4_q
+ trim2_3_q trim2_2_q trim2_1_q trim2_0_q trim1_5_q trim1_4_q trim1_3_q trim1_2_q trim1_1_q
+ trim1_0_q trim0_5_q trim0_4_q trim0_3_q trim0_2_q trim0_1_q trim0_0_q] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/controller_cosim.vvp"]
+ delay={delay}

* output bridge
adac [p0_q p1_q p2_q p3_q s0_q s1_q s2_q s3_q c0_q c1_q c2_q c3_q r0_q r1_q r2_q r3_q cal_q
+ trim0_0_q trim0_1_q trim0_2_q trim0_3_q trim0_4_q trim0_5_q trim1_0_q trim1_1_q trim1_2_q
+ trim1_3_q trim1_4_q trim1_5_q trim2_0_q trim2_1_q trim2_2_q trim2_3_q trim2_4_q trim2_5_q
+ trim3_0_q trim3_1_q trim3_2_q trim3_3_q trim3_4_q trim3_5_q data_q valid_q err_q]
+ [p0_a p1_a p2_a p3_a s0_a s1_a s2_a s3_a c0_a c1_a c2_a c3_a r0_a r1_a r2_a r3_a cal_a trim0_0_a
+ trim0_1_a trim0_2_a trim0_3_a trim0_4_a trim0_5_a trim1_0_a trim1_1_a trim1_2_a trim1_3_a
+ trim1_4_a trim1_5_a trim2_0_a trim2_1_a trim2_2_a trim2_3_a trim2_4_a trim2_5_a trim3_0_a
+ trim3_1_a trim3_2_a trim3_3_a trim3_4_a trim3_5_a data_a valid_a err_a] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=100p t_fall=100p

* output buffers
* roles and cal run along the quad into the window logic, so they get the x2 drive
xout_p0 p0_a vss vss vdd vdd p0 sky130_fd_sc_hd__buf_2
xout_p1 p1_a vss vss vdd vdd p1 sky130_fd_sc_hd__buf_2
xout_p2 p2_a vss vss vdd vdd p2 sky130_fd_sc_hd__buf_2
xout_p3 p3_a vss vss vdd vdd p3 sky130_fd_sc_hd__buf_2
xout_s0 s0_a vss vss vdd vdd s0 sky130_fd_sc_hd__buf_2
xout_s1 s1_a vss vss vdd vdd s1 sky130_fd_sc_hd__buf_2
xout_s2 s2_a vss vss vdd vdd s2 sky130_fd_sc_hd__buf_2
xout_s3 s3_a vss vss vdd vdd s3 sky130_fd_sc_hd__buf_2
xout_c0 c0_a vss vss vdd vdd c0 sky130_fd_sc_hd__buf_2
xout_c1 c1_a vss vss vdd vdd c1 sky130_fd_sc_hd__buf_2
xout_c2 c2_a vss vss vdd vdd c2 sky130_fd_sc_hd__buf_2
xout_c3 c3_a vss vss vdd vdd c3 sky130_fd_sc_hd__buf_2
xout_r0 r0_a vss vss vdd vdd r0 sky130_fd_sc_hd__buf_2
xout_r1 r1_a vss vss vdd vdd r1 sky130_fd_sc_hd__buf_2
xout_r2 r2_a vss vss vdd vdd r2 sky130_fd_sc_hd__buf_2
xout_r3 r3_a vss vss vdd vdd r3 sky130_fd_sc_hd__buf_2
xout_cal cal_a vss vss vdd vdd cal sky130_fd_sc_hd__buf_2
xout_trim0_0 trim0_0_a vss vss vdd vdd trim0_0 sky130_fd_sc_hd__buf_1
xout_trim0_1 trim0_1_a vss vss vdd vdd trim0_1 sky130_fd_sc_hd__buf_1
xout_trim0_2 trim0_2_a vss vss vdd vdd trim0_2 sky130_fd_sc_hd__buf_1
xout_trim0_3 trim0_3_a vss vss vdd vdd trim0_3 sky130_fd_sc_hd__buf_1
xout_trim0_4 trim0_4_a vss vss vdd vdd trim0_4 sky130_fd_sc_hd__buf_1
xout_trim0_5 trim0_5_a vss vss vdd vdd trim0_5 sky130_fd_sc_hd__buf_1
xout_trim1_0 trim1_0_a vss vss vdd vdd trim1_0 sky130_fd_sc_hd__buf_1
xout_trim1_1 trim1_1_a vss vss vdd vdd trim1_1 sky130_fd_sc_hd__buf_1
xout_trim1_2 trim1_2_a vss vss vdd vdd trim1_2 sky130_fd_sc_hd__buf_1
xout_trim1_3 trim1_3_a vss vss vdd vdd trim1_3 sky130_fd_sc_hd__buf_1
xout_trim1_4 trim1_4_a vss vss vdd vdd trim1_4 sky130_fd_sc_hd__buf_1
xout_trim1_5 trim1_5_a vss vss vdd vdd trim1_5 sky130_fd_sc_hd__buf_1
xout_trim2_0 trim2_0_a vss vss vdd vdd trim2_0 sky130_fd_sc_hd__buf_1
xout_trim2_1 trim2_1_a vss vss vdd vdd trim2_1 sky130_fd_sc_hd__buf_1
xout_trim2_2 trim2_2_a vss vss vdd vdd trim2_2 sky130_fd_sc_hd__buf_1
xout_trim2_3 trim2_3_a vss vss vdd vdd trim2_3 sky130_fd_sc_hd__buf_1
xout_trim2_4 trim2_4_a vss vss vdd vdd trim2_4 sky130_fd_sc_hd__buf_1
xout_trim2_5 trim2_5_a vss vss vdd vdd trim2_5 sky130_fd_sc_hd__buf_1
xout_trim3_0 trim3_0_a vss vss vdd vdd trim3_0 sky130_fd_sc_hd__buf_1
xout_trim3_1 trim3_1_a vss vss vdd vdd trim3_1 sky130_fd_sc_hd__buf_1
xout_trim3_2 trim3_2_a vss vss vdd vdd trim3_2 sky130_fd_sc_hd__buf_1
xout_trim3_3 trim3_3_a vss vss vdd vdd trim3_3 sky130_fd_sc_hd__buf_1
xout_trim3_4 trim3_4_a vss vss vdd vdd trim3_4 sky130_fd_sc_hd__buf_1
xout_trim3_5 trim3_5_a vss vss vdd vdd trim3_5 sky130_fd_sc_hd__buf_1
xout_data data_a vss vss vdd vdd data sky130_fd_sc_hd__buf_1
xout_valid valid_a vss vss vdd vdd valid sky130_fd_sc_hd__buf_1
xout_err err_a vss vss vdd vdd err sky130_fd_sc_hd__buf_1

* route to the quad
* roles and cal run along the quad (10 fF), the others reach one block each (5 fF)
cw_p0 p0 vss 10f
cw_p1 p1 vss 10f
cw_p2 p2 vss 10f
cw_p3 p3 vss 10f
cw_s0 s0 vss 10f
cw_s1 s1 vss 10f
cw_s2 s2 vss 10f
cw_s3 s3 vss 10f
cw_c0 c0 vss 10f
cw_c1 c1 vss 10f
cw_c2 c2 vss 10f
cw_c3 c3 vss 10f
cw_r0 r0 vss 10f
cw_r1 r1 vss 10f
cw_r2 r2 vss 10f
cw_r3 r3 vss 10f
cw_cal cal vss 10f
cw_trim0_0 trim0_0 vss 5f
cw_trim0_1 trim0_1 vss 5f
cw_trim0_2 trim0_2 vss 5f
cw_trim0_3 trim0_3 vss 5f
cw_trim0_4 trim0_4 vss 5f
cw_trim0_5 trim0_5 vss 5f
cw_trim1_0 trim1_0 vss 5f
cw_trim1_1 trim1_1 vss 5f
cw_trim1_2 trim1_2 vss 5f
cw_trim1_3 trim1_3 vss 5f
cw_trim1_4 trim1_4 vss 5f
cw_trim1_5 trim1_5 vss 5f
cw_trim2_0 trim2_0 vss 5f
cw_trim2_1 trim2_1 vss 5f
cw_trim2_2 trim2_2 vss 5f
cw_trim2_3 trim2_3 vss 5f
cw_trim2_4 trim2_4 vss 5f
cw_trim2_5 trim2_5 vss 5f
cw_trim3_0 trim3_0 vss 5f
cw_trim3_1 trim3_1 vss 5f
cw_trim3_2 trim3_2 vss 5f
cw_trim3_3 trim3_3 vss 5f
cw_trim3_4 trim3_4 vss 5f
cw_trim3_5 trim3_5 vss 5f
cw_data data vss 5f
cw_valid valid vss 5f
cw_err err vss 5f

.ends controller
