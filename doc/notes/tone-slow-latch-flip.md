# One decision against x2 in the 256 kHz tone record: the idle latch flipped in a long step

The first run of the 256 kHz tone record to its end (`signoff sim sweeps/modulator_sweeps.toml tone_slow --corner ss_cold -j 1`, commit 88be9d7, amplifier extracted, other blocks from their schematics, forced decision steps and the seeded comparator noise in) read no bit off the rails, but 1 of its 4,115 decisions went against the sign of x2 plus the noise draw: at t = 6.70319 ms x2 was -7.33 mV at the input pair's gates.

## What the record shows

Read from the saved bitstream.txt and states.txt of that run:

- cclk rose at 6.7031889 ms. bit had been low from the period before, and over the forced steps, which ran for the 5.6 ns after cclk, it stayed within 0.1 mV of ground, as a decision towards 0 leaves it.
- After the forced steps the solver's steps grew to 12 to 48 ns. bit rose from 0 V to 1.70 V inside the single step from 6.7033137 to 6.7033396 ms (25.9 ns long), 150.7 ns after cclk rose. In that step p1, p2, p1d, p2d and cclk were all at their rails, no edge of those clocks lies within 100 ns of it, and x2 had moved by under 1.5 mV in the 90 ns before it.
- Every other one of the 2,423 changes of bit in the record came 2.1 to 4.1 ns after cclk rose. The comparator accepts a decision only in a window of about 8 ns after cclk at ss_cold (notes/comparator-late-bit.md), so a change at 150 ns did not pass through the window: the set-reset latch that holds bit was carried into its other state by the solver, as in notes/comparator-decision-glitch.md, here in the middle of phase 1 and not at a clk edge.
- x2's common mode (0.655 V) and size (the tenth percentile of |x2| in the record) were ordinary at that decision.

The comparator's inner nodes (q, qb, set, clr) were not saved in this record, so the step in which the latch moved has not been seen from inside. A rerun of the record with them saved takes about 2 h 46 min of one core and has not been made.

## State

Not fixed. The post scripts count it (decisions_against_x2 = 1, against_x2_max_mv = 7.33), and the item stays in signoff/pending (tone-slow-latch-flip). The 11 fF on q and qb did not prevent it in a 26 ns step. Ways to go on, none run yet: rerun the record with the latch's nodes saved, to see what moves inside that step (a cut deck cannot reach the same state without the 6.7 ms before it); then cap the time step through the rest of phase 1, as the forced steps do through the decision, and measure what that costs in the CI records.
