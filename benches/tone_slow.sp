tone_slow: whole modulator with a -6 dBFS 250 Hz sine at 256 kHz, bitstream for the spectrum
.param vdd=1.8 vddd=1.8
* five periods of reset, then 4,116 samples: the post script skips 20 and
* reads 4,096, which hold four periods of the tone
.param fs=256k periods=4121 reset_periods=5 t_pd=2u fast=0
.param tone_hz=250 amplitude=0.4 tight=0
.include $ROOT/benches/tone_record.inc
.end
