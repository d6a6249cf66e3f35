comparator: decision time, bit changes outside the decision window and glitches at the clk edge, DAC select as load
.param vdd=1.8 vddd=1.8
.param fs=256k period={1/fs} edge=2n t_pd=1u reset_periods=2
.param t_rst={t_pd+reset_periods*period+period/4}
.param t_first={t_pd+(reset_periods+1.5)*period}
.param decisions=30 t_stop={t_first+(decisions-0.25)*period}
.csparam period={period} t_first={t_first} t_rst={t_rst} vddd={vddd} decisions={decisions}

.include $ROOT/spice/integrator1.spice

* supplies, references and the summing-plate level
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vrefp refp_src 0 1.3
Rrefp refp_src refp 10
Crefp refp 0 100n
Vrefn refn_src 0 0.5
Rrefn refn_src refn 10
Crefn refn 0 100n
Vvcmi vcmi_src 0 0.5
Rvcmi vcmi_src vcmi 100
Cvcmi vcmi 0 100p

* clock and pins through 100 Ohm with 2 ns edges
Vclk clk_src 0 PULSE(0 {vddd} {t_pd+period/2} {edge} {edge} {period/2-edge} {period})
Rclk clk_src clk 100
Vpd pd_src 0 PWL(0 {vddd} {t_pd} {vddd} {t_pd+edge} 0)
Rpd pd_src pd 100
Vrst rst_src 0 PWL(0 {vddd} {t_rst} {vddd} {t_rst+edge} 0)
Rrst rst_src rst 100

Xclk vddd 0 clk pd rst p1 p1b p1d p1db p2 p2b p2d p2db cclk hold holdb p1e p1eb clkgen

* x2 as in the modulator: o1 (about 0.65 V) reaches the output plates of Ci2
* through the phase-2 output switches, and the plates float in phase 1. Each
* level is set in the middle of the phase 2 before its decision. Decisions 0
* to 7 alternate, so that bit changes every period (1 mV, then 100 uV), and
* decisions 8 to 29 hold each level for two periods, from 3 mV down to 300 nV
* and then zero.
.param cm=0.65 settle_at={t_first-period/4}
Vx2p x2p_src 0 PWL(0 {cm}
+ {settle_at+0*period} {cm+(0)/2} {settle_at+0*period+edge} {cm+(1m)/2}
+ {settle_at+1*period} {cm+(1m)/2} {settle_at+1*period+edge} {cm+(-1m)/2}
+ {settle_at+2*period} {cm+(-1m)/2} {settle_at+2*period+edge} {cm+(1m)/2}
+ {settle_at+3*period} {cm+(1m)/2} {settle_at+3*period+edge} {cm+(-1m)/2}
+ {settle_at+4*period} {cm+(-1m)/2} {settle_at+4*period+edge} {cm+(100u)/2}
+ {settle_at+5*period} {cm+(100u)/2} {settle_at+5*period+edge} {cm+(-100u)/2}
+ {settle_at+6*period} {cm+(-100u)/2} {settle_at+6*period+edge} {cm+(100u)/2}
+ {settle_at+7*period} {cm+(100u)/2} {settle_at+7*period+edge} {cm+(-100u)/2}
+ {settle_at+8*period} {cm+(-100u)/2} {settle_at+8*period+edge} {cm+(3m)/2}
+ {settle_at+10*period} {cm+(3m)/2} {settle_at+10*period+edge} {cm+(-3m)/2}
+ {settle_at+12*period} {cm+(-3m)/2} {settle_at+12*period+edge} {cm+(300u)/2}
+ {settle_at+14*period} {cm+(300u)/2} {settle_at+14*period+edge} {cm+(-300u)/2}
+ {settle_at+16*period} {cm+(-300u)/2} {settle_at+16*period+edge} {cm+(30u)/2}
+ {settle_at+18*period} {cm+(30u)/2} {settle_at+18*period+edge} {cm+(-30u)/2}
+ {settle_at+20*period} {cm+(-30u)/2} {settle_at+20*period+edge} {cm+(3u)/2}
+ {settle_at+22*period} {cm+(3u)/2} {settle_at+22*period+edge} {cm+(-3u)/2}
+ {settle_at+24*period} {cm+(-3u)/2} {settle_at+24*period+edge} {cm+(300n)/2}
+ {settle_at+26*period} {cm+(300n)/2} {settle_at+26*period+edge} {cm+(-300n)/2}
+ {settle_at+28*period} {cm+(-300n)/2} {settle_at+28*period+edge} {cm+(0)/2}
+ )
Vx2n x2n_src 0 PWL(0 {cm}
+ {settle_at+0*period} {cm-(0)/2} {settle_at+0*period+edge} {cm-(1m)/2}
+ {settle_at+1*period} {cm-(1m)/2} {settle_at+1*period+edge} {cm-(-1m)/2}
+ {settle_at+2*period} {cm-(-1m)/2} {settle_at+2*period+edge} {cm-(1m)/2}
+ {settle_at+3*period} {cm-(1m)/2} {settle_at+3*period+edge} {cm-(-1m)/2}
+ {settle_at+4*period} {cm-(-1m)/2} {settle_at+4*period+edge} {cm-(100u)/2}
+ {settle_at+5*period} {cm-(100u)/2} {settle_at+5*period+edge} {cm-(-100u)/2}
+ {settle_at+6*period} {cm-(-100u)/2} {settle_at+6*period+edge} {cm-(100u)/2}
+ {settle_at+7*period} {cm-(100u)/2} {settle_at+7*period+edge} {cm-(-100u)/2}
+ {settle_at+8*period} {cm-(-100u)/2} {settle_at+8*period+edge} {cm-(3m)/2}
+ {settle_at+10*period} {cm-(3m)/2} {settle_at+10*period+edge} {cm-(-3m)/2}
+ {settle_at+12*period} {cm-(-3m)/2} {settle_at+12*period+edge} {cm-(300u)/2}
+ {settle_at+14*period} {cm-(300u)/2} {settle_at+14*period+edge} {cm-(-300u)/2}
+ {settle_at+16*period} {cm-(-300u)/2} {settle_at+16*period+edge} {cm-(30u)/2}
+ {settle_at+18*period} {cm-(30u)/2} {settle_at+18*period+edge} {cm-(-30u)/2}
+ {settle_at+20*period} {cm-(-30u)/2} {settle_at+20*period+edge} {cm-(3u)/2}
+ {settle_at+22*period} {cm-(3u)/2} {settle_at+22*period+edge} {cm-(-3u)/2}
+ {settle_at+24*period} {cm-(-3u)/2} {settle_at+24*period+edge} {cm-(300n)/2}
+ {settle_at+26*period} {cm-(300n)/2} {settle_at+26*period+edge} {cm-(-300n)/2}
+ {settle_at+28*period} {cm-(-300n)/2} {settle_at+28*period+edge} {cm-(0)/2}
+ )
Rx2p x2p_src o1p 1k
Rx2n x2n_src o1n 1k
Xop x2p o1p p2 p2b vdda 0 tgate
Xon x2n o1n p2 p2b vdda 0 tgate
XCi2p vcmi x2p sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
XCi2n vcmi x2n sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
Cwx2p x2p 0 8f
Cwx2n x2n 0 8f

