comparator_noise: input-referred noise of the comparator's input stage while it evaluates, an estimate
* The method of benches/comparator_noise.sp. ngspice has no periodic noise
* analysis, so the white input density of the input stage at its
* evaluation point is taken over the noise bandwidth 1/(2T) of the
* integration time T, which a transient of the whole comparator gives.
* x2 common mode in phase 1, and the level of da and db halfway to the point
* where the cross-coupled NMOS pair takes over
.param x2_cm=0.65 drain=0.25

* the whole comparator, 10 uV off balance, for the integration time
Vddd vddd 0 {vddd}
Vclk clk 0 PULSE(0 {vddd} 10n 0.2n 0.2n 20n 40n)
Vinp inp 0 {x2_cm+5u}
Vinn inn 0 {x2_cm-5u}
Xcmp vddd 0 inp inn clk 0 bit bitb comparator
Cbit bit 0 20f

* A copy of the input stage (MP0, MP1 and MP2 of xschem/comparator.sch,
* which lightshare.characterise checks against the netlist) with the tail
* on and its drains held at the level above; the drain currents reach the
* output through a noiseless CCVS, so the output noise is the stage's own
Vcopy vcopy 0 {vddd}
XMP0 tail 0 vcopy vcopy sky130_fd_pr__pfet_01v8 L=0.25 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1 da_n ninp tail vcopy sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 db_n ninn tail vcopy sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vda da_n hold 0
Vdb db_n hold 0
Vhold hold 0 {drain}
Vnin ninp ncm 0 AC 1
Vnbias ncm 0 {x2_cm}
Enin ninn 0 ncm 0 1
Hout out 0 POLY(2) Vda Vdb 0 1k -1k
Rout out 0 1g

.control
set num_threads=1
set numdgt=10

* integration time: from the tail turning on (pre falling through 0.85 V)
* until xa, behind da and the cross-coupled PMOS, reaches the threshold of
* the cross-coupled NMOS pair, where regeneration takes over
tran 5p 30n
meas tran t_on when v(xcmp.pre) = 0.85 fall=1
meas tran t_regenerate when v(xcmp.xa) = 0.45 rise=1
let integration = t_regenerate - t_on
echo "integration_s = $&integration"

op
noise v(out) Vnin dec 1 1meg 1g
setplot previous
let white = inoise_spectrum[3]
let low = inoise_spectrum[0]
echo "density_1mhz_v = $&low"
echo "density_1ghz_v = $&white"

* rms over the integrator's noise bandwidth 1/(2T), white density
let sigma = white*sqrt(1/(2*tran1.integration))
echo "sigma_v = $&sigma"
.endc
.end
