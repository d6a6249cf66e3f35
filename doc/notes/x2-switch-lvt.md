# A low-threshold switch on the comparator's input

## Failing case

Integrator 2's output switches (Xop, Xon) pass o1 onto the output plates of Ci2 in phase 2. o1 reaches 0.74 V there at ss_cold, where the plain gate is 1.5 kOhm, above the 1.4 kOhm budget, so they were moved to tgate_out, the wide low-threshold gate of integrator 1's loop switch. With that change mod_dc at ff_hot (285 periods, forced decision steps and comparator noise on) gave 44 decisions against the sign of x2, the largest at 13.7 mV, where the same bench had none before. x2 was steady through each wrong decision, and the wrong decisions went both ways, some holding the old bit and some changing it.

## Runs

80-period mod_dc records at ff_hot, amplifier extracted, read for decisions against x2 by more than 1 mV over 64 decisions:

| integrator 2's output switches | integrator 1's DAC switches | against | largest |
|---|---|---|---|
| tgate_out | p1e | 10 | 10.9 mV |
| tgate | p1e | 0 | 0 |
| tgate_out | p1d | 3 | 3.4 mV |

## Cause and fix

The wide low-threshold gate on the floating x2 plates is the cause. Whether its leakage at 85 C, its larger capacitance against the comparator's kickback, or its edges are what move the decision was not separated. The switches are the plain gate again. The budget miss at 0.74 V stays open in signoff/pending (int2-output-switch), because that gate is inside the one-stage loop, whose margin is 84.9 deg at ss_cold.
