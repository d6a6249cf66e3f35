amp_alone: two-stage loop margin of the drawn amplifier, loaded as in phase 1
* The amplifier closes integrator 1 through its kit MIMs and transmission
* gates, and integrator 2 samples o2, as in the modulator. The bench drives the
* phase, hold and DAC pins itself, so no clock generator or comparator is
* needed. The bias block and the switches are not drawn, so their schematic
* netlists are included here and only the amplifier comes from its layout.
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/tgate.spice
.include $ROOT/build/xschem/tgate_lvt.spice
.include $ROOT/build/xschem/tgate_out.spice
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice

.param vdd=1.8 vddd=1.8 fast=0
.param fs={fast > 0.5 ? 1.024e6 : 256e3} period={1/fs} edge=2n gap=10n delay=2n
* hold as long as the wake-up sequence holds reset, then run until just
* before a phase 1 ends
.param hold_periods={fast > 0.5 ? 24 : 6} run_periods={fast > 0.5 ? 32 : 8}
.param t_hold={(hold_periods+0.5)*period}
.param t_stop={(hold_periods+run_periods+0.5)*period-gap-5n}
.csparam t_stop={t_stop}

* supplies, references and input
Vdda vdda 0 {vdd}
Vrefp refp_src 0 1.3
Rrefp refp_src refp 10
Crefp refp 0 100n
Vrefn refn_src 0 0.5
Rrefn refn_src refn 10
Crefn refn 0 100n
Vvcm vcm_src 0 0.9
Rvcm vcm_src vcm 10
Cvcm vcm 0 100n
Vinp inp_src 0 0.9
Vinn inn_src 0 0.9
Rinp inp_src inp 1k
Rinn inn_src inn 1k

* Phases through 100 Ohm with 2 ns edges. Phase 1 is the first half of each
* period, the delayed phases lag by 2 ns, and the DC values are phase 1.
Vp1 p1_src 0 DC {vddd} PULSE(0 {vddd} {gap} {edge} {edge} {period/2-2*gap-edge} {period})
Vp1b p1b_src 0 DC 0 PULSE({vddd} 0 {gap} {edge} {edge} {period/2-2*gap-edge} {period})
Vp1d p1d_src 0 DC {vddd} PULSE(0 {vddd} {gap+delay} {edge} {edge} {period/2-2*gap-edge} {period})
Vp1db p1db_src 0 DC 0 PULSE({vddd} 0 {gap+delay} {edge} {edge} {period/2-2*gap-edge} {period})
Vp2 p2_src 0 DC 0 PULSE(0 {vddd} {period/2+gap} {edge} {edge} {period/2-2*gap-edge} {period})
Vp2b p2b_src 0 DC {vddd} PULSE({vddd} 0 {period/2+gap} {edge} {edge} {period/2-2*gap-edge} {period})
Vp2d p2d_src 0 DC 0 PULSE(0 {vddd} {period/2+gap+delay} {edge} {edge} {period/2-2*gap-edge} {period})
Vp2db p2db_src 0 DC {vddd} PULSE({vddd} 0 {period/2+gap+delay} {edge} {edge} {period/2-2*gap-edge} {period})
Rp1 p1_src p1 100
Rp1b p1b_src p1b 100
Rp1d p1d_src p1d 100
Rp1db p1db_src p1db 100
Rp2 p2_src p2 100
Rp2b p2b_src p2b 100
Rp2d p2d_src p2d 100
Rp2db p2db_src p2db 100

