clkgen: non-overlap gaps and phase order with the modulator's switches as load, 1.024 MHz
.param vdd=1.8 vddd=1.8
.param fs=1.024e6 period={1/fs} edge=2n t_pd=1u reset_periods=2 fast=1
.param t_rst={t_pd+reset_periods*period+period/4}
.param edges=6 t_stop={t_pd+(edges+1)*period}
.csparam tstop={t_stop} edges={edges}

* Gaps are read where the gates cross 0.9 V. There the low-threshold switches
* turn on at the reference levels (NMOS half passing refn 0.5 V, PMOS half
* passing refp 1.3 V); the plain switches at vcmi and the output levels turn on
* further from the edges, so 0.9 V is the tighter reading for them.
.param vth_switch=0.9
.csparam vth_switch={vth_switch}

.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/modulator.spice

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

* clock stopped low in power-down, pins through 100 Ohm with 2 ns edges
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

* the whole modulator, so that every phase line carries its own switches
Xmod vdda 0 vddd 0 inp inn refp refn vcm clk fast pd rst bit modulator
Cbit bit 0 20f

.save v(clk) v(xmod.p1) v(xmod.p1b) v(xmod.p1d) v(xmod.p1db)
+ v(xmod.p2) v(xmod.p2b) v(xmod.p2d) v(xmod.p2db) v(xmod.p1e) v(xmod.p1eb) v(xmod.cclk)
.tran 1n {t_stop} 0 10n

.control
set num_threads=1
run
let th = vth_switch

* The clock starts low, with phase 2 on, so the k-th fall of phase 1 is
* followed by the k-th rise of phase 2 and the k-th fall of phase 2 by the
* k-th rise of phase 1. A pair is off when its NMOS gate is below th and its
* PMOS gate above it, and on as soon as either is past it.
set gap_min = 1000
set gap_max = 0
set order_errors = 0
set k = 1
repeat $&edges
  foreach delayed 0 1
    if $delayed = 0
      set a = xmod.p1
      set ab = xmod.p1b
      set b = xmod.p2
      set bb = xmod.p2b
    else
      set a = xmod.p1d
      set ab = xmod.p1db
      set b = xmod.p2d
      set bb = xmod.p2db
    end

    * phase 1 off, phase 2 on
    meas tran p1_off_n when v($a)=$&th fall=$k
    meas tran p1_off_p when v($ab)=$&th rise=$k
    meas tran p2_on_n when v($b)=$&th rise=$k
    meas tran p2_on_p when v($bb)=$&th fall=$k
    let off = p1_off_n + (p1_off_p gt p1_off_n) * (p1_off_p - p1_off_n)
    let on = p2_on_n + (p2_on_p lt p2_on_n) * (p2_on_p - p2_on_n)
    let gap12 = (on - off) / 1n

    * phase 2 off, phase 1 on
    meas tran p2_off_n when v($b)=$&th fall=$k
    meas tran p2_off_p when v($bb)=$&th rise=$k
    meas tran p1_on_n when v($a)=$&th rise=$k
    meas tran p1_on_p when v($ab)=$&th fall=$k
    let off = p2_off_n + (p2_off_p gt p2_off_n) * (p2_off_p - p2_off_n)
    let on = p1_on_n + (p1_on_p lt p1_on_n) * (p1_on_p - p1_on_n)
    let gap21 = (on - off) / 1n

    echo "edge $k, $a: gap after phase 1 $&gap12 ns, after phase 2 $&gap21 ns"
    let value = $gap_min
    let value = value + (gap12 lt value) * (gap12 - value)
    let value = value + (gap21 lt value) * (gap21 - value)
    set gap_min = "$&value"
    let value = $gap_max
    let value = value + (gap12 gt value) * (gap12 - value)
    let value = value + (gap21 gt value) * (gap21 - value)
    set gap_max = "$&value"
  end

  * p1e opens with p1d at the end of phase 1, before p2d closes the
  * shorting switch of Cs2's bottom plates; its late rise is read below
  meas tran p1e_off_n when v(xmod.p1e)=$&th fall=$k
  meas tran p1e_off_p when v(xmod.p1eb)=$&th rise=$k
  meas tran p2d_on_n when v(xmod.p2d)=$&th rise=$k
  meas tran p2d_on_p when v(xmod.p2db)=$&th fall=$k
  let off = p1e_off_n + (p1e_off_p gt p1e_off_n) * (p1e_off_p - p1e_off_n)
  let on = p2d_on_n + (p2d_on_p lt p2d_on_n) * (p2d_on_p - p2d_on_n)
  let gap1e = (on - off) / 1n
  echo "edge $k, xmod.p1e: gap after phase 1 $&gap1e ns"
  let value = $gap_min
  let value = value + (gap1e lt value) * (gap1e - value)
  set gap_min = "$&value"

  * the delayed phases open after the plain ones, NMOS and PMOS halves
  meas tran p1_fall when v(xmod.p1)=$&th fall=$k
  meas tran p1d_fall when v(xmod.p1d)=$&th fall=$k
  meas tran p1b_rise when v(xmod.p1b)=$&th rise=$k
  meas tran p1db_rise when v(xmod.p1db)=$&th rise=$k
  meas tran p2_fall when v(xmod.p2)=$&th fall=$k
  meas tran p2d_fall when v(xmod.p2d)=$&th fall=$k
  meas tran p2b_rise when v(xmod.p2b)=$&th rise=$k
  meas tran p2db_rise when v(xmod.p2db)=$&th rise=$k
  meas tran p1e_fall when v(xmod.p1e)=$&th fall=$k
  meas tran p1eb_rise when v(xmod.p1eb)=$&th rise=$k
  let errors = (p1d_fall le p1_fall) + (p1db_rise le p1b_rise) + (p2d_fall le p2_fall) + (p2db_rise le p2b_rise)
  let errors = errors + (p1e_fall le p1_fall) + (p1eb_rise le p1b_rise)
  let lead1 = (p1d_fall - p1_fall) / 1n
  let lead2 = (p2d_fall - p2_fall) / 1n
  echo "edge $k: p1d falls $&lead1 ns after p1, p2d $&lead2 ns after p2"
  let value = $order_errors + errors
  set order_errors = "$&value"

  let next = $k + 1
  set k = "$&next"
