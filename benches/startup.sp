startup: power-up from 0 V with the resonator on its orbit, its sense charge following the electrodes' bias
.option num_threads=1
.include ../build/readout.spice
.include lib/mems.spice
.include lib/loads.spice

* the power-up: every ip node starts at 0 V (uic) and vdd ramps from v0 = 0 in tramp; the
* operating point and the reference run below hold v0 at vdd
.param v0 = {vdd} tramp = 1u
vsup vsup 0 pwl(0 {v0} {tramp} {vdd})
rsup vsup vdd 1
vbench vbench 0 pwl(0 {v0} {tramp} {vdd})
iref vbench iref 1u

* the sense charge is dC times each electrode's voltage against the grounded rotor, so it
* grows with the virtual grounds' dc; vop, the inputs' dc at the operating point, is read
* from the operating point below, so that the charge there is full scale
.param vop = {4*vdd/9}
.param ncycs = 10
xmems inp inn 0 q memsbias x0=5u vbias={vop} ncyc={ncycs}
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
* the inputs' dc at the operating point, the same supply held at vdd; the csa's virtual
* grounds (inp, inn) and the hpf's are saved in both runs
op
let vop = (v(inp) + v(inn)) / 2
alterparam vop = $&vop
reset
save q tapp tapn clk inp inn xdut.xhpf.xloop.vgp xdut.xhpf.xloop.vgn vcfm#branch
* the final tap: 20 cycles from the operating point, the sense on over the first 10
tran 2u 3.34m 0 2u
wrdata startup_ref.dat v(q) v(tapp) v(tapn) v(clk) v(inp) v(inn) v(xdut.xhpf.xloop.vgp) v(xdut.xhpf.xloop.vgn) i(vcfm)
* the power-up: the sense on from t = 0, every node from 0 V. 2 us steps at most, 83 a
* cycle: at tt the figures of a 4 us run within 0.1 us and the tap within 0.14 %, for the
* same CPU time, as the truncation-error control sets the step (doc/failures.md). The
* resonator's orbit is in closed form (lib/mems.spice), so the step does not move its frequency
alterparam ncycs = 0
alterparam v0 = 0
reset
save q tapp tapn sinp sinn clk inp inn xdut.xhpf.xloop.vgp xdut.xhpf.xloop.vgn vcfm#branch
tran 2u 25m 0 2u uic
wrdata startup.dat v(q) v(tapp) v(tapn) v(sinp) v(sinn) v(clk) v(inp) v(inn) v(xdut.xhpf.xloop.vgp) v(xdut.xhpf.xloop.vgn) i(vcfm)
.endc
.end
