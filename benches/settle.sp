settle: integrator 1 at 1.024 MHz, the largest step, error at the end of phase 1
.param vdd=1.8 vddd=1.8
.include $ROOT/benches/amp_network.inc

* The first phase 1 after reset moves x1 by a1 (vin + 0.8 V), since reset
* leaves bit low. That phase is stretched to a whole period, and its value at
* the nominal end is compared with the value at the end of the stretch.
* The default reltol leaves millivolt steps in x1 at each breakpoint, larger
* than the 78 uV being measured, so the tolerances are tightened here.
.options reltol=1e-5 vntol=1e-8
.control
set num_threads=1
alterparam fast = 1
alterparam phase_one = 1
alterparam stretch = 1
alterparam vin = 0.75
alterparam reset_periods = 6
reset
let t_before = t_first - period/2 - 5e-9
let t_nominal = t_first - 5e-9
let t_end = t_first + period/2 - 5e-9
tran 5n $&t_end
let x1 = v(xint1.x1p) - v(xint1.x1n)
meas tran x_before find x1 at=$&t_before
meas tran x_nominal find x1 at=$&t_nominal
meas tran x_final find x1 at=$&t_end
let step_mv = 1000*(x_final - x_before)
let int1_error_pct = 100*abs(x_nominal - x_final)/abs(x_final - x_before)
echo "int1_step_mv = $&step_mv"
echo "int1_error_pct = $&int1_error_pct"
.endc
.end
