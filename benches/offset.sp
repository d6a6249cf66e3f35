offset: whole modulator at zero input, 256 kHz, one mismatch sample a run
.param vdd=1.8 vddd=1.8
.param fs=256k periods=300 reset_periods=5 t_pd=2u vin_start=0 vin_stop=0 fast=0
.include $ROOT/benches/modulator_sources.inc
.include $ROOT/benches/input_ramp.inc
.include $ROOT/benches/modulator_record.inc
.end
