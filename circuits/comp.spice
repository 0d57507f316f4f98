* clock comparator: a passive high-pass (native-vt mos capacitors, pa bleeders clamped at
* the peaks) removes the sine's dc, a folded nmos pair of 0.5 ua and a 125 na gain stage
* make the edge, inverters square it. the input slope at full scale, about 30 mv/us, against
* the stages' delay of about 0.1 us sets the edge error; the jitter is an estimate (doc/jitter.md)

.subckt comp vdd vss inp inn clk ib nb

* input hpf, inverted native caps with the body on vss, 1.1 pf a side
* native vt: 0.3 v of overdrive left at the crest at ss_cold, where an lvt cap falls below vth
* each drawn as 10 fingers of 10 um with shared s/d strips
xcp1 inp hp inp vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=14.5 as=17.4 pd=102.9 ps=123.5
xcp2 inp hp inp vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=14.5 as=17.4 pd=102.9 ps=123.5
xcp3 inp hp inp vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=14.5 as=17.4 pd=102.9 ps=123.5
xcp4 inp hp inp vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=14.5 as=17.4 pd=102.9 ps=123.5
xcn1 inn hn inn vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=14.5 as=17.4 pd=102.9 ps=123.5
xcn2 inn hn inn vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=14.5 as=17.4 pd=102.9 ps=123.5
xcn3 inn hn inn vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=14.5 as=17.4 pd=102.9 ps=123.5
xcn4 inn hn inn vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=14.5 as=17.4 pd=102.9 ps=123.5

* bleeders, 1/55 of the replica: 36 pa, 4 na boosted
* they clamp the peaks at vdd, and the 5 mv droop between peaks is the same on both sides
* w 5: narrow devices carry 8x their share in subthreshold
xbp hp y vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbn hn y vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* bleeder replica from nb
xnbd nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbm y nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep y y vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58

* ib diode, 250 na
xibd ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos and cascode bias, 125 na each
xbnp vbn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbcn vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* long diode: 0.24 v of vsd for the fold sources at ss_cold
xbcd vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair and tail, 0.5 ua
xm1 fp hp tail vss sky130_fd_pr__nfet_01v8 w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm2 fn hn tail vss sky130_fd_pr__nfet_01v8 w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* fold sources, 0.45 ua each
* long: strong inversion cuts their share of the offset
xm3 fp ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4 fn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascodes
xm5 o1 vcp fp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 out vcp fn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror load, 0.2 ua
xm7 o1 o1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm8 out o1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gain stage, 125 na
* small gate: out integrates a few na near the crossing
xm9 g2 out vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm10 g2 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58

* inverters to clk
xi1n c1 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p c1 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2n c2 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p c2 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi3n clk c2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3p clk c2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire load
cw1 hp vss 3f
* estimated wire load
cw2 hn vss 3f
* estimated wire load
cw3 out vss 2f
* estimated wire load
cw4 g2 vss 2f
* estimated wire load
cw5 clk vss 5f
.ends
