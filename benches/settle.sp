settle: integrator 1 at 1.024 MHz in steady state, the bit-change step that ends furthest from balance, error at the end of phase 1 against the settled value
.param vdd=1.8 vddd=1.8
.include $ROOT/benches/amp_network.inc

* The default reltol leaves millivolt steps in x1 at each breakpoint, larger
* than the tens of microvolts being measured, so the tolerances are tightened
* tenfold. A hundredfold moved the ss_cold figure by 3.4 uV of its 156 mV step
* (0.0173% against 0.0195%, same phase) at twice the CPU.
* The step is capped at 50 ns as in the modulator benches; without the cap
* ngspice takes TSTEP (5 ns) as the largest step (doc/notes/bench-step-cap.md).
.options reltol=1e-4 vntol=1e-7
.control
set num_threads=1
alterparam fast = 1
alterparam phase_one = 1
alterparam vin = 0.75
alterparam stretch = 0
* The figure is read in steady state, eight periods or more after reset, so a
* six-period reset serves as well as the sequencer's 24 at this speed
alterparam reset_periods = 6
* The stretch source's corners sit beyond this record, so that the rerun,
* whose corners come only at the chosen phase, takes the same time steps up
* to it and the loop follows the same path there
alterparam stretch_phase = 1000
reset

* running record after reset; at 0.94 FS the bit goes low about once in 32
* periods, so 80 periods hold several such steps
let first_phase = 8
let phases = 88
let t_run = t_first + (phases - 1)*period
tran 5n $&t_run 0 50n
let x1 = v(xint1.x1p) - v(xint1.x1n)
let x2 = v(x2p) - v(x2n)

* Steps, end levels and bit changes of every phase 1
let steps = vector(phases)*0
let ends = vector(phases)*0
let changed = vector(phases)*0
let phase = first_phase
let t_check = t_first + (phase - 1)*period - 5e-9
meas tran bit_old find v(bit) at=$&t_check
while phase < phases
  let t_end = t_first + phase*period - 5e-9
  let t_start = t_end - period/2
  meas tran x1_start find x1 at=$&t_start
  meas tran x1_end find x1 at=$&t_end
  meas tran bit_new find v(bit) at=$&t_end
  let steps[phase] = x1_end - x1_start
  let ends[phase] = x1_end
  let changed[phase] = abs(bit_new - bit_old) gt 0.8
  let bit_old = bit_new
  let phase = phase + 1
end

* Among the phases 1 with a bit change and a step within 80% of the largest
* such step, pick the one whose x1 ends furthest from balance. Off balance
* the two halves of the second stage sit at different levels, so what is
* left of the o2 common-mode settling reaches x1 most there.
let largest = vecmax(abs(steps)*changed)
let best_score = -1
let best_phase = -1
let phase = first_phase
while phase < phases
  if changed[phase] > 0.5
    if abs(steps[phase]) >= 0.8*largest
      if abs(ends[phase]) > best_score
        let best_score = abs(ends[phase])
        let best_phase = phase
      end
    end
  end
  let phase = phase + 1
end
if best_phase < 0
  echo "no phase 1 with a bit change in the running record"
  quit 1
end

* The phase ends where p1 falls, a few ns after clk starts to fall; x1 is
* read 1 ns before that, and 5 ns before clk falls to check the rerun
let t_pick = t_first + best_phase*period
let t_before = t_pick - period/2 - 5e-9
let t_check = t_pick - 5e-9
let t_high = t_pick - 10e-9
meas tran p1_high find v(p1) at=$&t_high
let p1_half = p1_high/2
meas tran t_p1_fall when v(p1)=$&p1_half fall=1 from=$&t_pick
let t_nominal = t_p1_fall - 1e-9
meas tran x_before find x1 at=$&t_before
meas tran x_check find x1 at=$&t_check
meas tran x_nominal find x1 at=$&t_nominal
meas tran x2_carried find x2 at=$&t_before

* the same record again, with the chosen phase 1 held for eight periods
* (7.8 us), several times the o2 common-mode settling; vectors made by let
* stay with the first record's plot, so the figures are carried in variables
set chosen = "$&best_phase"
set first_before = "$&x_before"
set first_check = "$&x_check"
set first_nominal = "$&x_nominal"
set first_x2 = "$&x2_carried"
set hold_periods = 8
alterparam stretch_phase = $chosen
alterparam stretch = 1
reset
let t_record = t_first + ($chosen + $hold_periods)*period
tran 5n $&t_record 0 50n
let t_pick = t_first + $chosen*period
let t_check = t_pick - 5e-9
let t_before = t_pick - period/2 - 5e-9
let t_final = t_pick + $hold_periods*period - 5e-9
let t_drift = t_final - 2e-6
let x1 = v(xint1.x1p) - v(xint1.x1n)
let x2 = v(x2p) - v(x2n)
meas tran x_check find x1 at=$&t_check
meas tran x_final find x1 at=$&t_final
meas tran x_drift find x1 at=$&t_drift
meas tran x2_rerun find x2 at=$&t_before

let step = x_final - ($first_before)
let step_mv = 1000*step
let x2_mv = 1000*($first_x2)
let x1_end_mv = 1000*($first_nominal)
let int1_error_pct = 100*abs(($first_nominal) - x_final)/abs(step)
* x1 must have stopped moving by the end of the hold, or the settled value
* is not settled (row settle_hold_drift)
let hold_drift_pct = 100*abs(x_final - x_drift)/abs(step)

* the rerun must reproduce the chosen phase up to its end: x1 5 ns before
* clk falls, where both runs have taken the same time steps, within a tenth
* of the row, and the carried x2 within 1 mV
let rerun_x1_mismatch_pct = 100*abs(x_check - ($first_check))/abs(step)
let rerun_x2_mismatch_mv = 1000*abs(x2_rerun - ($first_x2))
echo "rerun_x1_mismatch_pct = $&rerun_x1_mismatch_pct"
echo "rerun_x2_mismatch_mv = $&rerun_x2_mismatch_mv"
if rerun_x1_mismatch_pct > 0.005
  echo "error: the held rerun did not reproduce the chosen phase's x1"
  quit 1
end
if rerun_x2_mismatch_mv > 1
  echo "error: the held rerun did not reproduce the chosen phase's carried x2"
  quit 1
end
echo "settle_phase = $chosen"
echo "x2_carried_mv = $&x2_mv"
echo "x1_end_mv = $&x1_end_mv"
echo "int1_step_mv = $&step_mv"
echo "int1_error_pct = $&int1_error_pct"
echo "hold_drift_pct = $&hold_drift_pct"
.endc
.end
