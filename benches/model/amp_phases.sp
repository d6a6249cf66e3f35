amp_phases: the shared amplifier in both configurations with its real networks, settled record, loop gains, input node, noise and swing, both speed settings
* The drawn amplifier closes integrator 1 (phase 1, two-stage) and
* integrator 2 (phase 2, one-stage) through the kit MIMs and switches, with
* the bias block, the clock generator and the comparator as load on x2. The
* bench drives the DAC bit itself, so that the steps are known: the bits of
* the ideal loop at a 0.6 V input, 1 0 1 1 1 1 1 1 repeated, which keep both
* integrators in range with no comparator in the loop. The phases come from
* clkgen, because the settling time is read from its own edges.
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice

* the KLU solver for the transient and AC; .noise switches to sparse
.options klu
* The default reltol leaves millivolt steps in x1 where a breakpoint cuts
* the step, far above the 1% level the settling is read at
.options reltol=1e-4 vntol=1e-7

.param fast=0 phase_one=1 vin=0.6
.param fs={fast > 0.5 ? 1.024e6 : 256e3} period={1/fs} edge=2n t_pd=1u
* Reset is shorter than the sequencer's: the first four running periods
* are left out of every figure, and the bias has settled by then
.param reset_periods={fast > 0.5 ? 8 : 3} run_periods=18
.param t_rst={t_pd+reset_periods*period+period/4}
* First phase 1 after hold. The last phase 1, a large step with a bit
* change, is stretched to a whole period so that its settled value is seen,
* and the record ends just before it would end.
.param t_first={t_pd+(reset_periods+1.5)*period}
.param t_stretch={t_first+(run_periods-0.5)*period}
.param t_stop={t_stretch+period/2-5n}
* the bit moves 8 ns after each clk rise: after p2d has opened the DAC
* capacitor of integrator 2 and before p1e closes both DAC sides
.param t_bit={t_first+8n}
.param r_sum=1e8
.csparam t_stop={t_stop} t_first={t_first} t_stretch={t_stretch} period={period} vddd={vddd} r_sum={r_sum}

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

* clk low first, so each period starts with phase 2; the DC level is the
* phase under test, which the operating points use
Vclk clk_run 0 DC {vddd*phase_one} PULSE(0 {vddd} {t_pd+period/2} {edge} {edge} {period/2-edge} {period})
Vstretch clk_sum clk_run DC 0 PWL(0 0 {t_stretch} 0 {t_stretch+edge} {vddd})
Rclk clk_sum clk 100
Vpd pd_src 0 DC 0 PWL(0 {vddd} {t_pd} {vddd} {t_pd+edge} 0)
Rpd pd_src pd 100
Vrst rst_src 0 DC 0 PWL(0 {vddd} {t_rst} {vddd} {t_rst+edge} 0)
Rrst rst_src rst 100
Vfast fast_src 0 {fast*vddd}
Rfast fast_src fast 100

* DAC bit: low through reset, as the comparator's reset leaves it, then
* high with one low period in eight from the second running period. Each
* line is a step and a pulse train in series, whose DC levels give the bit
* of the phase under test to the operating points.
Vbit1 bit_src bit_pulse DC {vddd} PWL(0 0 {t_bit} 0 {t_bit+edge} {vddd})
Vbit2 bit_pulse 0 DC 0 PULSE(0 {-vddd} {t_bit+period} {edge} {edge} {period-edge} {8*period})
Vbitb1 bitb_src bitb_pulse DC 0 PWL(0 {vddd} {t_bit} {vddd} {t_bit+edge} 0)
Vbitb2 bitb_pulse 0 DC 0 PULSE(0 {vddd} {t_bit+period} {edge} {edge} {period-edge} {8*period})
Rbit bit_src bit 100
Rbitb bitb_src bitb 100

