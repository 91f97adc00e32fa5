# Decode time step at the resolution boundary

## Cause

The decode and power decks run `tran 0.5n`, chosen for run time (the note "Whole-decoder run over its time limit"). The resolution of 0.7% in the first landing is 0.7 ns of pulse width at 10 MHz, close to the step, and no whole run at a finer step had been completed, so the step's effect on the boundary was not known (design review finding V5).

## Runs

The resolution command then searched deviations of 1.0, 1.5, 2.0 and 2.5% and then four steps of 0.1% below the smallest clean one. On the first landing its boundary was 0.7% clean and 0.6% with errors. The same deviations, and the one below, were run once at a 0.1 ns step on the present circuit, outside CI, and beside them at the CI's 0.5 ns step:

    signoff sim benches/crossings.toml decode --corner tt --samples 0 --at freq=10e6 --at alpha=0.6,0.7 --at step=1e-10 --at ctrl_delay=1e-9 -j 2
    signoff sim benches/crossings.toml decode --corner tt --samples 0 --at freq=10e6 --at alpha=0.6,0.7 --at ctrl_delay=1e-9 -j 2

(and the same with alpha 0.3, 0.4 and 0.5). The runs at 0.6 and 0.7% used commit 69dda97's netlists before its DAC change, which leaves nominal figures unchanged; the others used commit 69dda97.

| deviation | bit errors, 0.5 ns step | bit errors, 0.1 ns step | highest capacitor voltage, 0.5 / 0.1 ns |
|---|---|---|---|
| 0.7% | 0 | 0 | 436.12 / 436.10 mV |
| 0.6% | 0 | 0 | 435.83 / 435.81 mV |
| 0.5% | 0 | 0 | 435.57 / 435.52 mV |
| 0.4% | 0 | not run | 435.28 mV |
| 0.3% | 0 | not run (started, and stopped to free the machine for CI) | 434.97 mV |

Every run gave a first valid bit at 3.2233 us and an analog power of 226.3 uW. A 0.1 ns run took about 50 minutes of wall time on a shared machine, against about 13 minutes for a 0.5 ns run.

## Result

The two steps agree at every deviation run at both. The CI decks keep their 0.5 ns step.

The present circuit decodes cleanly down to 0.3% on the nominal circuit at tt, where the first landing failed at 0.6%: the switched preamp and the threefold schmitt_edge took out most of its systematic threshold error (charge ratio 0.09%, Schmitt width error 0.06%, trimmed offset under 1 mV). The resolution command's fine round stopped four steps below its smallest clean coarse point, so it reported 0.6%, a bound set by the search and not the circuit's boundary, and no deviation with errors was found to compare the two steps at. Its lowest point is now 0.3% (the note "Whole-decoder run over its time limit"), which is again such a bound. A run with errors at 0.5 ns would take a deviation below 0.3%; none was run.

## A 2 ns step limit

The error flag adds a second comparator decision and a timer to every period, which roughly doubles the cost of each decode point. Before it was added, the decode deck of bc23e17 was run at tt and 10 MHz and at ff_hot and 9 MHz with the step limit at 2 ns beside the same deck at 0.5 ns. Both pairs decoded the same bits, ended calibration on the same trim codes (28, 27, 27, 27 at tt and 24, 22, 24, 22 at ff_hot), gave the same first valid bit, and agreed within 0.02 uW in analog power and 0.1 mV in the highest capacitor voltage. The 2 ns runs took 14% less CPU time. The time step is still cut at every edge by the truncation error, and between the edges the 0.5 ns limit had set about 200 points of each period. The decode deck now runs at a 2 ns limit.

## The power deck stays at 0.5 ns

The power deck was moved to the same 2 ns limit without a run of its own, and the clean-clone CI of 82cb9d2 then gave 20 bit errors in its power run (power_run_decode). The run was repeated at tt with the controller's nodes saved. At 2.2055 us, during the input's falling edge and 2.7 ns before ef, one accepted step of 1.6 ns carried valid, data, c0 and cmp0 from 0 to 1.7 V and r0 from 1.8 V to 0, with no clock edge at the controller's flip-flops. Calibration had not ended, so valid rose 1.92 us after reset release, about a microsecond early, and the bits that followed were wrong. This deck has no XSPICE device, so ngspice keeps its truncation tolerance at 7, where the decode deck runs at 1, and the kit-cell flip-flops regenerate inside that long step.

The same deck was run at tt at its former 0.5 ns limit and, beside it, at 2 ns with `.options trtol=1`. At 0.5 ns it decoded every bit it reached (14) with the first valid bit at 3.3238 us, as the co-simulated decode run gives, and a supply power of 291.65 uW, in 1573 s of CPU time. The run at trtol 1 was slower still, at 2.8 us of its 5 us after 37 minutes, and was stopped. The power deck is back at 0.5 ns.

## The step at the resolution boundary

In the clean-clone CI of d665103 the resolution search at the 2 ns limit found 1 bit error at 0.2% (a 0 read as 1) and closed at 0.3%, where the search on 2211c10 at 0.5 ns had been clean at 0.2%. The 0.2% point of d665103 was run again at tt and 10 MHz at 0.5 ns with `signoff sim signoff/discriminator.toml decode --corner tt --samples 0 --at freq=10e6 --at alpha=0.2 --at step=5e-10`. It decoded every bit, and the same point with the controller 10 ns late had 3 errors. The 0.2% point therefore lies on the boundary, where the step and the controller's delay each decide a bit or a few, and the figure of the search can move by its 0.1% grid with the step. The 4% rows are far from it and were not affected.
