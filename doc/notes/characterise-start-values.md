# The amplifier's outputs do not start a phase from the previous output

## Failing case

The model starts each phase's settling from the previous output of the integrator now closed, moved by a kick from the other integrator's state (kick_phase1 per volt of x2, kick_phase2 per volt of x1). In the settled record of benches/model/amp_phases.sp (tt, extracted amplifier) the outputs at the start of charge transfer are far from the previous output, and most of the difference follows the integrator's own state, not the other one.

| at the start of charge transfer | 256 kHz | 1.024 MHz |
|---|---|---|
| o2 at p1e, less x1 of the phase 1 before, per volt of that x1 | -0.168 | +0.035 |
| the same per volt of x2 (kick_phase1) | +0.015 +- 0.001 | -0.017 +- 0.003 |
| o1 at p2d, less x2 of the phase 2 before, per volt of that x2 | -0.750 | -0.720 |
| the same per volt of x1 (kick_phase2) | -0.002 +- 0.002 | +0.001 +- 0.002 |

Each row is a least-squares fit over 13 periods with both states and a constant as regressors; the errors are one standard error.

## Cause

o2 idles at its common mode through phase 2, and o1 is shorted in each non-overlap gap (notes/settle-steady-state.md), so at p1 and p2 each output is joined to an integrating capacitor's output plate from zero differential. The floating capacitor pair (output plate and summing plate) shares its charge with the output node and the summing node moves with it; at p2 o1 falls to about a quarter of x2. The amplifier then pulls the output back while the charge on the integrating capacitor is unchanged, so the integrator's state is not lost, but at p1e and p2d (2 to 13 ns after p1 and p2) it has not finished. At 1.024 MHz the two-stage amplifier is fast enough to have brought o2 back past x1 by p1e. The Miller capacitor's floating plate and o1's own charge, which the kicks were meant for, add little once the gap's short has removed o1's differential.

## What the parameters hold

kick_phase1 and kick_phase2 are the fitted coefficients of the other state, as the model defines them, and the coefficients of the own state go into parameters_sources.json (start_phase1_x1, start_phase2_x2) but not into the model. The model therefore starts phase 2 from x2 where the circuit starts from about a quarter of it. This costs nothing at the phase's end, because the linear constant of phase 2 leaves less than 1e-10 of the step, and phase 1's effective constant is read from the step the circuit really makes (notes/characterise-settling-tail.md).
