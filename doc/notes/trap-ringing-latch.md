# Trapezoidal ringing flipped bit at a clock edge

With the bit-window check in the post scripts, 300-sample records at tt failed on a single change of bit that came with a rising or a falling clk edge instead of after cclk. mod_dc at tt (schematic, TMAX 50 ns) and offset mismatch sample 2 at tt both showed it at t = 488.328 us, two unrelated records meeting the same instant. Every node of those records alternated in sign from one time point to the next (clk by 10 uV, the inputs by 5 mV), which is the trapezoidal rule's ringing after a breakpoint.

Running offset sample 2 again by hand with signoff's own deck and .spiceinit reproduced the change with the trapezoidal rule and lost it with `.options method=gear`, which also removed the ringing. The same deck stopped at 489 us instead of at the end of the record did not show the change at all, so the flip belongs to the integration and not to the comparator.

Fix: every whole-modulator bench runs with Gear integration (benches/modulator_sources.inc). That run took about 1.6 times the time points of the trapezoidal one at the same TMAX, still fewer than the 10 ns cap of the first cut.

Gear made a transistor period expensive on the extracted amplifier: 2.66 s of CPU a period at tt (`make cpu-cost`, Sparse solver), with a quarter of its time points rejected. We now damp the trapezoidal rule instead (`.options method=trap xmu=0.4`), which turns each step's ringing into a decaying one, and factor with KLU. Full 300-period mod_dc records at tt on the extracted amplifier, run side by side from the same deck, gave 0.0122% FS with Gear and KLU in 538 s and 0.0122% FS with the damped rule and KLU in 322 s (59,548 accepted time points against 97,926). Offset mismatch samples 1 to 3 at tt, sample 2 among them, passed the bit-window check with the damped rule (signoff sim, offset, tt, 3 samples) at -2.44, -4.79 and -1.27 mV.
