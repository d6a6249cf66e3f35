* surroundings of the whole-modulator benches; the deck sets fs, periods,
* reset_periods, t_pd and fast before including it, and drives inp_src and
* inn_src
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/modulator.spice

.param period={1/fs} t_rst={t_pd+reset_periods*period+period/4} t_stop={t_pd+(periods+0.5)*period}
.param edge=2n
* largest time step; ngspice takes TSTEP as the cap when TMAX is not given
.param tmax=50n
* Trapezoidal rule damped toward backward Euler (xmu below 0.5): the plain
* rule rings after every clock edge, and the ringing flipped the comparator's
* latch at a clk edge in long records. Gear does not ring either but takes
* about 1.7 times the iterations. KLU factors the matrix in half the time of
* the default solver and leaves the equations as they are.
.options method=trap xmu=0.4 klu

.include $ROOT/benches/decision_steps.inc

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* bench references and common mode through 10 Ohm with 100 nF
Vrefp refp_src 0 1.3
Rrefp refp_src refp 10
Crefp refp 0 100n
Vrefn refn_src 0 0.5
Rrefn refn_src refn 10
Crefn refn 0 100n
Vvcm vcm_src 0 0.9
Rvcm vcm_src vcm 10
Cvcm vcm 0 100n

* clock stopped low in power-down, pins through 100 Ohm with 2 ns edges
Vclk clk_src 0 PULSE(0 {vddd} {t_pd+period/2} {edge} {edge} {period/2-edge} {period})
Rclk clk_src clk 100
Vpd pd_src 0 PWL(0 {vddd} {t_pd} {vddd} {t_pd+edge} 0)
Rpd pd_src pd 100
Vrst rst_src 0 PWL(0 {vddd} {t_rst} {vddd} {t_rst+edge} 0)
Rrst rst_src rst 100
Vfast fast_src 0 {fast*vddd}
Rfast fast_src fast 100

* input through 1 kOhm a pin
Rinp inp_src inp 1k
Rinn inn_src inn 1k

Xmod vdda 0 vddd 0 inp inn refp refn vcm clk fast pd rst bit modulator

* next stage of bit, a register input and its wiring
Cbit bit 0 20f

