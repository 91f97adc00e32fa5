# Preamp recovery against gain

## Cause

With a w = 4, l = 1 lvt pair, the preamp gain at ss_cold is about 30 and the outp node settles with a time constant near 12 ns. After full overdrive the threshold at the end of the 41.8 ns low time (11 MHz, ss_cold) was 1.25 mV from its static value. Calibration cannot remove this error because the inputs are joined during the search and never see the overdrive.

## Fix

The pair length is now 0.7 um and the mirror load is back to w = 4, l = 2 to keep outp light. The recovery error at ss_cold is 0.1 mV. An l = 0.5 pair also recovers, but its gain at ff_hot is so low that the latch kickback gives a systematic offset of 17 mV there. A w = 2 pair was worse at ff_hot as well.
