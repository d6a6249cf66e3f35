# DAC switches joined refp and refn at each change of bit

bit and bitb come from the comparator's NAND latch through separate inverters, so both are low for about a gate delay at each change. While they are, the PMOS halves of both DAC switch pairs conduct and refp reaches refn through the DAC node. With the switches driven straight from bit and bitb, both pairs were on for 2.23 ns in all over the 11 changes of a 24-period zero-input record (dac_charge bench, tt, schematic), about 0.2 ns a change.

Fix: the DAC select in integrator 1 now has a break-before-make drive. Each pair's request is a NOR of its bit line and a copy of the other pair's NMOS gate taken through two more inverters, so a pair turns on only after the other pair's NMOS gate has fallen and its PMOS gate risen (the drivers raise the PMOS gate first). The same record shows no overlap (dac_overlap_ns = 0). The drive adds a few gate delays, well inside the DAC's settling time in phase 1.

The charge drawn from refp per change, integrated from 1 ns before bit crosses mid-supply to 40 ns after, is 0.999 pC with the old drive and 1.016 pC with the new one, 11 changes each (dac_charge bench, tt, schematic, the old drive run from the previous integrator 1 netlist). The single changes spread from 0.93 to 1.04 pC, so the two drives cannot be told apart by this figure. The PMOS half on the refn side sees only about 0.5 V of gate drive, so the short through it was weak, and its charge is below what the bench resolves. The overlap time is the figure that shows the fix, and the row dac_break_before_make holds it at zero.
