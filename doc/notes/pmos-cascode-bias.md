# PMOS cascode bias

The PMOS cascodes M7 of the first stage take their gate from vbpc, which the diode MPP sets from one ibn unit through MNP. MPP was drawn at L=4 W=0.5. At that size it needs 1.57 to 1.79 V of source-gate voltage for the unit current, with a Vdsat of 0.51 to 0.80 V, so at the doubled current of the 1.024 MHz setting MNP was pushed into triode at every corner and vbpc fell to 0.06 V (ss_cold), 0.08 V (tt) and 0.10 V (ff_hot). vbpc was then set by MNP's triode resistance, not by MPP, and the top node of each cascode sat wherever M7's own threshold put it.

Note that the models still kept M6 and M7 saturated with the old diode. At ss_cold and 1.024 MHz M6 had 0.44 V across it against a Vdsat of 0.19 V, because M7's source-gate voltage there is 1.21 V (high threshold plus 0.44 V of body bias). The fault was the undefined bias and MNP in triode, and not a lost cascode.

## Fix

MPP is now L=4 W=1.5. We sized it in a replica of the bias path (MBN and MBP diodes fed with the unit current measured in amp_ac, MNP, MPP, M6 and M7 into o1 held at its transient level), then checked it in the full deck. The wider diode puts MNP into saturation at every corner and setting, and leaves M6 more than 0.1 V above its Vdsat. Moving vbpc further up would give M7 more headroom, which it does not need, and would take it from M6 at ss_cold.

## Operating point

Schematic, scratch copy of the amp_ac deck (two-stage, phase 1) with vbpc and the device Vdsat printed after the transient and the DC solution, which agree within 2 mV on these nodes. Volts.

| corner, clock | MPP | vbpc | MNP Vds / Vdsat | M6 Vsd / Vdsat | M7 Vsd / Vdsat |
|---|---|---|---|---|---|
| ss_cold, 256 kHz | W=0.5 | 0.139 | 0.139 / 0.106 | 0.412 / 0.141 | 0.641 / 0.089 |
| ss_cold, 1.024 MHz | W=0.5 | 0.061 | 0.061 / 0.141 | 0.441 / 0.190 | 0.580 / 0.115 |
| tt, 256 kHz | W=0.5 | 0.204 | 0.204 / 0.123 | 0.475 / 0.161 | 0.694 / 0.100 |
| tt, 1.024 MHz | W=0.5 | 0.082 | 0.082 / 0.166 | 0.536 / 0.218 | 0.598 / 0.130 |
| ff_hot, 256 kHz | W=0.5 | 0.243 | 0.243 / 0.162 | 0.596 / 0.200 | 0.701 / 0.122 |
| ff_hot, 1.024 MHz | W=0.5 | 0.104 | 0.104 / 0.218 | 0.664 / 0.272 | 0.592 / 0.159 |
| ss_cold, 256 kHz | W=1.5 | 0.322 | 0.322 / 0.106 | 0.262 / 0.141 | 0.791 / 0.088 |
| ss_cold, 1.024 MHz | W=1.5 | 0.179 | 0.179 / 0.141 | 0.344 / 0.190 | 0.677 / 0.114 |
| tt, 256 kHz | W=1.5 | 0.418 | 0.418 / 0.123 | 0.301 / 0.161 | 0.869 / 0.099 |
| tt, 1.024 MHz | W=1.5 | 0.252 | 0.252 / 0.166 | 0.397 / 0.218 | 0.737 / 0.129 |
| ff_hot, 256 kHz | W=1.5 | 0.517 | 0.517 / 0.162 | 0.373 / 0.200 | 0.924 / 0.120 |
| ff_hot, 1.024 MHz | W=1.5 | 0.311 | 0.311 / 0.218 | 0.494 / 0.271 | 0.762 / 0.157 |

