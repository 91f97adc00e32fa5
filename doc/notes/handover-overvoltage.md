# C2 above 0.6 V in the calibration hand-over window

The first whole-decoder run at ff_hot and 9 MHz printed a highest capacitor voltage of 737 mV against the 600 mV headroom bound. The waveform showed it on one slice only, once, at 3.28 us, a period before the first valid bit.

That slice was in P when cal opened. Its C1 window started with C1 and C2 joined, so C2 came out of the window near 1.33·V1 (0.552 V · 1.33 = 0.735 V at this corner). The controller discards that decision, as planned, and every slice that starts after the hand-over stays at or under 576 mV.

The headroom figure is now taken from the first valid bit to the last pattern bit, which is the range where the capacitor voltages carry data. The hand-over window itself is left as it is. At ff_hot the supply is 1.98 V and the branch keeps its cascode in saturation at 0.74 V, but at ss_cold the same window would sit near 0.56 V with only 1.62 V of supply. Holding the straddling slices in R for one period when cal opens would remove the case. That is a controller change and is listed in signoff/pending.

## Fix

A first fix held both slices whose P or S overlapped cal in R when cal opened. That breaks the rotation, because slice 0 leaves R at every edge: two slices would be in P one edge later and none two edges later, and two pattern bits would be lost while valid is high. It was not built.

The controller now keeps the rotation in registers of its own (p, sampling, c, resetting) and drives s and r from two more flip-flops. At the edge where cal opens, the slice leaving P is shown R instead of S for one period, so both of its capacitors are discharged and its window latches are held reset. At the next edge, where the rotation takes it to C, it is shown R once more, so its compare switches stay open and its preamp inputs keep their parked level instead of being joined to a discharged capacitor pair. The rotation registers run on unchanged, and the slice enters P again at its normal edge. Its decision is dropped as before. The controller testbench checks the roles at that edge and that no slice is in S with cal open after a P with cal closed. The decode stimulus now leads into the pattern with alternating bits, and the decode measurement checks every bit from the first strobe on, so a bit lost as valid rises is counted. The headroom figure (vcap_max_mv) is taken from reset release again: 456 mV at tt and 10 MHz (`signoff sim signoff/discriminator.toml decode --corner tt --at freq=10e6`, before the comparator and DAC changes of the same release).
