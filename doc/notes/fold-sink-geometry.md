# Fold sinks of another geometry than the ibn diode moved o1

To bring the offset down, the fold sinks were first redrawn as three W=4 L=4 units a side while the ibn diode MBN that the first-stage CMFB refers to stayed W=2 L=2. The two-stage phase margin at tt and 256 kHz fell from 72.6 to 47.8 degrees (amp_ac deck of the schematic, run by hand with only the sinks changed). Sinks of W=4 L=2 gave -73 degrees and sinks of W=2 L=4 gave 97.5.

The switched-capacitor CMFB puts the sink gates at the ibn diode's voltage plus the o1 common-mode error, so o1's common mode moves by exactly the gate voltage that the sinks need beyond the diode's, with no loop gain to divide it. o1 is also the gate bias of the second stage, so gm2, the second pole and the margin follow it.

Fix: MBN, MNP and every fold sink are the same W=4 L=4 unit, so the sinks carry three units' current at the diode's voltage and o1 sits at vcm1ref again. The margin is back at 69.0 degrees at tt and 256 kHz and 88.0 degrees at 1.024 MHz (same hand-run deck). The top sources stay W=4 L=2 copies of the ibp unit for the same reason.
