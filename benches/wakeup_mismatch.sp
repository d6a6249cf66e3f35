wakeup_mismatch: power-down release to the first valid sample under mismatch, CMFB sense capacitors started at vdda
.param vdd=1.8 vddd=1.8
* The same record as the wakeup bench with one start. The preset holds every
* sense capacitor across its refresh levels through power-down, so the two
* starts of the wakeup bench have the same charge when pd falls.
.param fs=256k periods=24 reset_periods=5 t_pd=2u vin_start=0.3 vin_stop=0.3 fast=0
.include $ROOT/benches/modulator_sources.inc
.include $ROOT/benches/input_ramp.inc
.ic v(xmod.cm1)={vdd} v(xmod.cm2)={vdd}
.save v(pd) v(clk) v(rst) v(bit) v(xmod.vcmi) v(xmod.o1p) v(xmod.o1n) v(xmod.o2p) v(xmod.o2n)
+ v(xmod.x2p) v(xmod.x2n) v(xmod.xcmp.inp_gate) v(xmod.cclk)
+ @m.xmod.xbias.xmpo1a.msky130_fd_pr__pfet_01v8[id] @m.xmod.xbias.xmpo1b.msky130_fd_pr__pfet_01v8[id]
.tran 10n {t_stop} 0 {tmax}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let ibias = @m.xmod.xbias.xmpo1a.msky130_fd_pr__pfet_01v8[id] + @m.xmod.xbias.xmpo1b.msky130_fd_pr__pfet_01v8[id]
let vcmi = v(xmod.vcmi)
let cm1 = (v(xmod.o1p) + v(xmod.o1n))/2
let cm2 = (v(xmod.o2p) + v(xmod.o2n))/2
wrdata wakeup.txt v(pd) v(clk) v(rst) v(bit) ibias vcmi cm1 cm2 v(xmod.x2p) v(xmod.x2n)
+ v(xmod.xcmp.inp_gate) v(xmod.cclk)
.endc
.end
