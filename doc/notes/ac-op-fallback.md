# The 783 mV operating point was ngspice's transient-op fallback

amp_ac at ss_cold on the extracted amplifier gave op_error_mv of 783 mV at 1.024 MHz in the two-stage configuration (`signoff sim signoff/modulator.toml amp_ac --corner ss_cold --out build/signoff/cmfb_ac_ext`). That was not a second DC state of the circuit. Every operating point in amp_ac and amp_loop fails the direct Newton solve and both kinds of gmin stepping, and normally source stepping finds it. In this case source stepping failed as well (run.log: "source stepping failed", "Transient op started"), and ngspice fell back on its transient op. That fallback reads every source's waveform at t=0, where pd and rst are high and clk is low, and it runs for only 10 us by default. The "operating point" was therefore the amplifier powered down in reset, frozen after 10 us of pseudo-time. With the sources held at their phase levels but the default 10 us kept, the fallback still ended far from DC, with o2 near 0.1 V and o1 near 0.84 V (717 mV, scratch copy of the same deck), because the ties (100 MOhm to 1 GOhm against up to 20 pF) have time constants of up to 20 ms.

Note that source stepping is marginal here. The same deck at the same corner converged on the schematic, and it also converged in the following AC analyses of the same run.

Fix: after the transient, the measurement script holds clk, rst and pd at their levels in the phase under test (`alter @vclk[pulse]`, `alter @vpd[pwl]`, `alter @vrst[pwl]`) and lengthens the fallback to 1 s in steps of up to 100 us (`optran 1 1 1 100u 1 0`). In a scratch copy of the failing deck (extracted amplifier, ss_cold, fast=1, two-stage), the fallback then lands 7.8 mV from the transient, and the worst nodes are o2, x1 and rz with o2p and o2n together (+7.5 mV) and o1 at -1.1 mV. This is the o2 common-mode shortfall of notes/ac-operating-point.md, and no longer a wrong state. That copy took 132 s of one core, and `signoff sim signoff/modulator.toml amp_ac --corner ss_cold` (extracted, build/signoff/cmfb_ac_fix2_ext) now gives 7.8 mV at 1.024 MHz and 2.3 mV at 256 kHz.

The fallback's length is set back to ngspice's default before each transient. When the 1 s setting also applied to the power-down start of the next transient, the settled record came out different and the same row read 9.5 mV (amp_loop and amp_ac, ss_cold, extracted). So the record ends within about 2 mV of a state that depends on how the transient started, and figures near the 5 mV row carry that much doubt.

To print every compared node, copy a run folder's run.sp and cells.spice, add `write` after the transient and after `op`, and run ngspice with SPICE_USERINIT_DIR pointing at the run's spice/ folder. Without signoff's .spiceinit (ngbehavior=hsa) the multi-finger devices get the wrong width and the figures change.
