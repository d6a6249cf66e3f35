* settled transient, ties, operating-point check and Tian loop gains at both
* speed settings; the deck sets $configs (1 two-stage, 2 one-stage, 3
* two-stage at the differential input $vin_high, 256 kHz), $loops (1 differential, 2
* first-stage CM, 3 second-stage CM) and $report (1 gain and headroom, 2
* margins); the worse setting and input are printed under the row name
.control
set num_threads=1
set gain_two_worst = 1e9
set pm_two_worst = 1e9
set pm_one_worst = 1e9
set pm_cm1_worst = 1e9
set pm_cm2_worst = 1e9
set vsd_worst = 1e9
set sum_worst = 1e9
set op_worst = 0
set pm_two_high = 1e9
set pm_cm1_high = 1e9
set pm_cm2_high = 1e9

foreach setting 0 1
  * Case 3 runs at 256 kHz only, to save CPU. At 1.024 MHz it gave 84.0 deg
  * (ss_cold) and 76.6 deg (ff_hot) of two-stage margin, 17 to 23 deg above
  * its 256 kHz figures.
  set setting_cases = ( )
  foreach case $configs
    if $case = 3
      if $setting = 0
        set setting_cases = ( $setting_cases $case )
      end
    else
      set setting_cases = ( $setting_cases $case )
    end
  end
  foreach case $setting_cases
    * case 3 is the two-stage configuration with a large integrator 1 state,
    * where the output switches pass o2 at its highest
    if $case = 3
      set config = 1
      alterparam vin = $vin_high
    else
      set config = $case
      alterparam vin = 0
    end
    alterparam fast = $setting
    if $config = 1
      alterparam phase_one = 1
    else
      alterparam phase_one = 0
    end
    * neutral guesses for the power-down start of the transient
    foreach name ainp ainn o1p o1n o2p o2n cm1 cm2 x2p x2n x1p x1n rzp rzn b2p b2n tail foldp foldn topp topn g2p g2n vcmi
      alterparam ns_$name = 0.6
    end
    foreach name mq mqb sq sqb q qb
      alterparam ns_$name = 0.9
    end
    alterparam ns_ibp = 1.0
    alterparam ns_ibn = 0.7
    reset
    foreach tie rfap rfan rfbp rfbn rtap rtan rc1p rc1n rtc1 rc2p rc2n rtc2 rtx2p rtx2n rtx1p rtx1n rtrp rtrn rtbp rtbn rtmq rtsq rtq rtibp rtibn
      alter $tie = 1e18
    end
    * the fallback's default length for the power-down start, as before
    optran 1 1 1 100n 10u 0
    option gminsteps=1
    * step capped at 50 ns as in the modulator benches, not at TSTEP
    * (doc/notes/bench-step-cap.md)
    tran 10n $&t_stop 0 50n

    * transient values just before the phase under test ends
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
    let v_x1p = v(xint1.x1p)[last]
    let v_x1n = v(xint1.x1n)[last]
    let v_rzp = v(xamp.rzp)[last]
    let v_rzn = v(xamp.rzn)[last]
    let v_b2p = v(xint2.b2p)[last]
    let v_b2n = v(xint2.b2n)[last]
    let v_mq = v(xclk.mq)[last]
    let v_sq = v(xclk.sq)[last]
    let v_q = v(xcmp.q)[last]
    let v_ibp = v(ibp)[last]
    let v_ibn = v(ibn)[last]
    let v_clk = v(clk_run)[last]
    let tail_vsd = v(vdda)[last] - v(xamp.tail)[last]
    meas tran sum_min_p min v(ampinp) from=$&t_rst to=$&t_stop
    meas tran sum_min_n min v(ampinn) from=$&t_rst to=$&t_stop
    let sum_min = min(sum_min_p, sum_min_n)
    set tran_plot = $curplot

    * guesses for the DC solution, then the circuit is parsed again with them
    let guess = v(ainp)[last]
    alterparam ns_ainp = $&guess
    let guess = v(ainn)[last]
    alterparam ns_ainn = $&guess
    let guess = v(o1p)[last]
    alterparam ns_o1p = $&guess
    let guess = v(o1n)[last]
    alterparam ns_o1n = $&guess
    let guess = v(o2p)[last]
    alterparam ns_o2p = $&guess
    let guess = v(o2n)[last]
    alterparam ns_o2n = $&guess
    let guess = v(cm1s)[last]
    alterparam ns_cm1 = $&guess
    let guess = v(cm2s)[last]
    alterparam ns_cm2 = $&guess
    let guess = v(x2p)[last]
    alterparam ns_x2p = $&guess
    let guess = v(x2n)[last]
    alterparam ns_x2n = $&guess
    let guess = v(xint1.x1p)[last]
    alterparam ns_x1p = $&guess
    let guess = v(xint1.x1n)[last]
    alterparam ns_x1n = $&guess
    let guess = v(xamp.rzp)[last]
    alterparam ns_rzp = $&guess
    let guess = v(xamp.rzn)[last]
    alterparam ns_rzn = $&guess
    let guess = v(xint2.b2p)[last]
    alterparam ns_b2p = $&guess
    let guess = v(xint2.b2n)[last]
    alterparam ns_b2n = $&guess
    let guess = v(xamp.tail)[last]
    alterparam ns_tail = $&guess
    let guess = v(xamp.foldp)[last]
    alterparam ns_foldp = $&guess
    let guess = v(xamp.foldn)[last]
    alterparam ns_foldn = $&guess
    let guess = v(xamp.topp)[last]
    alterparam ns_topp = $&guess
    let guess = v(xamp.topn)[last]
    alterparam ns_topn = $&guess
    let guess = v(xamp.g2p)[last]
    alterparam ns_g2p = $&guess
    let guess = v(xamp.g2n)[last]
    alterparam ns_g2n = $&guess
    let guess = v(vcmi)[last]
    alterparam ns_vcmi = $&guess
    foreach name ibp ibn
      let guess = v($name)[last]
      alterparam ns_$name = $&guess
    end
    foreach name mq mqb sq sqb
      let guess = v(xclk.$name)[last]
      alterparam ns_$name = $&guess
    end
    foreach name q qb
      let guess = v(xcmp.$name)[last]
      alterparam ns_$name = $&guess
    end
    reset

    * Every operating point here fails gmin stepping, and when source
    * stepping fails as well ngspice falls back on a transient op. That reads
    * each source's waveform at t=0, so the clock, reset and power-down
    * sources are held at their levels in the phase under test. Its default
    * 10 us is also far short of the ties' time constants (up to 20 ms at the
    * summing nodes), so it runs for 1 s in steps of up to 100 us.
    alter @vclk[pulse] = [ $&v_clk $&v_clk 0 1n 1n 1 2 ]
    alter @vpd[pwl] = [ 0 0 1 0 ]
    alter @vrst[pwl] = [ 0 0 1 0 ]
    optran 1 1 1 100u 1 0

    * ties that reproduce the transient in the DC solution. They are 1 GOhm at
    * the summing nodes and 100 MOhm elsewhere, not 1 TOhm: off switches leak
    * tens of pA into these nodes, which a 1 TOhm tie turns into volts. Every
    * corner they make is below 10 kHz, far under the crossovers.
    foreach tie rtap rtan
      alter $tie = 1e9
    end
    foreach tie rc1p rc1n rtc1 rc2p rc2n rtc2 rtx2p rtx2n rtx1p rtx1n rtrp rtrn rtbp rtbn
      alter $tie = 1e8
    end
    * A latch node sits at a rail in the transient, so a 10 kOhm tie to that
    * level carries no current in the right state and removes the other one.
    foreach tie rtmq rtsq rtq
      alter $tie = 1e4
    end
    * 1 MOhm to the transient levels of the bias lines lifts the core out of
    * its zero-current state
    alter rtibp = 1e6
    alter rtibn = 1e6
    if $config = 1
      alter rfap = 1e9
      alter rfan = 1e9
      alter rfbp = 1e18
      alter rfbn = 1e18
      alter vtap dc = 2*v_ainp - v_o2p
      alter vtan dc = 2*v_ainn - v_o2n
    else
      alter rfap = 1e18
      alter rfan = 1e18
      alter rfbp = 1e9
      alter rfbn = 1e9
      alter vtap dc = 2*v_ainp - v_o1n
      alter vtan dc = 2*v_ainn - v_o1p
    end
    alter vtc1 dc = 3*v_cm1 - v_o1p - v_o1n
    alter vtc2 dc = 3*v_cm2 - v_o2p - v_o2n
    alter vtx2p dc = v_x2p
    alter vtx2n dc = v_x2n
    alter vtx1p dc = v_x1p
    alter vtx1n dc = v_x1n
    alter vtrp dc = v_rzp
    alter vtrn dc = v_rzn
    alter vtbp dc = v_b2p
    alter vtbn dc = v_b2n
    alter vtmq dc = v_mq
    alter vtsq dc = v_sq
    alter vtq dc = v_q
    alter vtibp dc = v_ibp
    alter vtibn dc = v_ibn
    * Dynamic gmin stepping can end in another DC state of the tied network,
    * with the amplifier's gain gone (notes/ac-op-gmin-state.md), so the
    * operating point and the AC analyses start with source stepping
    option gminsteps=0
    op
    let op_error = abs(v(ainp) - {$tran_plot}.v_ainp)
    let op_error = max(op_error, abs(v(ainn) - {$tran_plot}.v_ainn))
    let op_error = max(op_error, abs(v(o1p) - {$tran_plot}.v_o1p))
    let op_error = max(op_error, abs(v(o1n) - {$tran_plot}.v_o1n))
    let op_error = max(op_error, abs(v(o2p) - {$tran_plot}.v_o2p))
    let op_error = max(op_error, abs(v(o2n) - {$tran_plot}.v_o2n))
    let op_error = max(op_error, abs(v(cm1s) - {$tran_plot}.v_cm1))
    let op_error = max(op_error, abs(v(cm2s) - {$tran_plot}.v_cm2))
    let op_error = max(op_error, abs(v(x2p) - {$tran_plot}.v_x2p))
    let op_error = max(op_error, abs(v(xint1.x1p) - {$tran_plot}.v_x1p))
    let op_error_mv = op_error*1000

    * if source stepping lands far from the transient, gmin stepping is tried
    * instead, and the op figure printed is the retry's
    if op_error_mv > 30
      echo "op_retry_{$case}_{$setting}_mv = $&op_error_mv"
      option gminsteps=1
      op
      let op_error = abs(v(ainp) - {$tran_plot}.v_ainp)
      let op_error = max(op_error, abs(v(ainn) - {$tran_plot}.v_ainn))
      let op_error = max(op_error, abs(v(o1p) - {$tran_plot}.v_o1p))
      let op_error = max(op_error, abs(v(o1n) - {$tran_plot}.v_o1n))
      let op_error = max(op_error, abs(v(o2p) - {$tran_plot}.v_o2p))
      let op_error = max(op_error, abs(v(o2n) - {$tran_plot}.v_o2n))
      let op_error = max(op_error, abs(v(cm1s) - {$tran_plot}.v_cm1))
      let op_error = max(op_error, abs(v(cm2s) - {$tran_plot}.v_cm2))
      let op_error = max(op_error, abs(v(x2p) - {$tran_plot}.v_x2p))
      let op_error = max(op_error, abs(v(xint1.x1p) - {$tran_plot}.v_x1p))
      let op_error_mv = op_error*1000
    end
    echo "op_error_{$case}_{$setting}_mv = $&op_error_mv"
    if op_error_mv > $op_worst
      set op_worst = "$&op_error_mv"
    end

    * input pair headroom and the summing node during the phase-1 step
    if $config = 1
      let vsd = {$tran_plot}.tail_vsd
      let smin = {$tran_plot}.sum_min
      if $case = 3
        echo "tail_vsd_high_{$setting}_v = $&vsd"
        echo "sum_min_high_{$setting}_v = $&smin"
      else
        echo "tail_vsd_{$setting}_v = $&vsd"
        echo "sum_min_{$setting}_v = $&smin"
      end
      if vsd < $vsd_worst
        set vsd_worst = "$&vsd"
      end
      if smin < $sum_worst
        set sum_worst = "$&smin"
      end
    end

    * Tian probes, one loop at a time
    * The one-stage configuration has no second-stage CM loop. Its list is
    * built here rather than skipped with continue, because a continue on the
    * last pass of an inner foreach also ends the foreach around it, which
    * dropped every case after the one-stage one.
    set case_loops = ( )
    foreach loop $loops
      if $config = 1
        set case_loops = ( $case_loops $loop )
      else
        if $loop < 3
          set case_loops = ( $case_loops $loop )
        end
      end
    end
    foreach loop $case_loops
      foreach injection 1 2
        alter @vdmp[acmag] = 0
        alter @vdmn[acmag] = 0
        alter @idmp[acmag] = 0
        alter @idmn[acmag] = 0
        alter @vcm1[acmag] = 0
        alter @icm1[acmag] = 0
        alter @vcm2[acmag] = 0
        alter @icm2[acmag] = 0
        if $loop = 1
          if $injection = 1
            alter @vdmp[acmag] = 0.5
            alter @vdmn[acmag] = -0.5
          else
            alter @idmp[acmag] = 0.5
            alter @idmn[acmag] = -0.5
          end
        end
        if $loop = 2
          if $injection = 1
            alter @vcm1[acmag] = 1
          else
            alter @icm1[acmag] = 1
          end
        end
        if $loop = 3
          if $injection = 1
            alter @vcm2[acmag] = 1
          else
            alter @icm2[acmag] = 1
          end
        end
        ac dec 20 1 1g
        if $loop = 1
          let node = v(ainp) - v(ainn)
          let probe = i(vdmp) - i(vdmn)
          let gain = mag((v(o2p) - v(o2n))/(v(ampinp) - v(ampinn)))
        end
        if $loop = 2
          let node = v(cm1s)
          let probe = i(vcm1)
        end
        if $loop = 3
          let node = v(cm2s)
          let probe = i(vcm2)
        end
        if $injection = 1
          set voltage_plot = $curplot
        end
      end
      let loop_gain = -1/(1 - 1/(2*({$voltage_plot}.probe*node - {$voltage_plot}.node*probe) + {$voltage_plot}.node + probe))
      let loop_mag = mag(loop_gain)
      let loop_phase = cph(loop_gain)*180/pi
      meas ac f_cross when loop_mag=1 fall=1
      meas ac phase_cross find loop_phase at=f_cross
      * phase at crossover taken into -270..90 degrees, so a lead reads as
      * more than 180 degrees of margin and a lag past -180 as negative
      let pm = 180 + phase_cross - 360*floor((phase_cross + 270)/360)
      let f_mhz = f_cross/1e6
      echo "loop_{$case}_{$loop}_{$setting}_f_mhz = $&f_mhz"
      echo "loop_{$case}_{$loop}_{$setting}_pm_deg = $&pm"
      if $case = 3
        if $loop = 1
          if pm < $pm_two_high
            set pm_two_high = "$&pm"
          end
        end
        if $loop = 2
          if pm < $pm_cm1_high
            set pm_cm1_high = "$&pm"
          end
        end
        if $loop = 3
          if pm < $pm_cm2_high
            set pm_cm2_high = "$&pm"
          end
        end
      end
      if $config = 1
        if $loop = 1
          let gain_db = 20*log10({$voltage_plot}.gain[0])
          if $case = 3
            echo "gain_two_stage_high_{$setting}_db = $&gain_db"
          else
            echo "gain_two_stage_{$setting}_db = $&gain_db"
          end
          if gain_db < $gain_two_worst
            set gain_two_worst = "$&gain_db"
          end
          if pm < $pm_two_worst
            set pm_two_worst = "$&pm"
          end
        end
        if $loop = 3
          if pm < $pm_cm2_worst
            set pm_cm2_worst = "$&pm"
          end
        end
      else
        if $loop = 1
          if pm < $pm_one_worst
            set pm_one_worst = "$&pm"
          end
        end
      end
      if $loop = 2
        if pm < $pm_cm1_worst
          set pm_cm1_worst = "$&pm"
        end
      end
    end
  end
end

echo "op_error_mv = $op_worst"
if $report = 1
  echo "gain_two_stage_db = $gain_two_worst"
  echo "tail_vsd_v = $vsd_worst"
  echo "sum_min_v = $sum_worst"
else
  echo "pm_two_stage_deg = $pm_two_worst"
  echo "pm_one_stage_deg = $pm_one_worst"
  echo "pm_cm_first_deg = $pm_cm1_worst"
  echo "pm_cm_second_deg = $pm_cm2_worst"
end
if $pm_two_high < 1e9
  echo "pm_two_stage_high_deg = $pm_two_high"
  echo "pm_cm_first_high_deg = $pm_cm1_high"
  echo "pm_cm_second_high_deg = $pm_cm2_high"
end
.endc
