# Real-number model of the decoder

The model stands in for the analog part of the decoder in Icarus Verilog and drives the unmodified controller RTL (rtl/controller.sv). It keeps the decoder's structure. `schmitt_edge` turns the input pulse stream into d and its edge pulses, four `slice` instances integrate and compare as their roles say, and `decoder` joins them to `controller` and forms strobe = d·valid. Voltages and times are `real` variables inside each module, and every port between modules is a logic signal, so the controller sees the same events as in the whole-circuit benches. It is compiled with

    iverilog -g2012 -o build/model/decode_tb.vvp rtl/controller.sv model/schmitt_edge.sv model/slice.sv model/decoder.sv model/tb/pwm_source.sv model/tb/decode_tb.sv

## Equations

schmitt_edge follows every input edge. The falling edge of d comes width_error_ns later than the input's, so the high time grows by width_error_ns (a negative value delays the rising edge instead). er and ef are 1 ns pulses at the rising and falling edges of d.

Each slice acts on its roles as follows.

| role | event | action |
|---|---|---|
| P | er | the C1 window opens |
| S | er | the C1 window closes with V1 = slope·T, and the C2 and W windows open |
| S | ef | the C2 and W windows close with V2 = slope·(C1/C2)·W and V_W = slope·W/f, and the L window opens |
| C | rising edge of d | the L window closes with V_L = slope·L/f, and the comparator decides cmp = (x > 0) and holds it until its next decision |
| R | rising edge of r | the comparator decides fw = (x_W > 0) and fl = (x_L > 0) and holds both until the next R |
| R | while r is high | every voltage is 0 and every window is closed |

T is the time between the two rising edges that open and close C1, W the high time of d that follows, and L the low time after it, so W + L is the period of the bit itself. The capacitor ratio is

    C1/C2 = 1 / (0.5 + ratio_shift_pct/100)

so the boundary between a 0 and a 1 lies at (50 + ratio_shift_pct)% of the period. The comparator input, in mV, is

    x = 1000·(V2 − V1) + offset_j + lsb·(code_j − 31.5) + n

where code_j is slice j's trim code from the controller (the trim current is zero halfway between codes 31 and 32, as in the offset bench) and n is a fresh Gaussian sample of rms noise_mv at every decision. Each slice draws its own sequence from the seed, so a run is repeated exactly by the same plusargs.

The flag current is twice the branch current and charges one capacitor unit, while C1 is two units, so the flag units rise four times as fast as C1. With the flag threshold

    f = 0.25 + flag_shift_pct/100

the model takes V_W = slope·W/f and V_L = slope·L/f, which is 4·slope·W and 4·slope·L at a shift of 0. Each flag is decided against V1 at the main common mode, with the slice's own offset, trim and noise:

    x_W = 1000·(V_W − V1) + offset_j + lsb·(code_j − 31.5) + n
    x_L = 1000·(V_L − V1) + offset_j + lsb·(code_j − 31.5) + n

fw is therefore 1 when W is above f·T and fl is 1 when L is above f·T. A positive flag_shift_pct moves both thresholds toward 50%. The controller marks a bit with err when fw and fl of its slice are not both 1. The flag decisions draw their noise from a second sequence of each slice, so the main decisions see the same noise as a model without flags.

While cal is high both comparator inputs sit on C1, so the main decision takes V2 − V1 as 0 and only the offset term decides.

The controller reads cmp at ef and leaves each slice's first decision unused. A decision of 1 clears the trim bit under test, and a higher code raises x, so the search drives offset_j + lsb·(code_j − 31.5) toward zero. It tests bits 5 to 1 and keeps the highest even code that still decides 0, then leaves bit 0 set, so the residual lies between −lsb and +lsb wherever the offset is inside the range of the search.

## Parameters

Every parameter is a plusarg, and none has a default. A run without one of them stops with `$fatal`.

| plusarg | unit | meaning |
|---|---|---|
| `+slope_v_per_us=` | V/us | integration slope of C1 (I/C1) |
| `+ratio_shift_pct=` | % of the period | shift of the 0/1 boundary from 50% |
| `+flag_shift_pct=` | % of the period | shift of both flag thresholds toward 50%, from 25% and 75% (0 for thresholds at the unit counts) |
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

Bits are counted as in the decode bench. The bit of pulse n is strobed at the rising edge of pulse n + 3. Checking starts at the bit of the first strobe, or at the pattern's first bit if that comes earlier, and ends at the last pattern or random bit. A slot without a strobe counts as a missing bit and a second strobe in a slot as an extra bit.

