hold_release: whole modulator, rst released at eight points of one clock period
.param vdd=1.8 vddd=1.8
.param fs=256k reset_periods=5 t_pd=2u fast=0 rst_step=0
.param period={1/fs} edge=2n tmax=50n
.param t_rst={t_pd+reset_periods*period+rst_step*period/8}
.csparam period={period} t_pd={t_pd} reset_periods={reset_periods} tmax={tmax} vddd={vddd}

.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/modulator.spice
.include $ROOT/benches/decision_steps.inc

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* bench references and common mode through 10 Ohm with 100 nF
Vrefp refp_src 0 1.3
Rrefp refp_src refp 10
Crefp refp 0 100n
Vrefn refn_src 0 0.5
Rrefn refn_src refn 10
Crefn refn 0 100n
Vvcm vcm_src 0 0.9
Rvcm vcm_src vcm 10
Cvcm vcm 0 100n

* clock stopped low in power-down, pins through 100 Ohm with 2 ns edges;
* step 0 drops rst together with a falling clk edge, step 4 with a rising one
Vclk clk_src 0 PULSE(0 {vddd} {t_pd+period/2} {edge} {edge} {period/2-edge} {period})
Rclk clk_src clk 100
Vpd pd_src 0 PWL(0 {vddd} {t_pd} {vddd} {t_pd+edge} 0)
Rpd pd_src pd 100
Vrst rst_src 0 PWL(0 {vddd} {t_rst} {vddd} {t_rst+edge} 0)
Rrst rst_src rst 100
Vfast fast_src 0 {fast*vddd}
Rfast fast_src fast 100

* a small positive input, through 1 kOhm a pin
Vinp inp_src 0 0.905
Vinn inn_src 0 0.895
Rinp inp_src inp 1k
Rinn inn_src inn 1k

Xmod vdda 0 vddd 0 inp inn refp refn vcm clk fast pd rst bit modulator
Cbit bit 0 20f

.save v(clk) v(rst) v(bit) v(refp) v(refn) v(xmod.hold) v(xmod.cclk)
+ v(xmod.xcmp.xa) v(xmod.xcmp.xb) v(xmod.dacp) v(xmod.dacn)

.control
set num_threads=1

set misaligned = 0
set late = 0
set runts = 0
set unsettled = 0
set worst_lag = 0
set worst_decision = 0
set worst_dac = 0
set worst_drift = 0

