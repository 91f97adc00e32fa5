# Comparator offset from the quad layout's wiring

## Cause

On the first extracted quad, with the trim DACs at code 32, the quad bench decided all four −4% windows as 1 at ff_hot and 11 MHz. In slice 1 the preamp held outp 128 mV below outn at the compare, yet the StrongARM resolved op high. The comparator rows had been drawn with the devices of each side in whatever order the rows came out, the clock cells and the hold latch shared one row, and the comparator risers stood side by side to the right of the rows. op and on each carried about 15 fF of wire, most of it in long tracks and risers, and their couplings to the switching nets differed between the two sides. When clkb falls, on was kicked further below ground than op, and the heavy nodes regenerated slowly enough for that difference to decide.

## Fix

The preamp, the StrongARM and the hold latch are now drawn mirror-symmetric about one axis, with the c2out, outn, dp and op side to the left. The right half of each row holds the same devices drawn flipped, with the nets of the two sides exchanged. The StrongARM tail is split into two w = 2 halves at the ends of its row, so the cross-coupled devices meet at the axis, and the hold latch was a nor2 beside a mirrored nor2 (since replaced by an inverter and a nand2 on each side, mirrored; see the note "Comparator threshold that followed the held decision"). The clock cells have a row of their own below the hold latch, and clkb rises on the axis. In every channel the two tracks of a pair lie next to each other between two quiet tracks (vss or vdd) that span the whole row, and the pair's risers stand at equal distances either side of the axis, beside their pins. op and on take the first tracks below their rows, so their stubs are short.

The preamp pair and the StrongARM pair are now interleaved rather than common-centroid, because a common-centroid order cannot be mirrored with the two sides exchanged. A linear gradient across them is left to the trim. The load gates all sit on outn, the diode node, so outn keeps more capacitance to ground than outp, as the circuit requires.

The c1out and c2out risers are placed for the boundary instead of for symmetry. Their tracks under the switch row pick up charge from connect and park, and C1 and C2 share it at the compare. With the risers on the axis the c1out track ran on past the connect and park stubs, and the boundary shift rose by about 0.08% at every corner. During the compare c1out and c2out hang on C1 and C2, so their own symmetry matters little there.

## Results

Wire capacitance and couplings of slice 1 from `signoff extract signoff/quad.toml quad`, summed over the Cw elements of build/extracted/quad.spice (fF):

| | before | after |
|---|---|---|
| op, on total | 15.4, 16.5 | 10.3, 10.7 |
| op to on | 6.38 | 2.54 |
| clkb to op, on | 1.82, 2.31 | 1.31, 1.42 |
| cmpb to op, cmp to on | 0.71, 1.53 | 0.43, 0.51 |
| dn to op, dp to on | 1.63, 1.29 | 0.23, 0.29 |
| dp, dn total | 8.2, 9.0 | 5.2, 5.3 |
| dp to outn, dn to outp | 1.15, 0.98 | 0.68, 0.73 |
| tail to outn, outp | 0.54, 1.03 | 0.62, 0.68 |
| vss to outn, outp | 7.8, 2.7 | 10.7, 5.7 |
| connect to c1out, c2out | 2.67, 0.99 | 2.67, 1.01 |
| park to c1out, c2out | 1.82, 1.04 | 1.82, 1.02 |

The quad is 442.3 by 143.5 um, against 131.6 um before, and passes `signoff run signoff/quad.toml --only drc,lvs,pex`.

Quad bench on the extracted quad, from `signoff sim signoff/quad.toml quad --corner CORNER`, each with eight decisions at 4% either way:

| corner | bit errors, 9 MHz | boundary shift, 9 MHz | bit errors, 11 MHz | boundary shift, 11 MHz |
|---|---|---|---|---|
| tt | 0 | +0.071% | 0 | +0.101% |
| ss_cold | 0 | −0.162% | 0 | −0.199% |
| ff_hot | 0 | +0.203% | 0 | +0.256% |

The boundary shift is much as before the redraw (−0.14 to −0.17% at ss_cold, +0.09 to +0.13% at tt, +0.22 to +0.28% at ff_hot) and still misses 0.2% at ff_hot.

Smaller windows set a tighter bound on the comparator's systematic offset. The quad bench's post script refuses windows under 2%, so the runs at `--at alpha=1` were read with a scratch copy of its decision code that accepts 1%. They were made on the layout with the c1out and c2out risers on the axis, which has the same comparator. At ff_hot and 9 MHz the eight 1% windows decided right. At 11 MHz all four −1% windows decided 1 (4 errors), so a systematic offset toward 1 of about 11 to 13 mV at the preamp input remains there. The note "StrongARM kickback on the preamp" gives up to 10 mV of systematic offset at ff_hot on the schematic from the tail's kick onto outp, so part of this may belong to the circuit rather than to the wiring. No schematic run at 1% was made to separate the two.
