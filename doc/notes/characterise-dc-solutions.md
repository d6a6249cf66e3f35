# DC solutions of the tied amplifier network in the model benches

benches/model/amp_phases.sp takes every small-signal figure of the amplifier from DC solutions of its settled record, with the nodes that only capacitors hold tied to their recorded levels. These ways of getting those solutions failed before the present one.

## What failed

| attempt | what happened | cause |
|---|---|---|
| Newton from the record's state, default limits | every operating point went through source stepping, 2 to 8 s each | Newton needs hundreds to thousands of iterations from the record's state, and raising itl1 to 2000 only spent them before the same source stepping |
| source stepping for every solution | at tt it failed once from the same state and fell back on the transient op, which needs 1 s of pseudo-time for the 1 GOhm ties and took about 100 s; under the sparse solver of .noise it failed every time | not found; the same deck converged in other runs |
| DC sweep of the tie source for the swing, record tolerances (reltol 1e-4, vntol 1e-7) | every point failed Newton and went through source stepping, 1.5 to 2.5 s a point | vntol 1e-7 is not reached from the point before |
| slow transient ramp of the tie source instead of the sweep | the output lagged the ramp by tens of us | with the DC loop gain near 1 the loop's time constant is R C A / 2, 19 us for the one-stage configuration through a 10 kOhm tie and 48 ms for the two-stage one |
| summing nodes tied through 1 GOhm | at ff_hot the one-stage operating point sat 1.3 mV from the record | the open switches leak tens of pA into each summing node at 85 C, which the tie turns into millivolts |
| hold flip-flop tied through 10 kOhm at its two latch nodes | at ff_hot and 256 kHz every attempt converged directly to a state with o2 62 mV and 57 mV from the record on each side and the same figure at a 100 MOhm tie | hold was high in that state: the reset switches parked the summing nodes at vcmi and the tie's current went into integrator 1 |
| sweep with the summing nodes tied to 1/A of the returning output, so that the gain could be read from the output alone, gmin stepping at each point | at ss_cold and 1.024 MHz gmin stepping started the two-stage sweep with o2 railed at 1.67 V, and source stepping then found no solution | a DC loop gain near 1 leaves the tied network barely held |

## What the bench does

Every DC solution runs at the default tolerances, hold and holdb are tied through 100 Ohm to their recorded levels, which overrides the clock generator's driver, and the summing nodes are tied through 100 MOhm, which leaves 0.3% of the one-stage feedback factor at 300 kHz, where it is read. Each operating point is tried with Newton and source stepping behind it and a short transient-op fallback first, then with gmin stepping alone (noopiter), then with source stepping alone and the 1 s fallback, and the first one within 20 mV of the record at every compared node is kept (op_attempt_CONFIG_SETTING prints which). Gmin stepping can end in a state with the amplifier's gain gone (notes/ac-op-gmin-state.md); lightshare.characterise then stops on the gain range. The swing sweep keeps the operating point's ties (the summing nodes follow half the returning output) and reads the amplifier's gain from its output against its own input between neighbouring points, 0.1 V of output apart. Its points go through gmin stepping, about 1.2 s a point, and a half of the sweep whose first point is not the record's state is swept again with source stepping. The output must move one way along the sweep and its peak gain must be within 0.7 to 1.4 of the AC gain. The .noise run allows gmin stepping, and its gain at 100 Hz must be within 10% of the voltage injection's, which shows that it found the same state.

At tt one characterise run takes about 300 s of CPU (`signoff sim sweeps/modulator_sweeps.toml model_parameters --corner tt`), of which the two records take about 140 s.
