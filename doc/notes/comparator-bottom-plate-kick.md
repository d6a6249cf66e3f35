# The comparator decided while integrator 2's bottom plates moved

## Failing case

The -6 dBFS tone at ss_cold left an in-band floor well above the ideal loop's at both speeds, and at tt it did not (design review D8). Records of 2,100 periods with the latch capacitors and the wider MPP in, extracted amplifier, default tolerances (`signoff sim sweeps/modulator_sweeps.toml tone_fast` with `--at periods=2100`), read with `python3 -m lightshare.residual` over 2,035 periods:

| run | band | bits | ideal loop | ideal loop with the fitted comparator |
|---|---|---|---|---|
| ss_cold, 1.024 MHz | 5 to 16 kHz | -66.2 dBFS | -78.5 dBFS | -70.5 dBFS |
| ss_cold, 256 kHz (312.5 Hz tone) | 1.25 to 4 kHz | -66.7 dBFS | -76.8 dBFS | -70.7 dBFS |
| tt, 1.024 MHz | 5 to 16 kHz | -76.4 dBFS | -74.9 dBFS | -77.2 dBFS |

The figures are the mean noise of one bin against a full-scale sine. The ideal loop runs on the record's own sampled input with the record's fitted coefficients.

## How it was found

`lightshare.residual` reads each integrator's state once a period where its output plate floats, fits the integrator's update (a1 = 0.1006, a2 = 0.404 and c2 = -0.0416 at ss_cold) and takes what the fit leaves. Referred to the input, integrator 1's residual was -107.5 dBFS a bin from 5 to 16 kHz, integrator 2's -107.0 dBFS and the input sampling's -87.0 dBFS, all far under the floor. The comparator was the part that did not follow its equation: only 90.8% of its decisions had the sign of integrator 2's state. The threshold and hysteresis that fit the decisions best were 2 mV and 13 mV at 1.024 MHz (21 mV at 256 kHz), the hysteresis holding the previous decision; at tt it was -7 mV. The ideal loop with that comparator rises by 8 of the 12 dB (table above).

## Cause

cclk follows p1d, and p1d also closed integrator 2's bottom-plate switches: Cs2's bottom plates met o2 and Cf2's left the previous bit's DAC level for vcm. Both steps reach x2 through s2, which its parking switch holds to vcmi only through its on-resistance, while x2 floats on Ci2. Read on x2 against the integrator state at ss_cold, 1 ns after p1 rose the difference was 0.4 mV rms; from p1d (1.9 ns after p1) it swung from -23 mV to +17 mV, with a correlation above 0.9 with the previous bit, and took about 10 ns to fall under 2 mV. The StrongARM evaluates in the first few ns after cclk, inside that swing. At tt the swing had turned over by the time of the decision and partly cancelled, which is why tt showed no excess.

## Fix

Integrator 2's four bottom-plate switches of phase 1 move on a new phase, p1e, which falls with p1d and rises late. In clkgen, a long NMOS (L = 4) discharges 128 fF of MIM capacitance after n1d rises, and p1e is the AND of n1d and that delayed copy, so only the rising edge is slow. The comparator's input is then quiet from 1 ns after p1 until p1e. The clkgen bench prints p1e_after_cclk_ns, with the project row decision_before_p1e at 7 ns or more: the decision_time bound of 5 ns at 100 uV and 2 ns more. Its rise after p2d falls is not a non-overlap gap and stays out of gap_max.

## Result

See the D8 result in doc/design_review.rst for the records of the fixed circuit. In the CI run of the version with p1e (named in the README) the mismatch rows moved as well: function_mismatch's worst sample fell from 0.60% FS to 0.38% FS and offset_sigma from 2.63 mV to 1.85 mV over the same eight samples, with no other change to the circuit. Those runs do not separate the mechanism; a kick that depends on the previous bit and on mismatched bottom-plate switches would act as an offset at zero input, which fits but was not shown.
