* decode run, included by the decode and power decks after the testbench body
* each deck sets alpha, step and periods
.csparam per={per}
.csparam alpha={alpha}
.csparam periods={periods}
.csparam step={step}
.csparam supply={vdd}

* pattern source: 0 to 0.7 vdd, 5 ns edges
.include $ROOT/build/stim/decode_input.sp

.control
set num_threads=1
let tstop = periods*per
save v(src) v(rst_n) v(strobe) v(data) v(valid) v(err) i(vdd) v(xquad.xslice0.c1) v(xquad.xslice0.c2) v(xquad.xslice1.c1) v(xquad.xslice1.c2) v(xquad.xslice2.c1) v(xquad.xslice2.c2) v(xquad.xslice3.c1) v(xquad.xslice3.c2)
tran $&step $&tstop
echo "supply_v = $&supply"
echo "per $&per vdd $&supply alpha $&alpha" > decode_params.txt
set wr_singlescale
set wr_vecnames
wrdata decode_waves.txt v(src) v(rst_n) v(strobe) v(data) v(valid) v(err) i(vdd)
+ v(xquad.xslice0.c1) v(xquad.xslice0.c2) v(xquad.xslice1.c1) v(xquad.xslice1.c2) v(xquad.xslice2.c1) v(xquad.xslice2.c2) v(xquad.xslice3.c1) v(xquad.xslice3.c2)
.endc
