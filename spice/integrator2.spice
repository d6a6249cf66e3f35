* integrator 2: samples x1 from o2 in phase 1, closed by the one-stage amplifier in phase 2
.subckt integrator2 vdda vssa vcm vcmi o2p o2n o1p o1n ainp ainn x2p x2n dacp dacn
+ p1 p1b p1d p1db p1e p1eb p2 p2b p2d p2db hold holdb

* sampling: bottom plates take o2 in phase 1, then are shorted in phase 2.
* They move on p1e, which rises only after the comparator has decided on x2
* (cclk follows p1d) and falls with p1d: through s2 their step at the start
* of phase 1 moved x2 by tens of mV while the comparator decided, as a
* hysteresis that followed the previous bit. They pass o2 over its whole
* kicked range (0.27 to 1.14 V), so they are tgate_out as in integrator 1
Xbop o2p b2p p1e p1eb vdda vssa tgate_out
Xbon o2n b2n p1e p1eb vdda vssa tgate_out
Xbsh b2p b2n p2d p2db vdda vssa tgate

* sampling capacitors, 400 fF each
XCs2p s2p b2p sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XCs2n s2n b2n sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1

* DAC capacitors, 40 fF each: vcm in phase 1, DAC level in phase 2
Xfvp vcm f2p p1e p1eb vdda vssa tgate_lvt
Xfvn vcm f2n p1e p1eb vdda vssa tgate_lvt
Xfdp dacp f2p p2d p2db vdda vssa tgate_lvt
Xfdn dacn f2n p2d p2db vdda vssa tgate_lvt
XCf2p s2p f2p sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1
XCf2n s2n f2n sky130_fd_pr__cap_mim_m3_1 W=4.33 L=4.33 MF=1

* summing plates park at vcmi in phase 1 and in reset
Xtsp s2p vcmi p1 p1b vdda vssa tgate
Xtsn s2n vcmi p1 p1b vdda vssa tgate
Xrsp s2p vcmi hold holdb vdda vssa tgate
Xrsn s2n vcmi hold holdb vdda vssa tgate

* o1p and o1n joined in reset, so that the amplifier is not left open-loop
* while its common-mode loops settle. A small NMOS is enough to hold the
* offset current, and keeps its junctions off the running outputs.
XMrso o1p hold o1n vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* amplifier input in phase 2, crossed so that charge carried into
* integrator 1 opposes x2
Xap s2p ainn p2 p2b vdda vssa tgate
Xan s2n ainp p2 p2b vdda vssa tgate

* integrating capacitors, 1 pF each; output plates float in phase 1 for the comparator
XCi2p s2p x2p sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
XCi2n s2n x2n sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
* These stay the plain gate, although o1 reaches 0.74 V in phase 2 at ss_cold,
* where it is 1.5 kOhm: with tgate_out on the floating x2 plates the
* comparator decided against x2 in 10 of 64 periods at ff_hot
* (notes/x2-switch-lvt.md)
Xop x2p o1p p2 p2b vdda vssa tgate
Xon x2n o1n p2 p2b vdda vssa tgate

* MIM bottom plates (metal 3, pin c1) to substrate, figures as in integrator 1
Cbs2p b2p vssa 4.9f
Cbs2n b2n vssa 4.9f
Cbf2p f2p vssa 1.0f
Cbf2n f2n vssa 1.0f
Cbi2p x2p vssa 9.9f
Cbi2n x2n vssa 9.9f

* wire loads
Cwb2p b2p vssa 5f
Cwb2n b2n vssa 5f
Cws2p s2p vssa 5f
Cws2n s2n vssa 5f
Cwx2p x2p vssa 8f
Cwx2n x2n vssa 8f
.ends integrator2
