trim dac settling after the supply comes up

* signoff supplies vdd, the temperature and the corner models
* the dc values set the operating point and the pwl values the transient
* a fast ramp leaves the dac's own bias the least time to charge before the supply is in range
.param ramp=50n
vsup vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
iref vdd ibias dc 5u pwl(0 0 {ramp} 5u)
xbias ibias vbp vbpc vbpt vbn vpark vdd 0 bias

* the decoder's four dacs, each at code 63 into a preamp
vcm cm 0 dc 0.43 pwl(0 0 {ramp} 0.43)
vmeas trimp0 trimpm 0
xpre0 cm cm outp0 outn0 vbpt trimp0 trimn0 vdd 0 preamp
xdac0 vdd vdd vdd vdd vdd vdd trimpm trimn0 vbn vdd 0 trimdac
xpre1 cm cm outp1 outn1 vbpt trimp1 trimn1 vdd 0 preamp
xdac1 vdd vdd vdd vdd vdd vdd trimp1 trimn1 vbn vdd 0 trimdac
xpre2 cm cm outp2 outn2 vbpt trimp2 trimn2 vdd 0 preamp
xdac2 vdd vdd vdd vdd vdd vdd trimp2 trimn2 vbn vdd 0 trimdac
xpre3 cm cm outp3 outn3 vbpt trimp3 trimn3 vdd 0 preamp
xdac3 vdd vdd vdd vdd vdd vdd trimp3 trimn3 vbn vdd 0 trimdac

.control
set num_threads=1

* settled full-scale current
op
let iop_op = i(vmeas)
set iop = $&iop_op

* every node from 0 V
tran 20n 30u uic
let idac = i(vmeas)
let iop = $iop
let err = abs(idac - iop)/abs(iop)

* last time the current lies 1% or more from its settled value, after the ramp
meas tran t_last when err=0.01 cross=last
meas tran iend find idac at=30u
let dac_settle_us = 1e6*(t_last - 50n)
let dac_full_scale_na = 1e9*abs(iop)
let dac_end_error_pct = 100*abs(iend - iop)/abs(iop)
echo "dac_full_scale_na = $&dac_full_scale_na"
echo "dac_end_error_pct = $&dac_end_error_pct"
echo "dac_settle_us = $&dac_settle_us"
.endc
.end