* blocks, wired as in the modulator; each integrator's amplifier pins
* pass through a 0 V source that reads its current
Xbias vdda 0 pd fast ibp ibn vcmi bias
Xclk vddd 0 clk pd rst p1 p1b p1d p1db p2 p2b p2d p2db cclk hold holdb p1e p1eb clkgen
Xamp vdda 0 ampinp ampinn o1p o1n o2p o2n p1 p1b p2 p2b hold holdb ibp ibn cm1s cm1g cm2s cm2g amp
Xint1 vdda 0 inp inn refp refn vcmi bit bitb port1p port1n o2p o2n dacp dacn
+ p1 p1b p1d p1db p1e p1eb p2 p2b p2d p2db hold holdb integrator1
Xint2 vdda 0 vcm vcmi o2p o2n o1p o1n port2p port2n x2p x2n dacp dacn
+ p1 p1b p1d p1db p1e p1eb p2 p2b p2d p2db hold holdb integrator2
Vport1p ainp port1p 0
Vport1n ainn port1n 0
Vport2p ainp port2p 0
Vport2n ainn port2n 0
* The comparator loads x2 but is held in reset, so its input stage sits in
* precharge as it does through phase 2, when x2 is driven. Its kick on the
* floating x2 plates belongs to the comparator, and a clocked latch would
* add a regeneration to every period and a second DC state.
Xcmp vddd 0 x2p x2n cclk crst cbit cbitb comparator
Vcrst crst 0 {vddd}
Ccbit cbit 0 20f
Ccbitb cbitb 0 20f
Cwap ainp 0 10f
Cwan ainn 0 10f
Cwo2p o2p 0 20f
Cwo2n o2n 0 20f
Cwo1p o1p 0 15f
Cwo1n o1n 0 15f
Cwvi vcmi 0 30f
Cwbit bit 0 20f

* Tian probes: voltage in series from the returning side to the amplifier
* side, current into the returning side; CMFB pins joined through 0 V
Vdmp ainp ampinp 0 AC 0
Vdmn ainn ampinn 0 AC 0
Idmp 0 ainp 0 AC 0
Idmn 0 ainn 0 AC 0
Vcm1 cm1s cm1g 0
Vcm2 cm2s cm2g 0

* Bench-only ties of the nodes that only capacitors hold at DC, open
* (1e18 Ohm) in the transient and set before each operating point from the
* record. The summing nodes are tied to tap, a copy of half the returning
* output, and each CMFB sense node to the common mode of its outputs: both
* are controlled sources, so that the ties load no amplifier output. A tie
* from an output, as in benches/amp_network.inc, lowered the one-stage gain
* by the tie's share of the output resistance
* (doc/notes/characterise-tie-loading.md). The summing-node ties are
* 100 MOhm, not 1 GOhm: at ff_hot the open switches leak tens of pA into
* each, which a 1 GOhm tie turns into millivolts. No tie makes noise,
* because at 0.1 Hz a tie on a summing node would outweigh the amplifier.
Rtap ainp tap 1e18 noisy=0
Vtapref tapref 0 DC 0 PWL(0 0 1 0)
Etap1 tap1 tapref o2p 0 0
Etap2 tap tap1 o1n 0 0
Rtan ainn tan 1e18 noisy=0
Vtanref tanref 0 0
Etan1 tan1 tanref o2n 0 0
Etan2 tan tan1 o1p 0 0
Rtc1 cm1s tc1 1e18 noisy=0
Vtc1 tc1ref 0 0
Etc1a tc1a tc1ref o1p 0 0.5
Etc1b tc1 tc1a o1n 0 0.5
Rtc2 cm2s tc2 1e18 noisy=0
Vtc2 tc2ref 0 0
Etc2a tc2a tc2ref o2p 0 0.5
Etc2b tc2 tc2a o2n 0 0.5
* floating plates: x2 in phase 1, x1, the Miller plate and Cs2's shorted
* bottom plates in phase 2
Rtx2p x2p tx2p 1e18 noisy=0
Vtx2p tx2p 0 0
Rtx2n x2n tx2n 1e18 noisy=0
Vtx2n tx2n 0 0
Rtx1p xint1.x1p tx1p 1e18 noisy=0
Vtx1p tx1p 0 0
Rtx1n xint1.x1n tx1n 1e18 noisy=0
Vtx1n tx1n 0 0
Rtrzp xamp.rzp trzp 1e18 noisy=0
Vtrzp trzp 0 0
Rtrzn xamp.rzn trzn 1e18 noisy=0
Vtrzn trzn 0 0
Rtb2p xint2.b2p tb2p 1e18 noisy=0
Vtb2p tb2p 0 0
Rtb2n xint2.b2n tb2n 1e18 noisy=0
Vtb2n tb2n 0 0
* The hold flip-flop has two DC states, and the bias core a zero-current one.
* hold itself is tied as well: with its flip-flop tied alone, the DC state
* at the end of the stretched phase 1 came out with hold high at ff_hot,
* which parked the summing nodes and preset the amplifier.
Rthold hold thold 1e18 noisy=0
Vthold thold 0 0
Rtholdb holdb tholdb 1e18 noisy=0
Vtholdb tholdb 0 0
Rtmq xclk.mq tmq 1e18 noisy=0
Vtmq tmq 0 0
Rtsq xclk.sq tsq 1e18 noisy=0
Vtsq tsq 0 0
Rtibp ibp tibp 1e18 noisy=0
Vtibp tibp 0 0
Rtibn ibn tibn 1e18 noisy=0
Vtibn tibn 0 0

