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

The compare latch regenerates in tens of picoseconds. On the flag bench at ngspice's default truncation tolerance of 7, the first flag decisions came out against inputs of 100 mV. At 3 they followed the input in most runs, but two failures of the same kind appeared with the steered flag current (see the last section), so the flag bench now runs at trtol 1, as the decode decks do.

## Two compares in one R

The first cut compared both units in R, one after the other, on a nine-stage timer. The held main decision now picks the unit to compare, because a 1 has W over half the period, so only L can fall short of V1, and a 0 the reverse. The other flag is set. One compare needs a five-stage timer, whose last phase ends 29 ns after ef rises at tt.

## Low-time window glitch at ff_hot

On the flag bench at ff_hot one 80% pulse raised no fl, and the high threshold read from the unit voltages spread from 68.3 to 79.7%. Several L units held 0.08 to 0.16 V before their window opened. The charge arrived in one step as s2 was set at the sampled pulse's rising edge. lwin was the nor of armb and s2, and armb falls as s2 rises, so for a moment both inputs read low and lwin pulsed, which emptied the idle L rail into the unit. lwin is now the and of arm and s2b, which falls before s2 rises, so the window cannot open while S begins. The schematic flag bench at ff_hot then gave no wrong flag in 64, with thresholds of 24.31 to 25.43% and 73.87 to 75.82%.

## Flag bench step

The flag bench was run once at tt with a 2 ns step limit beside its 0.5 ns. It gave 8 wrong flags of 64, and in 7 windows the post found no rising edge of the fire phase in the saved points, where the 0.5 ns run gave none wrong. The CPU time was about the same (504 s), so the flag bench keeps 0.5 ns.

## Boundary shift in the quad bench

With the flag in the quad, the quad bench on the schematic at tt gave a 50% boundary shift of 0.221% at 9 MHz and 0.258% at 11 MHz (quad_boundary_shift, limit 0.2%). The same bench on the schematic quad without the flag (bc23e17) gives 0.088% and 0.098%, so the flag caused the rise and the view did not.

The bench changes roles 0.12 of a period after the falling edge of a 50% pulse, while the controller changes them just after ef. The ef of a 46% pulse therefore comes about a tenth of a period before the slice in R leaves it, and the timer started a second flag compare in that R, after the discharge. It joined the empty C1 to the preamp inputs, and R ended before se, so the inputs were parked near 30 mV instead of at V1. At the next C the compare switches shared charge with them and took 3.3 mV from C1 and 4.6 mV from C2 at 9 MHz, because c2out carries more capacitance for the size of its capacitor than c1out does. A copy of the 9 MHz deck with every role moved to 8 ns after its falling edge, as in the flag bench, gave 0.077% with the flag unchanged.

Each slice now makes one flag compare in each R. A latch in capsw is set as done first rises in R and cleared when R ends, and its output held, which is r until then, takes the place of r in raw, in the unit switches to c2out, in the latch clock and in the feet of the flag latches. With it the quad bench on the schematic at tt gives 0.074% at 9 MHz and 0.108% at 11 MHz, and the ratio bench at tt 0.056% (0.079% before). The flag bench gives no wrong flag and no main error at tt, ss_cold and ff_hot, with width thresholds of 24.70 to 25.57% and low-time thresholds of 73.81 to 74.96% over the three corners. At ss_cold the quad bench gives 0.122% at 9 MHz and 0.126% at 11 MHz, and at ff_hot 0.099% and 0.126%, with no bit error. The quad without the flag has not been run on the schematic at those two corners. The flag is still not in the quad that the decoder and its layout use, and error_flag stays in signoff/pending.

## Steered flag current

One source of twelve branch units (2·I) feeds the pulse-width rail rw while d is high and the low-time rail rl while d is low. The two windows never overlap, since W integrates over the pulse of the slice in S and L over the low time after it, so one source serves both. Each rail keeps its dump, which holds it at 0 V outside its window, so every flag unit still starts from 0 V.

The first cut ran one twelve-unit branch for each rail all the time and dumped each to ground outside its window. The flag then drew about 44 uW at tt and 10 MHz, over its budget of 40 uW. On the quad bench at 9 MHz and tt it added 23.3 uA of supply current, 17.0 uA of it in the two branches.

### Steering at the cascode gates

Two cascodes share the units' drain u, one to each rail. Their gates swing between vdd and vcas, a local copy of the cascode bias. Whichever cascode conducts holds u at vcas plus its own vsg, so u stays still at a hand-over and no node carries charge from one rail into the other. The rails sit at very different voltages at a hand-over (near the low-time threshold the W rail is clamped near 0.95 V while the L unit starts from 0 V), and a switch after u would carry its own node across. Each threshold moves by about 0.6% of the period for every 5 fF carried that way.

The steering cascodes are 3/0.25. The three 6/0.5 devices of the cut have 9 um² of gate, and each hand-over would pull roughly 100 fC from them into the bias line (estimated from the gate area). The 3/0.25 device has a twelfth of that area. It also matches the slice branch more closely, as a DC operating point with the rail at 0.4 V shows:

| corner | u, flag (V) | unit drain, slice branch (V) | flag current / branch current, 3/0.25 | the same, three 6/0.5 |
|---|---|---|---|---|
| tt | 1.494 | 1.479 | 1.998 | 1.995 |
| ss_cold | 1.345 | 1.324 | 1.996 | 1.994 |
| ff_hot | 1.627 | 1.618 | 1.999 | 1.996 |

