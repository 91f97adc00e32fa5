# schmitt_edge: threshold offset from mismatch

## Cause

The first sizing used minimum-length hysteresis loads (0.5 and 0.75 um by 0.15 um) to keep the comparator fast. Its static threshold centre had a sigma of 57 to 70 mV over 20 mismatch samples at tt, and the hysteresis ranged from 5 to 220 mV. Each 10 mV of centre error moves the width error by about 0.1% of the period, so one sample in three was outside the 0.3% allowance. Load mismatch dominated because the loads run at a higher gm/ID than the pair.

## Fix

The loads and output mirrors were lengthened to L = 1 um (0.6 and 0.9 um wide), and the pair was widened to 4 um by 0.5 um. To keep the delay, the tail current was raised from 6.5 to 10 uA and the divider current was halved. The centre sigma is now 11 to 12 mV at each corner, with a hysteresis of 63 mV (sigma 8 mV).

## Remaining

The width error has a sigma of 0.25% at tt over 20 samples (-0.45% to +0.43%), so the 0.3% allowance is exceeded at about 1.2 sigma. Longer loads (L = 2 um) gave 7 mV, but then the loads squeezed the pair into triode at ss_cold and the corner spread grew to 1.5%. Halving the sigma needs about four times the gate area at the same speed, and so about four times the current, which the 40 uW allowance does not leave room for. Calibration does not see this offset, because it shorts the comparator inputs behind the Schmitt.
