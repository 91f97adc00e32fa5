power: whole decoder with the controller as kit cells, after calibration
.param freq=10e6
.param alpha=4
.param per={1/freq}
.param release={3.3*per}
.csparam per={per}
.csparam alpha={alpha}
.csparam supply={vdd}

.include $ROOT/circuits/slice.sp
.include $ROOT/circuits/quad.sp
.include $ROOT/circuits/decoder.sp
.include $ROOT/build/rtl/controller_cells.sp

* the decoder's controller slot, filled by the synthesised kit cells
* the delay parameter belongs to the co-simulated view and has no meaning here
.subckt controller ef rst_n cmp0 cmp1 cmp2 cmp3 p0 p1 p2 p3 s0 s1 s2 s3 c0 c1 c2 c3 r0 r1 r2 r3
+ cal trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0
+ trim2_1 trim2_2 trim2_3 trim2_4 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 data valid vdd vss
+ delay=0
xcells ef rst_n cmp0 cmp1 cmp2 cmp3 p0 p1 p2 p3 s0 s1 s2 s3 c0 c1 c2 c3 r0 r1 r2 r3 cal trim0_0
+ trim0_1 trim0_2 trim0_3 trim0_4 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1
+ trim2_2 trim2_3 trim2_4 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 data valid vdd vss
+ controller_cells
.ends

vdd vdd 0 {vdd}
ib vdd ibias 5u

* pattern source: 0 to 0.7 vdd, 5 ns edges, 1 kOhm
.include $ROOT/build/stim/decode_input.sp
rsrc src din 1k

vrst rst_src 0 pwl(0 0 {release} 0 {release+1n} {vdd})
rrst rst_src rst_n 1k

xdut din rst_n ibias data strobe valid vdd 0 decoder

* receiver inputs
xload_data data 0 0 vdd vdd data_in sky130_fd_sc_hd__inv_2
xload_strobe strobe 0 0 vdd vdd strobe_in sky130_fd_sc_hd__inv_2
xload_valid valid 0 0 vdd vdd valid_in sky130_fd_sc_hd__inv_2

* about 3900 transistors, where klu is far quicker than the default solver
.options klu

.control
set num_threads=1
let tstop = 69*per
save v(src) v(rst_n) v(strobe) v(data) v(valid) i(vdd) v(xdut.xquad.xslice0.c1) v(xdut.xquad.xslice0.c2) v(xdut.xquad.xslice1.c1) v(xdut.xquad.xslice1.c2) v(xdut.xquad.xslice2.c1) v(xdut.xquad.xslice2.c2) v(xdut.xquad.xslice3.c1) v(xdut.xquad.xslice3.c2)
tran 0.5n $&tstop
echo "supply_v = $&supply"
echo "per $&per vdd $&supply alpha $&alpha" > decode_params.txt
set wr_singlescale
set wr_vecnames
wrdata decode_waves.txt v(src) v(rst_n) v(strobe) v(data) v(valid) i(vdd)
+ v(xdut.xquad.xslice0.c1) v(xdut.xquad.xslice0.c2) v(xdut.xquad.xslice1.c1) v(xdut.xquad.xslice1.c2) v(xdut.xquad.xslice2.c1) v(xdut.xquad.xslice2.c2) v(xdut.xquad.xslice3.c1) v(xdut.xquad.xslice3.c2)
.endc
.end