u moves by 17 mV at tt as the conducting rail goes from 0 to 1 V, against 5 mV with the three 6/0.5 devices.

vcas comes from vbpc through a 0.42/8 NMOS whose gate is at vdd, and an 8/8 PMOS gate holds it. Each hand-over pulls one cascode gate from vdd down to vcas (roughly 8 fC, from the gate area), and this filter spreads that charge over about 50 ns. The rail clamps keep their purpose and their lvt devices, but their gates also moved from vbpc to vcas, because the rails' swing reached vbpc through them. A copy of the ratio deck with vbpc saved gave these ripples on vbpc at tt after the first period:

| flag current | vbpc ripple, peak to peak | ratio threshold shift |
|---|---|---|
| two always-on branches | 60.7 mV | 0.056% |
| steered, clamp gates on vbpc | 18.3 mV | 0.041% |
| steered, clamp gates on vcas | 8.4 mV | 0.037% |

The windows follow d, which rises and falls with the main windows. rw takes the current from a gate delay or two after d rises until a gate delay or two after it falls, and rl takes it for the rest of the period. The slice's own switches then pass the rail's charge into its unit, from er to ef for W and from ef to the next er for L.

### Solver failures on the flag bench

With the clamp gates on vbpc, the flag bench at tt (trtol 3, 0.5 ns step limit) read 0.055 V on the L unit of one 80% pulse and printed a high threshold of −43.0%. In one step of about 300 ps, as the R timer's first stage snapped, the held decisions of slices 1 and 2 and the arm latches of slices 2 and 3 all flipped, although nothing drove them. The lwin that opened in slices 2 and 3 joined their L units to slice 1's, and slice 3's unit was still being discharged in R, so most of slice 1's low-time charge was lost. The same deck ran cleanly at a 0.25 ns limit and at trtol 1. The deck of the first cut also took 400 to 500 ps steps at almost every snap of that stage, so it had little more margin.

With the clamp gates on vcas and the step limit at 0.25 ns, one width flag at ff_hot came out wrong (a 23% pulse with its unit 8.5% below V1). The latch's clock rose across two 250 ps steps, and the latch decided a preamp output of 160 mV the wrong way within one step. Both failures are the solver's, so the flag bench now runs at trtol 1 with the 0.5 ns limit. That takes about 700 s of CPU at tt against about 500 s at trtol 3.

### Results

The schematic figures of the steered flag current, with the clamp gates on vcas, are compared with the two-branch cut below. The flag bench ran at trtol 1, and the other benches are unchanged. The cut's flag thresholds are known only as ranges over the three corners, and its ratio shift only at tt.

| bench | corner | two branches | steered |
|---|---|---|---|
| flag, wrong flags / main errors | tt, ss_cold, ff_hot | 0 / 0 | 0 / 0 |
| flag, width threshold | tt | | 24.74 to 25.28% |
| flag, width threshold | ss_cold | | 25.54 to 25.81% |
| flag, width threshold | ff_hot | | 24.57 to 25.23% |
| flag, width threshold | all three | 24.70 to 25.57% | 24.57 to 25.81% |
| flag, low-time threshold | tt | | 74.77 to 75.01% |
| flag, low-time threshold | ss_cold | | 74.78 to 74.93% |
| flag, low-time threshold | ff_hot | | 74.67 to 74.92% |
| flag, low-time threshold | all three | 73.81 to 74.96% | 74.67 to 75.01% |
| ratio, threshold shift | tt | 0.056% | 0.037% |
| ratio, threshold shift | ss_cold | | 0.080% |
| ratio, threshold shift | ff_hot | | 0.061% |
| quad, boundary shift at 9 / 11 MHz | tt | 0.074 / 0.108% | 0.080 / 0.100% |
| quad, boundary shift at 9 / 11 MHz | ss_cold | 0.122 / 0.126% | 0.122 / 0.133% |
| quad, boundary shift at 9 / 11 MHz | ff_hot | 0.099 / 0.126% | 0.095 / 0.122% |
| quad, bit errors | tt, ss_cold, ff_hot | 0 | 0 |
| quad, mean vdd current at 9 MHz | tt | 147.2 uA | 138.8 uA |

The quad without any flag draws 123.9 uA in the same measure, so the flag now adds 14.9 uA (26.7 uW at 1.8 V) against 23.3 uA before, and 8.4 uA (15.2 uW) is saved. The current is the mean of vdd's current from the third to the eleventh period of the quad bench's 9 MHz deck at tt, rerun with that measure added. The figures come from these commands on the schematic:

    signoff sim signoff/quad.toml flag --corner tt,ss_cold,ff_hot --schematic --samples 0
    signoff sim signoff/discriminator.toml ratio --corner tt,ss_cold,ff_hot --schematic --samples 0
    signoff sim signoff/quad.toml quad --corner tt,ss_cold,ff_hot --schematic --samples 0

With the clamp gates still on vbpc (and the flag bench at trtol 3), the steered current gave ratio shifts of 0.041%, 0.078% and 0.065% at tt, ss_cold and ff_hot, and quad boundary shifts of 0.077 / 0.106%, 0.117 / 0.127% and 0.091 / 0.152%, with no bit error. Its flag bench gave no wrong flag at any of the three corners, with thresholds of 24.72 to 25.77% and 74.27 to 75.54% at ss_cold and ff_hot. Its tt run is the one described above.
