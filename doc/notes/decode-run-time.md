# Whole-decoder run over its time limit

The first decode deck ran `tran 0.1n` with `reltol=1e-4` set for every simulation. None of its four runs at tt (9, 10, 11 and 15 MHz) finished within the bench's 12 minutes.

The deck holds about 1000 BSIM4 devices, so each Newton iteration costs about 2.7 ms of device evaluation. The print step of 0.1 ns also capped the internal time step, and the tight relative tolerance added iterations. Ten periods took 143 s with the default tolerance at a 0.1 ns step and 57 s at a 0.5 ns step. KLU and a larger XSPICE truncation tolerance did not help at this size.

The decode and power decks now run at `tran 0.5n` with the default tolerances. The time step still shrinks at every edge. A whole 0.1 ns run was never completed, so the two steps have not been compared on the full deck. One decode point now takes about 6 minutes at tt on one thread. The power deck, which also carries the 2893 transistors of the kit-cell controller, uses KLU and takes about 20 minutes.

## Update with the six-bit trim DACs

With the switched preamp, the threefold schmitt_edge and four six-bit trim DACs, the deck grew to about 2000 devices, and ten periods at tt took 116 s with the five-bit DACs and 162 s with the six-bit DACs written unit by unit. A first decode at the three corners then ran past the bench's 20 minutes. At this size KLU does help: ten periods took 110 s against 154 s with the default solver, run side by side. The shared testbench body now sets KLU, each group of DAC units that switches together is one instance with m and mult (ten periods in 112 s against 134 s, side by side), and the decode bench's time-out is 30 minutes. A whole decode point at tt and 10 MHz took about 19 minutes of wall time with seven other runs on the machine's eight cores. The 0.1 ns comparison that this note once left open is in the note "Decode time step at the resolution boundary".

## Profile of one decode run

The whole `signoff run` took 76 minutes on eight cores against an aim of 45, and the decode runs are most of it. The deck that `signoff sim signoff/discriminator.toml decode --corner tt --at freq=10e6` writes was run by ngspice directly, on one thread, with the .spiceinit that signoff uses and `rusage all` after the transient, on commit 41f78be.

| run | CPU time | accepted and rejected time points | Newton iterations | device load |
|---|---|---|---|---|
| ten periods, tt, 10 MHz | 81 s | 3095 and 499 | 13031 | 60 s of 78 s |
| 71 periods, tt, 10 MHz | 666 s | 24754 and 4895 | 111386 | 511 s of 667 s |

The deck holds 1180 transistors: 496 in the quad, 372 in the four trim DACs, 230 in the controller's port buffers, 52 in schmitt_edge and 22 in the bias. Evaluating them takes three quarters of the time, and the KLU factor and solve about a tenth. Every period costs about the same (265 to 315 accepted points in each reset period, 320 to 392 after it). About 200 of them are set by the 0.5 ns limit on the step, which stays (the note "Decode time step at the resolution boundary"), and the rest lie at the edges of the input, the controller's outputs and the latches. Each accepted point takes 4.2 to 4.5 Newton iterations.

Nearly every period is needed. Reset is released at 3.3 periods and valid rises about 32 periods later (first_bit_us), where the pattern starts, at bit 36. The last pattern bit is strobed two pulses later, at 69.5 periods, and its strobe slot closes at 70. Only the 71st period is idle, which is 1.4% of the run, so the deck keeps its 71 periods.

## Solver options tried on the decode deck

Each option was first run for ten periods at tt and 10 MHz, and the promising one for the whole 71 periods.

| option | ten periods | whole run | result |
|---|---|---|---|
| none (klu alone) | 81 s | 666 s at tt, 10 MHz; 741 s at ff_hot, 9 MHz | reference |
| `set xtrtol=7` | 62 s | 438 s at tt; 450 s at ff_hot | same bits and first bit at tt, 14 bit errors at ff_hot; not taken |
| `.options bypass=1` | 65 s | not run | capacitor voltages up to 1 mV away; not taken |
| `.options method=gear` | 100 s | not run | slower, 907 rejected points |
| `set xtrtol=7` and `.options rshunt=1e12` | 54 s | not run | same points and iterations as xtrtol alone |