Xcmp vddd 0 x2p x2n cclk hold bit bitb comparator

* real load: the DAC select with Cs1 on each DAC node, bit wiring and the
* register input of the next stage
Xdac vdda 0 bit bitb refp refn dacp dacn dac_select
XCs1p vcmi dacp sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
XCs1n vcmi dacn sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
Cwbit bit 0 20f
Cbit bit 0 20f

.save v(clk) v(cclk) v(bit) v(xcmp.win)
.csparam tstop={t_stop}

.control
set num_threads=1

* The first run keeps the default tolerances of the modulator benches, where a
* StrongARM that stays balanced can leave its latch to settle at the next
* precharge. The second is tight enough for 100 uV decisions.
set late = 0
set changes = 0
set glitches = 0
set pass = 0
repeat 2
  if $pass = 1
    option reltol=1e-5 vntol=1e-8
  end
  tran 1n $&tstop 0 20n
  let half = vddd / 2
  let window = 0.25
  let n = length(time)
  let t1 = time[1,n-1]

  * bit may change only in the first quarter of a period after a rising clk edge
  let bit_hi = v(bit) gt half
  let change = abs(bit_hi[1,n-1] - bit_hi[0,n-2]) * (t1 gt t_rst)
  let cycle = (t1 - t_first) / period
  let phase = cycle - floor(cycle)
  let late_now = mean(change * (phase gt window)) * (n - 1)
  let changes_now = mean(change) * (n - 1)
  echo "pass $pass: $&changes_now changes of bit, $&late_now outside the decision window"

  * Around every rising clk edge, from 2 ns ahead of it to the end of the
  * decision window, bit may change once, after cclk rises, and only when the
  * decision differs from the held bit. Anything else is a glitch: a change
  * before cclk, or a pair of changes after it.
  let clk_hi = v(clk) gt half
  let clk_rise = (clk_hi[1,n-1] - clk_hi[0,n-2]) gt 0.5
  let cclk_up = (v(cclk) gt half)
  let cclk_rise = (cclk_up[1,n-1] - cclk_up[0,n-2]) gt 0.5
  let glitches_now = 0
  set k = 0
  repeat $&decisions
    let near = (t1 gt t_first + ($k - 0.25) * period) * (t1 lt t_first + ($k + 0.25) * period)
    let t_edge = vecmin(t1 * clk_rise * near + 1 * (1 - clk_rise * near))
    let t_close = t_edge + window * period
    let t_cclk = vecmin(t1 * cclk_rise * near + 1 * (1 - cclk_rise * near))
    let early = mean(change * (t1 ge t_edge - 2n) * (t1 lt t_cclk)) * (n - 1)
    let after = mean(change * (t1 ge t_cclk) * (t1 le t_close)) * (n - 1)
    let glitches_now = glitches_now + early + after - (after - 2 * floor(after / 2))
    let next = $k + 1
    set k = "$&next"
  end
  echo "pass $pass: $&glitches_now glitches of bit at the rising clk edges"
  let value = $glitches + glitches_now
  set glitches = "$&value"
  let value = $late + late_now
  set late = "$&value"
  let value = $changes + changes_now
  set changes = "$&value"
  let next = $pass + 1
  set pass = "$&next"
