# Integrator 1 settled too slowly at ss_cold

With a 4 uA tail (2 uA a side) the first stage gave about 30 uS of gm1 at ss_cold, and integrator 1 at 1.024 MHz reached only 0.31% of its largest step by the end of phase 1 against the 0.05% allowed (settle bench, ss_cold, schematic). At tt it reached 0.031%.

Fix: the tail is four units (8 uA at 256 kHz, 16 uA at 1.024 MHz) and each fold sink three units (6 uA), so the cascode branches keep their 2 uA. The same bench now gives 0.035% at ss_cold. The amplifier draws about 4 uA more at 256 kHz.

The first settle runs also reported 0.14% at tt, which was the simulator and not the circuit: with the default reltol, x1 jumped by about 0.5 mV wherever a source breakpoint cut the timestep, more than the 78 uV being measured. The settle bench runs with reltol=1e-5.
