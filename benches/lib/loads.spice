* loads of the readout's outputs in its application

* the later sampled amplitude controller, 1 pF a side
.subckt tapload tapp tapn vss
cp tapp vss 1p
cn tapn vss 1p
.ends tapload

* one kit inverter plus 20 fF of routing
.subckt clkload clk vdd vss
xinv clk vss vss vdd vdd clkb sky130_fd_sc_hd__inv_2
cw clk vss 20f
.ends clkload

* a copy of the csa's feedback capacitor (4 units of 250 fF) to read cf at the corner
.subckt cfcopy a b
xc1 a b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2 a b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc3 a b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc4 a b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
.ends cfcopy
