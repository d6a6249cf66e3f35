# lightshare-modulator

lightshare-modulator is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator in SKY130 at 1.8 V, for the biopotential ADC of a wearable ECG and EMG patch. It samples at 256 kHz or 1.024 MHz, both at an oversampling ratio of 128, against a ±0.8 V differential full scale from bench references (refp 1.3 V, refn 0.5 V, vcm 0.9 V).

One amplifier serves both integrators in turn. In phase 1 (clk high) it is a two-stage Miller amplifier closing integrator 1; in phase 2 its second stage is switched out and parked, and the folded-cascode first stage alone closes integrator 2. The detached integrating capacitor keeps its charge with its summing plate parked at vcmi (0.5 V) and its output plate floating. The comparator reads x2 from the floating output plates of Ci2 early in phase 1.

```
               phase 2                                phase 1
  inp, inn ──► Cs1 2 pF ──► s1 ───┐            ┌──── s2 ◄── Cs2 0.4 pF ◄── x1 (o2)
  DAC ───────► (phase 1)      Ci1 20 pF     Ci2 1 pF         Cf2 40 fF ◄── DAC
                                  │                                            │
                  ┌───────────────┴────────────┴───────────────┐
                  │ amp: folded cascode ─ o1 ─ class A ─ o2    │
                  │ Miller Cc and second stage in phase 1      │
                  │ CMFB on o1 and on o2, preset in hold       │
                  └────────────────────────────────────────────┘
  bias: constant-gm, ibp and ibn, vcmi     clkgen: p1 p2 p1d p2d, cclk, hold
  comparator: StrongARM and SR latch ──► bit ──► DAC select (refp, refn)
```

## Results

The amplifier is drawn (layout/amp.tcl, `make layout`) and is DRC and LVS clean in `signoff run signoff/amp.toml`, which also holds its drawn phase margin alone (amp_alone) at every corner. Every modulator bench simulates its capacitance-only extraction, so every amplifier figure below is from the extracted layout, and the other blocks are schematic netlists with junction areas and estimated wire loads. The figures come from the whole CI run of commit b2a1380 on a clean clone (`.ci/run`, worst of tt, ss_cold and ff_hot unless a corner is named), the version with the o2 level lowered (doc/notes/settle-o2-level.md), which gave the same figures as the run of f981334 that the notes and signoff/pending cite. Every whole-modulator record counts its comparator decisions against the sign of x2 and its bit reads off the rails, and every DC figure is the worst sinc-squared window of the settled record (16 samples after rst onward) at an input off the 1/8192 grid.

| row | limit | result | status |
|---|---|---|---|
| pm_two_stage | 55 deg | 58.7 deg (tt), 59.5 (ss_cold), 59.4 (ff_hot), 59.2 to 60.0 at 0.75 FS; amp alone 59.3 to 59.7 deg | met |
| pm_one_stage, pm_cm_first, pm_cm_second | 55 deg | 82.3 deg or more | met |
| gain_two_stage | 65 dB | 98.8 dB (ff_hot, 1.024 MHz) to 109.5 dB | met |
| settle_int1, steady state, 1.024 MHz, x1 at the end of phase 1 against x1 after the phase is held for 7.8 us | 0.05 % | 0.0153 % (tt), 0.0047 % (ss_cold), 0.0120 % (ff_hot), each at a step of 155 mV; x1 printed no change over the last 2 us of the hold at any corner (settle_hold_drift) | met |
| wakeup, to the first comparator decision after hold falls | 40 us | 27.3 us at tt, ss_cold and ff_hot | met |
| wakeup_margin, wakeup_mismatch (project rows, sample after the wake-up) | 40 us | 31.2 us or less at every corner and in the 8 ff_hot mismatch samples | met |
| function_typical (ramp over +-0.6 V, tt) | 0.5 % FS | 0.024 % FS | met |
| function_corners (DC, 0.2937 V) | 0.5 % FS | 0.018 % FS worst window (mean of the windows within 0.008 %) | met |
| function_high (project row, DC 0.6937 V) | 0.5 % FS | 0.067 % FS worst window (ss_cold) | met |
| function_fast (1.024 MHz, ss_cold, -0.3113 V) | 0.5 % FS | 0.028 % FS worst window | met |
| function_mismatch, 8 samples at tt | 1 % FS | 0.65 % FS worst window (sample 7) | met |
| offset_sigma (stretch) | 2 mV | 3.6 mV over the 8 samples (mean of each record's windows) | missed, stretch |
| summing_node_floor_high, tail_headroom_high (project rows, 0.6937 V) | 0 V, 0.15 V | 49 mV and 0.43 V (ss_cold) | met |
| o2 within the tgate_out band (project rows) | 0.2 to 1.3 V | 0.26 (ff_hot) to 1.01 V (ss_cold) | met |
| loop_switch_ron | 1.4 kOhm | 1.09 kOhm (ss_cold), tgate over 0.45 to 0.7 V and tgate_out over 0.2 to 1.3 V | met |
| decisions against x2, bit reads off the rails (project rows) | 0 | 0 in every other nominal record (mod_dc at ff_hot is the next row) | met |
| decisions_dc (project row, mod_dc) | 0 | 1 of 279 decisions at ff_hot, against x2 by 1.18 mV after a high bit (doc/notes/decisions-dc-ff-hot.md) | pending |
| decisions against x2 under mismatch (project rows) | 0 | 1 in offset samples 4 and 6, 4 in sample 8 and 1 in wake-up sample 8, against the comparator's fitted threshold | pending |
| power (tt) | 150 uW | 79.8 uW | met |
| pd_current | 1 uA | 0.0050 uA (ff_hot) | met |
| decision_time (100 uV, ss_cold) | 5 ns | 4.10 ns | met |
| nonoverlap_gap, nonoverlap_gap_max (project rows) | 5 to 20 ns | 8.37 ns (ff_hot) to 12.83 ns (ss_cold) | met |
| decision_before_p1e (project row) | 7 ns | 9.53 ns (ff_hot) to 15.2 ns (ss_cold) | met |
| bit_one_change, 8 samples at tt | 0 | 0 | met |
| ac_operating_point, loop_operating_point | 5 mV | 9.5 mV and 10.9 mV (ss_cold, 1.024 MHz): the o2 common mode has not settled when phase 1 ends | pending |

The wakeup bench counts valid samples from the falling clk edge at which hold falls. The comparator is held in reset through the phase 1 before that edge, so the bit read there is no decision, and the first decision is read one period later. At ff_hot the band already holds at that edge, so the bench's t_wake reads 23.4 us there, but the first bit that firmware can use comes at 27.3 us at every corner (the bench's t_next at ff_hot, t_wake at tt and ss_cold).

