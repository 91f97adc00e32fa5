# Trim DAC range, monotonicity and residual

## Cause

The first trim DAC was five binary bits (units of 1, 2, 4, 8 and 16). Its first landing reached about ±15.7 mV at ss_cold, against untrimmed offsets up to 21 mV in 60 fixed-seed samples, and its mid-scale step (code 15 to 16, where the 16-unit group replaces the other 15 units) fell the wrong way in some mismatch samples, by −1 to +4 mV. The search keeps the highest code that still decides 0, so the residual reaches one full step: with a 1.13 mV LSB at tt the worst trimmed offset was 2.73 mV against 3 mV, with no room for the 1.5 mV design target (the plan's Calibration and Budgets sections).

## Attempts

1. Five binary bits, units w = 0.42, l = 2 at about 35 nA (the first landing): figures above.
2. Six bits: the three MSBs drive seven equal thermometer segments of eight units each, decoded by kit cells (nor3, nor2, a21oi, inv, o21ai, nand2, nand3), and the three LSBs stay binary (1, 2 and 4 units). A higher code only adds segments, so the large steps cannot fall the wrong way. Where the binary bits hand over to the next segment, eight units come in and seven go out, a one-unit step. The units grew to w = 1, l = 8 at about 20 nA for a unit mismatch near 3%, so the spread of that step is about 0.12 of a unit. The local bias copies the vbn diode through eight vbn-sized devices in series; narrower segments moved the copy ratio by 18% either way over the corners.
3. The offset bench then failed one sample at ff_hot: after the search, the latch still decided 1 at 0.5 mV below the threshold that the bisection had found. The fault looked like the bench's numerics rather than the DAC. Each decision is a transient that starts from an operating point, and at the default reltol the decision depended on the analyses run before it: a sweep of the input from below and from above put the threshold at −0.2 mV, while the bisection, after the search's history, had found 0.64 mV. At reltol = 1e-5 the sweeps up and down and the bisection agree within one bisection step, and that sample ran in 37 s instead of 50 s. The bench now sets reltol = 1e-5. The same disagreement is still seen outside the specification's corners: at ff, 1.98 V, 85 C with res and cap high, two of 20 samples end 1.86 and 2.05 mV from threshold, while a fresh sweep at the same code puts the threshold between 0.55 and 1.05 mV, in both directions (the crossings note). Its cause is not found.

## Figures

From `signoff sim signoff/discriminator.toml offset --corner tt,ss_cold,ff_hot -j 4` (20 fixed-seed samples at each corner, reltol = 1e-5, with each group of parallel units written as one instance, see below):

| corner | LSB | largest step | smallest range | largest untrimmed | 1.2 × untrimmed | largest trimmed | non-monotonic steps |
|---|---|---|---|---|---|---|---|
| tt | 0.80 to 0.98 mV | 1.16 mV | 24.94 mV | 14.62 mV | 17.54 mV | 0.86 mV | 0 |
| ss_cold | 0.71 to 0.88 mV | 1.05 mV | 22.14 mV | 16.32 mV | 19.58 mV | 0.77 mV | 0 |
| ff_hot | 0.97 to 1.17 mV | 1.36 mV | 30.29 mV | 20.89 mV | 25.06 mV | 0.98 mV | 0 |

The narrowest margin of range over 1.2 times the worst untrimmed offset is 2.6 mV, at ss_cold. The rows trim_residual (at most 1.5 mV) and trim_monotonic (no step that fails to fall) hold the last two columns in every sample at every corner, and the goal trim_range_margin_mv holds each corner's range against its own untrimmed offset. The nominal untrimmed offset, with no mismatch, is 3.1 mV at tt, 1.9 mV at ss_cold and 8.7 mV at ff_hot (`--samples 0`).

## Rows that judged tt alone

The paragraph above said that trim_residual and trim_monotonic hold every sample at every corner, but neither row listed its corners, and a row with samples is judged at the typical corner unless it lists them. The clean-clone run of f3f1691 wrote trim_residual and trim_monotonic for the 20 tt samples only, while the offset bench ran all 60 samples for offset_trimmed. In that run's logs every one of the 60 samples printed nonmonotonic_steps = 0, and the largest trimmed offset over them was 1.14 mV (ff_hot, sample 20), so both figures held at every corner, unjudged at two of them. Both rows now list tt, ss_cold and ff_hot, which the offset runs already cover. In the clean-clone run of c51f41e both rows judged all 60 samples: trim_residual 1.14 mV at worst (ff_hot, sample 20) and trim_monotonic 0 in every sample.

## Run time

The six-bit DAC has 63 unit devices, and the first netlist wrote each as its own instance. Four DACs then made the whole-decoder deck about 40% slower (ten periods at tt: 162 s against 116 s with the five-bit DAC). Each group of units that always switches together (the binary groups of 1, 2 and 4 and the seven segments of 8), and the seven-unit diode and four-unit PMOS diode, is now one instance with m = n and mult = n. ngspice multiplies the device by m, and the kit divides the threshold draw by the square root of mult, which is the spread of n independent units in parallel. The nominal offset run at tt printed the same code, LSB, range and offsets to every digit as with the units written out, and ten decode periods at tt took 112 s against 134 s run side by side. The mismatch draws differ from those of the netlist with the units written out, so the figures above come from a new run; an earlier run with the units written out (same seeds) gave a smallest range of 21.61 mV against 1.2 × 16.92 mV at ss_cold, and at most 0.95 mV trimmed.
