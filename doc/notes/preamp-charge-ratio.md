# Preamp input charge shifts the 50% boundary

With bias, branch and capsw alone, the ratio bench put the boundary 0.10% of the period from 50% at every corner, inside the 0.2% allowance for the capacitor ratio. With the preamp and its trim DAC added as the real load on C1 and C2, the shift grew to 0.36% at tt, 0.23% at ss_cold and 0.63% at ff_hot, with C2 ending below C1 (`signoff sim signoff/discriminator.toml ratio` at each corner).

The input pair is not bootstrapped through the whole cycle, as the plan assumed. While C1 ramps in its window, C2 sits at 0 V and holds all of the tail current, so the C1 device is off and the common-source node follows C2. While C2 ramps, the roles swap. The two gates therefore take different charges between the reset state and the compare state, about 3 fC net at tt, and C2, at half the capacitance, moves twice as far for the same charge. Calibration cannot see the shift, because C1 and C2 are joined while it runs.

No fix is in yet. A smaller pair (the lvt devices are 4 um by 0.7 um) cuts the charge but raises the offset and slows recovery. A switch that connects the preamp only in the compare period removes the charge path, but adds its own injection. The charge_ratio row stays in and is listed as missed in signoff/pending until one of these is tried.
