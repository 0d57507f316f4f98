.subckt ota_core vdd vss inp inn outp outn senp senn vcm ib k=1 tail=14 wsink=3.21

* reference, w=7/k: every branch mirrors from ib at k times the unit,
* so the fold stays balanced at any k and on a shared line
xref ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w={7/k} l=4 ad={2.03/k} as={2.03/k} pd={14/k+0.58} ps={14/k+0.58}

* tail, tail units (14 unless a stage sets it; the csa gives its reason)
xtail tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w={7*tail} l=4 ad={2.03*tail} as={2.03*tail} pd={14*tail+0.58} ps={14*tail+0.58}

* input pair, lvt for headroom at ss_cold; short and wide for gm/id, 56 um2 for 1/f
xinp fn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 ad=46.4 as=46.4 pd=320.58 ps=320.58
xinn fp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 ad=46.4 as=46.4 pd=320.58 ps=320.58

* fold sinks: half the tail plus the top source less the trim, about
* 7 x xbn a side at 14 units of tail; long for low gm and 1/f. wsink is
* trimmed with the tail for the output common mode against vcm
xsinkp1 fp nbias vss vss sky130_fd_pr__nfet_01v8 w={wsink} l=20 ad={0.29*wsink} as={0.29*wsink} pd={2*wsink+0.58} ps={2*wsink+0.58}
xsinkp2 fp nbias vss vss sky130_fd_pr__nfet_01v8 w={wsink} l=20 ad={0.29*wsink} as={0.29*wsink} pd={2*wsink+0.58} ps={2*wsink+0.58}
xsinkp3 fp nbias vss vss sky130_fd_pr__nfet_01v8 w={wsink} l=20 ad={0.29*wsink} as={0.29*wsink} pd={2*wsink+0.58} ps={2*wsink+0.58}
xsinkp4 fp nbias vss vss sky130_fd_pr__nfet_01v8 w={wsink} l=20 ad={0.29*wsink} as={0.29*wsink} pd={2*wsink+0.58} ps={2*wsink+0.58}
xsinkn1 fn nbias vss vss sky130_fd_pr__nfet_01v8 w={wsink} l=20 ad={0.29*wsink} as={0.29*wsink} pd={2*wsink+0.58} ps={2*wsink+0.58}
xsinkn2 fn nbias vss vss sky130_fd_pr__nfet_01v8 w={wsink} l=20 ad={0.29*wsink} as={0.29*wsink} pd={2*wsink+0.58} ps={2*wsink+0.58}
xsinkn3 fn nbias vss vss sky130_fd_pr__nfet_01v8 w={wsink} l=20 ad={0.29*wsink} as={0.29*wsink} pd={2*wsink+0.58} ps={2*wsink+0.58}
xsinkn4 fn nbias vss vss sky130_fd_pr__nfet_01v8 w={wsink} l=20 ad={0.29*wsink} as={0.29*wsink} pd={2*wsink+0.58} ps={2*wsink+0.58}

* cmfb share of the fold, two copies of its diode a side: the cmfb
* tail a side with the output at vcm; four copies cost 15 deg of cm margin
xtrimp1 fp cmd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58
xtrimp2 fp cmd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58
xtrimn1 fn cmd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58
xtrimn2 fn cmd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58

* nmos cascodes, weak inversion for swing
xcasnp outp ncas fp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcasnn outn ncas fn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* top sources, 1.6 units: cascode gm against the input pair's short-channel
* output conductance at the fold (one unit loses 8 % of loop gain)
xtopp tp ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.2 l=4 ad=3.25 as=3.25 pd=22.98 ps=22.98
xtopn tn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.2 l=4 ad=3.25 as=3.25 pd=22.98 ps=22.98

* pmos cascodes
xcaspp outp pcas tp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcaspn outn pcas tn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sink bias, replica in the sinks' width bin so the ratio holds at corners
xbp nbias ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
xbn nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1.78 l=20 ad=0.52 as=0.52 pd=4.14 ps=4.14

* nmos cascode bias, std vt over lvt leaves 0.22 v on the sinks
xncp ncas ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=4 ad=0.49 as=0.49 pd=3.94 ps=3.94
xncn ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pmos cascode bias, 0.2 v on the top sources
xpcn pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpcp pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cmfb sense: capacitive average, linear over the full swing; pseudo-resistors
* hold its dc
xcsp senp cms sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsn senn cms sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xavp senp cms nbc vdd vss cmavg
xavn senn cms nbc vdd vss cmavg

* nanoamp line for the averaging pseudo-resistors
xnbp nbc ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnbn nbc nbc vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cmfb pair against vcm, lvt for headroom
xcmt ct ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcms vss cms ct ct sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmr cmd vcm ct ct sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmd cmd cmd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=12 ad=0.44 as=0.44 pd=3.58 ps=3.58

.ends ota_core

* the ota of a stage not drawn yet: the core with its estimated wire loads
.subckt ota vdd vss inp inn outp outn senp senn vcm ib k=1
xcore vdd vss inp inn outp outn senp senn vcm ib ota_core k={k}
* estimated wire load
cwop outp vss 5f
cwon outn vss 5f
cwip inp vss 3f
cwin inn vss 3f
.ends ota

.subckt cmavg a b nb vdd vss

* pmos pseudo-resistor for the cmfb average, wells on their own ends;
* about 1 gohm, so cms settles within 0.1 ms of power-up
xsera a g m a sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xserb b h m b sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* driven half: replica diode on a, and cga carries g with the swing, so
* the nanoamp replica need not slew and the element stays odd
xrepa a g g a sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsinka g nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcga a g sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* cms may not source the replica current: follower and diode rebuild it at t;
* w=4.3 takes out the follower's drain-voltage shift (t within 1 mv of b)
xfol vss b s s sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdfol t t s s sky130_fd_pr__pfet_01v8_lvt w=4.3 l=4 ad=1.25 as=1.25 pd=9.18 ps=9.18
xrepb t h h t sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsinkb h nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref pn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd pn pn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xps1 s pn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xps2 s pn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends cmavg
