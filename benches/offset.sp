offset: whole modulator at zero input, 256 kHz, one mismatch sample a run
.param vdd=1.8 vddd=1.8
* five periods of reset, the 16 samples of the loop's start that the post
* script leaves out, then 264 samples, which hold ten sinc-squared windows
.param fs=256k periods=285 reset_periods=5 t_pd=2u vin_start=0 vin_stop=0 fast=0
.include $ROOT/benches/modulator_sources.inc
.include $ROOT/benches/input_ramp.inc
.include $ROOT/benches/modulator_record.inc
.end
