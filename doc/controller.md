# Controller

The controller sequences the four slices of the quad and runs their offset calibration. It is synthesisable SystemVerilog (rtl/controller.sv, module `controller`) clocked by the edge detector's ef pulse, and it acts on the rising edge of that pulse. In the whole-circuit benches it runs in Icarus Verilog through ngspice's d_cosim model, wrapped by rtl/controller_cosim.sv and instantiated as the SPICE subcircuit `controller` (circuits/controller.sp).

## Ports

| port | direction | function |
|---|---|---|
| ef | in | clock, a pulse of about 1 ns after each falling input edge |
| rst_n | in | asynchronous reset, active low |
| cmp[3:0] | in | decision of each slice, 1 when C2 ends above C1 |
| fw[3:0] | in | width flag of each slice, 1 when the pulse was longer than a quarter of its period |
| fl[3:0] | in | low-time flag of each slice, 1 when the low time after the pulse was longer than a quarter of the period |
| p[3:0], s[3:0], c[3:0], r[3:0] | out | one-hot role of each slice (precharge, sampling, comparison, reset) |
| cal | out | puts both comparator inputs of every slice on C1 while the offsets are searched, and moves each trim DAC's half unit across as it opens |
| trim0 to trim3 [5:0] | out | offset-binary trim code of each slice's DAC |
| data | out | decoded bit, changes only on ef |
| valid | out | high from the first decoded bit until the next reset |
| err | out | 1 while data carries a bit whose pulse width lies outside 25% to 75% of its period, changes only on ef |

Every role output and cal is driven directly by its own flip-flop. The window latches in the slices are asynchronous, so a glitch on r or p would clear a latch in the middle of its window. For the same reason s and r are flip-flops of their own beside the rotation registers, rather than gates on them.

## Registers

| register | bits | reset | function |
|---|---|---|---|
| reset_sync | 2 | 00 | reset release synchroniser, cleared at once by rst_n |
| p, sampling, c, resetting | 4 each | 0000, 0000, 0000, 1111 | role rotation |
| s, r | 4 each | 0000, 1111 | sampling and reset roles as the slices see them |
| cal | 1 | 1 | calibration switch |
| trim[j] | 6 each | 100000 | trim code of slice j |
| test[j] | 6 each | 100000 | bit under test of slice j, one-hot, 000001 when its search is done |
| primed | 4 | 0000 | slice j has made its first compare since release |
| clean | 4 | 0000 | slice j entered P with cal open |
| pending | 4 | 0000 | slice whose decision was read at the last edge and is used |
| pending_bit | 1 | 0 | decision read at the last edge |
| data, valid, err | 1 each | 0, 0, 0 | decoded bit, its valid flag and its error flag |

Every register except reset_sync is reset by the synchronised reset, which is asserted as soon as rst_n falls.

## Operation

While rst_n is low every slice is held in R, cal is 1, each trim code is 100000, and data, valid and err are 0. The reset is asserted asynchronously and released through a two-stage synchroniser clocked by ef. At the first ef after the synchronised release slice 0 enters P, and slices 1, 2 and 3 follow at the next three edges. Each slice then steps through P, S, C and R on every ef, so from the edge at which slice 3 enters P exactly one slice holds each role.

At every ef the decision of the slice that was in C up to that edge is read. During calibration each slice runs its own successive-approximation search from the MSB. Its first compare after release is not used, because its preamp inputs come to it from the level they held through reset, and their charge sets that compare about 20 mV below the common mode of every later one. The bit under test is already set. A decision of 1 clears it and a decision of 0 keeps it, and the next lower bit is then set for test. A higher code moves the slice's decision toward 1. Five decisions set bits 5 to 1, and the last of them leaves bit 0 set, so the code ends half a step of the search above the highest even code that still decided 0, which centres the residual. After the fifth decision of slice 3 cal opens at the same edge.

The slice that leaves P at that edge entered P with cal closed, so its decision is dropped. That slice is shown R instead of S for one period, which discharges both capacitors and holds both window latches reset. Its rotation goes on unchanged, so it reaches C at the next edge (its decision is dropped) and P three edges later, and every other slice keeps its role. In that one period no slice is in S and two are in R.

A decision is used for data only when its slice entered P with cal already open. The decisions of the two slices whose P or S overlapped cal are dropped. A used decision is read at the ef that ends its slice's C period and is held in pending_bit for one period. At the next ef, which ends the slice's R period, it goes to data and err is set from the same slice's flags. valid rises with the first such output, and from then on data and err change once per period.

