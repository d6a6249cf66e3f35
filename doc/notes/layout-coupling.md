# One-sided coupling in the amplifier's routing

On the extracted amplifier the wake-up row showed no settled band at any corner, and at ff_hot the o2 common mode swung about 25 mV with the signal over each ten-period cycle. The schematic met the row at every corner (39.1 us worst, ff_hot). The cause was the order of the wiring. layout/amp.tcl placed the metal1 tracks of each channel and the metal3 trunks left of the rows in alphabetical order, so every net ran beside whatever name came next: o1p beside o2n, o1n beside ibp, cm1s beside cm2s, p2b beside rzn. Over runs of up to 200 um this gave large couplings that fell on one half of a pair only. In phase 2 o1 is the output of integrator 2 and swings with the signal, so its 15 fF onto ibp and its one-sided couplings onto the CM sense nodes turned the differential signal into a common-mode and bias disturbance.

## Fix

Tracks and trunks are now placed by class, from the side nearest the devices outward: the differential pairs, then the clocks, the cm1 nets (cm1s, cm1g, eqm), the bias nets and the cm2 nets (cm2s, cm2g). A vssa shield track stands at both ends of each channel and between classes, and a vssa shield trunk between the classes of the trunk field. Inside a channel each pair has its own pair of shields, with p nearer the row, so the straps of both halves cross the same tracks. Among the trunks the pairs are mirrored about their centre (p halves in reverse, then n halves), so that both halves have the same neighbours at the same distance. Both tracks of a pair run over the straps and trunks of both, so they are equally long and cross the same trunks. The devices and their order in the rows are unchanged.

`make coupling` extracts the cell and prints the coupling per net pair, the pairs whose halves see unequal coupling to another net (by more than 10 % or 0.5 fF), and the signal couplings of over 1 fF onto bias and CM nets that are not balanced between p and n.

## Coupling before and after

Capacitance-only extraction (`signoff extract signoff/modulator.toml amp`), summed per net pair, in fF.

| pair | before | after |
|---|---|---|
| o1p-o2n / o1n-o2p | 42.20 / 0.33 | 0.32 / 0.46 |
| o1n-ibp / o1p-ibp | 15.41 / 1.31 | 0.97 / 1.06 |
| o1n-ibn | 2.96 | 0.49 |
| o1n-ccp / o1p-ccn | 7.93 / 1.34 | 1.17 / 1.08 |
| o1n-g2p / o1p-g2n | 6.82 / 0.27 | 0.77 / 0.25 |
| o1n-cm2s / o1p-cm2s | 5.49 / 0.26 | 0.18 / 0.21 |
| cm1s-cm2s | 36.38 | 0.24 |
| cm1s-b2p / cm1s-b2n | 19.41 / 0.44 | 0.13 / 0.33 |
| cm2s-eqm | 12.44 | 0.62 |
| cm2s-g2n / cm2s-ibn | 3.58 / 2.82 | 0.04 / 0.26 |
| o2p-cm2s / o2n-cm2s | 9.61 / 11.73 | 9.50 / 10.29 |
| o2p-p1b / o2n-p1b | 8.56 / 1.76 | 1.19 / 1.50 |
| o2p-sh1 / o2p-sh2 | 8.07 / 5.93 | 0.16 / 0.02 |
| g2p-ibn / g2n-foldp / g2n-eqm | 6.63 / 5.98 / 3.12 | 0.17 / 0.17 / 0.01 |
| rzn-p2b / rzp-p2b | 6.32 / 0.33 | 0.13 / 0.28 |
| rzp-sh1 | 4.60 | 0.02 |

The unbalanced list of `make coupling` went from 54 entries to 6, and the signal-to-quiet list from 16 to 4. What is left lies in the rows, where the p and n devices of a pair stand side by side in one orientation, and in the CMFB capacitor row: o1n-g2p 0.77 against o1p-g2n 0.25, b1n-a2p 1.07 against b1p-a2n 0.04, a2n-b2p 1.52 against a2p-b2n 0.75, a2n-cm2s 0.62 against a2p-cm2s 0.10, and vcm1ref, vcm2ref and cm2g at 1.6 to 2.3 fF from o1, g2 and o2, within 0.2 to 0.45 fF between p and n. o2-cm2s is the fringe of the CM2 capacitors themselves.

The shields add load to ground. The total capacitance on cm2s rose from 120 to 164 fF and on cm1s from 109 to 127 fF, against about 194 fF for each sense capacitor, and o2p and o2n now carry 156 and 157 fF (134 and 147 fF before). The cell grew from 155.8 um by 230.2 um to 160.8 um by 281.2 um (45,174 um2).

## Results

`signoff run signoff/amp.toml` gives SIGNOFF PASS, with DRC, LVS and the fold-sink fault caught, and pm_two_stage of 60.9 (tt), 61.4 (ss_cold) and 61.4 (ff_hot) deg on the extracted cell (57.2, 60.4 and 61.3 deg before).

`signoff sim signoff/modulator.toml wakeup --corner ff_hot` on the extracted amplifier meets the row at 39.06 us (limit 40 us), with the band reached at valid sample 3 from both starting states of the sense capacitors. The same bench on the extracted amplifier gives 35.16 us at tt (sample 2) and 27.34 us at ss_cold (sample 0), the schematic's figures within 0.1 us. At ff_hot, over the settled samples, the o2 common mode now moves by 0.5 mV either way with the bit pattern (0.62 mV worst spread over the last 8 samples), and the o1 common mode by 0.15 mV.
