overrange: 105% of full scale for 300 samples, then 90% and 50%, at 256 kHz
.param vdd=1.8 vddd=1.8
.param fs=256k periods=1500 reset_periods=5 t_pd=2u fast=0
.include $ROOT/benches/modulator_sources.inc
.param t_90={t_rst+300*period} t_50={t_rst+900*period}
Vinp inp_src 0 PWL(0 {0.9+0.42} {t_90} {0.9+0.42} {t_90+edge} {0.9+0.36} {t_50} {0.9+0.36} {t_50+edge} {0.9+0.2})
Vinn inn_src 0 PWL(0 {0.9-0.42} {t_90} {0.9-0.42} {t_90+edge} {0.9-0.36} {t_50} {0.9-0.36} {t_50+edge} {0.9-0.2})
.include $ROOT/benches/modulator_record.inc
.end