offset_sigma was 1.85 mV in the previous version, read from each record's last window. The spread of the offsets now comes with comparator thresholds of -16.6 to +10.4 mV fitted in the same records, and its cause has not been separated between the comparator's mismatch, the DAC switches on p1e and the reading over every window.

Outside CI, the 256 kHz -6 dBFS tone record at ss_cold (`make tone-slow`, run once on commit 88be9d7, amplifier extracted, other blocks schematic, 2 h 46 min of one core) read no bit off the rails in 4,115 decisions, but one decision went against x2 (-7.33 mV) where the idle latch that holds bit flipped inside a single 25.9 ns solver step, 150.7 ns after the comparator's clock; it is listed in signoff/pending, and doc/design_review.rst (E8) gives the record's noise figures.

## Behavioural model

The SNDR rows come from the model of the loop in lightshare/model.py (doc/model.md), whose parameters come from block benches at each corner (lightshare/characterise.py and benches/model/). Its bench, `signoff sim sweeps/modulator_sweeps.toml model`, is not in CI yet: its block benches ran to the end at tt but failed at ss_cold and ff_hot (doc/notes/model-bench-corners.md), so sndr and model_agreement stay in signoff/pending. The figures below are from the model with the tt parameters of `signoff sim sweeps/modulator_sweeps.toml model_parameters --corner tt` (circuit of f81d8a5, amplifier extracted, other blocks schematic, 304 s of CPU). The block decks of that run are those of f81d8a5. They are not a run of the whole model bench.

| figure | limit | result (tt) | source |
|---|---|---|---|
| sndr, -6 dBFS 253.9 Hz, 1 kHz band, 256 kHz, 65,536 samples, every term on | 70 dB | 80.6 dB | model |
| sndr_fast, -6 dBFS 1015.6 Hz, 4 kHz band, 1.024 MHz (stretch) | 68 dB | 80.7 dB | model |
| model_agreement, three DC inputs (-0.4613, 0.1037, 0.6963 V), every settled window | 0.5 % FS | 0.024 % FS | model against the model bench's own three 280-period records on transistors, run by hand with its record decks (1,434 s of CPU, no decision against x2, no bit read off the rails, transistor DC errors 0.014 to 0.023 % FS) |
| dynamic range, 256 kHz / 1.024 MHz | | 86.4 / 87.5 dB | model (`python3 -m lightshare.sweeps`, the sweep of `make sweeps` at tt alone) |
| Schreier's figure of merit, 256 kHz / 1.024 MHz | | 157.2 / 161.8 dB | model, with 82.5 and 149.1 uW from the power bench at tt |

