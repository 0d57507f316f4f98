ampstep: whole readout, the detection bias stepped up by 20 % over two cycles and back
.option num_threads=1
.include ../build/readout.spice
.include lib/mems.spice
.include lib/loads.spice

vsup vsup 0 {vdd}
rsup vsup vdd 1
vbench vbench 0 {vdd}
iref vbench iref 1u

* up over cycles 20 and 21, down over cycles 30 and 31
xmems inp inn 0 0 0 q mems x0=5u step=0.2 tup=3.1667m tdown=4.8333m
xdut vdd 0 iref inp inn tapp tapn sinp sinn clk readout
xtap tapp tapn 0 tapload
xclk clk vdd 0 clkload

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save q sinp sinn
tran 1u 6.6667m 0 1u
wrdata ampstep.dat v(q) v(sinp) v(sinn)
.endc
.end