end

* p1e closes integrator 2's bottom-plate switches, which move x2 through s2,
* only after the comparator has decided: time from each cclk rise to the next
* p1e closing (NMOS or PMOS half, whichever is first), over the cclk rises
* after reset. Its rise after p2d falls is not a non-overlap gap and is left
* out of gap_max; p1e_lag_ns prints it against p1d.
set cclk_lead_min = 1000
set p1e_lag = 0
foreach m 1 2 3
  meas tran cclk_rise when v(xmod.cclk)=$&th rise=$m
  meas tran p1e_on_n when v(xmod.p1e)=$&th rise=1 td=$&cclk_rise
  meas tran p1e_on_p when v(xmod.p1eb)=$&th fall=1 td=$&cclk_rise
  let before = cclk_rise - 20n
  meas tran p1d_on when v(xmod.p1d)=$&th rise=1 td=$&before
  let on = p1e_on_n + (p1e_on_p lt p1e_on_n) * (p1e_on_p - p1e_on_n)
  let lead = (on - cclk_rise) / 1n
  let lag = (p1e_on_n - p1d_on) / 1n
  echo "cclk rise $m: p1e closes $&lead ns later, $&lag ns after p1d"
  let value = $cclk_lead_min
  let value = value + (lead lt value) * (lead - value)
  set cclk_lead_min = "$&value"
  set p1e_lag = "$&lag"
end

echo "gap_min_ns = $gap_min"
echo "gap_max_ns = $gap_max"
echo "order_errors = $order_errors"
echo "p1e_after_cclk_ns = $cclk_lead_min"
echo "p1e_lag_ns = $p1e_lag"
.endc
.end
