flag: four slices deciding pulses of 20 to 30% and 70 to 80% of the period, with their flags
.param freq=11e6
.param step=0.5n
.param per={1/freq}
.param high={0.7*vdd}
.param finish={37.2*per}
.csparam per={per}
.csparam step={step}
.csparam finish={finish}
.csparam supply={vdd}

* the fixture's own blocks, outside what the quad's configuration judges
.include $ROOT/circuits/bias.sp
.include $ROOT/circuits/trimdac.sp
.include $ROOT/circuits/schmitt_edge.sp

vdd vdd 0 {vdd}
ib vdd ibias 5u
xbias ibias vbp vbpc vbpt vbn vdd 0 bias

* input pulses, 0 to 0.7 vdd with 5 ns edges through 1 kOhm, and the role lines,
* each role changing 8 ns after a falling edge, after ef, as the controller's do
.include $ROOT/build/stim/flag_input.sp
rsrc src din 1k
xinput din d db er ef vdd 0 schmitt_edge

xquad vbp vbpc vbpt p0 p1 p2 p3 s0 s1 s2 s3
+ c0 c1 c2 c3 r0 r1 r2 r3 cal d er ef
+ trimp0 trimn0 trimp1 trimn1 trimp2 trimn2 trimp3 trimn3
+ cmp0 cmp1 cmp2 cmp3 fw0 fw1 fw2 fw3 fl0 fl1 fl2 fl3 vdd 0 quad

* trim dacs at code 32
xdac0 0 0 0 0 0 vdd trimp0 trimn0 vbn vdd 0 trimdac
xdac1 0 0 0 0 0 vdd trimp1 trimn1 vbn vdd 0 trimdac
xdac2 0 0 0 0 0 vdd trimp2 trimn2 vbn vdd 0 trimdac
xdac3 0 0 0 0 0 vdd trimp3 trimn3 vbn vdd 0 trimdac

* roles through kit buffers, cal open
vcal cala 0 0
xbp0 pa0 0 0 vdd vdd p0 sky130_fd_sc_hd__buf_2
xbs0 sa0 0 0 vdd vdd s0 sky130_fd_sc_hd__buf_2
xbc0 ca0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xbr0 ra0 0 0 vdd vdd r0 sky130_fd_sc_hd__buf_2
xbp1 pa1 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_2
xbs1 sa1 0 0 vdd vdd s1 sky130_fd_sc_hd__buf_2
xbc1 ca1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xbr1 ra1 0 0 vdd vdd r1 sky130_fd_sc_hd__buf_2
xbp2 pa2 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_2
xbs2 sa2 0 0 vdd vdd s2 sky130_fd_sc_hd__buf_2
xbc2 ca2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xbr2 ra2 0 0 vdd vdd r2 sky130_fd_sc_hd__buf_2
xbp3 pa3 0 0 vdd vdd p3 sky130_fd_sc_hd__buf_2
xbs3 sa3 0 0 vdd vdd s3 sky130_fd_sc_hd__buf_2
xbc3 ca3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
xbr3 ra3 0 0 vdd vdd r3 sky130_fd_sc_hd__buf_2
xbcal cala 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2

* decision outputs load the controller's input buffers
xlc0 cmp0 0 0 vdd vdd cmp0_in sky130_fd_sc_hd__buf_1
xlc1 cmp1 0 0 vdd vdd cmp1_in sky130_fd_sc_hd__buf_1
xlc2 cmp2 0 0 vdd vdd cmp2_in sky130_fd_sc_hd__buf_1
xlc3 cmp3 0 0 vdd vdd cmp3_in sky130_fd_sc_hd__buf_1
xlw0 fw0 0 0 vdd vdd fw0_in sky130_fd_sc_hd__buf_1
xlw1 fw1 0 0 vdd vdd fw1_in sky130_fd_sc_hd__buf_1
xlw2 fw2 0 0 vdd vdd fw2_in sky130_fd_sc_hd__buf_1
xlw3 fw3 0 0 vdd vdd fw3_in sky130_fd_sc_hd__buf_1
xll0 fl0 0 0 vdd vdd fl0_in sky130_fd_sc_hd__buf_1
xll1 fl1 0 0 vdd vdd fl1_in sky130_fd_sc_hd__buf_1
xll2 fl2 0 0 vdd vdd fl2_in sky130_fd_sc_hd__buf_1
xll3 fl3 0 0 vdd vdd fl3_in sky130_fd_sc_hd__buf_1

* the compare latch regenerates in tens of picoseconds, and at the default truncation tolerance
* of 7 its first flag decisions came out against inputs of 100 mV; at 3 they follow the input
.options klu trtol=3 rshunt=1e12

.control
set num_threads=1
save v(src) v(s0) v(s1) v(s2) v(s3) v(c0) v(c1) v(c2) v(c3) v(r0) v(r1) v(r2) v(r3)
+ v(cmp0) v(cmp1) v(cmp2) v(cmp3) v(fw0) v(fw1) v(fw2) v(fw3) v(fl0) v(fl1) v(fl2) v(fl3)
+ v(xquad.xslice0.c1) v(xquad.xslice0.wunit) v(xquad.xslice0.lunit) v(xquad.xslice1.c1) v(xquad.xslice1.wunit) v(xquad.xslice1.lunit) v(xquad.xslice2.c1) v(xquad.xslice2.wunit) v(xquad.xslice2.lunit) v(xquad.xslice3.c1) v(xquad.xslice3.wunit) v(xquad.xslice3.lunit) v(xquad.xslice0.clk) v(xquad.xslice1.clk) v(xquad.xslice2.clk) v(xquad.xslice3.clk)
tran $&step $&finish
echo "supply_v = $&supply"
echo "per $&per vdd $&supply" > flag_params.txt
set wr_singlescale
set wr_vecnames
wrdata flag_waves.txt v(src) v(s0) v(s1) v(s2) v(s3) v(c0) v(c1) v(c2) v(c3) v(r0) v(r1) v(r2) v(r3)
+ v(cmp0) v(cmp1) v(cmp2) v(cmp3) v(fw0) v(fw1) v(fw2) v(fw3) v(fl0) v(fl1) v(fl2) v(fl3)
+ v(xquad.xslice0.c1) v(xquad.xslice0.wunit) v(xquad.xslice0.lunit) v(xquad.xslice1.c1) v(xquad.xslice1.wunit) v(xquad.xslice1.lunit) v(xquad.xslice2.c1) v(xquad.xslice2.wunit) v(xquad.xslice2.lunit) v(xquad.xslice3.c1) v(xquad.xslice3.wunit) v(xquad.xslice3.lunit) v(xquad.xslice0.clk) v(xquad.xslice1.clk) v(xquad.xslice2.clk) v(xquad.xslice3.clk)
.endc
.end
