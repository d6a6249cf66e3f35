# The first running period stepped the common modes

At ff_hot the wake-up took 39.06 us, sample 3 after rst fell, with the next sample at 42.97 us, so no period of margin was left. The hold preset itself was accurate, but the first period after hold stepped the o1 common mode up by about 4 mV and the o2 common mode down by about 24 mV, and the refresh then took the error out by half a period. Eight mismatch samples at ff_hot gave 27.3 to 42.97 us.

## Cause

In hold each output was clamped to its reference (o1 to vcm1ref, o2 to vcm2ref) and each CMFB node to its bias line (cm1s to ibn, cm2s to ibp). At those levels the stages' own currents do not balance, so two things went wrong at once:

- The difference current ran through the output clamps into the replica references and dragged them, so the sense capacitors were charged across the wrong levels.
- When hold fell, each CMFB node had to move to the level at which its stage balances. It is joined to its output by the sense capacitors and loaded by the gates of the fold sinks (cm1s) or of the M8 loads (cm2s), so the output moved by about twice that step and the sense capacitors lost the difference.

Both are errors of the charge on the sense capacitors, which only the refresh removes, half of it a period. The first-stage error then reached o2 through the second stage's gates, which take o1 in phase 1, at a gain of about -5 (notes/o2-cm-tail.md).

A scratch copy of the wakeup deck (ff_hot, sense capacitors started at 0 V, commit d0b5be9, amplifier extracted) showed the levels. The o1 and o2 figures are read at the falling clk edges.

| node | in hold | running |
|---|---|---|
| vcm1ref | 591.5 mV | 588.8 mV |
| vcm2ref | 710.5 mV | 723.2 mV |
| cm1s | 643.5 mV (ibn) | 646.5 mV |
| cm2s | 776.6 mV (ibp) | 764.5 mV |
| o1 common mode, first sample after hold | | 597.5 mV, settled 593.5 mV |
| o2 common mode, first sample after hold | | 684.3 mV, settled 708.5 mV |

A preset can only be exact if it knows the balance levels, which change with corner and mismatch, so we did not try to trim the preset levels.

## Fix

The preset now ends early in reset and the common-mode loops settle by refresh while the integrators are still held. A new cell, presetgen, drives the amplifier's hold pins. pd sets it, and it clears at the second falling clk edge after pd falls (two copies of the clkgen hold flip-flop in a chain). From then on the loops run at their running levels for the rest of reset. To keep the amplifier out of open loop in that time, integrator 1 joins o2p to o2n and integrator 2 joins o1p to o1n while hold is high, so the differential mode stays shorted while the common mode is free. A reset by rst alone no longer presets the loops, which are already settled then.

The preset still does its job through power-down and the first two periods. With the sense capacitors started at vdda, the charge they push into ibn and ibp holds vcm2ref 108 mV high one period after pd falls at ss_cold, and it is settled a period later (scratch copy of the wakeup deck, commit 30f81b5, extracted amplifier). A first version that released the preset at the first falling clk edge (commit 30f81b5) therefore gave 49 mV on the o2 common mode at the first valid sample (wakeup at ss_cold, start at vdda, reset of four periods, extracted amplifier).

The joining switches were first transmission gates of the tgate cell. Their junctions on o1 and o2 raised amp_ac's operating-point error at ss_cold and 1.024 MHz from 8.93 mV (commit d0b5be9) to 10.74 mV (commit 032c71e), both on the extracted amplifier. With a W=1 NMOS in their place it is 8.97 mV, and the wake-up figures below are the same as with the gates.

Reset is now five periods at 256 kHz instead of six. With the release at the second edge the loops get four periods before hold falls, and at ss_cold, where the refresh takes out about 45% of the error a period, the o2 common mode is within 4.1 mV at the first valid sample. The sequencer's count at 1.024 MHz (24 periods) is left as it is, and so are the other benches, which keep six periods at 256 kHz.

## Results
Every figure below is from `signoff sim signoff/modulator.toml` on commit c6edca1 with the extracted amplifier and schematic netlists of the other blocks. The range covers both sense-capacitor starts, and the errors are those at the first valid sample against the settled levels.

| run | t_wake | t_next | o1 common-mode error | o2 common-mode error | CPU |
|---|---|---|---|---|---|
| wakeup, tt | 23.44 us | 27.34 us | -0.07 to -0.06 mV | 1.7 to 2.3 mV | 92 s |
| wakeup, ss_cold | 23.44 us | 27.34 us | -0.28 to -0.27 mV | 3.1 to 4.1 mV | 86 s |
| wakeup, ff_hot | 23.44 us | 27.34 us | 0.83 to 0.99 mV | -3.6 to -2.1 mV | 107 s |
| wakeup_mismatch, ff_hot, 8 samples | 23.44 us in every sample | 27.34 us | -0.85 to 1.47 mV | -4.4 to 3.1 mV | 447 s in all |

Before the fix (commit d0b5be9, 40-period record, reset of six periods) wakeup gave 39.06 us at ff_hot and 27.34 us at ss_cold and took 155 s and 152 s of CPU. The shorter record of 24 periods saves about 60 s a corner, and the mismatch bench adds about 56 s a sample.

The operating-point rows of the AC benches do not share this cause, since amp_ac and amp_loop release the amplifier and integrators with their own hold and measure a settled transient. On commit c6edca1 at ss_cold, amp_ac gives 8.97 mV (1.024 MHz, two-stage) and amp_loop 10.32 mV (1.024 MHz, one-stage), against 8.93 mV for amp_ac on d0b5be9, so both rows stay open (notes/o2-cm-tail.md).
