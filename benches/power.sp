power: whole decoder with the controller as kit cells, after calibration
.param freq=10e6
.param alpha=4
* at a 2 ns limit the kit-cell flip-flops flipped without a clock edge in one long step
.param step=0.5n
* calibration, then the 12-period power window from the first valid bit
.param periods=50
.param ctrl_delay=0

.include $ROOT/build/rtl/controller_cells.sp
.include $ROOT/benches/decoder_tb.sp
.include $ROOT/benches/decode_run.sp

* the decoder's controller slot, filled by the synthesised kit cells
* the delay parameter belongs to the co-simulated view and has no meaning here
.subckt controller ef rst_n cmp0 cmp1 cmp2 cmp3 fw0 fw1 fw2 fw3 fl0 fl1 fl2 fl3 p0 p1 p2 p3 s0 s1 s2
+ s3 c0 c1 c2 c3 r0 r1 r2 r3 cal trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim1_0 trim1_1
+ trim1_2 trim1_3 trim1_4 trim1_5 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim3_0 trim3_1
+ trim3_2 trim3_3 trim3_4 trim3_5 data valid err vdd vss delay=0
xcells ef rst_n cmp0 cmp1 cmp2 cmp3 fw0 fw1 fw2 fw3 fl0 fl1 fl2 fl3 p0 p1 p2 p3 s0 s1 s2 s3 c0 c1 c2
+ c3 r0 r1 r2 r3 cal trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim1_0 trim1_1 trim1_2 trim1_3
+ trim1_4 trim1_5 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim3_0 trim3_1 trim3_2 trim3_3
+ trim3_4 trim3_5 data valid err vdd vss controller_cells
.ends

.end
