comparator with bias: clock edges against the input's zero crossings, disturbed inputs, then power-up
.option num_threads=1

.param f0=6k amp=0.4 voff=0.02 rsrc=20k
.param v0={vdd} tramp=20u
.param h2=0 h2ph=90 rr=0 tr0=1m st=0 tst=1m
.csparam f0={f0}
.csparam afs={amp}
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

xb vdd_b 0 iref vcm ibc ibh ibi ibk nbc nbh nbi nbk rst bias
* other ib lines sink from the rail, other nb lines source into vss
vuc vdd_b ibc 0
vuh vdd_b ibh 0
vui vdd_b ibi 0
vgc nbc 0 0
vgh nbh 0 0
vgi nbi 0 0

* integrator output: sine about 0.44 vdd with a dc offset, through its output impedance
vcms cms 0 pwl(0 {0.44*v0} {tramp} {0.44*vdd})

* differential dc, ramping by rr a cycle from tr0
vdp dp cms pwl(0 {voff/2} {tr0} {voff/2} {tr0+100/f0} {voff/2+50*rr})
vdn dn cms pwl(0 {-voff/2} {tr0} {-voff/2} {tr0+100/f0} {-voff/2-50*rr})
vsp s1p dp sin(0 {amp} {f0} 0 0 0)
vsn s1n dn sin(0 {amp} {f0} 0 0 180)

* differential second harmonic, h2 of the fundamental
vhp s2p s1p sin(0 {h2*amp} {2*f0} 0 0 {h2ph})
vhn s2n s1n sin(0 {h2*amp} {2*f0} 0 0 {h2ph+180})

* amplitude step by st at tst, a rising zero crossing
vtp sp s2p sin(0 {st*amp} {f0} {tst} 0 0)
vtn sn s2n sin(0 {st*amp} {f0} {tst} 0 180)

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
let vid = v(inp) - v(inn) - v(dp) + v(dn)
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

* disturbed cases, each from the operating point, worst cycle after the disturbance
* hd2p and hd2m: second harmonic at -40 dBc in cosine phase, both signs
* ramp_up and ramp_down: dc moving 5 mv a cycle from cycle 3
* step_up and step_down: amplitude stepped 20 % at cycle 5
* small: 10 % of full scale
let per = 1/f0
set tp = "$&per"
set afs = "$&afs"
set ci = 1
foreach case hd2p hd2m ramp_up ramp_down step_up step_down small
  let per = $tp
  let h2 = 0
  let h2ph = 90
  let rr = 0
  let tr0 = 1
  let st = 0
  let tst = 1
  let amp = $afs
  let k1 = 6
  let k2 = 9
  if $ci eq 1
    let h2 = 0.01
  end
  if $ci eq 2
    let h2 = 0.01
    let h2ph = -90
  end
  if $ci eq 3
    let rr = 5m
    let tr0 = 2 * per
    let k1 = 5
    let k2 = 12
  end
  if $ci eq 4
    let rr = -5m
    let tr0 = 2 * per
    let k1 = 5
    let k2 = 12
  end
  if $ci eq 5
    let st = 0.2
    let tst = 4 * per
    let k1 = 5
    let k2 = 24
  end
  if $ci eq 6
    let st = -0.2
    let tst = 4 * per
    let k1 = 5
    let k2 = 24
  end
  if $ci eq 7
    let amp = $afs / 10
  end
  let tstop = (k2 + 1) * per
  alterparam h2 = $&h2
  alterparam h2ph = $&h2ph
  alterparam rr = $&rr
  alterparam tr0 = $&tr0
  alterparam st = $&st
  alterparam tst = $&tst
  alterparam amp = $&amp
  set k1 = "$&k1"
  set k2 = "$&k2"
  set tstop = "$&tstop"
  reset
  tran 100n $tstop 0 200n

  let per = 1/f0
  let vh = vdd/2
  let vid = v(inp) - v(inn) - v(dp) + v(dn)
  let fail = 0
  let k = $k1
  let dr = 0
  let df = 0
  let dw = 50
  while k le $k2
    let ts = (k - 1.25) * per
    let tzr = -1
    meas tran tzr when vid=0 rise=1 from=$&ts
    let tq = tzr - 20u
    let tcr = -1
    meas tran tcr when v(clk)=$&vh rise=1 from=$&tq
    let tzf = -1
    meas tran tzf when vid=0 fall=1 from=$&tzr
    let tq = tzf - 20u
    let tcf = -1
    meas tran tcf when v(clk)=$&vh fall=1 from=$&tq
    if tzr lt 0 or tcr lt 0 or tzf lt 0 or tcf lt 0
      let fail = 1
    end
    let d1 = (tcr - tzr) * 1e6
    let d2 = (tcf - tzf) * 1e6
    let d3 = (tcf - tcr) / per * 100
    if abs(d1) gt abs(dr)
      let dr = d1
    end
    if abs(d2) gt abs(df)
      let df = d2
    end
    if abs(d3 - 50) gt abs(dw - 50)
      let dw = d3
    end
    let k = k + 1
  end
  let wstart = ($k1 - 1.25) * per
  let wstop = ($k2 - 0.25) * per
  let ncyc = $k2 - $k1 + 1
  set dr = "$&dr"
  set df = "$&df"
  set dw = "$&dw"
  set ws = "$&wstart"
  set we = "$&wstop"
  set ncyc = "$&ncyc"
  set fail = "$&fail"

  linearize v(clk)
  let c = v(clk) gt vh
  let n1 = length(c) - 1
  let n2 = length(c) - 2
  let step = c[1,$&n1] - c[0,$&n2]
  let tt = time[1,$&n1]
  let win = (tt gt $ws) and (tt lt $we)
  let edges = mean(abs(step) * win) * length(step) / $ncyc

  if $fail eq 0
    echo "{$case}_delay_rise_us = $dr"
    echo "{$case}_delay_fall_us = $df"
    echo "{$case}_duty_pct = $dw"
    echo "{$case}_edges_per_cycle = $&edges"
  else
    echo "error: {$case}: a clock edge or a zero crossing was not found"
  end
  let ci = $ci + 1
  set ci = "$&ci"
end

* power-up: every node at 0 v, supplies ramped in 20 us
alterparam h2 = 0
alterparam rr = 0
alterparam st = 0
alterparam h2ph = 90
alterparam amp = $afs
alterparam v0 = 0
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
