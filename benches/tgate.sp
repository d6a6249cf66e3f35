* tgate bench: on-resistance against passed level, off leakage of tgate_lvt

.param vdd=1.8
.param vtest=1m
.csparam vtest={vtest}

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
vmloop b_loop bm_loop 0
vmlvt b_lvt bm_lvt 0
xloop a_loop bm_loop en enb vdd 0 tgate
xlvt a_lvt bm_lvt en enb vdd 0 tgate_lvt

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
let ron_lvt_max_kohm = -1
let ron_tgate_0p5_kohm = -1
let ron_tgate_0p65_kohm = -1
let ron_tgate_0p9_kohm = -1
let ron_lvt_0p5_kohm = -1
let ron_lvt_0p9_kohm = -1
let ron_lvt_1p3_kohm = -1
let ileak_lvt_off_na = -1

dc vlev 0.2 1.6 0.01
let ron_loop = vtest / abs(i(vmloop)) / 1k
let ron_lvt = vtest / abs(i(vmlvt)) / 1k
let loop_band = (v(lev) ge 0.4499) & (v(lev) le 0.7001)
let lvt_band = (v(lev) ge 0.4999) & (v(lev) le 1.3001)
let ron_loop_max_kohm = vecmax(ron_loop * loop_band)
let ron_lvt_max_kohm = vecmax(ron_lvt * lvt_band)
let ron_tgate_0p5_kohm = vecmax(ron_loop * (abs(v(lev) - 0.5) lt 1e-4))
let ron_tgate_0p65_kohm = vecmax(ron_loop * (abs(v(lev) - 0.65) lt 1e-4))
let ron_tgate_0p9_kohm = vecmax(ron_loop * (abs(v(lev) - 0.9) lt 1e-4))
let ron_lvt_0p5_kohm = vecmax(ron_lvt * (abs(v(lev) - 0.5) lt 1e-4))
let ron_lvt_0p9_kohm = vecmax(ron_lvt * (abs(v(lev) - 0.9) lt 1e-4))
let ron_lvt_1p3_kohm = vecmax(ron_lvt * (abs(v(lev) - 1.3) lt 1e-4))
let ileak_lvt_off_na = max(abs(i(vhi)[0]), abs(i(vcm)[0])) / 1n

* an empty band, a missing point or a failed step leaves zero or -1
foreach figure ron_loop_max_kohm ron_lvt_max_kohm ron_tgate_0p5_kohm ron_tgate_0p65_kohm ron_tgate_0p9_kohm ron_lvt_0p5_kohm ron_lvt_0p9_kohm ron_lvt_1p3_kohm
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
