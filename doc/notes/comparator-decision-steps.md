# Decisions against x2 in the whole-modulator records

## Failing case

Every whole-modulator record now prints its comparator decisions against the sign of x2 by more than 1 mV (`decisions_against_x2`) and the largest |x2| of any decision against it (`against_x2_max_mv`). x2 is read at the input pair's gates where cclk rises and bit where cclk falls at the end of phase 1, and bit is high for a positive x2, as in decisions 0 to 7 of the comparator bench. Without the comparator noise the gates carry x2 itself. At the benches' own tolerances (trtol 7, damped trapezoidal rule, 50 ns step cap) the records gave these counts, with no comparator noise and the amplifier extracted:

| bench, corner | decisions | against by more than 1 mV | largest |x2| against |
|---|---|---|---|
| mod_dc, tt | 293 | 26 (28 in all) | 8.07 mV |
| mod_dc, ff_hot | 293 | 3 (5 in all) | 27.1 mV |
| mod_dc, ss_cold | 293 | 14 (15 in all) | 4.28 mV |
| mod_ramp, tt | 413 | 39 (41 in all) | 8.71 mV |
| mod_dc_fast, ss_cold | 294 | 0 | 0.46 mV |
| offset, tt, no mismatch | 293 | 25 (26 in all) | 11.8 mV |
| wakeup, tt, both starts | 33 each | 3 each | 4.9 and 6.3 mV |

x2 was steady from 1 ns before cclk rose to 3 ns after it, and the time step across cclk rising was 0.20 to 0.45 ns at tt and 0.16 to 0.37 ns at ff_hot, against a regeneration time of about 0.2 ns at ff_hot. The solver stepped across the StrongARM's regeneration and let the wrong side win, as in notes/comparator-step-control.md. These records are the CI decks of commit d0b5be9 with x2 and cclk saved (`signoff sim signoff/modulator.toml BENCH --corner C`, offset with `--samples 0`).

## Timing of the decision

cclk rises 10.8 to 11.3 ns after the clk crossing at ff_hot, 12.1 to 12.9 ns at tt and 15.5 to 16.1 ns at ss_cold (mod_dc records above and a 30-period mod_dc at ss_cold), and bit has changed 0.7 to 1.2 ns, 1.3 to 3.2 ns and 2.3 to 3.0 ns after it. The clk pin crosses half the supply about 1 ns after its PULSE starts, so measured from the PULSE start the decisions begin at 11.8 ns (ff_hot) and 17.1 ns (ss_cold). The comparator bench's 100 uV decision at ss_cold takes 4.1 ns (decision_time), which puts a slow, near-balanced decision at ss_cold at about 21 ns.

## Two ways to cap the step

Both were run on the same record, mod_dc at tt over 300 periods, and on a check at ff_hot. CPU is user plus system time of one `signoff sim` on one thread, with three other single-thread simulations on the machine.

| step control | mod_dc tt: CPU | against by > 1 mV | largest against | mod_dc ff_hot: CPU | against by > 1 mV |
|---|---|---|---|---|---|
| default (trtol 7) | 501 s | 26 | 8.07 mV | 513 s | 3 |
| trtol 1 over the whole record | 1,145 s | 0 | 0.24 mV | not run | |
| forced corners every 0.25 ns, 11 to 21 ns | 668 s | 0 | 0.11 mV | not run | |
| forced corners every 0.4 ns, 11 to 27 ns | 678 s | 0 | 0 | 745 s | 5 (3.28 mV) |
| chosen: 0.25 ns to 16 ns, 0.4 ns to 22.4 ns, with comparator noise | 633 s | 0 | 0 | 637 s | 0 (largest 0.25 mV) |

The forced corners come from a bench-only PWL source that drives only a resistor to ground and repeats every period (`r=0`) from the start of the clk PULSE. ngspice stops at every corner, restarts at a tenth of the gap to the next one and then lets the step double at most, so about five points fall in each gap and no step is longer than about half the spacing. The points cost less than the record's other points, because the circuit is quiet around them: the 0.25 ns grid added 80% to the time points of the tt record and 33% to its CPU. A spacing of 0.4 ns (steps up to about 0.16 ns) kept tt right but not ff_hot, where the regeneration is fastest, so the chosen grid is 0.25 ns apart from 11 to 16 ns, where ff_hot and most tt decisions fall, and 0.4 ns apart from 16 to 22.4 ns, where only the slower ss_cold decisions are.

