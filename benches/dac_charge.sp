dac_charge: charge drawn from refp at each change of bit, whole modulator at zero input
.param vdd=1.8 vddd=1.8
.param fs=256k period={1/fs} edge=2n t_pd=2u reset_periods=5 fast=0 tmax=50n
.param periods=24
.param t_rst={t_pd+reset_periods*period+period/4}
.param t_stop={t_pd+(reset_periods+periods+0.5)*period}
.csparam period={period} t_rst={t_rst} vddd={vddd}

.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/modulator.spice
.include $ROOT/benches/decision_steps.inc

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* bench references and common mode through 10 Ohm with 100 nF; the references
* reach the modulator through ammeters after their decoupling, so the charge
* of each change is seen at the pin
Vrefp refp_src 0 1.3
Rrefp refp_src refp 10
Crefp refp 0 100n
Vmrefp refp refp_pin 0
Vrefn refn_src 0 0.5
Rrefn refn_src refn 10
Crefn refn 0 100n
Vmrefn refn refn_pin 0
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

* zero input, so that bit changes about every other period
Vinp inp_src 0 0.9
Vinn inn_src 0 0.9
Rinp inp_src inp 1k
Rinn inn_src inn 1k

Xmod vdda 0 vddd 0 inp inn refp_pin refn_pin vcm clk fast pd rst bit modulator
Cbit bit 0 20f

.save v(clk) v(bit) i(vmrefp) i(vmrefn)
+ v(xmod.xint1.xdac.hi_en) v(xmod.xint1.xdac.hi_enb) v(xmod.xint1.xdac.lo_en) v(xmod.xint1.xdac.lo_enb)
.tran 1n {t_stop} 0 {tmax}

.control
set num_threads=1
run
let half = vddd / 2
let n = length(time)
let t1 = time[1,n-1]
let bit_hi = v(bit) gt half
let edges1 = ((bit_hi[1,n-1] - bit_hi[0,n-2]) gt 0.5) * (t1 gt t_rst)
let edges2 = ((bit_hi[0,n-2] - bit_hi[1,n-1]) gt 0.5) * (t1 gt t_rst)

* Each change is integrated from 1 ns before bit crosses half the supply to
* 40 ns after, which covers the DAC nodes' settling; the ammeter current is
* positive into the modulator.
set q_up = 0
set q_down = 0
set count_up = 0
set count_down = 0
* edges1 holds the rising changes of bit, edges2 the falling ones
foreach sense 1 2
  let found = 1
  while found > 0.5
    let first = vecmin(t1 * edges$sense + 1 * (1 - edges$sense))
    let found = first lt 1
    if found > 0.5
      let t_from = first - 1n
      let t_to = first + 40n
      meas tran charge integ i(vmrefp) from=$&t_from to=$&t_to
      let charge_pc = charge / 1p
      echo "bit change $sense at $&first s: $&charge_pc pC from refp"
      if $sense = 1
        let value = $q_up + charge_pc
        set q_up = "$&value"
        let value = $count_up + 1
        set count_up = "$&value"
      else
        let value = $q_down + charge_pc
        set q_down = "$&value"
        let value = $count_down + 1
        set count_down = "$&value"
      end
      let edges$sense = edges$sense * (t1 gt first)
    end
  end
end

* Both pairs are on together while either half of each conducts: an NMOS gate
* above 0.9 V or a PMOS gate below it, the levels where the low-threshold
* switches turn on at refn and refp.
let th = 0.9
let hi_on = (v(xmod.xint1.xdac.hi_en) gt th) | (v(xmod.xint1.xdac.hi_enb) lt th)
let lo_on = (v(xmod.xint1.xdac.lo_en) gt th) | (v(xmod.xint1.xdac.lo_enb) lt th)
let both = hi_on * lo_on
let dt = time[1,n-1] - time[0,n-2]
let dac_overlap_ns = mean(both[1,n-1] * dt) * (n - 1) / 1n

let changes = $count_up + $count_down
if changes < 4
  echo "error: only $&changes changes of bit after rst"
  quit 1
end
let q_refp_up_pc = $q_up / $count_up
let q_refp_down_pc = $q_down / $count_down
let q_refp_change_pc = ($q_up + $q_down) / changes
echo "bit_changes = $&changes"
echo "q_refp_up_pc = $&q_refp_up_pc"
echo "q_refp_down_pc = $&q_refp_down_pc"
echo "q_refp_change_pc = $&q_refp_change_pc"
echo "dac_overlap_ns = $&dac_overlap_ns"
.endc
.end