* Hold is released at the start of a phase 2. The DAC bits then run
* 1 0 0 1 from the first phase 1, so both integrators stay near their
* midpoints with no comparator; they change in the middle of phase 2 and are
* high in the last phase 1 at both speeds.
.param t_bit={(hold_periods+1.75)*period}
Vhold hold_src 0 DC 0 PWL(0 {vddd} {t_hold} {vddd} {t_hold+edge} 0)
Vholdb holdb_src 0 DC {vddd} PWL(0 0 {t_hold} 0 {t_hold+edge} {vddd})
Rhold hold_src hold 100
Rholdb holdb_src holdb 100
Vbit bit_src 0 DC {vddd} PULSE({vddd} 0 {t_bit} {edge} {edge} {2*period-edge} {4*period})
Vbitb bitb_src 0 DC 0 PULSE(0 {vddd} {t_bit} {edge} {edge} {2*period-edge} {4*period})
Rbit bit_src bit 100
Rbitb bitb_src bitb 100
Vpd pd_src 0 DC 0 PWL(0 {vddd} 2u {vddd} {2u+edge} 0)
Rpd pd_src pd 100
Vfast fast_src 0 {fast*vddd}
Rfast fast_src fast 100

* the amplifier and its loads, with the wiring between the blocks
Xbias vdda 0 pd fast ibp ibn vcmi bias
Xamp vdda 0 ampinp ampinn o1p o1n o2p o2n p1 p1b p2 p2b hold holdb ibp ibn cm1s cm1g cm2s cm2g amp
* p1e is p1d here: this bench has no comparator to wait for
Xint1 vdda 0 inp inn refp refn vcmi bit bitb ainp ainn o2p o2n dacp dacn
+ p1 p1b p1d p1db p1d p1db p2 p2b p2d p2db hold holdb integrator1
Xint2 vdda 0 vcm vcmi o2p o2n o1p o1n ainp ainn x2p x2n dacp dacn
+ p1 p1b p1d p1db p1d p1db p2 p2b p2d p2db hold holdb integrator2
Cwap ainp 0 10f
Cwan ainn 0 10f
Cwo1p o1p 0 15f
Cwo1n o1n 0 15f
Cwo2p o2p 0 20f
Cwo2n o2n 0 20f

* Tian probe of the differential loop at the amplifier input: voltage in
* series from the network side to the amplifier side, current into the
* network side. The CMFB control pins are joined through 0 V sources.
Vdmp ainp ampinp 0 AC 0
Vdmn ainn ampinn 0 AC 0
Idmp 0 ainp 0 AC 0
Idmn 0 ainn 0 AC 0
Vcm1 cm1s cm1g 0
Vcm2 cm2s cm2g 0

* Bench-only ties of the nodes that only capacitors hold in phase 1: the
* summing nodes, both CMFB sense nodes and the floating plates of Ci2. They
* are open in the transient and set after it, so the DC solution lands on the
* transient's last values (1 GOhm at the summing nodes, 100 MOhm elsewhere,
* every corner below 10 kHz).
Rfap o2p ainp 1e18
Rfan o2n ainn 1e18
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

* operating-point guesses, set from the transient before the DC solution
.param ns_ainp=0.5 ns_ainn=0.5 ns_o1p=0.65 ns_o1n=0.65 ns_o2p=0.65 ns_o2n=0.65
.param ns_cm1=0.6 ns_cm2=0.6 ns_x2p=0.6 ns_x2n=0.6 ns_vcmi=0.5
.nodeset v(ainp)={ns_ainp} v(ainn)={ns_ainn} v(o1p)={ns_o1p} v(o1n)={ns_o1n} v(o2p)={ns_o2p} v(o2n)={ns_o2n}
.nodeset v(cm1s)={ns_cm1} v(cm2s)={ns_cm2} v(x2p)={ns_x2p} v(x2n)={ns_x2n} v(vcmi)={ns_vcmi}

.control
set num_threads=1
set pm_worst = 1e9
set op_worst = 0

