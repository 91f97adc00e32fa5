# Calibration released before the trim DACs settle

The documents said that calibration starts at the release of rst_n and gave no wait after power-up. A decode at tt and 9 MHz whose vdd and ibias were ramped from 0 V in 50 ns, with no initial condition and rst_n released 0.4 us plus 3.3 input periods after the ramp, ended calibration with all four codes at 0, against 27 when the same decoder starts from its operating point. Its first 32 bits after valid were right, and 2 of the next 6 were wrong as the DAC currents came up. The same case released 12.4 us after the ramp decoded every bit with codes of 28. The same ramp left the codes at 0 at ff_hot and 11 MHz, and a 2 us ramp at ss_cold and 9 MHz left them at 31. These runs are those of the issue that reported the fault and were not run again for this note.

The cause is the trim DAC's own unit bias. Eight series copies of the vbn diode and a 4:1 mirror feed the units' diode with about 0.14 uA at tt (seven units of the 1.25 uA full scale), and that current charges the gates of all 70 units (63 units and the seven-unit diode, each 1 by 8 um). The decode benches start from the operating point, so they never saw it.

The startup bench now ramps vdd and ibias from 0 V in 50 ns into bias and the four trim DACs at code 63 and prints the time after the ramp from which the full-scale current stays within 1% of its operating point. Its row dac_settling read 9.85 us at tt, 10.22 us at ss_cold and 9.71 us at ff_hot in the clean-clone CI run of 155b28c.

The circuit was not changed. The datasheet now requires rst_n to stay low for at least 20 us, twice the slowest settling, after vdd and ibias are in range. It also requires a new reset after any drop of vdd below 1.62 V, because only reset sets up the controller's role rotation (from every role register at 0, for example, no slice enters P again).