* Operating-point guesses, set from the record before each DC solution.
* Newton needs hundreds of iterations from a partial guess, so every
* analog node of the amplifier and the integrators has one.
.param ns_ainp=0.5 ns_ainn=0.5 ns_o1p=0.65 ns_o1n=0.65 ns_o2p=0.65 ns_o2n=0.65 ns_cm1s=0.6 ns_cm2s=0.6
.param ns_x2p=0.65 ns_x2n=0.65 ns_vcmi=0.5 ns_ibp=1.0 ns_ibn=0.7 ns_dacp=0.9 ns_dacn=0.9
.param ns_amp_rzp=0.65 ns_amp_rzn=0.65 ns_amp_tail=1.2 ns_amp_foldp=0.3 ns_amp_foldn=0.3
.param ns_amp_topp=1.2 ns_amp_topn=1.2 ns_amp_g2p=0.65 ns_amp_g2n=0.65 ns_amp_sh1=0.3 ns_amp_sh2=0.3
.param ns_amp_sh3=1.2 ns_amp_sh4=0.3 ns_amp_vbnc=0.9 ns_amp_vbpc=0.9 ns_amp_vcm1ref=0.65 ns_amp_vcm2ref=0.65
.param ns_amp_a1p=0.65 ns_amp_a1n=0.65 ns_amp_b1p=0.6 ns_amp_b1n=0.6 ns_amp_a2p=0.65 ns_amp_a2n=0.65
.param ns_amp_b2p=0.6 ns_amp_b2n=0.6 ns_amp_ccp=0.65 ns_amp_ccn=0.65 ns_amp_eqm=0.65
.param ns_int1_x1p=0.65 ns_int1_x1n=0.65 ns_int1_s1p=0.5 ns_int1_s1n=0.5 ns_int1_b1p=0.9 ns_int1_b1n=0.9
.param ns_int2_b2p=0.65 ns_int2_b2n=0.65 ns_int2_s2p=0.5 ns_int2_s2n=0.5 ns_int2_f2p=0.9 ns_int2_f2n=0.9
.param ns_clk_mq=0.9 ns_clk_mqb=0.9 ns_clk_sq=0.9 ns_clk_sqb=0.9
.nodeset v(ainp)={ns_ainp} v(ainn)={ns_ainn} v(o1p)={ns_o1p} v(o1n)={ns_o1n} v(o2p)={ns_o2p} v(o2n)={ns_o2n}
.nodeset v(cm1s)={ns_cm1s} v(cm2s)={ns_cm2s} v(x2p)={ns_x2p} v(x2n)={ns_x2n} v(vcmi)={ns_vcmi}
.nodeset v(ibp)={ns_ibp} v(ibn)={ns_ibn} v(dacp)={ns_dacp} v(dacn)={ns_dacn}
.nodeset v(xamp.rzp)={ns_amp_rzp} v(xamp.rzn)={ns_amp_rzn} v(xamp.tail)={ns_amp_tail}
.nodeset v(xamp.foldp)={ns_amp_foldp} v(xamp.foldn)={ns_amp_foldn} v(xamp.topp)={ns_amp_topp} v(xamp.topn)={ns_amp_topn}
.nodeset v(xamp.g2p)={ns_amp_g2p} v(xamp.g2n)={ns_amp_g2n} v(xamp.sh1)={ns_amp_sh1} v(xamp.sh2)={ns_amp_sh2}
.nodeset v(xamp.sh3)={ns_amp_sh3} v(xamp.sh4)={ns_amp_sh4} v(xamp.vbnc)={ns_amp_vbnc} v(xamp.vbpc)={ns_amp_vbpc}
.nodeset v(xamp.vcm1ref)={ns_amp_vcm1ref} v(xamp.vcm2ref)={ns_amp_vcm2ref}
.nodeset v(xamp.a1p)={ns_amp_a1p} v(xamp.a1n)={ns_amp_a1n} v(xamp.b1p)={ns_amp_b1p} v(xamp.b1n)={ns_amp_b1n}
.nodeset v(xamp.a2p)={ns_amp_a2p} v(xamp.a2n)={ns_amp_a2n} v(xamp.b2p)={ns_amp_b2p} v(xamp.b2n)={ns_amp_b2n}
.nodeset v(xamp.ccp)={ns_amp_ccp} v(xamp.ccn)={ns_amp_ccn} v(xamp.eqm)={ns_amp_eqm}
.nodeset v(xint1.x1p)={ns_int1_x1p} v(xint1.x1n)={ns_int1_x1n} v(xint1.s1p)={ns_int1_s1p} v(xint1.s1n)={ns_int1_s1n}
.nodeset v(xint1.b1p)={ns_int1_b1p} v(xint1.b1n)={ns_int1_b1n} v(xint2.b2p)={ns_int2_b2p} v(xint2.b2n)={ns_int2_b2n}
.nodeset v(xint2.s2p)={ns_int2_s2p} v(xint2.s2n)={ns_int2_s2n} v(xint2.f2p)={ns_int2_f2p} v(xint2.f2n)={ns_int2_f2n}
.nodeset v(xclk.mq)={ns_clk_mq} v(xclk.mqb)={ns_clk_mqb} v(xclk.sq)={ns_clk_sq} v(xclk.sqb)={ns_clk_sqb}