| printed figure | unit | meaning |
|---|---|---|
| `bit_errors` | bits | wrong, missing and extra bits |
| `bits_checked` | bits | bits in the checked range |
| `wrong_bits`, `missing_bits`, `extra_bits` | bits | the parts of bit_errors |
| `err_bits` | bits | strobes in the checked range with err high (or unknown) |
| `trim_code0` to `trim_code3` | | trim code of each slice at the end of the run |
| `residual0_mv` to `residual3_mv` | mV | offset + lsb·(code − 31.5) of each slice |
| `first_bit_us` | us | from reset release to the first strobe |

A run in which no strobe follows the release prints the bit counts and the trim figures, then stops with `$fatal`, so its exit status is 1. Every pulse of the model command's runs and of the error-rate sweeps lies between 25% and 75% of its period, so discrim/model.py refuses a run whose err_bits is not 0.

## Logic bench and reset test

The bench `logic` in signoff/discriminator.toml runs `python3 -m discrim.logic`, which compiles model/tb/logic_tb.sv and model/tb/reset_tb.sv with the model and the controller into $SIGNOFF_DIR and runs them with vvp. The model parameters, the frequencies and the offset sets are read from tests/cases/logic/logic.toml. Noise is 0 in every run, because the code checks expect the exact result of the search.

logic_tb runs once for each offset set at each frequency, at a deviation of 4%. The input is the alternating lead of the decode bench followed by a whole PRBS7 period (127 bits) and 4 trail bits. rst_n is released at 3.3·T, asserted again at 100.2·T and released at 101.42·T, so calibration and decoding are checked twice.

Sixteen pulses of the stream are out of range, with widths of 15, 22, 78 and 85% of the period. After each release two of them fall in calibration, two on the decisions that are dropped at the hand-over, and four among the data, each of these four followed by in-range bits. In the second release the first valid bit is the first of the four, so it directly follows the two dropped ones. The sequence holds, for each of them, the main decision that its width gives (a 1 above 50%).

After every ef the bench checks the following.

| check | rule |
|---|---|
| roles | p, s, c and r are one-hot for every slice. Slice j enters P at the (3 + j)th ef after release and then steps through P, S, C and R. |
| hand-over | cal opens at the 29th ef. The slice that leaves P there is shown R in place of S and then of C. |
| trim codes | at the 29th ef, code is odd and −lsb < offset + lsb·(code − 31.5) ≤ lsb for an offset inside the range of the search, code 1 above it and code 63 below it. The codes do not move afterwards. |
| valid | valid rises at the 33rd ef, one period after the decision of the slice that entered P as cal opened is read, and stays high. |
| err | err is low up to the first valid bit, through calibration and the hand-over. |
| reset state | while rst_n is low every slice is in R, cal is high, every code is 32, and data, valid and err are low. |

At every rising edge of strobe the bench checks that strobe rose with d, that data has been stable for at least 30 ns, and that data is the bit of the pulse three periods earlier. err must then be 1 exactly when that pulse's width W or its low time T − W is not above f·T, where W includes width_error_ns and f comes from the model's flag_shift_pct. The bench stops with `$fatal` if a width lies within 1% of the period of a threshold, where the trimmed offset could decide either way.

Data and err must not change within 40 ns after a strobe or while d is high, valid must not change while d is high, and every period after the first valid bit holds exactly one strobe. An out-of-range pulse leaves less than 30 ns of low time or 40 ns of high time, so around such a pulse the setup limit is the low time before the strobe and the hold limit is the high time of the strobing pulse.

reset_tb drives alternating bits at 4% and asserts and releases rst_n at seven points that are not synchronous with ef. These include a release on a falling edge during calibration, a 3 ns pulse across an ef, an assertion at an ef at the cal hand-over, releases 1 ps before and after an ef during data, and a 50 ps glitch. At every ef after a release, both at its rising edge and 0.5 ns later, it counts the controller outputs (err included) and the decoder outputs data, valid, strobe and err that are x or z. The count uses a reduction xor compared with 1'bx, because `$isunknown` is wrong in Icarus 13 for operands wider than 32 bits.

| printed figure | meaning |
|---|---|
| `checks` | checks made by logic_tb over every run |
| `flagged_bits` | strobes with err high in one logic_tb run, printed for each run |
| `failures` | failed checks over every run, held at 0 by the row logic_bench |
| `reset_samples` | samples taken by reset_tb |
| `unknown_outputs` | unknown output values found by reset_tb, held at 0 by the row logic_reset |

The command exits with 1 when a bench does not compile, a run exits with an error or exceeds 120 s, a summary line is missing, repeated or not a count, or a logic_tb run makes no check, decodes no bit or flags none.
