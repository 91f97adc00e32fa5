# Comparator threshold that followed the held decision

## Cause

In the clean-clone CI run of 2945197, the offset bench at ff_hot sample 12 gave no value for offset_trimmed. Its bisection found the trimmed threshold at +0.516 mV. The check that follows decides 0.5 mV above and then 0.5 mV below that threshold, and it decided 1 both times, so the measure of the 0 decision found nothing.

The StrongARM's hold latch was a pair of kit nor2 gates driven straight from the regeneration nodes op and on. Each nor gate's input PMOS sits in series with a second PMOS whose gate is the held output. The held state therefore turns one input's PMOS channel on and leaves the other's floating, and the two regeneration nodes see different gate capacitance. This unbalances them by an amount that depends on the last decision. The wire-load capacitors that the strongarm schematic carried until the quad was drawn had diluted the difference. Once they were removed (the drawn quad carries the real wiring), the threshold at ff_hot moved with the decision history by more than 0.5 mV. A rerun of that sample's deck with a sweep of ±1.2 mV in 0.2 mV steps, up and then down, found the threshold between 0 and +0.2 mV of the bisected one, but the ±0.5 mV check after the +0.5 mV decision still failed. The run's history decided the outcome, not the input.

## Fix

op and on now each drive one kit inv_1, and a nand2 pair on the inverted outputs holds the decision. opb and onb rest high during reset. Each inverter's load on its regeneration node is the same whatever the latch holds. The same deck with the buffered latch gave a trimmed threshold of 0.016 mV at that sample, with no undecided check. `signoff sim signoff/discriminator.toml offset --corner ff_hot -j 4` (working tree after 6dbb3a4, schematic comparator) then gave these results over the 20 samples: offset_trimmed at most 1.14 mV, trim_residual 1.14 mV against 1.5, no undecided decision, and no non-monotonic step.

The layout's hold row is now tap, inv_1, nand2_1, mirrored nand2_1, mirrored inv_1, tap. It has two more tracks (opb and onb, with a grounded track before cmpb and cmp). The quad grew from 442.3 × 143.5 µm to 442.3 × 145.6 µm (64,406 µm²). DRC, LVS and pex pass (`signoff run signoff/quad.toml --only drc,lvs,pex`).
