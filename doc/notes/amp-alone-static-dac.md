# amp_alone railed at 1.024 MHz with a fixed DAC bit

The first amp_alone bench held bit low for the whole record. At 1.024 MHz its operating point landed 738 mV (tt) and 789 mV (ss_cold) away from the transient, and the loop-gain crossing was not found (signoff sim of amp_alone, extracted amplifier). At 256 kHz the same deck gave 64.5 degrees.

With no comparator closing the modulator loop, integrator 1 took 80 mV of differential step every period in the same direction. The 8 periods run at 256 kHz stayed in range, but the 32 periods at 1.024 MHz drove o2 to the rails (ainp at 0.16 V, o2n at 0.02 V at the end of the transient), so the margin would have described a railed amplifier.

Fix: the bench drives the DAC bits 1 0 0 1 from the first phase 1 after hold, which returns both integrators to their midpoints every four periods with a zero input. The operating point is now within 2.5 mV of the transient at 256 kHz and within 7.9 mV at 1.024 MHz at every corner, and the worse margin, 63.9 degrees, is at 256 kHz (ss_cold).
