# suipwm-discriminator datasheet

suipwm-discriminator recovers one bit per period from a pulse-width modulated stream of 9 to 11 MHz, such as the envelope detector's output in an inductively powered implant. A pulse longer than half the preceding period is a 1, and a shorter one is a 0. The decoder needs no clock, no reference level and no filter, and it calibrates its own comparators after every reset. It is a SKY130 macro of hand-drawn analog core (the quad), schematic-level bias, input and trim DACs, and a synthesised controller of sky130_fd_sc_hd cells.

## Operation

Each bit is decided by double integration in one of four identical slices. A cascoded PMOS branch of about 4.3 uA charges C1 (two 0.5 pF MIM units) from one rising edge of the input to the next, and then charges C2 (one unit) over the pulse that follows. At the compare instant C2 is above C1 exactly when that pulse is longer than half the period, so the boundary is set by the ratio of two capacitors and two times. The four slices rotate through precharge (P), sampling (S), comparison (C) and reset (R), one role a period each, so one decision leaves the quad every period.

The Schmitt input (schmitt_edge) squares the input against a reference at the middle of its 0.7 VDD swing and produces the data level d and the edge pulses er and ef. Each slice forms its C1 and C2 windows from er and ef through its own latches, so the window edges do not depend on the controller's delay. The controller is clocked by ef and changes the roles just after each falling edge. The comparator of each slice is a PMOS-input preamplifier with a 6-bit current trim DAC in its load, followed by a StrongARM latch that fires at the rising edge of d in C and whose decision is held until the next one.

Between compares the inputs of each comparator are held together at vpark, a 5 uA diode level of the bias block near V1, so that every compare, in calibration and in operation, starts from the same common mode. After reset the controller's cal puts both inputs of every comparator on C1, so each comparator sees its own inputs shorted at V1, the common mode of every compare in operation, whatever the data. A successive-approximation search then sets each slice's trim code from the MSB, one bit a slice every four periods. Each slice's first compare after release is not used, because its inputs come to it from the level they held through reset. Five decisions set bits 5 to 1, and bit 0 is left set, which centres the residual within one code. Once the search is done, cal opens, the slice that was in P at that edge is held in R for one period, and valid rises with the decision of the first slice that entered P with cal open. data, valid and err leave the controller one period after the decision is read, so that the slice's flags have settled. From then on data changes once a period, and strobe (d gated by valid) rises with the input's rising edge, at least 30 ns after data has changed.

## Pins

| pin | direction | function |
|---|---|---|
| din | input | PWM stream, 0 to 0.7 VDD, edges of 5 ns (10 to 90%), from a source of 1 kOhm |
| rst_n | input | active-low reset. Hold it low for at least 20 us after vdd and ibias are in range, and assert it again after any drop of vdd below 1.62 V. Every slice is held in R while it is low, and calibration starts at its release. |
| ibias | input | bias current, 5 uA sunk from the pin into an NMOS diode |
| data | output | decoded bit, valid while valid is high, changes once a period |
| strobe | output | rises when data may be read (d and valid) |
| valid | output | high from the first decoded bit after calibration until the next reset |
| err | output | out-of-range flag, aligned with data; 0 in this version, because the quad has no flag latches yet and the controller's flag inputs are tied in range |
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.62 | 1.8 | 1.98 | V |
| temperature | 0 | 27 | 85 | C |
| input frequency | 9 | 10 | 11 | MHz |
| input high level | | 0.7 | | VDD |
| input edge, 10 to 90% | | 5 | | ns |
| bias current into ibias | | 5 | | uA |

The characterisation corners are tt (1.8 V, 27 C), ss_cold (ss transistors, 1.62 V, 0 C, resistors and capacitors high) and ff_hot (ff transistors, 1.98 V, 85 C, resistors and capacitors low).

## Electrical characteristics

Every row of the sign-off configurations, from `make test` run by `.ci/run` in a clean clone of commit 8989d80 on 2026-12-26 (`signoff run signoff/discriminator.toml` and `signoff run signoff/quad.toml`, both SIGNOFF PASS). The table was written by scripts/datasheet_table.py from that run's build/signoff/*/spec/values.csv. min and max are over every corner, frequency and mismatch sample that the row runs, and typ is the figure at tt (a range where tt has several points or samples). "extracted quad" means the drawn and extracted quad with schmitt_edge, bias, the trim DACs and the controller as schematic; "schematic" means hand-written netlists only. The offset figures are magnitudes. The Schmitt figures are signed: positive where the window from er to ef is longer than the input pulse. Rows marked stretch are printed, or held to a target beyond the specification's, and do not decide the verdict.

