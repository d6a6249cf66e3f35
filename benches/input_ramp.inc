* differential input held at vin_start through reset, then a ramp to vin_stop
Vinp inp_src 0 PWL(0 {0.9+vin_start/2} {t_rst} {0.9+vin_start/2} {t_stop} {0.9+vin_stop/2})
Vinn inn_src 0 PWL(0 {0.9-vin_start/2} {t_rst} {0.9-vin_start/2} {t_stop} {0.9-vin_stop/2})
