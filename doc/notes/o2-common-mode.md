# The o2 common mode followed o1's

With the matched input pair and fold sinks, wakeup at ff_hot gave 70.3 and 74.2 us (schematic, both sense-capacitor starts), with the o2 common mode 81 to 91 mV off at the first valid sample and still drifting 20 mV over the next 30 periods. We probed the whole modulator through each period (scratch transient, 0.3 V input, schematic, ff_hot, tt and ss_cold). In phase 1 the o2 common mode sat 90 mV (ff_hot) below its phase-2 level and moved with the o1 common mode at a gain of about -3.5. The second stage's gates take o1 in phase 1 and vcm1ref in phase 2, the class-A stage has a large common-mode gain, and CMFB2 only trimmed o2 in phase 2, where it idles. o1 in turn sat 27 mV (ff_hot), 11 mV (tt) and 5 mV (ss_cold) above vcm1ref in phase 1. The cause was charge injection of the W=4 refresh and preset switches into cm1s, a few femtocoulombs a period against 50 fF refresh capacitors, plus a 30 mV jump when hold released. At ss_cold the late phase-1 o2 common mode still moved 10 to 19 mV from period to period with the bit, because it settles slowly in phase 1 from a start set by that gate step.

Fix: every CMFB refresh and preset switch is now minimum size (W=0.42), the refresh capacitors are 200 fF, as large as the sense pairs, and CMFB2 refreshes in phase 1, where o2 is used and sampled. In the same probe o1 now stays within 7 mV of vcm1ref at ff_hot and within 2 mV at ss_cold, and the late o2 common mode moves by less than 1 mV from period to period. wakeup now gives 35.2 us at tt, 27.3 us at ss_cold and 35.2 and 39.1 us at ff_hot for the two sense-capacitor starts (schematic, with the equalising switches of notes/settle-steady-state.md), with both common modes within 0.14 mV of their settled levels over the last eight samples. ff_hot is within one period of the limit. The first phase 1 after hold still finds o1 about 4 mV above its final level there, because cm1s has to move a few millivolts to balance the fold and drags o1 through the 0.8 pF of sink gates, and o2 follows at three to four times that.
