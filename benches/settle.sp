settle: integrator 1 at 1.024 MHz in steady state, a large step with a large carried x2 and a bit change, error at the end of phase 1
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
* The figure is read 16 periods or more after reset, in steady state, so a
* six-period reset serves as well as the sequencer's 24 at this speed and
* saves a quarter of the CPU (tt: 0.0105% against 0.0102%, same phase)
alterparam reset_periods = 6
* The stretch source's corners sit beyond this record, so that the rerun,
* whose corners come only at the chosen phase, takes the same time steps up
* to it and the loop follows the same path there
alterparam stretch_phase = 1000
reset

* running record after reset
let first_phase = 16
let phases = 40
let t_run = t_first + (phases - 1)*period
tran 5n $&t_run 0 50n
let x1 = v(xint1.x1p) - v(xint1.x1n)
let x2 = v(x2p) - v(x2n)

* Steps, carried x2 and bit changes of every phase 1 in the running record
let steps = vector(phases)*0
let carried = vector(phases)*0
let changed = vector(phases)*0
let phase = first_phase
let t_check = t_first + (phase - 1)*period - 5e-9
meas tran bit_old find v(bit) at=$&t_check
while phase < phases
  let t_end = t_first + phase*period - 5e-9
  let t_start = t_end - period/2
  meas tran x1_start find x1 at=$&t_start
  meas tran x1_end find x1 at=$&t_end
  meas tran x2_start find x2 at=$&t_start
  meas tran bit_new find v(bit) at=$&t_end
  let steps[phase] = x1_end - x1_start
  let carried[phase] = x2_start
  let changed[phase] = abs(bit_new - bit_old) gt 0.8
  let bit_old = bit_new
  let phase = phase + 1
end

* Among the phases 1 with a bit change and a step within 80% of the largest
* such step, pick the one with the largest carried x2. The comparator decides
* after p1d, so in such a phase Cs1's bottom plate moves again late, when the
* step has to settle, and the carried x2 is the charge the amplifier brings.
* A small step with a large x2 is not the case the row reads: its error is
* divided by a step a thirtieth of the largest.
let largest = vecmax(abs(steps)*changed)
let best_score = -1
let best_phase = -1
let phase = first_phase
while phase < phases
  if changed[phase] > 0.5
    if abs(steps[phase]) >= 0.8*largest
      if abs(carried[phase]) > best_score
        let best_score = abs(carried[phase])
        let best_phase = phase
        let best_step = steps[phase]
        let best_x2 = carried[phase]
      end
    end
  end
  let phase = phase + 1
end
if best_phase < 0
  echo "no phase 1 with a bit change in the running record"
  quit 1
end

* the same record again, with the chosen phase 1 stretched to a whole period;
* vectors made by let stay with the first record's plot, so the choice is
* carried in a variable
set chosen = "$&best_phase"
set first_step = "$&best_step"
set first_x2 = "$&best_x2"
alterparam stretch_phase = $chosen
alterparam stretch = 1
reset
let t_record = t_first + $chosen*period + period/2
tran 5n $&t_record 0 50n
let t_pick = t_first + $chosen*period
let t_final = t_pick + period/2 - 5e-9
let t_before = t_pick - period/2 - 5e-9
let t_nominal = t_pick - 5e-9
let x1 = v(xint1.x1p) - v(xint1.x1n)
let x2 = v(x2p) - v(x2n)
meas tran x_before find x1 at=$&t_before
meas tran x_nominal find x1 at=$&t_nominal
meas tran x_final find x1 at=$&t_final
meas tran x2_carried find x2 at=$&t_before
let step_mv = 1000*(x_final - x_before)
let x2_mv = 1000*x2_carried
let int1_error_pct = 100*abs(x_nominal - x_final)/abs(x_final - x_before)

* the rerun must reproduce the chosen phase: its step within 1% and its
* carried x2 within 1 mV, or the error is divided by another phase's step
let step_mismatch_pct = 100*abs((x_final - x_before) - ($first_step))/abs($first_step)
let x2_mismatch_mv = 1000*abs(x2_carried - ($first_x2))
echo "rerun_step_mismatch_pct = $&step_mismatch_pct"
echo "rerun_x2_mismatch_mv = $&x2_mismatch_mv"
if step_mismatch_pct > 1
  echo "error: the stretched rerun did not reproduce the chosen phase's step"
  quit 1
end
if x2_mismatch_mv > 1
  echo "error: the stretched rerun did not reproduce the chosen phase's carried x2"
  quit 1
end
echo "settle_phase = $chosen"
echo "x2_carried_mv = $&x2_mv"
echo "int1_step_mv = $&step_mv"
echo "int1_error_pct = $&int1_error_pct"
.endc
.end
