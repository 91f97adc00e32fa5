offset of one slice comparator, before and after the trim search

* supplies and bias
vsup vdd 0 {vdd}
vgnd vss 0 0
iref vdd ibias 5u
xbias ibias vbp vbpc vbpt vbn vdd vss bias

* sampling common mode
* the branch's nominal 4.29 uA charges a c1-like pair of units for one 10 MHz period,
* so the common mode follows the mim corner as v1 does in the slice
ical 0 ncal pulse(0 4.2857u 0 0.1n 0.1n 100n 1)
rcal ncal 0 1e12
xcal1 ncal 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcal2 ncal 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* held inputs, c2 on inp and c1 on inn
vcm cm 0 0.43
vdp srcp cm 0
vdn cm srcn 0
rsrcp srcp c2 100k
rsrcn srcn c1 100k
xc2 c2 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xc1a c1 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xc1b c1 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* trim code
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0

* comparator
xpre c2 c1 outp outn vbpt trimp trimn vdd vss preamp
xdac b0 b1 b2 b3 b4 trimp trimn vbn vdd vss trimdac
xsa outp outn clk q qb vdd vss strongarm

* c·d-like clock, 10 MHz and 50 ns high, rising at 2 ns
vclk clksrc 0 pulse(0 {vdd} 2n 1n 1n 49n 100n)
rclk clksrc clkin 1k
xclkbuf clkin vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

* decision read by a kit inverter, as at the controller crossing
xqload q vss vss vdd vdd qread sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* search state is made before the first analysis so that it survives every run
let vsupply = 0
let half = 0
let vcm_v = 0
let undecided = 0
let lo = 0
let hi = 0
let mid = 0
let vhalf = 0
let k = 0
let code = 0
let level = 0
let th16 = 0
let th15 = 0
let thfinal = 0
let tone = 0
let tzero = 0

* common mode from the mim pair
tran 0.5n 101n
meas tran v1 find v(ncal) at=100.5n
let vcm_v = v1
let vsupply = v(vdd)[0]
let half = vsupply/2
alter vcm dc = $&vcm_v


* threshold at code 10000, 0.05 mV steps
* each decision is one clock edge from the operating point, read 10 ns after clk rises
let code = 16
let level = vsupply*(floor(code/16) - 2*floor(code/32))
alter vb4 dc = $&level
let level = vsupply*(floor(code/8) - 2*floor(code/16))
alter vb3 dc = $&level
let level = vsupply*(floor(code/4) - 2*floor(code/8))
alter vb2 dc = $&level
let level = vsupply*(floor(code/2) - 2*floor(code/4))
alter vb1 dc = $&level
let level = vsupply*(floor(code/1) - 2*floor(code/2))
alter vb0 dc = $&level
let lo = -0.05
let hi = 0.05
let k = 0
while k < 11
  let mid = (lo + hi)/2
  let vhalf = mid/2
  alter vdp dc = $&vhalf
  alter vdn dc = $&vhalf
  tran 0.02n 12n
  meas tran qv find v(q) at=12n
  meas tran qbv find v(qb) at=12n
  if abs(qv - qbv) < half
    let undecided = undecided + 1
  end
  if qv > half
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
let th16 = (lo + hi)/2

* threshold at code 01111, one step above
let code = 15
let level = vsupply*(floor(code/16) - 2*floor(code/32))
alter vb4 dc = $&level
let level = vsupply*(floor(code/8) - 2*floor(code/16))
alter vb3 dc = $&level
let level = vsupply*(floor(code/4) - 2*floor(code/8))
alter vb2 dc = $&level
let level = vsupply*(floor(code/2) - 2*floor(code/4))
alter vb1 dc = $&level
let level = vsupply*(floor(code/1) - 2*floor(code/2))
alter vb0 dc = $&level
let lo = th16 - 0.001
let hi = th16 + 0.004
let k = 0
while k < 7
  let mid = (lo + hi)/2
  let vhalf = mid/2
  alter vdp dc = $&vhalf
  alter vdn dc = $&vhalf
  tran 0.02n 12n
  meas tran qv find v(q) at=12n
  meas tran qbv find v(qb) at=12n
  if abs(qv - qbv) < half
    let undecided = undecided + 1
  end
  if qv > half
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
let th15 = (lo + hi)/2

