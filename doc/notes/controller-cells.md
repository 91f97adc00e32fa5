# Kit-cell controller simulation time

A first check ran the kit-cell controller beside the co-simulated one for 7.5 us with `tran 0.1n` and the default Sparse solver. It did not finish within signoff's 30 minutes. The kit-cell view holds about 2900 transistors, and `tran 0.1n` also caps the time step at 0.1 ns, so the run took about 10000 steps per microsecond. A 1 us transient of the kit-cell view alone took 564 s and 623 s of transient time in two runs.

The same 1 us transient with `tran 1n` and `.options klu` took 52 s, and its supply power from 200 ns to 1 us (21.55 uW) was within 0.2% of the 0.1 ns result (21.58 uW). The time step still shrinks at every edge, so the logic is resolved. A bench that carries the kit-cell view should set KLU and a step no finer than the analog blocks need, and should take power as a time average (`meas tran ... avg`), because `mean()` over a non-uniform time grid weighs the edges far too heavily (it gave 145 uW for the same run).
