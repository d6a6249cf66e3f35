# CI over its CPU budget after p1e

## Failing case

The clean-clone CI run (commit 0f67656) of the version that moved integrator 2's bottom plates to p1e took 13,498 s of CPU (32 min 17 s on 8 cores, nothing else running), above the project's budget of about 3.5 hours and close to 120 minutes on 2 cores. `make cpu-cost` gave 1.59 s a period against 1.42 s before p1e, whose late rising edge adds time points to every period.

## Cause

Two benches still ran `tran` with no largest step, so ngspice capped every step at TSTEP, the fault that D5 found in the modulator benches: settle (`tran 5n`, two records at reltol 1e-5, 1,045 to 1,137 s a corner) and the settled transients of amp_ac and amp_loop in amp_measure.inc (`tran 10n`, four records, 357 to 371 s a corner for amp_loop).

## Fix

Both cap the step at 50 ns, as the modulator benches do. At ss_cold, one `signoff sim signoff/modulator.toml` run of each bench (extracted amplifier, other blocks schematic) against the clean-clone CI run of 0f67656 before the change:

| bench, ss_cold | figure | step cap TSTEP | step cap 50 ns |
|---|---|---|---|
| settle | int1_error_pct (phase 33, x2 carried -21.3 mV, step 155.9 mV) | 0.0113 % | 0.0100 % |
| settle | CPU | 1,137 s (wall, CI) | 885 s |
| amp_loop | pm two-stage, 256 kHz / 1.024 MHz | 60.98 / 81.16 deg | 60.97 / 81.21 deg |
| amp_loop | sum_min, 256 kHz / 1.024 MHz | 0.186 / 0.182 V | 0.188 / 0.182 V |
| amp_loop | op_error two-stage / one-stage, 1.024 MHz | 8.11 / 10.32 mV | 8.93 / 10.27 mV |
| amp_loop | CPU | 369 s (wall, CI) | 232 s |

The settle figure moves by 2 uV on the 156 mV step and picks the same phase; the margins and the summing-node floor stay within 0.05 deg and 2 mV. The operating-point errors, which are pending rows, move by up to 0.8 mV. The CI run named in the README gives the figures at every corner with the cap.
