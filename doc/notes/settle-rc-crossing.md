# settle_int1 at the low-R, low-C crossing

## Failing case

`make crossings` of commit abe2260 gave settle_int1 = 0.0551% at ss_rc_low_cold (phase 35, x2 carried -12.2 mV, 154.6 mV step), over the 0.05% row, against 0.0196% at ss_cold with nominal passives in the CI run of 598be91. The stretched rerun reproduced the chosen phase, so the figure is the circuit's.

## R and C apart

settle was run at two more corners, ss devices at 1.71 V and 0 C with R and C moved apart (`signoff sim` of commit 9d4faa6 with the corners ss_rlow_chigh_cold and ss_rhigh_clow_cold, now in sweeps/crossings.toml; extracted amplifier, other blocks schematic):

| corner | R | C | settle_int1 | phase, carried x2, step |
|---|---|---|---|---|
| ss_rhigh_clow_cold | high | low | 0.0042% | 35, -23.9 mV, 154.6 mV |
| ss_cold | nominal | nominal | 0.0196% | CI run of 598be91 |
| ss_rc_low_cold | low | low | 0.0551% | 35, -12.2 mV, 154.6 mV |
| ss_rlow_chigh_cold | low | high | 0.1355% | 34, -20.8 mV, 155.8 mV |

Low resistance is what makes it worse, and high capacitance adds to it.

## What the waveform shows

The stretched rerun at ss_rlow_chigh_cold, with x1, o1, o2 and the amplifier's inputs written out (a scratch copy of the deck with one wrdata line added), read against x1 at the end of the stretched phase:

| time into phase 1 | x1 error | amplifier input, differential | o2 common mode |
|---|---|---|---|
| 150 ns | -2.19 mV | -1.83 mV | 0.812 V |
| 250 ns | +0.22 mV | +0.03 mV | 0.825 V |
| 400 ns | -0.25 mV | -0.37 mV | 0.834 V |
| 483 ns (end of the phase) | -0.21 mV | -0.33 mV | 0.838 V |
| 700 ns | -0.10 mV | -0.22 mV | 0.844 V |
| 970 ns | 0.00 mV | -0.12 mV | 0.848 V |

The linear settling is over by about 250 ns. After it the differential input does not go to zero but follows a slow tail, while the o2 common mode is still rising by 27 mV from 200 ns to the end of the stretched phase and the o1 common mode falls by 9 mV. That is the o2 common-mode tail of the ac_operating_point and loop_operating_point rows (notes/o2-cm-tail.md), here with x1 150 mV off balance, so the two halves of the second stage sit at different levels and the common-mode drift reaches the differential output. That the tail moves the differential error is read from the two waveforms together; no run with the tail removed has been made.

## State

The tail reached x1 through the plain switches that pass o2 inside the amplifier, which lose their conduction above about 0.8 V at the slow, cold corners. With the o2 level lowered, settle at ss_rc_low_cold is 0.0016% and at ss_rlow_chigh_cold 0.0061%, read against the settled value (notes/settle-o2-level.md).
