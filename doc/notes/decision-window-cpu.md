# Cheaper forced steps through the decision: two attempts that failed

## Failing case

CI takes about 18,100 s of CPU against a budget of about 12,000 s (README, CPU cost). The whole-modulator records cost about 2.5 s of CPU a period, and the forced time points through every comparator decision (benches/decision_steps.inc, notes/comparator-decision-steps.md) are the largest part of a period. In the mod_dc deck of the CI run of 598be91, cut to 40 periods and run by hand at tt, ngspice's `rusage` gave 17,212 time points and 70,238 Newton iterations with the fixed window, and 11,115 points and 52,693 iterations with its source set to 0 V: the window adds about 164 time points to each period of about 376, 44% of them, and about 38% of the CPU. The same hand runs gave, against 70,238 iterations: a 100 ns step cap 67,617 (-4%), 200 ns 66,011 (-6%), 400 ns 64,535 (-8%), and abstol 1e-10 69,498 (-1%). These hand runs lack the compatibility mode that signoff gives ngspice, so the attempts below were all run as `signoff sim signoff/modulator.toml mod_dc` with the deck changed in a copy of the project (extracted amplifier, other blocks schematic, one thread each, beside other runs).

## Attempt 1: a step sensor on the latch

A bench source that drives nothing, `B = 1 + K (v(xa) - v(xb))` into a capacitor, was meant to make the solver's own truncation-error control shorten the steps while the StrongARM's latch nodes part, and only then, in place of the fixed window. At ff_hot the decisions against the sign of x2 by more than 1 mV were 6 of 34 in 40 periods with K = 1e4, 1 of 8 in 14 periods with K = 1e4 and 0 of 8 with K = 1e6, and 6 of 34 in 40 periods with the cube of a tanh-limited difference (K = 1e5), against 8 of 34 with no forced steps and 0 of 34 with the fixed window. The cube gave none at tt and ss_cold. With the sensor the steps through the decision stayed at 0.13 to 0.25 ns and xa - xb changed sign from one step to the next. A small deck with an exponential of time constant 0.1 ns shows why: at ngspice's default trtol of 7 the truncation-error control lets each step grow to 1.3 to 1.9 time constants, and it scales with the signal, so a larger gain does not shorten it. That is the range where the damped trapezoidal rule turns a growing mode over. Not taken.

## Attempt 2: the window placed by a short first run

The record's control block ran a first `tran` to the first decision after rst falls, measured where cclk rises (12.09 ns at ff_hot, 13.91 ns at tt, 17.01 ns at ss_cold after the clk PULSE starts), and reran with the window 0.5 ns ahead of it: corners 0.25 ns apart for 3 ns and 0.4 ns apart for 2.4 ns more, 18 gaps in place of 36. Across the CI records of 598be91 bit changes 1.3 to 3.8 ns after cclk rises, so the window covers it. The 285-period records took 21% fewer time points. At tt and ss_cold no decision went against x2 and dc_error_pct was 0.0185% and 0.0182%. At ff_hot 7 of 279 decisions went against x2 by up to 7.9 mV, against none in the CI record, which had the same forced steps placed 1.04 ns ahead of cclk. The first of them had x2 at +3.2 mV and steps of 0.03 to 0.06 ns from cclk rising to bit falling, so step length alone does not decide it: where the corners sit against the regeneration changes the outcome at ff_hot. Not taken, since a window that passes only at one placement cannot be trusted at a mismatch sample or a crossing.

## State

The fixed window stays as it was. The CPU over budget stays listed in signoff/pending (ci-cpu). What is left to try: trtol lowered only through the decision window (ngspice has no such option, so it would need a run split at each decision), and shorter records where a row allows it.