| ef after release | event |
|---|---|
| 1, 2 | reset synchroniser |
| 3 to 6 | slices 0 to 3 enter P |
| 6 to 9 | first compares, not used |
| 10 to 29 | calibration decisions, slice j at edges 10 + j + 4i (i = 0 to 4) |
| 29 | cal opens, slice 1 is held in R in place of S |
| 30, 31 | decisions of slices 0 and 1 dropped |
| 32 | first used decision read (slice 2, the first slice to enter P after cal opened) |
| 33 | first valid bit, with err from the flags of slice 2 |

The first valid bit therefore comes 32 to 33 periods after reset release, depending on where in the period the release falls. That is at most 3.7 us at 9 MHz, against the specification's 10 us.

## Error flag

Each slice decides its two flags during its R period, after the controller has read its main decision, and holds them until its next R period. fw is 1 when the pulse of the bit was longer than a quarter of its period and fl is 1 when the low time that followed was longer than a quarter of it. The flags must be stable at the ef that ends R, where the controller reads them:

    err = ~(fw[j] & fl[j])

for the slice j whose decision goes to data at that edge. err is therefore 1 for a pulse shorter than 25% or longer than 75% of its period, and it is aligned with data, so strobe (d·valid) marks both. data still carries the main decision of a flagged bit. err is 0 during calibration and the hand-over, and at every edge that outputs no used decision, whatever the flags of the slices say. In the flow's constraints a flag has the same input budget as cmp, 40 ns after the ef that launches it.

## Co-simulation

The wrapper `controller_cosim` has one input vector and two output vectors. The Icarus shim of ngspice 45 passes only the first 32-bit word of a vector value and stalls on a wider port, so the 44 outputs are split at the boundary between roles and codes. Ports are taken in declaration order, and in the d_cosim instance each vector is listed from its most significant bit.

| vector | bits | signals |
|---|---|---|
| in_bits[13:0] | 13 to 10, 9 to 6, 5 to 2, 1, 0 | fl[3:0], fw[3:0], cmp[3:0], rst_n, ef |
| out_roles[16:0] | 16, 15 to 12, 11 to 8, 7 to 4, 3 to 0 | cal, r[3:0], c[3:0], s[3:0], p[3:0] |
| out_codes[26:0] | 26, 25, 24, 23 to 18, 17 to 12, 11 to 6, 5 to 0 | err, valid, data, trim3, trim2, trim1, trim0 |

The subcircuit's ports are `ef rst_n cmp0..cmp3 fw0..fw3 fl0..fl3 p0..p3 s0..s3 c0..c3 r0..r3 cal trim0_0..trim0_5 trim1_0..trim3_5 data valid err vdd vss`, where trimJ_K is bit K of slice J's code. The parameter `delay` (default 1 ns) sets the d_cosim output delay. Every crossing passes through a kit buffer at transistor level:

| path | cells and bridges | delay |
|---|---|---|
| input | sky130_fd_sc_hd__buf_1, 2 fF wire, adc_bridge at vdd/2 | bridge 10 ps |
| logic | d_cosim running build/rtl/controller_cosim.vvp | `delay` |
| output | dac_bridge from 0 to `{vdd}`, then sky130_fd_sc_hd__buf_2 (roles, cal) or buf_1 (trims, data, valid, err) | edges 100 ps |

Each output port carries an estimated route load to the quad (10 fF on roles and cal, 5 fF on the others). From the ef port to p0 the delay is `delay` plus 0.2 to 0.4 ns.

The compiled image is built with

    iverilog -g2012 -o build/rtl/controller_cosim.vvp rtl/controller.sv rtl/controller_cosim.sv

and the subcircuit names it as `$ROOT/build/rtl/controller_cosim.vvp`. signoff replaces `$ROOT` inside files that a deck pulls in with `.include $ROOT/circuits/controller.sp`, and links the image into each run folder. The kit cells sky130_fd_sc_hd__buf_1 and sky130_fd_sc_hd__buf_2 must be listed as cells of the configuration.

A deck can hold one controller only. A second Icarus instance in the same ngspice process ends it with a segmentation fault.

## Verification

rtl/tb/controller_tb.sv is a self-checking Icarus testbench. A behavioural stand-in for the four comparators decides 1 when the slice's trim code is above a chosen offset code while cal was closed over its P and S periods, and returns the bit of a fixed 32-bit pattern that fell in its S period once cal was open. A slice whose P had cal closed and whose S had it open decides 1, and so does the slice held in R at the hand-over, two decisions that the controller must drop. The stand-in holds each decision until the slice compares again, as the SR latch does. Halfway through each R period it sets the slice's flags from a second 32-bit pattern, which marks pulses as out of range in the same S period as the data bit. A marked 0 clears fw and a marked 1 clears fl. The pattern marks pulses in calibration and at the hand-over too, where err must stay 0. The testbench runs three sequences:

| sequence | clock | offset codes (slices 0 to 3) | reset |
|---|---|---|---|
| 1 | 9 MHz | 13, 42, 0, 63 | released 0.45 period after an edge |
| 2 | 11 MHz | 32, 31, 1, 62 | asserted during decoding, released 0.62 period after an edge |
| 3 | 10 MHz | 5, 55, 20, 38 | 20 ns pulses between two edges, one during decoding and one during calibration |

After every ef it checks each slice's role against the schedule above, one slice in each role (at the hand-over edge one slice in P and in C, none in S and two in R), that no slice reaches C without P and S, that no slice is in S with cal open after a P with cal closed, each trim code against a reference search, convergence to the offset code, the edge at which cal opens, valid, every data bit and its err three edges after its S period began, and that err is 0 before the first valid bit. It also checks the reset state at power-up and as soon as rst_n falls, that data, valid and err never change between ef pulses, and that no output is x or z. The last line is `N passed, N failed`, and the exit status is 1 on any failure.

    iverilog -g2012 -o build/rtl/controller_tb.vvp rtl/controller.sv rtl/tb/controller_tb.sv
    vvp -n build/rtl/controller_tb.vvp

The lines `unknown_outputs = N` and `failures = N` come just before the summary.

The controller synthesises with Yosys (read_slang, sky130_fd_sc_hd at tt, 1.8 V, 25 C) to kit cells and no latch, by the steps in scripts/controller_cells.py. Its cell count and area are given under Results.

## Kit-cell view

scripts/controller_cells.py synthesises the controller and writes the subcircuit `controller_cells` to build/rtl/controller_cells.sp. It has the ports of `controller` without the delay parameter, and the same kit buffers at its ports, except that ef enters through sky130_fd_sc_hd__clkbuf_4 because it clocks all 99 flip-flops. Every internal net carries an estimated wire load of 1 fF plus 0.5 fF per input it drives. The script stops with an error if a role or cal output is not driven by a flip-flop. It also writes build/rtl/controller_cells.toml, the `[[cell]]` entries for the 27 kit cell types that the netlist uses, which signoff/discriminator.toml includes, so a new synthesis result needs no edit there.

The view is meant for the power figure, because the co-simulated controller draws only the current of its port buffers. It holds 4179 transistors, and its simulation time is set by the largest time step that the transient allows. A bench that carries it should use KLU and take supply power as a time average (`meas tran ... avg`).

## Results

The first two tables were taken with the first version of the controller (five trim bits, no hand-over hold) and have not been repeated since. The co-simulated subcircuit was run in a scratch testbench with ef pulses of 1 ns at 10 MHz through 1 kOhm, reset released 20 ns before an edge, a reset pulse during decoding, and constant decisions (slices 0 and 2 decide 0, slices 1 and 3 decide 1). The roles, cal, trim codes, data and valid were sampled 60 ns after every edge over 7.5 us.

| corner | delay | ef to p0 | outputs |
|---|---|---|---|
| tt | 1 ns | 1.28 ns | reference |
| ss_cold | 10 ns | 10.37 ns | equal to tt at every sample |
| ff_hot | 0.2 ns | 0.43 ns | equal to tt at every sample |

Supply power and run time of the kit-cell view alone at tt, 10 MHz, during calibration, on one thread:

| transient | solver | power from 200 ns to 1 us | transient time for 1 us |
|---|---|---|---|
| `tran 0.1n 1u` | Sparse | 21.58 uW | 564 s and 623 s in two runs |
| `tran 1n 1u` | KLU | 21.56 uW | 52 s and 72 s in two runs |

The table below comes from commit 3666bcc, the controller with the error flag. The kit-cell view was run beside the co-simulated one at tt in a scratch deck (`tran 1n 6u` with KLU, ef at 10 MHz, random decisions and flags changed 40 ns after each edge, outputs sampled 60 ns after each edge). The synthesis figures are from the steps of scripts/controller_cells.py with Yosys `stat -liberty` added.

| test | result |
|---|---|
| Icarus testbench (`make logic-test`) | 3313 passed, 0 failed, no unknown output |
| first valid bit after release, in the testbench | 3.62 us at 9 MHz, 3.23 us at 10 MHz, 2.94 us at 11 MHz |
| kit-cell view beside the co-simulated one | equal at all 2552 samples (44 outputs at 58 edges), and equal to the RTL run alone in Icarus with the same inputs |
| Yosys synthesis (`make rtl`) | 279 cells, 95 of them flip-flops (78 dfrtp_1, 17 dfstp_1), 3481 um2, no latch |
