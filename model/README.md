# Real-number model of the decoder

The model stands in for the analog part of the decoder in Icarus Verilog and drives the unmodified controller RTL (rtl/controller.sv). It keeps the decoder's structure. `schmitt_edge` turns the input pulse stream into d and its edge pulses, four `slice` instances integrate and compare as their roles say, and `decoder` joins them to `controller` and forms strobe = d·valid. Voltages and times are `real` variables inside each module, and every port between modules is a logic signal, so the controller sees the same events as in the whole-circuit benches. It is compiled with

    iverilog -g2012 -o build/model/decode_tb.vvp rtl/controller.sv model/schmitt_edge.sv model/slice.sv model/decoder.sv model/tb/pwm_source.sv model/tb/decode_tb.sv

## Equations

schmitt_edge follows every input edge. The falling edge of d comes width_error_ns later than the input's, so the high time grows by width_error_ns (a negative value delays the rising edge instead). er and ef are 1 ns pulses at the rising and falling edges of d.

Each slice acts on its roles as follows.

| role | event | action |
|---|---|---|
| P | er | the C1 window opens |
| S | er | the C1 window closes with V1 = slope·T, and the C2 window opens |
| S | ef | the C2 window closes with V2 = slope·(C1/C2)·t_high |
| C | rising edge of d | the comparator decides cmp = (x > 0) and holds it until its next decision |
| R | while r is high | V1 and V2 are 0 and both windows are closed |

T is the time between the two rising edges and t_high the high time of d that follows. The capacitor ratio is

    C1/C2 = 1 / (0.5 + ratio_shift_pct/100)

so the boundary between a 0 and a 1 lies at (50 + ratio_shift_pct)% of the period. The comparator input, in mV, is

    x = 1000·(V2 − V1) + offset_j + lsb·(code_j − 31.5) + n

where code_j is slice j's trim code from the controller (the trim current is zero halfway between codes 31 and 32, as in the offset bench) and n is a fresh Gaussian sample of rms noise_mv at every decision. Each slice draws its own sequence from the seed, so a run is repeated exactly by the same plusargs.

While cal is high C1 and C2 are joined, so V2 = V1 and only the offset term decides. A C2 window that follows a joined C1 window after cal has opened starts from V1 and ends near slope·(C1/C2)·t_high above it, as the hand-over slice of the circuit would. The controller holds that slice in R, so the case appears only with a faulty controller.

The controller reads cmp at ef. A decision of 1 clears the trim bit under test, and a higher code raises x, so the search drives offset_j + lsb·(code_j − 31.5) toward zero. It keeps the highest code that still decides 0, and the residual therefore lies between −lsb and 0 wherever the offset is inside the trim range.

## Parameters

Every parameter is a plusarg, and none has a default. A run without one of them stops with `$fatal`.

| plusarg | unit | meaning |
|---|---|---|
| `+slope_v_per_us=` | V/us | integration slope of C1 (I/C1) |
| `+ratio_shift_pct=` | % of the period | shift of the 0/1 boundary from 50% |
| `+width_error_ns=` | ns | lengthening of the high time of d |
| `+offset_mv=` | mV | untrimmed comparator offset of every slice |
| `+offset0_mv=` to `+offset3_mv=` | mV | optional, the offset of one slice in place of `+offset_mv=` |
| `+lsb_mv=` | mV | trim DAC step at the comparator input |
| `+noise_mv=` | mV rms | comparator noise per decision |
| `+seed=` | integer | seed of the noise and of the random bits |

## Decode testbench

model/tb/decode_tb.sv sends the decode bench's sequence through model/tb/pwm_source.sv, which logic_tb shares: 36 lead bits that alternate and end in a 1, the 32-bit PRBS7 pattern (x^7 + x^6 + 1 from the all-ones state) and 4 trail bits. Pulse n rises at (n + 0.5)·T and falls at (n + 1 ± alpha/100)·T, the later fall for a 1, and rst_n is released at 3.3·T. With `+random_bits=N` the pattern is replaced by N random bits from the seed, followed by 4 random trail bits, for error-rate sweeps. A run of 30000 bits takes about 2 s.

