tone: whole modulator with a -6 dBFS sine, bitstream for the spectrum
.param vdd=1.8 vddd=1.8
.param fs=1.024meg periods=4140 reset_periods=24 t_pd=2u fast=1
.param tone_hz=1.25k amplitude=0.4 tight=0
.include $ROOT/benches/tone_record.inc
.end