end

* decision time: from cclk rising to bit within 10% of the rail it ends at
let cclk_hi = v(cclk) gt half
let cclk_rise = (cclk_hi[1,n-1] - cclk_hi[0,n-2]) gt 0.5
set worst_1mv = 0
set worst_100uv = 0
set wrong = 0
set k = 0
repeat 8
  let t_decide = t_first + $k * period
  let t_read = t_decide + window * period
  let in_window = (t1 gt t_decide - period / 4) * (t1 lt t_read)
  let t_cclk = vecmin(t1 * cclk_rise * in_window + 1 * (1 - cclk_rise * in_window))
  let bit_end = vecmax(v(bit) * (time gt t_read - 25n) * (time le t_read))
  let unsettled = (abs(v(bit) - bit_end) gt 0.1 * vddd) * (time gt t_cclk) * (time lt t_read)
  let t_settled = vecmax(time * unsettled)
  let decision_ns = (t_settled - t_cclk) / 1n
  let decision_ns = decision_ns + (decision_ns le 0) * 1e6
  let expected = 1 - ($k - 2 * floor($k / 2))
  let wrong_now = abs((bit_end gt half) - expected)
  let value = $wrong + wrong_now
  set wrong = "$&value"
  if $k < 4
    let value = $worst_1mv
  else
    let value = $worst_100uv
  end
  let value = value + (decision_ns gt value) * (decision_ns - value)
  if $k < 4
    set worst_1mv = "$&value"
  else
    set worst_100uv = "$&value"
  end
  echo "decision $k: $&decision_ns ns, wrong $&wrong_now"
  let next = $k + 1
  set k = "$&next"
end

* the levels held for two periods, 3 mV and 300 uV, must give their sign too
set k = 8
repeat 8
  let t_read = t_first + ($k + window) * period
  let bit_end = vecmax(v(bit) * (time gt t_read - 25n) * (time le t_read))
  let expected = 1 - floor(($k - 8) / 2) + 2 * floor(($k - 8) / 4)
  let wrong_now = abs((bit_end gt half) - expected)
  let value = $wrong + wrong_now
  set wrong = "$&value"
  echo "decision $k: wrong $&wrong_now"
  let next = $k + 1
  set k = "$&next"
end

* the latch accepts a decision from cclk rising until win falls
let win_hi = v(xcmp.win) gt half
let win_fall = (win_hi[0,n-2] - win_hi[1,n-1]) gt 0.5
let window_min_ns = 1e6
set k = 0
repeat 8
  let t_decide = t_first + $k * period
  let near = (t1 gt t_decide - period / 4) * (t1 lt t_decide + period / 4)
  let t_open = vecmin(t1 * cclk_rise * near + 1 * (1 - cclk_rise * near))
  let t_close = vecmin(t1 * win_fall * near + 1 * (1 - win_fall * near))
  let width_ns = (t_close - t_open) / 1n
  let window_min_ns = window_min_ns + (width_ns lt window_min_ns) * (width_ns - window_min_ns)
  let next = $k + 1
  set k = "$&next"
end

echo "decision_1mv_ns = $worst_1mv"
echo "decision_100uv_ns = $worst_100uv"
echo "wrong_decisions = $wrong"
echo "bit_changes = $changes"
echo "late_changes = $late"
echo "edge_glitches = $glitches"
echo "window_min_ns = $&window_min_ns"
.endc
.end
