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
* 2 us steps at most, 83 a cycle: at tt the figures of a 4 us run within 0.1 us and the
* tap within 0.14 %, for the same CPU time (about 16 minutes), as the truncation-error control
* sets the step (doc/failures.md). The resonator's orbit is in closed form (lib/mems.spice),
* so the step does not move its frequency
tran 2u 25m 0 2u uic
wrdata startup.dat v(q) v(tapp) v(tapn) v(clk) i(vcfm)
.endc
.end
