startup: power-up from 0 V with the resonator already on its orbit
.option num_threads=1
.include ../build/readout.spice
.include lib/mems.spice
.include lib/loads.spice

* every ip node starts at 0 V (uic) and vdd ramps in 20 us
vsup vsup 0 pwl(0 0 20u {vdd})
rsup vsup vdd 1
vbench vbench 0 pwl(0 0 20u {vdd})
iref vbench iref 1u

xmems inp inn 0 0 0 q mems x0=5u
xdut vdd 0 iref inp inn tapp tapn sinp sinn clk readout
xtap tapp tapn 0 tapload
xclk clk vdd 0 clkload

* cf at this corner, read from a copy driven by a 1 V/ms ramp
vcf cfa 0 pwl(0 0 25m 25)
vcfm cfb 0 0
xcf cfa cfb cfcopy

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save q tapp tapn clk vcfm#branch
* 4 us steps at most, 42 a cycle: the tap's peak within 0.3 %, the clock's period judged
* to 1 %; the comparator's edges still take the short steps they need. The resonator's
* orbit is in closed form (lib/mems.spice), so the step does not move its frequency
tran 4u 25m 0 4u uic
wrdata startup.dat v(q) v(tapp) v(tapn) v(clk) i(vcfm)
.endc
.end
