.include ota.spice
.include pres.spice

* charge amplifier: vout = -q/cf above the pseudo-resistor's corner 1/(2 pi rpr cf).
* cf = 1 pf a side sets the tap's 2 v/pc with the hpf's gain of 2. the loop's feedback
* factor is cf/(cs + cpad + cota + cf), about 1/3.2 with the 2 pf sense and 1 pf pad, so the
* ota's gain at 6 khz puts a lag of 1/t radians on the charge; rpr of 20 gohm or more keeps
* the corner's lead under 0.15 deg and its thermal noise under the ota's

* oop and oon are the ota's outputs, apart from outp and outn (feedback, cmfb
* sense and load) so that a stability bench can open the loop; the level
* above ties each to its output
.subckt csa vdd vss inp inn oop oon outp outn vcm ib nb rst

* inverting: inp feeds the ota's inn. 16 units of tail where the other
* stages take 14: at ss, 70 c the pair's gm/id falls with ut and the fold
* sinks' thermal noise over it sets the input-referred noise; wsink holds
* the output common mode at vcm with the larger tail
xota vdd vss inn inp oop oon outp outn vcm ib ota_core tail=16 wsink=3.575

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

* reset across cf for the first 0.6 to 0.8 ms after power-up (rst high): the ota follows its
* own output common mode, vcm, and the virtual grounds' dc, which the sensor's bias and so its
* charge follow, starts there rather than hundreds of mv low; the rest of the power-on boost
* then bleeds through the pseudo-resistors part of the charge that the release leaves on cf.
* lvt, for about 0.2 v of overdrive at vcm with rst at vdd at ss_cold; off, vgs is about
* -0.8 v; w l small for the charge dumped at release
xrstp outp rst inp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrstn outn rst inn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* dc feedback
xresp outp inp nb vdd vss pres
xresn outn inn nb vdd vss pres

* nanoamp line in, 1:1 to each pres sink
xnbd nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends csa
