mod_dc_fast: whole modulator at a DC input of -0.3113 V (off the 1/8192 grid), 1.024 MHz with the doubled bias
.param vdd=1.8 vddd=1.8
* 24 periods of reset, 16 samples of the loop's start, then eleven windows
.param fs=1.024meg periods=305 reset_periods=24 t_pd=2u vin_start=-0.3113 vin_stop=-0.3113 fast=1
.include $ROOT/benches/modulator_sources.inc
.include $ROOT/benches/input_ramp.inc
.include $ROOT/benches/modulator_record.inc
.end
