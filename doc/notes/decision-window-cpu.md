# Cheaper whole-modulator records: four attempts that failed

## Failing case

CI takes about 18,100 s of CPU against a budget of about 12,000 s (README, CPU cost). The whole-modulator records cost about 2.5 s of CPU a period, and the forced time points through every comparator decision (benches/decision_steps.inc, notes/comparator-decision-steps.md) are the largest part of a period. In the mod_dc deck of the CI run of 598be91, cut to 40 periods and run by hand at tt, ngspice's `rusage` gave 17,212 time points and 70,238 Newton iterations with the fixed window, and 11,115 points and 52,693 iterations with its source set to 0 V: the window adds about 164 time points to each period of about 376, 44% of them, and about 38% of the CPU. The same hand runs gave, against 70,238 iterations: a 100 ns step cap 67,617 (-4%), 200 ns 66,011 (-6%), 400 ns 64,535 (-8%), and abstol 1e-10 69,498 (-1%). These hand runs lack the compatibility mode that signoff gives ngspice, so the attempts below were all run as `signoff sim signoff/modulator.toml mod_dc` with the deck changed in a copy of the project (extracted amplifier, other blocks schematic, one thread each, beside other runs).

## Attempt 1: a step sensor on the latch

A bench source that drives nothing, `B = 1 + K (v(xa) - v(xb))` into a capacitor, was meant to make the solver's own truncation-error control shorten the steps while the StrongARM's latch nodes part, and only then, in place of the fixed window. At ff_hot the decisions against the sign of x2 by more than 1 mV were 6 of 34 in 40 periods with K = 1e4, 1 of 8 in 14 periods with K = 1e4 and 0 of 8 with K = 1e6, and 6 of 34 in 40 periods with the cube of a tanh-limited difference (K = 1e5), against 8 of 34 with no forced steps and 0 of 34 with the fixed window. The cube gave none at tt and ss_cold. With the sensor the steps through the decision stayed at 0.13 to 0.25 ns and xa - xb changed sign from one step to the next. A small deck with an exponential of time constant 0.1 ns shows why: at ngspice's default trtol of 7 the truncation-error control lets each step grow to 1.3 to 1.9 time constants, and it scales with the signal, so a larger gain does not shorten it. That is the range where the damped trapezoidal rule turns a growing mode over. Not taken.

## Attempt 2: the window placed by a short first run

The record's control block ran a first `tran` to the first decision after rst falls, measured where cclk rises (12.09 ns at ff_hot, 13.91 ns at tt, 17.01 ns at ss_cold after the clk PULSE starts), and reran with the window 0.5 ns ahead of it: corners 0.25 ns apart for 3 ns and 0.4 ns apart for 2.4 ns more, 18 gaps in place of 36. Across the CI records of 598be91 bit changes 1.3 to 3.8 ns after cclk rises, so the window covers it. The 285-period records took 21% fewer time points. At tt and ss_cold no decision went against x2 and dc_error_pct was 0.0185% and 0.0182%. At ff_hot 7 of 279 decisions went against x2 by up to 7.9 mV, against none in the CI record, which had the same forced steps placed 1.04 ns ahead of cclk. The first of them had x2 at +3.2 mV and steps of 0.03 to 0.06 ns from cclk rising to bit falling, so step length alone does not decide it: where the corners sit against the regeneration changes the outcome at ff_hot. Not taken, since a window that passes only at one placement cannot be trusted at a mismatch sample or a crossing.

## Attempt 3: device bypass

`.options bypass=1` in benches/modulator_sources.inc lets ngspice skip a device's evaluation while its terminal voltages move less than the tolerances, and keeps the forced steps as they are. In a copy of the project at commit 9d4faa6, mod_dc at ff_hot over 285 periods took 751.2 s of CPU against 912.5 s without it (the two started together), and other pairs gave 14 to 22% less. The DC record held up: no decision against x2, dc_error_pct 0.0307% against 0.0182% and the mean +0.0075% against -0.0011%. The wake-up did not. At ff_hot t_wake moved from 23.437 us to 27.344 us, integrator 2's common-mode error at the first sample from -4.0 to -3.2 mV to -23.1 to -14.4 mV, integrator 1's from 1.0 to 1.1 mV to 6.2 to 9.3 mV, the bias current's error from under 1e-7% to -0.069 to +0.014%, and the settled spreads from 0.095 and 0.41 mV to 0.58 and 1.5 to 2.1 mV. While the bias and the common modes creep after power-up and reset, each step moves the devices' voltages by less than the tolerances, so the skipped evaluations leave their currents stale and the slow settling goes wrong. Not taken.

## Attempt 4: a smooth step limiter in place of the grid

The window's 36 gaps each put a breakpoint in the solver's way, and ngspice cuts its step at every one. In the copy of 9d4faa6, benches/decision_steps.inc kept breakpoints only at 11, 11.25 and 11.5 ns after the clk edge, and drove 1 pF through 10 Ohm from a B-source sine under a sine envelope, eight cycles from 11 to 16 ns and six from 16 to 22.4 ns, so that the truncation-error control of that capacitor holds the step near 0.08 ns and 0.14 ns there (one step of 0.26 ns at 16 ns). A 40-period mod_dc at tt took 141.9 s of CPU against 183.6 s with the grid (the two started together), with 118 time points a period in the window against 182, and no decision of 34 against x2. The whole 285-period record did not hold: at ff_hot dc_error_pct was 0.0182% with one decision against x2 by 2.28 mV, at tt 0.0185% with none, and at ss_cold 0.0182% with two against x2 by up to 37.3 mV and one bit glitch. A step that the error control sets is held only as well as the control tracks the limiter, not exactly as at a breakpoint, and at two corners the solver stepped past a regeneration again. Not taken.

## CPU readings on this host

The same 40-period mod_dc at tt took 65 to 70 s of CPU in one twenty-minute stretch, 164 to 174 s with eight such runs side by side, 232 to 245 s with four at another time, and 194 s alone later; one settle run took 227 s and then 485 s. The host's speed changes with its load from outside the project, so the CPU figures above compare only runs started together, and a CPU figure of a CI run holds only for that run.

## State

The fixed window stays as it was, as do the options. The CPU over budget stays listed in signoff/pending (ci-cpu). What is left to try: trtol lowered only through the decision window (ngspice has no such option, so it would need a run split at each decision), and shorter records where a row allows it.
