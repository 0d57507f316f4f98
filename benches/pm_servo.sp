pm_servo: the integrator's dc servo loop gain, differential and common mode, in the readout
.option num_threads=1
.include lib/mems.spice
.include lib/loads.spice
.include ../circuits/integ.spice

vsup vsup 0 {vdd}
rsup vsup vdd 1
vbench vbench 0 {vdd}
iref vbench iref 1u
xbias vdd 0 iref vcm ib_csa ib_hpf ib_int ib_cmp nb_csa nb_hpf nb_int nb_cmp rst bias

* csa and hpf ahead of it
xmems inp inn 0 0 0 q mems x0=5u
xcsa vdd 0 inp inn qp qn qp qn vcm ib_csa nb_csa rst csa
xhpf vdd 0 qp qn tapp tapn vcm ib_hpf nb_hpf hpf
xtap tapp tapn 0 tapload

* integrator with gm2's outputs split from the virtual grounds
xdut vdd 0 tapp tapn bufp bufn bufp bufn sinp sinn sinp sinn oop oon outp outn vcm ib_int nb_int integ_loop
vtp outp oop dc 0 ac 0
vtn outn oon dc 0 ac 0
itp 0 outp dc 0 ac 0
itn 0 outn dc 0 ac 0

* the comparator on the sine
xcomp vdd 0 sinp sinn clk ib_cmp nb_cmp comp
xclk clk vdd 0 clkload
cw1 qp 0 10f
cw2 qn 0 10f
cw3 tapp 0 10f
cw4 tapn 0 10f
cw5 sinp 0 10f
cw6 sinn 0 10f

* g = gm2 r, from gm2's p device and the drop its current makes across r
.control
op
let gm2 = @m.xdut.xg2p.msky130_fd_pr__pfet_01v8_lvt[gm]
let id2 = abs(@m.xdut.xg2p.msky130_fd_pr__pfet_01v8_lvt[id])
let rr = abs(v(outp) - v(bufp))/id2
let g = gm2*rr
if gm2 <= 0 or id2 <= 0
  echo "error: gm2 not read"
  quit 1
end
echo "g_servo = $&g"
let rm = rr/1e6
echo "r_mohm = $&rm"
destroy all
.endc

.include lib/tian.spice
.end
