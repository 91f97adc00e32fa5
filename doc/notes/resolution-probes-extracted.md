# Resolution search on the extracted quad

## Cause

In the clean-clone CI run of 2945197, the resolution row gave no value. Its first decode run stopped with "no such vector xquad.xslice0.c1". signoff renames the probes of the decks that it runs itself for the flat extracted quad, where xquad.xslice0.c1 becomes xquad.xslice0_c1. The resolution command writes its own decks from benches/decode.sp, so its probes kept the schematic names.

## Fix

discrim/resolution.py renames a probe to its flat form (decode.flat_name, the same rule that the waveform reader already accepts) when the netlist that signoff hands it holds that flat name. The schematic names stay where the netlist does not hold the flat name. A pytest covers both cases. In the clean-clone run of aaef39d, the search's four points (0.3, 0.5, 1.0 and 2.0%) each decoded without error on the extracted quad.
