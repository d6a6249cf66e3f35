amp_loop: Tian loop gains of both configurations and both common-mode loops, at zero input and with a large integrator 1 state
.param vdd=1.8 vddd=1.8
.include $ROOT/benches/amp_network.inc
.control
set configs = ( 1 2 3 )
set loops = ( 1 2 3 )
set report = 2
* 0.75 of full scale
set vin_high = 0.6
.endc
.include $ROOT/benches/amp_measure.inc
.end
