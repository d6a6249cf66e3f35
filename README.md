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

The amplifier is drawn (layout/amp.tcl, `make layout`) and is DRC and LVS clean in `signoff run signoff/amp.toml`, which also holds its drawn phase margin alone (amp_alone) at every corner. Every modulator bench simulates its capacitance-only extraction, so every amplifier figure below is from the extracted layout, and the other blocks are schematic netlists with junction areas and estimated wire loads. The figures come from the whole CI run of this version on a clean clone (`.ci/run` of commit 981e797, worst of tt, ss_cold and ff_hot unless a corner is named).

| row | limit | result | status |
|---|---|---|---|
| pm_two_stage | 55 deg | 60.4 deg (tt), 61.0 (ss_cold), 60.8 (ff_hot); amp alone 60.6 to 61.1 deg | met |
| pm_one_stage, pm_cm_first, pm_cm_second | 55 deg | 82.1 deg or more | met |
| gain_two_stage | 65 dB | 99.3 dB (ff_hot, 1.024 MHz) to 109.7 dB | met |
| settle_int1, steady state, 1.024 MHz | 0.05 % | 0.0100 % (ss_cold), 0.0105 % (tt), 0.0087 % (ff_hot) | met |
| wakeup | 40 us | 27.3 (ss_cold) to 39.1 us (ff_hot) | met |
| function_typical (ramp, tt) | 0.5 % FS | 0.030 % FS | met |
| function_corners (DC) | 0.5 % FS | 0.012 % FS (tt) | met |
| function_fast (1.024 MHz, ss_cold) | 0.5 % FS | under 0.0001 % FS | met |
| function_mismatch, 8 samples at tt | 1 % FS | 0.38 % FS worst (3.0 mV, sample 6) | met |
| offset_sigma (stretch) | 2 mV | 1.85 mV over the 8 samples | met |
| power (tt) | 150 uW | 80.1 uW | met |
| pd_current | 1 uA | 0.0048 uA (ff_hot) | met |
| decision_time (100 uV, ss_cold) | 5 ns | 4.10 ns | met |
| nonoverlap_gap, nonoverlap_gap_max (project rows) | 5 to 20 ns | 8.43 ns (ff_hot) to 12.93 ns (ss_cold) | met |
| decision_before_p1e (project row) | 7 ns | 9.60 ns (ff_hot) to 14.78 ns (ss_cold) | met |
| bit_one_change, 8 samples at tt | 0 | 0 | met |
| ac_operating_point, loop_operating_point | 5 mV | 8.9 mV and 10.3 mV (ss_cold, 1.024 MHz): the o2 common mode has not settled when phase 1 ends | pending |

The drawn cell is 160.8 um by 281.2 um (45,174 um2, `signoff run signoff/amp.toml`).

![amplifier layout](doc/amp_layout.png)

The design review's findings D1 to D8 and their results are in doc/design_review.rst. Rows that are not met and parts that are not built yet are listed in signoff/pending with their reasons, so the sign-off verdict is SIGNOFF OPEN.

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
| benches/ | ngspice decks of every specification row, and their shared includes (decision_steps.inc holds the forced time points through each comparator decision and the comparator's noise) |
| lightshare/ | sinc-squared decimation, SNDR, the post scripts of the benches, and the per-period residuals of the integrators and the comparator in a tone record (residual.py) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| sweeps/ | longer runs that are make targets rather than CI (overrange, input-cm, o2-load, crossings, tone) |
| tests/ | pytest tests, with their inputs in tests/cases/ and the planted fault in tests/faults/ |
| doc/ | design review, notes on design failures, plots |

## CPU cost

The modulator benches run the trapezoidal rule damped toward backward Euler (xmu 0.4) with the KLU solver and a 50 ns cap on the time step (doc/notes/trap-ringing-latch.md). `make cpu-cost` measures the CPU time of a period by difference (60 and 0 periods of mod_dc at tt on one thread, extracted amplifier): 1.59 s with integrator 2's bottom plates on p1e (three single-thread simulations running beside it), against 1.42 s before p1e and 2.66 s with Gear integration and the default solver. The settle bench and the settled transients of amp_ac and amp_loop cap the step at 50 ns as well (doc/notes/bench-step-cap.md).

The whole CI run of this version (commit 981e797; the commits after it change only documents) on a clean clone with an empty HOME (`/usr/bin/time -v .ci/run` on the 8-core machine, nothing else running) took 27 min 58 s of wall time and 11,780 s of CPU (11,723 s user, 57 s system), and ended with SIGNOFF PASS for the amplifier and SIGNOFF OPEN for the modulator. On 2 cores that CPU time alone needs about 98 minutes. The run of the commit before the step caps (0f67656) took 32 min 17 s and 13,498 s of CPU. The longest single benches are the steady-state settle runs and the 300-period whole-modulator records.

## Not built yet

The behavioural model, the wake-up sequencer and the datasheet are not built yet; signoff/pending lists them with the rows that wait for them. The crossings (`make crossings`) are recorded in doc/design_review.rst.
