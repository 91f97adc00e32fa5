offset of one slice comparator, before and after the trim search

* signoff supplies vdd, the temperature, the corner models and the mismatch seed

* supplies and bias
vsup vdd 0 {vdd}
vgnd vss 0 0
iref vdd ibias 5u
xbias ibias vbp vbpc vbpt vbn vpark vdd vss bias

* sampling common mode
* the branch's nominal 4.29 uA charges a c1-like pair of units for one 10 MHz period,
* so the common mode follows the mim corner as v1 does in the slice
ical 0 ncal pulse(0 4.2857u 0 0.1n 0.1n 100n 1)
rcal ncal 0 1e12
xcal1 ncal 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcal2 ncal 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* held inputs, c2 on inp and c1 on inn
* the input difference is vset, plus a servo term that holds the preamp balanced in the dc sweep
vcm cm 0 0.43
vset dset 0 0
eservo diff dset outn outp 0
edp srcp cm diff 0 0.5
edn cm srcn diff 0 0.5
rsrcp srcp c2 100k
rsrcn srcn c1 100k
xc2 c2 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xc1a c1 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xc1b c1 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* trim code, b5 the msb
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0

* comparator
xpre c2 c1 outp outn vbpt trimp trimn vdd vss preamp
xdac b0 b1 b2 b3 b4 b5 trimp trimn vbn vdd vss trimdac
xsa outp outn clk q qb vdd vss strongarm

* c·d-like clock, 10 MHz and 50 ns high, rising at 2 ns
vclk clksrc 0 pulse(0 {vdd} 2n 1n 1n 49n 100n)
rclk clksrc clkin 1k
xclkbuf clkin vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

* decision read by a kit inverter, as at the controller crossing
xqload q vss vss vdd vdd qread sky130_fd_sc_hd__inv_1

* the latch decides from the operating point that each transient starts from; at the default
* reltol its decision hung on the analyses run before it, and one search ended about 1 mV from
* the threshold that a fresh sweep finds; at 1e-5 the two agreed (see the trim DAC note)
.option reltol=1e-5

.control
set num_threads=1

* search state is made before the first analysis so that it survives every run
let vsupply = 0
let half = 0
let vcm_v = 0
let undecided = 0
let phase = 0
let steps = 0
let k = 0
let code = 0
let level = 0
let lo = 0
let hi = 0
let mid = 0
let thfinal = 0
let thdc = vector(64)
let tone = 0
let tzero = 0

* common mode from the mim pair
tran 0.5n 101n
meas tran v1 find v(ncal) at=100.5n
let vcm_v = v1
let vsupply = v(vdd)[0]
let half = vsupply/2
alter vcm dc = $&vcm_v

* every code goes through the one setter below, and every decision through the one transient
* phase 0 sweeps the 64 codes at dc with the servo closed
* phase 1 is the controller's search from the msb with the inputs shorted, five steps on bits 5 to 1
* phase 2 starts from its code with bit 0 set, as the controller leaves it
* phase 2 then bisects the threshold at that code
* a decision is one clock edge from the operating point, read 10 ns after clk rises
while phase < 3
  if phase eq 0
    let steps = 64
    alter eservo gain = 1e3
  end
  if phase eq 1
    alter eservo gain = 0
    let steps = 5
    let code = 0
    let mid = 0
  end
  if phase eq 2
    let code = code + 1
    let steps = 9
    let lo = -0.008
    let hi = 0.008
  end

  let k = 0
  while k < steps
    if phase eq 0
      let code = k
    end
    if phase eq 1
      let code = code + 2^(5 - k)
    end
    if phase eq 2
      let mid = (lo + hi)/2
    end

    foreach bit 0 1 2 3 4 5
      let level = vsupply*(floor(code/2^$bit) - 2*floor(code/2^($bit + 1)))
      alter vb$bit dc = $&level
    end

    if phase eq 0
      op
      let thdc[k] = v(diff)
    else
      alter vset dc = $&mid
      tran 0.02n 12n
      meas tran qv find v(q) at=12n
      meas tran qbv find v(qb) at=12n
      if abs(qv - qbv) < half
        let undecided = undecided + 1
      end
      if qv > half
        if phase eq 1
          let code = code - 2^(5 - k)
        else
          let hi = mid
        end
      else
        let lo = mid
      end
    end
    let k = k + 1
  end
  let phase = phase + 1
end
let thfinal = (lo + hi)/2

* decision time and hold, 0.5 mV either side of the trimmed threshold
* q is read again after the clock has fallen, as the controller reads it
let mid = thfinal + 0.0005
alter vset dc = $&mid
tran 0.02n 62n
meas tran tdec1 trig v(clk) val=$&half rise=1 targ v(xsa.op) val=$&half rise=1
meas tran qearly find v(q) at=12n
meas tran qlate find v(q) at=62n
let tone = tdec1
if (qearly < half) | (qlate < half)
  let undecided = undecided + 1
end
let mid = thfinal - 0.0005
alter vset dc = $&mid
tran 0.02n 62n
meas tran tdec0 trig v(clk) val=$&half rise=1 targ v(xsa.on) val=$&half rise=1
meas tran qearly find v(q) at=12n
meas tran qlate find v(q) at=62n
let tzero = tdec0
if (qearly > half) | (qlate > half)
  let undecided = undecided + 1
end

* dc steps, which must all fall as the code rises
let nonmonotonic = 0
let stepmax = 0
let k = 0
while k < 63
  let step = thdc[k] - thdc[k + 1]
  if step <= 0
    let nonmonotonic = nonmonotonic + 1
  end
  if step > stepmax
    let stepmax = step
  end
  let k = k + 1
end

* zero trim current lies halfway between codes 31 and 32
* the dc sweep and the latch decisions differ by the kickback offset alone, the same at every code,
* so the untrimmed threshold is the dc one moved by the difference found at the final code
let thzero = (thdc[31] + thdc[32])/2
let range_v = min(thdc[0] - thzero, thzero - thdc[63])
let untrimmed = thzero + thfinal - thdc[code]

let untrimmed_mv = 1e3*abs(untrimmed)
let untrimmed_signed_mv = 1e3*untrimmed
let trimmed_mv = 1e3*abs(thfinal)
let lsb_mv = 1e3*(thdc[0] - thdc[63])/63
let step_max_mv = 1e3*stepmax
let range_mv = 1e3*range_v
let decide_ns = 1e9*max(tone, tzero)
let vcm_mv = 1e3*vcm_v
echo "vcm_mv = $&vcm_mv"
echo "code = $&code"
echo "lsb_mv = $&lsb_mv"
echo "step_max_mv = $&step_max_mv"
echo "range_mv = $&range_mv"
echo "nonmonotonic_steps = $&nonmonotonic"
echo "decide_ns = $&decide_ns"
echo "undecided = $&undecided"
echo "untrimmed_mv = $&untrimmed_mv"
echo "trimmed_mv = $&trimmed_mv"
echo "untrimmed_signed_mv = $&untrimmed_signed_mv"
.endc
.end
