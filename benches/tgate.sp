* tgate bench: on-resistance against passed level, off leakage of tgate_lvt

.param vdd=1.8
.param vtest=1m
.csparam vtest={vtest}
* Bands of the loop switches. tgate passes the summing nodes and o1 settled;
* tgate_out passes o2, which a bit change in phase 1 kicks from 0.27 to 1.14 V
* at a 0.87 FS input (mod_dc_high, ss_cold). Rows of mod_dc_high hold the o2
* range inside the tgate_out band.
.param loop_low=0.45 loop_high=0.7 out_low=0.2 out_high=1.3
.csparam loop_low={loop_low} loop_high={loop_high} out_low={out_low} out_high={out_high}

* supplies and gate drive from the rails
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* passed level, swept with a and b vtest/2 either side of it
vlev lev 0 0.9
ba a_loop 0 v = v(lev) + vtest/2
bb b_loop 0 v = v(lev) - vtest/2
ba2 a_lvt 0 v = v(lev) + vtest/2
bb2 b_lvt 0 v = v(lev) - vtest/2
ba3 a_out 0 v = v(lev) + vtest/2
bb3 b_out 0 v = v(lev) - vtest/2
vmloop b_loop bm_loop 0
vmlvt b_lvt bm_lvt 0
vmout b_out bm_out 0
xloop a_loop bm_loop en enb vdd 0 tgate
xlvt a_lvt bm_lvt en enb vdd 0 tgate_lvt
xout a_out bm_out en enb vdd 0 tgate_out

* switch held off: full reference step, and vcm against a discharged node
vhi a_off 0 1.3
vlo b_off 0 0.5
xoff a_off b_off 0 vdd vdd 0 tgate_lvt
vcm a_off2 0 0.9
vgnd b_off2 0 0
xoff2 a_off2 b_off2 0 vdd vdd 0 tgate_lvt

.control
set num_threads=1
* a failed step leaves these at -1
let ron_loop_max_kohm = -1
let ron_out_max_kohm = -1
let ron_lvt_max_kohm = -1
let ron_tgate_0p5_kohm = -1
let ron_tgate_0p65_kohm = -1
let ron_tgate_0p9_kohm = -1
let ron_lvt_0p5_kohm = -1
let ron_lvt_0p9_kohm = -1
let ron_lvt_1p3_kohm = -1
let ron_out_0p75_kohm = -1
let ron_out_1p1_kohm = -1
let ileak_lvt_off_na = -1

dc vlev 0.2 1.6 0.01
let ron_loop = vtest / abs(i(vmloop)) / 1k
let ron_lvt = vtest / abs(i(vmlvt)) / 1k
let ron_out = vtest / abs(i(vmout)) / 1k
let loop_band = (v(lev) ge loop_low - 1e-4) & (v(lev) le loop_high + 1e-4)
let out_band = (v(lev) ge out_low - 1e-4) & (v(lev) le out_high + 1e-4)
let lvt_band = (v(lev) ge 0.4999) & (v(lev) le 1.3001)
let ron_tgate_max_kohm = vecmax(ron_loop * loop_band)
let ron_out_max_kohm = vecmax(ron_out * out_band)
* worst loop switch, each over its own band
let ron_loop_max_kohm = max(ron_tgate_max_kohm, ron_out_max_kohm)
let ron_lvt_max_kohm = vecmax(ron_lvt * lvt_band)
let ron_tgate_0p5_kohm = vecmax(ron_loop * (abs(v(lev) - 0.5) lt 1e-4))
let ron_tgate_0p65_kohm = vecmax(ron_loop * (abs(v(lev) - 0.65) lt 1e-4))
let ron_tgate_0p9_kohm = vecmax(ron_loop * (abs(v(lev) - 0.9) lt 1e-4))
let ron_lvt_0p5_kohm = vecmax(ron_lvt * (abs(v(lev) - 0.5) lt 1e-4))
let ron_lvt_0p9_kohm = vecmax(ron_lvt * (abs(v(lev) - 0.9) lt 1e-4))
let ron_lvt_1p3_kohm = vecmax(ron_lvt * (abs(v(lev) - 1.3) lt 1e-4))
let ron_out_0p75_kohm = vecmax(ron_out * (abs(v(lev) - 0.75) lt 1e-4))
let ron_out_1p1_kohm = vecmax(ron_out * (abs(v(lev) - 1.1) lt 1e-4))
let ileak_lvt_off_na = max(abs(i(vhi)[0]), abs(i(vcm)[0])) / 1n

* an empty band, a missing point or a failed step leaves zero or -1
foreach figure ron_loop_max_kohm ron_tgate_max_kohm ron_out_max_kohm ron_out_0p75_kohm ron_out_1p1_kohm ron_lvt_max_kohm ron_tgate_0p5_kohm ron_tgate_0p65_kohm ron_tgate_0p9_kohm ron_lvt_0p5_kohm ron_lvt_0p9_kohm ron_lvt_1p3_kohm
  let check = -1
  let check = $figure
  if check <= 0
    echo "error: $figure was not computed"
    quit 1
  end
end
if ileak_lvt_off_na < 0
  echo "error: ileak_lvt_off_na was not computed"
  quit 1
end

echo "ron_loop_max_kohm = $&ron_loop_max_kohm"
echo "ron_tgate_max_kohm = $&ron_tgate_max_kohm"
echo "ron_out_max_kohm = $&ron_out_max_kohm"
echo "ron_out_0p75_kohm = $&ron_out_0p75_kohm"
echo "ron_out_1p1_kohm = $&ron_out_1p1_kohm"
echo "ron_lvt_max_kohm = $&ron_lvt_max_kohm"
echo "ron_tgate_0p5_kohm = $&ron_tgate_0p5_kohm"
echo "ron_tgate_0p65_kohm = $&ron_tgate_0p65_kohm"
echo "ron_tgate_0p9_kohm = $&ron_tgate_0p9_kohm"
echo "ron_lvt_0p5_kohm = $&ron_lvt_0p5_kohm"
echo "ron_lvt_0p9_kohm = $&ron_lvt_0p9_kohm"
echo "ron_lvt_1p3_kohm = $&ron_lvt_1p3_kohm"
echo "ileak_lvt_off_na = $&ileak_lvt_off_na"
quit 0
.endc

.end
