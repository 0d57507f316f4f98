.include ota.spice

* integrator: sine = -buf/(s r c) with r c = 26.5 us = 1/(2 pi 6 khz), so the sine has the
* tap's amplitude and leads the charge by 90 deg. the buffer (cin = cf) keeps r's 5.3 mohm off
* the hpf's output. the servo returns gm2 times the sensed output into the virtual grounds:
* t = g w0 (a + 1/(1 + s ts))/s with g = gm2 r about 2 and a about 0.03, crossing at a few
* hundred hz; its lead at 6 khz, about g a, is traded against r's distributed lag and the trim

.subckt integ_loop vdd vss inp inn boop boon bufp bufn oop oon outp outn s2p s2n ivgp ivgn vcm ib nb

* input buffer: capacitive, unity, crossed so that buf follows in;
* both otas share the ib line in proportion to k
xbuf vdd vss bvgp bvgn boop boon bufp bufn vcm ib ota k=0.7

* buffer cin = cf, 2 units a side: unity gain, 0.5 pf on the tap
xbcip1 inp bvgp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xbcip2 inp bvgp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xbcin1 inn bvgn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xbcin2 inn bvgn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* 21.6 ff a side, the series pair that the bleed puts across cf
xbcip3 inp bvgp sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
xbcin3 inn bvgn sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14

* buffer cf, 2 units a side, to the opposite output
xbcfp1 bufn bvgp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xbcfp2 bufn bvgp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xbcfn1 bufp bvgn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xbcfn2 bufp bvgn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* buffer dc feedback, p side: driven half rides on bufn through bcgp,
* virtual-ground half on the gm line; neither half injects current into bvgp
xbrepp bgp bgp bufn bufn sky130_fd_pr__pfet_01v8_lvt w=42 l=10 ad=12.2 as=12.2 pd=84.6 ps=84.6
xbsnkp bgp nb bsp vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbsnkp2 bsp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbcgp bufn bgp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xbhap1 bap1 bgp bufn bufn sky130_fd_pr__pfet_01v8_lvt w=0.5 l=10 ad=0.15 as=0.15 pd=1.58 ps=1.58
xbhap2 bap2 bgp bap1 bufn sky130_fd_pr__pfet_01v8_lvt w=0.5 l=10 ad=0.15 as=0.15 pd=1.58 ps=1.58
xbhap3 bhp bgp bap2 bufn sky130_fd_pr__pfet_01v8_lvt w=0.5 l=10 ad=0.15 as=0.15 pd=1.58 ps=1.58
xbhbp3 bhp gm bbp2 bvgp sky130_fd_pr__pfet_01v8_lvt w=0.5 l=10 ad=0.15 as=0.15 pd=1.58 ps=1.58
xbhbp2 bbp2 gm bbp1 bvgp sky130_fd_pr__pfet_01v8_lvt w=0.5 l=10 ad=0.15 as=0.15 pd=1.58 ps=1.58
xbhbp1 bbp1 gm bvgp bvgp sky130_fd_pr__pfet_01v8_lvt w=0.5 l=10 ad=0.15 as=0.15 pd=1.58 ps=1.58
* equal caps across the halves, as in the servo's sense
xbhcap bufn bhp sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xbhcbp bhp bvgp sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* buffer dc feedback, n side: driven half rides on bufp through bcgn,
* virtual-ground half on the gm line; neither half injects current into bvgn
xbrepn bgn bgn bufp bufp sky130_fd_pr__pfet_01v8_lvt w=42 l=10 ad=12.2 as=12.2 pd=84.6 ps=84.6
xbsnkn bgn nb bsn vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbsnkn2 bsn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbcgn bufp bgn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xbhan1 ban1 bgn bufp bufp sky130_fd_pr__pfet_01v8_lvt w=0.5 l=10 ad=0.15 as=0.15 pd=1.58 ps=1.58
xbhan2 ban2 bgn ban1 bufp sky130_fd_pr__pfet_01v8_lvt w=0.5 l=10 ad=0.15 as=0.15 pd=1.58 ps=1.58
xbhan3 bhn bgn ban2 bufp sky130_fd_pr__pfet_01v8_lvt w=0.5 l=10 ad=0.15 as=0.15 pd=1.58 ps=1.58
xbhbn3 bhn gm bbn2 bvgn sky130_fd_pr__pfet_01v8_lvt w=0.5 l=10 ad=0.15 as=0.15 pd=1.58 ps=1.58
xbhbn2 bbn2 gm bbn1 bvgn sky130_fd_pr__pfet_01v8_lvt w=0.5 l=10 ad=0.15 as=0.15 pd=1.58 ps=1.58
xbhbn1 bbn1 gm bvgn bvgn sky130_fd_pr__pfet_01v8_lvt w=0.5 l=10 ad=0.15 as=0.15 pd=1.58 ps=1.58
xbhcan bufp bhn sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xbhcbn bhn bvgn sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* r, 8 pieces of res_high_po so its distributed capacitance shows: 8 x 662 kohm;
* w=0.35, the narrowest, has the least substrate capacitance for its value
xrp1 bufp rp1 vss sky130_fd_pr__res_high_po w=0.35 l=665
xrp2 rp1 rp2 vss sky130_fd_pr__res_high_po w=0.35 l=665
xrp3 rp2 rp3 vss sky130_fd_pr__res_high_po w=0.35 l=665
xrp4 rp3 rp4 vss sky130_fd_pr__res_high_po w=0.35 l=665
xrp5 rp4 rp5 vss sky130_fd_pr__res_high_po w=0.35 l=665
xrp6 rp5 rp6 vss sky130_fd_pr__res_high_po w=0.35 l=665
xrp7 rp6 rp7 vss sky130_fd_pr__res_high_po w=0.35 l=665
xrp8 rp7 ivgp vss sky130_fd_pr__res_high_po w=0.35 l=665
xrn1 bufn rn1 vss sky130_fd_pr__res_high_po w=0.35 l=665
xrn2 rn1 rn2 vss sky130_fd_pr__res_high_po w=0.35 l=665
xrn3 rn2 rn3 vss sky130_fd_pr__res_high_po w=0.35 l=665
xrn4 rn3 rn4 vss sky130_fd_pr__res_high_po w=0.35 l=665
xrn5 rn4 rn5 vss sky130_fd_pr__res_high_po w=0.35 l=665
xrn6 rn5 rn6 vss sky130_fd_pr__res_high_po w=0.35 l=665
xrn7 rn6 rn7 vss sky130_fd_pr__res_high_po w=0.35 l=665
xrn8 rn7 ivgn vss sky130_fd_pr__res_high_po w=0.35 l=665