| parameter | row | limit | min | typ (tt) | max | unit | corners | view |
|---|---|---|---|---|---|---|---|---|
| 32-bit pattern at 10 MHz and 4% deviation, bit errors at typical | `decode_typ` | at most 0 | 0 | 0 | 0 | bits | tt | extracted quad |
| 32-bit pattern at 4% deviation, 9 and 11 MHz, bit errors | `decode_4pct` | at most 0 | 0 | 0 | 0 | bits | tt, ss_cold, ff_hot | extracted quad |
| first valid bit after reset release | `first_bit` | at most 10 | 3.021 | 3.022 to 3.693 | 3.695 | us | tt, ss_cold, ff_hot | extracted quad |
| smallest error-free deviation at 10 MHz, percent of the period | `resolution` | at most 2 | 0.2 | 0.2 | 0.2 | % | tt | extracted quad |
| comparator offset after calibration, worst sample | `offset_trimmed` | at most 3 | 0.01562 | 0.01562 to 0.8594 | 0.8906 | mV | tt, ss_cold, ff_hot | schematic |
| comparator offset before trim, printed beside the trimmed offset (stretch) | `offset_untrimmed` | printed | 0.191 | 0.532 to 15.74 | 16.68 | mV | tt, ss_cold, ff_hot | schematic |
| supply power at 1.8 V and 10 MHz | `power` | at most 400 | 304.6 | 304.6 | 304.6 | uW | tt | extracted quad |
| smallest error-free deviation of the model, for the agreement goal (stretch) | `model_resolution` | printed | 0.1 | 0.1 | 0.1 | % | tt | model, parameters from schematic benches |
| self-checking controller bench around the model | `logic_bench` | at most 0 | 0 |  | 0 | checks | none (Icarus) | controller RTL and model in Icarus |
| controller outputs unknown after reset in Icarus | `logic_reset` | at most 0 | 0 |  | 0 | outputs | none (Icarus) | controller RTL and model in Icarus |
| routing, DRC and antenna violations of the routed controller | `flow_violations` | at most 0 | 0 |  | 0 | violations | the flow's slow and fast Liberty corners | routed controller, static timing |
| worst setup slack at the slow and fast corners with 5% derate | `flow_setup_slack` | at least 0 | 7.012 |  | 7.012 | ns | the flow's slow and fast Liberty corners | routed controller, static timing |
| worst hold slack at the slow and fast corners with 5% derate | `flow_hold_slack` | at least 0 | 0.0611 |  | 0.0611 | ns | the flow's slow and fast Liberty corners | routed controller, static timing |
| stretch: 1% resolution at typical | `resolution_1pct` | at most 1 | 0.2 | 0.2 | 0.2 | % | tt | extracted quad |
| stretch: 32-bit pattern at 15 MHz and 4% deviation at typical | `decode_15mhz` | at most 0 | 0 | 0 | 0 | bits | tt | extracted quad |
| threshold shift of one slice's integrators, loaded by its preamp, at 50% duty, as a share of the period | `charge_ratio` | at most 0.2 | 0.08989 | 0.08989 | 0.1074 | % | tt, ss_cold, ff_hot | schematic |
| full-scale trim DAC current within 1% of its operating point, from the supply in range after a 50 ns ramp from 0 V (stretch) | `dac_settling` | printed | 9.715 | 9.87 | 10.22 | us | tt, ss_cold, ff_hot | schematic |
| comparator threshold in operation after the controller's calibration, in the whole decoder with the extracted quad: each slice's threshold at its preamp inputs, bisected on windows from 47.95% to 51.05% of the period, worst of four slices in each of two fixed-seed samples | `offset_calibrated` | at most 3 | 1.066 | 1.066 to 2.028 | 2.028 | mV | tt, ss_cold | extracted quad |
| as offset_calibrated, at ff_hot, worst of four slices in each of ten fixed-seed samples | `offset_calibrated_ff_hot` | at most 3 | 0.852 |  | 2.82 | mV | ff_hot | extracted quad |
| comparator offset after the trim search, every one of 20 fixed-seed samples at each corner, half the offset limit | `trim_residual` | at most 1.5 | 0.01562 | 0.01562 to 0.8594 | 0.8906 | mV | tt, ss_cold, ff_hot | schematic |
| code steps of the trim DAC whose threshold does not fall, over all 63 steps of every sample at each corner | `trim_monotonic` | at most 0 | 0 | 0 | 0 | steps | tt, ss_cold, ff_hot | schematic |
| trim range at tt, the smaller of its two signs, smallest of 20 fixed-seed samples (stretch) | `trim_range_tt` | at least 0 | 25.44 | 25.44 to 30.49 | 30.49 | mV | tt | schematic |
| untrimmed offset at tt, largest of 20 fixed-seed samples; the 30 mV bar only makes the row print its largest sample (stretch) | `offset_untrimmed_tt` | at most 30 | 0.532 | 0.532 to 15.74 | 15.74 | mV | tt | schematic |
| trim range at ss_cold, the smaller of its two signs, smallest of 20 fixed-seed samples (stretch) | `trim_range_ss_cold` | at least 0 | 22.62 |  | 27.35 | mV | ss_cold | schematic |
| untrimmed offset at ss_cold, largest of 20 fixed-seed samples; the 30 mV bar only makes the row print its largest sample (stretch) | `offset_untrimmed_ss_cold` | at most 30 | 0.394 |  | 16.68 | mV | ss_cold | schematic |
| trim range at ff_hot, the smaller of its two signs, smallest of 20 fixed-seed samples (stretch) | `trim_range_ff_hot` | at least 0 | 31 |  | 36.43 | mV | ff_hot | schematic |
| untrimmed offset at ff_hot, largest of 20 fixed-seed samples; the 30 mV bar only makes the row print its largest sample (stretch) | `offset_untrimmed_ff_hot` | at most 30 | 0.191 |  | 15.42 | mV | ff_hot | schematic |
| pulse-width distortion of schmitt_edge at a 0.7 vdd input, share of the period | `schmitt_width_error` | -0.3 to 0.3 | -0.0488 | 0.066 | 0.0686 | % | tt, ss_cold, ff_hot | schematic |
| pulse-width distortion of schmitt_edge under mismatch, mean and 3 sigma of 20 fixed-seed samples | `schmitt_width_mismatch` | -0.6 to 0.6 | -0.3393 | -0.3393 to 0.4564 | 0.4564 | % | tt | schematic |
| 32-bit pattern at 10 MHz and 4% deviation, every one of four fixed-seed mismatch samples of the whole decoder | `decode_mismatch` | at most 0 | 0 | 0 | 0 | bits | tt | extracted quad |
| 32-bit pattern at 10 MHz and 4% deviation with the controller's outputs 10 ns late | `decode_control_delay` | at most 0 | 0 | 0 | 0 | bits | tt | extracted quad |
| highest integrating capacitor voltage from reset release on, which keeps the cascodes in saturation | `capacitor_headroom` | at most 600 | 348.4 | 395.4 to 481.6 | 546.8 | mV | tt, ss_cold, ff_hot | extracted quad |
| bit errors of the power run, where the controller is kit cells at transistor level | `power_run_decode` | at most 0 | 0 | 0 | 0 | bits | tt | extracted quad |
| the drawn quad alone, roles and edge pulses from the bench, decisions on windows of 4% deviation either way at 9 and 11 MHz | `quad_decode_4pct` | at most 0 | 0 | 0 | 0 | bits | tt, ss_cold, ff_hot | extracted quad |
| shift of one slice's 50% boundary in the quad, from C1 and C2 after a 50% window whose duty is taken from er and ef, as a share of the period | `quad_boundary_shift` | at most 0.2 | 0.0576 | 0.0901 to 0.1121 | 0.1631 | % | tt, ss_cold, ff_hot | extracted quad |

