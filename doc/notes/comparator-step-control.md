# The solver stepped over the comparator's regeneration

## Failing case

With integrator 2's bottom plates on p1e (notes/comparator-bottom-plate-kick.md), the -6 dBFS tone at 1.024 MHz was run at ff_hot over 2,100 periods on the extracted amplifier at the benches' default tolerances. `lightshare.residual` found 8.5% of the comparator's decisions against the sign of integrator 2's state, at inputs of up to 107 mV, and integrator 2's state swinging to 370 mV where tt stays within 135 mV. The noise from 5 to 16 kHz was -62.4 dBFS a bin, against -75.4 dBFS for the ideal loop on the same input. At tt 2.7% of the decisions were against inputs of up to 32 mV.

## Cause

The comparator's own waveforms in a miss at ff_hot (a copy of the deck cut to 575 periods, comparator nodes saved): x2 was -50.8 mV and steady through the decision, da led db and xa led xb (0.395 V against 0.328 V) at the first time point of regeneration, and at the next point, 0.18 ns later, xb was ahead (0.907 V against 0.517 V) and won. At ff_hot the cross-coupled pair regenerates in about 0.2 ns, and the solver took steps of 0.17 to 0.18 ns through it. The truncation-error control of ngspice divides its estimate by trtol (default 7), so it let those steps stand.

The same 300-period deck at ff_hot, read over 235 periods:

| setting | decisions against the sign of the state | CPU against the default |
|---|---|---|
| default (trtol 7, reltol 1e-3) | 43 of 235 (18%) | 1 |
| reltol 1e-4, vntol 1e-7, abstol 1e-13, chgtol 1e-15 | 0 | about 4.4 |
| trtol 1, default reltol | 0 | about 2.5 |

So the misses at ff_hot and tt were the transient's own error, not the circuit.

## Fix

The tone bench runs at trtol 1, which keeps every decision of those records and costs about 2.5 times the CPU. The CI benches keep the default: see the D8 result in doc/design_review.rst for the DC record at ff_hot at both settings, which decides whether their figures carry this error.

The tone bench has since left trtol 1 for time points forced through each decision, which every whole-modulator bench now uses (notes/comparator-decision-steps.md).