.save v(clk) v(p1) v(p1e) v(p2) v(p2d) v(bit) v(hold) v(holdb)
+ v(ainp) v(ainn) v(ampinp) v(ampinn) v(o1p) v(o1n) v(o2p) v(o2n) v(cm1s) v(cm2s)
+ v(x2p) v(x2n) v(vcmi) v(ibp) v(ibn) v(dacp) v(dacn) v(tapref)
+ v(xamp.rzp) v(xamp.rzn) v(xamp.tail) v(xamp.foldp) v(xamp.foldn) v(xamp.topp) v(xamp.topn)
+ v(xamp.g2p) v(xamp.g2n) v(xamp.sh1) v(xamp.sh2) v(xamp.sh3) v(xamp.sh4) v(xamp.vbnc) v(xamp.vbpc)
+ v(xamp.vcm1ref) v(xamp.vcm2ref) v(xamp.a1p) v(xamp.a1n) v(xamp.b1p) v(xamp.b1n)
+ v(xamp.a2p) v(xamp.a2n) v(xamp.b2p) v(xamp.b2n) v(xamp.ccp) v(xamp.ccn) v(xamp.eqm)
+ v(xint1.x1p) v(xint1.x1n) v(xint1.s1p) v(xint1.s1n) v(xint1.b1p) v(xint1.b1n)
+ v(xint2.b2p) v(xint2.b2n) v(xint2.s2p) v(xint2.s2n) v(xint2.f2p) v(xint2.f2n)
+ v(xclk.mq) v(xclk.mqb) v(xclk.sq) v(xclk.sqb)
+ v(tap) v(tan) i(vdmp) i(vdmn) i(vport1p) i(vport1n) i(vport2p) i(vport2n)

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
set top = ( ainp ainn o1p o1n o2p o2n cm1s cm2s x2p x2n vcmi ibp ibn dacp dacn )
set amp = ( rzp rzn tail foldp foldn topp topn g2p g2n sh1 sh2 sh3 sh4 vbnc vbpc vcm1ref vcm2ref a1p a1n b1p b1n a2p a2n b2p b2n ccp ccn eqm )
set int1 = ( x1p x1n s1p s1n b1p b1n )
set int2 = ( b2p b2n s2p s2n f2p f2n )
set clk = ( mq mqb sq sqb )

