# Gmin stepping ended in another DC state at ff_hot

After the rerouted amplifier, the wider MPP and the latch capacitors were in, amp_ac at ff_hot (extracted amplifier, `signoff sim signoff/modulator.toml amp_ac --corner ff_hot`) printed op_error of 80 mV in the two-stage configuration at 256 kHz and a two-stage gain of -56.9 dB, and the Tian probe found no crossover, so gain_two_stage had no value. The log showed "Dynamic gmin stepping completed" ahead of that solution. The same bench had passed at ff_hot before, so the state that gmin stepping reaches moves with small changes of the circuit. The same kind of solution was seen on the schematic at 256 kHz and on the extracted cell at 1.024 MHz while the amplifier's sizes were being tried.

A first retry through the held-source pseudo-transient alone (gmin and source stepping both off) failed with "timestep too small".

A retry with gmin stepping off after a solution more than 30 mV away gave 1.1 mV and 106.6 dB there (build/signoff/pre_ac_ff3), but amp_loop at the crossing ff_rc_high_hot then found a state with the gain gone (-62 dB) that was only 11 mV from the transient at the compared nodes, so the distance cannot tell the states apart.

Fix: the operating point and the AC analyses of amp_ac and amp_loop start with source stepping (`option gminsteps=0` before `op`), which ramps the supplies into the tied network as the circuit powers up, with the held-source pseudo-transient behind it. Gmin stepping is turned back on before each transient, and is tried for the operating point only if source stepping lands more than 30 mV from the transient (op_retry_CONFIG_SETTING_mv is printed then). With this, amp_ac and amp_loop at tt, ss_cold and ff_hot on the extracted amplifier (signoff sim, build/signoff/pre_amp_*) and amp_loop at ff_rc_high_hot (sweeps/crossings.toml) all found the transient's state, no retry was needed, and every margin and gain row was met. The operating-point rows themselves still miss by the o2 common mode (notes/o2-cm-tail.md).
