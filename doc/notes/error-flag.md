# Error flag on the schematic

The flag compares two extra capacitor units, each charged by twice the branch current over the pulse width W or the low time L, against V1 in R. Several first versions failed on the ratio, flag and decode benches before the present one.

## Flag rails kicking the main integrators

The first flag branch had no clamp on its rails, and their swing as the windows opened and closed moved the slice's 50% threshold by 2.3% in the ratio bench (limit 0.2%). Each rail now has a low-threshold PMOS clamp whose gate is vbpc, which keeps that swing small. The ratio bench gives 0.078% at tt, 0.136% at ss_cold and 0.080% at ff_hot with the flag branch, timer and units as load.

## Preamp inputs parked off V1

At the end of R the compare inputs float, shorted together, until the next C. Left on the flag unit after the flag compare, the pair settled near 0.1 V and took 0.4% of threshold from C1 and C2 at the next main compare. The short now also closes at the end of the flag compare (the timer's se), while C1 still holds its input, so both inputs leave R at V1.

## Discharge after a short R

The flag compare comes before the discharge in R, so a short R after a long pulse (36 ns for 80% followed by 20% at 11 MHz) no longer leaves time to empty C1 and C2. The discharge therefore runs on into P until the pulse that opens C1. The first form of that term, d̄·p, also discharged C1 during the low time at the end of P, which already lies inside the C1 window (C1 integrates from a rising edge to the next), and it moved the threshold by 35%. The term is now d̄·p·s̄1, since s1 is set by the rising edge that opens the window.

## Slow preamp recovery

After the main compare, the preamp outputs sat at the rails and recovered far too slowly to resolve a 30 mV flag input in the few nanoseconds that the timer leaves. The outputs are now shorted by an equaliser stack (gated by r and eq) until the compare inputs have settled.

## Latch decisions and the truncation tolerance

The compare latch regenerates in tens of picoseconds. On the flag bench at ngspice's default truncation tolerance of 7, the first flag decisions came out against inputs of 100 mV. At 3 they follow the input, so the flag bench runs at trtol 3. The decode decks run at 1, which ngspice chooses for a deck with XSPICE devices.

## Two compares in one R

The first cut compared both units in R, one after the other, on a nine-stage timer. The held main decision now picks the unit to compare, because a 1 has W over half the period, so only L can fall short of V1, and a 0 the reverse. The other flag is set. One compare needs a five-stage timer, whose last phase ends 29 ns after ef rises at tt.

## Low-time window glitch at ff_hot

On the flag bench at ff_hot one 80% pulse raised no fl, and the high threshold read from the unit voltages spread from 68.3 to 79.7%. Several L units held 0.08 to 0.16 V before their window opened. The charge arrived in one step as s2 was set at the sampled pulse's rising edge. lwin was the nor of armb and s2, and armb falls as s2 rises, so for a moment both inputs read low and lwin pulsed, which emptied the idle L rail into the unit. lwin is now the and of arm and s2b, which falls before s2 rises, so the window cannot open while S begins. The schematic flag bench at ff_hot then gave no wrong flag in 64, with thresholds of 24.31 to 25.43% and 73.87 to 75.82%.

## Flag bench step

The flag bench was run once at tt with a 2 ns step limit beside its 0.5 ns. It gave 8 wrong flags of 64, and in 7 windows the post found no rising edge of the fire phase in the saved points, where the 0.5 ns run gave none wrong. The CPU time was about the same (504 s), so the flag bench keeps 0.5 ns.

## Boundary shift in the quad bench

With the flag in the quad (commit 1abf3e9), the quad bench on the schematic at tt gave a 50% boundary shift of 0.221% at 9 MHz and 0.258% at 11 MHz (quad_boundary_shift, limit 0.2%). The same bench on the schematic quad without the flag (bc23e17) gives 0.088% and 0.098%, so the flag caused the rise and the view did not. Every run was `signoff sim signoff/quad.toml quad --corner tt --schematic --samples 0`.

The bench changes roles 0.12 of a period after the falling edge of a 50% pulse, while the controller changes them just after ef. The ef of a 46% pulse therefore comes about a tenth of a period before the slice in R leaves it, and the timer started a second flag compare in that R, after the discharge. It joined the empty C1 to the preamp inputs, and R ended before se, so the inputs were parked near 30 mV instead of at V1. At the next C the compare switches shared charge with them and took 3.3 mV from C1 and 4.6 mV from C2 at 9 MHz, because c2out carries more capacitance for the size of its capacitor than c1out does. A copy of the 9 MHz deck with every role moved to 8 ns after its falling edge, as in the flag bench, gave 0.077% with the flag unchanged.

Each slice now makes one flag compare in each R (commit 9546028 on the schematic cut). A latch in capsw is set as done first rises in R and cleared when R ends, and its output held, which is r until then, takes the place of r in raw, in the unit switches to c2out, in the latch clock and in the feet of the flag latches. With it the quad bench on the schematic gives 0.074% at 9 MHz and 0.108% at 11 MHz at tt, 0.122% and 0.126% at ss_cold and 0.099% and 0.126% at ff_hot, with no bit error, and the ratio bench at tt 0.056% (0.079% before). The flag bench gives no wrong flag and no main error at tt, ss_cold and ff_hot, with width thresholds of 24.70 to 25.57% and low-time thresholds of 73.81 to 74.96% over the three corners. The quad without the flag has not been run on the schematic at ss_cold or ff_hot.

## Whole decoder with the flag

The decoder of commit b70abb0 (the cut with one flag compare per R) was run on the schematic at tt and 10 MHz with `signoff sim signoff/discriminator.toml decode --corner tt --samples 0 --schematic --at freq=10e6`, beside the same command on d665103, the decoder without the flag. The CPU times below were read from each ngspice process every 20 s, so each is low by up to 20 s.

| run | bit errors | err | analog power | CPU time |
|---|---|---|---|---|
| without the flag, 71 periods | 0 | 0 | 226.1 uW | about 6.7 min |
| with the flag, 71 periods | 0 | 0 over the pattern | 269.9 uW | about 22.4 min |
| with the flag, controller 10 ns late, 82 periods with the out-of-range tail | 0, and 0 over the tail | on exactly the 4 out-of-range pulses of the tail | 269.7 uW | about 27 min |

The tail run decoded every bit around the out-of-range pulses and kept their main decisions in data. The flag costs about 44 uW of analog power at tt, over the 40 uW that its plan allows, and its timer, which runs in every R, is the likely share. The schematic decode point with the flag takes about 3.3 times the CPU time of one without it.

## Steered flag current and lean sequence

The cut of b70abb0 drew about 44 uW at tt for the flag. Measured on the quad bench at 9 MHz and tt, with the mean supply current taken from period 3 to 11, the flag added 23.3 uA to the 123.9 uA of the quad without it. Of that, 17.0 uA was the flag branch's two sources of twelve units, each running all the time and dumped outside its window, and 3.8 uA stopped with the timer.

Two changes followed, each on a branch of its own (flag-steer for the branch, flag-lean for the sequence), and were joined in commit e56d46c of the branch flag-lean-int:
- One source of twelve units is steered between the two rails by the gates of two small cascodes, to rw while d is high and to rl while it is low. Their shared source node stays at the conducting cascode's gate plus its vsg, so no node carries one rail's charge into the other. The cascode gates swing between vdd and a local cascode bias, filtered from vbpc by a long device and a gate capacitor, so the slice branches do not feel the hand-over.
- The five-stage timer is replaced by one ramp a slice from the start of R. The flag compare fires at the first time in R that the ramp has crossed and d is high, so it shares the time steps of an input edge. The park, the equaliser and the end of the compare are taken from the latch's own resolution, the discharge moves to P, and the flag latches are dynamic. The plan asks for self-timed clocks because an out-of-range pulse may last only 9 ns at 11 MHz, so the compare must be complete within the high time of the pulse that follows the bit.

The steered branch alone, on the cut of b70abb0 (commit 1d681be of the branch flag-steer), was run on the schematic at the three corners:

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| flag bench, wrong flags and main errors | 0 and 0 | 0 and 0 | 0 and 0 |
| width threshold | 24.74 to 25.28% | 25.54 to 25.81% | 24.57 to 25.23% |
| low-time threshold | 74.77 to 75.01% | 74.78 to 74.93% | 74.67 to 74.92% |
| ratio bench, threshold shift | 0.037% | 0.080% | 0.061% |
| quad bench, boundary shift at 9 and 11 MHz | 0.080 and 0.100% | 0.122 and 0.133% | 0.095 and 0.122% |

It takes the flag's share of the quad bench's supply current at 9 MHz and tt from 23.3 to 14.9 uA. The ripple on vbpc in the ratio deck fell from 60.7 to 8.4 mV. The flag bench on that branch runs at a truncation tolerance of 1 instead of 3 (commit 1096d82), because at 3 several latches flipped in one step as the old timer's first stage snapped, with no input to drive them.

On e56d46c at tt, the flag bench (`signoff sim signoff/quad.toml flag --corner tt --schematic --samples 0`) gave no wrong flag in 64 and no main error, with width thresholds of 24.62 to 25.27% and low-time thresholds of 74.81 to 75.08%. The quad bench gave a boundary shift of 0.114% at 9 MHz and 0.139% at 11 MHz with no bit error, in 254 s of CPU time for its two runs against 193 s for the quad without the flag (run earlier the same day, not side by side). ss_cold and ff_hot have not been run on e56d46c. The branch flag-lean went on after the sequence that e56d46c joins, with a change to the discharge (commit 903eb28) whose message records that it mends a loss of charge on the low-time unit and a glitch at the hand-over at ff_hot, so e56d46c is not expected to hold at ff_hot.

The decoder of e56d46c was run on the schematic at tt and 10 MHz with `signoff sim signoff/discriminator.toml decode --corner tt --samples 0 --schematic --at freq=10e6`, beside the same command on d665103 (the decoder without the flag) on the same machine at the same time:

| run | bit errors | err | analog power | CPU time |
|---|---|---|---|---|
| without the flag, 71 periods | 0 | 0 | 226.08 uW | 534 s (mean of the two runs, 1069 s in all) |
| e56d46c, 71 periods | 0 | 0 | 248.25 uW | about 791 s (wall time of the run, one thread) |
| e56d46c, controller 10 ns late, 82 periods with the out-of-range tail | 0, and 0 over the tail | on exactly the 4 out-of-range pulses | 248.27 uW | 1711 s for the two runs in all |

The flag now draws 22.2 uW at tt, within its 40 uW. A decode point with it costs about 1.43 times the CPU time of one without it (1.49 per simulated period over both runs), against 3.3 times for b70abb0.

## CPU in the whole decoder

Every whole-decoder run contains the quad, so the flag's cost falls on the 13 decode runs, the 4 resolution runs and the power run. In the clean-clone CI of d665103 these took 257 of the 338 minutes summed over its runs (76%). At 1.43 times a decode run, the CI's CPU time would grow by about a third, while it must not grow at all. Two versions have been run in the whole decoder, b70abb0 at 3.3 times and e56d46c at 1.43 times, and both miss it.

The decode run's own cost was profiled on a copy of a tt 15 MHz decode run folder of main (extracted quad) with `rusage all` added. It took 590 s of CPU time, three quarters of it in evaluating the devices, over 24,080 time points of which 28% were rejected. Copies cut to 30 periods show that the rejections come from the truncation tolerance of 1 that ngspice takes with XSPICE devices, not from Newton failures. With `itl4=30` the points were exactly the same, and with `method=gear` the run took 1.5 times as long. The truncation tolerance itself cannot be eased, since at 7 the calibration codes and the bits at ff_hot change (calibration_solver_tolerance in signoff/pending). The power deck at a 1 ns step limit took 1030 s against 1352 s at 0.5 ns side by side, decoded every bit and gave 293.07 uW against 291.65 uW, but it keeps 0.5 ns, because that 2% of the CI's time would rest on the same long steps that flipped the kit-cell flip-flops at 2 ns.

## What keeps the flag out of the quad

The flag is not yet in the quad that the decoder and its layout use, so error_flag stays in signoff/pending. Its power is now within its allowance, but a whole-decoder run with it costs about 1.43 times one without it, which the CI's CPU time cannot absorb, and no saving of that size was found elsewhere in the decode runs. Its layout has not been drawn.
