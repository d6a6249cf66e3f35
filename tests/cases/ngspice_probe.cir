* wrdata probe: the column format read by lightshare.bitstream
vclk clk 0 pulse(0 1.8 0 2n 2n 1.95u 3.90625u)
vbit bit 0 pulse(0 1.8 1u 2n 2n 3.9u 7.8125u)
vinp inp 0 1.0
vinn inn 0 0.8
vrst rst 0 pwl(0 1.8 4u 1.8 4.002u 0)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5u 8u
wrdata ngspice_probe.txt v(clk) v(bit) v(inp) v(inn) v(rst)
.endc
.end