* integrator: ivgp feeds the ota's inn; k=0.8, 1.4 ua tail on a 125 na reference
xint vdd vss ivgn ivgp oop oon outp outn vcm ib ota k=0.8

* c, 5 units of 1 pf a side: r c = 26.5 us
xcp1 outp ivgp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcp2 outp ivgp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcp3 outp ivgp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcp4 outp ivgp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcp5 outp ivgp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn1 outn ivgn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn2 outn ivgn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn3 outn ivgn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn4 outn ivgn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn5 outn ivgn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* output load, 0.25 pf a side: lowers the integrator loop's crossing from 2.5 to
* 2 mhz, 5 deg more margin against the fold poles; 0.4 % less loop gain at 6 khz
xclp outp vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcln outn vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* phase trim: 250 ff from each r's midpoint to vss, a lag of w0 c r/4 = 0.7 deg
* against the servo's lead (3 to 4.6 deg at 6 khz over the corners); an r c
* product, so it moves with the res and cap corners by 0.15 deg at most
xctp rp4 vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xctn rn4 vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* dc servo: each output through a std-vt pseudo-resistor into m, ct across the
* m nodes, a feed-forward share of each output onto its m node, then gm2 into
* the virtual grounds: t = g w0 (a + 1/(s ts))/s with g about 2 and a about 0.03:
* crossing 250 to 550 hz, zero below it for 55 deg or more (pm_servo), lead g a
* at 6 khz (3 to 4.6 deg); a crossing this fast settles the start's kick and the
* tap's slow dc drift (about 0.1 to 0.4 mv/ms at nominal) before the measured
* cycles, which a slower servo (a = 0.007, ts 1.5 s) did not (doc/failures.md)

