comparator_offset: switching threshold of the nominal comparator after each previous bit, from its decisions on a rising and a falling staircase of x2
* x2 reaches the floating output plates of Ci2 through 1 kOhm and the
* phase-2 output switch, as in benches/comparator.sp, and the comparator
* decides with the plates floating. The bench clock is faster than the
* modulator's: the StrongARM precharges completely in each low half and the
* SR latch holds bit between decisions. The threshold still moves with the
* bit held from the previous decision (at tt, decisions alternate between
* about -95 and +105 uV), so a threshold is read for each previous bit and
* the offset is their mean.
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

* bit just before each next sampling phase
let count = 2*levels
let high = vector(count)*0
let k = 0
while k < count
  let t_read = t_first + (k + 1)*period - 8e-9
  meas tran bit_now find v(bit) at=$&t_read
  let high[k] = bit_now gt half
  let k = k + 1
end

* For each previous bit, the highest level decided low and the lowest
* decided high; the threshold lies between them. A level within a few uV
* of a threshold can go either way, so the two may meet at one level, but
* a decision on the wrong side of another level stops the bench.
* Decision k sees -span + k*step on the way up, then the same levels down.
let low_max_0 = -1
let high_min_0 = 1
let low_max_1 = -1
let high_min_1 = 1
let k = 1
while k < count
  let level = -span + k*step
  if k >= levels
    let level = -span + (2*levels - 1 - k)*step
  end
  let now = high[k]
  let before = high[k - 1]
  if before < 0.5
    if now < 0.5
      let low_max_0 = max(low_max_0, level)
    else
      let high_min_0 = min(high_min_0, level)
    end
  else
    if now < 0.5
      let low_max_1 = max(low_max_1, level)
    else
      let high_min_1 = min(high_min_1, level)
    end
  end
  let k = k + 1
end
echo "low_max_after_low_v = $&low_max_0"
echo "high_min_after_low_v = $&high_min_0"
echo "low_max_after_high_v = $&low_max_1"
echo "high_min_after_high_v = $&high_min_1"
let bracket_0 = (low_max_0 gt -span)*(high_min_0 lt span)*(low_max_0 le high_min_0)
let bracket_1 = (low_max_1 gt -span)*(high_min_1 lt span)*(low_max_1 le high_min_1)
if bracket_0 < 0.5
  echo "Error: no single threshold after a low bit within +-span"
  quit 1
end
if bracket_1 < 0.5
  echo "Error: no single threshold after a high bit within +-span"
  quit 1
end
let threshold_0 = (low_max_0 + high_min_0)/2
let threshold_1 = (low_max_1 + high_min_1)/2
let offset = (threshold_0 + threshold_1)/2
let memory = (threshold_1 - threshold_0)/2
echo "threshold_after_low_v = $&threshold_0"
echo "threshold_after_high_v = $&threshold_1"
echo "memory_v = $&memory"
echo "offset_v = $&offset"
.endc
.end
