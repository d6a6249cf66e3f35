# The linear time constant does not give integrator 1's settling error

## Failing case

The first tau_phase1_s was the log-slope of o2's distance to its end value between 10% and 1% of its largest distance, the median over 13 phases 1 of the settled record of benches/model/amp_phases.sp. At tt and 1.024 MHz it read 25.3 ns (extracted amplifier). A linear settling with that constant leaves about 1e-8 of the step after the 465 ns from p1e to the end of phase 1, while the settle bench reads 0.0103% at the same corner.

## Cause

Two things the single exponential does not hold. The DAC step throws the summing nodes about 0.63 V apart in the phases with a bit change, and o2 follows through Ci1 to 0.72 V from its end value, five times the 0.14 V step, before the amplifier pulls it back. After the linear part the error follows a slower tail, which notes/settle-rc-crossing.md traces to the o2 common-mode tail: below 1e-4 of the step the distance falls with a time constant of 50 to 80 ns instead of 25 ns.

## Fix

The last phase 1 of the record, a 0.14 V step with a bit change, is stretched to a whole period as the settle bench does, so that its settled value is seen. tau_phase1_s is the time constant that a linear settling from the step needs to leave the error found at the phase's nominal end, settle time / ln(step / error). The linear constant stays in parameters_sources.json (linear_tau_phase1_s). Phase 2 keeps the linear constant, because its phase is not stretched. With that constant a linear settling leaves less than 1e-10 of the step at every corner; its real error was not measured and may hold a tail like phase 1's.

| corner, 1.024 MHz | step | error left | tau_phase1_s | linear | settle_int1 (README, CI run of b73bc3a) |
|---|---|---|---|---|---|
| tt | 141.3 mV | 0.0112% | 51.1 ns | 25.3 ns | 0.0103% at 155 mV |
| ss_cold | 141.6 mV | 0.0117% | 50.6 ns | 54.1 ns | 0.0196% at 155 mV |
| ff_hot | 142.0 mV | 0.0091% | 50.3 ns | 18.6 ns | 0.0085% at 155 mV |

The figures are from `signoff sim sweeps/modulator_sweeps.toml model_parameters` at each corner (amplifier extracted, other blocks schematic). At tt and ff_hot the error left agrees with the settle bench's within 10%; at ss_cold it is 0.6 of it. The settle bench runs the closed loop at a 0.75 V input and picks the phase with the largest carried x2 among the largest steps, so its DAC step is 1.55 V against 1.4 V here, and the error does not scale with the step alone. A linear model with these constants therefore underestimates the error of the largest steps near full scale, by 1.7 times at ss_cold.
