# Branch copy off by 3% at the corners

The first bias cell used nfet_01v8 at l = 1 um for the reference diode and its copy into the branch reference leg. The branch current then read 4.15 uA at ss_cold and 4.41 uA at ff_hot against 4.28 uA at tt, about 3% either way, twice the 1.5% that the capacitor voltage window allows.

The cause is channel-length modulation in the NMOS copy. Its drain sits at vbp, which moves from 0.43 V at ss_cold to 0.94 V at ff_hot, while the diode's drain stays at its own gate voltage near 0.65 V.

The reference diode and its copies were lengthened to l = 4 um at the same width. The branch now reads 4.22, 4.27 and 4.32 uA at ss_cold, tt and ff_hot (a plain ngspice DC sweep of bias and branch with the output held from 0 to 0.8 V), within 1.1% of typical and flat to 0.03% over the output range.
