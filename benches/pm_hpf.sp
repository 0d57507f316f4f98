pm_hpf: hpf stage loop gain, differential and common mode, in the readout
.option num_threads=1
.include lib/mems.spice
.include lib/loads.spice
.include ../circuits/hpf.spice

vsup vsup 0 {vdd}
rsup vsup vdd 1
vbench vbench 0 {vdd}
iref vbench iref 1u
xbias vdd 0 iref vcm ib_csa ib_hpf ib_int ib_cmp nb_csa nb_hpf nb_int nb_cmp rst bias

* the csa ahead of it, on its sense electrodes
xmems inp inn 0 0 0 q mems x0=5u
xcsa vdd 0 inp inn qp qn qp qn vcm ib_csa nb_csa rst csa

* hpf stage with its ota outputs split from the loop nodes
xdut vdd 0 qp qn oop oon outp outn vcm ib_hpf nb_hpf hpf_loop
vtp outp oop dc 0 ac 0
vtn outn oon dc 0 ac 0
itp 0 outp dc 0 ac 0
itn 0 outn dc 0 ac 0

* the readout behind it: tap load, integrator, comparator
xtap outp outn 0 tapload
xint vdd 0 outp outn sinp sinn vcm ib_int nb_int integ
xcomp vdd 0 sinp sinn clk ib_cmp nb_cmp comp
xclk clk vdd 0 clkload
cw1 qp 0 10f
cw2 qn 0 10f
cw3 outp 0 10f
cw4 outn 0 10f
cw5 sinp 0 10f
cw6 sinn 0 10f

.include lib/tian.spice
.end
