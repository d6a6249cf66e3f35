# Short PMOS devices leaked in power-down

At ff_hot a pfet_01v8 at L=0.15 with Vgs=0 leaks about 47 nA per micrometre of width, against about 1.3 nA at L=0.18 and 2 pA at L=0.25. The first comparator drew 280 nA in hold, most of it through its W=3 output PMOS, and the first bias block drew 129 nA in power-down through the divider header and the pd inverter.

Fix: every PMOS of the comparator, the clock generator and the bias block is at L=0.25 or longer, and the drivers were widened to keep their strength. The comparator now holds at 0.48 nA and the bias block at 0.4 nA at ff_hot (schematic, block benches).
