# schmitt_edge: width error against input high level

The thresholds are centred on 0.35 vdd, the midpoint of an input that swings to 0.7 vdd. Any other high level moves the input's own 50% crossings away from the threshold centre, and with the 6.25 ns ramp the width changes by about 2 x (0.5 x level - 0.35) / level x 6.25 ns. The table holds the measured width error from benches/schmitt.sp with the deck parameter high_level swept (`signoff sim CONFIG schmitt --corner CORNER --at high_level=0.6,0.7,0.8,0.9,1.0` on a configuration that lists the bench), run outside CI.

| high level (vdd) | tt (%) | ss_cold (%) | ff_hot (%) |
|---|---|---|---|
| 0.6 | -1.09 | -1.24 | -1.07 |
| 0.7 | 0.03 | -0.01 | -0.01 |
| 0.8 | 0.85 | 0.93 | 0.79 |
| 0.9 | 1.49 | 1.66 | 1.43 |
| 1.0 | 2.00 | 2.24 | 1.95 |

The block meets the 0.3% allowance only for a high level within about 0.67 to 0.73 vdd. The error is geometric and any fixed-threshold input has it. An input whose amplitude drifts with coil coupling would need a reference that follows the input's own peak.
