power: average power of the running modulator from every supply and reference, 256 kHz
.param vdd=1.8 vddd=1.8
.param fs=256k periods=40 reset_periods=5 t_pd=2u vin_start=0.3 vin_stop=0.3 fast=0
.include $ROOT/benches/modulator_sources.inc
.include $ROOT/benches/input_ramp.inc
.save v(vdda) v(vddd) v(refp) v(refn) v(vcm) v(inp) v(inn) i(Vdda) i(Vddd) i(Vrefp) i(Vrefn) i(Vvcm) i(Vinp) i(Vinn)
.tran 10n {t_stop} 0 {tmax}
.csparam t_stop={t_stop} fs={fs}

.control
set num_threads=1
run
let p_supply = -v(vdda)*i(Vdda) - v(vddd)*i(Vddd)
let p_ref = -1.3*i(Vrefp) - 0.5*i(Vrefn) - 0.9*i(Vvcm)
let p_total = p_supply + p_ref
* average over the last 32 periods, after reset
let t_from = t_stop - 32/fs
meas tran p_avg avg p_total from=$&t_from to=$&t_stop
let p_total_uw = p_avg*1e6
echo "p_total_uw = $&p_total_uw"
.endc
.end
