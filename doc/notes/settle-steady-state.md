# Integrator 1 settled worse in steady state than after reset

settle_int1 was read on the first phase 1 after a short reset, where o1 and the floating Miller plate carry nothing. At ss_cold and 1.024 MHz with a 0.75 V input, stretching a later phase 1 instead gave 113, 106, 77 and 49 uV for the second, third, fifth and seventh phase, against 55 uV for the first (schematic). 113 uV is 0.073% of the 156 mV largest step. In phase 2 o1 drives x2, and the Miller capacitor's floating plate follows o1, so when phase 1 joins that plate to o2 it carries x2 and the amplifier has to pull o1 back across the full x2 swing before the step can settle.

Fix: o1p and o1n are joined in each non-overlap gap by two series NMOS switches (gates p1b and p2b), so the floating plate reaches o2 at o2's own level and phase 1 starts from the state that the previous phase 1 left. The settle bench now measures in steady state. It runs the 24-period reset and 40 periods at 1.024 MHz, picks the phase 1 after the sixteenth in which the bit changes with the largest product of step and carried x2, and runs the record again with that phase stretched. At ss_cold it picked the 34th phase 1 (a 155.9 mV step with the bit changing to low, x2 at -8.9 mV) and gave 0.045% (schematic, with the CMFB changes of notes/o2-common-mode.md). The bench was not run on the circuit without the equalising switches, so we have no steady-state figure from this bench to set against it.
