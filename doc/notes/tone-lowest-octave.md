# The lowest octave of a 4,096-sample tone record moves with any small change of the loop

## Failing case

`lightshare.tone_compare` compares the model, with its noise terms off, with the transistor tone records on the record's own input, in the five octaves from fs/256 to fs/8, and each octave must agree within 3 dB. With the parameters that `lightshare.characterise` measures at ss_cold, both ss_cold records part in the lowest octave alone, in opposite directions:

| record (transistors, amplifier extracted) | lowest octave | transistors | model | model less transistors |
|---|---|---|---|---|
| 256 kHz, ss_cold | 1 to 2 kHz | -86.5 dBFS | -92.7 dBFS | -6.2 dB |
| 1.024 MHz, ss_cold | 4 to 8 kHz | -91.9 dBFS | -85.5 dBFS | +6.4 dB |
| 256 kHz, tt | 1 to 2 kHz | -87.5 dBFS | -86.9 dBFS | +0.6 dB |

The records are the circuit of 88be9d7, which is unchanged to 21e4182. The parameters come from `signoff sim sweeps/modulator_sweeps.toml model_parameters` at each corner, run on f81d8a5 with later, uncommitted changes to the model's block benches.

Every higher octave of the three records agrees within 2.8 dB.

## Cause

The lowest octave holds 16 bins of a record in which the -6 dBFS tone makes four or five periods, and its noise there is pattern noise that follows the loop's exact path. Run on the same input, the model's lowest octave moves by several dB for a change of a capacitor ratio far below its tolerance. Over 64 draws of cs1, cs2 and cf2 moved by 0.5% rms, with the ss_cold parameters:

| record | model, mean and sd | model, range | transistors | draws within 3 dB of it |
|---|---|---|---|---|
| 256 kHz, ss_cold | -89.2 dBFS, 2.1 dB | -92.9 to -84.6 dBFS | -86.5 dBFS | 55% |
| 1.024 MHz, ss_cold | -87.6 dBFS, 1.9 dB | -91.5 to -84.2 dBFS | -91.9 dBFS | 27% |

In the same runs the octave above moves by 1.2 to 1.7 dB (sd) and the top octave by under 1 dB. The plain second-order loop shows the same: at the kit's ss_cold ratios, a2 moved by 0.4% (the gain from x1 to what Cs2 samples, 1.004 in the 256 kHz record) takes the 256 kHz record's lowest octave from -91.1 to -86.3 dBFS.

The residual analysis finds no error in the transistors that the model lacks at this level. Referred to the input, the per-period residuals of integrator 1 and integrator 2 and the input sampling (read at the settled pins, notes/tone-pin-kick.md) are -107.7 dBFS or lower in the lowest octave of both ss_cold records, 15.8 dB or more under the octave noise (integrator 1 at 1.024 MHz is the largest). The fitted coefficients of the 256 kHz ss_cold record (a1 = 0.10063, a2 = 0.40265, b2 = 0.04161) are those of the kit's MIM capacitors at ss_cold (0.10058, 0.40280, 0.04155), so the 4% excess of b2 over 0.04 is the capacitors' own corner. One term differs in kind. At ss_cold the per-period fit gives x2 a gain of +1.7e-3 of itself a period at 256 kHz and +1.9e-3 at 1.024 MHz (phase 2 alone +1.0e-3 and +1.2e-3), where the model's only term in x2 alone is the loss of finite loop gain (about -3.9e-4). At tt the same fit gives a loss (-1.1e-3). In the plain loop at the kit's ratios this gain, with the +3e-4 to +4e-4 that x1 shows, moves the 256 kHz record's lowest octave from -91.1 to -89.2 dBFS and leaves the 1.024 MHz one at -86.7 dBFS (from -87.1), so it does not account for the parting.

## State

Not fixed. The comparison prints each miss, and prints beside every octave the model's scatter over comparator noise seeds and over capacitor ratios, so that a miss can be read against it. A 3 dB limit on the lowest octave of one 4,096-sample record cannot tell a missing mechanism from a 0.5% difference of a ratio. A longer record, or several records with different tone phases, would narrow it. The gain of x2 at ss_cold is not in the model, and its source in the circuit has not been found.
