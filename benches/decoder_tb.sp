* whole-decoder testbench body, included by the decode and power decks
* each deck sets freq, alpha, step, periods and the controller view, and instantiates xdut
* signoff supplies vdd, the temperature, the models and the listed cells
.param per={1/freq}
.param release={3.3*per}
.csparam per={per}
.csparam alpha={alpha}
.csparam periods={periods}
.csparam step={step}
.csparam supply={vdd}

.include $ROOT/circuits/slice.sp
.include $ROOT/circuits/quad.sp
.include $ROOT/circuits/decoder.sp

vdd vdd 0 {vdd}
ib vdd ibias 5u

* pattern source: 0 to 0.7 vdd, 5 ns edges, 1 kOhm
.include $ROOT/build/stim/decode_input.sp
rsrc src din 1k

* reset released in the middle of a period
vrst rst_src 0 pwl(0 0 {release} 0 {release+1n} {vdd})
rrst rst_src rst_n 1k

* receiver inputs
xload_data data 0 0 vdd vdd data_in sky130_fd_sc_hd__inv_2
xload_strobe strobe 0 0 vdd vdd strobe_in sky130_fd_sc_hd__inv_2
xload_valid valid 0 0 vdd vdd valid_in sky130_fd_sc_hd__inv_2

* about 1800 devices with the six-bit trim DACs, where klu takes about a quarter off
* the run time (ten periods at tt, 154 s against 110 s, with the DAC units written out)
.options klu

.control
set num_threads=1
let tstop = periods*per
save v(src) v(rst_n) v(strobe) v(data) v(valid) i(vdd) v(xdut.xquad.xslice0.c1) v(xdut.xquad.xslice0.c2) v(xdut.xquad.xslice1.c1) v(xdut.xquad.xslice1.c2) v(xdut.xquad.xslice2.c1) v(xdut.xquad.xslice2.c2) v(xdut.xquad.xslice3.c1) v(xdut.xquad.xslice3.c2)
tran $&step $&tstop
echo "supply_v = $&supply"
echo "per $&per vdd $&supply alpha $&alpha" > decode_params.txt
set wr_singlescale
set wr_vecnames
wrdata decode_waves.txt v(src) v(rst_n) v(strobe) v(data) v(valid) i(vdd)
+ v(xdut.xquad.xslice0.c1) v(xdut.xquad.xslice0.c2) v(xdut.xquad.xslice1.c1) v(xdut.xquad.xslice1.c2) v(xdut.xquad.xslice2.c1) v(xdut.xquad.xslice2.c2) v(xdut.xquad.xslice3.c1) v(xdut.xquad.xslice3.c2)
.endc