trtol 1 also gets every decision right, but costs 2.3 times the CPU of the whole record, because it shortens every step that the truncation error limits, not only those through the decision.

## Fix

benches/decision_steps.inc holds the grid and the comparator noise (notes/comparator-balance-noise.md). It is included by benches/modulator_sources.inc, so every whole-modulator bench has it (mod_ramp, mod_dc, mod_dc_fast, offset, wakeup, power, powerdown, overrange and tone), and by hold_release.sp and dac_charge.sp, which build their own sources around the same clock. In powerdown the clock never starts, so the grid never runs either. The tone bench drops its trtol 1 for the grid. No bench is left on another step control.

The rows decisions_ramp, decisions_dc, decisions_dc_fast, decisions_offset, decisions_offset_cold and decisions_wakeup hold the count at zero at every corner that each bench runs.

## After the fix

Each bench once, with the chosen grid and the comparator noise (commit 721f422, `signoff sim signoff/modulator.toml BENCH --corner C`, offset with `--samples 0`, amplifier extracted, the other blocks schematic). x2 is read at the input pair's gates, so it includes the noise draw.

| bench, corner | against by more than 1 mV | largest |x2| against | bit reads off the rails | main figure, before and after |
|---|---|---|---|---|---|
| mod_dc, tt | 0 | 0 | 0 | dc_error_pct 0.0122 and 0.0000 |
| mod_dc, ff_hot | 0 | 0.25 mV | 0 | dc_error_pct 0.0000 and 0.0000 |
| mod_dc, ss_cold | 0 | 0 | 0 | dc_error_pct 0.0000 and 0.0122 |
| mod_ramp, tt | 0 | 0 | 0 | ramp_error_pct 0.0304 and 0.0214 |
| mod_dc_fast, ss_cold | 0 | 0 | 0 | dc_error_pct 0.0000 and 0.0000 |
| offset, tt, no mismatch | 0 | 0 | 0 | offset_mv 0.000 and 0.000, alternation_index 0 and 0 |
| wakeup, tt, both starts | 0 | 0 | 0 | t_wake_us 35.156 and 35.156 |
| hold_release, ss_cold | not read | | | every count 0 before and after; dac_error_max_mv 2.50 and 0.04 |
| dac_charge, tt | not read | | | dac_overlap_ns 0 and 0; q_refp_change_pc 0.979 and 0.985 |

The DC figures move within the 0.022 to 0.024% spread of the sinc-squared windows (D5). The DAC error that hold_release reads at the end of phase 1 falls from 2.5 mV to 0.04 mV, because the DAC settles right after the decision, inside the forced steps.

## CPU

User plus system seconds of one `signoff sim` of each bench that changed, on one thread beside up to three other simulations, before (commit d0b5be9 with x2 and cclk saved) and after (commit 721f422):

| bench, corner | before | after | change |
|---|---|---|---|
| mod_dc, tt | 501 s | 633 s | +26% |
| mod_dc, ff_hot | 513 s | 637 s | +24% |
| mod_dc, ss_cold | 448 s | 620 s | +38% |
| mod_ramp, tt | 645 s | 864 s | +34% |
| mod_dc_fast, ss_cold | 498 s | 593 s | +19% |
| offset, tt, no mismatch | 469 s | 690 s | +47% |
| wakeup, tt | 119 s | 176 s | +48% |
| hold_release, ss_cold | 186 s | 306 s | +65% |
| dac_charge, tt | 69 s | 96 s | +38% |

The grid adds about 180 time points to every period whatever the bench, so a bench with cheap periods (zero input, short records, eight restarts in hold_release) grows the most. Scaled to the runs of one CI (mod_dc at three corners, offset at nine runs, wakeup and dac_charge at three corners, each run growing by what its bench grew above), the increase is about 3,000 s, of which the nine offset runs take about 2,000 s, against about 200 s of headroom in the budget of 12,000 s. On mod_dc at tt the grid adds 132 s where trtol 1 adds 644 s, but it does not fit the budget by itself. A cap of 100 ns instead of 50 ns on the same mod_dc record at tt gave the same figures (dc_error_pct 0.0000, no decision against) in 595 s instead of 633 s, a 6% saving that would need the other benches' figures shown unmoved before it is taken.
