# The o2 common mode carries the o1 common-mode tail

In phase 1 at 1.024 MHz the o2 common mode is still rising when integrator 1's output is sampled, and the DC solution of amp_ac and amp_loop lands 6 to 8 mV above it. The transients show why. At ss_cold on the schematic (scratch copy of the amp_ac deck, fast=1, two-stage) o2 recovers from the step at the start of phase 1 with a time constant of about 0.3 us, and over the last 0.2 us the o1 common mode falls 1.2 mV while o2 rises 5.4 mV. The DC solution differs from the transient by -1.2 mV at o1 and +5.8 mV at o2. On the extracted amplifier the figures are -1.1 mV and +7.5 mV. The o2 error is the o1 common-mode error multiplied by the closed-loop gain from the o1 to the o2 common mode, which is about -5.

That gain is gm5 / (gm8 x sense ratio). Per unit at ss_cold and the doubled current (3.3 uA), gm5 is 66 uS, while an M8 unit (L=2, W=4) gives 30 uS and the sense capacitors (400 fF in phase 2, 800 fF with the refresh capacitors in phase 1) see about 300 fF of M8 gates. The same gain multiplies Cc for the o1 common mode, which slows the first-stage common-mode loop as well.

## What was tried

Only the CMFB2 devices were resized (the layout places instances by name, so none were added). MR2's three hold copies MR2H0 to MR2H2 always follow MR2. The last two rows were run after the layout was rerouted (notes/layout-coupling.md).

| M8 (six units) | MR2 | amp_ac ss_cold, fast=1 op error | two-stage pm, fast=0 | source |
|---|---|---|---|---|
| L=2 W=4 (as built) | L=4 W=2 | 6.1 mV | 66.8 deg | schematic |
| L=2 W=4 (as built) | L=4 W=2 | 7.8 mV | 60.4 deg | extracted |
| L=0.5 W=4 | L=1 W=8 | 2.7 mV | 67.4 deg | schematic |
| L=0.5 W=4 | L=1 W=8 | 6.4 mV | 45.0 deg | extracted |
| L=1 W=4 | L=1 W=2 | 7.1 mV | 52.9 deg | extracted |
| L=1 W=2 | L=4 W=2 | 9.9 mV | 59.0 deg | extracted |
| L=0.5 W=4 | L=1 W=8 | 3.3 mV | 55.1 deg | extracted, shielded routing |
| L=1 W=8 | L=1 W=8 | 3.7 mV | 54.8 deg | extracted, shielded routing |

The short M8 gives 1.6 times the gm per unit and a quarter of the gate load, and needs its gate 140 to 240 mV higher than ibp at the unit current (device sweep over the three corners and 1.6 to 5.4 uA). The refresh capacitors store vcm2ref minus ibp, so that offset moves o2 up by the same amount, and the wider, shorter MR2 lowers vcm2ref to within 35 mV of the old o2 level at every corner. On the schematic that more than halves the error (2.7 mV, 2.1 mV at 256 kHz) and leaves the margin alone. The CMFB2 loop crosses at 1.13 MHz instead of 0.77 MHz (amp_loop, ss_cold, fast=1, extracted).

On the extracted amplifier, however, the two-stage phase margin at 256 kHz falls as M8's gm rises (60.4, 59.0, 52.9 and 45.0 deg in the table), while the parasitic capacitances of o1, o2, rz and cm2g move by under 2 fF between these layouts. The extracted cell is not symmetric (o2p carries 134 fF and o2n 147 fF), so we suspect that the stronger second-stage common-mode loop couples into the differential loop that the Tian probe measures. This has not been confirmed. Shrinking M8 at the same gm (L=1, W=2) keeps the margin but does not help the error. The CMFB2 sizes are therefore left as they were, and the rows stay open.

The remaining directions are a faster first-stage common-mode loop, which shortens the o1 tail at its source, and finding the coupling in the extracted cell before M8 is made stronger.

## On the shielded routing

The rerouted cell is symmetric, so the short M8 was tried once more. With M8 at L=0.5 W=4 and MR2 at L=1 W=8, amp_ac at ss_cold on the extracted amplifier gives 2.0 mV at 256 kHz and 3.3 mV at 1.024 MHz, inside the 5 mV row, with 106.1 dB of gain (`signoff sim signoff/modulator.toml amp_ac --corner ss_cold`, build/signoff/amp3_ac). The two-stage margin, however, is lost again on the extracted cell at every corner.

| M8 (six units) | MR2 | amp_alone pm_two_stage, tt / ss_cold / ff_hot | crossover at ff_hot, 256 kHz | source |
|---|---|---|---|---|
| L=2 W=4 (as built) | L=4 W=2 | 60.9 / 61.4 / 61.4 deg | 3.29 MHz | extracted |
| L=0.5 W=4 | L=1 W=8 | 50.6 / 55.2 / 47.8 deg | 3.01 MHz | extracted |
| L=1 W=8 | L=1 W=8 | 52.9 / 54.9 / 51.4 deg | 3.09 MHz | extracted |
| L=0.5 W=4 | L=1 W=8 | 67.6 deg (ff_hot only) | 3.53 MHz | schematic |

The extracted figures come from `signoff run signoff/amp.toml` (DRC and LVS pass, SIGNOFF FAIL on the margin row), and the schematic one from `signoff sim signoff/amp.toml amp_alone --corner ff_hot --schematic`. The worst setting is 256 kHz in every case. M8 at L=1 W=8 has the same W/L as the short device, four times its gate area and twice its length, and it gives 3.7 mV and 54.8 deg in amp_ac at ss_cold (build/signoff/amp3b_ac).

The asymmetry of the old routing was therefore not the cause. Capacitance-only extractions of the base and short-M8 cells differ by under 2.7 fF on every signal net except cm2g (18.3 to 12.2 fF), and o2p and o2n carry 157 and 158 fF. The loss grows with M8's W/L and appears only between the schematic and the extracted cell, where the crossover also falls. We have not found the mechanism. All these runs were made with the PMOS cascode diode MPP at its old size (notes/pmos-cascode-bias.md). With the margin row missed at every corner, the CMFB2 sizes stay as built, amp_loop, settle and wakeup were not run on either sizing, and the ac_operating_point and loop_operating_point rows stay open after this third attempt. Today's base figure for amp_ac at ss_cold on the extracted amplifier is 8.5 mV at 1.024 MHz (build/signoff/base_ac_ss_cold), against 7.8 mV in the runs above, which is within the 2 mV doubt of notes/ac-op-fallback.md.
