# Controller

The controller sequences the four slices of the quad and runs their offset calibration. It is synthesisable SystemVerilog (rtl/controller.sv, module `controller`) clocked by the edge detector's ef pulse, and it acts on the rising edge of that pulse. In the whole-circuit benches it runs in Icarus Verilog through ngspice's d_cosim model, wrapped by rtl/controller_cosim.sv and instantiated as the SPICE subcircuit `controller` (circuits/controller.sp).

## Ports

| port | direction | function |
|---|---|---|
| ef | in | clock, a pulse of about 1 ns after each falling input edge |
| rst_n | in | asynchronous reset, active low |
| cmp[3:0] | in | decision of each slice, 1 when C2 ends above C1 |
| p[3:0], s[3:0], c[3:0], r[3:0] | out | one-hot role of each slice (precharge, sampling, comparison, reset) |
| cal | out | joins C1 and C2 in every slice while the offsets are searched |
| trim0 to trim3 [5:0] | out | offset-binary trim code of each slice's DAC |
| data | out | decoded bit, changes only on ef |
| valid | out | high from the first decoded bit until the next reset |

Every role output and cal is driven directly by its own flip-flop. The window latches in the slices are asynchronous, so a glitch on r or p would clear a latch in the middle of its window. For the same reason s and r are flip-flops of their own beside the rotation registers, rather than gates on them.

## Registers

| register | bits | reset | function |
|---|---|---|---|
| reset_sync | 2 | 00 | reset release synchroniser, cleared at once by rst_n |
| p, sampling, c, resetting | 4 each | 0000, 0000, 0000, 1111 | role rotation |
| s, r | 4 each | 0000, 1111 | sampling and reset roles as the slices see them |
| cal | 1 | 1 | calibration switch |
| trim[j] | 6 each | 100000 | trim code of slice j |
| test[j] | 6 each | 100000 | bit under test of slice j, one-hot, 000000 when its search is done |
| clean | 4 | 0000 | slice j entered P with cal open |
| data, valid | 1 each | 0, 0 | decoded bit and its flag |

Every register except reset_sync is reset by the synchronised reset, which is asserted as soon as rst_n falls.

## Operation

While rst_n is low every slice is held in R, cal is 1, each trim code is 100000, and data and valid are 0. The reset is asserted asynchronously and released through a two-stage synchroniser clocked by ef. At the first ef after the synchronised release slice 0 enters P, and slices 1, 2 and 3 follow at the next three edges. Each slice then steps through P, S, C and R on every ef, so from the edge at which slice 3 enters P exactly one slice holds each role.

At every ef the decision of the slice that was in C up to that edge is read. During calibration each slice runs its own successive-approximation search from the MSB. The bit under test is already set. A decision of 1 clears it and a decision of 0 keeps it, and the next lower bit is then set for test. A higher code moves the slice's decision toward 1. After the sixth decision of slice 3 cal opens at the same edge.

The slice that leaves P at that edge began its C1 window with C1 and C2 joined, so its C2 would start its own window near a third of V1 and end near 1.33·V1. That slice is shown R instead of S for one period, which discharges both capacitors and holds both window latches reset. Its rotation goes on unchanged, so it reaches C at the next edge (its decision is dropped) and P three edges later, and every other slice keeps its role. In that one period no slice is in S and two are in R.

A decision is used for data only when its slice entered P with cal already open. The decisions of the two slices whose P or S overlapped cal are dropped. valid rises with the first used decision, and from then on every read decision goes to data, one bit per period.

| ef after release | event |
|---|---|
| 1, 2 | reset synchroniser |
| 3 to 6 | slices 0 to 3 enter P |
| 6 to 29 | calibration decisions, slice j at edges 6 + j + 4i (i = 0 to 5) |
| 29 | cal opens, slice 1 is held in R in place of S |
| 30, 31 | decisions of slices 0 and 1 dropped |
| 32 | first valid bit (slice 2, the first slice to enter P after cal opened) |

The first valid bit therefore comes 31 to 32 periods after reset release, depending on where in the period the release falls. That is at most 3.6 us at 9 MHz, against the specification's 10 us.

## Co-simulation

The wrapper `controller_cosim` has one input vector and two output vectors. The Icarus shim of ngspice 45 passes only the first 32-bit word of a vector value and stalls on a wider port, so the 43 outputs are split at the boundary between roles and codes. Ports are taken in declaration order, and in the d_cosim instance each vector is listed from its most significant bit.

| vector | bits | signals |
|---|---|---|
| in_bits[5:0] | 5 to 2, 1, 0 | cmp[3:0], rst_n, ef |
| out_roles[16:0] | 16, 15 to 12, 11 to 8, 7 to 4, 3 to 0 | cal, r[3:0], c[3:0], s[3:0], p[3:0] |
| out_codes[25:0] | 25, 24, 23 to 18, 17 to 12, 11 to 6, 5 to 0 | valid, data, trim3, trim2, trim1, trim0 |

The subcircuit's ports are `ef rst_n cmp0 cmp1 cmp2 cmp3 p0..p3 s0..s3 c0..c3 r0..r3 cal trim0_0..trim0_5 trim1_0..trim3_5 data valid vdd vss`, where trimJ_K is bit K of slice J's code. The parameter `delay` (default 1 ns) sets the d_cosim output delay. Every crossing passes through a kit buffer at transistor level:

| path | cells and bridges | delay |
|---|---|---|
| input | sky130_fd_sc_hd__buf_1, 2 fF wire, adc_bridge at vdd/2 | bridge 10 ps |
| logic | d_cosim running build/rtl/controller_cosim.vvp | `delay` |
| output | dac_bridge from 0 to `{vdd}`, then sky130_fd_sc_hd__buf_2 (roles, cal) or buf_1 (trims, data, valid) | edges 100 ps |

