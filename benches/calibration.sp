calibration: each slice's threshold after the controller's calibration, from windows stepped around 50%
.param freq=10e6
.param step=2n
.param ctrl_delay=1n
* calibration with the alternating lead, then six bisecting windows for each slice
.param periods=60

.include $ROOT/build/rtl/controller_calibration.sp
.include $ROOT/benches/decoder_tb.sp

.csparam per={per}
.csparam periods={periods}
.csparam step={step}
.csparam supply={vdd}

* input pulses from the bench's logic in the controller's simulation, which reads cal, the roles
* and the decisions; a pulse starts at every tick from the second on, and its edges reach their
* 50% points 3.125 ns and the controller's delay later
.global tick src
vtick tick 0 pulse(0 {vdd} {0.5*per-3.175n} 0.1n 0.1n {0.5*per} {per})

.control
set num_threads=1
let tstop = periods*per
save v(src) v(rst_n) v(cal) v(valid) v(s0) v(s1) v(s2) v(s3) v(cmp0) v(cmp1) v(cmp2) v(cmp3)
+ v(xquad.xslice0.c1out) v(xquad.xslice0.c2out) v(xquad.xslice0.clk)
+ v(xquad.xslice1.c1out) v(xquad.xslice1.c2out) v(xquad.xslice1.clk)
+ v(xquad.xslice2.c1out) v(xquad.xslice2.c2out) v(xquad.xslice2.clk)
+ v(xquad.xslice3.c1out) v(xquad.xslice3.c2out) v(xquad.xslice3.clk)
+ v(trim0_0) v(trim0_1) v(trim0_2) v(trim0_3) v(trim0_4) v(trim0_5)
+ v(trim1_0) v(trim1_1) v(trim1_2) v(trim1_3) v(trim1_4) v(trim1_5)
+ v(trim2_0) v(trim2_1) v(trim2_2) v(trim2_3) v(trim2_4) v(trim2_5)
+ v(trim3_0) v(trim3_1) v(trim3_2) v(trim3_3) v(trim3_4) v(trim3_5)
tran $&step $&tstop
echo "supply_v = $&supply"
echo "per $&per vdd $&supply" > calibration_params.txt
set wr_singlescale
set wr_vecnames
wrdata calibration_waves.txt v(src) v(rst_n) v(cal) v(valid) v(s0) v(s1) v(s2) v(s3) v(cmp0) v(cmp1) v(cmp2) v(cmp3)
+ v(xquad.xslice0.c1out) v(xquad.xslice0.c2out) v(xquad.xslice0.clk)
+ v(xquad.xslice1.c1out) v(xquad.xslice1.c2out) v(xquad.xslice1.clk)
+ v(xquad.xslice2.c1out) v(xquad.xslice2.c2out) v(xquad.xslice2.clk)
+ v(xquad.xslice3.c1out) v(xquad.xslice3.c2out) v(xquad.xslice3.clk)
+ v(trim0_0) v(trim0_1) v(trim0_2) v(trim0_3) v(trim0_4) v(trim0_5)
+ v(trim1_0) v(trim1_1) v(trim1_2) v(trim1_3) v(trim1_4) v(trim1_5)
+ v(trim2_0) v(trim2_1) v(trim2_2) v(trim2_3) v(trim2_4) v(trim2_5)
+ v(trim3_0) v(trim3_1) v(trim3_2) v(trim3_3) v(trim3_4) v(trim3_5)
.endc
.end
