# Model resolution under the capsw fault

The planted capsw fault builds C2 from two capacitor units, as C1 is. The model bench was run once with that patch applied to a copy of the project (commit 8628004 with the model of f892915, `signoff sim signoff/discriminator.toml model --corner tt --samples 0`), outside CI.

The ratio bench then gave a threshold shift of 24.54% in place of 0.092%, and the model took it as ratio_shift_pct, so the model's 0/1 boundary moved to 74.5% of the period. Every other parameter stayed within 1% of the clean run (slope 4.357 against 4.371 V/us, noise 0.250 against 0.250 mV, the same offset and LSB).

The model bench failed on that copy, because no deviation of its search, up to 4.5%, decoded the pattern without error (12 of 35 bits wrong at each point, the 1s of the pattern read as 0s). model.min_deviation_pct therefore moved from 0.3% to no value, and the model_resolution row was not measured. The same parameters run through the model's decode testbench at larger deviations gave 12 errors at 24.5% and none at 25% and 26%, so the model's smallest clean deviation under the fault lies between 24.5% and 25%.

The fault's [[fault]] entry stays aimed at charge_ratio, which the ratio bench judges at every corner in a few minutes.
