# Layout fault run that could not probe the plates

## Cause

In the clean-clone CI run of 2945197, the planted layout fault quad_c1_unit_open was not caught. All six of its quad bench runs stopped with "no such vector xquad.xslice0_c1". The faulted layout does not match the schematic, so signoff cannot name the extracted nets after the schematic. Only nets that carry a label in the quad's top cell keep a name, and the slices' c1 and c2 had none.

Once the plates were labelled, the same fault run finished at tt and ss_cold: tt at 9 MHz gave 4 bit errors, with every window decided 0. At ff_hot, both frequencies ran out of time. The unconnected C1 unit's top plate is a node with capacitors alone, and the operating point found it singular ("singular matrix: check node xquad.net_301_69_n43_59_m3"). Gmin and source stepping then failed, and the transient's own operating point did not finish in 15 minutes.

## Fix

layout/quad.py labels every slice's c1 and c2 in the quad's top cell on their met3 tracks. The label text is the name that the flat extraction gives them (xslice0_c1 and so on). benches/quad.sp sets rshunt=1e12, which gives every node a dc path of 1 TOhm to ground. A 0.5 pF capacitor unit then has a 0.5 s time constant, against the 1.3 us that the bench simulates. With rshunt, the faulted ff_hot 9 MHz deck of that run reached its operating point by gmin stepping and finished in about 4 minutes.
