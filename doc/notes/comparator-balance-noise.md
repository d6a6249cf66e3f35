# A comparator held at its balance point, and its noise

## Failing case

In a 4,116-sample -6 dBFS tone at ss_cold (default tolerances, amplifier extracted) bit stayed at 0.49 to 0.75 V for a whole phase 1, from the decision until clk fell, so both DAC gates were half on and the sample was read mid-rail. The StrongARM and the SR latch behind it were held at their balance point. That point is an unstable equilibrium, but the damped trapezoidal rule is close to backward Euler, which makes such a mode decay once the step is longer than about twice the regeneration time (0.4 ns at ss_cold), and the steps outside a decision are tens of ns. ngspice devices make no noise, so nothing pushed the latch off the balance. Silicon resolves it in nanoseconds through the device noise.

## Fix

Two parts, neither of which changes the circuit.

The steps stay short through the whole decision, up to 22.4 ns after each rising clk edge (notes/comparator-decision-steps.md). That covers a 100 uV decision at ss_cold, which takes 4.1 ns from cclk.

The comparator gets its own input-referred noise. xschem/comparator.sch places a voltage source, Vnoise, in series with the gate of the input device MP1, so the noise is the input pair's and no source stands between blocks. Its value is `trrandom` type 2 (Gaussian), with a new draw every `comparator_noise_period`, starting at `comparator_noise_delay`. The comparator's netlist sets all three to values that keep it off (zero amplitude, a draw every second), so the comparator bench and every other bench that does not set them characterise the noiseless decision and keep their rows as they were. benches/decision_steps.inc, included by every whole-modulator bench, sets an amplitude of 0.5 mV rms and one draw a period in the middle of phase 2, so that each decision sees a new, fixed value and no draw lands on a decision. `trrandom` takes its draws from the run's seed (`.option seed`, which signoff sets to 1 at a corner and to the sample's own seed for a mismatch sample), so a run repeats exactly. trnoise cannot be seeded, and signoff refuses a deck that sets its own seed.

The post scripts read x2 at the input pair's gates, that is x2 plus the noise draw. A draw that outweighs x2 is the device deciding, which the loop takes like quantization noise, and only the solver's misses count in `decisions_against_x2`.

## Size of the noise

ngspice has no periodic noise analysis, so the figure is an estimate from `.noise` of the input stage alone at its operating point during evaluation (benches/comparator_noise.sp, `signoff sim sweeps/modulator_sweeps.toml comparator_noise`, commit 1fb54ff, schematic). The tail device is on, the input gates sit at the x2 common mode of 0.65 V, and the drains are held at 0.25 V, halfway to the point where the cross-coupled NMOS pair takes over. The drain currents reach the output through a CCVS, so only the stage's own devices make noise. The integration time T runs from the tail turning on (pre falling through 0.85 V) to xa reaching 0.45 V, in a transient of the whole comparator at a 10 uV input. The white input density over the noise bandwidth of that integration, 1/(2T), gives the rms:

| corner | density at 1 MHz | density at 1 GHz | T | rms |
|---|---|---|---|---|
| tt | 24.5 nV/rtHz | 13.4 nV/rtHz | 0.36 ns | 0.50 mV |
| ss_cold | 24.7 nV/rtHz | 14.5 nV/rtHz | 0.77 ns | 0.37 mV |
| ff_hot | 26.4 nV/rtHz | 18.1 nV/rtHz | 0.22 ns | 0.87 mV |

The benches take the tt figure at every corner, because a deck cannot tell the corners apart. The flicker part, which moves slowly from one decision to the next, is left out of the draw. The loop shapes the comparator's noise like its quantization noise.

## Repeatability

Two 40-period mod_dc runs at tt with the same seed (`signoff sim signoff/modulator.toml mod_dc --corner tt --at periods=40`, run twice, commit 721f422, amplifier extracted) wrote byte-identical records. The noise draw, read as the input pair's gate against x2p where cclk rises, took 33 different values in the 33 decisions of each run, 0.45 mV rms, and the 300-period mod_dc at tt of the same commit drew 293 different values in its 293 decisions, 0.50 mV rms, starting with the same five as the short runs (0.84, -0.35, 0.36, -0.06 and 0.04 mV).

The offset bench's mismatch samples 1 and 2 over 40 periods (`--samples 2 --at periods=40`, same commit) ran with seeds 1 and 2. Sample 1 drew the same sequence as the nominal runs, which also run with seed 1, and sample 2 another one (-0.77, -0.45, 0.65, -0.44 and -0.10 mV first, 0.45 mV rms over its 33 decisions).

## Not run yet

The failing case itself, the -6 dBFS tone at ss_cold over 4,116 samples, takes about five hours of one core and was not rerun with the forced steps and the noise. Every whole-modulator record that was rerun (notes/comparator-decision-steps.md) read every bit within 0.2 V of a rail, and the rows bit_reads_ramp, bit_reads_dc, bit_reads_dc_fast, bit_reads_offset, bit_reads_offset_cold and bit_reads_wakeup hold that count at zero in CI, where the post scripts used to fail the record instead.
