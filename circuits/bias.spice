* bias: iref (1 ua) mirrored into a 250 na line for each block and a 2 na line for each
* block's pseudo-resistors; vcm = 4/9 vdd from nine equal diodes, about 0.8 v; a self-timed
* boost raises the nanoamp lines about 100 times for 2 to 2.7 ms after power-up (its mos
* cap) to shorten the settling of the pseudo-resistor nodes; rst resets the csa over the
* boost's first 0.6 to 0.8 ms, and the boost's rest bleeds what the reset's release leaves

.subckt bias vdd vss iref vcm ib_csa ib_hpf ib_int ib_cmp nb_csa nb_hpf nb_int nb_cmp rst

* iref master, 4 x 250 na, low-voltage cascode
xmc0 iref vcn x0 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm0a x0 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm0b x0 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm0c x0 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm0d x0 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ib lines, 250 na each
xcc ib_csa vcn x1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc x1 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xch ib_hpf vcn x2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh x2 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xci ib_int vcn x3 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi x3 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck ib_cmp vcn x4 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk x4 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos rail, 250 na
* no cascode: vcn comes from this rail, so it must start on iref alone
xmp vpb iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt: vsg 0.65 v at ss_cold leaves room for the sink
xpd vpb vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode gate
xpv vcn vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* long diode: 0.15 v of vds for the mirror units
xnv vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nanoamp rail
* eight units in series: about 30 na
xmn1 vpn iref s1 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 s1 iref s2 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3 s2 iref s3 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn4 s3 iref s4 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn5 s4 iref s5 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn6 s5 iref s6 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn7 s6 iref s7 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn8 s7 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn vpn vpn vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58

* nb lines, 2 na each
xnc nb_csa vpn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnh nb_hpf vpn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xni nb_int vpn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnk nb_cmp vpn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* boost, 200 na a line while bstn is low
xbc sc vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=2 ad=0.46 as=0.46 pd=4.38 ps=4.38
xsc nb_csa bstn sc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbh sh vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=2 ad=0.46 as=0.46 pd=4.38 ps=4.38
xsh nb_hpf bstn sh vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbi si vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=2 ad=0.46 as=0.46 pd=4.38 ps=4.38
xsi nb_int bstn si vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbk sk vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=2 ad=0.46 as=0.46 pd=4.38 ps=4.38
xsk nb_cmp bstn sk vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost timer, 1 na into a mos cap; 20 x 20 um for 2 to 2.7 ms, over 1 ms past the reset
xtc tc vpn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xct vss tc vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* schmitt inverter
* long input devices: the input crawls at 1 v/ms
xsp1 pm tc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp2 bst tc pm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp3 vss bst pm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn1 nm tc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn2 bst tc nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn3 vdd bst nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin bstn bst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip bstn bst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* csa reset, high from power-up until tc passes about an nmos threshold, a third of the way
* to the schmitt's, so that the boost runs on for over 1 ms after it: a ratioed inverter, its
* nmos strong and its pmos weak and long; no static current once tc sits at vdd
xrn rst tc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp rst tc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vcm, 4/9 of vdd: nine equal diodes, each in its own well
xv9 v8 v8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xv8 v7 v7 v8 v8 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xv7 v6 v6 v7 v7 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xv6 v5 v5 v6 v6 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xv5 vcm vcm v5 v5 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xv4 v3 v3 vcm vcm sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xv3 v2 v2 v3 v3 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xv2 v1 v1 v2 v2 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xv1 vss vss v1 v1 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire load
cw1 vcm vss 20f
* estimated wire load
cw2 vcn vss 5f
* estimated wire load
cw3 iref vss 5f
.ends
