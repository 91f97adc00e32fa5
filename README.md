# suipwm-discriminator

suipwm-discriminator is a self-calibrating PWM data discriminator in SKY130 for the implanted receiver of an inductively powered neurostimulator. It takes the envelope detector's pulse stream at 9 to 11 MHz and recovers one bit per period from the pulse width alone, with no clock, no reference level and no filter. A pulse longer than half the preceding period is a 1.

Each bit is decided by double integration. A cascoded PMOS branch charges C1 over a whole input period (rising edge to rising edge) and then C2 = C1/2 over the next pulse. C2 ends above C1 exactly when that pulse is longer than half the period, so the 50% boundary comes from a capacitor ratio and a time ratio. Four slices rotate through precharge, sampling, comparison and reset, so a bit leaves the decoder every period. After reset a controller joins C1 and C2 in every slice and runs a successive-approximation search on each comparator's 5-bit trim before it releases data.

```
           +--------------+  d, er, ef       +------------------ quad -------------------+
 din ------| schmitt_edge |------------------>| slice 0..3                                |
 (0.7 VDD, +--------------+                   |  branch -> capsw (C1, C2, switches, cal)  |
  5 ns)           | ef (clock)                |  preamp (trim current) -> strongarm -> cmp |
                  v                           +--------------------------------------------+
 rst_n -->+--------------+ roles p s c r [3:0], cal      ^ trimp, trimn x4      | cmp[3:0]
          |  controller  |------------------------------>|                      |
          | (SystemVer.) |<--------------------------------------------------------+
          |              |--- trim[3:0][4:0] --> trimdac x4
          +--------------+--> data, valid;  strobe = d and valid
 ibias --> bias --> vbp, vbpc (branches), vbpt (preamp tails), vbn (DACs)
```

## Results

RESULTS_TABLE

## Running it

The PDK (sky130A under `PDK_ROOT`), ngspice 45, Icarus Verilog 13 and the project's sign-off command `signoff` must be on the machine. The main job, the whole decoder decoding the pattern at the typical corner, is run with:

```
make all && signoff sim signoff/discriminator.toml decode --corner tt --at freq=10e6
```

The tests (pytest on the measurement code, the controller testbench, then `signoff run` on the whole configuration) are run with:

```
make test
```

`signoff` is a tool this project needs and does not contain. It runs the benches at the typical, slow and fast corners, with mismatch where a row asks for it, and holds each figure to the specification's limits in signoff/discriminator.limits.toml. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, leaf cells and the slice, quad and decoder levels |
| rtl/ | the controller, its co-simulation wrapper and its testbench |
| benches/ | ngspice testbenches (decode, offset, schmitt, ratio) |
| discrim/ | measurement code: stimulus, bit errors, resolution search |
| sizing/ | gm/ID and delay table generator |
| scripts/ | the controller's kit-cell netlist generator |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review table and the notes on design failures |
| tests/ | pytest cases and their inputs |

`make all` writes the gm/ID tables (build/tables), the input stimulus (build/stim) and the compiled controller (build/rtl). Nothing under build/ is committed.
