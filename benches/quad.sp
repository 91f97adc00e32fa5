quad: four slices deciding windows of 4% either way, and one window at 50% duty
.param freq=10e6
.param alpha=4
.param step=0.5n
.param per={1/freq}
.param dev={alpha/100}
.param high={0.7*vdd}
.param half=3.125n
.param shift={0.12*per}
.param finish={11.6*per}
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
xbias ibias vbp vbpc vbpt vbn vpark vdd 0 bias

* input pulses, 0 to 0.7 vdd with 5 ns edges through 1 kOhm
* pulse n rises at (n + 1/2) per, pulses 2 to 9 are decided at 4% either way and pulse 10 at 50%
vsrc src 0 pwl(
+ 0 0 {0.5*per-half} 0 {0.5*per+half} {high} {(1-dev)*per-half} {high}
+ {(1-dev)*per+half} 0 {1.5*per-half} 0 {1.5*per+half} {high} {(2+dev)*per-half} {high}
+ {(2+dev)*per+half} 0 {2.5*per-half} 0 {2.5*per+half} {high} {(3+dev)*per-half} {high}
+ {(3+dev)*per+half} 0 {3.5*per-half} 0 {3.5*per+half} {high} {(4-dev)*per-half} {high}
+ {(4-dev)*per+half} 0 {4.5*per-half} 0 {4.5*per+half} {high} {(5+dev)*per-half} {high}
+ {(5+dev)*per+half} 0 {5.5*per-half} 0 {5.5*per+half} {high} {(6-dev)*per-half} {high}
+ {(6-dev)*per+half} 0 {6.5*per-half} 0 {6.5*per+half} {high} {(7-dev)*per-half} {high}
+ {(7-dev)*per+half} 0 {7.5*per-half} 0 {7.5*per+half} {high} {(8+dev)*per-half} {high}
+ {(8+dev)*per+half} 0 {8.5*per-half} 0 {8.5*per+half} {high} {(9-dev)*per-half} {high}
+ {(9-dev)*per+half} 0 {9.5*per-half} 0 {9.5*per+half} {high} {(10+dev)*per-half} {high}
+ {(10+dev)*per+half} 0 {10.5*per-half} 0 {10.5*per+half} {high} {11*per-half} {high}
+ {11*per+half} 0 {11.5*per-half} 0 {11.5*per+half} {high} {(12+dev)*per-half} {high}
+ {(12+dev)*per+half} 0
+ )
rsrc src din 1k
xinput din d db er ef vdd 0 schmitt_edge

xquad vbp vbpc vbpt vpark p0 p1 p2 p3 s0 s1 s2 s3
+ c0 c1 c2 c3 r0 r1 r2 r3 cal d er ef
+ trimp0 trimn0 trimp1 trimn1 trimp2 trimn2 trimp3 trimn3
+ cmp0 cmp1 cmp2 cmp3 vdd 0 quad

* trim dacs at code 32, which sends one unit more to trimp than to trimn
* no code balances them exactly, since the 63 units cannot split evenly
xdac0 0 0 0 0 0 vdd trimp0 trimn0 vbn vdd 0 trimdac
xdac1 0 0 0 0 0 vdd trimp1 trimn1 vbn vdd 0 trimdac
xdac2 0 0 0 0 0 vdd trimp2 trimn2 vbn vdd 0 trimdac
xdac3 0 0 0 0 0 vdd trimp3 trimn3 vbn vdd 0 trimdac

* roles from ideal sources through kit buffers
* each change comes 0.12 per after the falling edge of a 50% pulse, clear of ef at 4% either way
* slice k is in r until its first p at (1 + k) per, then rotates p s c r, so it decides
* pulses 2 + k, 6 + k and 10 + k
vp0 pa0 0 pulse(0 {vdd} {1*per+shift} 100p 100p {per-100p} {4*per})
vs0 sa0 0 pulse(0 {vdd} {2*per+shift} 100p 100p {per-100p} {4*per})
vc0 ca0 0 pulse(0 {vdd} {3*per+shift} 100p 100p {per-100p} {4*per})
vr0 ra0 0 pulse({vdd} 0 {1*per+shift} 100p 100p {3*per-100p} {4*per})
vp1 pa1 0 pulse(0 {vdd} {2*per+shift} 100p 100p {per-100p} {4*per})
vs1 sa1 0 pulse(0 {vdd} {3*per+shift} 100p 100p {per-100p} {4*per})
vc1 ca1 0 pulse(0 {vdd} {4*per+shift} 100p 100p {per-100p} {4*per})
vr1 ra1 0 pulse({vdd} 0 {2*per+shift} 100p 100p {3*per-100p} {4*per})
vp2 pa2 0 pulse(0 {vdd} {3*per+shift} 100p 100p {per-100p} {4*per})
vs2 sa2 0 pulse(0 {vdd} {4*per+shift} 100p 100p {per-100p} {4*per})
vc2 ca2 0 pulse(0 {vdd} {5*per+shift} 100p 100p {per-100p} {4*per})
vr2 ra2 0 pulse({vdd} 0 {3*per+shift} 100p 100p {3*per-100p} {4*per})
vp3 pa3 0 pulse(0 {vdd} {4*per+shift} 100p 100p {per-100p} {4*per})
vs3 sa3 0 pulse(0 {vdd} {5*per+shift} 100p 100p {per-100p} {4*per})
vc3 ca3 0 pulse(0 {vdd} {6*per+shift} 100p 100p {per-100p} {4*per})
vr3 ra3 0 pulse({vdd} 0 {4*per+shift} 100p 100p {3*per-100p} {4*per})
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

* v2 - v1 at the 50% window is about 0.1% of v1, and at the default reltol the boundary figure
* moved by up to 0.08% with the time step. At 1e-4 the 0.5 ns step agrees with 0.05 ns.
* a drawn plate that a wiring slip leaves unconnected is a node with capacitors alone, which
* makes the operating point singular; 1 TOhm from every node to ground gives it a dc path and
* gives a 0.5 pF capacitor unit a 0.5 s time constant, against the 1.3 us that the bench simulates
.options klu reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(src) v(er) v(ef) v(s0) v(s1) v(s2) v(s3) v(c0) v(c1) v(c2) v(c3)
+ v(cmp0) v(cmp1) v(cmp2) v(cmp3) v(xquad.xslice0.c1) v(xquad.xslice0.c2) v(xquad.xslice1.c1) v(xquad.xslice1.c2) v(xquad.xslice2.c1) v(xquad.xslice2.c2) v(xquad.xslice3.c1) v(xquad.xslice3.c2)
tran $&step $&finish
echo "supply_v = $&supply"
echo "per $&per vdd $&supply" > quad_params.txt
set wr_singlescale
set wr_vecnames
wrdata quad_waves.txt v(src) v(er) v(ef) v(s0) v(s1) v(s2) v(s3) v(c0) v(c1) v(c2) v(c3)
+ v(cmp0) v(cmp1) v(cmp2) v(cmp3) v(xquad.xslice0.c1) v(xquad.xslice0.c2) v(xquad.xslice1.c1) v(xquad.xslice1.c2) v(xquad.xslice2.c1) v(xquad.xslice2.c2) v(xquad.xslice3.c1) v(xquad.xslice3.c2)
.endc
.end
