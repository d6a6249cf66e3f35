# settle divided a small error by a small step

## Failing case

At the ff_rc_high_hot crossing (ff devices, high R and C, 1.89 V, 85 C) the settle bench reported 0.0775%, above the 0.05% of settle_int1, while every other corner gave 0.0023 to 0.028%. The chosen phase carried 95.8 mV of x2 and stepped x1 by only 5 mV, so an error of 3.9 uV was divided by a step a thirtieth of the largest.

## Cause

Two things could give that figure, and the bench could not tell them apart.

The rerun that stretches the chosen phase 1 was not bound to follow the first run. The stretch source's corners sat at the first running phase in the first run and at the chosen phase in the rerun, so the two runs took different time steps from the first running phase on, and a loop with a comparator can then take another path. Nothing checked that the rerun's phase was the phase that was chosen.

The choice itself favoured a small step. The phase was the one with the largest product of step and carried x2 among those with a bit change, and a 5 mV step with 96 mV of carried x2 outscores a 156 mV step with 12 mV.

With the first fix below alone, the bench at ff_rc_high_hot (signoff sim sweeps/crossings.toml settle, extracted amplifier) picked phase 33 in the first run with the 5.03 mV step and 95.8 mV of x2, the rerun reproduced it (step within 0.077%, x2 within 0.05 uV), and the figure was again 0.0775%. So at this corner the choice, not a diverged rerun, made the figure. The original first run was not repeated here.

## Fix

- The first run places the stretch source's corners beyond its record, so the rerun, whose corners come only at the chosen phase, takes the same steps up to it. The rerun prints how far its step and carried x2 are from the first run's (`rerun_step_mismatch_pct`, `rerun_x2_mismatch_mv`), and the bench fails when the step differs by more than 1% or x2 by more than 1 mV.
- The phase is the one with the largest carried x2 among the phases with a bit change whose step is within 80% of the largest such step, so the figure is read at a large step as the row states.

| run (extracted amplifier, settle) | phase | step | carried x2 | error | rerun step, x2 mismatch |
|---|---|---|---|---|---|
| ff_rc_high_hot, old choice, corners moved | 33 | -5.03 mV | 95.8 mV | 0.0775% | 0.077%, 0.05 uV |
| ff_rc_high_hot, new choice | 32 | 155.9 mV | -1.7 mV | 0.0094% | 0.0092%, 0 |
| tt, new choice, 24-period reset | 33 | 155.3 mV | -11.7 mV | 0.0105% | 0.0104%, 0 |
| tt, new choice, 6-period reset | 33 | 155.3 mV | -10.8 mV | 0.0102% | 0.0100%, 0 |

The step mismatch is the settling error itself, because the first run reads x1 at the nominal end of the phase and the rerun at the end of the stretched one. The bench now runs a six-period reset before its 16 periods of lead-in, which cut its CPU at tt from 986 s to 706 s.
