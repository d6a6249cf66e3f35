tone: whole modulator with a -6 dBFS sine, bitstream for the spectrum
.param vdd=1.8 vddd=1.8
.param fs=1.024meg periods=4140 reset_periods=24 t_pd=2u fast=1
.param tone_hz=1.25k amplitude=0.4 tight=0
.include $ROOT/benches/modulator_sources.inc

* the sine starts at the first valid sample, so reset sees 0 V
Vinp inp_src 0 SIN(0.9 {amplitude/2} {tone_hz} {t_rst+period/4})
Vinn inn_src 0 SIN(0.9 {-amplitude/2} {tone_hz} {t_rst+period/4})

.save v(clk) v(bit) v(inp) v(inn) v(rst)
.tran 10n {t_stop} 0 {tmax}
.csparam tight={tight}
.control
set num_threads=1
* tolerances tightened tenfold, to tell the circuit from the simulator
if tight > 0.5
  option reltol=1e-4 vntol=1e-7 abstol=1e-13 chgtol=1e-15
end
run
set wr_singlescale
set wr_vecnames
wrdata bitstream.txt v(clk) v(bit) v(inp) v(inn) v(rst)
.endc
.end
