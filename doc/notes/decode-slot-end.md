# Decode post at the last strobe slot

## Failure

With data one period later, the last pattern bit is strobed on pulse 70 and its strobe slot ends at 71 periods, exactly where the decode deck stops. The clean-clone CI of 7a9fc53 refused its tt run at 10 MHz with "waveform ends before the last bit's strobe slot". Commit 82cb9d2 allowed a millionth of a period, and the CI of 82cb9d2 still gave no value for decode_15mhz with the same message.

## Cause

wrdata writes the time to six significant digits, and the deck's echo writes the period the same way. At 15 MHz the stop time of 4.733333 us is written as 4.73333e-06, which is 5e-5 of a period short of the slot's end. At 10 MHz the stop time is exact in six digits, and at 9 MHz it rounds up, so both passed on the tie. The partial check of the power run and the tail check compared the same instants without any allowance.

## Fix

One function, reaches_slot_end in discrim/decode.py, now decides for all three checks, and allows a thousandth of a period, which covers the six-digit rounding over more than 80 periods. The two 15 MHz runs of 82cb9d2, repeated at tt with `signoff sim signoff/discriminator.toml decode --corner tt --samples 0 --at freq=15e6`, decode every bit when read with it. Tests cover a run that stops at the last slot's end, written to six digits at 9, 10 and 15 MHz, and a run that stops a hundredth of a period short of it, which is still refused.
