# The switches that pass o2 left their band at large inputs

Two pairs of switches pass o2: the output switches of integrator 1 (Xop, Xon, inside the two-stage loop) and integrator 2's sampling switches (Xbop, Xbon). Both were the plain tgate, and loop_switch_ron read it only from 0.45 to 0.7 V. o2 settles at 0.68 to 0.81 V at a 0.87 FS input, and at ss_cold the plain tgate is 1.07 kOhm at 0.70 V, 1.67 kOhm at 0.75 V and 3.17 kOhm at 0.80 V (tgate sweep at ss_cold, the corner's 1.71 V gate drive).

## What o2 reaches

mod_dc_high runs the whole modulator at 0.6937 V (0.87 FS) and prints the highest and lowest o2 over the record from 16 periods after reset. The range is set by a kick, not by the settled levels. The comparator decides early in phase 1, after p1d has already put Cs1's bottom plate on the old bit's reference, so on every bit change the plate then moves 0.8 V the other way. At this input that happens once every 14 or 15 periods, when bit falls. The step reaches the summing nodes through Cs1 and drags o2 through Ci1 before the second stage can answer: in a scratch record of 60 periods at ss_cold (plain tgate, no bottom plates), s1p fell from 0.50 V to -0.03 V and o2p from 0.76 V to 0.27 V within 2 ns, while s1n rose to 0.96 V and o2n overshot to 1.12 V 7 ns later. Between kicks o2 stays between 0.67 and 0.85 V.

## Fix

The four switches are now tgate_out, a low-threshold gate with an 8 um NMOS and a 12 um PMOS at L=0.35. loop_switch_ron reads it from 0.2 to 1.3 V, and the plain tgate keeps its band of 0.45 to 0.7 V for the summing nodes. Two project rows hold the o2 range of mod_dc_high inside the tgate_out band (o2_within_switch_band, o2_above_switch_band), so a change of either the circuit or the band shows up as a failed row.

tgate bench, largest on-resistance over each band:

| corner | tgate, 0.45 to 0.7 V | tgate_out, 0.2 to 1.3 V | tgate_out at 0.75 V |
|---|---|---|---|
| tt | 0.574 kOhm | 0.649 kOhm | 0.211 kOhm |
| ss_cold | 1.073 kOhm | 1.086 kOhm | 0.336 kOhm |
| ff_hot | 0.427 kOhm | 0.503 kOhm | 0.178 kOhm |

Low-threshold leakage is small here. In a scratch sweep of the same device sizes at ff_hot, the off switch leaks 2.5 pA between 0.75 V and 0.45 V, which moves a floating 20 pF Ci1 plate by 0.25 uV over a phase 2 at 256 kHz. In power-down x1 and b2 float, so no supply current flows through these switches.

## Results

mod_dc_high with tgate_out and the MIM bottom plates (notes/mim-bottom-plate.md), extracted amplifier, 300 periods:

| corner | o2 peak | o2 trough | DC error | CPU |
|---|---|---|---|---|
| tt | 1.093 V | 0.256 V | 0.043 % FS | 452 s |
| ss_cold | 1.132 V | 0.282 V | 0.030 % FS | 443 s |
| ff_hot | 1.075 V | 0.268 V | 0.104 % FS | 412 s |

The runs are `signoff sim signoff/modulator.toml mod_dc_high --corner C -j 1` on the netlists of commit 34a9f37, with three to five other single-thread simulations running beside them. No read bit left its rail and no period had two changes of bit (bit_glitches 0).

amp_loop now runs the two-stage configuration a second time at 0.75 FS (case 3), where integrator 1 carries a large state, and the row figures are the worse of both inputs. The margins hardly move with the input:

| corner | pm_two_stage, zero input | pm_two_stage_high, 0.75 FS | crossover |
|---|---|---|---|
| ss_cold | 61.26 deg | 61.29 deg | 1.91 MHz |
| ff_hot | 60.02 deg | 60.04 deg | 3.24 MHz |

These are the 256 kHz figures, the worse setting at both inputs, from amp_loop on commit 732e408 (extracted amplifier). The CI run of commit 981e797 gave 61.0 deg at ss_cold and 60.8 deg at ff_hot with the plain tgate and no bottom plates. At 1.024 MHz the large input gave 84.0 deg (ss_cold) and 76.6 deg (ff_hot), so case 3 runs at 256 kHz only.

The other benches that the wider gates could move, on the same netlists (extracted amplifier, `signoff sim`):

| bench, corner | figure | before | after |
|---|---|---|---|
| settle, ss_cold | int1_error_pct | 0.0100 % (CI run of 981e797) | 0.0216 % (phase 33, step 155.8 mV, x2 carried -7.5 mV) |
| settle, ff_hot | int1_error_pct | 0.0087 % (CI run of 981e797) | 0.0084 % (phase 35, step 154.6 mV, x2 carried -18.4 mV) |
| clkgen, ss_cold | gap_min_ns, gap_max_ns, p1e_after_cclk_ns | 12.93 ns gap max, 14.78 ns (CI) | 11.80, 12.86, 15.11 ns |
| powerdown, ff_hot | i_total_ua | 0.0048 uA (CI) | 0.0048 uA |
| clkgen, ff_hot | gap_min_ns, gap_max_ns, p1e_after_cclk_ns | 8.43 ns gap min, 9.60 ns (CI) | 8.47, 9.07, 9.51 ns |
| amp_alone (signoff/amp.toml), ss_cold / ff_hot | pm_two_stage_deg | 60.6 to 61.1 deg (CI) | 61.43 / 59.93 deg |

The settle error at ss_cold doubled (15.6 uV to 33.6 uV on a 156 mV step) and still has more than twice its margin. The settle runs took 1,028 s (ss_cold) and 965 s (ff_hot) of CPU.

## Still open

The same kick takes the summing nodes outside the tgate band (s1n to about 0.96 V in the scratch record) and below 0 V (notes/summing-node-kick.md). In phase 2, o1 reaches 0.74 V at ss_cold in the same record, above the 0.7 V top of the tgate band, which is 1.5 kOhm there; integrator 2's output switches (Xop, Xon in integrator 2) pass it and are still the plain tgate.
