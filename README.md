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

## Layout

The quad (four slices with their branches, capacitor rows, switches and window latches, preamps, StrongARM latches and hold latches) is drawn by layout/quad.py, a gdstk script that `make layout` runs into build/layout/quad.gds. It is 436.3 by 145.6 um (63,538 um2) and passes DRC (KLayout and Magic), LVS and extraction in `signoff run signoff/quad.toml`. The trim DACs, bias, schmitt_edge and the controller stay schematic. The picture below is written by scripts/layout_png.py (`make doc/quad-layout.png`) from that GDS.

![quad layout](doc/quad-layout.png)

Every decoder bench in signoff/discriminator.toml now simulates the extracted quad. Single runs on the extracted quad at commit 32da4eb gave, for the decode at tt and 10 MHz, 0 bit errors, a first bit at 3.22 us, 260.6 uW of analog power and 431.3 mV of highest capacitor voltage, and for the quad bench (signoff/quad.toml) 0 bit errors at 4% either way at tt, ss_cold and ff_hot and both frequencies. The quad's boundary shift misses its 0.2% at ff_hot (0.256% at 11 MHz) and is listed in signoff/pending.

## Results

The table below is not yet renewed for the drawn quad: it is the last whole run, on the schematic.

All figures below are on the schematic (hand-written netlists with estimated wire loads, no extracted layout) and come from the run `signoff run signoff/discriminator.toml` made by `.ci/run` in a clean clone of commit f5ff887 on 2026-12-23. It ended in `SIGNOFF OPEN`: nothing is signed off, and the rows listed in signoff/pending are open.

| row | limit | worst | where | status |
|---|---|---|---|---|
| bit errors, 10 MHz, 4% deviation (decode_typ) | 0 bits | 0 | tt | met |
| bit errors, 9 and 11 MHz, 4% deviation (decode_4pct) | 0 bits | 0 | tt, ss_cold, ff_hot | met |
| first valid bit after reset release (first_bit) | 10 us | 3.58 us | ss_cold, 9 MHz | met |
| smallest error-free deviation (resolution) | 2% | 0.6% | tt | met; the search's lowest point, see below |
| offset after calibration, worst of 20 samples (offset_trimmed) | 3 mV | 0.98 mV | ff_hot, sample 5 | met |
| offset before trim, 60 samples (offset_untrimmed) | printed | 0.0003 to 20.9 mV | all corners | stretch |
| supply power, 1.8 V, 10 MHz, controller as kit cells (power) | 400 uW | 254.8 uW | tt | met |
| 1% resolution (resolution_1pct) | 1% | 0.6% | tt | stretch, met |
| bit errors at 15 MHz (decode_15mhz) | 0 bits | 0 | tt | stretch, met |
| integrator threshold shift with the preamp and trim DAC as load (charge_ratio) | 0.2% | 0.111% | ss_cold | met |
| offset after the trim search, every sample (trim_residual) | 1.5 mV | 0.86 mV | tt, sample 5 | met |
| trim DAC steps that do not fall, every sample (trim_monotonic) | 0 | 0 | all corners | met |
| trim range less 1.2 times the worst untrimmed offset, each corner (goal trim_range_margin_mv) | at least 0 | 2.56 mV | ss_cold (22.14 against 16.32 mV) | met |
| Schmitt pulse-width distortion (schmitt_width_error) | ±0.3% | 0.066% | ff_hot | met |
| Schmitt width error under mismatch, mean ± 3 sigma of 20 samples (schmitt_width_mismatch) | ±0.6% | −0.34 to 0.45% | tt | met |
| bit errors, four mismatch samples of the whole decoder (decode_mismatch) | 0 bits | 0 | tt, 10 MHz | met |
| bit errors with the controller 10 ns late (decode_control_delay) | 0 bits | 0 | tt | met |
| highest capacitor voltage from reset release (capacitor_headroom) | 600 mV | 587.8 mV | ff_hot, 9 MHz | met |
| bit errors of the kit-cell controller run (power_run_decode) | 0 bits | 0 | tt | met |
| model resolution, model agreement | | not built | | pending |
| controller bench around the model, reset test | | not built | | pending |
| controller flow violations, setup and hold slack | | not built | | pending |

The resolution search (discrim/resolution.py) runs 0.3, 0.5, 1.0 and 2.0% in one round of four decode runs. Where a point below the smallest clean one has errors and lies more than 0.2% under it, a second round runs up to four 0.1% steps between them (with 3.0 to 4.5% as the first round if 2.0% has errors). A clean first round therefore reports 0.3%, which is the lowest point that the search tries and not the circuit's boundary.

The analog share of the supply power, from the co-simulated decode runs (`analog_power_uw`), is 226 uW at tt and 10 MHz (214 to 225 uW over the four mismatch samples), 178 to 180 uW at ss_cold and 289 to 292 uW at ff_hot.

Outside CI, the crossings of the corners are in the note "Crossings outside CI". Two cases there are open and listed in signoff/pending: the Schmitt width error at ff, 1.62 V and 85 C (0.547%), and the trim range and residual at ff, 1.98 V and 85 C with res and cap high.

Times of single runs on one thread, each from a `signoff sim` of that bench on this machine, with the other runs named beside it:

| bench | what one run is | time |
|---|---|---|
| decode | one corner and frequency, 71 periods at a 0.5 ns step | about 13 min (from ten periods in 112 s beside one other run); 19 to 21 min of wall time beside seven other runs; 25 to 27 min inside the whole run |
| decode, 0.1 ns step | the same at the finer step, outside CI | about 50 min beside other runs |
| resolution | eight decode runs, four at a time | 52 min of wall time inside the whole run |
| power | 50 periods with the controller as kit cells at transistor level | 35 min of wall time beside six other runs; 34 min at the end of the whole run |
| offset | one mismatch sample | 46 s (tt, beside three other samples) |
| schmitt | a few periods of schmitt_edge | 18 s (tt, alone) |
| ratio | one slice's integrators, two rounds of four periods | 92 s (tt, alone) |

The whole `signoff run` in that clean clone took 76 minutes on 8 cores, against the 45 minutes aimed at. A decode run outside CI at a 0.1 ns step shared the machine for its first 48 minutes, so the figure is somewhat high, but the run is over the aim without it: the six-bit trim DACs, the switched preamp and the larger schmitt_edge made each decode run more than twice as long as at the last landing (5.7 min), and the power run starts only after the decode points and the 60 offset samples. This is listed in signoff/pending.

## Running it

The PDK (sky130A under `PDK_ROOT`), ngspice 45, Icarus Verilog 13 and the project's sign-off command `signoff` must be on the machine. The main job, the whole decoder decoding the pattern at the typical corner, is run with:

```
make all && signoff sim signoff/discriminator.toml decode --corner tt --at freq=10e6
```

The tests (pytest on the measurement code, the controller testbench, then `signoff run` on the quad's configuration and on the whole decoder's, side by side) are run with the command below, which first installs the Python packages that they import (`make deps`, pytest and gdstk from PyPI):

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
