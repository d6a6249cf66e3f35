* integrator 1: input and DAC sampling into Ci1, closed by the two-stage amplifier in phase 1
.subckt integrator1 vdda vssa inp inn refp refn vcmi bit bitb ainp ainn o2p o2n dacp dacn
+ p1 p1b p1d p1db p1e p1eb p2 p2b p2d p2db hold holdb

* DAC select, bit high puts refp on the positive side
Xdac vdda vssa bit bitb refp refn dacp dacn dac_select

* bottom plates: input in phase 2, DAC in phase 1. The DAC side closes on
* p1e, after the comparator has decided, so that at a bit change the plate
* makes one step to the new reference instead of a step to the old one and
* 0.8 V back, which pulled the summing node below 0 V near full scale
Xbip inp b1p p2d p2db vdda vssa tgate_lvt
Xbin inn b1n p2d p2db vdda vssa tgate_lvt
Xbdp dacp b1p p1e p1eb vdda vssa tgate_lvt
Xbdn dacn b1n p1e p1eb vdda vssa tgate_lvt

* sampling capacitors, 2 pF each
XCs1p s1p b1p sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
XCs1n s1n b1n sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1

* summing plates park at vcmi in phase 2 and in reset
Xtsp s1p vcmi p2 p2b vdda vssa tgate
Xtsn s1n vcmi p2 p2b vdda vssa tgate
Xrsp s1p vcmi hold holdb vdda vssa tgate
Xrsn s1n vcmi hold holdb vdda vssa tgate

* o2p and o2n joined in reset, so that the amplifier is not left open-loop
* while its common-mode loops settle. A small NMOS is enough to hold the
* offset current, and keeps its junctions off the running outputs.
XMrso o2p hold o2n vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* amplifier input in phase 1
Xap s1p ainp p1 p1b vdda vssa tgate
Xan s1n ainn p1 p1b vdda vssa tgate

* integrating capacitors, 20 pF each; the output plate floats in phase 2
XCi1p s1p x1p sky130_fd_pr__cap_mim_m3_1 W=99.85 L=99.85 MF=1
XCi1n s1n x1n sky130_fd_pr__cap_mim_m3_1 W=99.85 L=99.85 MF=1
* o2 reaches 0.27 to 1.14 V when a bit change kicks the summing nodes, so the
* output switches are the wide low-threshold tgate_out
Xop x1p o2p p1 p1b vdda vssa tgate_out
Xon x1n o2n p1 p1b vdda vssa tgate_out

* MIM bottom plates (metal 3, pin c1) to substrate. Metal 3 overlaps the
* capm plate by 0.14 um a side; 12.37 aF/um2 and 40.99 aF/um are the metal 3
* to substrate area and perimeter figures of Magic's sky130A.tech (extract
* section), with no other layer under the plate
Cbs1p b1p vssa 17.7f
Cbs1n b1n vssa 17.7f
Cbi1p x1p vssa 140.4f
Cbi1n x1n vssa 140.4f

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

* DAC switches with a break-before-make drive. bit and bitb are both low for a
* gate delay at each change, so each pair turns on only after the other pair's
* NMOS gate has fallen and passed two more inverters. The drive runs from vdda
* because integrator 1 has no vddd pin.
.subckt dac_select vdd vss bit bitb refp refn dacp dacn

* hi pair: refp to dacp, refn to dacn
Xdpp refp dacp hi_en hi_enb vdd vss tgate_lvt
Xdnn refn dacn hi_en hi_enb vdd vss tgate_lvt

* lo pair: refn to dacp, refp to dacn
Xdpn refn dacp lo_en lo_enb vdd vss tgate_lvt
Xdnp refp dacn lo_en lo_enb vdd vss tgate_lvt

* hi request, held off by the lo pair
XMNhira hi_req bitb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMNhirb hi_req lo_fb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMPhira hir_s1 bitb vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMPhirb hi_req lo_fb hir_s1 vdd sky130_fd_pr__pfet_01v8 L=0.25 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* hi drivers, PMOS gates first
XMNhib hi_enb hi_req vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMPhib hi_enb hi_req vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMNhie hi_en hi_enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMPhie hi_en hi_enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* hi feedback
XMNhif1 hi_fb1 hi_en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
XMPhif1 hi_fb1 hi_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
XMNhif2 hi_fb hi_fb1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
XMPhif2 hi_fb hi_fb1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0

* lo request, held off by the hi pair
XMNlora lo_req bit vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMNlorb lo_req hi_fb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
XMPlora lor_s1 bit vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMPlorb lo_req hi_fb lor_s1 vdd sky130_fd_pr__pfet_01v8 L=0.25 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* lo drivers
XMNlob lo_enb lo_req vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMPlob lo_enb lo_req vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMNloe lo_en lo_enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMPloe lo_en lo_enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* lo feedback
XMNlof1 lo_fb1 lo_en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
XMPlof1 lo_fb1 lo_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
XMNlof2 lo_fb lo_fb1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
XMPlof2 lo_fb lo_fb1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0

* wire loads
Cwhien hi_en vss 5f
Cwhienb hi_enb vss 5f
Cwloen lo_en vss 5f
Cwloenb lo_enb vss 5f
.ends dac_select
