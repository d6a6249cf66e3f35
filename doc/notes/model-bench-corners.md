# The model's block benches stopped at ss_cold and ff_hot

The model bench (`signoff sim sweeps/modulator_sweeps.toml model --corner ss_cold,ff_hot -j 2`, working tree of commit f81d8a5) failed at both corners inside lightshare.characterise, before the model ran. Its three transistor DC records were stopped once the parameters had failed, since the bench cannot print a figure without them.

| corner | deck | what it printed |
|---|---|---|
| ss_cold | benches/model/comparator_offset.sp | `no single threshold after a low bit within +-span`: after a low bit the comparator decided low at +125 uV and high at -200 uV, so its decisions on the staircase of inputs are not ordered by the input at this scale |
| ff_hot | benches/model/amp_phases.sp | `measure f_cross when(WHEN) : out of interval`: a Tian loop gain of one configuration did not cross 0 dB inside the AC sweep |

At tt the same benches ran to the end (`signoff sim sweeps/modulator_sweeps.toml model_parameters --corner tt`, 304 s of CPU), but earlier runs there had the amplifier deck's operating point fall back to a transient operating point that did not finish, and those runs were stopped by hand.

## Cause

Not found yet. The comparator's decisions within a few hundred microvolts of balance carry the solver's step as well as the circuit, which the decisions rows of the whole-modulator benches meet too (notes/comparator-decision-steps.md). The ff_hot loop gain and the stalled operating point at tt point at the amplifier deck's AC set-up from its settled transient.

## State

The model bench stays out of signoff/modulator.toml, and sndr, model_agreement and the model's fault stay in signoff/pending (model-bench). The tt figures in the README come from the tt parameters and the bench's own records run by hand, and are not a run of the whole bench.
