# suipwm-discriminator

suipwm-discriminator is a self-calibrating PWM data discriminator in SKY130 for the implanted receiver of an inductively powered neurostimulator. It takes the envelope detector's pulse stream at 9 to 11 MHz and recovers one bit per period from the pulse width alone, with no clock, no reference level and no filter. A pulse longer than half the preceding period is a 1.

Each bit is decided by double integration. A cascoded PMOS branch charges C1 over a whole input period (rising edge to rising edge) and then C2 = C1/2 over the next pulse. C2 ends above C1 exactly when that pulse is longer than half the period, so the 50% boundary comes from a capacitor ratio and a time ratio. Four slices rotate through precharge, sampling, comparison and reset, so a bit leaves the decoder every period. After reset a controller joins C1 and C2 in every slice and runs a successive-approximation search on each comparator's 6-bit trim (seven thermometer segments over three binary bits) before it releases data.

```
           +--------------+  d, er, ef       +------------------ quad -------------------+
 din ------| schmitt_edge |------------------>| slice 0..3                                |
 (0.7 VDD, +--------------+                   |  branch -> capsw (C1, C2, switches, cal)  |
  5 ns)           | ef (clock)                |  preamp (trim current) -> strongarm -> cmp |
                  v                           +--------------------------------------------+
 rst_n -->+--------------+ roles p s c r [3:0], cal      ^ trimp, trimn x4      | cmp[3:0]
          |  controller  |------------------------------>|                      |
          | (SystemVer.) |<--------------------------------------------------------+
          |              |--- trim[3:0][5:0] --> trimdac x4
          +--------------+--> data, valid;  strobe = d and valid
 ibias --> bias --> vbp, vbpc (branches), vbpt (preamp tails), vbn (DACs)
```

## Results

All figures below are on the schematic (hand-written netlists with estimated wire loads, no extracted layout) and come from the run `signoff run signoff/discriminator.toml` made by `.ci/run` in a clean clone of commit 35b3471 on 2026-12-22. It ended in `SIGNOFF OPEN`: nothing is signed off, and the rows listed in signoff/pending are open.

| row | limit | worst | where | status |
|---|---|---|---|---|
| bit errors, 10 MHz, 4% deviation (decode_typ) | 0 bits | 0 | tt | met |
| bit errors, 9 and 11 MHz, 4% deviation (decode_4pct) | 0 bits | 0 | tt, ss_cold, ff_hot | met |
| first valid bit after reset release (first_bit) | 10 us | 3.14 us | ss_cold, 9 MHz | met |
| smallest error-free deviation (resolution) | 2% | 0.7% | tt | met |
| offset after calibration, worst of 20 samples (offset_trimmed) | 3 mV | 2.73 mV | ff_hot, sample 17 | met |
| offset before trim, 60 samples (offset_untrimmed) | printed | 0.017 to 21.1 mV | all corners | stretch |
| supply power, 1.8 V, 10 MHz, controller as kit cells (power) | 400 uW | 211 uW | tt | met |
| 1% resolution (resolution_1pct) | 1% | 0.7% | tt | stretch, met |
| bit errors at 15 MHz (decode_15mhz) | 0 bits | 0 | tt | stretch, met |
| bit errors with the controller 10 ns late (decode_control_delay) | 0 bits | 0 | tt | met |
| highest capacitor voltage from the first valid bit (capacitor_headroom) | 600 mV | 576 mV | ff_hot, 9 MHz | met |
| bit errors of the kit-cell controller run (power_run_decode) | 0 bits | 0 | tt | met |
| Schmitt pulse-width distortion (schmitt_width_error) | ±0.3% | 0.028% | tt | met |
| integrator threshold shift with the preamp as load (charge_ratio) | 0.2% | 0.63% | ff_hot | missed, pending |
| model resolution, model agreement | | not built | | pending |
| controller bench around the model, reset test | | not built | | pending |
| controller flow violations, setup and hold slack | | not built | | pending |

The analog share of the supply power, from the co-simulated decode runs (`analog_power_uw`), is 191 uW at tt and 10 MHz, 157 to 159 uW at ss_cold and 232 to 235 uW at ff_hot.

CPU time of one run on one thread, each taken from a `signoff sim` of that bench on this machine:

| bench | what one run is | CPU time |
|---|---|---|
| decode | one corner and frequency, 69 periods | 5.7 min (tt, 10 MHz), 5.8 min (ff_hot, 9 MHz) |
| resolution | eight decode runs, four at a time | 54 min of CPU, 14 min of wall time alone, 20 min inside the whole run |
| power | 69 periods with the controller as 2893 transistors | 20.5 min |
| offset | one mismatch sample | 19 s (tt) |
| schmitt | a few periods of schmitt_edge | 11 s |
| ratio | one slice's integrators over four periods | 20 s |

The whole `signoff run` took 34 minutes on 8 cores, above the 30 minutes aimed at, mostly because the power run starts late and runs alone.

## Running it

The PDK (sky130A under `PDK_ROOT`), ngspice 45, Icarus Verilog 13 and the project's sign-off command `signoff` must be on the machine. The main job, the whole decoder decoding the pattern at the typical corner, is run with:

```
make all && signoff sim signoff/discriminator.toml decode --corner tt --at freq=10e6
```

The tests (pytest on the measurement code, the controller testbench, then `signoff run` on the whole configuration) are run with the command below, which first installs the Python packages that they import (`make deps`, pytest from PyPI):

```
make test
```

`signoff` is a tool this project needs and does not contain. It runs the benches at the typical, slow and fast corners, with mismatch where a row asks for it, and holds each figure to the specification's limits in signoff/discriminator.limits.toml. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which CI prints.

The crossings of the corners (slow transistors at low supply against low passives, fast and hot at low supply, fast transistors against high passives) and the decode runs at a 0.1 ns step are run outside CI with benches/crossings.toml, which includes the sign-off configuration and adds those corners, for example `signoff sim benches/crossings.toml schmitt --corner ff_hot_1v62 --samples 0`. Their figures are in the notes "Crossings outside CI" and "Decode time step at the resolution boundary" under doc/notes.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, leaf cells and the slice, quad and decoder levels |
| rtl/ | the controller, its co-simulation wrapper and its testbench |
| benches/ | ngspice testbenches (decode, power, offset, schmitt, ratio) |
| discrim/ | measurement code: stimulus, bit errors, resolution search |
| sizing/ | gm/ID and delay table generator |
| scripts/ | the controller's kit-cell netlist generator |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review table and the notes on design failures |
| tests/ | pytest cases and their inputs |

`make all` writes the gm/ID tables (build/tables), the input stimulus (build/stim) and the compiled controller (build/rtl). Nothing under build/ is committed.
