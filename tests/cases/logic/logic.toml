# The code checks of the logic bench need a noiseless comparator, so noise_mv
# stays at 0. lsb_mv is the trim step at tt, which puts the range of the
# search, whose codes end with bit 0 set, at -24.4 to +25.2 mV.
frequencies_hz = [9e6, 11e6]
alpha_pct = 4
reset_offsets = "mixed_signs"

[model]
slope_v_per_us = 4.3
ratio_shift_pct = 0
flag_shift_pct = 0
width_error_ns = 0
lsb_mv = 0.8
noise_mv = 0
seed = 1

[[offsets]]
name = "zero"
mv = [0, 0, 0, 0]

[[offsets]]
name = "positive_end"
mv = [25.4, 24.9, 25.55, 24.6]

[[offsets]]
name = "negative_end"
mv = [-24.9, -24.1, -25.3, -24.7]

[[offsets]]
name = "beyond_range"
mv = [27.0, -26.5, 30.0, -28.0]

[[offsets]]
name = "mixed_signs"
mv = [3.1, -7.45, 12.9, -0.35]

[[offsets]]
name = "mixed_ends"
mv = [25.4, -24.9, -0.35, 17.3]
