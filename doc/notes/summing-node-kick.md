# The summing nodes fall below 0 V at a bit change near full scale

The budget keeps the amplifier input above 0 V during the phase-1 step. amp_ac reads it at zero input (0.20 V at ss_cold), but at 0.87 FS the whole-modulator record mod_dc_high gives a lowest ainp of -16.7 mV at ss_cold (extracted amplifier, tgate_out and the MIM bottom plates, 300 periods), so the row summing_node_floor_high fails.

## Cause

The comparator decides early in phase 1, after p1d has closed the DAC switches, so Cs1's bottom plate first goes to the reference of the previous bit and, when the bit changes, moves 0.8 V to the other reference a few nanoseconds later. At zero input the first move is 0.4 V the opposite way, so the summing node is lifted before it is pulled down (0.20 V lowest in amp_ac). Near full scale the first move is small (1.247 V to 1.3 V on the positive side at 0.87 FS) and the whole 0.8 V pull lands on a node that sits at vcmi. Ci1 is 20 pF against a few picofarads on o2, so o2 follows the summing node down until the second stage answers, and the dip is about 0.5 V. A scratch record of 60 periods at ss_cold with tgate_out but without the bottom plates gave -37 mV, and one with the plain tgate -48 mV. The tail keeps 0.43 V or more across the kick.

## Results

mod_dc_high, extracted amplifier, tgate_out and MIM bottom plates, 300 periods:

| corner | lowest ainp or ainn | lowest tail Vsd |
|---|---|---|
| tt | 17.2 mV | 0.599 V |
| ss_cold | -16.7 mV | 0.436 V |
| ff_hot | 71.5 mV | 0.809 V |

These are the runs named in notes/o2-switch-band.md (commit 34a9f37). amp_loop's transient at 0.75 FS, eight running periods, gives 12.5 mV at ss_cold and 97.6 mV at ff_hot (sum_min_high_0_v).

## Not fixed

Moving integrator 1's DAC switches (Xbdp, Xbdn) from p1d to p1e would take the plate from the input straight to the new reference. That removes the double step, but the single step near full scale is still 0.4 V plus half the input (0.75 V at 0.87 FS), so on its own it gains only about 30 mV. It also needs a p1e pin on integrator1 and changes the phase-1 timing of every bench. A higher vcmi or a larger o2 load would lift the floor directly, but vcmi is set in the bias block, and more load costs two-stage margin. The row stays open in signoff/pending until one of these is chosen.
