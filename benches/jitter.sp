jitter: noise at the comparator's first stage over its band, whole readout, for the clock jitter estimate
.option num_threads=1
* klu breaks .noise (ngspice 45 refuses it): the sparse solver, whatever the configuration adds
.option sparse
.include ../build/readout.spice
.include lib/mems.spice
.include lib/loads.spice

vsup vsup 0 {vdd}
rsup vsup vdd 1
vbench vbench 0 {vdd}
iref vbench iref 1u

* the rotor sides quiet for noise; in ac they drive the cs in antiphase, q = 2 pC per volt;
* the resonator's motion is behavioural and makes no noise
vrp rotorp 0 dc 0 ac 0.5
vrn rotorn 0 dc 0 ac 0.5 180
xmems inp inn rotorp rotorn 0 q mems x0=5u
xdut vdd 0 iref inp inn tapp tapn sinp sinn clk readout
xtap tapp tapn 0 tapload
xclk clk vdd 0 clkload

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* operating point: the passive high-pass holds hp and hn equal, so the first stage sits at
* its balance and out is linear (meas/jitter.tcl refuses a first stage without gain)
op
set opplot = $curplot
let comp_in_v = v(xdut.xcomp.hp)
let comp_in_mv = 1e3*(v(xdut.xcomp.hp) - v(xdut.xcomp.hn))
let comp_tail_v = v(xdut.xcomp.tail)
* the pair's tail by its device name: the comparator is simulated from its schematic
let comp_tail_na = 1e9*@m.xdut.xcomp.xmt.msky130_fd_pr__nfet_01v8[id]
let comp_out_v = v(xdut.xcomp.out)
let comp_gain_stage_v = v(xdut.xcomp.g2)
let sine_dc_mv = 1e3*(v(sinp) - v(sinn))
echo "comp_in_v = $&comp_in_v"
echo "comp_in_mv = $&comp_in_mv"
echo "comp_tail_v = $&comp_tail_v"
echo "comp_tail_na = $&comp_tail_na"
echo "comp_out_v = $&comp_out_v"
echo "comp_gain_stage_v = $&comp_gain_stage_v"
echo "sine_dc_mv = $&sine_dc_mv"

* gains per pC of differential charge at 6 kHz: first-stage input, sine, first-stage output
ac lin 3 5.99k 6.01k
let ghp = mag(v(xdut.xcomp.hp) - v(xdut.xcomp.hn))/2
let gsin = mag(v(sinp) - v(sinn))/2
let gout = mag(v(xdut.xcomp.out))/2
let out_v = 0*ghp + {$opplot}.v(xdut.xcomp.out)
let vdd_v = 0*ghp + {$opplot}.v(vdd)
wrdata jitter_6k.dat ghp gsin gout out_v vdd_v

* the band: 1 Hz to 100 MHz; below 1 Hz the noise is drift over seconds, which the
* high-pass and the offset budget take; the first stage's bandwidth is near 300 kHz, so the
* last decade shows whether the integral has converged (meas/jitter.tcl)
ac dec 10 1 100meg
set acplot = $curplot

* first-stage output: the chain, the bleeders and the first stage, weighted by its response;
* every source's share is kept for the split by block and the poly resistors' check
* (each noise run leaves its spectra in the plot before its integrals)
noise v(xdut.xcomp.out) vrp dec 10 1 100meg 1
setplot previous
set outplot = $curplot
wrdata jitter_sources.dat all
* first-stage input: the chain through the high-pass and the bleeders
noise v(xdut.xcomp.hp, xdut.xcomp.hn) vrp dec 10 1 100meg
setplot previous
set hpplot = $curplot
* the sine itself
noise v(sinp, sinn) vrp dec 10 1 100meg
setplot previous

* one record on the noise grid; fac is the ac grid, which the measurement compares
let nout = {$outplot}.onoise_spectrum
let nhp = {$hpplot}.onoise_spectrum
let nsine = onoise_spectrum
let a1 = mag({$acplot}.v(xdut.xcomp.out))/mag({$acplot}.v(xdut.xcomp.hp) - {$acplot}.v(xdut.xcomp.hn))
let hpf = mag({$acplot}.v(xdut.xcomp.hp) - {$acplot}.v(xdut.xcomp.hn))/mag({$acplot}.v(sinp) - {$acplot}.v(sinn))
let fac = real({$acplot}.frequency)
wrdata jitter.dat nout nhp nsine a1 hpf fac
.endc
.end
