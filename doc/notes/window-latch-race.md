# Window latch race on the extracted quad

## Cause

The first decode run on the extracted quad (tt, 10 MHz) decoded every bit as 0 (12 bit errors), and the quad bench at 9 MHz missed 4 of 8 decisions with C2 left near 0 V. C2's switch is closed by the s2 latch, which is set through a chain that starts at er and must finish while er is still high: ers, then s1 falling, s1b, set2, s2b and s2. The er pulse was about 1 ns wide at tt. On the schematic the chain finished inside it, but the extracted s2 net carries 28.7 fF of wire, and the nor3 that drives it pulls up through three series PMOS. s2 reached only 0.5 to 0.73 V before set2 fell with er, and the latch fell back.

## Fix

The three delay inverters of each of schmitt_edge's pulse generators are now l=1.5 instead of l=0.7, which stretches er and ef to 3.3 ns at tt, 4.9 ns at ss_cold and 2.6 ns at ff_hot (schmitt bench, schematic). With the extracted quad, s2 crosses half the supply 1.9 ns after er rises at tt and 3.4 ns after at ss_cold, against er widths of 3.3 and 4.8 ns there. The pulse width moves only the trailing edge of er and ef, so the window edges stay where they were. The schmitt bench gives the same width error at tt as before (0.066%), −0.049% at ss_cold and 0.069% at ff_hot.