foreach setting 0 1
  alterparam fast = $setting
  foreach name ainp ainn o1p o1n o2p o2n cm1 cm2 x2p x2n vcmi
    alterparam ns_$name = 0.6
  end
  reset
  foreach tie rfap rfan rtap rtan rc1p rc1n rtc1 rc2p rc2n rtc2 rtx2p rtx2n
    alter $tie = 1e18
  end
  tran 10n $&t_stop

  * transient values just before phase 1 ends
  let last = length(time) - 1
  let v_ainp = v(ainp)[last]
  let v_ainn = v(ainn)[last]
  let v_o1p = v(o1p)[last]
  let v_o1n = v(o1n)[last]
  let v_o2p = v(o2p)[last]
  let v_o2n = v(o2n)[last]
  let v_cm1 = v(cm1s)[last]
  let v_cm2 = v(cm2s)[last]
  let v_x2p = v(x2p)[last]
  let v_x2n = v(x2n)[last]
  let v_dacp = v(dacp)[last]
  let v_vcmi = v(vcmi)[last]
  set tran_plot = $curplot

  * the circuit is parsed again with the transient values as guesses
  foreach name ainp ainn o1p o1n o2p o2n x2p x2n vcmi
    let guess = v_{$name}
    alterparam ns_$name = $&guess
  end
  let guess = v_cm1
  alterparam ns_cm1 = $&guess
  let guess = v_cm2
  alterparam ns_cm2 = $&guess
  reset

  foreach tie rfap rfan rtap rtan
    alter $tie = 1e9
  end
  foreach tie rc1p rc1n rtc1 rc2p rc2n rtc2 rtx2p rtx2n
    alter $tie = 1e8
  end
  alter vtap dc = 2*v_ainp - v_o2p
  alter vtan dc = 2*v_ainn - v_o2n
  alter vtc1 dc = 3*v_cm1 - v_o1p - v_o1n
  alter vtc2 dc = 3*v_cm2 - v_o2p - v_o2n
  alter vtx2p dc = v_x2p
  alter vtx2n dc = v_x2n
  op

  * worst node difference between the DC solution and the transient
  let op_error = abs(v(ainp) - {$tran_plot}.v_ainp)
  let op_error = max(op_error, abs(v(ainn) - {$tran_plot}.v_ainn))
  let op_error = max(op_error, abs(v(o1p) - {$tran_plot}.v_o1p))
  let op_error = max(op_error, abs(v(o1n) - {$tran_plot}.v_o1n))
  let op_error = max(op_error, abs(v(o2p) - {$tran_plot}.v_o2p))
  let op_error = max(op_error, abs(v(o2n) - {$tran_plot}.v_o2n))
  let op_error = max(op_error, abs(v(cm1s) - {$tran_plot}.v_cm1))
  let op_error = max(op_error, abs(v(cm2s) - {$tran_plot}.v_cm2))
  let op_error = max(op_error, abs(v(dacp) - {$tran_plot}.v_dacp))
  let op_error = max(op_error, abs(v(vcmi) - {$tran_plot}.v_vcmi))
  let op_error_mv = op_error*1000
  echo "op_error_{$setting}_mv = $&op_error_mv"
  if op_error_mv > $op_worst
    set op_worst = "$&op_error_mv"
  end

  * voltage injection, then current injection
  alter @vdmp[acmag] = 0.5
  alter @vdmn[acmag] = -0.5
  alter @idmp[acmag] = 0
  alter @idmn[acmag] = 0
  ac dec 20 1 1g
  let node = v(ainp) - v(ainn)
  let probe = i(vdmp) - i(vdmn)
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

  let loop_gain = -1/(1 - 1/(2*({$voltage_plot}.probe*node - {$voltage_plot}.node*probe) + {$voltage_plot}.node + probe))
  let loop_mag = mag(loop_gain)
  let loop_phase = cph(loop_gain)*180/pi
  let loop_dc_db = 20*log10(loop_mag[0])
  meas ac f_cross when loop_mag=1 fall=1
  meas ac phase_cross find loop_phase at=f_cross
  * phase at crossover taken into -270..90 degrees
  let pm = 180 + phase_cross - 360*floor((phase_cross + 270)/360)
  let f_mhz = f_cross/1e6
  echo "loop_dc_{$setting}_db = $&loop_dc_db"
  echo "crossover_{$setting}_mhz = $&f_mhz"
  echo "pm_two_stage_{$setting}_deg = $&pm"
  if pm < $pm_worst
    set pm_worst = "$&pm"
  end
end

echo "op_error_mv = $op_worst"
echo "pm_two_stage_deg = $pm_worst"
.endc
.end
