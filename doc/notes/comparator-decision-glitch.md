# bit flipped ahead of the decision and came back with it

The comparator holds each decision in a NAND set-reset latch (q, qb), and bit follows qb through an inverter. Between decisions set and clr are held low by winb, so the latch inputs sb and rb sit at the rail and nothing drives q or qb. The StrongARM stays in reset until cclk rises with p1d, about 12.6 ns after the rising clk edge at tt, and bit may change once after that.

The post scripts now also count the periods in which bit changes more than once in one decision window (figure bit_glitches, held at zero for the offset samples by the row bit_one_change). Offset mismatch sample 3 at tt (`signoff sim signoff/modulator.toml offset --corner tt --samples 3`, amplifier extracted, every other block from its schematic) had such periods. In 7 of its 300 periods bit changed at 11.4 to 11.5 ns after the rising clk crossing and changed back at 13.2 to 13.5 ns, a 2 ns pulse that moved both DAC nodes. One further period had a single change at 11.54 ns, in the direction the decision took. All eight lie before cclk rises.

## Cause

A copy of that record's deck cut to end at 125.12 us, with the comparator's inner nodes saved, shows the first of these periods (rising clk edge at 125.0479 us) at the same instant. It ran in 36 s of CPU. In the single time step from 10.90 to 11.61 ns after the edge, q fell from 1.80 V to 0.14 V and qb rose from 0 to 1.30 V. In that step, and the one before it, set, clr, win, cclk, xa and xb all stayed at 0 and sb and rb stayed within 45 mV of the rail. The only thing that moved was the end of the p1 edge (p1 from 1.64 V to 1.85 V) in the integrators, which has no path to the latch. When cclk rose, the StrongARM resolved x2 (84 mV, xb high) in under 1 ns. The decision set the latch back at about 13.3 ns, so bit went low at 11.4 ns and high again at 13.5 ns.

So the detection is not at fault. It never fired on a partial state, and the DAC nodes moved only after bit had. The idle latch was carried into its other state by the solver in one step of 0.7 ns, which is the flip of notes/comparator-edge-glitch.md at a different point of the period. Small changes to the cut deck remove it:

| change to the cut deck | bit near 125.059 us |
|---|---|
| none | falls at 11.44 ns, rises at 13.47 ns |
| a breakpoint at 125.0585 us from an unconnected source | one change of bit, none in this period |
| ideal 10 fF capacitors on q and qb | one change of bit, none in this period |

The breakpoint changes only the time steps, so the flip belongs to the integration and not to the circuit.

## Fix

q and qb each get an 11 fF MIM capacitor (cap_mim_m3_1, 2.24 um square) to vssd. The latch nodes had only their gates, junctions and 1 fF of wire. With about 11 fF more on each node, a long time step has to move more charge to carry the held state across. The capacitors slow the decision at 100 uV by 0.16 ns at ff_hot to 0.41 ns at ss_cold, which leaves 0.9 ns under the 5 ns of decision_time.

Any change to the deck moves every time step, so a single record that passes cannot show that the capacitors prevent the flip. The count in the post scripts stays, and it shows a pair of changes in one window wherever it appears.

## Runs

Comparator bench (schematic), after the change:

| corner | decision_100uv_ns | decision_1mv_ns | window_min_ns | wrong_decisions | late_changes | edge_glitches |
|---|---|---|---|---|---|---|
| ss_cold | 4.10 | 3.75 | 7.96 | 0 | 0 | 0 |
| tt | 2.56 | 2.31 | 6.53 | 0 | 0 | 0 |
| ff_hot | 1.95 | 1.82 | 5.85 | 0 | 0 | 0 |

Before the change the same bench gave 3.69, 2.31 and 1.79 ns at 100 uV (notes/comparator-edge-glitch.md).

Whole-modulator records after the change, amplifier extracted, other blocks from their schematics, 300 periods. None had a period with two changes.

| run | corner | post figures | windows with two changes | earliest change after the clk edge |
|---|---|---|---|---|
| offset, nominal | tt | offset_mv 0.098, offset_error_pct 0.012, alternation_index 0 | 0 | 13.36 ns |
| offset, sample 1 | tt | offset_mv -2.44, offset_error_pct 0.305, alternation_index 0 | 0 | 13.19 ns |
| offset, sample 2 | tt | offset_mv -4.88, offset_error_pct 0.610, alternation_index 0 | 0 | 13.16 ns |
| offset, sample 3 | tt | offset_mv -1.37, offset_error_pct 0.171, alternation_index 0 | 0 | 13.61 ns |
| mod_dc | ss_cold | average 0.375, input_fs 0.375, dc_error_pct 7.7e-8 | 0 | 17.51 ns |
| mod_dc | ff_hot | average 0.37524, input_fs 0.375, dc_error_pct 0.0244 | 0 | 11.45 ns |

The offset rows read function_mismatch 0.61 % FS, offset_sigma 1.80 mV over the three samples and reset_alternation 0. Before the change sample 3 had eight changes of bit ahead of cclk. After it no record at tt has a change earlier than 13.16 ns, so no flip ahead of cclk is hidden in a single change either. At ff_hot cclk rises about 10.9 ns after the edge. A copy of the ff_hot deck cut to end at 390.70 us shows the change at 11.57 ns after cclk (10.82 ns) and clr (11.15 ns), so it is a decision.

With the latch capacitors in and the amplifier's MPP not yet widened, offset samples 4 and 8 at tt (`signoff sim signoff/modulator.toml offset --corner tt --samples 8`, build/signoff/pre_offset) each had one period with two changes, both at the rising clk edge at 488.329 us: bit rose inside the 0.7 ns step in which clk went from 0 to 0.63 V and fell back with the decision 13.3 ns later. notes/trap-ringing-latch.md met a change at the same instant in two unrelated records, so the flip keeps following that edge of the time grid. After MPP was widened, the same command (build/signoff/pre_offset2) gave bit_glitches 0 in the nominal record and in all eight samples. The row bit_one_change holds that count at zero, and the flip has not been removed at its cause.
