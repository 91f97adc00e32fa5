# Quad bench boundary figure and the solver tolerance

The quad bench reads the 50% boundary of one slice from C1 and C2 just ahead of the compare edge, after a window at 50% duty. As in the ratio bench, the shift is (v1 − v2)/(2 v1) as a share of the period. The window is measured from the rising edges of er and ef, so the figure leaves out schmitt_edge's own width error and holds the quad alone.

## Cause

The first quad deck ran at the default reltol (1e-3). At tt and 9 MHz the boundary shift moved from 0.113% to 0.030% as the time step went from 0.5 to 0.05 ns, and neither v2 − v1 nor the measured window settled. At the 50% window v2 − v1 is under 0.6 mV on 485 mV, about 0.1% of v1, which is the size of the default relative tolerance. The bit errors were 0 at every step.

## Runs

Every run is `signoff sim signoff/quad.toml quad --corner tt --at freq=9e6 --at step=STEP`, the 0.05 ns runs taking 9 to 11 minutes. The first deck had three rounds of decisions and its 50% window on pulse 14, the present one has two rounds and the window on pulse 10.

| deck | reltol | step | v1 | v2 | window duty error | boundary shift |
|---|---|---|---|---|---|---|
| first | 1e-3 | 0.5 ns | 484.99 mV | 485.13 mV | 0.127% | 0.113% |
| first | 1e-3 | 0.2 ns | 485.17 mV | 484.92 mV | 0.071% | 0.097% |
| first | 1e-3 | 0.1 ns | 485.00 mV | 485.07 mV | 0.074% | 0.066% |
| first | 1e-3 | 0.05 ns | 484.91 mV | 485.46 mV | 0.086% | 0.030% |
| present | 1e-4 | 0.5 ns | 485.27 mV | 485.84 mV | 0.079% | 0.020% |
| present | 1e-4 | 0.2 ns | 485.26 mV | 485.79 mV | 0.076% | 0.021% |
| present | 1e-4 | 0.1 ns | 485.29 mV | 485.85 mV | 0.077% | 0.019% |
| present | 1e-4 | 0.05 ns | 485.27 mV | 485.82 mV | 0.077% | 0.020% |

## Result

The quad deck sets reltol = 1e-4 and keeps the 0.5 ns step of the decode benches. At that tolerance the four steps agree within 0.002%, and one run at tt takes about 2.5 minutes. The ratio bench runs at the default tolerance with a 0.02 ns step. A scratch copy of its deck at tt with reltol = 1e-4 printed a threshold shift of 0.048%, against 0.055% at the default (`signoff sim signoff/discriminator.toml ratio --corner tt`), so its finer step keeps it within 0.01%.

At 10 MHz and tt the quad bench prints 0.019% and the ratio bench 0.055%. The two fixtures differ in their edge pulses (schmitt_edge against kit buffers), in when the roles change, and in the compare that set the parked preamp level before the 50% window.

## Figures

From `signoff sim signoff/quad.toml quad --corner CORNER -j 2` at each corner, on the schematic. Each run has eight decisions at 4% either way, two for each slice.

| corner | bit errors, 9 MHz | boundary shift, 9 MHz | bit errors, 11 MHz | boundary shift, 11 MHz |
|---|---|---|---|---|
| tt | 0 | 0.020% | 0 | 0.018% |
| ss_cold | 0 | 0.003% | 0 | 0.001% |
| ff_hot | 0 | 0.031% | 0 | 0.028% |
