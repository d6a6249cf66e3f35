amp_ac: two-stage open-loop gain with the integrator loads, input pair headroom
.param vdd=1.8 vddd=1.8
.include $ROOT/benches/amp_network.inc
.control
set configs = ( 1 )
set loops = ( 1 )
set report = 1
.endc
.include $ROOT/benches/amp_measure.inc
.end
