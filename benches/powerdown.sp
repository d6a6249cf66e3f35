powerdown: current from every supply, reference and input pin with pd high and the clock stopped
.param vdd=1.8 vddd=1.8
.param fs=256k periods=2 reset_periods=5 t_pd=1 vin_start=0 vin_stop=0 fast=0
.include $ROOT/benches/modulator_sources.inc
.include $ROOT/benches/input_ramp.inc
.save i(Vdda) i(Vddd) i(Vrefp) i(Vrefn) i(Vvcm) i(Vinp) i(Vinn) i(Vclk) i(Vpd) i(Vrst) i(Vfast)
* pd is held for the whole record, so the clock never starts
.param t_end={periods/fs}
.tran 10n {t_end}
.csparam t_end={t_end} fs={fs}

.control
set num_threads=1
run
* average of each pin over the last period, where leakage has settled
let t_from = t_end - 1/fs
let i_total = 0
foreach pin vdda vddd vrefp vrefn vvcm vinp vinn vclk vpd vrst vfast
  meas tran i_pin avg i($pin) from=$&t_from to=$&t_end
  let i_total = i_total + abs(i_pin)
  unlet i_pin
end
let i_total_ua = i_total*1e6
echo "i_total_ua = $&i_total_ua"
.endc
.end
