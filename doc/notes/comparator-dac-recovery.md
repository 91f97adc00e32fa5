# Trim DAC recovery after overdrive

## Cause

The first trim DAC mirrored its unit cells straight from vbn. At about 35 nA each, that took two 15 um long devices in series for every unit (the models stop at l = 20 um). While c2 ramps from 0 V, the preamp drives outp to ground and every unit steered to trimn falls into triode. Its slow channel and the mid-stack node then recover on 35 nA, so the threshold after the 41.8 ns low time at ss_cold was still more than 5 mV away from its static value.

## Fix

The DAC now builds a local gate voltage. A 1/16 copy of the vbn diode feeds a PMOS mirror into a diode of seven units, and the units are single w = 0.42, l = 2 devices. The copy uses four vbn-sized segments in series and the diode uses unit devices, so the ratio tracks across corners. With only the local bias changed, the LSB moved from 1.4 to 2.7 times its tt value at ff_hot. With matched segments it is about 1.15 times.
