hd3: third harmonic at the tap, 0.8 V peak differential
.option num_threads=1
.include ../build/readout.spice
.include lib/mems.spice
.include lib/loads.spice

.param x0fs = 5u
* share of full scale at the tap (the hd3 sweep's transistor points)
.param share = 1
.csparam tapshare = {share}

vsup vsup 0 {vdd}
rsup vsup vdd 1
vbench vbench 0 {vdd}
iref vbench iref 1u

* rotor sides carry a small-signal drive only, to find the gain first
vrp rotorp 0 dc 0 ac 0.5
vrn rotorn 0 dc 0 ac 0.5 180
xmems inp inn rotorp rotorn 0 q mems x0={x0fs}
xdut vdd 0 iref inp inn tapp tapn sinp sinn clk readout
xtap tapp tapn 0 tapload
xclk clk vdd 0 clkload

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* amplitude for 0.8 V peak at the tap from the small-signal gain (2 pC per volt of drive)
ac lin 1 6k 6k
let gain_vpc = mag(v(tapp) - v(tapn))/2
let x0 = tapshare*0.8/gain_vpc*1e-12/8e-8
echo "gain_vpc_ac = $&gain_vpc"
alterparam x0fs = $&x0
reset

* the bootstrap's gate node against its pmos source from vdd (R2); the csa
* is simulated from its layout, whose nets are flat: xresp/g is xresp_g
save tapp tapn vdd xdut.xcsa.xresp_g xdut.xcsa.xresn_g xdut.xhpf.xloop.xresp.g xdut.xhpf.xloop.xresn.g
tran 0.2u 5.2m 0 0.2u
let hp = vecmin(v(vdd) - v(xdut.xhpf.xloop.xresp.g))
let hn = vecmin(v(vdd) - v(xdut.xhpf.xloop.xresn.g))
let head = (hp + hn - abs(hp - hn))/2
let cp = vecmin(v(vdd) - v(xdut.xcsa.xresp_g))
let cn = vecmin(v(vdd) - v(xdut.xcsa.xresn_g))
let headc = (cp + cn - abs(cp - cn))/2
let head_mv = 1e3*head
let headc_mv = 1e3*headc
echo "gate_headroom_hpf_mv = $&head_mv"
echo "gate_headroom_csa_mv = $&headc_mv"
linearize v(tapp) v(tapn)
let share = 0*v(tapp) + tapshare
wrdata hd3.dat v(tapp) v(tapn) share
.endc
.end
