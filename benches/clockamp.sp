clockamp: whole readout on the resonator at scale_pct percent of full scale
.option num_threads=1
.include ../build/readout.spice
.include lib/mems.spice
.include lib/loads.spice

* the amplitude in percent of full scale (x0 = 5 um, 0.4 pC peak), set by make plots
.param scale_pct=100

vsup vsup 0 {vdd}
rsup vsup vdd 1
vbench vbench 0 {vdd}
iref vbench iref 1u

xmems inp inn 0 0 0 q mems x0={5u*scale_pct/100}
xdut vdd 0 iref inp inn tapp tapn sinp sinn clk readout
xtap tapp tapn 0 tapload
xclk clk vdd 0 clkload

* cf at this corner, read from a copy driven by a 1 V/ms ramp
vcf cfa 0 pwl(0 0 6m 6)
vcfm cfb 0 0
xcf cfa cfb cfcopy

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save q tapp tapn sinp sinn clk vsup#branch vcfm#branch
* 1 us steps as the top bench
tran 1u 5.8m 0 1u
wrdata clockamp.dat v(q) v(tapp) v(tapn) v(sinp) v(sinn) v(clk) i(vsup) i(vcfm)
.endc
.end
