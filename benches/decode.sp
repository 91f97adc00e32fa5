decode: reset, calibration and the 32-bit pattern through the whole decoder
.param freq=10e6
.param alpha=4
.param step=2n
.param ctrl_delay=1n
.param periods=71

.include $ROOT/circuits/controller.sp
.include $ROOT/benches/decoder_tb.sp
.include $ROOT/benches/decode_run.sp
.end