## Timing

| event | min | typical | max | unit | from |
|---|---|---|---|---|---|
| vdd and ibias in range to rst_n release | 20 | | | us | twice the trim DAC settling below |
| reset release to cal open | | 30 | 30 | periods | the controller's sequence: two synchroniser edges, then 24 periods of search for the four slices at once, then the hand-over |
| reset release to the first valid bit | | 3.32 (10 MHz) | 3.69 (ss_cold, 9 MHz) | us | first_bit |
| slice decision to data, valid and err | | 1 | 1 | period | the controller's sequence: the decision read at one ef leaves at the next |
| data stable before strobe rises | 30 | | | ns | the controller changes data at ef, and strobe rises with the next rising edge |
| controller output delay tolerated | | | 10 | ns | decode_control_delay |

Each trim DAC biases its units from a local diode fed with about 0.14 uA (seven units of its 1.25 uA full scale at tt), which charges the gates of all 70 units after the supply comes up. With vdd and ibias ramped together from 0 V in 50 ns, the full-scale DAC current stays within 1% of its operating point from 9.87 us (tt), 10.22 us (ss_cold) and 9.72 us (ff_hot) after the supply is in range. These figures are the row `dac_settling` (startup bench, bias and the four trim DACs as schematic) in the clean-clone CI run of commit 8989d80 above.

Only reset sets up the controller's role rotation, and some upset states never return to it (with every role register at 0, no slice enters P again). A supply drop therefore needs a new reset.

## Power

Supply power at 1.8 V, tt and 10 MHz, with the controller simulated as kit cells at transistor level, is 304.6 uW against the 400 uW limit (power, extracted quad, the run of commit 8989d80 above). The analog share printed by the decode runs of the same run (analog_power_uw, everything but the controller) is:

