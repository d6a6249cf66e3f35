* the record that the post scripts read, written to the run folder
.save v(clk) v(bit) v(inp) v(inn) v(rst) v(xmod.x2p) v(xmod.x2n) v(xmod.xcmp.inp_gate) v(xmod.cclk)
.tran 10n {t_stop} 0 {tmax}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata bitstream.txt v(clk) v(bit) v(inp) v(inn) v(rst) v(xmod.x2p) v(xmod.x2n) v(xmod.xcmp.inp_gate) v(xmod.cclk)
.endc
