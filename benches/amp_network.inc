* the amplifier with its real integrator networks, switches, clock generator
* and comparator, each loop opened by a Tian probe; fast picks the speed
* setting and phase_one the phase under test (1 two-stage, 0 one-stage)
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice

* the KLU solver factors the same equations in about half the time
.options klu

.param fast=0 phase_one=1 c_o2_extra=0 vin=0 stretch=0
.param fs={fast > 0.5 ? 1.024e6 : 256e3} period={1/fs} edge=2n t_pd=2u
* reset lasts as long as the wake-up sequence holds it at each speed
.param reset_periods={fast > 0.5 ? 24 : 6} run_periods={fast > 0.5 ? 32 : 8}
.param t_rst={t_pd+reset_periods*period+period/4}
.param t_first={t_pd+(reset_periods+1)*period}
.param t_stop={t_pd+(reset_periods+run_periods+0.5+0.5*phase_one)*period-5n}
.csparam t_stop={t_stop} t_rst={t_rst} t_first={t_first} period={period}

* supplies, references and input
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vrefp refp_src 0 1.3
Rrefp refp_src refp 10
Crefp refp 0 100n
Vrefn refn_src 0 0.5
Rrefn refn_src refn 10
Crefn refn 0 100n
Vvcm vcm_src 0 0.9
Rvcm vcm_src vcm 10
Cvcm vcm 0 100n
Vinp inp_src 0 {0.9+vin/2}
Vinn inn_src 0 {0.9-vin/2}
Rinp inp_src inp 1k
Rinn inn_src inn 1k

* the record ends just before the phase under test would end; DC values are
* that phase, which the operating point and AC runs use
Vclk clk_run 0 DC {vddd*phase_one} PULSE(0 {vddd} {t_pd+period/2} {edge} {edge} {period/2-edge} {period})
* with stretch set, phase 1 number stretch_phase after reset (0 the first)
* never ends: this pulse is the complement of clk_run from that phase's end,
* edge for edge, so the sum stays high
.param stretch_phase=0 t_stretch={t_first+stretch_phase*period}
Vstretch clk_src clk_run PULSE(0 {stretch*vddd} {t_stretch} {edge} {edge} {period/2-edge} {period})
Rclk clk_src clk 100
Vpd pd_src 0 DC 0 PWL(0 {vddd} {t_pd} {vddd} {t_pd+edge} 0)
Rpd pd_src pd 100
Vrst rst_src 0 DC 0 PWL(0 {vddd} {t_rst} {vddd} {t_rst+edge} 0)
Rrst rst_src rst 100
Vfast fast_src 0 {fast*vddd}
Rfast fast_src fast 100

* blocks, wired as in the modulator
Xbias vdda 0 pd fast ibp ibn vcmi bias
Xclk vddd 0 clk pd rst p1 p1b p1d p1db p2 p2b p2d p2db cclk hold holdb p1e p1eb clkgen
Xamp vdda 0 ampinp ampinn o1p o1n o2p o2n p1 p1b p2 p2b hold holdb ibp ibn cm1s cm1g cm2s cm2g amp
Xint1 vdda 0 inp inn refp refn vcmi bit bitb ainp ainn o2p o2n dacp dacn
+ p1 p1b p1d p1db p1e p1eb p2 p2b p2d p2db hold holdb integrator1
Xint2 vdda 0 vcm vcmi o2p o2n o1p o1n ainp ainn x2p x2n dacp dacn
+ p1 p1b p1d p1db p1e p1eb p2 p2b p2d p2db hold holdb integrator2
Xcmp vddd 0 x2p x2n cclk hold bit bitb comparator
Cwap ainp 0 10f
Cwan ainn 0 10f
Cwo2p o2p 0 20f
Cwo2n o2n 0 20f
* extra load for the margin sweep, zero in every CI run
Cxo2p o2p 0 {c_o2_extra+1e-18}
Cxo2n o2n 0 {c_o2_extra+1e-18}
Cwo1p o1p 0 15f
Cwo1n o1n 0 15f
Cbit bit 0 20f

* Tian probes: voltage in series from the returning side to the amplifier
* side, current into the returning side
Vdmp ainp ampinp 0 AC 0
Vdmn ainn ampinn 0 AC 0
Idmp 0 ainp 0 AC 0
Idmn 0 ainn 0 AC 0
Vcm1 cm1s cm1g 0 AC 0
Icm1 0 cm1s 0 AC 0
Vcm2 cm2s cm2g 0 AC 0
Icm2 0 cm2s 0 AC 0

