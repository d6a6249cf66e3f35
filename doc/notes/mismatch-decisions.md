# Decisions against the fitted threshold under mismatch

## Failing case

Under mismatch the comparator has an offset of its own, so the offset and wakeup_mismatch records count their decisions against x2 less a threshold fitted to each record (lightshare.bitstream.fitted_threshold), by more than 1 mV. In the CI run of commit 86ac638 (offset at tt, eight samples, extracted amplifier, other blocks schematic) sample 4 keeps one such decision, 2.60 mV below its fitted threshold of +13.21 mV with bit high, and sample 8 one, 1.45 mV above its -6.22 mV with bit low; the other six samples have none. The question was whether these are the solver stepping over a regeneration, as in the nominal records before the forced steps (notes/comparator-decision-steps.md), or the comparator itself.

## Attempt 1: the same samples at trtol 1

The eight offset samples were run again at tt with trtol 1 over the whole record beside the forced steps (`signoff sim signoff/modulator.toml offset --corner tt --samples 8` in a copy of the project at 86ac638 with `trtol=1` added to the options of benches/modulator_sources.inc; the same seeds, since each sample's offset is within 0.08 mV of the CI run's):

| sample | threshold, CI run | against, CI run | threshold, trtol 1 | against, trtol 1 |
|---|---|---|---|---|
| 4 | +13.21 mV | 1 (2.60 mV) | +11.22 mV | none |
| 8 | -6.22 mV | 1 (1.45 mV) | -4.06 mV | 2 (2.32 and 1.37 mV) |
| others | -16.7 to +7.5 mV | none | -17.1 to +8.1 mV | none |

offset_sigma was 3.562 mV against 3.563 mV, and function_mismatch 0.647% FS against 0.659% FS.

Tighter step control removed sample 4's decision and left sample 8 with two, so these are not the solver's misses alone. Read by listing the decisions nearest the fitted threshold in each record (x2 at the input pair's gates less the threshold, with the bit, the previous bit and the x2 common mode): in the three records that keep a decision against (samples 4 and 8 of the CI run, sample 8 at trtol 1), decisions of both signs lie mixed over a band of about 1.5 to 3 mV around the fitted level, while in sample 4 at trtol 1 they part cleanly there, the nearest 0.31 mV on either side (in sample 8 at trtol 1, bit high at -0.30 mV and bit low at +0.49, +1.37 and +2.32 mV), with either previous bit, and the two against in sample 8 at trtol 1 sit at x2 common modes of 616.0 and 616.4 mV, among those of the decisions around them (615.9 to 618.4 mV). The fitted threshold itself moved by 2.0 and 2.2 mV between the two runs. Reading x2 at 1 ns before cclk rises, or 0.5 to 3 ns after it, in place of at the edge, gives the same counts against a threshold fitted to each reading, with the worst miss within 0.3 mV of the table's (a script over the same records), so the input is steady through the decision and what moves lies inside the comparator or in the solver's resolution of it. Under mismatch the comparator's threshold is not one static level within the 1 mV margin of the count: it moves from decision to decision by a few mV, and neither the previous decision nor the common mode explains it.

## State

The rows decisions_offset and decisions_wakeup_mismatch stay listed in signoff/pending, with the count still held at zero. Left to look for: what moves the threshold under mismatch (the latch's reset level carried from the previous decision, the kick of the DAC switches or the noise draw's timing against the decision), by saving the comparator's internal nodes in sample 8.
