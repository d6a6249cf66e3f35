# Resistive bench ties lowered the amplifier gains

## Failing case

The first version of benches/model/amp_phases.sp took its DC ties from benches/amp_network.inc: 1 GOhm from the returning output to each summing node, and 100 MOhm from each output to its CMFB sense node with a third resistor to the record's level. At tt and 256 kHz (extracted amplifier, `signoff sim sweeps/modulator_sweeps.toml model_parameters --corner tt`) it read a one-stage gain of 1682 (64.5 dB) and a two-stage gain of 2.85e5 (109.1 dB), the same as the 109.11 dB that amp_ac reads there. A one-stage DC loop gain of 999 would put a leak of 1.0e-3 a period on x2.

## Cause

Each tie from an output is a DC load on it. For a differential signal the sense node does not move, so every output sees its 100 MOhm tie to a fixed level, in parallel with the output resistance of the folded cascode, which is tens of MOhm. The 1 GOhm feedback tie adds to it on o1.

## Fix

The ties are controlled sources now. Each summing node is tied through 100 MOhm to half its returning output, and each sense node through 100 MOhm to a copy of its outputs' common mode, both offset to the record, so no tie draws current from an amplifier output. The plates that float in a phase are tied in that phase only. At the same corner and setting the gains are 3759 (71.5 dB) and 4.71e5 (113.5 dB), the feedback factors 0.594 and 0.902 are unchanged to 0.1%, and so are the margins (84.2 and 59.4 deg).

benches/amp_network.inc, which amp_ac and amp_loop include, still has the resistive ties, so gain_two_stage reads about 4 dB under the amplifier's own gain at tt. The row is met either way, and those benches were not changed here.
