# Coupling between the integrating nodes in the quad layout

## Cause

The first cut of the quad layout gave each net one met3 track in the channel below its row, in the order of its first pin. The c1 and c2 tracks ended up side by side below the capacitor row, and the c2 and ib tracks side by side below the branch row. Extraction (`signoff extract signoff/quad.toml slice`) found 8.6 fF from c1 to c2 and 11.4 fF from c2 to ib. While C1 integrates, c2 floats at ground and ib follows c1, so c2 would rise by about 16 mV with c1's 0.43 V ramp. This is half of the 34 mV that separates C2 from C1 at 4% deviation.

## Fix

The C2 top plate now drops straight to its own track under the switch row and reaches up to the replica drains through a second strap, so c2 no longer runs beside ib down the riser column. The c1, c2 and ib tracks are separated by grounded tracks (vss under the switches, vdd under the branch), ib's riser stands next to the vss riser, and the capacitor units are 2.5 um apart. The same extraction now gives 1.07 fF from c1 to c2, most of it between the facing top plates, 0.59 fF from c2 to ib and 0.53 fF from c1 to ib, which moves c2 by about 1.3 mV.

The wire on c2 must be half of the wire on c1 and ib together, because ib's charge is carried into C2 at the handover. The c2 track under the branch row runs on for 46 um past the replica drains to meet this. Magic then reports 61.8 fF on c1, 43.9 fF on c2 and 26.0 fF on ib, and by its overlap table about 23 fF of each unit's share is its met4 top plate over the met3 bottom plate.