| plusarg | unit | meaning |
|---|---|---|
| `+freq_hz=` | Hz | input frequency |
| `+alpha_pct=` | % of the period | deviation of the pulse width from half the period |
| `+random_bits=` | bits | optional, the number of random data bits |

Bits are counted as in the decode bench. The bit of pulse n is strobed at the rising edge of pulse n + 2. Checking starts at the bit of the first strobe, or at the pattern's first bit if that comes earlier, and ends at the last pattern or random bit. A slot without a strobe counts as a missing bit and a second strobe in a slot as an extra bit.

| printed figure | unit | meaning |
|---|---|---|
| `bit_errors` | bits | wrong, missing and extra bits |
| `bits_checked` | bits | bits in the checked range |
| `wrong_bits`, `missing_bits`, `extra_bits` | bits | the parts of bit_errors |
| `trim_code0` to `trim_code3` | | trim code of each slice at the end of the run |
| `residual0_mv` to `residual3_mv` | mV | offset + lsb·(code − 31.5) of each slice |
| `first_bit_us` | us | from reset release to the first strobe |

A run in which no strobe follows the release prints the bit counts and the trim figures, then stops with `$fatal`, so its exit status is 1.

## Logic bench and reset test

The bench `logic` in signoff/discriminator.toml runs `python3 -m discrim.logic`, which compiles model/tb/logic_tb.sv and model/tb/reset_tb.sv with the model and the controller into $SIGNOFF_DIR and runs them with vvp. The model parameters, the frequencies and the offset sets are read from tests/cases/logic/logic.toml. Noise is 0 in every run, because the code checks expect the exact result of the search.

logic_tb runs once for each offset set at each frequency, at a deviation of 4%. The input is the alternating lead of the decode bench followed by a whole PRBS7 period (127 bits) and 4 trail bits. rst_n is released at 3.3·T, asserted again at 100.2·T and released at 101.42·T, so calibration and decoding are checked twice. After every ef the bench checks the following.

| check | rule |
|---|---|
| roles | p, s, c and r are one-hot for every slice. Slice j enters P at the (3 + j)th ef after release and then steps through P, S, C and R. |
| hand-over | cal opens at the 29th ef. The slice that leaves P there is shown R in place of S and then of C. |
| trim codes | at the 29th ef, −lsb < offset + lsb·(code − 31.5) ≤ 0 for an offset inside the DAC range, code 0 above it and code 63 below it. The codes do not move afterwards. |
| valid | valid rises at the 32nd ef, with the decision of the slice that entered P as cal opened, and stays high. |
| reset state | while rst_n is low every slice is in R, cal is high, every code is 32, and data and valid are low. |

At every rising edge of strobe the bench checks that strobe rose with d, that data has been stable for at least 30 ns, and that data is the bit of the pulse two periods earlier. Data must not change within 40 ns after a strobe, valid must not change while d is high, and every period after the first valid bit holds exactly one strobe.

reset_tb drives alternating bits at 4% and asserts and releases rst_n at seven points that are not synchronous with ef. These include a release on a falling edge during calibration, a 3 ns pulse across an ef, an assertion at an ef at the cal hand-over, releases 1 ps before and after an ef during data, and a 50 ps glitch. At every ef after a release, both at its rising edge and 0.5 ns later, it counts the controller outputs and the decoder outputs data, valid and strobe that are x or z. The count uses a reduction xor compared with 1'bx, because `$isunknown` is wrong in Icarus 13 for operands wider than 32 bits.

| printed figure | meaning |
|---|---|
| `checks` | checks made by logic_tb over every run |
| `failures` | failed checks over every run, held at 0 by the row logic_bench |
| `reset_samples` | samples taken by reset_tb |
| `unknown_outputs` | unknown output values found by reset_tb, held at 0 by the row logic_reset |

The command exits with 1 when a bench does not compile, a run exits with an error or exceeds 120 s, a summary line is missing, repeated or not a count, or a run makes no check.
