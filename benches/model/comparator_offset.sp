comparator_offset: decisions of the nominal comparator on a rising and a falling staircase of x2, for its switching threshold
* x2 reaches the floating output plates of Ci2 through 1 kOhm and the
* phase-2 output switch, as in benches/comparator.sp, and the comparator
* decides with the plates floating. The bench clock is faster than the
* modulator's: the StrongARM precharges completely in each low half and the
* SR latch holds bit between decisions. The decisions still depend on the
* bits before them (at tt they alternate from -95 to +105 uV, at ss_cold
* they are mixed over -125 to +150 uV), so the deck prints every decision
* and lightshare.characterise fits one threshold to all of them.
.param period=100n edge=0.5n t_first=100n cm=0.65
* 49 levels 25 uV apart, from -600 uV up and back down, one decision each
.param step=25u levels=49 span={(levels-1)*step/2}
.param t_stop={t_first+2*levels*period}
.csparam t_stop={t_stop} t_first={t_first} period={period} step={step} levels={levels} span={span} vddd={vddd}

.include $ROOT/spice/integrator1.spice

* supplies and the summing-plate level
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vvcmi vcmi 0 0.5
Vrefp refp 0 1.3
Vrefn refn 0 0.5

* sampling switch on from 5 ns to 40 ns of each period, comparator clock
* from 50 ns to 95 ns; reset for the first period only
Vp2 p2 0 PULSE(0 {vddd} 5n {edge} {edge} 35n {period})
Vp2b p2b 0 PULSE({vddd} 0 5n {edge} {edge} 35n {period})
Vclk cclk 0 PULSE(0 {vddd} 50n {edge} {edge} 45n {period})
Vrst rst 0 PWL(0 {vddd} 45n {vddd} {45n+edge} 0)

* The level changes 10 ns into each period, while the plates sample it:
* decision n sees -span + n*step on the way up and the same levels back
* down from the top
Bx2 x2d 0 V = {step}*(time < {t_first} ? 0 : (floor((time - {t_first})/{period}) < {levels} ? floor((time - {t_first})/{period}) : 2*{levels} - 1 - floor((time - {t_first})/{period}))) - {span}
Bx2p x2p_src 0 V = {cm} + v(x2d)/2
Bx2n x2n_src 0 V = {cm} - v(x2d)/2
Rx2p x2p_src o1p 1k
Rx2n x2n_src o1n 1k
Xop x2p o1p p2 p2b vdda 0 tgate
Xon x2n o1n p2 p2b vdda 0 tgate
XCi2p vcmi x2p sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
XCi2n vcmi x2n sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
Cwx2p x2p 0 8f
Cwx2n x2n 0 8f

Xcmp vddd 0 x2p x2n cclk rst bit bitb comparator

* real load: the DAC select with Cs1 on each DAC node and the bit wiring
Xdac vdda 0 bit bitb refp refn dacp dacn dac_select
XCs1p vcmi dacp sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
XCs1n vcmi dacn sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
Cwbit bit 0 20f

* trtol 1 keeps the solver from stepping across the regeneration
* (shared/kit-notes: at the default trtol the wrong side can win)
.options trtol=1
.save v(bit) v(x2d) v(x2p) v(x2n)

.control
set num_threads=1
set numdgt=10
tran 0.1n $&t_stop 0 1n
let half = vddd/2

* bit just before each next sampling phase; decision k sees -span + k*step
* on the way up, then the same levels back down
let count = 2*levels
let k = 0
while k < count
  let t_read = t_first + (k + 1)*period - 8e-9
  meas tran bit_now find v(bit) at=$&t_read
  let high = bit_now gt half
  let level = -span + k*step
  if k >= levels
    let level = -span + (2*levels - 1 - k)*step
  end
  echo "level_{$&k}_v = $&level"
  echo "decision_{$&k} = $&high"
  let k = k + 1
end
echo "decisions = $&count"
.endc
.end