* bench-only ties of the nodes that only capacitors hold. They are open
* (1e18 Ohm) in the transient and are set after it to the values given in the
* measurement script: the summing nodes and the CMFB control nodes also get
* resistors from their outputs, so that the DC solution keeps the transient's
* differential and common-mode levels instead of the open-loop ones.
Rfap o2p ainp 1e18
Rfan o2n ainn 1e18
Rfbp o1n ainp 1e18
Rfbn o1p ainn 1e18
Rtap ainp tap 1e18
Vtap tap 0 0
Rtan ainn tan 1e18
Vtan tan 0 0
Rc1p o1p cm1s 1e18
Rc1n o1n cm1s 1e18
Rtc1 cm1s tc1 1e18
Vtc1 tc1 0 0
Rc2p o2p cm2s 1e18
Rc2n o2n cm2s 1e18
Rtc2 cm2s tc2 1e18
Vtc2 tc2 0 0
Rtx2p x2p tx2p 1e18
Vtx2p tx2p 0 0
Rtx2n x2n tx2n 1e18
Vtx2n tx2n 0 0
Rtx1p xint1.x1p tx1p 1e18
Vtx1p tx1p 0 0
Rtx1n xint1.x1n tx1n 1e18
Vtx1n tx1n 0 0
Rtrp xamp.rzp trp 1e18
Vtrp trp 0 0
Rtrn xamp.rzn trn 1e18
Vtrn trn 0 0
Rtbp xint2.b2p tbp 1e18
Vtbp tbp 0 0
Rtbn xint2.b2n tbn 1e18
Vtbn tbn 0 0
* the hold flip-flop and the comparator latch each have two DC states, so
* one node of each is tied to its transient level as well (10 kOhm, set in
* the measurement script)
Rtmq xclk.mq tmq 1e18
Vtmq tmq 0 0
Rtsq xclk.sq tsq 1e18
Vtsq tsq 0 0
Rtq xcmp.q tq 1e18
Vtq tq 0 0
* the constant-gm core has a zero-current DC state as well
Rtibp ibp tibp 1e18
Vtibp tibp 0 0
Rtibn ibn tibn 1e18
Vtibn tibn 0 0

* operating-point guesses, set from the transient before the DC solution;
* without them the solver can settle on a railed state of the open CM loops
.param ns_ainp=0.6 ns_ainn=0.6 ns_o1p=0.6 ns_o1n=0.6 ns_o2p=0.6 ns_o2n=0.6 ns_cm1=0.6 ns_cm2=0.6 ns_x2p=0.6 ns_x2n=0.6 ns_x1p=0.6 ns_x1n=0.6
.param ns_rzp=0.6 ns_rzn=0.6 ns_b2p=0.6 ns_b2n=0.6 ns_tail=0.6 ns_foldp=0.6 ns_foldn=0.6 ns_topp=0.6 ns_topn=0.6 ns_g2p=0.6 ns_g2n=0.6 ns_vcmi=0.6
.nodeset v(ainp)={ns_ainp} v(ainn)={ns_ainn} v(o1p)={ns_o1p} v(o1n)={ns_o1n} v(o2p)={ns_o2p} v(o2n)={ns_o2n} v(cm1s)={ns_cm1} v(cm2s)={ns_cm2}
.nodeset v(x2p)={ns_x2p} v(x2n)={ns_x2n} v(xint1.x1p)={ns_x1p} v(xint1.x1n)={ns_x1n} v(xamp.rzp)={ns_rzp} v(xamp.rzn)={ns_rzn} v(xint2.b2p)={ns_b2p} v(xint2.b2n)={ns_b2n}
.nodeset v(xamp.tail)={ns_tail} v(xamp.foldp)={ns_foldp} v(xamp.foldn)={ns_foldn} v(xamp.topp)={ns_topp} v(xamp.topn)={ns_topn} v(xamp.g2p)={ns_g2p} v(xamp.g2n)={ns_g2n} v(vcmi)={ns_vcmi}
* bias lines, and the latches of the hold flip-flop and of the comparator:
* without their transient states the solver can pick the bias core's
* zero-current state, hold high or the other bit
.param ns_mq=0.9 ns_mqb=0.9 ns_sq=0.9 ns_sqb=0.9 ns_q=0.9 ns_qb=0.9 ns_ibp=1.0 ns_ibn=0.7
.nodeset v(ibp)={ns_ibp} v(ibn)={ns_ibn} v(xclk.mq)={ns_mq} v(xclk.mqb)={ns_mqb} v(xclk.sq)={ns_sq} v(xclk.sqb)={ns_sqb} v(xcmp.q)={ns_q} v(xcmp.qb)={ns_qb}
