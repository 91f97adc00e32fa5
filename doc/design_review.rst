Design review
=============

The plan was reviewed once before design by hand calculation, and a second time on the plan and the specification alone. V1 to V9 come from a review after the first whole-circuit landing, of its netlists, benches, figures and pending list. F1 to F9 come from a third review, after every row of the specification was met, of the plan for the error flag, amplitude tracking and the CI's CPU time, and of that landing's own notes. C1 comes from the calibration bench on the extracted quad, C2 from a decode started from a supply ramp, and C3 from the calibration bench over ten mismatch samples at ff_hot. D1 comes from the README and datasheet read against the CI run of the repaired circuit. Each finding below names the failing case, its severity, the fix taken in the circuit or logic, and the bench or run that covers it in this project. A finding whose covering part is not built yet names the pending entry that holds it open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A dummy gate on C1 takes Cox·W·L·V1 (about 8 fC) while the bootstrapped input pair takes only overlap charge (about 0.8 fC), a 0.85% threshold shift that calibration cannot see.
     - Costs margin
     - No dummy gate. The ratio rule is stated as charge between the reset and compare states, and the preamp sits on C1 and C2 alike.
     - ``ratio`` bench (``charge_ratio`` row) with the preamp as the load. It showed a larger shift from the preamp's own input charge, mended under V1.
   * - R2
     - A PMOS tail biased from vbn draws nine times its current. The latch clock c·d had no source.
     - Blocks building
     - bias has its own PMOS tail diode (vbpt). The c·d gate is in the slice.
     - Port tables of bias and slice, ``power`` bench
   * - R3
     - Data moves 0.2 to 10 ns after ef, so a strobe launched by ef races it.
     - Can block decode
     - strobe is d gated by valid, so it rises with the input, half a period after data moved.
     - ``decode`` bench samples data on strobe, ``decode_control_delay`` row with the controller delay at 10 ns
   * - R4
     - The co-simulated controller draws nothing, so the power row would print only the analog share.
     - Blocks power row
     - The power bench replaces the co-simulated controller with its synthesised kit cells at transistor level, so the supply current includes the logic. The co-simulated decode runs print their analog share as ``analog_power_uw``.
     - ``power`` bench (``power`` row)
   * - R5
     - A decision made while cal was joined for part of its window reads 1 whatever the data. At start-up a slice that reaches C first compares 0 V with 0 V.
     - Blocks decode
     - Slices are held in R during reset and start staggered. Only decisions of slices that passed P and S with cal closed are used. valid rises with the first slice that entered P after cal opened.
     - Controller testbench (``make logic-test``), ``decode`` bench ``first_bit_us``. The logic row around the model is pending.
   * - R6
     - With 125 fF units the MIM corner spread puts C2 at 0.606 V at 9 MHz and +4%, and 2% at 14.8 mV at cap high.
     - Costs margin
     - 0.48 pF units, C1 of two units and C2 of one, V1 of 0.43 V at typical, branch copy within 1.5%.
     - ``decode`` bench ``vcap_max_mv``, and the crossing of ss, 1.62 V, 0 C and cap low at 9 MHz and +4%, run outside CI (the note "Crossings outside CI")
   * - R7
     - A plain five-step search leaves up to one LSB of residual, and the LSB grows 1.2 times to ff_hot.
     - Can block offset
     - LSB near 1.1 mV at typical, range above ±18 mV at ss_cold.
     - ``offset`` bench, 20 samples at each corner
   * - R8
     - Shrinking C1 by the branch node's 30 fF is 0.4 to 0.5% off ratio at the cap corners.
     - Costs margin
     - C1 stays exactly two units. C2 carries a half-size replica of the branch node (three cascode drains, half the switch drains and half the wire).
     - ``ratio`` bench at the three corners
   * - R9
     - A serial resolution search takes 41 to 69 minutes.
     - Blocks resolution
     - Separate decode runs, four at a time in their own folders, in two rounds of 0.5% and 0.1% steps.
     - ``resolution`` bench run time in the README
   * - R10
     - The Schmitt allowance assumed a 0 to 100% ramp and thresholds summing to 0.8 VDD.
     - Costs margin
     - The bench edge is 5 ns from 10% to 90% through 1 kOhm, the thresholds are centred on the input's midpoint, and the allowance is 0.3%.
     - ``schmitt`` bench ``width_error_pct`` at the three corners, and a sweep of input high level run outside CI
   * - S1
     - A role decoded from a shared counter can glitch through R while the counter changes, clearing a window latch mid-window. The slice then reads 1 for ever, and RTL in Icarus never shows it.
     - Blocks decode
     - Every role and cal output is its own flip-flop with no gate after it.
     - Controller testbench checks the one-hot roles each period. The power run decodes the pattern with the kit-cell controller (``power_run_decode`` row).
   * - V1
     - The preamp input pair takes unequal charge from C1 and C2 between reset and compare: a boundary shift of 0.36% at tt, 0.23% at ss_cold and 0.63% at ff_hot against 0.2%.
     - Misses a row
     - The preamp is switched onto the capacitors only in C, through compare switches whose C1 side is twice the C2 side. Outside C its inputs are parked, joined through a 2:1 split to the bias block's park level vpark, and the resets wait for the compare switches to open.
     - ``ratio`` bench (``charge_ratio`` row) at the three corners with the preamp and the trim DAC as load, and the planted fault ``capsw_c2_two_units`` aimed at that row
   * - V2
     - The slice in P when cal opens starts with C1 and C2 joined and overdrives its C2 (737 mV at ff_hot and 9 MHz). Holding both slices whose P or S overlapped cal in R would break the one-hot rotation and lose two bits.
     - Costs headroom
     - Only the slice that leaves P when cal opens is shown R in place of S and then C, so its C2 never integrates after a joined C1 window and its preamp inputs keep their parked level. The rotation registers run on unchanged and stay one-hot.
     - Controller testbench (``make logic-test``) checks the roles at the opening edge and the next, and one-hot roles every period. The decode stimulus ends its lead with alternating bits and the bit check starts at the first strobe. ``capacitor_headroom`` is taken from reset release.
   * - V3
     - Trim range below the worst untrimmed offset at ss_cold, mid-scale steps that fall the wrong way, and a residual of one full step (2.73 mV against 3 mV).
     - Costs margin
     - Six bits: seven thermometer segments of eight units over three binary bits, units w = 1, l = 8, and a six-step search in the controller. The offset bench decides at reltol = 1e-5.
     - ``offset`` bench, 20 samples at each corner: rows ``trim_residual`` (1.5 mV) and ``trim_monotonic``, the goal ``trim_range_margin_mv`` (each corner's range against 1.2 times its worst untrimmed offset), and ``offset_trimmed``
   * - V4
     - The width error of schmitt_edge has a sigma of 0.25% under mismatch, which calibration cannot remove.
     - Blocks a row
     - schmitt_edge scaled by three. Its random part is budgeted from the threshold budget's reserve at ±0.6% (mean ± 3 sigma of 20 samples at tt), beside the nominal ±0.3% at every corner.
     - ``schmitt`` bench, rows ``schmitt_width_mismatch`` and ``schmitt_width_error``
   * - V5
     - The decode step of 0.5 ns was never compared with a finer one, while the resolution is a fraction of a nanosecond of pulse width.
     - Can bias resolution
     - The resolution's two boundary points are run once at a 0.1 ns step, outside CI.
     - The recorded run in the note "Decode time step at the resolution boundary"
   * - V6
     - No decode run combines the mismatches that calibration does not remove.
     - Untested case
     - None needed in the circuit.
     - ``decode_mismatch`` row: decode at 10 MHz and 4% deviation, four fixed-seed samples at tt, every one error-free
   * - V7
     - Probes, the resolution command and LVS would lose the quad once it is extracted.
     - Blocks every decoder row
     - To be taken before the quad is drawn: the quad at the benches' top level, listed among the resolution command's cells, the slice reachable for LVS.
     - Listed cells in the decoder benches and the resolution command; probe names checked on the extracted quad in a decode run at tt; the resolution command renames its probes for the flat extracted quad, and the quad's top cell labels each slice's c1 and c2 for runs whose layout does not match
   * - V8
     - A half-width replica wire keeps about 96% of the branch wire's capacitance.
     - Costs margin
     - To be drawn as a half-length wire on the same layer, width and neighbours.
     - ``quad`` bench row ``quad_boundary_shift`` on the extracted quad, with the replica wire cut to 16 um once the window latches were given double drive (the note "Boundary shift of the extracted quad")
   * - V9
     - The power run starts late and runs alone, past the CI budget.
     - Costs CI time
     - The power deck runs 50 periods, which its power window and decoded bits need, and shares its testbench body with the decode deck.
     - The CI time of the clean-clone run in the README
   * - F1
     - At ss_cold and 11 MHz, a bit at 50% followed by a 10% pulse leaves 9.1 ns between the main decision and the next ef for three latch decisions and two preamp recoveries, and a single hold latch would keep the last flag as data.
     - Blocks the flag and data
     - Planned: both flag decisions in R, before the discharge, on a transistor-level timer started by ef, each kept in a flag latch of its own. The controller reads the flags and drives err. A first cut on the schematic is described in the note "Error flag on the schematic" and is not in the quad.
     - Not covered yet. The controller testbench and the logic bench check err against the flags. Pending entry ``error_flag``
   * - F2
     - The roles change 1.28 ns after ef and the ef pulse is 0.94 ns wide, so a window gated by c would open the L window in R and read every bit as out of range.
     - Blocks the flag and the controller-delay row
     - Planned: the L window armed by S2, opened by the ef that clears S2 and closed by the next er, from the slice's own latches.
     - Not covered yet. Pending entry ``error_flag``
   * - F3
     - A flag decided against V1/2 at ss_cold, 11 MHz and cap high moves by e/(2·V1) of the period, 2.16% for 15 mV of untrimmed offset.
     - Blocks the flag at ss_cold
     - Planned: each flag unit charged by twice the branch current into one unit and compared against V1 on the main compare path, so the calibrated trim applies.
     - Not covered yet. Pending entry ``error_flag``
   * - F4
     - A peak detector cannot meet both the droop and the step figures of amplitude tracking.
     - Blocks the tracking rows
     - Not built yet. Amplitude tracking is later work.
     - Not covered yet
   * - F5
     - An out-of-range tail in every decode run, and two more decode runs, would take the CI past its time.
     - Costs CI time
     - The decode runs keep their 71 periods, and the decode deck now limits the step at 2 ns in place of 0.5 ns. The power deck stays at 0.5 ns, because its kit-cell flip-flops flipped without a clock edge in one long step at 2 ns. The flag's out-of-range tail is planned for the one run of ``decode_control_delay`` and its thresholds for a short bench of the quad alone.
     - The CPU table of the README, which compares a decode point of bc23e17 and of the landing run side by side
   * - F6
     - The nominal untrimmed offset grows at the fast corner and at a low common mode (21.3 mV at ff, 1.98 V, 85 C with res and cap high).
     - Costs trim range
     - Not mended yet.
     - Pending entry ``crossing_offset_ff_high_passives``
   * - F7
     - No offset row sees the drawn comparator.
     - Untested case
     - Not mended yet.
     - Pending entry ``comparator_layout_offset``
   * - F8
     - The calibration codes at ff_hot move with the truncation tolerance.
     - Untested case
     - Not mended yet.
     - Pending entry ``calibration_solver_tolerance``
   * - F9
     - The resolution search stopped at its lowest point, 0.3%, so the model's agreement compared two floors.
     - Untested case
     - The search's first round is 0.1, 0.2, 0.3 and 2.0%, with a run at 0.0% when 0.1% is clean and rounds inside any wider bracket, so each figure is the smallest clean point with a failing point 0.1% below it.
     - ``resolution`` and ``model`` commands (rows ``resolution``, ``model_resolution``, goal ``model_agreement_pct``), figure ``boundary_fail_pct``, and the search's tests in tests/test_resolution.py. In the clean-clone run of 8989d80 the transistors closed at 0.2% with 15 bit errors at 0.1%, and the model at 0.1% with 22 at 0.0%
   * - C1
     - ff_hot comparators sat up to 3.35 mV off after calibration: data moved the search's common mode, d kicked vbpt, first compares started from reset levels.
     - Misses offset limit
     - Inputs on C1 in calibration, vbpt shielded, first compare unused, bit 0 set.
     - ``offset_calibrated``
   * - C2
     - Reset 0.4 us after a fast supply ramp kept every trim code at 0, as the trim DACs settle in about 10 us.
     - Can block decode
     - rst_n held low 20 us after power-up and any supply drop.
     - ``startup`` bench
   * - C3
     - At ff_hot a comparator sat 3.19 mV off: its floating parked inputs started calibration and operation compares from different levels, which the preamp still carried at its clock.
     - Misses offset limit
     - Parked inputs held at vpark.
     - ``offset_calibrated_ff_hot``
   * - D1
     - README and datasheet gave d665103's figures, 0.3% resolution among them, after the calibration change moved the boundary.
     - Misstates figures
     - Both tables renewed from 8989d80's CI run, ``offset_calibrated`` rows added.
     - scripts/datasheet_table.py
