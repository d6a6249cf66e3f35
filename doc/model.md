# Behavioural model

The specification's main figure, the SNDR at -6 dBFS in a 1 kHz band at 256 kHz, needs a record of tens of thousands of samples, which is far too long for CI on transistors. We get it from a model of the loop in lightshare/model.py, which steps both integrators phase by phase and takes every parameter from block simulations at the corner it is judged at. The model bench (`python3 -m lightshare.model_bench`, the bench `model` of sweeps/modulator_sweeps.toml until it joins signoff/modulator.toml, see signoff/pending) runs those block benches, runs three whole-modulator DC records on transistors beside them, compares the model with the records and prints the model's figures.

## Loop

Each period starts with the comparator's decision on x2, which sets the DAC for the phase 1 that follows and for the phase 2 after it. With differential voltages and FS = refp - refn = 0.8 V:

    v[n-1] = sign(x2[n-1] - offset + noise)
    phase 1:  x1[n] = (x1[n-1] + a1 (u[n-1] - v FS) + (Cp / Ci1) ve2) / (1 + 1 / T0_two)
    phase 2:  x2[n] = (x2[n-1] + a2 x1[n] - b2 v FS + (Cp / Ci2) ve1) / (1 + 1 / T0_one)

where a1 = Cs1/Ci1, a2 = Cs2/Ci2 and b2 = Cf2/Ci2 come from the capacitors as measured, T0 is the DC loop gain of the configuration that closes the integrator, and ve is the amplifier's input error at the end of the previous phase (ve2 = -x2/A_one, ve1 = -x1/A_two), which the amplifier's input node carries into the next integrator on Cp. The crossed input of integrator 2 makes the charge carried from x2 oppose x2 in integrator 1. With every term off the model is the ideal loop x1 += a1 (u - v FS), x2 += a2 x1 - b2 v FS, and tests/test_model.py checks it bit for bit against a plain implementation.

Each phase then settles from where it starts toward the value above, by Malcovati's integrator model: linearly with tau over the phase's settle time, or slewing at SR first where the step needs a faster start than SR allows. The part of the step that is not made is lost. The Miller capacitor's floating plate and o1's own charge move the start of each step (kick_phase1 times x2 for phase 1, kick_phase2 times x1 for phase 2), so they show only where settling is incomplete. o1 and o2 clip at the swings that the amplifier holds.

## Terms

| term | what it adds | parameter source |
|---|---|---|
| gain | leak of each integrator from the DC loop gain T0 of its configuration | Tian loop gain at the settled operating point (benches/model/amp_phases.sp) |
| settling | tau, slew rate and settle time of each phase | settled transient of the same deck, with the clock generator's own edges |
| carry | Cp times the previous phase's input error, and the kicks | AC input node of the same deck, open-loop gains, transient |
| ktc | 4kT/Cs1 a period at the input, 4kT/Cs2 and 4kT/Cf2 at integrator 2 | capacitors by AC of the integrators' own MIM instance lines, corner temperature |
| amp_noise | white input noise with the amplifier's in-band power | .noise of the phase-1 configuration, 0.1 Hz to the band edge (an estimate, because ngspice has no periodic noise analysis) |
| comparator_offset | threshold of the comparator | comparator deck |
| comparator_noise | input-referred noise at each decision | .noise of the comparator's input stage |
| jitter | input sampled at t + dt | assumed rms jitter of the clock source, not simulated |
| swing | o1 and o2 clip | open-loop DC sweep of each configuration |

Noise terms draw from numpy generators seeded per term, so turning one term off leaves the draws of the others as they were. Devices are silent in a transient, so the model's agreement with the transistor records and the comparison with long tone records run with the noise terms off.

## Figures

| figure | definition |
|---|---|
| sndr_db | -6 dBFS tone near 250 Hz (moved to an odd bin), 1 kHz band, 256 kHz, 65,536 samples, every term on |
| sndr_fast_db | -6 dBFS tone near 1 kHz, 4 kHz band, 1.024 MHz with the fast setting's own parameters, 65,536 samples, every term on |
| agree_error_pct | worst difference between the model's and the transistors' sinc-squared averages over 256 samples, over every settled window of three DC records (-0.4613 V, 0.1037 V and 0.6963 V, off the 1/8192 grid), noise terms off |

The records run at 256 kHz for 280 periods (five of reset, the 16 samples of the loop's start, then five windows), one ngspice thread each and all three at once, with the forced decision steps of the other whole-modulator benches. Their comparator decisions are counted against the sign of x2 and their bit reads against the rails, and the rows decisions_model and bit_reads_model hold both at zero.
