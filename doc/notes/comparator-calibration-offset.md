# Comparator offset after calibration in the decoder

The offset rows simulate the schematic preamp and latch on their own, with static inputs and a search of their own. In the whole decoder, with the extracted quad and the controller's calibration, comparators at ff_hot settled further than 3 mV from their threshold after calibration. The calibration bench (benches/calibration.sp, rows `offset_calibrated` and `offset_calibrated_ff_hot`) shows this case. It runs the decoder through reset and the controller's search, with the decode bench's alternating lead at 4% as input, and then bisects each slice's threshold on windows from 47.95% to 51.05% of the period. The threshold is c2out − c1out, read 0.3 ns before the slice's latch clock, halfway between the highest input decided 0 and the lowest decided 1.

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
- Between compares the comparator inputs are held at vpark, a 5 uA lvt diode of the bias block (0.48, 0.52 and 0.43 V at tt, ss_cold and ff_hot), where they used to float (see the last section).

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
| 8. as 7, with the parked inputs held at vpark; ff_hot over ten samples, windows from 47.95 to 51.05% (7 on the same bench: 3.19 mV) | 2.03 mV | 1.22 mV | 2.82 mV |

In attempts 3 and 4 the ff_hot runs gave no figure, because the quad's boundary had moved (above), so the 50% window already read +4.8 mV and the bisection could not reach two slices' thresholds below −0.8 mV. In attempt 5 one slice ended at code 31 with +3.30 mV, by cause 3. The slice that reached +4.41 mV in attempt 2 (ff_hot, sample 2, slice 3) had ended at code 31 the same way. Attempt 7 was kept until attempt 8, which adds the held park level of the last section. Its trim DACs are unchanged, so the half unit of attempt 1 is gone.

On the schematic quad (`--schematic`, attempt 2's circuit), the inputs on C1, and a variant with C1 split into two units so that each input sees one unit, both gave at most 1.02 mV at ss_cold and ff_hot over two samples. The wiring of d was the difference.

## The floating park level

A later run of the calibration bench at ff_hot over ten fixed-seed samples, with windows from 47.95% to 51.05% of the period, found a slice 3.19 mV from its threshold (sample 8, code 19) and another at 2.80 mV (sample 7, code 35). The two samples at each corner of the earlier row held neither, and the earlier windows, from 50% in steps of 0.4%, could not reach a slice that turns below 49.2%. The row offset_calibrated_ff_hot now runs those ten samples.

Cause, from the same runs with outp and outn saved as well (signoff sim, ff_hot, samples 1 to 10):

1. Outside C the shorted inputs floated on a node of about 20 fF, which the switch and reset gates kicked as C closed and R began. In calibration they rested 0.15 to 0.27 V above the compare common mode, in operation 0.04 to 0.1 V above it, since there C2's switch opens one gate after C1's and takes part of connect's charge onto C2. The preamp output follows the common mode (outp about 0.7 mV lower for each mV higher), and 48 ns after connect, at its latch clock, it was still settling: outp − outn moved 0.4 to 1.2 mV a nanosecond there, after a step of about 110 mV from its parked level.
2. What was left of that step at the clock differed between calibration and operation by 10 to 12 mV at the preamp output in the worst slices, 1.3 to 1.6 mV at the inputs (the output moved 7.6 mV for each mV of input at the clock). The search, blind to it, ended up to one code from its balance, and one code was 1.9 to 2.2 mV of input at the clock in those slices, against 1.16 mV of static trim step. Both parts had the same sign in sample 8, slice 3.

Trials on the extracted netlist of those runs, one change at a time (samples 6, 7 and 8, worst of their twelve comparators, against 2.29, 2.80 and 3.19 mV):

| change to the extracted quad | worst of samples 6, 7, 8 |
|---|---|
| outp capacitor taken out (its gate tied to vss) | 2.30, 1.36, 2.75 mV |
| 150 fF on the park node | 2.47, 4.67, 3.95 mV: the park level settled 0.11 V below the compare level |
| the short closed by an inverter of c, before the switches open, and 150 fF on the park node | 2.69, 3.88, 3.30 mV |
| as above with 1 pF on the park node | 2.91, 2.93, 4.02 mV: the park node fell to 0.17 V |
| park node held at 0.45 V through 1 kOhm from an ideal source | 1.56, 1.56, 2.21 mV (samples 2 and 5: 1.67 and 2.26 mV, against 2.30 and 2.60) |
| park node held at 0.60 V | 2.22, 2.23, 2.25 mV |
| held at 0.45 V, with the cal short four times wider | 1.69, 1.71, 2.31 mV |

A held park level gives calibration and operation the same start at every compare, whatever the switch charge, and the level need not equal V1 (0.60 V did nearly as well as 0.45 V). The bias block now makes it, and the park node is its net vpark, joined to all four slices through the existing 2:1 split (attempt 8 above). New layout and bias devices change which device each random draw lands on, so the fixed-seed samples of attempt 8 are other comparators than those of attempt 7.

Over the 40 comparators of the ten samples at ff_hot the thresholds now lie between −0.36 and +2.82 mV, with a mean of +1.32 mV and a standard deviation of 0.85 mV, against −3.19 to +2.60 mV, +0.17 and 1.50 mV before. The spread has halved, but a difference of about +1.3 mV between calibration and operation remains, and it was not traced. The cal short's own resistance is not it, since a four times wider short changed nothing. The worst slice, 2.82 mV, leaves 0.18 mV to the limit. The row is met at every corner, tt and ss_cold on two samples each (2.03 and 1.22 mV). The quad bench's boundary shift moved from 0.108% at most to 0.163% (ff_hot, 11 MHz) with the held park level, inside its 0.2%.
