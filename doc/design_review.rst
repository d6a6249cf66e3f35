Design review
=============

The plan was reviewed before design by reviewers who worked concrete cases through it and reported only faults they could show. A second review of the plan and the specification added the case C1. This table keeps each fault, what was done about it, and the test or run that covers it. Results quoted here come from the CI sign-off run named in the README (schematic netlists with estimated wire loads, no layout yet) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 35

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - R1
     - A PMOS pair at a 0.9 V input common mode has no headroom at the slow, cold corner.
     - high
     - The summing nodes work at vcmi (0.5 V from the bias block) and the pair is pfet_01v8_lvt. Budget: tail source-drain voltage 0.15 V or more, summing node above 0 V during the phase-1 step.
     - amp_ac prints ``tail_vsd_v`` and ``sum_min_v`` at every corner and both speed settings, held by the project rows ``tail_headroom`` and ``summing_node_floor``. ``make input-cm`` sweeps the input common mode from 0.2 to 1.0 V at ss_cold and ff_hot and prints gm1.
   * - R2
     - Transmission gates passing 0.9 V do not conduct at ss_cold, which puts a pole inside the integrator 1 loop.
     - high
     - Summing-side switches pass vcmi and output switches pass o1 and o2 (0.63 to 0.8 V), where the NMOS half conducts. Input and DAC switches are low-threshold gates.
     - benches/tgate.sp prints on-resistance against passed level at every corner, and the row ``loop_switch_ron`` holds the loop switch to 1.4 kOhm from 0.45 to 0.7 V. amp_ac, amp_loop and every modulator bench use the real switch instances.
   * - R3
     - The common-mode loops converge by refresh steps and cannot be within 10 mV by the first valid sample.
     - high
     - While hold (pd or rst) is high each sense capacitor is held across its own refresh levels. The references behind those levels are made stiffer in hold by switching in three more replica copies, so that the clamps cannot drag them.
     - wakeup starts the sense capacitors at 0 V and at vdda (``.ic``) and prints both common-mode errors at the first valid sample against their settled values, with the wake-up time, at every corner.
   * - R4
     - The two-stage load is about 3.3 pF at ss_cold, and the second pole falls too close to the crossover.
     - medium
     - Cc is 3 pF with a res_high_po nulling resistor (about 8.7 kOhm) in series with its switch, and the second stage is sized for 6 uA a side in weak inversion.
     - amp_loop at every corner and both speed settings. ``make o2-load`` adds 0, 0.5 and 1 pF on o2 and prints the two-stage margin at ss_cold.
   * - R5
     - A balanced StrongARM and SR latch stay at mid-rail in a noiseless simulation, join refp and refn, and keep the loop balanced.
     - medium
     - Reset holds the comparator in precharge and sets the latch with bit low.
     - Every post script fails when bit is more than 0.2 V from a rail at a read. The row ``reset_alternation`` runs the zero-input record at tt and ss_cold and requires every four bits to hold both values within 10 samples of rst falling.
   * - R6
     - Beyond full scale, charge carried from integrator 2 can lock the loop.
     - high
     - Integrator 2's summing nodes reach the amplifier crossed (s2p to inn), so the carried charge opposes x2 in integrator 1.
     - ``make overrange``: transistors at tt, 105% FS for 300 samples, then 90% and 50% FS; the recovery of the sinc-squared output to within 1% FS is printed for each step.
   * - R7
     - AC benches leave capacitor-only nodes where gmin puts them, so the gain and margins describe another circuit.
     - high
     - amp_ac and amp_loop tie those nodes to the values at the end of a settled transient of the same corner. The ties are 1 GOhm at the summing nodes and 100 MOhm elsewhere rather than 1 TOhm, because off switches leak tens of picoamperes into the CMFB nodes (see notes/ac-tie-leakage.md).
     - Both benches print the worst node difference between the operating point and the transient, held to 5 mV by the rows ``ac_operating_point`` and ``loop_operating_point``.
   * - R8
     - A transistor period was estimated at 3 to 4.5 s of CPU, which puts CI near an hour.
     - medium
     - Records are 300 periods for DC points and 420 for the ramp, each DC point and mismatch sample its own job.
     - The README records the CPU seconds per period of 50 periods of mod_dc at tt and the projected CI time.
   * - C1
     - With fast high at the slow, cold corner the doubled currents could cost the first stage its headroom or integrator 2 its settling, while every binding row runs at 256 kHz.
     - medium
     - amp_ac and amp_loop run both speed settings and print the worse figure under the row name, each setting under its own name. The whole modulator runs a DC point at 1.024 MHz at ss_cold.
     - Row ``function_fast`` (mod_dc_fast at ss_cold) and the speed-setting figures of amp_ac and amp_loop.
   * - D1
     - The wake-up figure was read at the first in-band sample against the record's last sample, and the o2 common mode moved with the signal.
     - high
     - ``lightshare.post wakeup`` takes the first valid sample after which every later one stays in the band, against levels averaged over the last 8 samples, with 8 in-band samples before them. The CMFB refresh and preset switches are minimum size, the refresh capacitors are 200 fF and CMFB2 refreshes in phase 1 (notes/o2-common-mode.md).
     - wakeup at every corner from both sense-capacitor starts; post-script tests with a trace that enters the band and leaves it.
   * - D2
     - settle_int1 was read on the first phase 1 after a short reset.
     - high
     - Two series NMOS switches join o1p and o1n in each non-overlap gap (notes/settle-steady-state.md).
     - settle picks, after the 24-period reset and 16 running periods, the phase with a bit change and the largest step times carried x2, and stretches it.
   * - D3
     - bit and bitb were both low for a gate delay, so both DAC switch pairs joined refp and refn.
     - medium
     - Break-before-make DAC drive in integrator 1 (notes/dac-overlap.md).
     - dac_charge prints the overlap time, held at zero by ``dac_break_before_make``, and the charge from refp per change.
   * - D4
     - hold was released asynchronously.
     - medium
     - A master-slave flip-flop in clkgen releases hold only at a falling clk edge (notes/hold-release.md).
     - hold_release moves the rst edge through one period in 8 steps at ss_cold (rows ``hold_aligned``, ``hold_first_decision``, ``hold_dac_settled``).
   * - D5
     - ``.tran 10n`` capped every step at 10 ns.
     - medium
     - The modulator benches cap the step at 50 ns (``tmax``) and use the trapezoidal rule damped toward backward Euler (xmu 0.4) with the KLU solver (notes/trap-ringing-latch.md).
     - mod_dc at tt with TMAX 10 and 50 ns; ``make cpu-cost`` measures a period by difference of 60 and 0 periods.
   * - D6
     - powerdown and the offset samples reached their operating point only through a fallback, and part of the figure could be the start's tail.
     - low
     - None needed, see the result.
     - powerdown at ss_cold and ff_hot with records of 2, 8 and 32 periods.
   * - D7
     - bit changed at the end of phase 1 at ff_hot.
     - high
     - The SR latch accepts a resolved StrongARM only, in a window of 6 to 8 ns after cclk rises, and the precharge pull-downs follow the tail (notes/comparator-late-bit.md). The latch nodes carry 11 fF each (notes/comparator-decision-glitch.md).
     - Every post script that reads bit fails on a change more than a quarter period after the rising clk edge (or more than 2 ns ahead of it) and prints the periods with more than one change (``bit_glitches``, row ``bit_one_change`` over the offset samples); comparator bench rows ``comparator_late_bit``, ``comparator_sign`` and ``comparator_edge_glitch``.
   * - D8
     - An unshaped in-band floor at 1.024 MHz and ss_cold.
     - medium
     - Two causes. In the circuit, the comparator decided while integrator 2's bottom plates moved at p1d, which acted as a hysteresis of 13 to 21 mV at ss_cold; those switches now move on p1e, which rises 9.6 to 14.8 ns after cclk (notes/comparator-bottom-plate-kick.md). In the simulator, at tt and ff_hot the default step control stepped over the comparator's regeneration; the tone bench runs at trtol 1 (notes/comparator-step-control.md).
     - ``make tone`` with ``lightshare.residual``, which fits each integrator's update and the comparator's threshold and hysteresis and runs the ideal loop on the record's own input; clkgen row ``decision_before_p1e``; the tolerance runs in the notes.
   * - E1
     - Wake-up at ff_hot was 39.06 us with the next sample at 42.97 us, so no period of margin was left. The first running period stepped the o1 common mode by 4 to 6 mV and o2 by five to six times that, and one of eight mismatch samples at ff_hot took 42.97 us.
     - high
     - The preset clamped outputs and CMFB nodes to levels at which the stages do not balance, so the sense capacitors lost charge when hold fell. The preset now ends at the second falling clk edge after pd (new cell presetgen), the loops settle by refresh while the integrators are held, and the integrators join o1p to o1n and o2p to o2n in reset. Reset is five periods at 256 kHz instead of six (notes/wakeup-preset.md).
     - wakeup at every corner from both sense-capacitor starts prints ``t_next_us``, the sample after the wake-up, held to 40 us by ``wakeup_margin``; wakeup_mismatch holds the same figure over eight mismatch samples at ff_hot (``wakeup_mismatch``).
   * - E2
     - The switches that pass o2 (Xop in integrator 1, Xbop in integrator 2) see 0.71 to 0.82 V, where the plain gate reaches 1.5 to 4.4 kOhm at ss_cold, while ``loop_switch_ron`` read 0.45 to 0.7 V. The integrators left out the MIM bottom-plate capacitance.
     - high
     - Every switch that passes o1 or o2 inside a loop is tgate_out, a wide low-threshold gate (notes/o2-switch-band.md). Every MIM has its bottom-plate capacitance from Magic's extraction figures for metal 3 (notes/mim-bottom-plate.md).
     - ``loop_switch_ron`` reads tgate over 0.45 to 0.7 V and tgate_out over 0.2 to 1.3 V; mod_dc_high prints the o2 peak and trough, held inside that band by ``o2_within_switch_band`` and ``o2_above_switch_band``; amp_loop also runs the two-stage loop at 0.75 FS.
   * - E3
     - mod_dc read only the last sinc-squared window, at 0.375 FS, which lies on the 1/8192 grid of the average.
     - medium
     - ``lightshare.post dc`` reads every window of the settled record (from 16 samples after rst) and prints the worst as ``dc_error_pct`` with the mean beside it. The DC points sit off the grid (0.2937 V, -0.3113 V at 1.024 MHz, 0.6937 V).
     - mod_dc, mod_dc_fast and mod_dc_high at their corners; post-script tests with a record whose windows differ, early and late in the record.
   * - E4
     - The ramp covered +-0.3 V and no DC point sat near full scale, so the summing-node floor and the tail headroom were only seen near zero input.
     - medium
     - mod_ramp covers +-0.6 V. mod_dc_high runs 0.6937 V at every corner and prints the lowest summing node and tail headroom. There the summing node fell below 0 V at ss_cold, because at a bit change Cs1's bottom plate stepped to the old reference at p1d and then 0.8 V to the new one. Integrator 1's DAC switches now close on p1e, after the decision (notes/summing-node-kick.md).
     - ``function_typical`` over +-0.6 V; ``function_high``, ``summing_node_floor_high`` and ``tail_headroom_high`` at every corner.
   * - E5
     - Whole-modulator records decided against the sign of x2 (28 of 293 at tt, up to 27 mV at ff_hot), because the solver stepped across the StrongARM's regeneration.
     - high
     - A bench-only source that drives nothing puts breakpoints 0.25 to 0.4 ns apart through every decision window, which caps the step there alone (notes/comparator-decision-steps.md). trtol 1 was measured as the other way and costs about twice the CPU.
     - Every whole-modulator bench prints ``decisions_against_x2`` (by more than 1 mV) and the largest x2 of a wrong decision, held at zero by the ``decisions_*`` rows at every corner each bench runs.
   * - E6
     - The SNDR script was tested on a continuous sine, not on a single-bit stream.
     - low
     - None needed in the script.
     - tests/test_spectrum.py: sign(sine plus uniform dither) against its closed-form SNDR in two bands and its noise per bin.
   * - E7
     - settle reported 0.0775% at ff_rc_high_hot from a phase with a 5 mV step and 96 mV of carried x2.
     - medium
     - The first run keeps the stretch source's corners beyond its record, so the rerun follows it to the chosen phase, and the bench fails when the rerun's step differs by more than 1% or its x2 by more than 1 mV. The phase is the one with the largest carried x2 among those with a bit change and a step within 80% of the largest (notes/settle-rerun-path.md).
     - settle at every corner prints the rerun's mismatch; settle and wakeup are in ``make crossings``.
   * - E8
     - A latch held at its balance point for a whole phase 1 in a long tone record: the transient has no noise to resolve it.
     - high
     - The fine steps run through the whole decision (E5), and the comparator carries its input-referred noise, 0.50 mV rms from .noise, as a seeded source in series with its input device's gate, one draw a period in phase 2, set by the whole-modulator benches and off in the comparator bench (notes/comparator-balance-noise.md). Decisions are counted against x2 plus the draw, so a draw that outweighs x2 is the device deciding.
     - Every whole-modulator bench prints ``bit_off_rail``, the bit reads more than 0.2 V from a rail, held at zero by the ``bit_reads_*`` rows. The -6 dBFS tone at ss_cold over 4,116 samples, the failing case, is the 256 kHz record of ``make tone-slow`` (sweeps/modulator_sweeps.toml, tone_slow), which prints the same two counts; it takes about 2 h 46 min of one core and is not part of CI.
   * - F1
     - settle_int1, read against x1 after a 7.8 us hold, was 0.068% at ss_cold.
     - high
     - MR2 W=4 lowers o2 to 0.73 V, where the plain switches passing o2 conduct (notes/settle-o2-level.md).
     - settle at every corner, and the row ``settle_hold_drift``.

