schmitt_edge bench: pulse-width distortion, edge pulses, delays and power

.param freq=10e6 high_level=0.7
.param period={1/freq} ramp=6.25n

vsup vdd 0 {vdd}
vgnd vss 0 0

* 50% duty input, linear 0-100% ramps of 6.25 ns (5 ns from 10% to 90%)
vsrc src 0 pulse(0 {high_level*vdd} {period/4} {ramp} {ramp} {period/2-ramp} {period})
rsrc src din 1k

xdut din d db er ef vdd vss schmitt_edge

* decoder loads: d and db five gate inputs with wire, er and ef nine gate inputs with wire
cw_d d vss 30f
cw_db db vss 30f
cw_er er vss 50f
cw_ef ef vss 50f

.tran 10p {4.25*period}
.save v(vdd) v(src) v(d) v(db) v(er) v(ef) i(vsup)

.control
set num_threads=1
run

meas tran supply avg v(vdd)
meas tran top max v(src)
let input_half = top/2
let output_half = supply/2

* third period, after the reference has settled
meas tran in_rise when v(src)=$&input_half rise=3
meas tran in_fall when v(src)=$&input_half td=$&in_rise fall=1
meas tran in_next when v(src)=$&input_half td=$&in_fall rise=1
meas tran er_rise when v(er)=$&output_half td=$&in_rise rise=1
meas tran er_fall when v(er)=$&output_half td=$&er_rise fall=1
meas tran ef_rise when v(ef)=$&output_half td=$&in_fall rise=1
meas tran ef_fall when v(ef)=$&output_half td=$&ef_rise fall=1
meas tran d_rise when v(d)=$&output_half td=$&in_rise rise=1
meas tran db_rise when v(db)=$&output_half td=$&in_fall rise=1

* no edge pulse may fire on the opposite input edge
meas tran er_stray max v(er) from=$&in_fall to=$&in_next
meas tran ef_stray max v(ef) from=$&in_rise to=$&in_fall

meas tran supply_current avg i(vsup) from=$&in_rise to=$&in_next

let period_s = in_next - in_rise
let width_error_pct = 100*((ef_rise - er_rise) - (in_fall - in_rise))/period_s
let er_width_ns = 1e9*(er_fall - er_rise)
let ef_width_ns = 1e9*(ef_fall - ef_rise)
let er_delay_ns = 1e9*(er_rise - in_rise)
let ef_delay_ns = 1e9*(ef_rise - in_fall)
let d_delay_ns = 1e9*(d_rise - in_rise)
let db_delay_ns = 1e9*(db_rise - in_fall)
let stray_pulse_v = max(er_stray, ef_stray)
let power_uw = -1e6*supply_current*supply

echo "width_error_pct = $&width_error_pct"
echo "er_width_ns = $&er_width_ns"
echo "ef_width_ns = $&ef_width_ns"
echo "er_delay_ns = $&er_delay_ns"
echo "ef_delay_ns = $&ef_delay_ns"
echo "d_delay_ns = $&d_delay_ns"
echo "db_delay_ns = $&db_delay_ns"
echo "stray_pulse_v = $&stray_pulse_v"
echo "power_uw = $&power_uw"
.endc

.end
