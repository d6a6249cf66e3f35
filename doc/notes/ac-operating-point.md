# The AC operating point left the transient's state

With the clock generator's hold flip-flop, amp_loop at ss_cold gave op_error_mv of 607 mV in the one-stage configuration and 624 to 987 mV in the two-stage one (schematic). Printing every compared node showed three wrong DC solutions: hold high with the integrators in reset, the comparator latch at mid-rail, and the constant-gm core in its zero-current state (ibp near vdda, vcmi at 0 V). Every one of them is a valid DC state of a latch or of a self-biased loop, and the solver reached them through source stepping, which drops the nodeset guesses.

Fix: after the transient, the benches also tie one node of the hold flip-flop's master and slave and of the comparator latch through 10 kOhm to its transient level, which is a rail, and ibp and ibn through 1 MOhm to theirs. In the right state these ties carry almost no current. With them the two-stage configuration at ss_cold gives 2.1 mV at 256 kHz and 6.1 mV at 1.024 MHz (amp_ac deck with every compared node printed, schematic), and amp_loop at ff_hot, run with the latch ties but before the bias ties were added, gave 3.7 mV (schematic). amp_ac at ss_cold on the extracted amplifier still landed 783 mV away at 1.024 MHz (2.3 mV at 256 kHz). That was ngspice's transient-op fallback after source stepping failed, not a DC state of the circuit, and notes/ac-op-fallback.md has the cause and the bench fix.

The two-stage figure at 1.024 MHz is still over the 5 mV row at ss_cold (6.1 mV) and at its edge at tt (5.0 mV). The worst nodes are o2 and x1 (5.8 mV at ss_cold) and cm2s (3.9 mV), with o2p and o2n moving together, so it is the o2 common mode. Phase 1 lasts 0.49 us there, while the second-stage common-mode loop crosses at 0.77 MHz (amp_loop, ss_cold, fast high), so the common-mode step that opens phase 1 has not died out when the record ends, and the DC solution gives its settled value. At 256 kHz the same nodes agree within 2.2 mV. The o2 error is the tail of the o1 common mode multiplied by about -5 (notes/o2-cm-tail.md), and it is not fixed yet.
