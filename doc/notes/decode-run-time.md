# Whole-decoder run over its time limit

The first decode deck ran `tran 0.1n` with `reltol=1e-4` set for every simulation. None of its four runs at tt (9, 10, 11 and 15 MHz) finished within the bench's 12 minutes.

The deck holds about 1000 BSIM4 devices, so each Newton iteration costs about 2.7 ms of device evaluation. The print step of 0.1 ns also capped the internal time step, and the tight relative tolerance added iterations. Ten periods took 143 s with the default tolerance at a 0.1 ns step and 57 s at a 0.5 ns step. KLU and a larger XSPICE truncation tolerance did not help at this size.

The decode and power decks now run at `tran 0.5n` with the default tolerances. The time step still shrinks at every edge. A whole 0.1 ns run was never completed, so the two steps have not been compared on the full deck. One decode point now takes about 6 minutes at tt on one thread. The power deck, which also carries the 2893 transistors of the kit-cell controller, uses KLU and takes about 20 minutes.