The tightest margins are now M6 at ss_cold and 256 kHz (0.12 V, 0.27 V before) and MNP at ss_cold and 1.024 MHz (0.04 V). The 1.71 V supply at ss_cold leaves no room to widen both, because M7 alone takes 1.13 to 1.21 V there.

## Runs

| bench, corner | figure | MPP W=0.5 | MPP W=1.5 | source |
|---|---|---|---|---|
| amp_alone (`signoff run signoff/amp.toml`) | pm_two_stage, tt / ss_cold / ff_hot | 60.9 / 61.4 / 61.4 deg | 60.6 / 61.1 / 61.1 deg | extracted |
| amp_ac, ss_cold | gain_two_stage, pm at 256 kHz | 109.97 dB, 61.3 deg | 109.70 dB, 61.0 deg | extracted |
| amp_ac, ss_cold | op_error at 256 kHz / 1.024 MHz | 2.2 / 8.5 mV | 2.3 / 8.2 mV | extracted |
| amp_ac, ss_cold | tail_vsd_v, sum_min_v | 0.498, 0.210 V | 0.498, 0.210 V | extracted |
| amp_ac, tt | gain_two_stage, pm at 256 kHz | 109.32 dB, 60.5 deg | 109.11 dB, 60.2 deg | extracted |
| amp_ac, tt | op_error at 256 kHz / 1.024 MHz | 2.3 / 6.9 mV | 2.3 / 6.9 mV | extracted |
| amp_ac, tt | tail_vsd_v, sum_min_v | 0.652, 0.248 V | 0.652, 0.244 V | extracted |
| amp_ac, ff_hot | gain_two_stage, pm at 256 kHz | 106.75 dB, 61.0 deg | 106.56 dB, 60.8 deg | extracted |
| amp_ac, ff_hot | op_error at 256 kHz / 1.024 MHz | 1.1 / 84.8 mV | 1.1 / 5.0 mV | extracted |
| amp_ac, ff_hot | tail_vsd_v, sum_min_v | 0.843, 0.279 V | 0.843, 0.280 V | extracted |
| amp_loop, ss_cold | pm two-stage / one-stage / cm first / cm second | 61.3 / 84.6 / 82.1 / 99.0 deg | 61.0 / 84.5 / 82.1 / 99.0 deg | extracted |
| amp_loop, ss_cold | op_error, worst | 10.7 mV | 10.7 mV | extracted |
| amp_loop, ff_hot | pm two-stage / one-stage / cm first / cm second | not run | 60.8 / 83.9 / 83.5 / 95.3 deg | extracted |
| amp_loop, ff_hot | op_error, worst | not run | 5.0 mV | extracted |
| amp_ac, ss_cold | gain_two_stage, pm at 256 kHz | 109.93 dB, 68.1 deg | 109.70 dB, 66.5 deg | schematic |
| amp_ac, tt | gain_two_stage, pm at 256 kHz | 109.28 dB, 67.3 deg | 109.07 dB, 67.0 deg | schematic |

The amp_alone row gives SIGNOFF PASS with DRC and LVS. The W=0.5 extracted amp_alone figures are those of notes/layout-coupling.md, and every other figure comes from `signoff sim signoff/modulator.toml amp_ac` or `amp_loop` at the corner shown (run folders build/signoff/base_ac_*, base_loop_*, mpp_ac_* and mpp_loop_* for extracted, base_ac_sch_* and mpp_ac_sch_* for schematic).

At ff_hot the DC solution of amp_ac is not reliable with either diode. The 84.8 mV at 1.024 MHz with the old diode, and on the schematic 14.2 mV at 1.024 MHz with the old diode and 82.8 mV at 256 kHz with the new one, appear to be wrong states, reached by dynamic gmin stepping, and the gain of the same pass then reads -44 to -55 dB. The new diode's 5.0 mV on the extracted amplifier should therefore not be read as a fix of that state. The 1.024 MHz op errors at ss_cold and tt are the o2 common-mode tail of notes/o2-cm-tail.md.
