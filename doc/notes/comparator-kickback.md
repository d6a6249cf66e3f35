# The comparator decided on floating plates

The comparator reads x2 from the output plates of Ci2, which float in phase 1. The first clock generator fired the comparator as soon as p2d fell, in the gap before phase 1. In that gap the summing plates of Ci2 float as well, so each plate had only its parasitic capacitance to ground. The p2 switches' charge injection moved x2 by up to 60 mV, and the latch's kickback moved it by another 40 to 70 mV while it resolved (scratch transient of the whole modulator at zero input, tt, schematic). The result looked like 100 mV of hysteresis: with zero input the bitstream ran in blocks of five or six equal bits instead of the 1100 pattern of the ideal loop, while mod_dc still met its DC error because the sinc-squared average hides a limit cycle.

Fix: the comparator clock is now NAND3(clk, p1d, holdb) inverted, so it rises with p1d, after phase 1 has parked the summing plates at vcmi. Ci2 then holds the plates with its full 1 pF and the kickback returns when the latch precharges. At zero input the transistor loop now gives the 1100 pattern of the ideal equations. The bit now changes about 2 ns into phase 1, while the DAC switches are closed, so the DAC node settles once more inside phase 1.
