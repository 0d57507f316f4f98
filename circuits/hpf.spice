.include ota.spice
.include pres.spice

* gain stage: vout = -(cin/cf2) vin above the corner 1/(2 pi rpr cf2), cin/cf2 = 4/2 units
* of one unit capacitor so the ratio holds at every corner; the feedback factor
* cf2/(cin + cf2 + cota) is about 1/3.3, and the input buffer's capacitor loads the output

.subckt hpf_loop vdd vss inp inn oop oon outp outn vcm ib nb

* inverting: vgp feeds the ota's inn; k=0.62 keeps the cell under 3.5 ua
xota vdd vss vgn vgp oop oon outp outn vcm ib ota k=0.62

* cin, 4 units of 250 ff a side
xcip1 inp vgp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip2 inp vgp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip3 inp vgp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip4 inp vgp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin1 inn vgn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin2 inn vgn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin3 inn vgn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin4 inn vgn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* cf2, 2 units a side: gain cin/cf2 = 2
xcfp1 outp vgp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfp2 outp vgp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfn1 outn vgn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfn2 outn vgn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* dc feedback across cf2
xresp outp vgp nb vdd vss pres
xresn outn vgn nb vdd vss pres

* nanoamp line in, 1:1 to each pres sink
xnbd nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire load
cwip inp vss 5f
cwin inn vss 5f
cwgp vgp vss 3f
cwgn vgn vss 3f
cwop outp vss 8f
cwon outn vss 8f

.ends hpf_loop

.subckt hpf vdd vss inp inn outp outn vcm ib nb
xloop vdd vss inp inn outp outn outp outn vcm ib nb hpf_loop
.ends hpf