foreach setting 0 1
  alterparam fast = $setting
  alterparam phase_one = 1
  reset
  optran 1 1 1 100n 10u 0
  option gminsteps=1 itl1=100 itl2=50 reltol=1e-4 vntol=1e-7
  tran 0.5n $&t_stop 0 50n
  wrdata record_{$setting}.txt v(clk) v(p1) v(p1e) v(p2) v(p2d) v(bit) v(vcmi) v(o1p) v(o1n) v(o2p) v(o2n) v(ampinp) v(ampinn) v(xint1.x1p) v(xint1.x1n) v(x2p) v(x2n)
  set tran_plot = $curplot
  echo "first_phase1_{$setting}_s = $&t_first"
  echo "stretch_{$setting}_s = $&t_stretch"
  echo "period_{$setting}_s = $&period"

  * record values at the end of the stretched phase 1 (the last point) and
  * 5 ns before the phase 2 before it ends
  let last = length(time) - 1
  let t_end2 = t_stretch - period/2 - 5n
  let later = time ge t_end2
  let i_end2 = floor(length(time)*(1 - mean(later)) + 0.5)
  foreach config 1 2
    if $config = 1
      let at = last
    else
      let at = i_end2
    end
    foreach name $top clk
      let v{$config}_$name = v($name)[at]
    end
    foreach name $amp
      let v{$config}_amp_$name = v(xamp.$name)[at]
    end
    foreach name $int1
      let v{$config}_int1_$name = v(xint1.$name)[at]
    end
    foreach name $int2
      let v{$config}_int2_$name = v(xint2.$name)[at]
    end
    foreach name $clk
      let v{$config}_clk_$name = v(xclk.$name)[at]
    end
    let t{$config} = time[at]
    let v{$config}_bit_high = v(bit)[at] gt vddd/2
    let v{$config}_hold = v(hold)[at]
    let v{$config}_holdb = v(holdb)[at]
  end
  echo "time_end1_{$setting}_s = $&t1"
  echo "time_end2_{$setting}_s = $&t2"

  * phase 2 (one-stage, output o1) first, then phase 1 (two-stage, o2)
  foreach config 2 1
    set rec = {$tran_plot}.v{$config}
    foreach name $top
      let guess = {$rec}_$name
      alterparam ns_$name = $&guess
    end
    foreach name $amp
      let guess = {$rec}_amp_$name
      alterparam ns_amp_$name = $&guess
    end
    foreach name $int1
      let guess = {$rec}_int1_$name
      alterparam ns_int1_$name = $&guess
    end
    foreach name $int2
      let guess = {$rec}_int2_$name
      alterparam ns_int2_$name = $&guess
    end
    foreach name $clk
      let guess = {$rec}_clk_$name
      alterparam ns_clk_$name = $&guess
    end
    if $config = 1
      alterparam phase_one = 1
    else
      alterparam phase_one = 0
    end
    reset

    * Where every stepping method fails ngspice falls back on a transient op
    * that reads each source at t=0, so clk, rst and pd are held at their
    * levels in the phase (doc/notes/ac-op-fallback.md)
    let level = {$rec}_clk
    alter @vclk[pulse] = [ $&level $&level 0 1n 1n 1 2 ]
    alter @vstretch[pwl] = [ 0 0 1 0 ]
    * the bit of the phase under test: the stretched phase 1 has it low
    if {$rec}_bit_high > 0.5
      alter vbit2 dc = 0
      alter vbitb2 dc = 0
    else
      let value = -vddd
      alter vbit2 dc = value
      alter vbitb2 dc = $&vddd
    end
    alter @vpd[pwl] = [ 0 0 1 0 ]
    alter @vrst[pwl] = [ 0 0 1 0 ]

    * Ties: each summing node follows half its returning output, each sense
    * node the common mode of its outputs, offset to the record; 100 MOhm on
    * the plates that float in this phase, 10 kOhm on the latch nodes and
    * 100 Ohm on hold, which overrides its driver
    alter rtap = $&r_sum
    alter rtan = $&r_sum
    alter rtc1 = 1e8
    alter rtc2 = 1e8
    if $config = 1
      alter etap1 gain = 0.5
      alter etan1 gain = 0.5
      let value = {$rec}_ainp - 0.5*{$rec}_o2p
      alter vtapref dc = value
      let value = {$rec}_ainn - 0.5*{$rec}_o2n
      alter vtanref dc = value
      foreach name x2p x2n
        alter rt$name = 1e8
        let value = {$rec}_$name
        alter vt$name dc = value
      end
    else
      alter etap2 gain = 0.5
      alter etan2 gain = 0.5
      let value = {$rec}_ainp - 0.5*{$rec}_o1n
      alter vtapref dc = value
      let value = {$rec}_ainn - 0.5*{$rec}_o1p
      alter vtanref dc = value
      foreach name x1p x1n
        alter rt$name = 1e8
        let value = {$rec}_int1_$name
        alter vt$name dc = value
      end
      foreach name rzp rzn
        alter rt$name = 1e8
        let value = {$rec}_amp_$name
        alter vt$name dc = value
      end
      foreach name b2p b2n
        alter rt$name = 1e8
        let value = {$rec}_int2_$name
        alter vt$name dc = value
      end
    end
    let value = {$rec}_cm1s - ({$rec}_o1p + {$rec}_o1n)/2
    alter vtc1 dc = value
    let value = {$rec}_cm2s - ({$rec}_o2p + {$rec}_o2n)/2
    alter vtc2 dc = value
    alter rtmq = 1e4
    alter rtsq = 1e4
    alter rthold = 100
    alter rtholdb = 100
    let value = {$rec}_hold
    alter vthold dc = value
    let value = {$rec}_holdb
    alter vtholdb dc = value
    let value = {$rec}_clk_mq
    alter vtmq dc = value
    let value = {$rec}_clk_sq
    alter vtsq dc = value
    alter rtibp = 1e6
    alter rtibn = 1e6
    let value = {$rec}_ibp
    alter vtibp dc = value
    let value = {$rec}_ibn
    alter vtibn dc = value

    * The DC solution of the tied network is found by source stepping from
    * the record's state in most runs, but from the same state it has also
    * failed and fallen back on a transient op of 100 s. Each attempt is
    * therefore checked against the record: source stepping with a short
    * fallback first, then gmin stepping, which can end in another DC state
    * with the amplifier's gain gone (doc/notes/ac-op-gmin-state.md), then
    * the fallback long enough for the ties. The AC runs repeat the
    * attempt that held. All run at the default tolerances, which the
    * record's are ten times tighter than.
    option itl1=100 itl2=50 reltol=1e-3 vntol=1e-6
    set op_held = 0
    foreach attempt 1 2 3
      if $op_held = 0
        if $attempt = 1
          option gminsteps=0 noopiter=0
          optran 1 1 1 10u 1m 0
        end
        if $attempt = 2
          option gminsteps=1 noopiter
        end
        if $attempt = 3
          option gminsteps=0 noopiter
          optran 1 1 1 100u 1 0
        end
        op
        let op_error = abs(v(ainp) - {$rec}_ainp)
        foreach name ainn o1p o1n o2p o2n cm1s cm2s x2p x2n
          let op_error = max(op_error, abs(v($name) - {$rec}_$name))
        end
        let op_error = max(op_error, abs(v(xint1.x1p) - {$rec}_int1_x1p))
        let op_error = max(op_error, abs(v(xint1.x1n) - {$rec}_int1_x1n))
        let op_error_mv = op_error*1000
        if op_error_mv < 20
          set op_held = $attempt
        end
      end
    end
    echo "op_error_{$config}_{$setting}_mv = $&op_error_mv"
    echo "op_attempt_{$config}_{$setting} = $op_held"

    * voltage injection, then current injection
    alter @vdmp[acmag] = 0.5
    alter @vdmn[acmag] = -0.5
    ac dec 20 1 1g
    let node = v(ainp) - v(ainn)
    let probe = i(vdmp) - i(vdmn)
    if $config = 1
      let gain = (v(o2p) - v(o2n))/(v(ampinp) - v(ampinn))
    else
      let gain = (v(o1p) - v(o1n))/(v(ampinp) - v(ampinn))
    end
    set voltage_plot = $curplot
    alter @vdmp[acmag] = 0
    alter @vdmn[acmag] = 0
    alter @idmp[acmag] = 0.5
    alter @idmn[acmag] = -0.5
    ac dec 20 1 1g
    let node = v(ainp) - v(ainn)
    let probe = i(vdmp) - i(vdmn)
    alter @idmp[acmag] = 0
    alter @idmn[acmag] = 0
    set ac_plot = $curplot
    let loop_gain = -1/(1 - 1/(2*({$voltage_plot}.probe*node - {$voltage_plot}.node*probe) + {$voltage_plot}.node + probe))
    let loop_mag = mag(loop_gain)
    let loop_phase = cph(loop_gain)*180/pi
    let gain_mag = mag({$voltage_plot}.gain)
    let gain_dc = gain_mag[0]
    let loop_1hz = loop_mag[0]
    meas ac f_cross when loop_mag=1 fall=1
    meas ac phase_cross find loop_phase at=f_cross
    let pm = 180 + phase_cross - 360*floor((phase_cross + 270)/360)

    * At low frequencies the ties, not the capacitors, close the loop
    * (2.6% of the one-stage feedback at 30 kHz, 0.3% at 300 kHz), so the
    * feedback factor is read at 300 kHz, well below the crossover
    let beta = loop_mag/gain_mag
    meas ac beta_100k find beta at=100e3
    meas ac beta_300k find beta at=300e3
    meas ac beta_1m find beta at=1e6
    let loop_dc = gain_dc*beta_300k
    echo "gain_{$config}_{$setting} = $&gain_dc"
    echo "beta_100k_{$config}_{$setting} = $&beta_100k"
    echo "beta_300k_{$config}_{$setting} = $&beta_300k"
    echo "beta_1m_{$config}_{$setting} = $&beta_1m"
    echo "loop_dc_{$config}_{$setting} = $&loop_dc"
    echo "loop_tied_1hz_{$config}_{$setting} = $&loop_1hz"
    echo "crossover_{$config}_{$setting}_hz = $&f_cross"
    echo "pm_{$config}_{$setting}_deg = $&pm"

    * Input node: the injected current less what enters the integrator in
    * the loop and the tie, over the node voltage, differential half
    * circuit; and the port current of the other integrator, whose switch
    * is open, which the other configuration's figure leaves out
    let tie_p = (v(ainp) - v(tap))/r_sum
    let tie_n = (v(ainn) - v(tan))/r_sum
    if $config = 1
      let active_p = i(vport1p)
      let active_n = i(vport1n)
      let other = (i(vport2p) - i(vport2n))/node
    else
      let active_p = i(vport2p)
      let active_n = i(vport2n)
      let other = (i(vport1p) - i(vport1n))/node
    end
    let rest = ((0.5 - active_p - tie_p) - (-0.5 - active_n - tie_n))/node
    let c_rest = imag(rest)/(2*pi*frequency)
    let c_other = imag(other)/(2*pi*frequency)
    meas ac c_rest_300k find c_rest at=300e3
    meas ac c_rest_1m find c_rest at=1e6
    meas ac c_other_1m find c_other at=1e6
    echo "node_rest_300k_{$config}_{$setting}_f = $&c_rest_300k"
    echo "node_rest_{$config}_{$setting}_f = $&c_rest_1m"
    echo "port_open_{$config}_{$setting}_f = $&c_other_1m"

    * amplifier noise in phase 1, referred to the probe source in series
    * with its input, from 0.1 Hz to the band edge. KLU has no .noise, and
    * the record's save list holds none of the noise vectors.
    if $config = 1
      let band = 1000 + 3000*$setting
      * Under the sparse solver source stepping failed from the same
      * state and the fallback took 100 s, so gmin stepping is allowed; the
      * noise run's own gain at 100 Hz, against the voltage injection's,
      * shows that it found the same DC state
      let gain_100hz = mag({$voltage_plot}.v(o2p) - {$voltage_plot}.v(o2n))
      meas ac ac_100hz find gain_100hz at=100
      echo "ac_gain_100hz_{$setting} = $&ac_100hz"
      option sparse gminsteps=1
      save all
      noise v(o2p,o2n) vdmp dec 10 0.1 $&band
      let noise_rms = inoise_total
      echo "noise_{$setting}_v_rms = $&noise_rms"
      setplot previous
      let density_1hz = inoise_spectrum[10]
      let density_band = inoise_spectrum[length(inoise_spectrum) - 1]
      echo "noise_density_1hz_{$setting}_v = $&density_1hz"
      echo "noise_density_band_{$setting}_v = $&density_band"
      let noise_100hz = onoise_spectrum[30]/inoise_spectrum[30]
      echo "noise_gain_100hz_{$setting} = $&noise_100hz"
      delete all
      option klu gminsteps=0
      setplot $ac_plot
    end

    * Swing: tapref is swept from the middle outward in steps that move the
    * returning output by 0.1 V, with the ties of the operating point, and
    * the amplifier's own gain is read from its output against its input
    * between neighbouring points. A tie of k = 1/A, which would read the
    * gain from the output alone, left no DC solution that any stepping
    * method found at ss_cold. Newton alone takes thousands of iterations
    * from one point to the next, so the points go through gmin stepping;
    * where that starts a half in another DC state, the half is swept again
    * with source stepping at every point, at about three times the CPU.
    let tap_mid = {$rec}_ainp - 0.5*{$rec}_o2p
    let span = 0.85
    let record_out = {$rec}_o2p - {$rec}_o2n
    if $config = 2
      let tap_mid = {$rec}_ainp - 0.5*{$rec}_o1n
      let span = 0.45
      let record_out = {$rec}_o1p - {$rec}_o1n
    end
    echo "record_out_{$config}_{$setting}_v = $&record_out"
    set record_out = "$&record_out"
    * the limits are kept as variables, because each analysis leaves the
    * vectors behind in its own plot
    let sweep_upper = tap_mid + span
    let sweep_lower = tap_mid - span
    set sweep_mid = "$&tap_mid"
    set sweep_upper = "$&sweep_upper"
    set sweep_lower = "$&sweep_lower"
    foreach direction 1 -1
      if $direction > 0
        set half = up
        set sweep_end = $sweep_upper
        set sweep_step = 0.05
      else
        set half = down
        set sweep_end = $sweep_lower
        set sweep_step = -0.05
      end
      option gminsteps=1
      dc vtapref $sweep_mid $sweep_end $sweep_step
      if $config = 1
        let first_out = v(o2p)[0] - v(o2n)[0]
      else
        let first_out = v(o1p)[0] - v(o1n)[0]
      end
      if abs(first_out - $record_out) > 0.02
        echo "swing_{$config}_{$setting}_{$half}: gmin stepping started in another state, swept again"
        option gminsteps=0
        dc vtapref $sweep_mid $sweep_end $sweep_step
      end
      wrdata swing_{$config}_{$setting}_{$half}.txt v(o1p) v(o1n) v(o2p) v(o2n) v(ampinp) v(ampinn)
    end
    option gminsteps=0
  end
end
.endc
.end
