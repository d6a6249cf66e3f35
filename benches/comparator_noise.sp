comparator_noise: input-referred noise of the comparator's input stage while it evaluates
.param vdd=1.8 vddd=1.8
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

* A copy of the input stage with the tail on and its drains held at the
* level above; the drain currents reach the output through a noiseless CCVS,
* so the output noise is the stage's own. It runs from the corner's vdd,
* which is vddd at every corner.
Vcopy vcopy 0 {vdd}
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

* integration time: from the tail turning on (pre falling through 0.85 V)
* until xa, behind da and the cross-coupled PMOS, reaches the threshold of
* the cross-coupled NMOS pair, where regeneration takes over
tran 5p 30n
meas tran t_on when v(xcmp.pre) = 0.85 fall=1
meas tran t_regenerate when v(xcmp.xa) = 0.45 rise=1
let integration_ns = (t_regenerate - t_on) / 1n
echo "integration_ns = $&integration_ns"

op
noise v(out) Vnin dec 1 1meg 1g
setplot noise1
let density_nv = inoise_spectrum / 1n
let low_nv = density_nv[0]
let mid_nv = density_nv[2]
let white_nv = density_nv[3]
echo "input_density_1mhz_nv = $&low_nv"
echo "input_density_100mhz_nv = $&mid_nv"
echo "input_density_1ghz_nv = $&white_nv"

* rms over the integrator's noise bandwidth 1/(2T), white density
let time_ns = tran1.integration_ns
let sigma_uv = white_nv * 1n * sqrt(1 / (2 * time_ns * 1n)) / 1u
echo "sigma_uv = $&sigma_uv"
.endc
.end
