* lightshare modulator top level
.subckt modulator vdda vssa vddd vssd inp inn refp refn vcm clk fast pd rst bit

Xbias vdda vssa pd fast ibp ibn vcmi bias
Xclk vddd vssd clk pd rst p1 p1b p1d p1db p2 p2b p2d p2db cclk hold holdb p1e p1eb clkgen

* The amplifier's common-mode preset ends at the second falling clk edge after
* pd falls, so that both common-mode loops settle by refresh while hold still
* keeps the integrators in reset (notes/wakeup-preset.md)
Xpre vddd vssd clk pd preset presetb presetgen
* the common-mode loops pass through pins so that benches can open them
Xamp vdda vssa ainp ainn o1p o1n o2p o2n p1 p1b p2 p2b preset presetb ibp ibn cm1 cm1 cm2 cm2 amp

Xint1 vdda vssa inp inn refp refn vcmi bit bitb ainp ainn o2p o2n dacp dacn
+ p1 p1b p1d p1db p1e p1eb p2 p2b p2d p2db hold holdb integrator1
Xint2 vdda vssa vcm vcmi o2p o2n o1p o1n ainp ainn x2p x2n dacp dacn
+ p1 p1b p1d p1db p1e p1eb p2 p2b p2d p2db hold holdb integrator2

Xcmp vddd vssd x2p x2n cclk hold bit bitb comparator

* wire loads between blocks
Cwap ainp vssa 10f
Cwan ainn vssa 10f
Cwo2p o2p vssa 20f
Cwo2n o2n vssa 20f
Cwo1p o1p vssa 15f
Cwo1n o1n vssa 15f
Cwvi vcmi vssa 30f
Cwbit bit vssd 20f
.ends modulator
