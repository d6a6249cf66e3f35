* Time points forced through every comparator decision, and the comparator's
* noise. The deck defines period and t_pd, and its clk PULSE starts rising at
* t_pd + period/2.

* At its own tolerances the solver steps across the StrongARM's regeneration
* (about 0.2 ns at ff_hot) and lets the wrong side win. Each corner of this
* source, which drives nothing, is a breakpoint: ngspice stops there and
* restarts at a tenth of the gap to the next one, so the step stays under
* about half the spacing. cclk rises 11.8 ns (ff_hot) to 17.1 ns (ss_cold)
* after the clk PULSE starts; the corners are 0.25 ns apart up to 16 ns, where
* ff_hot and most of tt have decided, and 0.4 ns apart to 22.4 ns, where a
* slow near-balanced decision at ss_cold has resolved
* (doc/notes/comparator-decision-steps.md)
.param decision_start=11n
Vdecision decision 0 PWL(0 0 {decision_start} 0 {decision_start+0.25n} 1
+ {decision_start+0.5n} 0 {decision_start+0.75n} 1 {decision_start+1n} 0
+ {decision_start+1.25n} 1 {decision_start+1.5n} 0 {decision_start+1.75n} 1
+ {decision_start+2n} 0 {decision_start+2.25n} 1 {decision_start+2.5n} 0
+ {decision_start+2.75n} 1 {decision_start+3n} 0 {decision_start+3.25n} 1
+ {decision_start+3.5n} 0 {decision_start+3.75n} 1 {decision_start+4n} 0
+ {decision_start+4.25n} 1 {decision_start+4.5n} 0 {decision_start+4.75n} 1
+ {decision_start+5n} 0 {decision_start+5.4n} 1 {decision_start+5.8n} 0
+ {decision_start+6.2n} 1 {decision_start+6.6n} 0 {decision_start+7n} 1
+ {decision_start+7.4n} 0 {decision_start+7.8n} 1 {decision_start+8.2n} 0
+ {decision_start+8.6n} 1 {decision_start+9n} 0 {decision_start+9.4n} 1
+ {decision_start+9.8n} 0 {decision_start+10.2n} 1 {decision_start+10.6n} 0
+ {decision_start+11n} 1 {decision_start+11.4n} 0 {period} 0) r=0 td={t_pd+period/2}
Rdecision decision 0 1k

* Input-referred comparator noise from .noise (benches/comparator_noise.sp,
* 0.50 mV rms at tt), one draw a period in the middle of phase 2. trrandom
* draws from the run's own seed (.option seed, which signoff sets), so a run
* repeats and each mismatch sample has its own draws.
.param comparator_noise=0.5m comparator_noise_period={period} comparator_noise_delay={t_pd+period/4}
