* the tone record of tone.sp and tone_slow.sp, which set fs, periods,
* reset_periods, t_pd, fast, tone_hz, amplitude and tight before including it
.include $ROOT/benches/modulator_sources.inc

* the sine starts at the first valid sample, so reset sees 0 V
Vinp inp_src 0 SIN(0.9 {amplitude/2} {tone_hz} {t_rst+period/4})
Vinn inn_src 0 SIN(0.9 {-amplitude/2} {tone_hz} {t_rst+period/4})

.save v(clk) v(bit) v(inp) v(inn) v(rst) v(xmod.cclk) v(xmod.xcmp.inp_gate)
* integrator states and plates, for the per-period residuals of each integrator
.save v(xmod.p1) v(xmod.p2) v(xmod.p1d) v(xmod.p2d)
.save v(xmod.xint1.x1p) v(xmod.xint1.x1n) v(xmod.xint1.b1p) v(xmod.xint1.b1n)
.save v(xmod.xint1.s1p) v(xmod.xint1.s1n) v(xmod.ainp) v(xmod.ainn)
.save v(xmod.o1p) v(xmod.o1n) v(xmod.o2p) v(xmod.o2n)
.save v(xmod.x2p) v(xmod.x2n) v(xmod.xint2.b2p) v(xmod.xint2.b2n)
.save v(xmod.xint2.f2p) v(xmod.xint2.f2n) v(xmod.xint2.s2p) v(xmod.xint2.s2n)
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
wrdata bitstream.txt v(clk) v(bit) v(inp) v(inn) v(rst) v(xmod.x2p) v(xmod.x2n) v(xmod.xcmp.inp_gate)
+ v(xmod.cclk)
wrdata states.txt v(xmod.p1) v(xmod.p2) v(xmod.p1d) v(xmod.p2d) v(xmod.cclk) v(xmod.xcmp.inp_gate)
+ v(xmod.xint1.x1p) v(xmod.xint1.x1n) v(xmod.xint1.b1p) v(xmod.xint1.b1n)
+ v(xmod.xint1.s1p) v(xmod.xint1.s1n) v(xmod.ainp) v(xmod.ainn)
+ v(xmod.o1p) v(xmod.o1n) v(xmod.o2p) v(xmod.o2n)
+ v(xmod.x2p) v(xmod.x2n) v(xmod.xint2.b2p) v(xmod.xint2.b2n)
+ v(xmod.xint2.f2p) v(xmod.xint2.f2n) v(xmod.xint2.s2p) v(xmod.xint2.s2n)
.endc
