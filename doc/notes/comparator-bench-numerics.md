# Offset bench decisions and run time

## Cause

With a 0.1 ns transient step, the latch decision near its threshold was not monotonic in the input. Decisions 1 mV apart came out 1, 0, 1 at ff_hot. Separately, `alterparam` with `reset` reloads the kit's models and costs about 1.5 s for every decision, so a sample of 34 decisions would have taken over a minute.

## Fix

Each search decision is a 12 ns transient with a 0.02 ns step, with the clock rising at 2 ns. Between runs, the sources are changed with `alter`, which keeps the mismatch draw and needs no reload. At a 0.01 ns step the threshold moves by about 0.2 mV. The hold of q after the clock falls is checked in two full 62 ns runs at the end of each sample.
