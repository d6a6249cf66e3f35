# Integrator 1 followed the o2 common-mode tail at ss_cold

## Failing case

Read against the value it settles to, integrator 1 missed its 0.05% at ss_cold. The settle bench holds the chosen phase 1 for eight periods and compares x1 1 ns before p1 falls with x1 at the end of the hold. At ss_cold it picked phase 65 (a 155.9 mV step with the bit changing to low, x1 ending at 157.6 mV) and gave 0.0677%. The same bench gave 0.116% at the ss_rc_low_cold crossing. The old reading, against x1 half a period after the phase end, had given 0.0196% and 0.0551% there (the CI run of f81d8a5 and `make crossings` of abe2260).

## Cause

In a scratch rerun of that phase with the nodes written out, the linear settling is over about 250 ns into the phase. After it the amplifier's differential input holds -116 uV at the end of the phase and decays with a time constant of about 0.45 us, and x1 follows it by 104 uV. The o2 common mode rises by 17 mV over the same time. This is the common-mode tail of notes/o2-cm-tail.md, left by the slew of the class-A second stage at the start of each large step.

The tail reached x1 through the plain transmission gates inside the amplifier that pass o2, the Miller switch (W=4) and the CMFB2 refresh switch (W=0.42). The o2 level was 0.81 V at ss_cold, so with x1 at 157 mV o2p settled at 0.89 V. At ss_cold and 1.71 V of gate drive a W=4 plain gate is 1.34 kOhm at 0.73 V, 3.2 kOhm at 0.80 V and 17.5 kOhm at 0.89 V (scratch DC sweep). The switches on the high side of x1 were therefore far apart from those on the low side, and their resistance moved steeply as the common mode drifted, so the two halves of the loop answered the tail differently.

## What was tried

Every row is `signoff sim signoff/modulator.toml settle --corner ss_cold` with the amplifier extracted and the other blocks schematic, and the margin is `signoff sim signoff/amp.toml amp_alone --corner ff_hot` (59.9 deg as built).

| change | settle_int1 | pm_two_stage, amp alone |
|---|---|---|
| as built | 0.0677% | 59.9 deg |
| fold sinks, MBN and MNP at L=2 (faster CMFB1) | 0.131% | 60.3 deg |
| CMFB1 sense and refresh capacitors 300 fF | 0.0845% | 57.5 deg |
| M5R and its copies at W=2.2 (second stage 1.5 times) | 0.0216% | 77.0 deg |
| a fourth M5 unit a side | 0.0319% | 73.2 deg |
| a fourth M5 and M8 unit a side | 0.156% | 71.2 deg |
| the same with Cc at 2.5 pF | 0.0807% | 65.7 deg |
| Miller switch low-threshold (4 and 6 um) | 0.0319% | 59.5 deg |
| Miller and CMFB2 refresh switches low-threshold | 0.0146% | 59.4 deg |
| MR2 and its copies at W=4 (o2 level lowered) | 0.0047% | 59.4 deg |

A faster first-stage common-mode loop made it worse. The second-stage currents helped only while they let o2 fall (CMFB2 then holds cm2s below ibp, which moves o2 down). With M8 scaled as well o2 stayed at 0.81 V and the error grew. Low-threshold switches took most of the error away at the old level, which points at the switches.

## Fix

MR2 and its three hold copies are W=4 instead of W=2, which lowers vcm2ref, and so the o2 level, by about 80 mV. o2 now sits at 0.73 V at ss_cold at 1.024 MHz, with o2p at 0.81 V at this step, in line with the 0.65 V that the output switches were planned for. The o2 common-mode tail is unchanged (it still rises 18 mV after the phase end), but x1 now ends the phase 7.4 uV from its settled value, against 104 uV before. No device was added and the current is unchanged.

| corner | settle_int1 | phase, step |
|---|---|---|
| ss_cold | 0.0047% | 33, 155.9 mV |
| tt | 0.0153% | 66, 155.3 mV |
| ff_hot | 0.0120% | 65, 154.6 mV |
| ss_rc_low_cold | 0.0016% | 65, 154.6 mV |
| ss_rlow_chigh_cold | 0.0061% | 33, 155.9 mV |

These are `signoff sim` runs of the settle bench on the fixed circuit (extracted amplifier). In mod_dc_high o2 now spans 0.288 to 1.006 V at ss_cold and 0.261 to 0.932 V at ff_hot, inside the tgate_out band, and amp_loop at ss_cold gives 59.5 deg of two-stage margin. The whole CI run named in the README gives the figures at every corner.
