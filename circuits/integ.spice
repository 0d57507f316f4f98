.include ota.spice

.subckt integ_loop vdd vss inp inn boop boon bufp bufn oop oon outp outn vcm ib nb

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

* cff across r: its lead cancels the lag of both loops and of r's own
* distributed capacitance; no pole inside either loop
xcffp bufp ivgp sky130_fd_pr__cap_mim_m3_1 w=7.15 l=7.15
xcffn bufn ivgn sky130_fd_pr__cap_mim_m3_1 w=7.15 l=7.15

* dc servo: each output through a balanced pseudo-resistor into m, held by ct,
* then gm2 into the virtual grounds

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

* gate line for the m-side halves and rt: vsg of the replica below vcm;
* replicas share the series devices' l=10 so that they track, and run on a
* quarter of nb through stacked sinks
xrepm gm gm t0 t0 sky130_fd_pr__pfet_01v8_lvt w=42 l=10 ad=12.2 as=12.2 pd=84.6 ps=84.6
xsinkm gm nb sm vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkm2 sm nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense pseudo-resistor, p side: driven half rides on outp through cgp
xrepp gp gp outp outp sky130_fd_pr__pfet_01v8_lvt w=42 l=10 ad=12.2 as=12.2 pd=84.6 ps=84.6
xsinkp gp nb sp vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkp2 sp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcgp outp gp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xhap hp gp outp outp sky130_fd_pr__pfet_01v8_lvt w=0.5 l=10 ad=0.15 as=0.15 pd=1.58 ps=1.58
xhbp hp gm mp mp sky130_fd_pr__pfet_01v8_lvt w=0.5 l=10 ad=0.15 as=0.15 pd=1.58 ps=1.58
* equal caps across the halves: each half sees half the swing, mirror halves
* then shift hp by equal and opposite dc, whatever their saturation currents
xhcap outp hp sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xhcbp hp mp sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* sense pseudo-resistor, n side: driven half rides on outn through cgn
xrepn gn gn outn outn sky130_fd_pr__pfet_01v8_lvt w=42 l=10 ad=12.2 as=12.2 pd=84.6 ps=84.6
xsinkn gn nb sn vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkn2 sn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcgn outn gn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xhan hn gn outn outn sky130_fd_pr__pfet_01v8_lvt w=0.5 l=10 ad=0.15 as=0.15 pd=1.58 ps=1.58
xhbn hn gm mn mn sky130_fd_pr__pfet_01v8_lvt w=0.5 l=10 ad=0.15 as=0.15 pd=1.58 ps=1.58
xhcan outn hn sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xhcbn hn mn sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* ct, 3 units of 0.5 pf across the m nodes: 0.7 % of the swing passes the
* half caps, 0.3 degree of lead at 6 khz
xct1 mp mn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
xct2 mp mn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
xct3 mp mn sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62

* gm2: about 16 na tail, 0.7 of 1/r; 64 um2 devices for about 2 mv of pair offset
xg2t tg ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=6 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg2p ivgp mn tg tg sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xg2n ivgn mp tg tg sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* estimated wire load
cwip inp vss 5f
cwin inn vss 5f
cwbp bufp vss 5f
cwbn bufn vss 5f
cwgp ivgp vss 5f
cwgn ivgn vss 5f
cwop outp vss 8f
cwon outn vss 8f
cwmp mp vss 3f
cwmn mn vss 3f

.ends integ_loop

.subckt integ vdd vss inp inn outp outn vcm ib nb
xloop vdd vss inp inn bufp bufn bufp bufn outp outn outp outn vcm ib nb integ_loop
.ends integ