Results
-------

The R and C results are from the schematic netlists in the first cut's CI sign-off run (``signoff run signoff/modulator.toml``), worst corner, unless another run is named, and the README gives this version's figures. The D results name their runs and say whether the amplifier was the schematic or the extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 6 94

   * - id
     - result
   * - R1
     - Tail source-drain voltage 0.56 V at ss_cold with fast high (``tail_vsd_v``); lowest amplifier input after reset, both phases, 0.20 V (``sum_min_v``, ss_cold). ``make input-cm`` (schematic, amplifier held in reset): at ss_cold with fast high gm1 goes from 102 uS at 0.2 V to 98 uS at 0.5 V, with 0.53 V across the tail at 0.5 V; at a 1.0 V input common mode, far above vcmi, the tail is down to 0.14 V and gm1 to 82 uS (0.17 V with fast low). At ff_hot gm1 stays within 6% from 0.2 to 1.0 V.
   * - R2
     - Loop switch 1.07 kOhm at ss_cold over 0.45 to 0.7 V (``loop_switch_ron``); the low-threshold switch reaches 3.34 kOhm at ss_cold over 0.5 to 1.3 V (``ron_lvt_max_kohm``).
   * - R3
     - Wake-up 27.3 us at tt and 31.2 us at ss_cold. At ff_hot, with the sense capacitors started at 0 V, the o2 common mode is 23 mV off at the first valid sample and the wake-up takes 54.7 us, so the row is pending. With them started at vdda it is 27.3 us.
   * - R4
     - Two-stage margin 70.8 degrees at ss_cold, 72.1 at ff_hot, 73.5 at tt (worse speed setting, 256 kHz in each case). ``make o2-load`` (ss_cold, schematic): with 0, 0.5 and 1 pF more on each o2 the margin is 70.8, 67.2 and 64.8 degrees at 256 kHz and 92.3, 89.1 and 87.9 degrees at 1.024 MHz.
   * - R5
     - Every read bit was within 0.2 V of a rail in every run. At zero input every six bits hold both values from the first sample after rst in all eight mismatch samples at tt and at ss_cold (``reset_alternation``, ``reset_alternation_cold``). A window of four was tried first and failed, because the loop's idle patterns near zero input (1100 and 11110000) hold runs of four equal bits.
   * - R6
     - ``make overrange`` (transistors, tt, schematic): after 300 samples at 105% FS the sinc-squared output stays within 1% FS of the input from 312 samples after the step to 90% FS, and from 256 samples after the step to 50% FS, both within the 512 allowed. The loop did not lock.
   * - R7
     - The DC solution stays within 2.4 mV of the transient at 256 kHz at every corner and within 3.7 mV at ff_hot at 1.024 MHz, but lands 6.5 mV (tt) and 7.2 mV (ss_cold) away in the two-stage configuration at 1.024 MHz. The rows are pending and the cause is not found yet.
   * - R8
     - 3.8 s of CPU a period (``make cpu-cost``, measured while CI used every core). The whole CI run took 32 minutes on 8 cores; with the margin of 2 it would be near an hour, so the sizing rule is not met and stays open.
   * - C1
     - At 1.024 MHz the two-stage margin is 90 to 92 degrees and the gain 91 dB or more at every corner, and the modulator at 1.024 MHz and ss_cold has 0.012% FS of DC error (``function_fast``). The case's concern did not show: the doubled currents raise gm2 with gm1, and the first stage keeps 0.56 V across its tail.
   * - D1
     - On the schematic wakeup gave 35.2 us (tt), 27.3 us (ss_cold) and 35.2 and 39.1 us (ff_hot, both starts). On the first extracted cell the o2 common mode swung about 25 mV with the 0.3 V input at ff_hot and no band held. The cause was the layout's alphabetical track order, which ran o1p beside o2n (42 fF), o1n beside ibp (15 fF) and cm1s beside cm2s (36 fF). With mirrored pairs and vssa shields (notes/layout-coupling.md) the extracted cell gives 35.2 us (tt), 27.3 us (ss_cold) and 39.1 us (ff_hot), with the o2 common mode within 0.6 mV over the last eight samples (signoff sim runs of the wakeup bench, Gear and then the damped trapezoidal rule, the same 39.06 us).
   * - D2
     - Steady-state settle on the extracted amplifier, shielded routing, in the CI run of commit 981e797, before the review repairs E1 to E8 (the README gives this version's figures): 0.0100% at ss_cold, 0.0105% at tt and 0.0087% at ff_hot, with integrator 2's bottom plates on p1e (D8) and the step capped at 50 ns (notes/bench-step-cap.md; 0.0113% at ss_cold before the cap). Before p1e it was 0.0138% at ss_cold, on the first extracted layout 0.032%, and on the schematic at ss_cold 0.045%.
   * - D3
     - Overlap 2.23 ns in all over 11 changes before, 0 after. The charge from refp per change, 0.999 pC before and 1.016 pC after, does not tell the drives apart (dac_charge, tt, schematic).
   * - D4
     - hold fell 1.1 to 1.3 ns after the falling clk edge in all 8 steps at every corner, and the first decision came 12 to 18 ns after clk rose (hold_release, schematic).
   * - D5
     - mod_dc at tt (schematic, trapezoidal): 149,575 time points and 0.037% FS at TMAX 10 ns, 59,522 points and 0.012% FS at 50 ns. Over the 40 sinc-squared windows of each record the DC error spreads by 0.024% and 0.022% (standard deviation), so the two settings differ by about one spread. On the extracted amplifier Gear took 2.66 s of CPU a period (``make cpu-cost``) with a quarter of its steps rejected. The modulator benches now use the trapezoidal rule damped with xmu 0.4 and the KLU solver: a 300-period mod_dc record at tt gave 0.0122% FS in 322 s against 0.0122% FS in 538 s with Gear and KLU (same deck, side by side), and ``make cpu-cost`` gives 1.42 s a period. The wake-up at ff_hot is 39.06 us with either rule. The ramp and settle figures of the CI run are in the README.
   * - D6
     - powerdown gave 0.00184, 0.00183 and 0.00184 uA at ss_cold and 0.00436 uA at ff_hot for records of 2, 8 and 32 periods (schematic), so the figure does not move with the record's length. The operating point converged by gmin and source stepping.
   * - D7
     - The comparator bench gave no late change at any corner at both tolerances after the fix, against 4 in 30 decisions at ff_hot before. In whole-modulator records the idle SR latch flipped twice more, inside a single solver step at a clk edge, with no input of the latch moving, and the decision set it back 13 ns later (notes/comparator-edge-glitch.md, notes/comparator-decision-glitch.md). A solver change or extra capacitance removes it from a given record, so it belongs to the integration. The latch nodes now carry 11 fF each, the post scripts print the periods with two changes as ``bit_glitches``, and the row ``bit_one_change`` holds it at zero over the eight offset samples. With the capacitors in, an earlier build still had one such period in samples 4 and 8, at the same clk edge; the build of this version has none.
   * - D8
     - Concluded: one cause in the circuit, one in the simulator. Integrator settling and the input and reference sampling are not among them. All records are the -6 dBFS 1,250 Hz tone at 1.024 MHz over 2,100 periods on the extracted amplifier (``signoff sim sweeps/modulator_sweeps.toml tone_fast --corner C --at periods=2100``), read by ``lightshare.residual`` over 2,035 periods. "bits" is the record's noise from 5 to 16 kHz, the mean of one bin against a full-scale sine; "ideal" is the ideal loop at the record's fitted coefficients on the record's own sampled input; "agree" is the share of decisions with the sign of integrator 2's state (not kept for the first tt record).

       ========================  =========  =======  ==========  ==========
       design, tolerance         corner     agree    bits dBFS   ideal dBFS
       ========================  =========  =======  ==========  ==========
       bottom plates on p1d      ss_cold    90.8%    -66.2       -78.5
       bottom plates on p1d      tt         --       -76.4       -74.9
       p1e, default (trtol 7)    ss_cold    99.0%    -74.1       -73.8
       p1e, default (trtol 7)    tt         97.3%    -70.5       -76.7
       p1e, default (trtol 7)    ff_hot     91.5%    -62.4       -75.4
       p1e, trtol 1              ss_cold    99.3%    -76.1       -73.5
       p1e, trtol 1              tt         99.5%    -74.1       -76.8
       p1e, trtol 1              ff_hot     99.9%    -79.0       -74.0
       ========================  =========  =======  ==========  ==========

       Before the fix, the comparator fitted a hysteresis of 13 mV at ss_cold (21 mV at 256 kHz, where the bits gave -66.7 against -76.8 dBFS from 1.25 to 4 kHz), from integrator 2's bottom plates moving during its decision (notes/comparator-bottom-plate-kick.md). With them on p1e no hysteresis fits at any corner. At the default tolerances the tt and ff_hot records still had decisions against inputs of up to 32 and 107 mV, where the solver stepped over the regeneration; a 300-period ff_hot deck gave 43 such decisions in 235 periods at the default, none at tenfold tighter reltol, vntol, abstol and chgtol, and none at trtol 1 (notes/comparator-step-control.md). At trtol 1 the decisions against the state's sign are 10, 3 and 14 of 2,055 (tt, ff_hot, ss_cold), all at states under 0.8 mV, and the floor lies from 5.0 dB under (ff_hot) to 2.7 dB over (tt) the ideal loop's, so no excess is left. Referred to the input, integrator 1's residual is -116 dBFS or lower, integrator 2's -120 dBFS or lower and the input sampling's -84 dBFS or lower from 5 to 16 kHz. The 2,100-period records are too short for the 4 kHz SNDR (8 bins), so sndr_fast is left to the model. Each trtol-1 record took 2 h 21 min to 2 h 27 min on one thread, beside two others and a CI run. The CI benches keep the default tolerances: mod_dc at ff_hot gave 0.0000% FS at the default and 0.0122% FS at trtol 1 (96 of 300 bits differ), within the 0.022 to 0.024% spread of D5. A run of the design before p1e at tenfold tighter tolerances at ss_cold was lost unfinished when the machine restarted, and one on the first layout was stopped unfinished after 3 h 10 min of CPU. Earlier records: before the comparator fix, 56.2 dB SNDR in 4 kHz against 89.2 dB for the ideal loop with 88 bit changes outside the decision window; before the latch capacitors, 67.2 dB with 12 latch flips of D7.
   * - E1
     - From the whole CI run named in the README (extracted amplifier): wake-up 23.44 us at ff_hot and 27.34 us at tt and ss_cold, with the sample after it at 27.34 and 31.25 us, and 23.44 to 27.34 us (sample after it 31.25 us or less) over eight mismatch samples at ff_hot. Before the fix the ff_hot wake-up was 39.06 us (notes/wakeup-preset.md). The wake-up band now holds vcmi within 1% of its settled level beside the bias current and both common modes. At ss_cold vcmi is 4.5 to 5.5% low at the first valid sample, which moves the wake-up there by one sample (27.34 us against 23.44 us without the vcmi monitor, signoff sim wakeup at ss_cold). Reset is five periods at 256 kHz in every whole-modulator bench, so the sequencer must hold rst for five. The operating-point rows did not share the cause: 10.0 and 11.1 mV at ss_cold, still pending.
   * - E2
     - tgate_out is 1.09 kOhm at most over 0.2 to 1.3 V at ss_cold. In mod_dc_high o2 spans 0.34 to 1.07 V. The two-stage margin is 59.4 to 61.8 deg, the same at 0.75 FS and at zero input. The MIM bottom plates add 140 fF a side on Ci1 and 18 fF on Cs1 (notes/mim-bottom-plate.md). Integrator 2's output switches, which pass o1, were moved to tgate_out too, but on the floating x2 plates that gate made the comparator decide against x2 at ff_hot, so they are the plain gate again and their 1.5 kOhm at 0.74 V (ss_cold) stays open (notes/x2-switch-lvt.md, signoff/pending).
   * - E3
     - Worst window of the settled record: 0.018% FS at 0.2937 V (mean within 0.004%), 0.028% FS at -0.3113 V and 1.024 MHz, 0.067% FS at 0.6937 V. The ideal loop with the same coefficients, started from zero and read over the same ten windows, gives 0.030% FS at 0.3671 FS and 0.043% FS at 0.8671 FS, so the DC figures are of the size of the ideal loop's own window-to-window ripple.
   * - E4
     - The ramp over +-0.6 V gives 0.032% FS at tt. At 0.6937 V the summing node stays 46 mV above ground at ss_cold, where it fell to -16.7 mV with the DAC switches on p1d, and the tail keeps 0.43 V.
   * - E5
     - Every nominal whole-modulator record of the CI run has no decision against x2 by more than 1 mV; before the fix mod_dc had 26 at tt and mod_ramp 39 (notes/comparator-decision-steps.md). trtol 1 over the whole record gave the same at 2.3 times the CPU, the forced steps at 1.19 to 1.65 times, depending on the bench. Under mismatch the comparator's own offset decides against x2 by up to 25 mV, so those records are read against a threshold fitted to each record (-16.7 to +13.2 mV over the eight offset samples). One decision remains against it in offset samples 4 and 8 (2.6 and 1.4 mV) and in wake-up sample 8, whose 19 decisions give a poor fit; these rows are pending. The offset samples rerun at trtol 1 left sample 8 with two such decisions and sample 4 with none, and in the three records that keep one, decisions of both signs lie mixed over 1.5 to 3 mV around the fitted threshold, so under mismatch the comparator's threshold moves from decision to decision by more than the count's 1 mV margin (notes/mismatch-decisions.md). Four cheaper ways through the decision were measured and not taken (notes/decision-window-cpu.md), so the CI's CPU over its budget stays pending (ci-cpu).
   * - E6
     - The SNDR of sign(sine plus dither) is within 0.5 dB of its closed form in both bands and its noise a bin within 0.3 dB.
   * - E7
     - With the old choice at ff_rc_high_hot the rerun reproduced the chosen phase (within 0.077%) and the figure was still 0.0775%, so the choice was the cause there. With the new choice it is 0.0094% at a 156 mV step (signoff sim settle at that crossing). In the CI run the rerun's step differs by 0.020% or less and its carried x2 by under 0.1 uV. settle now runs at tenfold tightened tolerances rather than hundredfold, which moved the ss_cold figure from 0.0173% to 0.0195% and halved its CPU. A later ``make crossings`` run of commit abe2260 ran settle and wakeup at all four crossings (Crossings, below): settle is 0.0098% at ff_rc_high_hot and misses its 0.05% at ss_rc_low_cold with 0.0551% (F1).
   * - E8
     - No bit read off the rails in any record of the CI run. The comparator's noise is 0.50 mV rms at tt, 0.37 mV at ss_cold and 0.87 mV at ff_hot by the .noise estimate (notes/comparator-balance-noise.md); the benches use the tt figure. The 4,116-sample -6 dBFS 250 Hz tone at ss_cold, the failing case, was run to its end once (``signoff sim sweeps/modulator_sweeps.toml tone_slow --corner ss_cold``, commit 88be9d7, amplifier extracted, other blocks schematic, 9,685 s of CPU; two earlier runs were lost unfinished when the machine restarted). No bit read off the rails in its 4,115 decisions, where the review's run had one latch held at its balance point for a whole phase 1. One decision went against x2 (-7.33 mV): bit stayed low through the decision and rose 150.7 ns after cclk, inside a single 25.9 ns solver step with no clock edge near it, against 2.1 to 4.1 ns for every other change of bit, so the idle latch was flipped by the integration (notes/tone-slow-latch-flip.md, pending as tone-slow-latch-flip). The post script first failed on this record, because the 250 Hz tone is bin 4 of 4,096, inside the window's DC skirt (notes/tone-slow-dc-skirt.md); with the fixed post, run by hand on the same record, the noise from 1.25 to 4 kHz is -79.2 dBFS a bin (-70.7 to -76.9 dBFS in the four pieces of 1,024 samples), and lightshare.residual gives -54.0 dBFS from 5 to 16 kHz against -53.0 dBFS for the ideal loop at the record's fitted coefficients, with integrator 1's residual at -119.6 dBFS, integrator 2's at -105.6 dBFS and the input sampling's at -113.4 dBFS referred to the input.

Crossings
---------

``make crossings`` runs each block's shortest bench (amp_loop, startup, tgate, clkgen, comparator, powerdown, settle and wakeup) at four corners beyond the specification's three: slow and hot (ss, 1.71 V, 85 C), fast and hot at low supply (ff, 1.71 V, 85 C), and passives against transistors (ss devices with low R and C at 0 C and 1.71 V, ff devices with high R and C at 85 C and 1.89 V). The amplifier is the extracted cell and the other blocks are schematics. It is not part of CI. The table gives the worst figure of each row over the four corners for the version with the review repairs E1 to E8 (commit abe2260), from one ``make crossings`` run (``signoff sim sweeps/crossings.toml`` with the eight benches at the four corners). The earlier table, of the version before the repairs, had no settle or wakeup rows.

A first run of this version's amp_loop, still with gmin stepping first, found a DC state with the amplifier's gain gone at ff_rc_high_hot (no crossover, 11 mV from the transient), and an earlier run on the first layout one 588 mV away at ss_rc_low_cold. Both were the bench's DC solution, not the circuit (notes/ac-op-gmin-state.md).

.. list-table::
   :header-rows: 1
   :widths: 24 16 30 30

   * - row
     - limit
     - worst over the crossings
     - status
   * - pm_two_stage
     - 55 deg or more
     - 59.4 deg (ff_hot_low)
     - met
   * - pm_one_stage, pm_cm_first, pm_cm_second
     - 55 deg or more
     - 82.5 deg (pm_cm_first, ff_rc_high_hot)
     - met
   * - settle_int1
     - 0.05% or less
     - 0.0056% (ss_hot), 0.0078% (ff_hot_low), 0.0098% (ff_rc_high_hot), 0.0551% (ss_rc_low_cold: phase 35, x2 carried -12.2 mV, 154.6 mV step; the rerun reproduced the step within 0.06% and x2 within 0.03 uV)
     - missed at ss_rc_low_cold in that version (notes/settle-rc-crossing.md); the o2 level of F1 mends it, and read against the settled value this version gives 0.0016% (ss_rc_low_cold) to 0.0160% (ff_rc_high_hot) at the four crossings and the two with R and C apart (signoff sim settle at each, extracted amplifier)
   * - bias_startup
     - 40 us or less
     - 1.10 us (ss_hot)
     - met
   * - wakeup, wakeup_margin
     - 40 us or less
     - 23.4 to 27.3 us, next sample 27.3 to 31.25 us at every crossing
     - met
   * - decisions_wakeup, bit_reads_wakeup
     - 0
     - 0 at every crossing
     - met
   * - pd_current
     - 1 uA or less
     - 0.0050 uA (ff_rc_high_hot)
     - met
   * - loop_switch_ron
     - 1.4 kOhm or less
     - 1.09 kOhm (ss_rc_low_cold)
     - met
   * - nonoverlap_gap, nonoverlap_gap_max
     - 5 to 20 ns
     - 8.37 ns (ff_rc_high_hot) to 13.8 ns (ss_hot)
     - met
   * - decision_before_p1e
     - 7 ns or more
     - 11.88 ns (ss_rc_low_cold)
     - met
   * - phase_order, comparator_sign, comparator_late_bit, comparator_edge_glitch
     - 0
     - 0 at every crossing
     - met
   * - decision_time
     - 5 ns or less
     - 3.96 ns at 100 uV (ss_rc_low_cold)
     - met
   * - decision_window
     - 5 ns or more
     - 5.84 ns (ff_rc_high_hot)
     - met
   * - loop_operating_point
     - 5 mV or less
     - 7.0 to 9.7 mV, worst at ff_rc_high_hot (the o2 common mode, notes/o2-cm-tail.md)
     - missed, in signoff/pending
