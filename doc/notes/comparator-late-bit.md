# bit changed at the end of phase 1

At ff_hot the comparator bench with the default tolerances (comparator bench, schematic, 256 kHz, inputs from 3 mV down to zero) gave 4 changes of bit in 30 decisions outside the decision window, all about 2 ns after clk fell and all towards 1. The same bench at reltol=1e-5 gave none. Two things added up. During evaluation xa and xb rise together to about 0.82 V before they part, and the latch inputs (rb = NOR(xa, rst), sb = inverted xb) switch below that level, so both went active and held q and qb high with bit low. Most decisions therefore also put a 0.2 ns runt towards 0 on bit before it went high. Where the StrongARM stayed balanced for the whole phase, the latch was left in that state and fell either way when the precharge released both inputs at the end of phase 1. A noiseless simulation with long time steps can hold the StrongARM balanced for that long, because the implicit integration damps the regeneration. The precharge pull-downs also turned on before the tail switch turned off.

Fix, in three steps. First, each latch input needs a resolved StrongARM. xa clears bit only while xb has not left ground, as seen by a low-threshold inverter that switches near 0.5 V. That change alone still left 1 late change at ff_hot, because a StrongARM held at xa 0.95 V and xb 0.57 V for 1.5 us resolved 0.40 of a period after clk rose. Second, the latch accepts a decision only in a window from cclk rising through four long inverters (6 ns at ff_hot, 8 ns at ss_cold); a StrongARM still balanced after that leaves the previous bit. Hanging the latch logic straight on xa and xb then made 300 uV decisions alternate (2 wrong at reltol=1e-5, ff_hot), because the inner nodes of that logic kept the last decision on the gate load of xa and xb. So xa and xb now drive only inverters, which every precharge resets. Third, the pull-downs take pre through two inverters, so the tail turns off first. The same bench now gives no late change and no wrong decision at tt, ss_cold and ff_hot in both tolerance runs. The decision at 100 uV takes 2.3 ns at tt, 3.7 ns at ss_cold and 1.8 ns at ff_hot, against 1.1 ns at ff_hot before the change.
