# 1 TOhm ties could not hold the CMFB nodes

The AC benches first tied every capacitor-only node through 1 TOhm to its value at the end of the settled transient. The operating point then put o1 at 0.04 V and o2 at 1.8 V at tt, over 600 mV from the transient (scratch run of the amp_ac deck on the schematic amplifier and bias, with a behavioural clock generator and comparator standing in). Off switches with about 0.1 V across them leak tens of picoamperes into the CMFB control nodes, and through 1 TOhm that is volts. In the transient the refresh switches put the charge back every period, so the leakage never shows there.

A second cause was that the tie sources were at 0 V during the transient, which drained the CMFB nodes through the ties before they were set.

Fix: the ties are open (1e18 Ohm) during the transient and are set after it, to 1 GOhm at the summing nodes and 100 MOhm at the CMFB and floating-plate nodes. The summing nodes and CMFB nodes also get resistors from their outputs, so that the DC solution keeps the transient's levels. All of these corners lie below 10 kHz, far under the loop crossovers. The benches still compare the operating point with the transient and print the worst node error.

A third cause was the transient itself: with the clock stopped in phase 1 for two periods, the summing-node common mode and o2 drifted, because nothing parks the summing nodes in a held phase 1. The record now ends just before the phase under test would end.
