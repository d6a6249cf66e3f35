# The integrator netlists left out the MIM bottom plates

The hand-written integrators placed every capacitor as a bare sky130_fd_pr__cap_mim_m3_1, whose model is a single capacitor between its pins with no capacitance to substrate. The bottom plate of a MIM is metal 3 and loads whatever node it sits on. On Ci1 that is about 140 fF a side on x1, which is o2 in phase 1, so the two-stage margin and the o2 swing were read on a load short of the real one.

## Which plate is which

The model names its pins c0 and c1. Magic's extraction rule in sky130A.tech (`device csubcircuit sky130_fd_pr__cap_mim_m3_1 *mimcap *m3`) puts the capm plate on the first terminal and metal 3 on the second, so c1 is the bottom plate. Every MIM in the integrators has c1 on the driven side, as intended:

| capacitor | c0 (capm, top) | c1 (metal 3, bottom) | driven by |
|---|---|---|---|
| Cs1 | s1 | b1 | input in phase 2, DAC in phase 1 |
| Ci1 | s1 | x1 | o2 in phase 1 |
| Cs2 | s2 | b2 | o2 in phase 1, the shorting switch in phase 2 |
| Cf2 | s2 | f2 | vcm in phase 1, DAC in phase 2 |
| Ci2 | s2 | x2 | o1 in phase 2 |

x1 and x2 float in the other phase, where their bottom-plate capacitance only holds the plate's voltage.

## Values

The metal 3 plate extends 0.14 um beyond capm on each side (the capm surround rule in the same tech file). Metal 3 to substrate is 12.37 aF/um2 of area and 40.99 aF/um of perimeter (sky130A.tech, extract section, `defaultareacap` and `defaultperimeter` for allm3), with no other layer under the plate. These are nominal figures; the tech file has no corner values for them.

| capacitor | capm W = L | bottom plate to substrate, each side |
|---|---|---|
| Cs1 | 31.5 um | 17.7 fF |
| Ci1 | 99.85 um | 140.4 fF |
| Cs2 | 14 um | 4.9 fF |
| Ci2 | 22.2 um | 9.9 fF |
| Cf2 | 4.33 um | 1.0 fF |

They are plain capacitors to vssa in spice/integrator1.spice and spice/integrator2.spice, beside the wire loads. A layout with metal 1 or 2 under a plate would add more (86 aF/um2 from metal 3 to metal 2), so the drawn integrators must keep the area under the MIMs clear or the netlists must follow.

## Effect

The bottom plates went in together with the tgate_out output switches (notes/o2-switch-band.md), so the runs below show both changes. amp_loop at 256 kHz, the worse speed setting, extracted amplifier:

| corner | before (commit d0b5be9) | after (commit 732e408) |
|---|---|---|
| ss_cold | 60.97 deg at 1.91 MHz | 61.26 deg at 1.91 MHz |
| ff_hot | 60.8 deg (CI run of commit 981e797) | 60.02 deg at 3.24 MHz |

The ss_cold pair are `signoff sim` runs of the same bench. At ff_hot the earlier figure is the CI run named in the README, as the bench was not run again on d0b5be9.
