# schmitt_edge: width error against input high level

The thresholds are centred on 0.35 vdd, the midpoint of an input that swings to 0.7 vdd. Any other high level moves the input's own 50% crossings away from the threshold centre, and with the 6.25 ns ramp the width changes by about 2 x (0.5 x level - 0.35) / level x 6.25 ns. The table holds the measured width error from the schmitt bench with the deck parameter high_level swept (`signoff sim signoff/discriminator.toml schmitt --corner CORNER --at high_level=0.6,0.7,0.8,0.9,1.0`), run outside CI on the final sizing of the mismatch fix (schmitt_edge: threshold offset and width error from mismatch, section Fix). The row reports the levels other than 0.7 as missed, because its limit applies at 0.7 vdd.

| high level (vdd) | tt (%) | ss_cold (%) | ff_hot (%) |
|---|---|---|---|
| 0.6 | -1.08 | -1.28 | -1.02 |
| 0.7 | 0.06 | -0.05 | 0.07 |
| 0.8 | 0.90 | 0.89 | 0.90 |
| 0.9 | 1.55 | 1.61 | 1.57 |
| 1.0 | 2.07 | 2.17 | 2.10 |

The earlier sizing gave -1.09, 0.85 and 2.00% at tt for 0.6, 0.8 and 1.0 vdd, so the larger pair changes the curve by less than 0.1% of the period. The block meets the 0.3% allowance only for a high level within about 0.68 to 0.73 vdd. The error is geometric and any fixed-threshold input has it. An input whose amplitude drifts with coil coupling would need a reference that follows the input's own peak.
