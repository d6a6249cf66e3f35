# The o2 common mode carries the o1 common-mode tail

In phase 1 at 1.024 MHz the o2 common mode is still rising when integrator 1's output is sampled, and the DC solution of amp_ac and amp_loop lands 6 to 8 mV above it. The transients show why. At ss_cold on the schematic (scratch copy of the amp_ac deck, fast=1, two-stage) o2 recovers from the step at the start of phase 1 with a time constant of about 0.3 us, and over the last 0.2 us the o1 common mode falls 1.2 mV while o2 rises 5.4 mV. The DC solution differs from the transient by -1.2 mV at o1 and +5.8 mV at o2. On the extracted amplifier the figures are -1.1 mV and +7.5 mV. The o2 error is the o1 common-mode error multiplied by the closed-loop gain from the o1 to the o2 common mode, which is about -5.

That gain is gm5 / (gm8 x sense ratio). Per unit at ss_cold and the doubled current (3.3 uA), gm5 is 66 uS, while an M8 unit (L=2, W=4) gives 30 uS and the sense capacitors (400 fF in phase 2, 800 fF with the refresh capacitors in phase 1) see about 300 fF of M8 gates. The same gain multiplies Cc for the o1 common mode, which slows the first-stage common-mode loop as well.

## What was tried

Only the CMFB2 devices were resized (the layout places instances by name, so none were added).

| M8 (six units) | MR2 | amp_ac ss_cold, fast=1 op error | two-stage pm, fast=0 | source |
|---|---|---|---|---|
| L=2 W=4 (as built) | L=4 W=2 | 6.1 mV | 66.8 deg | schematic |
| L=2 W=4 (as built) | L=4 W=2 | 7.8 mV | 60.4 deg | extracted |
| L=0.5 W=4 | L=1 W=8 | 2.7 mV | 67.4 deg | schematic |
| L=0.5 W=4 | L=1 W=8 | 6.4 mV | 45.0 deg | extracted |
| L=1 W=4 | L=1 W=2 | 7.1 mV | 52.9 deg | extracted |
| L=1 W=2 | L=4 W=2 | 9.9 mV | 59.0 deg | extracted |

The short M8 gives 1.6 times the gm per unit and a quarter of the gate load, and needs its gate 140 to 240 mV higher than ibp at the unit current (device sweep over the three corners and 1.6 to 5.4 uA). The refresh capacitors store vcm2ref minus ibp, so that offset moves o2 up by the same amount, and the wider, shorter MR2 lowers vcm2ref to within 35 mV of the old o2 level at every corner. On the schematic that more than halves the error (2.7 mV, 2.1 mV at 256 kHz) and leaves the margin alone. The CMFB2 loop crosses at 1.13 MHz instead of 0.77 MHz (amp_loop, ss_cold, fast=1, extracted).

On the extracted amplifier, however, the two-stage phase margin at 256 kHz falls as M8's gm rises (60.4, 59.0, 52.9 and 45.0 deg in the table), while the parasitic capacitances of o1, o2, rz and cm2g move by under 2 fF between these layouts. The extracted cell is not symmetric (o2p carries 134 fF and o2n 147 fF), so we suspect that the stronger second-stage common-mode loop couples into the differential loop that the Tian probe measures. This has not been confirmed. Shrinking M8 at the same gm (L=1, W=2) keeps the margin but does not help the error. The CMFB2 sizes are therefore left as they were, and the rows stay open.

The remaining directions are a faster first-stage common-mode loop, which shortens the o1 tail at its source, and finding the coupling in the extracted cell before M8 is made stronger.
