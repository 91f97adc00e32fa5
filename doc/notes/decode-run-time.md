# Whole-decoder run over its time limit

The first decode deck ran `tran 0.1n` with `reltol=1e-4` set for every simulation. None of its four runs at tt (9, 10, 11 and 15 MHz) finished within the bench's 12 minutes.

The deck holds about 1000 BSIM4 devices, so each Newton iteration costs about 2.7 ms of device evaluation. The print step of 0.1 ns also capped the internal time step, and the tight relative tolerance added iterations. Ten periods took 143 s with the default tolerance at a 0.1 ns step and 57 s at a 0.5 ns step. KLU and a larger XSPICE truncation tolerance did not help at this size.

The decode and power decks now run at `tran 0.5n` with the default tolerances. The time step still shrinks at every edge. A whole 0.1 ns run was never completed, so the two steps have not been compared on the full deck. One decode point now takes about 6 minutes at tt on one thread. The power deck, which also carries the 2893 transistors of the kit-cell controller, uses KLU and takes about 20 minutes.

## Update with the six-bit trim DACs

With the switched preamp, the threefold schmitt_edge and four six-bit trim DACs, the deck grew to about 2000 devices, and ten periods at tt took 116 s with the five-bit DACs and 162 s with the six-bit DACs written unit by unit. A first decode at the three corners then ran past the bench's 20 minutes. At this size KLU does help: ten periods took 110 s against 154 s with the default solver, run side by side. The shared testbench body now sets KLU, each group of DAC units that switches together is one instance with m and mult (ten periods in 112 s against 134 s, side by side), and the decode bench's time-out is 30 minutes. A whole decode point at tt and 10 MHz took about 19 minutes of wall time with seven other runs on the machine's eight cores. The 0.1 ns comparison that this note once left open is in the note "Decode time step at the resolution boundary".