Each output port carries an estimated route load to the quad (10 fF on roles and cal, 5 fF on the others). From the ef port to p0 the delay is `delay` plus 0.2 to 0.4 ns.

The compiled image is built with

    iverilog -g2012 -o build/rtl/controller_cosim.vvp rtl/controller.sv rtl/controller_cosim.sv

and the subcircuit names it as `$ROOT/build/rtl/controller_cosim.vvp`. signoff replaces `$ROOT` inside files that a deck pulls in with `.include $ROOT/circuits/controller.sp`, and links the image into each run folder. The kit cells sky130_fd_sc_hd__buf_1 and sky130_fd_sc_hd__buf_2 must be listed as cells of the configuration.

A deck can hold one controller only. A second Icarus instance in the same ngspice process ends it with a segmentation fault.

## Verification

rtl/tb/controller_tb.sv is a self-checking Icarus testbench. A behavioural stand-in for the four comparators decides 1 when the slice's trim code is above a chosen offset code while cal was closed over its P and S periods, and returns the bit of a fixed 32-bit pattern that fell in its S period once cal was open. A slice whose P had cal closed and whose S had it open decides 1, as the joined capacitors would make it, and so does the slice held in R at the hand-over. The stand-in holds each decision until the slice compares again, as the SR latch does. The testbench runs three sequences:

| sequence | clock | offset codes (slices 0 to 3) | reset |
|---|---|---|---|
| 1 | 9 MHz | 13, 42, 0, 63 | released 0.45 period after an edge |
| 2 | 11 MHz | 32, 31, 1, 62 | asserted during decoding, released 0.62 period after an edge |
| 3 | 10 MHz | 5, 55, 20, 38 | 20 ns pulses between two edges, one during decoding and one during calibration |

After every ef it checks each slice's role against the schedule above, one slice in each role (at the hand-over edge one slice in P and in C, none in S and two in R), that no slice reaches C without P and S, that no slice is in S with cal open after a P with cal closed, each trim code against a reference search, convergence to the offset code, the edge at which cal opens, valid, and every data bit. It also checks the reset state at power-up and as soon as rst_n falls, that data and valid never change between ef pulses, and that no output is x or z. The last line is `N passed, N failed`, and the exit status is 1 on any failure.

    iverilog -g2012 -o build/rtl/controller_tb.vvp rtl/controller.sv rtl/tb/controller_tb.sv
    vvp -n build/rtl/controller_tb.vvp

The lines `unknown_outputs = N` and `failures = N` come just before the summary.

Synthesis with Yosys (read_slang, sky130_fd_sc_hd at tt, 1.8 V, 25 C) gives 247 cells, 81 of them flip-flops (64 dfrtp_1, 17 dfstp_1), 3015 um2 of cell area and no latch. The script is in scripts/controller_cells.py.

## Kit-cell view

scripts/controller_cells.py synthesises the controller and writes the subcircuit `controller_cells` to build/rtl/controller_cells.sp. It has the ports of `controller` without the delay parameter, and the same kit buffers at its ports, except that ef enters through sky130_fd_sc_hd__clkbuf_4 because it clocks all 81 flip-flops. Every internal net carries an estimated wire load of 1 fF plus 0.5 fF per input it drives. The script stops with an error if a role or cal output is not driven by a flip-flop. It also writes build/rtl/controller_cells.toml, the `[[cell]]` entries for the 27 kit cell types that the netlist uses, which signoff/discriminator.toml includes, so a new synthesis result needs no edit there.

The view is meant for the power figure, because the co-simulated controller draws only the current of its port buffers. It holds 3634 transistors, and its simulation time is set by the largest time step that the transient allows. A bench that carries it should use KLU and take supply power as a time average (`meas tran ... avg`).

## Results

The first two tables were taken with the first version of the controller (five trim bits, no hand-over hold) and have not been repeated since. The co-simulated subcircuit was run in a scratch testbench with ef pulses of 1 ns at 10 MHz through 1 kOhm, reset released 20 ns before an edge, a reset pulse during decoding, and constant decisions (slices 0 and 2 decide 0, slices 1 and 3 decide 1). The roles, cal, trim codes, data and valid were sampled 60 ns after every edge over 7.5 us.

| corner | delay | ef to p0 | outputs |
|---|---|---|---|
| tt | 1 ns | 1.28 ns | reference |
| ss_cold | 10 ns | 10.37 ns | equal to tt at every sample |
| ff_hot | 0.2 ns | 0.43 ns | equal to tt at every sample |

The kit-cell view was run beside the co-simulated one at tt with pulsed decisions, and the two agreed at all 2886 samples (39 outputs at 74 edges). Supply power and run time of the kit-cell view alone at tt, 10 MHz, during calibration, on one thread:

| transient | solver | power from 200 ns to 1 us | transient time for 1 us |
|---|---|---|---|
| `tran 0.1n 1u` | Sparse | 21.58 uW | 564 s and 623 s in two runs |
| `tran 1n 1u` | KLU | 21.56 uW | 52 s and 72 s in two runs |

| test | result |
|---|---|
| Icarus testbench (`make logic-test`) | 3096 passed, 0 failed, no unknown output |
| first valid bit after release, in the testbench | 3.51 us at 9 MHz, 3.13 us at 10 MHz, 2.85 us at 11 MHz |
| Yosys synthesis (`make rtl`) | 247 cells, 81 flip-flops, 3015 um2, no latch |