ngspice lowers trtol from its default of 7 to 1 for the whole circuit as soon as the deck holds an XSPICE device ("Reducing trtol to 1 for xspice 'A' devices"), here the controller's bridges and d_cosim, and `set xtrtol` overrides this. At 7 the whole run at tt and 10 MHz took a third less time and gave the same decoded bits, the same first valid bit (3.2232 us) and a highest capacitor voltage of 472.25 against 472.14 mV. At ff_hot and 9 MHz, however, it decoded 14 of 35 bits wrongly where the reference run had none. Both runs were repeated for 45 periods with the trim codes saved: the calibration ended on codes 53, 58, 31 and 58 at xtrtol 7 and on 25, 24, 25 and 24 at the default, near the nominal offset bench's 22 at ff_hot. The same 45 periods at xtrtol 2 and 3 show how the codes move with the tolerance:

| xtrtol | CPU time, 45 periods | trim codes of slices 0 to 3 after calibration |
|---|---|---|
| 1 (ngspice's choice) | 622 s | 25, 24, 25, 24 |
| 2 | 600 s | 25, 25, 25, 25 |
| 3 | 519 s | 23, 32, 23, 32 |
| 7 | 383 s | 53, 58, 31, 58 |

The calibration's comparator decisions therefore depend on the truncation tolerance at ff_hot, and even the reference codes have not been shown to be converged, since the comparison of steps in the note "Decode time step at the resolution boundary" was made at tt only. No decode option that changes the time-step control can be taken without a whole run at every decode point.

Device bypass skips devices whose terminal voltages hardly move, which suits the trim DACs' static parts. In ten periods it cut the device load by a quarter, but the integrating capacitors ended up to 1 mV (0.2% of v1) away from the reference, which is of the order of the resolution boundary, so it was not taken either.

The same ff_hot reference run gave a highest capacitor voltage of 603.14 mV at 9 MHz, over the 600 mV of capacitor_headroom. The CI run of f5ff887 gave 587.8 mV, before commit 41f78be took the wire-load capacitors out of the quad.

## Resolution search

The resolution command tried 1.0, 1.5, 2.0 and 2.5% and then four steps of 0.1% below the smallest clean one, so it always took eight decode runs in two rounds (52 minutes of wall time inside the whole run). It then ran 0.3, 0.5, 1.0 and 2.0% in one round of four, with a second round only where a point with errors lay more than 0.2% below the smallest clean one. At tt all four points were clean, so it reported 0.3%, a bound set by the search and not the circuit's boundary, and the model's search stopped at the same point.

The search now brackets the boundary to 0.1% and still takes one round of four runs when the boundary lies at 0.2 or 0.3%. Its first round is 0.1, 0.2, 0.3 and 2.0%, and what follows depends on that round:

| first round | next rounds | runs, at most |
|---|---|---|
| errors at 0.1% or at 0.1 and 0.2%, the rest clean | none | 4 in one round |
| all four clean | one run at 0.0% | 5 in two rounds |
| errors at 0.3%, clean at 2.0% | up to four points inside the bracket, then again inside the narrower one | 11 in three rounds |
| errors at 2.0% | 3.0, 3.5, 4.0 and 4.5%, then the same rounds inside the bracket | 13 in four rounds |

The run at 0.0% must have errors, because pulses of equal width cannot carry a pattern of both bit values. A clean run there is refused as a broken run, as is any count that is not a whole number of 0 or more. The points inside a bracket lie evenly on the 0.1% grid (0.6, 1.0, 1.3 and 1.7% between 0.3 and 2.0%), so no piece left is wider than 0.4% and the next round closes it. Errors above a clean point count against it, since the figure is the smallest clean point with every point above it clean and boundary_fail_pct is the next point run below it. With these points every bracket closes within four rounds, whatever the order of the errors, because a bracket always lies between two neighbouring points that were run. The limit guards a change of the points or of the round size. A bracket still open after four rounds gives no figure, and the command fails and names its two points.

On commit 2211c10 (2026-12-24), `signoff sim signoff/discriminator.toml resolution --corner tt` closed its bracket in the first round. It gave 15 bit errors of 35 at 0.1% (15 of the 23 checked 0s read as 1) and none at 0.2, 0.3 and 2.0%, so min_deviation_pct is 0.2% and boundary_fail_pct 0.1%. The four runs took 961 to 968 s at once, with a CI run sharing the machine at a load average of 16 to 20 on its 8 cores. `signoff sim signoff/discriminator.toml model --corner tt` on the same commit gave 3 bit errors at 0.1% and none at the other three points in 82 s, so model_resolution is also 0.2% and the agreement of 0.0% now compares two boundaries.

The point at 0.3% was run once more on commit 41f78be at tt and 10 MHz with the deck of `signoff sim` and no other change. It decoded all 35 bits without error, with the first valid bit at 3.2232 us, in 887 s of CPU time.

## Offset bench

One nominal run at tt (`signoff sim signoff/discriminator.toml offset --corner tt --samples 0 -j 1`, with `rusage cputime` between its parts) took 33 s: about 8 s for the 64 operating points of the code sweep, 6 s for the six decisions of the search, 9 s for the nine of the bisection, and most of the rest for the two 62 ns decision-time transients. Neither change below was taken.

The code sweep was written as one dc analysis of a single code source, with the six bits as behavioural sources that follow it, so that each code starts from the last one's solution. It printed every figure to the last digit, but took 8.4 s: 49 of the 64 codes still needed dynamic gmin stepping (17646 Newton iterations), and 12 did so even with the servo open, so the cost is the trim DAC's convergence and not a fresh start at every code.

A step of 0.1 ns in place of 0.02 ns in the decision transients took a third off each sample (28 s against 43 s of CPU time on average at ff_hot). Over six samples at tt (nominal and seeds 1 to 5) and eight at ff_hot (seeds 1 to 8), it moved trimmed_mv by 0.03 mV in one sample at tt and by 0.13 mV in two at ff_hot, and at ff_hot seed 8 the search ended on code 19 instead of 18 (trimmed 0.02 against 0.83 mV). The search's decisions thus depend on the step, as they did on the tolerance (the note "Trim DAC range, monotonicity and residual"). A 0.1 ns step in the two 62 ns transients alone leaves the code and offsets alone, but it moved decide_ns by up to 12% and saved no time that could be told from the spread between runs.

## Attempts at the CI time

The whole CI is aimed at 45 minutes on 8 cores. Three changes were made for it, each kept, and each run was followed by a whole clean-clone CI.

| attempt | change | whole CI |
|---|---|---|
| 1 | decode and power decks at `tran 0.5n` with the default tolerances, in place of 0.1 ns and reltol 1e-4 | no decode run finished within its 12 minutes before it |
| 2 | KLU, and each group of trim DAC units that switches together one instance with m and mult | 76 minutes for the whole `signoff run` named in the profile above |
| 3 | a resolution search of four decode runs in one round, in place of eight in two | 73.5 minutes (commit a200a41), 79 minutes (commit aaef39d, with the layout fault's six quad runs added) |

The solver options in the table above (xtrtol, bypass, gear) were tried and not taken, because they moved the calibration codes or the capacitor voltages. What remains is set by the count of decode runs that the rows need (13 single runs and the resolution's four, each about 13 minutes alone, 18 to 35 minutes when sharing the machine). At their lone times they add up to about 6 core-hours, which even perfect packing spreads over 45 minutes on 8 cores. The row ci_time was therefore listed as unmet with 73.5 minutes as its best figure, until the run of the next section.

## A faster day of the machine

The clean-clone CI of commit f3f1691 (2026-12-23, after a restart of the machine) took 43.5 minutes on 8 cores, inside the 45. No deck, circuit, step or solver setting had changed since aaef39d: the commits between them add the model, logic and flow commands, documents, and two printed lines in the offset deck. Every kind of run was shorter by the same order in that run:

| bench | aaef39d | f3f1691 | c51f41e |
|---|---|---|---|
| decode, one run | 18 to 35 min | 9.7 to 17.8 min | 10.0 to 19.2 min |
| resolution, each of four points | 34 min | 16.7 to 17.6 min | 18.2 to 18.8 min |
| power | 33 min | 20.6 min | 20.3 min |
| quad, one run | 5.3 to 5.9 min | 2.6 to 3.4 min | 2.9 to 3.5 min |
| ratio, one run | 2.4 to 2.5 min | 0.9 to 1.0 min | 1.0 min |
| whole CI | 79 min | 43.5 min | 44.5 min |

The figures of the aaef39d and f3f1691 runs agree (the same bit counts, first-bit times, powers and offsets), so the gain is the machine's speed on that day, not the design's. The clean-clone CI of c51f41e, the same day, which also judges trim_residual and trim_monotonic at ss_cold and ff_hot from the offset runs that were already made, took 44.5 minutes. The limit is met in both runs, with 1.5 and 0.5 minutes to spare, and ci_time left signoff/pending on them. The run of c5ad06a, later the same day, took 42.1 minutes with the same figures. It was missed by 28.5 and 34 minutes on the earlier days, and on a day as slow as those the same commit would miss it again: the margin is the machine's, and a decode deck of fewer devices or fewer periods is still the way to a margin of the design's own.
