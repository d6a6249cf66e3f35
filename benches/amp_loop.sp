amp_loop: Tian loop gains of both configurations and both common-mode loops
.param vdd=1.8 vddd=1.8
.include $ROOT/benches/amp_network.inc
.control
set configs = ( 1 2 )
set loops = ( 1 2 3 )
set report = 2
.endc
.include $ROOT/benches/amp_measure.inc
.end
