Bias start-up from supply ramps, power-down current and wake-up

.param vdd=1.8
.param tramp=1u
.param pdhigh=0
.param tpdfall=1
.param fastv=0

* Gear integration: trapezoidal ringing on the diode branch currents
* would otherwise cross the 1% band long after the bias has settled.
.options method=gear

* supply, block current measured apart from the loads
Vsup vdda 0 pwl(0 0 {tramp} {vdd})
Vblock vdda vdda_bias 0

* logic pins
Vpd pd_drive 0 pwl(0 {pdhigh*vdd} {tpdfall} {pdhigh*vdd} {tpdfall+2n} 0)
Rpd pd_drive pd 100
Vfast fast_drive 0 {fastv*vdd}
Rfast fast_drive fast 100

Xbias vdda_bias 0 pd fast ibp ibn vcmi bias

* amplifier bias diodes
Vmeas_ibn ibn ibn_load 0
Xload_n ibn_load ibn_load 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Vmeas_ibp ibp_load ibp 0
Xload_p ibp_load ibp_load vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

.control
set num_threads=1

* 1 us supply ramp
tran 20n 150u 0 50n
let last = length(time) - 1
let i_n = i(vmeas_ibn)
let i_p = i(vmeas_ibp)
let e_n = abs(i_n - i_n[last]) - 0.01 * abs(i_n[last])
let e_p = abs(i_p - i_p[last]) - 0.01 * abs(i_p[last])
let e_v = abs(v(vcmi) - v(vcmi)[last]) - 0.01 * abs(v(vcmi)[last])
let t_n = -1
let t_p = -1
let t_v = -1
meas tran t_n when e_n=0 cross=last
meas tran t_p when e_p=0 cross=last
meas tran t_v when e_v=0 cross=last
if t_n < 0 or t_p < 0 or t_v < 0
  echo "error: settling after the 1 us ramp was not measured"
  quit 1
end
let t_settle = t_n
if t_p > t_settle
  let t_settle = t_p
end
if t_v > t_settle
  let t_settle = t_v
end
let t_fast_ramp = (t_settle - 1u) * 1e6
if t_fast_ramp < 0
  let t_fast_ramp = 0
end
set t_fast_ramp = "$&t_fast_ramp"
let i_ibn_ua = i_n[last] * 1e6
let i_ibp_ua = i_p[last] * 1e6
let vcmi_v = v(vcmi)[last]
let i_core_ua = (i(vblock)[last] - i_n[last]) * 1e6
echo "i_ibn_ua = $&i_ibn_ua"
echo "i_ibp_ua = $&i_ibp_ua"
echo "vcmi_v = $&vcmi_v"
echo "i_core_ua = $&i_core_ua"

* 1 ms supply ramp
* The bias tracks a slow ramp, so settling before the ramp ends counts as zero.
alterparam tramp = 1m
reset
tran 1u 1.2m 0 1u
let last = length(time) - 1
let i_n = i(vmeas_ibn)
let i_p = i(vmeas_ibp)
let e_n = abs(i_n - i_n[last]) - 0.01 * abs(i_n[last])
let e_p = abs(i_p - i_p[last]) - 0.01 * abs(i_p[last])
let e_v = abs(v(vcmi) - v(vcmi)[last]) - 0.01 * abs(v(vcmi)[last])
let t_n = -1
let t_p = -1
let t_v = -1
meas tran t_n when e_n=0 cross=last
meas tran t_p when e_p=0 cross=last
meas tran t_v when e_v=0 cross=last
if t_n < 0 or t_p < 0 or t_v < 0
  echo "error: settling after the 1 ms ramp was not measured"
  quit 1
end
let t_settle = t_n
if t_p > t_settle
  let t_settle = t_p
end
if t_v > t_settle
  let t_settle = t_v
end
let t_slow_ramp = (t_settle - 1m) * 1e6
if t_slow_ramp < 0
  let t_slow_ramp = 0
end
let t_bias_us = $t_fast_ramp
if t_slow_ramp > t_bias_us
  let t_bias_us = t_slow_ramp
end
echo "t_bias_fast_ramp_us = $t_fast_ramp"
echo "t_bias_slow_ramp_us = $&t_slow_ramp"
echo "t_bias_us = $&t_bias_us"

* power-down current, pd high throughout
alterparam tramp = 1u
alterparam pdhigh = 1
reset
tran 50n 40u 0 200n
let i_pd = 1
meas tran i_pd avg i(vsup) from=30u to=40u
if i_pd > 0.5
  echo "error: power-down current was not measured"
  quit 1
end
let i_pd_na = -i_pd * 1e9
echo "i_pd_na = $&i_pd_na"

* wake-up, pd falls at 20 us with the supply steady
alterparam tpdfall = 20u
reset
tran 20n 120u 0 50n
let last = length(time) - 1
let i_n = i(vmeas_ibn)
let i_p = i(vmeas_ibp)
let e_n = abs(i_n - i_n[last]) - 0.01 * abs(i_n[last])
let e_p = abs(i_p - i_p[last]) - 0.01 * abs(i_p[last])
let e_v = abs(v(vcmi) - v(vcmi)[last]) - 0.01 * abs(v(vcmi)[last])
let t_n = -1
let t_p = -1
let t_v = -1
meas tran t_n when e_n=0 cross=last
meas tran t_p when e_p=0 cross=last
meas tran t_v when e_v=0 cross=last
if t_n < 20u or t_p < 20u or t_v < 20u
  echo "error: settling after pd release was not measured"
  quit 1
end
let t_settle = t_n
if t_p > t_settle
  let t_settle = t_p
end
if t_v > t_settle
  let t_settle = t_v
end
let t_wake_bias_us = (t_settle - 20u) * 1e6
echo "t_wake_bias_us = $&t_wake_bias_us"

* fast high
alterparam pdhigh = 0
alterparam tpdfall = 1
alterparam fastv = 1
reset
tran 50n 60u 0 200n
let i_n = -1
let i_p = -1
meas tran i_n avg i(vmeas_ibn) from=50u to=60u
meas tran i_p avg i(vmeas_ibp) from=50u to=60u
if i_n < 0 or i_p < 0
  echo "error: fast-mode currents were not measured"
  quit 1
end
let i_ibn_fast_ua = i_n * 1e6
let i_ibp_fast_ua = i_p * 1e6
echo "i_ibn_fast_ua = $&i_ibn_fast_ua"
echo "i_ibp_fast_ua = $&i_ibp_fast_ua"
.endc

.end