set step = 0
repeat 8
  alterparam rst_step = $step
  reset
  let stop_time = t_pd + (reset_periods + $step / 8 + 4) * period
  tran 1n $&stop_time 0 $&tmax
  let t_rst = t_pd + (reset_periods + $step / 8) * period
  let t_stop = t_rst + 4 * period

  * hold must fall within align_limit of a falling clk edge, and bit may
  * change only in the first quarter of a period after a rising one, as the
  * post scripts read it. The default reltol leaves up to about 2.5 mV of error
  * on the DAC nodes, so settling is judged by 10 mV of level and of drift
  * over the last 100 ns. A DAC switch near the end of phase 1 leaves hundreds.
  let half = vddd / 2
  let align_limit = 5n
  let window = 0.25
  let dac_limit_mv = 10
  let drift_limit_mv = 10

  let n = length(time)
  let t1 = time[1,n-1]
  let clk_hi = v(clk) gt half
  let clk_rise = (clk_hi[1,n-1] - clk_hi[0,n-2]) gt 0.5
  let clk_fall = (clk_hi[0,n-2] - clk_hi[1,n-1]) gt 0.5

  * hold release and the falling clk edge before it
  let after_rst = time gt t_rst
  let hold_lo = (v(xmod.hold) lt half) * after_rst
  let t_hold = vecmin(time * hold_lo + 1 * (1 - hold_lo))
  let t_fall = vecmax(t1 * clk_fall * (t1 le t_hold))
  let lag = t_hold - t_fall
  let rehold = vecmax(v(xmod.hold) * (time gt t_hold + 2n))
  let bad_hold = (t_hold ge t_stop) | (lag lt 0) | (lag gt align_limit) | (rehold gt half)

  * first decision: the first StrongARM output above half the supply after release
  let decided = ((v(xmod.xcmp.xa) gt half) | (v(xmod.xcmp.xb) gt half)) * (time gt t_hold)
  let t_decision = vecmin(time * decided + 1 * (1 - decided))
  let t_rise = vecmax(t1 * clk_rise * (t1 le t_decision))
  let decision_ns = (t_decision - t_rise) / 1n
  let bad_decision = (t_decision ge t_stop) | (t_decision - t_hold gt period) | (t_decision - t_rise gt window * period)

  * cclk must stay low from the rst edge until hold has fallen
  let runt = vecmax(v(xmod.cclk) * (time gt t_rst) * (time lt t_hold)) gt half

  * every change of bit after rst lies in the decision window
  let bit_hi = v(bit) gt half
  let change = abs(bit_hi[1,n-1] - bit_hi[0,n-2]) * (t1 gt t_rst)
  let cycle = (t1 - t_pd - period/2) / period
  let phase = cycle - floor(cycle)
  let stray = mean(change * (phase gt window)) * (n - 1)
  let bad_decision = bad_decision | (stray gt 0.5) | runt

  * DAC level 5 ns before the end of the first two phases 1 after release,
  * and how far it still moved over the 100 ns before
  let t_end = vecmin(t1 * clk_fall * (t1 gt t_decision) + 1 * (1 - clk_fall * (t1 gt t_decision)))
  let dac_mv = 0
  let drift_mv = 0
  let t_check = t_end - 5n
  repeat 2
    let t_before = t_check - 100n
    meas tran probe_dacp find v(xmod.dacp) at=$&t_check
    meas tran probe_dacn find v(xmod.dacn) at=$&t_check
    meas tran probe_refp find v(refp) at=$&t_check
    meas tran probe_refn find v(refn) at=$&t_check
    meas tran probe_bit find v(bit) at=$&t_check
    meas tran probe_dacp_before find v(xmod.dacp) at=$&t_before
    meas tran probe_dacn_before find v(xmod.dacn) at=$&t_before
    let dac = probe_dacp - probe_dacn
    let sign = 2 * (probe_bit gt half) - 1
    let error_now = 1000 * abs(dac - sign * (probe_refp - probe_refn))
    let drift_now = 1000 * abs(dac - probe_dacp_before + probe_dacn_before)
    let dac_mv = dac_mv + (error_now gt dac_mv) * (error_now - dac_mv)
    let drift_mv = drift_mv + (drift_now gt drift_mv) * (drift_now - drift_mv)
    let t_check = t_check + period
  end
  let bad_dac = (t_check - period ge t_stop) | (dac_mv gt dac_limit_mv) | (drift_mv gt drift_limit_mv)

  let lag_ns = lag / 1n
  echo "step $step: hold falls $&lag_ns ns after clk, first decision $&decision_ns ns after clk rises, stray bit changes $&stray, cclk runt $&runt, DAC error $&dac_mv mV, drift $&drift_mv mV"

  let value = $misaligned + bad_hold
  set misaligned = "$&value"
  let value = $late + bad_decision
  set late = "$&value"
  let value = $runts + runt
  set runts = "$&value"
  let value = $unsettled + bad_dac
  set unsettled = "$&value"
  let value = $worst_lag
  let value = value + (lag_ns gt value) * (lag_ns - value)
  set worst_lag = "$&value"
  let value = $worst_decision
  let value = value + (decision_ns gt value) * (decision_ns - value)
  set worst_decision = "$&value"
  let value = $worst_dac
  let value = value + (dac_mv gt value) * (dac_mv - value)
  set worst_dac = "$&value"
  let value = $worst_drift
  let value = value + (drift_mv gt value) * (drift_mv - value)
  set worst_drift = "$&value"

  let next = $step + 1
  set step = "$&next"
end

echo "hold_misaligned = $misaligned"
echo "first_decision_late = $late"
echo "cclk_runts = $runts"
echo "dac_unsettled = $unsettled"
echo "hold_lag_max_ns = $worst_lag"
echo "first_decision_max_ns = $worst_decision"
echo "dac_error_max_mv = $worst_dac"
echo "dac_drift_max_mv = $worst_drift"
.endc
.end
