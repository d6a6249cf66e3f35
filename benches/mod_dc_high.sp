mod_dc_high: whole modulator at a DC input of 0.6937 V (86.7% of full scale), 256 kHz, with the o2 peak, summing-node floor and tail headroom
.param vdd=1.8 vddd=1.8
* 0.6937 V is 0.867125 FS, off the grid of the 256-sample average
* five periods of reset, the 16 samples of the loop's start that the post
* script leaves out, then 264 samples, which hold ten sinc-squared windows
.param fs=256k periods=285 reset_periods=5 t_pd=2u vin_start=0.6937 vin_stop=0.6937 fast=0
.include $ROOT/benches/modulator_sources.inc
.include $ROOT/benches/input_ramp.inc
.include $ROOT/benches/modulator_record.inc

* settled part of the record, 16 periods after rst falls
.param t_settled={t_rst+16*period}
.csparam t_rst={t_rst} t_settled={t_settled} t_stop={t_stop}
.save v(vdda) v(xmod.o2p) v(xmod.o2n) v(xmod.ainp) v(xmod.ainn) v(xmod.xamp.tail)

.control
* a failed measure keeps an old value, so each starts from -1
let o2_peak_v = -1
let o2_trough_v = -1
let sum_min_v = -1
let tail_vsd_v = -1

* range of o2 that the output switches pass
meas tran o2p_peak max v(xmod.o2p) from=$&t_settled to=$&t_stop
meas tran o2n_peak max v(xmod.o2n) from=$&t_settled to=$&t_stop
meas tran o2p_trough min v(xmod.o2p) from=$&t_settled to=$&t_stop
meas tran o2n_trough min v(xmod.o2n) from=$&t_settled to=$&t_stop
let o2_peak_v = max(o2p_peak, o2n_peak)
let o2_trough_v = min(o2p_trough, o2n_trough)

* lowest amplifier input and tail headroom over the running record
meas tran ainp_min min v(xmod.ainp) from=$&t_rst to=$&t_stop
meas tran ainn_min min v(xmod.ainn) from=$&t_rst to=$&t_stop
let sum_min_v = min(ainp_min, ainn_min)
let headroom = v(vdda) - v(xmod.xamp.tail)
meas tran tail_min min headroom from=$&t_rst to=$&t_stop
let tail_vsd_v = tail_min

foreach figure o2_peak_v o2_trough_v tail_vsd_v
  let check = $figure
  if check < 0
    echo "error: $figure was not measured"
    quit 1
  end
end
echo "o2_peak_v = $&o2_peak_v"
echo "o2_trough_v = $&o2_trough_v"
echo "sum_min_v = $&sum_min_v"
echo "tail_vsd_v = $&tail_vsd_v"
.endc
.end
