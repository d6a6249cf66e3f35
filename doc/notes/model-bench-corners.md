# The model's block benches stopped at ss_cold and ff_hot

The model bench (`signoff sim sweeps/modulator_sweeps.toml model --corner ss_cold,ff_hot -j 2`, working tree of commit f81d8a5) failed at both corners inside lightshare.characterise, before the model ran. Its three transistor DC records were stopped once the parameters had failed, since the bench cannot print a figure without them.

| corner | deck | what it printed |
|---|---|---|
| ss_cold | benches/model/comparator_offset.sp | `no single threshold after a low bit within +-span`: after a low bit the comparator decided low at +125 uV and high at -200 uV, so its decisions on the staircase of inputs are not ordered by the input at this scale |
| ff_hot | benches/model/amp_phases.sp | `measure f_cross when(WHEN) : out of interval`: a Tian loop gain of one configuration did not cross 0 dB inside the AC sweep |

At tt the same benches ran to the end (`signoff sim sweeps/modulator_sweeps.toml model_parameters --corner tt`, 304 s of CPU), but earlier runs there had the amplifier deck's operating point fall back to a transient operating point that did not finish, and those runs were stopped by hand.

## Cause

Not found yet. The comparator's decisions within a few hundred microvolts of balance carry the solver's step as well as the circuit, which the decisions rows of the whole-modulator benches meet too (notes/comparator-decision-steps.md). The ff_hot loop gain and the stalled operating point at tt point at the amplifier deck's AC set-up from its settled transient.

## Fix

The block decks were changed after f81d8a5 (doc/notes/characterise-*.md): the comparator's threshold is now the one that the fewest of its decisions contradict, with the thresholds after a low and after a high bit kept beside it, and the amplifier deck's operating point is retried and checked (hold had come out high in the ff_hot operating point). With those decks `signoff sim sweeps/modulator_sweeps.toml model_parameters` ran to the end at tt, ss_cold and ff_hot (303, 333 and 352 s of CPU). The whole model bench has not been run again with them.

## State

The model bench stays out of signoff/modulator.toml until a whole run of it passes at every corner, and sndr, model_agreement and the model's fault stay in signoff/pending (model-bench). The tt figures in the README come from the tt parameters and the bench's own records run by hand, and are not a run of the whole bench.
