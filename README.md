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

Every figure below comes from the schematic netlists (xschem, with junction areas and estimated wire loads) simulated by the CI sign-off run `signoff run signoff/modulator.toml` of this version, at the three corners of the specification (tt: 1.8 V, 27 C; ss_cold: 1.71 V, 0 C, high R and C; ff_hot: 1.89 V, 85 C, low R and C). Nothing is extracted yet, because the amplifier is not drawn. The worst corner is given.

| row | limit | result, worst corner | status |
|---|---|---|---|
| function_typical: ramp error of the sinc-squared output, 256 kHz | 0.5 % FS | 0.064 % FS (tt) | met |
| function_corners: DC error at 0.3 V, 256 kHz | 0.5 % FS | 0.061 % FS (ff_hot) | met |
| function_fast: DC error at 0.3 V, 1.024 MHz (project row) | 0.5 % FS | 0.012 % FS (ss_cold) | met |
| function_mismatch: zero-input offset, 8 samples | 1 % FS | 1.05 % FS (tt, sample 7) | pending |
| offset_sigma (stretch) | 2 mV | 3.9 mV | missed |
| pm_two_stage | 55 deg | 70.8 deg (ss_cold) | met |
| pm_one_stage | 55 deg | 88.2 deg (ff_hot) | met |
| pm_cm_first | 55 deg | 80.3 deg (tt) | met |
| pm_cm_second | 55 deg | 103.1 deg (ff_hot) | met |
| gain_two_stage | 65 dB | 91.2 dB (ff_hot, 1.024 MHz) | met |
| settle_int1: integrator 1 at 1.024 MHz, largest step | 0.05 % | 0.035 % (ss_cold) | met |
| bias_startup | 40 us | 1.1 us (ss_cold) | met |
| wakeup | 40 us | 54.7 us (ff_hot); 27.3 us at tt | pending |
| pd_current | 1 uA | 0.045 uA (ss_cold) | met |
| power, 256 kHz | 150 uW | 80.0 uW (tt) | met |
| sndr, model_agreement, sndr_fast | | model not built | pending |
| sequencer rows | | sequencer not built | pending |

The margins and the gain are the worse of the two speed settings. The rows marked (extracted) in the specification (the four margins and settle_int1) are met here on the schematic only; their extracted figures wait for the amplifier layout. The project's own rows from the design review are in doc/design_review.rst.

Rows that are not met, and parts that are not built yet, are listed in signoff/pending with their reasons, so the sign-off verdict is SIGNOFF OPEN.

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
| xschem/ | leaf cells: amp, bias, clkgen, comparator, tgate, tgate_lvt |
| spice/ | hand-written integrator 1, integrator 2 and the top-level modulator |
| benches/ | ngspice decks of every specification row, and their shared includes |
| lightshare/ | sinc-squared decimation, SNDR and the post scripts of the benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| sweeps/ | longer runs that are make targets rather than CI (overrange, input-cm, o2-load) |
| tests/ | pytest tests, with their inputs in tests/cases/ and the planted fault in tests/faults/ |
| doc/ | design review, notes on design failures, plots |

## CPU cost

`make cpu-cost` runs 50 periods of mod_dc at tt on one thread and divides the CPU time by 50. It gave 3.8 s of CPU a sample period, model loading and the power-down start included, measured while a CI run used every core (schematic). The CI configuration simulates about 5,300 transistor periods (300 for each DC point and mismatch sample, 420 for the ramp), about 5.5 hours of CPU at that rate. On 8 cores the whole CI run took 32 minutes, of which the specification check was 1,905 s, with mod_ramp alone about 26 minutes. signoff starts the benches in the order of the specification's rows, so mod_ramp starts some minutes in. A margin of 2 on the measured cost, as the design review asked, would put CI near an hour, and the records are already at the length that the 256-sample sinc-squared average needs, so that margin is not met and the item stays open in doc/design_review.rst.

## Not built yet

The behavioural model, the wake-up sequencer, the amplifier layout and the datasheet are not built yet; signoff/pending lists them with the rows that wait for them.
