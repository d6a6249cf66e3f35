# Gmin stepping ended in another DC state at ff_hot

After the rerouted amplifier, the wider MPP and the latch capacitors were in, amp_ac at ff_hot (extracted amplifier, `signoff sim signoff/modulator.toml amp_ac --corner ff_hot`) printed op_error of 80 mV in the two-stage configuration at 256 kHz and a two-stage gain of -56.9 dB, and the Tian probe found no crossover, so gain_two_stage had no value. The log showed "Dynamic gmin stepping completed" ahead of that solution. The same bench had passed at ff_hot before, so the state that gmin stepping reaches moves with small changes of the circuit. The same kind of solution was seen on the schematic at 256 kHz and on the extracted cell at 1.024 MHz while the amplifier's sizes were being tried.

A first retry through the held-source pseudo-transient alone (gmin and source stepping both off) failed with "timestep too small".

Fix: when the operating point lands more than 30 mV from the transient, benches/amp_measure.inc prints op_retry_CONFIG_SETTING_mv, turns gmin stepping off and solves again, so ngspice starts with source stepping. The AC analyses of that setting use the same options, and gmin stepping is turned back on before the next transient. In the same run folder set-up (build/signoff/pre_ac_ff3) the retry gave 1.1 mV and 106.6 dB at 256 kHz, and the 1.024 MHz setting, which needed no retry, gave 5.05 mV and 99.3 dB. The printed op_error is the retry's, and the retry's threshold is six times the 5 mV row, so a figure near the row is never retried.
