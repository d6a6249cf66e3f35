# vcmi sagged under the reset load

In reset both integrators' summing plates are held at vcmi, so vcmi also drives the 20 pF integrating capacitors of integrator 1 through o2. With the first divider (1.4 uA, about 255 kOhm) vcmi was still at 0.35 to 0.42 V several microseconds after power-down release at 1.024 MHz, and the switched-capacitor load then pumped it further while the summing-node common mode differed from it (amp_ac transient, tt, fast high, schematic). The summing-node common mode after reset inherits that error.

Fix: the divider runs at about 5 uA (res_high_po units of L=19.5 instead of 70), which puts its output resistance near 70 kOhm and keeps the capacitive divider's instant wake-up. vcmi stays at 0.499 V at tt (startup bench) and the bias block draws 7.0 uA in place of 3.5 uA.
