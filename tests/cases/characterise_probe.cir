characterise_probe: figures as the model benches print them, a failed measure and values that are not numbers
V1 in 0 PULSE(0 1 1n 1n 1n 5n 10n)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
tran 0.1n 30n
meas tran t_rise when v(out)=0.5 rise=1
echo "rise_s = $&t_rise"
echo "rise_s_late = 2e-9"
meas tran t_never when v(out)=2 rise=1
echo "never_s = $&t_never"
let zero = 0
let lost = ln(zero)
echo "lost = $&lost"
let ratio = sqrt(-1)
echo "ratio = $&ratio"
echo "garbled = 1.2.3e"
echo "twice = 1"
echo "twice = 2"
.endc
.end