The amplifier's in-band noise of 18.8 uV rms (0.1 Hz to 1 kHz, 1/f included) is a .noise estimate, because ngspice has no periodic noise analysis, and it is larger than kT/C (about 8 uV). The clock jitter of 100 ps rms is an assumption about the clock source, not a simulation.

`make tone` compares long tone records on transistors with the model on the same input, noise terms off, in octaves from fs/256 to fs/8. Its comparison (`python3 -m lightshare.tone_compare`), run on the tt record at 256 kHz alone (4,096 samples, circuit of 21e4182) with the tt parameters above, finds the model within 1.6 dB of the transistors in every octave (worst 2 to 4 kHz). That record also has one decision against x2 by 61.6 mV, where the idle latch flipped in a long solver step (doc/notes/tone-slow-tt-latch-flip.md, pending). The 1.024 MHz record at ss_cold (4,096 samples, circuit of 21e4182, 1 h 59 min of one core) read 74.8 dB SNDR in 4 kHz with no decision against x2 and no bit off the rails. `make tone TONE_RECORDS=/tmp` then compared all three records with parameters measured by the changed block benches (working tree between f81d8a5 and 19e3eb2, 700 s of CPU): tt at 256 kHz agrees within 1.6 dB, but both ss_cold records miss in their lowest octave alone, by -6.2 dB at 256 kHz (1 to 2 kHz) and +6.4 dB at 1.024 MHz (4 to 8 kHz), while every higher octave agrees within 2.8 dB. A 0.5% rms scatter of the capacitor ratios moves the model's lowest octave over about 8 dB, so one 4,096-sample record cannot tell a missing mechanism from a small ratio difference there; the x2 leak that a fit of the ss_cold records shows (+1.7e-3 a period against the model's -3.9e-4) is not explained yet (doc/notes/tone-lowest-octave.md, pending). `make sweeps` stopped at ff_hot, where the block benches then failed; `python3 -m lightshare.sweeps` on the tt and ss_cold parameters gave at ss_cold 80.6 dB at -6 dBFS, a dynamic range of 87.1 dB and a figure of merit of 159.1 dB at 256 kHz (62.8 uW), and 87.4 dB and 162.7 dB at 1.024 MHz (117.0 uW), from the model (doc/sndr_vs_amplitude.png).

The drawn cell is 160.8 um by 281.2 um (45,174 um2, `signoff run signoff/amp.toml`).

![amplifier layout](doc/amp_layout.png)

The design review's findings D1 to D8 and E1 to E8, the settling fault F1, and their results are in doc/design_review.rst. Rows that are not met and parts that are not built yet are listed in signoff/pending with their reasons, so the sign-off verdict is SIGNOFF OPEN.

## Getting started

The machine needs ngspice 45, xschem, the SKY130 PDK under `$PDK_ROOT`, GNU make, Python 3.11 and the sign-off command `signoff`. signoff is a tool the project needs and does not contain; only a run whose last line is SIGNOFF PASS is signed off.

```
python3 -m pip install numpy scipy pytest matplotlib && make main
make check
```

The first command installs the Python packages and runs the main job: the whole modulator follows a slow ramp at tt, and the job prints the worst error of the sinc-squared output against the input, the output and input of every 20th window, and writes doc/ramp_tt.png (the plot below, made this way from the tt run). The second command is the test command: the pytest suite of the lightshare package, then `signoff run` on every configuration in signoff/. CI (.ci/run) installs what it uses and calls `make check`.

![sinc-squared output against the input ramp, tt, schematic](doc/ramp_tt.png)

## Repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: amp, bias, clkgen, comparator, presetgen (end of the amplifier's common-mode preset), tgate, tgate_lvt, tgate_out (wide low-threshold gate of the switches that pass o2 in a loop) |
| layout/ | the Magic script that draws the amp cell, its plot script and the coupling report of its extraction (`make coupling`) |
| spice/ | hand-written integrator 1, integrator 2 and the top-level modulator |
| benches/ | ngspice decks of every specification row, the model's block decks in benches/model/, and their shared includes (decision_steps.inc holds the forced time points through each comparator decision and the comparator's noise) |
| lightshare/ | sinc-squared decimation, SNDR, the post scripts of the benches, the per-period residuals of the integrators and the comparator in a tone record (residual.py), the behavioural model (model.py), its block benches' driver (characterise.py), the model bench (model_bench.py), and the tone comparison and sweeps of `make tone` and `make sweeps` |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| sweeps/ | longer runs that are make targets rather than CI (overrange, input-cm, o2-load, crossings, tone, tone-slow, sweeps, and the model bench until it joins CI) |
| tests/ | pytest tests, with their inputs in tests/cases/ and the planted fault in tests/faults/ |
| doc/ | design review, notes on design failures, plots |

## CPU cost

