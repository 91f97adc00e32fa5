# Boundary shift of the extracted quad

## Cause

The quad bench's 50% boundary of slice 0 moved by +0.204% at ff_hot 9 MHz and +0.257% at 11 MHz, and by −0.167% and −0.199% at ss_cold. The project row allows 0.2% (`signoff run signoff/quad.toml` on the tree after 6dbb3a4, with the buffered hold latch). The schematic quad at 11 MHz gave +0.045% at ff_hot and +0.055% at ss_cold (`signoff sim signoff/quad.toml quad --corner ff_hot,ss_cold --schematic --at freq=11e6`), so the spread came from the drawing.

A diagnostic run, not a mend, removed the 52 wire capacitors on slice 0's s1 and s2 from the extracted netlist of those two runs and reran their decks in ngspice. It gave +0.563% at ff_hot and +0.605% at ss_cold. v1 at ss_cold rose by 4.9 mV (316.7 to 321.5 mV), and v2 hardly moved. The corner spread (0.46% before) fell to 0.04%, and a constant offset of about +0.58% was left. The window latches drive s1 and s2 (about 27 fF of wire each, 7.4 fF of it between them) from nor3_1 gates, which pull up through three series PMOS. How much of the switches' charge lands on C1 depends on how fast those edges are, and the edge speed follows the corner.

## Attempts

All figures are from `signoff sim signoff/quad.toml quad` on the extracted quad.

1. s1 and s2 are driven by the double-drive nor3_2 (drawn in the same window row, so the quad keeps its size). At 11 MHz: ff_hot +0.415%, ss_cold +0.286%. The spread fell from 0.46% to 0.13%, but the whole boundary rose by about 0.35%, towards the constant offset of the diagnostic run.
2. As 1, with the c2 replica wire cut from 46 to 16 um. Extraction gives the wire about 0.15 fF a micron: c2's wire fell from 43.9 to 39.4 fF, a change of 0.85% in C2's 530 fF, which should move the boundary by about −0.42%. At 11 MHz: ff_hot −0.012%, ss_cold −0.060%.

## Fix

Attempt 2 is kept. The quad bench on the extracted quad at every corner and frequency (`signoff sim signoff/quad.toml quad`, in three runs of the working tree that became the commit after a200a41) gave these results:

| corner | boundary shift, 9 MHz | boundary shift, 11 MHz | bit errors |
|---|---|---|---|
| tt | −0.108% | −0.036% | 0 |
| ss_cold | −0.101% | −0.060% | 0 |
| ff_hot | −0.097% | −0.012% | 0 |

quad_boundary_shift leaves the pending list. The shorter replica wire narrows the quad to 436.3 by 145.6 um (63,538 um²), and DRC, LVS and pex pass. The constant part of the shift is set by one wire length. A change in how the switch edges are driven will need the replica wire sized again.
