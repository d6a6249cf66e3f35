clock_phases: phase edges of the clock generator against clk, with the modulator's switches as load, both sampling rates
* Every delay is read where a phase line crosses half of vddd, from the clk
* source's own crossing, in the last period of a short record after reset.
* The amplifier benches rebuild their phases from these delays.
.param fast=1
.param fs={fast > 0.5 ? 1.024e6 : 256e3} period={1/fs} edge=2n t_pd=1u reset_periods=1 run_periods=1
.param t_rst={t_pd+reset_periods*period+period/4}
.param t_stop={t_pd+(reset_periods+run_periods+1)*period+30n}
.csparam t_stop={t_stop} period={period} t_pd={t_pd} t_rst={t_rst} vddd={vddd}
.csparam reset_periods={reset_periods} run_periods={run_periods}

.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/modulator.spice

* supplies, references and common mode
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vrefp refp_src 0 1.3
Rrefp refp_src refp 10
Crefp refp 0 100n
Vrefn refn_src 0 0.5
Rrefn refn_src refn 10
Crefn refn 0 100n
Vvcm vcm_src 0 0.9
Rvcm vcm_src vcm 10
Cvcm vcm 0 100n

* clock low first, so phase 2 leads each period; pins through 100 Ohm
Vclk clk_src 0 PULSE(0 {vddd} {t_pd+period/2} {edge} {edge} {period/2-edge} {period})
Rclk clk_src clk 100
Vpd pd_src 0 PWL(0 {vddd} {t_pd} {vddd} {t_pd+edge} 0)
Rpd pd_src pd 100
Vrst rst_src 0 PWL(0 {vddd} {t_rst} {vddd} {t_rst+edge} 0)
Rrst rst_src rst 100
Vfast fast_src 0 {fast*vddd}
Rfast fast_src fast 100

* zero input through 1 kOhm a pin
Vinp inp_src 0 0.9
Vinn inn_src 0 0.9
Rinp inp_src inp 1k
Rinn inn_src inn 1k

* whole modulator, so that every phase line carries its own switches
Xmod vdda 0 vddd 0 inp inn refp refn vcm clk fast pd rst bit modulator
Cbit bit 0 20f

.save v(clk) v(xmod.p1) v(xmod.p1d) v(xmod.p1e) v(xmod.p2) v(xmod.p2d) v(xmod.cclk) v(xmod.hold)

.control
set num_threads=1
foreach setting 0 1
  alterparam fast = $setting
  reset
  tran 0.5n $&t_stop 0 10n
  let half = vddd/2

  * last whole period: clk rises at t_rise and falls at t_fall
  let t_begin = t_pd + (reset_periods + run_periods)*period
  meas tran t_rise when v(clk)=$&half rise=1 td=$&t_begin
  meas tran t_fall when v(clk)=$&half fall=1 td=$&t_rise

  * phase 1 lines close after the clk rise and open after the clk fall
  meas tran p1_on when v(xmod.p1)=$&half rise=1 td=$&t_rise
  meas tran p1d_on when v(xmod.p1d)=$&half rise=1 td=$&t_rise
  meas tran p1e_on when v(xmod.p1e)=$&half rise=1 td=$&t_rise
  meas tran cclk_on when v(xmod.cclk)=$&half rise=1 td=$&t_rise
  meas tran p1_off when v(xmod.p1)=$&half fall=1 td=$&t_fall
  meas tran p1d_off when v(xmod.p1d)=$&half fall=1 td=$&t_fall
  meas tran p1e_off when v(xmod.p1e)=$&half fall=1 td=$&t_fall
  meas tran cclk_off when v(xmod.cclk)=$&half fall=1 td=$&t_fall

  * phase 2 lines close after the clk fall; they open after the next rise,
  * read one period earlier
  let t_prior = t_rise - period
  meas tran p2_on when v(xmod.p2)=$&half rise=1 td=$&t_fall
  meas tran p2d_on when v(xmod.p2d)=$&half rise=1 td=$&t_fall
  meas tran p2_off when v(xmod.p2)=$&half fall=1 td=$&t_prior
  meas tran p2d_off when v(xmod.p2d)=$&half fall=1 td=$&t_prior

  * hold falls once, after the clk fall that follows rst
  meas tran hold_off when v(xmod.hold)=$&half fall=1
  meas tran hold_clk when v(clk)=$&half fall=1 td=$&t_rst

  let t_prior_rise = t_rise - period
  let d_p1_on = p1_on - t_rise
  let d_p1d_on = p1d_on - t_rise
  let d_p1e_on = p1e_on - t_rise
  let d_cclk_on = cclk_on - t_rise
  let d_p1_off = p1_off - t_fall
  let d_p1d_off = p1d_off - t_fall
  let d_p1e_off = p1e_off - t_fall
  let d_cclk_off = cclk_off - t_fall
  let d_p2_on = p2_on - t_fall
  let d_p2d_on = p2d_on - t_fall
  let d_p2_off = p2_off - t_prior_rise
  let d_p2d_off = p2d_off - t_prior_rise
  let d_hold_off = hold_off - hold_clk

  * charge moves from the last switch closing to the phase's end
  let settle_phase1 = p1_off - p1e_on
  let settle_phase2 = (t_fall + period/2 + d_p2_off) - p2d_on
  foreach name p1_on p1d_on p1e_on cclk_on p1_off p1d_off p1e_off cclk_off p2_on p2d_on p2_off p2d_off hold_off
    let value = d_{$name}
    echo "delay_{$name}_{$setting}_s = $&value"
  end
  echo "settle_phase1_{$setting}_s = $&settle_phase1"
  echo "settle_phase2_{$setting}_s = $&settle_phase2"
end
.endc
.end
