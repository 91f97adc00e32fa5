# StrongARM kickback on the preamp

## Cause

When clk rises, the StrongARM tail node jumps by about 0.8 V and pushes charge through the input pair's Cgs into both preamp outputs. The charge is the same on both sides, but outn is the mirror's diode node with about ten times the capacitance of outp. The result is a differential step of 40 to 80 mV at outp, which appears as a systematic offset of 1 to 10 mV (largest at ff_hot, where the gain is lowest).

## Fix

The latch input pair was cut from w = 2 to w = 1, which halved the step. The remaining part is the same during calibration and operation, so the trim search removes it, but it uses part of the trim range. Extra capacitance on outp would cut the step further at the cost of recovery time.
