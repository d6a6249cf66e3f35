mod_ramp: whole modulator following a slow ramp at 256 kHz
.param vdd=1.8 vddd=1.8
.param fs=256k periods=420 reset_periods=5 t_pd=2u vin_start=-0.6 vin_stop=0.6 fast=0
.include $ROOT/benches/modulator_sources.inc
.include $ROOT/benches/input_ramp.inc
.include $ROOT/benches/modulator_record.inc
.end
