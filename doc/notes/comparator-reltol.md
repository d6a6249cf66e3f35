# Wrong 1 mV comparator decisions in simulation

The first decision after a long reset came out wrong at ff_hot with input common modes of 0.45 and 0.85 V. The latch flipped sign while it resolved. ngspice's default reltol of 1e-3 is a millivolt-level error on 1.8 V nodes, the same size as the input.

Fix: block benches that test 1 mV decisions set `option reltol=1e-4`, and every decision is then right at all three corners. An isolation buffer tried first made no difference and was removed. The whole-modulator benches keep the default reltol, because a wrong decision near zero input acts like quantization noise and is shaped by the loop.