| corner | 9 MHz | 10 MHz | 11 MHz | unit |
|---|---|---|---|---|
| tt | 268.3 | 273.2 (270.6 to 276.5 over four mismatch samples) | 278.2 | uW |
| ss_cold | 212.8 | | 220.7 | uW |
| ff_hot | 341.0 | | 353.4 | uW |

From 9 to 11 MHz the analog share at tt rises by 9.9 uW, about 5.0 uW a MHz, so a straight line through those two points leaves about 224 uW of the 273 uW at 10 MHz that does not scale with the input frequency: the branches, preamplifiers, trim DACs, bias (with the 5 uA diode of vpark) and schmitt_edge are biased by design, and the latches, switches and edge logic draw their current with the input's edges. At 15 MHz (the stretch decode) the analog share is 298.0 uW, the figure that the same line gives there to within 0.1 uW.

## Layout

The quad is drawn by layout/quad.py as four mirrored slice columns, each slice's capacitors a C1-C2-C1 row of identical units with dummy units at the ends, the preamplifier pair and load common-centroid and the StrongARM pair interdigitated. It measures 436.3 x 148.4 um (64,760 um2), is clean in Magic DRC and matches its schematic in netgen, and every decoder figure marked "extracted" was simulated with its extracted netlist.

![quad layout](quad-layout.png)

## Plots

![one slice deciding](slice-waveform.png)

C1, C2 and the decision of slice 0 of the extracted quad at tt and 9 MHz, deciding windows of 4% either way, from the quad bench (`signoff sim signoff/quad.toml quad --corner tt --at freq=9e6`) on commit 8628004 of 2026-12-23, drawn by scripts/slice_waveform_png.py.

![offset before and after trim](offset-trim.png)

Comparator offset before trim and after the search for the 20 fixed-seed mismatch samples at tt, from the offset bench (`signoff sim signoff/discriminator.toml offset --corner tt --samples 20`) on commit 8628004 of 2026-12-23, drawn by scripts/offset_png.py.

![error rate against deviation](error-rate.png)

Bit error rate of the model against the deviation of the pulse width from 50% of the period, at 10 MHz, 50,000 random bits a point after calibration, 0 to 3% in steps of 0.1%, at tt, ss_cold and ff_hot. Each corner's parameters (integrator slope, ratio error, Schmitt width error, comparator offsets, trim step and noise) come from that corner's block benches through the model bench. The plot and doc/error-rate.csv were written by scripts/sweeps.py (`make sweeps`) on commit 53947f7 of 2026-12-23. The last deviation with any error is 0.2% at tt (210 in 50,003 bits), 0.5% at ss_cold (1 in 50,003) and 0.1% at ff_hot (820 in 50,003); from 0.3%, 0.6% and 0.2% on, no point has an error, so the error rate there is below 2e-5. The specification's 2% therefore has a margin of at least 1.4% of the period at every corner in the model. The transistor-level decode benches are noiseless and decode a fixed pattern, so this curve is the model's alone.

## Known limits

- The smallest error-free deviation at tt is 0.2%, with 15 bit errors of 35 at 0.1%, every one a 0 read as 1, and the model's is 0.1%. Both come from one noiseless run a point of one fixed 35-bit pattern, so the last 0.1% can move with the simulator's step limit and the controller's delay, and the model's error-rate sweep above (commit 53947f7) had errors at 0.2% at tt in a long random stream.
- The comparator noise in the model is an estimate from a .noise analysis of the preamplifier, referred to its input over 1 kHz to 10 GHz. The StrongARM's own noise is not included, and the transient benches are noiseless.
- Outside the three characterisation corners, the Schmitt width error reaches 0.547% of the period at ff, 1.62 V, 85 C (limit 0.3%), and at ff, 1.98 V, 85 C with resistors and capacitors high two of 20 mismatch samples end 1.86 and 2.05 mV from threshold after trim against the 1.5 mV design target. Both cases were run on the schematic.
- At ff_hot the calibration codes reached in the decode run change with the simulator's truncation tolerance, so those codes are not shown to be converged.
- The trim rows simulate the schematic preamplifier and latch. On the extracted quad, `offset_calibrated` holds each comparator after calibration in two mismatch samples at tt and ss_cold, and `offset_calibrated_ff_hot` in ten at ff_hot. There the drawn comparator's own offset takes the codes at ff_hot to about 20 of 63, and down to 7 in those samples, and no row holds the trim range of the drawn comparator on its own.
- A calibration released before the trim DACs have settled keeps wrong codes until the next reset, and the decoder then decodes with errors.
- Out-of-range pulse widths raise no flag, and err stays 0. The flag's circuit exists on the schematic (note "Error flag on the schematic") and is not yet in the drawn quad.
