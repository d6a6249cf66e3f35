* integrator 1: input and DAC sampling into Ci1, closed by the two-stage amplifier in phase 1
.subckt integrator1 vdda vssa inp inn refp refn vcmi bit bitb ainp ainn o2p o2n dacp dacn
+ p1 p1b p1d p1db p2 p2b p2d p2db hold holdb

* DAC select, bit high puts refp on the positive side
Xdpp refp dacp bit bitb vdda vssa tgate_lvt
Xdpn refn dacp bitb bit vdda vssa tgate_lvt
Xdnn refn dacn bit bitb vdda vssa tgate_lvt
Xdnp refp dacn bitb bit vdda vssa tgate_lvt

* bottom plates: input in phase 2, DAC in phase 1
Xbip inp b1p p2d p2db vdda vssa tgate_lvt
Xbin inn b1n p2d p2db vdda vssa tgate_lvt
Xbdp dacp b1p p1d p1db vdda vssa tgate_lvt
Xbdn dacn b1n p1d p1db vdda vssa tgate_lvt

* sampling capacitors, 2 pF each
XCs1p s1p b1p sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
XCs1n s1n b1n sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1

* summing plates park at vcmi in phase 2 and in reset
Xtsp s1p vcmi p2 p2b vdda vssa tgate
Xtsn s1n vcmi p2 p2b vdda vssa tgate
Xrsp s1p vcmi hold holdb vdda vssa tgate
Xrsn s1n vcmi hold holdb vdda vssa tgate

* amplifier input in phase 1
Xap s1p ainp p1 p1b vdda vssa tgate
Xan s1n ainn p1 p1b vdda vssa tgate

* integrating capacitors, 20 pF each; the output plate floats in phase 2
XCi1p s1p x1p sky130_fd_pr__cap_mim_m3_1 W=99.85 L=99.85 MF=1
XCi1n s1n x1n sky130_fd_pr__cap_mim_m3_1 W=99.85 L=99.85 MF=1
Xop x1p o2p p1 p1b vdda vssa tgate
Xon x1n o2n p1 p1b vdda vssa tgate

* wire loads
Cwb1p b1p vssa 8f
Cwb1n b1n vssa 8f
Cws1p s1p vssa 10f
Cws1n s1n vssa 10f
Cwx1p x1p vssa 10f
Cwx1n x1n vssa 10f
Cwdp dacp vssa 15f
Cwdn dacn vssa 15f
.ends integrator1
