# A decision against x2 by 1.18 mV in mod_dc at ff_hot

## Failing case

In the CI run of commit f981334 (o2 level lowered, notes/settle-o2-level.md) mod_dc at ff_hot has one decision of 279 against the sign of x2 by more than 1 mV, so the project row decisions_dc fails there. At 164.12 us x2 at the comparator's input device, noise draw included, is +1.18 mV (-0.17 mV without the draw), the previous bit is high, and bit falls 1.4 ns after cclk rises. The solver takes steps of 20 to 100 ps through the regeneration, so this is not a step across it (notes/comparator-decision-steps.md).

## Cause

The nominal comparator's threshold depends on the bit before it. Its block bench puts the threshold after a high bit at +0.22 mV at ff_hot (notes/characterise-comparator-memory.md), and in the loop the spread is wider. The decisions near balance show it in both versions of the circuit:

| record, ff_hot | x2 CM at the decisions | 0.25 to 0.5 mV | 0.5 to 1 mV | 1 to 3 mV |
|---|---|---|---|---|
| mod_dc, before the o2 level change | 0.575 V | 1 of 1 against | 1 of 2 | 0 of 9 |
| mod_dc, CI run of f981334 | 0.582 V | 1 of 1 | 2 of 2 | 1 of 9 |
| mod_dc_high, before the o2 level change | 0.575 V | none | none | 0 of 3 |
| mod_dc_high, CI run of f981334 | 0.583 V | none | 2 of 2 | 0 of 4 |

The earlier records are `signoff sim signoff/modulator.toml mod_dc` and `mod_dc_high` at ff_hot on commit 8514c10. The comparator's input common mode moved by 7 mV with the o2 level. In the CI run of f981334 no decision with more than 0.25 mV is against x2 at tt or ss_cold (the earlier version was not rerun there).

## State

The spread is the comparator's own and was not mended here, because the change that met it only lowered the o2 level. decisions_dc is listed in signoff/pending with these figures. The same memory of the previous bit lies behind the mixed decisions under mismatch (notes/mismatch-decisions.md).
