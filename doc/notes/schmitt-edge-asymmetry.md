# schmitt_edge: rising and falling edges were not symmetric

## Cause

The first cut compared din with a 0.35 vdd reference in a PMOS pair with cross-coupled NMOS loads, and fed the two edge pulses from mirror-image output stages. Its width error was -0.12% of the period at tt, -0.34% at ss_cold and -0.04% at ff_hot (er late against ef). The static thresholds were centred within 1 mV of the reference, so the error was dynamic.

The tail node follows din while din is the lower of the two gates. On a rising edge the tail capacitance charges from the tail current and starves the pair just when it has to switch. On a falling edge the tail discharges into the pair and speeds it up. The effect scales with the comparator delay, so it is worst at ss_cold.

## Fix

A capacitor from din to the tail node (xcneut) supplies that charge from the input instead. With half of the tail capacitance, the current taken before the crossing equals the current returned after it on both edges. In the final sizing, with its wire estimates, a 1.4 um square MIM capacitor (about 4.8 fF) leaves the width error at 0.03% (tt), -0.01% (ss_cold) and -0.01% (ff_hot). The error moves by about 0.1% of the period per fF, so a change to the pair, the tail device or the tail wiring must be followed by a new choice of xcneut. The MIM corners alone move the error by about 0.1% between ss_cold and ff_hot.
