# Crossings outside CI

The specification's corners pair slow with cold and low supply, and fast with hot and high supply. The crossings below break those pairs, as the plan's Verification section asks, and are run once outside CI before the corners count as closed. Their corners are in benches/crossings.toml, which includes the sign-off configuration and adds:

| corner | process | supply | temperature | res and cap |
|---|---|---|---|---|
| ss_cold_low | ss | 1.62 V | 0 C | low |
| ff_hot_1v62 | ff | 1.62 V | 85 C | typical |
| ff_hot_high | ff | 1.98 V | 85 C | high |

ss_cold_low is both the slow, cold, low-supply corner with cap low (the tightest headroom case) and the slow transistors against low passives; ff_hot_high is the fast transistors against high passives.

Each block's shortest bench was run once on the nominal circuit:

    signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0 -j 2 --out build/crossings/BENCH_CORNER

and the whole decoder at 9 MHz and 4% deviation at ss_cold_low:

    signoff sim benches/crossings.toml decode --corner ss_cold_low --samples 0 --at freq=9e6 --at ctrl_delay=1e-9 -j 1

The schmitt, ratio and offset runs used commit 9097e36. The decode run used the same netlists with the KLU option of commit 69dda97, before that commit's DAC change, which writes parallel units as one instance and leaves every nominal figure as it was (the trim DAC note).

## Figures

| bench, figure | limit | ss_cold_low | ff_hot_1v62 | ff_hot_high |
|---|---|---|---|---|
| schmitt, width_error_pct | ±0.3% | −0.167% | **0.547%** | 0.278% |
| ratio, threshold_shift_pct | 0.2% | 0.137% | 0.080% | 0.079% |
| offset, untrimmed_mv (nominal) | printed | 1.63 mV | 11.26 mV | 21.26 mV |
| offset, range_mv (nominal) | | 24.73 mV | 34.76 mV | 37.74 mV |
| offset, trimmed_mv (nominal) | 1.5 mV target | 0.33 mV | 0.30 mV | 0.86 mV |
| decode at 9 MHz, 4%: bit_errors | 0 | 0 | | |
| decode at 9 MHz, 4%: vcap_max_mv | 600 mV | 567.9 mV | | |
| decode at 9 MHz, 4%: first_bit_us | 10 us | 3.58 us | | |

The headroom case holds: the highest capacitor voltage is 567.9 mV at ss_cold_low, 9 MHz and +4%, from reset release on, against the plan's estimate of 587 mV and the 600 mV bound.

## Schmitt width error at ff, 1.62 V, 85 C

schmitt_edge misses its ±0.3% at ff_hot_1v62: the falling edge leaves the comparator 0.55 ns later than the rising edge (er 4.04 ns, ef 4.59 ns, and d and db alike), so the fault lies in the comparator core, not in the pulse generators. Across corners the error follows the tail current in the fast process (58 uA of supply current at ff_hot gives 0.066%, 44.6 uA at ff_hot_high 0.278%, 35.7 uA at ff_hot_1v62 0.547%), while in the slow process it moves the other way (26.4 uA at ss_cold gives −0.048%, 34.7 uA at ss_cold_low −0.167%). The tail is biased from a poly resistor and the supply, so its current moves with both, and xcneut was trimmed at the three specification corners only. A tail copied from the bias block's reference current, with xcneut chosen again, is the likely mend; it was not tried in this session. The case is listed in signoff/pending.

## Offset at ff, 1.98 V, 85 C with res and cap high

The nominal untrimmed offset at ff_hot_high is 21.3 mV, against 3.1 mV at tt and 8.7 mV at ff_hot. It grows with the fast process and with a lower common mode (378 mV at cap high, 486 mV at cap low). The preamp's load is a mirror, so its two outputs differ in impedance, and the latch's kickback lands on them unequally; that is a likely part of it, not yet measured. A 20-sample run at this crossing (`signoff sim benches/crossings.toml offset --corner ff_hot_high -j 1`, on commit 9097e36 with the DAC units written out) gave:

- untrimmed offsets up to 35.0 mV (samples 4 and 6, which end at codes 2 and 3), against a smallest range of 33.2 mV and ranges of 37.6 and 39.8 mV in those two samples: every sample was trimmed, but the range is short of 1.2 times the worst untrimmed offset (42 mV);
- trimmed offsets up to 2.05 mV, above the 1.5 mV design target and under the 3 mV limit, in two samples (13 and 16) whose hold check also failed. In sample 16 a fresh sweep of the input at the search's final code puts the threshold between 0.55 and 1.05 mV from both directions, while the bisection ended at 2.05 mV, so this figure carries a bench uncertainty of about 1 mV whose cause is not found.

The case is listed in signoff/pending.