The modulator benches run the trapezoidal rule damped toward backward Euler (xmu 0.4) with the KLU solver and a 50 ns cap on the time step (doc/notes/trap-ringing-latch.md). Every whole-modulator bench also forces time points 0.25 to 0.4 ns apart through each comparator decision (benches/decision_steps.inc, doc/notes/comparator-decision-steps.md), which costs 1.19 to 1.65 times the CPU of the same record without them, against 2.3 times for trtol 1 over the whole record.

The whole CI run of commit b2a1380 on a clean clone with an empty HOME (`/usr/bin/time -v .ci/run` on the 8-core machine, with no other simulation beside it) took 42 min 0 s of wall time and 19,074 s of CPU (18,984 s user, 90 s system). It passed its 420 tests and ended with SIGNOFF PASS for the amplifier and SIGNOFF OPEN for the modulator, whose only unmet rows are those listed in signoff/pending, and its figures are those of the table above. By the times of its run folders, the eight offset samples took about 6,630 s, mod_dc 2,600 s, mod_dc_high 2,330 s, settle 1,690 s, mod_ramp 1,250 s and every other bench under 850 s. The run of f981334, with the same circuit and benches and nothing beside it, gave the same figures in 51 min 53 s and 23,679 s (23,574 s user, 105 s system), so the host's speed alone moved the CPU by a quarter between the two. The held rerun of settle costs about 600 s more than its earlier stretched one over the three corners. The whole CI run of commit f81d8a5 took 1 h 4 min 20 s and 19,357 s of CPU (19,284 s user, 73 s system). It ran beside up to two single-thread block-bench simulations throughout and, for its first 20 minutes, beside the model bench at ss_cold and ff_hot (up to eight more simulations), so its time and CPU are high for its benches, which are those of b73bc3a. The whole CI run of commit b73bc3a, with no other simulation beside it, took 35 min 43 s of wall time and 15,957 s of CPU (15,892 s user, 65 s system). The runs of 88be9d7 and 86ac638, with the same benches and one single-thread simulation beside each, took 43 min 46 s and 17,446 s (17,373 s user, 73 s system) and 53 min 16 s and 21,134 s (21,052 s user, 82 s system). By a sampler of each ngspice process's CPU in the run of 86ac638, the eight offset samples took 7,686 s, mod_dc 2,848 s, mod_dc_high 2,614 s, mod_ramp 1,442 s, settle 1,079 s and every other bench under 900 s. The run of 598be91, with the same benches, took 40 min 33 s and 18,144 s (18,080 s user, 64 s system) beside one or two single-thread simulations for part of the time; the benches are the same, so the difference is the load and speed of the host. All are over the budget of about 12,000 s: on 2 cores the CPU alone needs 133 to 197 minutes, more than the 120 minutes that CI has there. The growth over the previous version (11,780 s) comes from the forced decision steps (about +3,000 s, most of it in the eight offset samples), the large-input DC point at three corners (about +2,000 s) and the wake-up mismatch samples (about +700 s), less the settle bench's shorter reset and looser tolerances (about -1,500 s) and the short zero-input record at ss_cold (about -500 s). The budget miss is listed in signoff/pending (ci-cpu). Four attempts to cheapen the records were not taken (doc/notes/decision-window-cpu.md): a step sensor on the comparator's latch and a window placed by a short first run at each corner and sample both gave decisions against x2 at ff_hot; device bypass saved 14 to 22% of the CPU but moved the wakeup bench's t_wake at ff_hot from 23.4 to 27.3 us and its common-mode errors fivefold; and a smooth step limiter in place of the grid of breakpoints saved 23% but gave decisions against x2 at ff_hot and ss_cold in 285-period records. The host's speed changes with outside load (the same 40-period record took 65 s to 245 s of CPU at different times), so CPU figures compare only runs started together.

## Not built yet

The wake-up sequencer and the datasheet are not built yet, and the model bench is not in CI; signoff/pending lists them with the rows that wait for them. The sequencer must hold rst for five periods at 256 kHz (24 at 1.024 MHz), and the amplifier's common-mode preset now ends at the second falling clk edge after pd in its own cell (presetgen). `make crossings` now includes settle and wakeup, and doc/design_review.rst records its run of commit abe2260 at the four crossings: every row is met there except loop_operating_point (pending) and, in that version, settle_int1 at ss_rc_low_cold. settle_int1, now read against the settled value, is met at every crossing by this version, from 0.0016% at ss_rc_low_cold to 0.0160% at ff_rc_high_hot (`signoff sim sweeps/crossings.toml settle` at each of the four crossings and the two corners with R and C apart, amplifier extracted, other blocks schematic; doc/notes/settle-o2-level.md). The other benches of `make crossings` were not rerun on this version.
