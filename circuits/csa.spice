.include ota.spice
.include pres.spice

* oop and oon are the ota's outputs, apart from outp and outn (feedback, cmfb
* sense and load) so that a stability bench can open the loop; the level
* above ties each to its output
.subckt csa vdd vss inp inn oop oon outp outn vcm ib nb

* inverting: inp feeds the ota's inn
xota vdd vss inn inp oop oon outp outn vcm ib ota_core

* cf, 4 units of 250 ff a side; top plate on the input, so the bottom
* plate's capacitance to the substrate loads the output
xcfp1 inp outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfp2 inp outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfp3 inp outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfp4 inp outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfn1 inn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfn2 inn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfn3 inn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfn4 inn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* dc feedback
xresp outp inp nb vdd vss pres
xresn outn inn nb vdd vss pres

* nanoamp line in, 1:1 to each pres sink
xnbd nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends csa
