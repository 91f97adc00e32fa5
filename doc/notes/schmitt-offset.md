# schmitt_edge: threshold offset and width error from mismatch

The width error of schmitt_edge (schmitt.width_error_pct, a share of the period) is held to ±0.3% at every corner on the nominal circuit. Its random part is budgeted separately (PWM discriminator architecture, section Budgets): the mean ± 3 sigma of 20 fixed-seed samples at tt must stay within ±0.6%. Calibration does not see this error, because it shorts the comparator inputs behind the Schmitt.

## First sizing: short hysteresis loads

The first sizing used minimum-length hysteresis loads (0.5 and 0.75 um by 0.15 um) to keep the comparator fast. Its static threshold centre had a sigma of 57 to 70 mV over 20 mismatch samples at tt, and the hysteresis ranged from 5 to 220 mV. Each 10 mV of centre error moves the width error by about 0.1% of the period, so one sample in three was outside the 0.3% allowance. Load mismatch dominated because the loads ran at a higher gm/ID than the pair.

The loads and output mirrors were lengthened to L = 1 um (0.6 and 0.9 um wide), and the pair was widened to 4 um by 0.5 um. To keep the delay, the tail current was raised from 6.5 to 10 uA and the divider current was halved. The centre sigma fell to 11 to 12 mV at each corner.

## Second sizing: width error still too wide

With that sizing the width error had a sigma of 0.25% over the 20 samples at tt (-0.45 to +0.43%), a mean ± 3 sigma of -0.74 to +0.77%, outside ±0.6%. Longer loads (L = 2 um) gave a centre sigma of 7 mV, but the loads then squeezed the pair into triode at ss_cold and the corner spread grew to 1.5%.

The centre error alone accounts for only about half of that sigma. Each device's share was found by shifting its gate by 5 mV in a scratch copy of the schmitt bench (nominal, tt) and scaling the change by the threshold sigma of its geometry, taken from 150 instances of the kit's mismatch models. The output stages, which compare a copy of the left current with a mirrored copy of the right one, move the edge timing as much as the pair does, because the regenerative flip of left and right takes several hundred picoseconds and a current error shifts the instant at which the copies cross.

| devices | second sizing (%) | final sizing (%) |
|---|---|---|
| input pair | 0.096 | 0.056 |
| diode loads | 0.104 | 0.051 |
| cross-coupled loads | 0.057 | 0.025 |
| output nmos mirrors | 0.051 | 0.041 |
| output pmos mirrors | 0.098 | 0.052 |
| root sum of squares | 0.19 | 0.10 |
| sigma of the 20 samples | 0.25 | 0.13 |

The sum leaves out current-factor mismatch and the delay chains, which is why it falls short of the sampled figure.

## Fix

The front end was scaled by three at the same current density, so the gm/ID of every device and the speed stay as they were while the threshold sigma of each device falls by the square root of three:

| device | second sizing | final sizing |
|---|---|---|
| tail (pfet_01v8_lvt) | 6/1 um, 7.0 uA | 18/1 um, 20.4 uA |
| input pair (pfet_01v8_lvt) | 4/0.5 um | 12/0.5 um |
| diode loads | 0.6/1 um | 1.8/1 um |
| cross-coupled loads | 0.9/1 um | 2.7/1 um |
| output nmos mirrors | 0.6/1 um | 1.2/1 um |
| output pmos mirrors | 1/0.15 um | 2/0.5 um |
| xcneut | 1.4 um square | 2.5 um square |

The tail currents were measured at tt in a scratch copy of the bench, averaged over one period. The second sizing was taken to carry 10 uA, but its tail carries 7.0 uA. The output nmos mirrors were only doubled, to two thirds of the diode size, so their gates load left and right less than a threefold copy would. The pmos mirrors were lengthened to 0.5 um, which halved their share. Lengthening the nmos mirrors to 2.4/2 um as well made things worse: their gate capacitance on left and right added about 2 ns of delay, the sigma rose to 0.17% and the nominal error reached -0.45% at ss_cold.

The tail capacitance grew with the pair, so xcneut was chosen again. One fF now moves the width error by about 0.025% of the period at tt and 0.05% at ss_cold. Squares of 2.2, 2.4, 2.5 and 2.6 um were tried, and 2.5 um puts the three corners closest to zero:

| xcneut side (um) | tt (%) | ss_cold (%) | ff_hot (%) |
|---|---|---|---|
| 2.2 | -0.011 | -0.201 | 0.034 |
| 2.4 | 0.038 | -0.101 | 0.055 |
| 2.5 | 0.063 | -0.048 | 0.066 |
| 2.6 | 0.089 | 0.007 | 0.078 |

The larger pair kicks the reference by about ±5 mV at each edge instead of ±2 mV. The kick peaks after the input has crossed the threshold and is the same on both edges, so xcref was left at 200 fF.

## Results

Figures on the schematic, from `signoff sim signoff/discriminator.toml schmitt --corner CORNER` for each corner and `signoff sim signoff/discriminator.toml schmitt --corner tt --samples 20` for the mismatch run (both with `-j 2`). The mean and sigma were computed from the 20 printed values of width_error_pct.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| width_error_pct, nominal | 0.063 | -0.048 | 0.066 |
| er_width_ns | 0.94 | 1.43 | 0.72 |
| ef_width_ns | 0.94 | 1.43 | 0.73 |
| d_delay_ns | 3.69 | 5.12 | 2.95 |
| db_delay_ns | 3.76 | 5.07 | 3.02 |
| stray_pulse_v | 3.0e-5 | 3.3e-5 | 9.2e-5 |
| power_uw | 71.6 | 42.8 | 115.5 |

| 20 samples at tt | second sizing | final sizing |
|---|---|---|
| mean (%) | 0.015 | 0.056 |
| sigma (%) | 0.252 | 0.131 |
| smallest, largest (%) | -0.45, 0.43 | -0.19, 0.27 |
| mean ± 3 sigma (%) | -0.74, 0.77 | -0.34, 0.45 |
| power_uw, mean | 37.4 | 70.5 |

The second sizing drew 37.8 uW at tt, 23.9 uW at ss_cold and 59.7 uW at ff_hot, so the supply power of the decoder grows by about 34 uW at tt. The pulse widths and delays are within 0.3 ns of the second sizing at every corner, and the pulse generators are unchanged. The static hysteresis is about 40 mV at tt in both sizings, found by a DC sweep of din up and down in a scratch copy of the bench.

The whole decoder still decodes with the final sizing. `signoff sim signoff/discriminator.toml decode --corner tt --at freq=10e6` gave 0 bit errors, the first valid bit at 2.82 us and analog_power_uw of 224.9. `signoff sim signoff/discriminator.toml decode --corner ff_hot --at freq=11e6` gave 0 bit errors, so the shorter er and ef pulses still set and clear the window latches there, with analog_power_uw of 290.7. The power bench, the decode runs at ss_cold and at 9 MHz, and the resolution search were not run on this sizing.
