# bit fell at a rising clk edge and came back with the decision

The comparator holds its decision in a NAND set-reset latch (q, qb), which drives bit through an inverter. Between decisions both latch inputs are idle: sb and rb sit at the rail, set and clr are held low by winb, and the StrongARM is in reset until cclk rises with p1d, about 12 ns after the rising clk edge at tt. So nothing in the comparator moves at the clk edge itself.

Whole-modulator records at zero input nonetheless showed bit falling within one time step across a rising clk edge and rising again with the real decision about 15 ns later. A register that samples bit on that edge can read either value, and the DAC drive switches twice. The post scripts pass such a pair: the fall lies within EDGE_LEAD ahead of the edge and the return lies inside the decision window.

## Runs that showed it

Every run takes the schematic of each block except the amplifier, which is extracted with capacitance only, as in every modulator bench. Each record is 80 periods long (`--at periods=80`).

| run | corner | rising edges | glitches |
|---|---|---|---|
| mod_dc | tt | 80 | 0 |
| mod_dc | ff_hot | 80 | 0 |
| mod_dc | ss_cold | 80 | 0 |
| offset, nominal and mismatch samples 1 to 8 | tt | 720 | 1 (sample 4) |

In offset sample 4 bit fell between the time points 58.640625 us (the clk breakpoint, reached with a 44.5 ns step) and 58.641318 us, 0.63 ns ahead of the clk crossing, and rose 14.55 ns later with the decision. A copy of that deck cut to 16 periods, with the comparator's inner nodes saved, shows the same glitch at the same instant in 36 s of CPU.

## Cause

In that single 0.69 ns step q went from 1.80 V to 0.08 V and qb from 0 to 1.53 V, while both latch inputs stayed idle (sb 1.77 V, rb 1.82 V, set, clr and win at 0, cclk at 0, xa and xb in reset). The clk pin had reached only 0.62 V, and cki, the first inverter of the clock generator, had not switched yet (1.806 V). No signal in the circuit had reached the latch, so its flip is not a circuit event: the Newton solution of that step settled on the latch's other stable state. This is not the race between clkn and wd4, precharge or reset, a NAND input passing through both-low, or kickback from the DAC switches, because all of those need cclk or a latch input to move, and none did.

The same 16-period deck without the glitch:

| change to the deck | glitch at 58.641 us |
|---|---|
| none | yes |
| `itl4=100` | yes, same step |
| TMAX 10 ns instead of 50 ns | no |
| KLU instead of SPARSE 1.3 | no |
| trapezoidal instead of Gear | no |
| 10 fF more on q and on qb | no |

The whole 80-period deck of sample 4 with KLU also gave no glitch: 24 changes of bit, all after cclk rose, and sb, rb, set, clr and win stayed idle between every rising clk edge and cclk (scratch copy of the signoff deck, 162 s of CPU).

Any change to the time steps can lose an event this rare (1 in the 960 edges above), so this table shows that the glitch depends on the solver. It does not show that any of these changes prevents it. The comparator circuit was therefore not changed.

## Check

The comparator bench now prints `edge_glitches`, counted in both tolerance runs. From 2 ns ahead of every rising clk edge to the end of its decision window, bit may change once, after cclk rises, and only when the decision differs from the held bit. Every other change is counted: a change before cclk rises, and a pair of changes after it. The row comparator_edge_glitch holds it at 0.

| corner | edge_glitches | decision_100uv_ns | window_min_ns | wrong_decisions | late_changes |
|---|---|---|---|---|---|
| ss_cold | 0 | 3.69 | 7.96 | 0 | 0 |
| tt | 0 | 2.31 | 6.53 | 0 | 0 |
| ff_hot | 0 | 1.79 | 5.85 | 0 | 0 |

To show that the figure sees a glitch, a copy of the bench at tt with a 300 uA, 0.5 ns pull-down on q at the edge of decision 1 reported 1, in the tight-tolerance run. The bench alone does not reproduce the flip of the whole-modulator records, because those depend on the solver working on the whole modulator.
