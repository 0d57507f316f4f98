bias alone: line currents into block-like loads, vcm, then the power-up boost
.option num_threads=1

.param v0={vdd} tramp=20u vpin=0.35
.csparam vdd={vdd}

* supplies: bias and loads apart, each through 1 ohm
vsup sup 0 pwl(0 {v0} {tramp} {vdd})
vdb sup vddb 0
rdb vddb vdd_b 1
rdl sup vdd_l 1

* bench reference, 1 ua from its own supply, clamped one diode above it
iref sup iref 1u
dref iref sup dclamp
.model dclamp d

xb vdd_b 0 iref vcm ibc ibh ibi ibk nbc nbh nbi nbk rst bias
* rst's load in the readout: the csa's two reset gates and its wire
crst rst 0 12f

* ib loads: a block's pmos diode; ib_cmp held at the low end of its compliance
vmc vdd_l lc 0
xlc ibc ibc lc lc sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmh vdd_l lh 0
xlh ibh ibh lh lh sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmi vdd_l li 0
xli ibi ibi li li sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmk ibk 0 {vpin}

* nb loads: a block's nmos diode
vnc nbc gc 0
xnc gc gc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vnh nbh gh 0
xnh gh gh 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vni nbi gi 0
xni gi gi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vnk nbk gk 0
xnk gk gk 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
let vh = vdd/2

* operating point at full supply
op
let ib_csa = i(vmc) * 1e9
let ib_hpf = i(vmh) * 1e9
let ib_int = i(vmi) * 1e9
let ib_low = -i(vmk) * 1e9
let nb_csa = i(vnc) * 1e9
let nb_hpf = i(vnh) * 1e9
let nb_int = i(vni) * 1e9
let nb_cmp = i(vnk) * 1e9
let vcm_v = v(vcm)
let vcm_ratio = v(vcm) / vdd
let idd = i(vdb) * 1e6
let bstn_v = v(xb.bstn)
echo "ib_csa_na = $&ib_csa"
echo "ib_hpf_na = $&ib_hpf"
echo "ib_int_na = $&ib_int"
echo "ib_at_0v35_na = $&ib_low"
echo "nb_csa_na = $&nb_csa"
echo "nb_hpf_na = $&nb_hpf"
echo "nb_int_na = $&nb_int"
echo "nb_cmp_na = $&nb_cmp"
echo "vcm_v = $&vcm_v"
echo "vcm_ratio = $&vcm_ratio"
echo "idd_ua = $&idd"
echo "bstn_v = $&bstn_v"

* power-up: every node at 0 v, supplies ramped in 20 us
alterparam v0=0
reset
let vh = vdd/2
tran 1u 3m 0 2u uic
let tboost = -1
meas tran tboost when v(xb.bstn)=$&vh rise=1
* the reset's end: the last time rst stands above vdd/2 (0 where it never rises)
let trst = vecmax(time * (v(rst) gt vh))
let nbon = -1
meas tran nbon avg i(vnk) from=100u to=200u
let nbmin = -1
meas tran nbmin min i(vnc) from=100u to=200u
let nboff = -1
meas tran nboff avg i(vnk) from=2.5m to=3m
let ion = -1
meas tran ion avg i(vdb) from=100u to=200u
let ioff = -1
meas tran ioff avg i(vdb) from=2.5m to=3m
let vcmend = -1
meas tran vcmend find v(vcm) at=3m
let boost_ms = tboost * 1e3
let reset_ms = trst * 1e3
let boost_ratio = nbon / nboff
let nb_boost = nbon * 1e9
let nb_after = nboff * 1e9
let idd_boost = ion * 1e6
let idd_after = ioff * 1e6
if tboost lt 0 or nbon lt 0 or nboff lt 0 or ion lt 0 or ioff lt 0 or vcmend lt 0
  echo "error: a power-up measurement failed"
else
  echo "boost_ms = $&boost_ms"
  echo "nb_boost_na = $&nb_boost"
  echo "nb_after_na = $&nb_after"
  echo "boost_ratio = $&boost_ratio"
  echo "idd_boost_ua = $&idd_boost"
  echo "idd_after_ua = $&idd_after"
  echo "vcm_after_v = $&vcmend"
end
* the csa's reset, not a row: its end, where it rose at all
if trst gt 0
  echo "reset_ms = $&reset_ms"
else
  echo "note: rst never stood above vdd/2"
end
.endc
.end
