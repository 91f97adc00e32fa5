# Comparator offset after calibration in the decoder

The offset rows simulate the schematic preamp and latch on their own, with static inputs and a search of their own. In the whole decoder, with the extracted quad and the controller's calibration, comparators at ff_hot settled further than 3 mV from their threshold after calibration. The calibration bench (benches/calibration.sp, row `offset_calibrated`) shows this case. It runs the decoder through reset and the controller's search, with the decode bench's alternating lead at 4% as input, and then bisects each slice's threshold on windows near 50%. The threshold is c2out − c1out, read 0.3 ns before the slice's latch clock, halfway between the highest input decided 0 and the lowest decided 1.

## Causes

1. With C1 and C2 joined, the comparator inputs sat at I·(T + W)/(3·C_unit), which moves with the width W of the pulses that arrive during the search. The alternating lead gives each slice one bit value only, so two slices calibrated 2.7% of V1 low and two 2.7% high, about 13 mV either way at ff_hot, while every compare in operation sits at V1. The comparator's offset moves with its common mode (0.063 mV/mV at ff_hot on the schematic offset bench, and about 0.085 mV/mV on the extracted quad). A run with every pulse at 50% during the search (ff_hot, no mismatch) put all four slices at code 19 and +1.26 to +1.46 mV, where the alternating lead gave codes 18 and 20 and +2.48 and +0.15 mV.
2. The search kept the highest code that still decided 0, so it ended anywhere up to one step above the balance.
3. Each slice's first compare after release took its preamp inputs from the level they held through reset, about 0.15 V, where every later compare takes them from the level that the last one left, about 0.65 V at ff_hot. Their charge shares onto C1, so the first compare sat about 20 mV below the common mode of the rest. That compare decides the MSB. In the runs at ff_hot, slices whose balance lay just above code 32 decided the MSB the wrong way and ended at code 31, up to 3.4 mV off.
4. d rises about 1 ns before every compare, and its riser in each slice ran beside the riser of vbpt, the preamp tail bias, with about 28 fF between them. On the nominal ss_cold run vbpt rose 114 mV at the clock and took over 10 ns to settle. The tails lost current, the preamps' common source fell 50 mV, and both inputs took the same charge, which C2 turns into twice the voltage of C1 (−4.6 against −2.3 mV on c2out and c1out). During calibration the two inputs were joined and saw no difference. This gave about −2 mV at ss_cold in every slice.
5. At ff_hot the drawn comparator's own offset takes the codes to about 19 of 63 with no mismatch. The latch's tail step pushes equal charge into both preamp outputs, and outp, the light node, takes the larger step.

## Fix

- In calibration both comparator inputs sit on C1, and C1 and C2 are never joined. The compare switch on C2 is gated by connect and not cal (a kit and2b), and an nfet gated by cal shorts c2out to c1out. park is the nor of c and both switch gates, so the input short closes only after C2's switch has opened.
- The controller leaves each slice's first compare after release unused, and its search makes five decisions on bits 5 to 1. The last step leaves bit 0 set, half a step of the search, which centres the residual within one code. Calibration keeps its length, and cal still opens at the 29th ef.
- vbpt rises between the vdd and vss risers, so no switching riser runs beside it.
- A 30 fF MOS capacitor on outp (the load row's end device, with its gate on outp) cuts the schematic comparator's nominal untrimmed offset from 3.8, 2.5 and 9.8 mV to 1.0, 0.4 and 2.9 mV at tt, ss_cold and ff_hot. On the extracted quad it moved the ff_hot codes up by two to four.
- The C2 compare switch closes one gate later than C1's, and the extracted quad's boundary moved by about −0.24% at every corner (the quad bench gave −0.33% at tt and 9 MHz). A run with C2's switch back on connect gave −0.09%, so the change came from the new gate. The c2 replica wire was lengthened from 16 to 34 um, which gave −0.089 to −0.115% at the six quad points.

## Attempts

Each on the extracted quad, `signoff sim signoff/discriminator.toml calibration --corner CORNER --samples 2`, two fixed-seed samples of four comparators at each corner, at 10 MHz. Worst magnitude over the eight comparators:

| circuit | tt | ss_cold | ff_hot |
|---|---|---|---|
| before (joined C1 and C2, one-sided search) | 0.87 mV | 2.26 mV | 3.35 mV (samples 1 to 4: 2.99, 3.35, 2.86 at code 0, 2.09) |
| 1. inputs on C1, and a half unit in each trim DAC that crossed from trimn to trimp as cal opened | | | 1.94 mV |
| 2. as 1, with the outp capacitor | 1.44 mV | 3.93 mV | 4.41 mV |
| 3. as 2, with vbpt between the supplies | 1.00 mV | 0.86 mV | no figure |
| 4. as 3, without the outp capacitor | 0.73 mV | 0.76 mV | no figure |
| 5. as 4, with the longer replica wire | 0.86 mV | 0.77 mV | 3.30 mV |
| 6. inputs on C1, first compare unused, five-step search, vbpt moved, longer replica wire | 1.37 mV | 1.23 mV | 2.11 mV |
| 7. as 6, with the outp capacitor | 1.17 mV | 1.11 mV | 2.02 mV |

In attempts 3 and 4 the ff_hot runs gave no figure, because the quad's boundary had moved (above), so the 50% window already read +4.8 mV and the bisection could not reach two slices' thresholds below −0.8 mV. In attempt 5 one slice ended at code 31 with +3.30 mV, by cause 3. The slice that reached +4.41 mV in attempt 2 (ff_hot, sample 2, slice 3) had ended at code 31 the same way. Attempt 7 is kept. Its trim DACs are unchanged, so the half unit of attempt 1 is gone.

On the schematic quad (`--schematic`, attempt 2's circuit), the inputs on C1, and a variant with C1 split into two units so that each input sees one unit, both gave at most 1.02 mV at ss_cold and ff_hot over two samples. The wiring of d was the difference.
