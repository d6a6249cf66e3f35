# Bias fast leg and mirror units

A series PMOS switch in the fast leg of the ibn mirror dropped 0.5 V and cut ibn by 9%, and a low-threshold one leaked 0.4 uA at ff_hot (startup bench, schematic). The fast legs are now switched at their gates (a transmission gate to the mirror gate and a pull to the rail), and the main legs have no switch.

The mirrors also showed that the kit's models do not scale with fingers: a pfet with nf=2 gave 1.83 times an nf=1 unit, and pfet W=0.42 L=20 or W=4 nf=2 L=2 stop ngspice at the ss corner with a negative Pclm or Vsat. Mirrors are therefore built from repeated nf=1 unit instances, and the start-up stack uses W=0.5 L=20.

The start-up bench first reported 149 us of settling because trapezoidal integration rang from step to step on the diode currents. The bench now uses `.options method=gear`.