* nanoamp line in
xnbd nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pmos copy of nb into the vcm follower
xnpd pn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xppd pn pn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xps1 s0 pn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcm rebuilt at t0 by a follower and a diode at the same current density:
* the diode carries the quarter-nb replica current, the follower the rest;
* w=1.5 not 2 takes out the follower's drain-voltage shift (t0 within 3 mv)
xfol vss vcm s0 s0 sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdfol t0 t0 s0 s0 sky130_fd_pr__pfet_01v8_lvt w=1.5 l=4 ad=0.44 as=0.44 pd=3.58 ps=3.58

* gate line for the buffer bleed's virtual-ground halves: vsg of the replica
* below vcm; the replica shares the halves' l=10 and runs on a quarter of nb
xrepm gm gm t0 t0 sky130_fd_pr__pfet_01v8_lvt w=42 l=10 ad=12.2 as=12.2 pd=84.6 ps=84.6
xsinkm gm nb sm vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkm2 sm nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense bias from the ib line, not boosted: eight w=0.84 units of that line in
* series, about 2 na, into a wide diode in weak inversion
xq1 q1 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=6 ad=0.24 as=0.24 pd=2.26 ps=2.26
xq2 q2 ib q1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=6 ad=0.24 as=0.24 pd=2.26 ps=2.26
xq3 q3 ib q2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=6 ad=0.24 as=0.24 pd=2.26 ps=2.26
xq4 q4 ib q3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=6 ad=0.24 as=0.24 pd=2.26 ps=2.26
xq5 q5 ib q4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=6 ad=0.24 as=0.24 pd=2.26 ps=2.26
xq6 q6 ib q5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=6 ad=0.24 as=0.24 pd=2.26 ps=2.26
xq7 q7 ib q6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=6 ad=0.24 as=0.24 pd=2.26 ps=2.26
xq8 nr ib q7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=6 ad=0.24 as=0.24 pd=2.26 ps=2.26
* w=40: the sinks below carry their width's share of it, w/40, at any corner
* (nmos above w=1 keeps its current per width within 20 %)
xnrd nr nr vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* the sense element: halves of one 0.42/1 std-vt unit, each gate one replica
* vsg from its own outer end and each well on its own outer end; the replicas
* are 20 separate units, so each unit carries the halves' saturation current,
* about 14 pa, the sink's 275 pa over 20 units (narrow units carry 5 to 100
* times their share of a wide one);
* l=1 keeps that vsg low: the driven gate stays above vss at the trough

* driven-half gate line, p side: replica on outp, cgp carries the swing
xugp1 sgp sgp outp outp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugp2 sgp sgp outp outp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugp3 sgp sgp outp outp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugp4 sgp sgp outp outp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugp5 sgp sgp outp outp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugp6 sgp sgp outp outp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugp7 sgp sgp outp outp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugp8 sgp sgp outp outp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugp9 sgp sgp outp outp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugp10 sgp sgp outp outp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugp11 sgp sgp outp outp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugp12 sgp sgp outp outp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugp13 sgp sgp outp outp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugp14 sgp sgp outp outp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugp15 sgp sgp outp outp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugp16 sgp sgp outp outp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugp17 sgp sgp outp outp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugp18 sgp sgp outp outp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugp19 sgp sgp outp outp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugp20 sgp sgp outp outp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* replica sink, about 0.25 na: sets the element current and so ts, the zero of
* the servo: w=5.5 keeps 55 deg or more at ff_hot, where ts is shortest
xkgp sgp nr vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=4 ad=1.6 as=1.6 pd=11.58 ps=11.58
xcgp outp sgp sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* driven-half gate line, n side
xugn1 sgn sgn outn outn sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugn2 sgn sgn outn outn sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugn3 sgn sgn outn outn sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugn4 sgn sgn outn outn sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugn5 sgn sgn outn outn sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugn6 sgn sgn outn outn sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugn7 sgn sgn outn outn sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugn8 sgn sgn outn outn sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugn9 sgn sgn outn outn sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugn10 sgn sgn outn outn sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugn11 sgn sgn outn outn sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugn12 sgn sgn outn outn sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugn13 sgn sgn outn outn sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugn14 sgn sgn outn outn sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugn15 sgn sgn outn outn sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugn16 sgn sgn outn outn sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugn17 sgn sgn outn outn sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugn18 sgn sgn outn outn sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugn19 sgn sgn outn outn sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugn20 sgn sgn outn outn sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkgn sgn nr vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=4 ad=1.6 as=1.6 pd=11.58 ps=11.58
xcgn outn sgn sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* m-side gate line, shared by both sides: replica on the vcm copy t0
xugm1 sgm sgm t0 t0 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugm2 sgm sgm t0 t0 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugm3 sgm sgm t0 t0 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugm4 sgm sgm t0 t0 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugm5 sgm sgm t0 t0 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugm6 sgm sgm t0 t0 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugm7 sgm sgm t0 t0 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugm8 sgm sgm t0 t0 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugm9 sgm sgm t0 t0 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugm10 sgm sgm t0 t0 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugm11 sgm sgm t0 t0 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugm12 sgm sgm t0 t0 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugm13 sgm sgm t0 t0 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugm14 sgm sgm t0 t0 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugm15 sgm sgm t0 t0 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugm16 sgm sgm t0 t0 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugm17 sgm sgm t0 t0 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugm18 sgm sgm t0 t0 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugm19 sgm sgm t0 t0 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xugm20 sgm sgm t0 t0 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkgm sgm nr vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=4 ad=1.6 as=1.6 pd=11.58 ps=11.58

