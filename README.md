# suipwm-discriminator

suipwm-discriminator is a self-calibrating PWM data discriminator in SKY130 for the implanted receiver of an inductively powered neurostimulator. It takes the envelope detector's pulse stream at 9 to 11 MHz and recovers one bit per period from the pulse width alone, with no clock, no reference level and no filter. A pulse longer than half the preceding period is a 1.

Each bit is decided by double integration. A cascoded PMOS branch charges C1 over a whole input period (rising edge to rising edge) and then C2 = C1/2 over the next pulse. C2 ends above C1 exactly when that pulse is longer than half the period, so the 50% boundary comes from a capacitor ratio and a time ratio. Four slices rotate through precharge, sampling, comparison and reset, so a bit leaves the decoder every period. After reset a controller puts both comparator inputs of every slice on C1, at the common mode of every compare, and runs a successive-approximation search on each comparator's 6-bit trim (seven thermometer segments over three binary bits) before it releases data. Each slice's first compare after release is not used, five decisions set bits 5 to 1, and bit 0 is left set, which centres the residual within one code.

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
          +--------------+--> data, valid, err;  strobe = d and valid
 ibias --> bias --> vbp, vbpc (branches), vbpt (preamp tails), vbn (DACs), vpark (parked comparator inputs)
```

The datasheet, doc/datasheet.md, gives the pins, operating conditions, electrical characteristics at the three corners, timing, power, layout and known limits.

## Layout

The quad (four slices with their branches, capacitor rows, switches and window latches, preamps, StrongARM latches and hold latches) is drawn by layout/quad.py, a gdstk script that `make layout` runs into build/layout/quad.gds. It is 436.3 by 148.4 um (64,760 um2) and passes DRC (KLayout and Magic), LVS and extraction in `signoff run signoff/quad.toml`. The trim DACs, bias, schmitt_edge and the controller stay schematic. The picture below is written by scripts/layout_png.py (`make doc/quad-layout.png`) from that GDS.

![quad layout](doc/quad-layout.png)

Every decoder bench in signoff/discriminator.toml (decode, power and the resolution command) simulates the extracted quad, with schmitt_edge, bias, the trim DACs and the controller as schematic. The quad's own configuration, signoff/quad.toml, judges its DRC, LVS and extraction, the quad bench at the three corners, and one planted layout fault.

The decoder benches start from the operating point with the supply up. The startup bench ramps vdd and ibias from 0 V into bias and the four trim DACs and prints the time after the supply is in range at which the full-scale DAC current stays within 1% of its operating point (dac_settle_us, no limit). It sets the datasheet's minimum time from power-up to the release of rst_n.

The flow command (discrim/flow.py with flow/config.mk) takes the controller through the kit's OpenROAD flow on sky130hd at an 80 ns ef period, in about two minutes on two cores.
It prints the route, KLayout DRC and antenna violations of the routed block and the worst setup and hold slack at the slow and fast Liberty corners with a 5% derate.

The model command (discrim/model.py) runs the ratio, Schmitt, offset and noise benches at one corner, writes the real-number model's parameters from their figures (integrator slope, ratio error, Schmitt width error, each slice's offset, the trim step and the comparator noise, an estimate from .noise), and runs the model of model/ in Icarus through the same resolution search as the transistors. The logic command runs the controller RTL around the model in two self-checking Icarus benches: the logic bench checks roles, calibration codes, decoded bits, valid and strobe every period, and the reset test releases reset at several points of the stream, calibration included, and counts unknown outputs. model/README.md gives the model's equations.

## Results

All figures below come from `make test`, run by `.ci/run` in a clean clone of commit 8989d80 on 2026-12-26 with an empty HOME (the values.csv of both configurations equal to those of c4204db's run earlier that day). The whole run exited 0, and both `signoff run signoff/quad.toml` and `signoff run signoff/discriminator.toml` ended in `SIGNOFF PASS`. The rows listed in signoff/pending are the project's own open items (crossings run outside CI, the error flag, the drawn comparator's offset, the solver tolerance at ff_hot, the view label of values.csv and the CI's CPU time), which no sign-off row judges. The lock check had no ../shared/lock in the clean clone, so it printed N/A there. `signoff lock` in the project passes. The column "view" says what was simulated. "extracted quad" means the drawn and extracted quad with the other blocks as schematic. "schematic" means hand-written netlists only. signoff writes "schematic" in the netlist column of values.csv for the decoder rows, and the view given here is read from the cell netlists of the run folders by scripts/datasheet_table.py (pending row decoder_view_label). The datasheet's electrical characteristics give the least, typical and greatest figure of every row from the same run.

| row | limit | worst | where | view | status |
|---|---|---|---|---|---|
| bit errors, 10 MHz, 4% deviation (decode_typ) | 0 bits | 0 | tt | extracted quad | met |
| bit errors, 9 and 11 MHz, 4% deviation (decode_4pct) | 0 bits | 0 | tt, ss_cold, ff_hot | extracted quad | met |
| first valid bit after reset release (first_bit) | 10 us | 3.695 us | ss_cold, 9 MHz | extracted quad | met |
| smallest error-free deviation (resolution) | 2% | 0.2% | tt | extracted quad | met; 0.1% gave 15 bit errors, so 0.2% is the boundary to 0.1% |
| offset after calibration, schematic trim search, worst of 60 samples (offset_trimmed) | 3 mV | 0.89 mV | ff_hot, sample 18 | schematic | met |
| comparator threshold after the controller's calibration, worst slice of two samples at tt and ss_cold (offset_calibrated) | 3 mV | 2.03 mV | tt, sample 2 (1.07 to 2.03 mV) | extracted quad | met |
| the same at ff_hot, worst slice of ten samples (offset_calibrated_ff_hot) | 3 mV | 2.82 mV | ff_hot, sample 10 (0.85 to 2.82 mV) | extracted quad | met |
| offset before trim, 60 samples (offset_untrimmed) | printed | 0.19 to 16.7 mV | all corners | schematic | stretch |
| supply power, 1.8 V, 10 MHz, controller as kit cells (power) | 400 uW | 304.6 uW | tt | extracted quad | met |
| smallest error-free deviation of the model (model_resolution) | printed | 0.1% | tt | model, parameters from this run's block benches at tt | stretch; 0.0%, where equal pulses cannot carry both bit values, gave 22 bit errors |
| model against transistors, \|resolution − model_resolution\| (goal model_agreement_pct) | at most 0.5% | 0.1% | tt | model and extracted quad | met; both figures are boundaries |
| controller bench around the model (logic_bench) | 0 failed checks | 0 of 33864 | 9 and 11 MHz, no corners | controller RTL and model in Icarus | met |
| unknown outputs after reset release (logic_reset) | 0 | 0 in 1544 samples | no corners | controller RTL and model in Icarus | met |
| route, DRC and antenna violations of the routed controller (flow_violations) | 0 | 0 | sky130hd, 80 ns ef period | OpenROAD flow | met |
| worst setup slack, slow and fast corners, 5% derate (flow_setup_slack) | at least 0 | 7.012 ns | slow corner | routed controller | met |
| worst hold slack, slow and fast corners, 5% derate (flow_hold_slack) | at least 0 | 0.0611 ns | fast corner | routed controller | met |
| 1% resolution (resolution_1pct) | 1% | 0.2% | tt | extracted quad | stretch, met |
| bit errors at 15 MHz (decode_15mhz) | 0 bits | 0 | tt | extracted quad | stretch, met |
| integrator threshold shift with the preamp and trim DAC as load (charge_ratio) | 0.2% | 0.107% | ss_cold | schematic | met |
| offset after the trim search, every sample at each corner (trim_residual) | 1.5 mV | 0.89 mV | ff_hot, sample 18 | schematic | met |
| trim DAC steps that do not fall, every sample at each corner (trim_monotonic) | 0 | 0 | all corners, 60 samples | schematic | met |
| trim range less 1.2 times the worst untrimmed offset, each corner (goal trim_range_margin_mv) | at least 0 | 2.60 mV | ss_cold (22.62 against 20.02 mV) | schematic | met |
| Schmitt pulse-width distortion (schmitt_width_error) | ±0.3% | 0.069% | ff_hot | schematic | met |
| Schmitt width error under mismatch, mean ± 3 sigma of 20 samples (schmitt_width_mismatch) | ±0.6% | −0.34 to 0.46% | tt | schematic | met |
| bit errors, four mismatch samples of the whole decoder (decode_mismatch) | 0 bits | 0 | tt, 10 MHz | extracted quad | met |
| bit errors with the controller 10 ns late (decode_control_delay) | 0 bits | 0 | tt | extracted quad | met |
| highest capacitor voltage from reset release (capacitor_headroom) | 600 mV | 546.8 mV | ff_hot, 9 MHz | extracted quad | met |
| bit errors of the kit-cell controller run (power_run_decode) | 0 bits | 0 | tt | extracted quad | met |
| quad alone, bit errors at 4% either way (quad_decode_4pct) | 0 bits | 0 | tt, ss_cold, ff_hot at 9 and 11 MHz | extracted quad | met |
| quad alone, 50% boundary shift of slice 0, magnitude (quad_boundary_shift) | 0.2% | 0.163% | ff_hot, 11 MHz (0.058 to 0.163% over the six points) | extracted quad | met |
| trim DAC current within 1% of its operating point after a supply ramp from 0 V (dac_settling) | printed | 10.22 us | ss_cold (9.72 to 10.22 us) | schematic | stretch |

Every decode run and the power run printed err_bits = 0. That figure says little yet, because the decoder ties the controller's flag inputs in range until the quad has its flag latches.

All four planted faults were caught in that run, each a patch under tests/faults/ that signoff applies to a copy:

| fault | slip | caught by | figure under the fault |
|---|---|---|---|
| capsw_c2_two_units | C2 built from two units | charge_ratio | 24.44 to 24.60% at the three corners (limit 0.2%) |
| schmitt_tail_neutralisation_left_out | schmitt_edge's tail neutralisation left out | schmitt_width_error | −0.797% at ss_cold, two of three corners outside ±0.3% |
| controller_clean_on_leaving_p | each slice marked clean as it leaves P instead of as it enters it, so valid rises a period early | logic_bench | 72 failed checks |
| quad_c1_unit_open | one C1 unit of each slice left on a net of its own in layout/quad.py | quad_decode_4pct | 4 bit errors out of 8 decisions at each of the six corner and frequency points |

The model bench was also run once under the capsw fault, outside CI: the note "Model resolution under the capsw fault" records a model ratio shift of 24.54% and no error-free deviation up to 4.5%.

The resolution search (discrim/resolution.py) brackets the boundary to 0.1%. Its first round runs 0.1, 0.2, 0.3 and 2.0% as four decode runs at once. The figure min_deviation_pct is the smallest clean point with every point above it clean, and boundary_fail_pct is the point with errors 0.1% below it. When 0.1% is clean, one run at 0.0% closes the bracket, because pulses of equal width cannot carry a pattern of both bit values, and a clean run there is refused. When 0.3% has errors, up to four points on the 0.1% grid inside the bracket are run at once, and then again inside the narrower bracket, so any boundary up to 2.0% is found in at most three rounds. When 2.0% has errors, the round of 3.0, 3.5, 4.0 and 4.5% comes next, followed by the same rounds inside the bracket. A bracket still wider than 0.1% after four rounds gives no figure, and the command fails. The model command uses the same search.

In the run of 8989d80 the transistors closed their bracket in the first round, at 0.2% with errors at 0.1%. The model was clean at 0.1% in the first round, and the one run at 0.0% that followed had errors, so it closed at 0.1%. The agreement figure therefore compares two boundaries.

| deviation | bit errors of 35, extracted quad | bit errors of 35, model |
|---|---|---|
| 0.0% | not run | 22 |
| 0.1% | 15 | 0 |
| 0.2% | 0 | 0 |
| 0.3% | 0 | 0 |
| 2.0% | 0 | 0 |

Every error on the transistors is a 0 read as 1: at 0.1%, 15 of the 23 zeros among the 35 checked bits (read from that run's waveforms with discrim/decode.py). The runs are noiseless and decode one fixed pattern, so the boundary's last 0.1% can move with the simulator's step limit and the controller's delay. The note "Decode time step at the resolution boundary" records such a case on the circuit of d665103, and it was not run again on this circuit. The model's error-rate sweep (below) was made on commit 53947f7 with that commit's parameters and has errors at 0.2% at tt over 50,003 random bits, so a boundary found on the 35-bit pattern is no bound for a long random stream. The resolution command's four runs took 1166 s at once, and the model command about 76 s.

The analog share of the supply power in the decode runs (`analog_power_uw`) is 273.2 uW at tt and 10 MHz (270.6 to 276.5 uW over the four mismatch samples), 268.3 and 278.2 uW at tt and 9 and 11 MHz, 212.8 to 220.7 uW at ss_cold and 341.0 to 353.4 uW at ff_hot.

Outside CI, the crossings of the corners are in the note "Crossings outside CI". Two cases there are open and listed in signoff/pending: the Schmitt width error at ff, 1.62 V and 85 C (0.547%), and the trim range and residual at ff, 1.98 V and 85 C with res and cap high. Both were run on the schematic, before the quad was drawn.

### Run time and CPU

Wall times of the runs in the clean-clone run of c4204db on 2026-12-26, from each run folder's first and last file times. Each run is one ngspice thread. The machine's 8 cores were shared by the two configurations (the quad's with 2 cores beside the decoder's), and the resolution command runs up to four points at once:

| bench | what one run is | runs | time of one run | sum |
|---|---|---|---|---|
| decode | one corner and frequency, 71 periods at a 2 ns step limit, extracted quad | 13 | 9.9 to 27.2 min | 250 min |
| resolution | decode runs at tt and 10 MHz, in one round of four | 4 | 26.1 to 26.8 min | 106 min |
| calibration | one corner and mismatch sample, 60 periods, extracted quad | 14 | 8.7 to 10.0 min | 131 min |
| power | 50 periods at a 0.5 ns step limit with the controller as kit cells at transistor level | 1 | 23.3 min | 23 min |
| offset | one mismatch sample | 60 | 0.3 to 0.7 min | 28 min |
| quad | the quad alone, 11.6 periods | 6 (and 6 under the layout fault) | 3.5 to 9.4 min (2.7 to 3.9 min) | 40 min (and 20 min for the fault) |
| ratio | one slice's integrators, two rounds of four periods | 3 | 1.1 to 1.2 min | 3.5 min |
| schmitt | a few periods of schmitt_edge | 23 | 0.2 min | 4.6 min |
| startup | bias and the four trim DACs, 30 us from a supply ramp | 3 | 0.1 min | 0.3 min |
| model | ratio, Schmitt, offset and noise benches at tt, then the model's resolution search in Icarus | 1 | 1.3 min | 1 min |
| flow | the controller through OpenROAD | 1 | 2.3 min | 2 min |
| logic | the logic bench and the reset test in Icarus | 1 | under 0.1 min | under 0.1 min |
| faults (decoder) | the capsw, Schmitt and controller faults, each on its target row | 9 | | 5.3 min in all |

The CPU time of a whole CI run is summed over every process that `.ci/run` waited for, as `/usr/bin/time -v` reports it (user and system time). The machine's speed changes from day to day, so one decode point at tt and 10 MHz of each commit was also run side by side, on the same machine at the same time (`signoff sim signoff/discriminator.toml decode --corner tt --samples 0 --at freq=10e6`, which runs the nominal point and the one with the controller 10 ns late, each time in a fresh clean clone):

| commit | decode point at tt, side by side | whole `.ci/run`, CPU | whole `.ci/run`, wall |
|---|---|---|---|
| bc23e17 | 1112 s | 284 min (17,015 s) | 47.0 min |
| d665103 | 983 s (0.885 of bc23e17's), run on 3a88d7f, whose decode deck and netlists are those of d665103 | 254 min (15,244 s), 0.896 of bc23e17's | 44.1 min |
| 2dbfc29 | 1191 s, on 2026-12-26 | not measured | 65.5 min, its landing's CI |
| 155b28c | 1176 s (0.987 of 2dbfc29's) | 330 min (19,802 s) in the run of dbb1bd8, 462 min (27,741 s) in its own | 46.1 and 62.7 min |
| 072a8a2 | 1627 s, side by side with c4204db | 516 min (30,943 s) | 68.8 min |
| c4204db | 1634 s (1.004 of 072a8a2's) | 421 min (25,254 s) | 66.2 min |
| 8989d80 | not run side by side | 460 min (27,588 s) | 64.5 min |

bc23e17 and d665103 were run in clean clones on 2026-12-24, one after the other, with no other simulation on the machine. dbb1bd8 and 155b28c were run the same way on 2026-12-26, an hour apart, with the side-by-side decode points between them, and all four runs ended in `SIGNOFF PASS` on both configurations. dbb1bd8 differs from 155b28c only in that signoff left the startup bench out, as no row used it yet, and every other figure of the two runs is equal. The same work took 1.4 times the CPU in the later run, so the machine's speed moved within the hour as much as it does between days.

072a8a2 and c4204db were run the same way on 2026-12-26, both ending in `SIGNOFF PASS` on both configurations, and their decode points were run side by side in fresh clones during c4204db's run. Against 072a8a2, the previous landing, the decode point costs the same. The calibration bench now makes fourteen runs of 60 periods in place of six of 56, since the row offset_calibrated_ff_hot holds ten mismatch samples at ff_hot (131 wall-minutes against 84 in the run of 155b28c), and the resolution search closes in its first round of four runs in place of ten, since the boundary at tt is back at 0.2% (106 wall-minutes against 180). Against d665103 the CI's CPU time is still higher. The 13 decode runs of c4204db's run summed to 250 wall-minutes against 170 in d665103's, so the machine ran about 1.47 times slower, and its 421 CPU-minutes come to about 286 at d665103's speed, against 254. That estimate scales every bench by the decode runs' ratio. The pending row ci_cpu holds this open. 8989d80 differs from c4204db in documents and a comment alone. Its run, right after c4204db's and the source of the results above, gave the same values.csv for both configurations and took 460 CPU-minutes.

## Error rate of the model

`make sweeps` (scripts/sweeps.py, outside CI) runs the model bench at tt, ss_cold and ff_hot for each corner's parameters, then decodes 50,000 random bits at 10 MHz in the model at each deviation from 0 to 3% in steps of 0.1%. It writes doc/error-rate.csv and doc/error-rate.png. On commit 53947f7 of 2026-12-23 the last deviation with any error was 0.2% at tt (210 errors in 50,003 bits), 0.5% at ss_cold (1 error) and 0.1% at ff_hot (820 errors). Every point above those decoded all 50,003 bits without error, so its error rate is below 2e-5.

![error rate of the model](doc/error-rate.png)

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
| model/ | the real-number SystemVerilog model of the decoder, its decode testbench, the logic bench and the reset test |
| benches/ | ngspice testbenches (decode, power, calibration, offset, schmitt, ratio, startup, quad, noise) |
| discrim/ | measurement code: stimulus, bit errors, resolution search, and the model, logic and flow commands |
| flow/ | the controller's OpenROAD configuration, SDC and post-CTS step |
| sizing/ | gm/ID and delay table generator |
| scripts/ | the controller's kit-cell netlist generator, the error-rate sweeps and the plot generators |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the datasheet and its plots, the design review table and the notes on design failures |
| tests/ | pytest cases and their inputs |

`make all` writes the gm/ID tables (build/tables), the input stimulus (build/stim) and the compiled controller (build/rtl). Nothing under build/ is committed.
