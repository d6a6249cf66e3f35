# Hold clamps dragged the common-mode references

In the first amplifier the hold switches tied o1 to vcm1ref and o2 to vcm2ref while the CMFB control nodes were held at their bias levels. The replica diodes behind those references carry only a few microamperes, so the mismatch between the clamped stages' sources and sinks pulled vcm1ref 24 mV low and vcm2ref 39 mV low during reset (tt, scratch transient of the schematic modulator with ideal clocks, comparator and bias standing in). When rst fell both references jumped back and the common-mode loops had to walk the error out by refresh steps, which is the slow wake-up that the preset exists to avoid.

Two causes added up. The mirrors were written as single devices of different widths, and the kit's width binning made a W=24 copy of a W=3 unit carry six times the current instead of eight. The switch that enabled the extra hold current was a PMOS passing 0.6 V, which hardly conducts.

Fix: every mirror is now a set of repeated unit devices (pfet W=4 L=2, nfet W=2 L=2), and in hold three more copies of each replica pair are switched onto the reference through NMOS switches on the drain side. The drag is now 1.4 mV on vcm1ref, and after rst falls o1 and o2 settle within 3 mV of their final levels in the first period.