* sense halves, p side; equal caps across the halves: each half sees half the
* swing, and the mirror halves shift hp by equal and opposite dc
xhap hp sgp outp outp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhbp hp sgm mp mp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhcap outp hp sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xhcbp hp mp sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* sense halves, n side
xhan hn sgn outn outn sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhbn hn sgm mn mn sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhcan outn hn sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xhcbn hn mn sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* ct, 2 units of 1 pf across the m nodes, antiparallel, so that the bottom
* plates load both sides alike: 4 pf a side for the differential mode
xct1 mp mn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xct2 mn mp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* feed-forward share a: 120 ff against 4 pf of ct a side, a = 0.03; the zero
* 1/(a ts) sits below the crossing g a w0 for 55 deg, and the lead at 6 khz is g a
xfwp outp mp sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
xfwn outn mn sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7

* m common mode set to t0 while nb is boosted: the sense passes only tens of
* pa into 4 pf and would be slow to bring it there; y rises when the nb copy (1/10 of nb) beats the 2 na
* sink, i.e. only while boosted, and the switches short each m node to t0
xy1 y1 pn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xy2 y2 pn y1 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xy3 y3 pn y2 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xy4 y4 pn y3 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xy5 y5 pn y4 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xy6 y6 pn y5 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xy7 y7 pn y6 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xy8 y8 pn y7 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xy9 y9 pn y8 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xy10 y pn y9 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xyd y nr vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* least junction at m: its leak (tens of fa at 70 c) is alike on both sides
xpcp mp y t0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpcn mn y t0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gm2: about 80 na tail (w=4.4 on the ib line), g = gm2 r of 1.8 to 2.3 over the
* corners (pm_servo prints it); 64 um2 devices for about 2 mv of pair offset; its outputs are ports so that a bench can open the servo loop
xg2t tg ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=6 ad=1.28 as=1.28 pd=9.38 ps=9.38
xg2p s2p mn tg tg sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xg2n s2n mp tg tg sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* estimated wire load
cwip inp vss 5f
cwin inn vss 5f
cwbp bufp vss 5f
cwbn bufn vss 5f
cwgp ivgp vss 5f
cwgn ivgn vss 5f
cwop outp vss 8f
cwon outn vss 8f
* estimated wire load, with half of ct's bottom plates
cwmp mp vss 25f
cwmn mn vss 25f
* estimated wire load
cwsp s2p vss 3f
cwsn s2n vss 3f
cwgq sgp vss 3f
cwgr sgn vss 3f
cwgs sgm vss 3f
cwnr nr vss 3f
cwy y vss 3f

.ends integ_loop

.subckt integ vdd vss inp inn outp outn vcm ib nb
xloop vdd vss inp inn bufp bufn bufp bufn outp outn outp outn vgp vgn vgp vgn vcm ib nb integ_loop
.ends integ
