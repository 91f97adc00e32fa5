charge ratio of one slice's integrators and preamp at 50% duty
.param per=100n
.param duty=0.5

vdd vdd 0 {vdd}
ib vdd ibias 5u
xbias ibias vbp vbpc vbpt vbn vpark vdd 0 bias
xbranch vbp vbpc ib vdd branch
xcapsw ib c1 c2 c1out c2out vpark p s c r cal er ef vdd 0 capsw

* the preamp is the integrators' real load, switched onto them in c
xpreamp c2out c1out outp outn vbpt trimp trimn vdd 0 preamp
xdac 0 0 0 0 0 vdd trimp trimn vbn vdd 0 trimdac

* edge pulses and roles from ideal sources through kit buffers
* rising edges at per/2 + k per, falling edges duty per later
* two rounds of r p s c, because the preamp inputs park at the level of the last compare
ver era 0 pulse(0 {vdd} {per/2} 100p 100p 1n {per})
vef efa 0 pulse(0 {vdd} {per/2+duty*per} 100p 100p 1n {per})
vr ra 0 pwl(0 {vdd} {per+2n} {vdd} {per+2.1n} 0 {4*per+2n} 0 {4*per+2.1n} {vdd}
+ {5*per+2n} {vdd} {5*per+2.1n} 0)
vp pa 0 pwl(0 0 {per+2n} 0 {per+2.1n} {vdd} {2*per+2n} {vdd} {2*per+2.1n} 0
+ {5*per+2n} 0 {5*per+2.1n} {vdd} {6*per+2n} {vdd} {6*per+2.1n} 0)
vs sa 0 pwl(0 0 {2*per+2n} 0 {2*per+2.1n} {vdd} {3*per+2n} {vdd} {3*per+2.1n} 0
+ {6*per+2n} 0 {6*per+2.1n} {vdd} {7*per+2n} {vdd} {7*per+2.1n} 0)
vc ca 0 pwl(0 0 {3*per+2n} 0 {3*per+2.1n} {vdd} {4*per+2n} {vdd} {4*per+2.1n} 0
+ {7*per+2n} 0 {7*per+2.1n} {vdd})
vcal cala 0 0
xber era 0 0 vdd vdd er sky130_fd_sc_hd__buf_2
xbef efa 0 0 vdd vdd ef sky130_fd_sc_hd__buf_2
xbr ra 0 0 vdd vdd r sky130_fd_sc_hd__buf_2
xbp pa 0 0 vdd vdd p sky130_fd_sc_hd__buf_2
xbs sa 0 0 vdd vdd s sky130_fd_sc_hd__buf_2
xbc ca 0 0 vdd vdd c sky130_fd_sc_hd__buf_2
xbcal cala 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2

.control
set num_threads=1
tran 20p 740n
meas tran v1 find v(c1) at=739n
meas tran v2 find v(c2) at=739n
meas tran vib_max max v(ib)
let ratio = v2/v1
let shift_signed_pct = 100*(v1-v2)/(2*v1)
let shift_pct = abs(shift_signed_pct)
let v1_mv = 1e3*v1
let v2_mv = 1e3*v2
echo "v1_mv = $&v1_mv"
echo "v2_mv = $&v2_mv"
echo "charge_ratio = $&ratio"
echo "threshold_shift_pct = $&shift_pct"
echo "threshold_shift_signed_pct = $&shift_signed_pct"
.endc
.end
