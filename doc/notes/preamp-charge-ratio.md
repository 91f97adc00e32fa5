# Preamp input charge shifts the 50% boundary

With bias, branch and capsw alone, the ratio bench put the boundary 0.10% of the period from 50% at every corner, inside the 0.2% allowance for the capacitor ratio. With the preamp and its trim DAC added as the real load on C1 and C2, the shift grew to 0.36% at tt, 0.23% at ss_cold and 0.63% at ff_hot, with C2 ending below C1 (`signoff sim signoff/discriminator.toml ratio` at each corner, first landing).

## Cause

The gate currents of the pair were integrated in a copy of the ratio bench with a 0 V source in series with each preamp input (scratch deck at tt, first landing). Between the reset state and the compare instant the C1 gate took 2.32 fC and the C2 gate 2.27 fC. The two charges are nearly equal, which breaks the 2:1 rule, because C2 has half the capacitance and moves twice as far for the same charge. The residue of 2.3 fC on 0.98 pF is about 2.4 mV, or 0.28% of the period at tt.

Most of that charge comes from the pair's change of state, not from its overlap capacitance. In R both gates sit at 0 V, the common-source node at 0.75 V and both load nodes at 0.685 V, so the pair has under 0.1 V of source-drain voltage and is in triode with a full channel. At the compare instant both gates are near 0.43 V, the common-source node is at 1.03 V and the pair is in saturation. On the way there each device is in turn off (its own capacitor ramping while the other is at 0 V) and holding the whole tail current, which also puts the preamp in full overdrive ahead of every compare. The charge grows at ff_hot, where the lvt threshold is lowest.

## Fix

The preamp is connected to C1 and C2 only in the compare period. The compare switches, the input short and the reset gating are in capsw, which now has the role c and the two preamp inputs (c1out, c2out) as ports. The slice feeds the preamp from c1out and c2out, and the preamp and its port list are unchanged.

| port | direction | function |
|---|---|---|
| c | in | compare role, closes the compare switches |
| c1out | out | C1 as the preamp sees it, inn |
| c2out | out | C2 as the preamp sees it, inp |

The compare switches are minimum nfets, two on C1 and one on C2, driven by a buffered copy of c (connect). Outside C the two preamp inputs are shorted through a floating middle node, two units on the c1out side and one on the c2out side, driven by the nor of c and connect (park). Both inputs therefore float together at about the last compare level, so the pair rests balanced and in saturation, as it is at the compare instant. It no longer sees any overdrive between compares. The nor opens the short before the compare switches close and closes it only after they have opened. The C1 and C2 resets are driven by r and park together, so they start only after the compare switches have opened.

Each part that moves charge at the switching edges is split in units, twice as many on C1 as on C2, so the charge that C1 and C2 give up keeps the 2:1 ratio. The pair itself now moves only from the parked level to the compare level, about 30 mV, and its gate charge fell from 2.3 fC to about 0.05 fC a side.

The parked level is set by the previous compare, so the ratio bench runs two rounds of R, P, S and C and reads C1 and C2 just before the rising edge of the second compare period. The first round starts from inputs at 0 V and gave about 0.5% at tt in attempt 1, as the first landing did. In the decoder, calibration sets the parked level. During the search C1 and C2 are joined, so any charge from the inputs is shared and cannot bias a decision.

## Attempts

Every figure is `threshold_shift_pct` of the ratio bench, from `signoff sim signoff/discriminator.toml ratio --corner CORNER` at the named corner unless stated otherwise.

| attempt | change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 0 | first landing, preamp on C1 and C2 all the time | 0.36% | 0.23% | 0.63% |
| 1 | compare switches 2:1, single-device input short, wire loads of 2 fF on c1out and c2out | 0.154% | 0.157% | 0.165% |
| 2 | as 1, resets wait for the compare switches to open | 0.147% | not run | not run |
| 3 | as 2, input short split 2:1 round a middle node | 0.092% | 0.111% | 0.084% |

Attempt 1 met the limit, but with under 0.05% to spare. Under mismatch it gave 0.125 to 0.184% (sigma 0.026%) over four samples at tt (`signoff sim signoff/discriminator.toml ratio --corner tt --samples 4`). A scratch deck of the same bench without the preamp gave 0.149%, against 0.098% for the first landing's capsw without the preamp, so the switches themselves added 0.05%. Two edges were found with current probes on the switch terminals (scratch decks at tt):

- c falls as r rises, and the inputs followed C1 and C2 down by about 50 mV through the still-closed compare switches before they opened. This lowered the parked level and, with inputs that do not carry a 2:1 capacitance, moved charge unequally. Attempt 2 gated the resets with park and recovered 0.007%.
- A single short device puts the same charge on both inputs as it opens, just before the compare switches close. C1 and C2 then give that charge back in equal parts. Attempt 3 splits the short into two units on the c1out side and one on the c2out side of a floating middle node, so each input gets charge in proportion to its side.

With attempt 3 the preamp and its switches move the boundary by under 0.01% at tt, and what remains is the capsw's own 0.10%. Four mismatch samples at tt give 0.110 to 0.133% (sigma 0.010%) with the same command as above.

Other ways were weighed and not simulated. A smaller pair cuts the charge only in proportion to its area, so meeting 0.2% at ff_hot would need a pair of under half the area, which raises the untrimmed offset well past the trim range now being designed. A tail that is off outside C leaves the pair's channel to form at the start of C from C1 and C2 in equal parts, the same 2:1 fault. A half-size preamp replica on C1 would meet the 2:1 rule at both end states, but costs about 5 uA a slice and leaves the preamp in overdrive between compares.

## Other duties

The preamp and its load are unchanged, so the offset bench, which drives the preamp directly, is not affected, and no offset run was made for this change. Outside C the preamp now rests balanced, so it starts each compare from a common-mode step of about 30 mV and the signal itself (under 40 mV at 4% deviation) rather than from full overdrive. In a scratch copy of the ratio bench at ss_cold and 11 MHz with c held high, the difference between the preamp outputs 41.8 ns after c rose was within 0.04 mV of its value 400 ns after, which is well under 0.5 mV referred to the input. The latch clock is still c·d from the slice.

The whole decoder with attempt 3 decoded the pattern at tt and 10 MHz with 0 bit errors, a first valid bit at 2.82 us, a highest capacitor voltage of 461 mV and an analog power of 191.2 uW, the same as before the change (`signoff sim signoff/discriminator.toml decode --corner tt --at freq=10e6`, which also ran the 10 ns controller delay case with 0 bit errors).

## Planted fault

The planted capsw fault builds C2 from two units, as C1 is built (the fault entry capsw_c2_two_units). The ratio bench then prints a threshold shift of about 24% at tt, and the charge_ratio row fails. The other slip considered, the branch-node replica left off C2, was tried first in a scratch copy of capsw: it moved the shift only to 0.159% at tt and 0.177% at ff_hot, inside the 0.2% row, so it would not have been caught and was not kept. The replica is worth about 0.06% at this size, which the layout's wiring (design review finding V8) can outweigh; the quad bench's boundary-shift row is meant to hold it once the quad is drawn.

With the six-bit trim DAC as load, the ratio bench prints 0.092% at tt, 0.111% at ss_cold and 0.084% at ff_hot (`signoff sim signoff/discriminator.toml ratio --corner C -j 1`), the same as with the five-bit DAC.
