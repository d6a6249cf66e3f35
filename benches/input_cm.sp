input_cm: input pair gm and tail headroom against the input common mode, amplifier held in reset
.param vdd=1.8 vddd=1.8 vin_cm=0.5
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vin vin 0 {vin_cm}
Rinp vin ainp 1k
Rinn vin ainn 1k

* phase 1 with hold high: the presets fix o1, o2 and both CMFB nodes, so the
* operating point is defined without the integrators
Vp1 p1 0 {vddd}
Vp1b p1b 0 0
Vp2 p2 0 0
Vp2b p2b 0 {vddd}
Vhold hold 0 {vddd}
Vholdb holdb 0 0
Vpd pd 0 0
Vfast fast 0 0

Xbias vdda 0 pd fast ibp ibn vcmi bias
Xamp vdda 0 ainp ainn o1p o1n o2p o2n p1 p1b p2 p2b hold holdb ibp ibn cm1 cm1 cm2 cm2 amp
Co2p o2p 0 3p
Co2n o2n 0 3p

.control
set num_threads=1
foreach setting 0 1
  alter vfast dc = $setting*1.8
  foreach level 200 300 400 500 600 700 800 900 1000
    alter vin dc = $level*1e-3
    op
    let gm1 = @m.xamp.xm1p.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
    let vsd = v(vdda) - v(xamp.tail)
    echo "gm1_us_fast{$setting}_cm{$level}mv = $&gm1"
    echo "tail_vsd_v_fast{$setting}_cm{$level}mv = $&vsd"
  end
end
.endc
.end
