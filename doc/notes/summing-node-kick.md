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

## Fix

Integrator 1's DAC switches (Xbdp, Xbdn) now close on p1e, which rises after the comparator has decided (decision_before_p1e), so Cs1's bottom plate goes from the input straight to the new reference in one step. The single step near full scale is still 0.4 V plus half the input, but the summing node no longer starts the second, larger step from a level the first has already pulled down.

| run (mod_dc_high, ss_cold, extracted amplifier) | lowest ainp or ainn | lowest tail Vsd | o2 peak | DC error |
|---|---|---|---|---|
| DAC on p1d (commit 34a9f37) | -16.7 mV | 0.436 V | 1.132 V | 0.030 % FS, last window only |
| DAC on p1e, integrator 2's output switches on tgate_out (since put back, notes/x2-switch-lvt.md) | 51.9 mV | 0.435 V | 1.084 V | 0.055 % FS worst of 24 windows |

The same change gave settle 0.0173% at ss_cold (phase 34, 155.8 mV step, -25.5 mV carried x2), against 0.0216% with the DAC on p1d, and amp_loop at ss_cold a two-stage margin of 61.27 deg at 0.75 FS and 61.30 deg at zero input. The p1e delay takes 10 to 15 ns off the DAC's part of phase 1, which the settle figure includes. Each figure is one `signoff sim signoff/modulator.toml` run at ss_cold of the merged version with this change, before the comparator's decision grid.

## Options weighed first

Moving integrator 1's DAC switches (Xbdp, Xbdn) from p1d to p1e would take the plate from the input straight to the new reference. That removes the double step, but the single step near full scale is still 0.4 V plus half the input (0.75 V at 0.87 FS), and a hand estimate put the gain at only about 30 mV. The run above gave 69 mV. It also needs a p1e pin on integrator1 and changes the phase-1 timing of every bench. A higher vcmi or a larger o2 load would lift the floor directly, but vcmi is set in the bias block, and more load costs two-stage margin. The p1e move was tried first, because it needs no change in the bias block and costs no margin.
