offset_cold: whole modulator at zero input after reset, 256 kHz, for the balanced-latch case at the slow, cold corner
.param vdd=1.8 vddd=1.8
* 55 valid samples: the rows here read how the loop leaves reset, not the
* offset, which the eight mismatch samples of the offset bench read at tt
.param fs=256k periods=60 reset_periods=5 t_pd=2u vin_start=0 vin_stop=0 fast=0
.include $ROOT/benches/modulator_sources.inc
.include $ROOT/benches/input_ramp.inc
.include $ROOT/benches/modulator_record.inc
.end