* trim search as the controller runs it, inputs shorted
let vhalf = 0/2
alter vdp dc = $&vhalf
alter vdn dc = $&vhalf
let code = 0
let k = 4
while k >= 0
  let code = code + 2^k
  let level = vsupply*(floor(code/16) - 2*floor(code/32))
  alter vb4 dc = $&level
  let level = vsupply*(floor(code/8) - 2*floor(code/16))
  alter vb3 dc = $&level
  let level = vsupply*(floor(code/4) - 2*floor(code/8))
  alter vb2 dc = $&level
  let level = vsupply*(floor(code/2) - 2*floor(code/4))
  alter vb1 dc = $&level
  let level = vsupply*(floor(code/1) - 2*floor(code/2))
  alter vb0 dc = $&level
  tran 0.02n 12n
  meas tran qv find v(q) at=12n
  meas tran qbv find v(qb) at=12n
  if abs(qv - qbv) < half
    let undecided = undecided + 1
  end
  if qv > half
    let code = code - 2^k
  end
  let k = k - 1
end

* residual at the final code
let level = vsupply*(floor(code/16) - 2*floor(code/32))
alter vb4 dc = $&level
let level = vsupply*(floor(code/8) - 2*floor(code/16))
alter vb3 dc = $&level
let level = vsupply*(floor(code/4) - 2*floor(code/8))
alter vb2 dc = $&level
let level = vsupply*(floor(code/2) - 2*floor(code/4))
alter vb1 dc = $&level
let level = vsupply*(floor(code/1) - 2*floor(code/2))
alter vb0 dc = $&level
let lo = -0.008
let hi = 0.008
let k = 0
while k < 9
  let mid = (lo + hi)/2
  let vhalf = mid/2
  alter vdp dc = $&vhalf
  alter vdn dc = $&vhalf
  tran 0.02n 12n
  meas tran qv find v(q) at=12n
  meas tran qbv find v(qb) at=12n
  if abs(qv - qbv) < half
    let undecided = undecided + 1
  end
  if qv > half
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
let thfinal = (lo + hi)/2

* decision time and hold, 0.5 mV either side of the trimmed threshold
* q is read again after the clock has fallen, as the controller reads it
let mid = thfinal + 0.0005
let vhalf = mid/2
alter vdp dc = $&vhalf
alter vdn dc = $&vhalf
tran 0.02n 62n
meas tran tdec1 trig v(clk) val=$&half rise=1 targ v(xsa.op) val=$&half rise=1
meas tran qearly find v(q) at=12n
meas tran qlate find v(q) at=62n
let tone = tdec1
if (qearly < half) | (qlate < half)
  let undecided = undecided + 1
end
let mid = thfinal - 0.0005
let vhalf = mid/2
alter vdp dc = $&vhalf
alter vdn dc = $&vhalf
tran 0.02n 62n
meas tran tdec0 trig v(clk) val=$&half rise=1 targ v(xsa.on) val=$&half rise=1
meas tran qearly find v(q) at=12n
meas tran qlate find v(q) at=62n
let tzero = tdec0
if (qearly > half) | (qlate > half)
  let undecided = undecided + 1
end

* untrimmed offset is taken at zero trim current, halfway between codes 01111 and 10000
let untrimmed_mv = 1e3*abs(th16 + th15)/2
let trimmed_mv = 1e3*abs(thfinal)
let lsb_mv = 1e3*(th15 - th16)
let decide_ns = 1e9*max(tone, tzero)
let vcm_mv = 1e3*vcm_v
echo "vcm_mv = $&vcm_mv"
echo "code = $&code"
echo "lsb_mv = $&lsb_mv"
echo "decide_ns = $&decide_ns"
echo "undecided = $&undecided"
echo "untrimmed_mv = $&untrimmed_mv"
echo "trimmed_mv = $&trimmed_mv"
.endc
.end
