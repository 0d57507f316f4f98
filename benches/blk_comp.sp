comparator with bias: clock edges against the input's zero crossings, then power-up

.param f0=6k amp=0.4 voff=0.02 rsrc=20k
.param v0={vdd} tramp=20u
.csparam f0={f0}
.csparam voff={voff}
.csparam vdd={vdd}

* supplies: comparator, bias and load apart, each through 1 ohm
vsup sup 0 pwl(0 {v0} {tramp} {vdd})
vdc sup vddc 0
rdc vddc vdd_c 1
rdb sup vdd_b 1
rdl sup vdd_l 1

* bench reference, 1 ua from its own supply, clamped one diode above it
iref sup iref 1u
dref iref sup dclamp
.model dclamp d

xb vdd_b 0 iref vcm ibc ibh ibi ibk nbc nbh nbi nbk bias
* other ib lines sink from the rail, other nb lines source into vss
vuc vdd_b ibc 0
vuh vdd_b ibh 0
vui vdd_b ibi 0
vgc nbc 0 0
vgh nbh 0 0
vgi nbi 0 0

* integrator output: sine about 0.44 vdd with a dc offset, through its output impedance
vcms cms 0 pwl(0 {0.44*v0} {tramp} {0.44*vdd})
vsp sp cms sin({voff/2} {amp} {f0} 0 0 0)
vsn sn cms sin({-voff/2} {amp} {f0} 0 0 180)
rsp sp inp {rsrc}
rsn sn inn {rsrc}
cop inp 0 1p
con inn 0 1p

xc vdd_c 0 inp inn clk ibk nbk comp

* load: one inv_2 and 20 ff
xl clk 0 0 vdd_l vdd_l clkb sky130_fd_sc_hd__inv_2
cl clk 0 20f

.control
let fail = 0
let per = 1/f0
let vh = vdd/2

* steady state from the operating point: cycles 6 to 9
tran 20n 1.6667m 0 50n
let vid = v(inp) - v(inn) - voff
let k = 6
let dr = 0
let df = 0
let hi = 0
while k le 9
  let ts = (k - 1.25) * per
  let tzr = -1
  meas tran tzr when vid=0 rise=1 from=$&ts
  let tq = tzr - 5u
  let tcr = -1
  meas tran tcr when v(clk)=$&vh rise=1 from=$&tq
  let tzf = -1
  meas tran tzf when vid=0 fall=1 from=$&tzr
  let tq = tzf - 5u
  let tcf = -1
  meas tran tcf when v(clk)=$&vh fall=1 from=$&tq
  if tzr lt 0 or tcr lt 0 or tzf lt 0 or tcf lt 0
    let fail = 1
  end
  let d1 = (tcr - tzr) * 1e6
  let d2 = (tcf - tzf) * 1e6
  if abs(d1) gt abs(dr)
    let dr = d1
  end
  if abs(d2) gt abs(df)
    let df = d2
  end
  let hi = hi + (tcf - tcr)
  let k = k + 1
end
let duty = hi / 4 / per * 100
let wstart = 5 * per
let wstop = 9 * per
meas tran iavg avg i(vdc) from=$&wstart to=$&wstop
let idd = iavg * 1e6

set dr = "$&dr"
set df = "$&df"
set duty = "$&duty"
set idd = "$&idd"
set ws = "$&wstart"
set we = "$&wstop"
set fail = "$&fail"

linearize v(clk)
let c = v(clk) gt vh
let n1 = length(c) - 1
let n2 = length(c) - 2
let step = c[1,$&n1] - c[0,$&n2]
let tt = time[1,$&n1]
let win = (tt gt $ws) and (tt lt $we)
let rises = mean((step gt 0.5) * win) * length(step)
let falls = mean((step lt -0.5) * win) * length(step)
let edges = (rises + falls) / 4

if $fail eq 0
  echo "delay_rise_us = $dr"
  echo "delay_fall_us = $df"
  echo "duty_pct = $duty"
  echo "edges_per_cycle = $&edges"
  echo "idd_ua = $idd"
else
  echo "error: a clock edge or a zero crossing was not found"
end

* power-up: every node at 0 v, supplies ramped in 20 us
alterparam v0=0
reset
let per = 1/f0
let vh = vdd/2
tran 50n 4m 0 100n uic
let ta = 23 * per
let tb = 24 * per
meas tran mp avg v(xc.hp) from=$&ta to=$&tb
meas tran mn avg v(xc.hn) from=$&ta to=$&tb
let final = (mp + mn) / 2
let k = 1
let settle = -1
while k le 24
  let ta = (k - 1) * per
  let tb = k * per
  let mp = -1
  let mn = -1
  meas tran mp avg v(xc.hp) from=$&ta to=$&tb
  meas tran mn avg v(xc.hn) from=$&ta to=$&tb
  let m = (mp + mn) / 2
  if abs(m - final) gt 0.02
    let settle = tb * 1e3
  end
  let k = k + 1
end
meas tran tboost when v(xb.bstn)=$&vh rise=1
let boost = tboost * 1e3
echo "boost_ms = $&boost"
echo "settle_ms = $&settle"
echo "hp_dc = $&final"
.endc
.end
