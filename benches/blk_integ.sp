blk_integ: integrator at full scale, phase of the sine against the tap, and its dc
.option num_threads=1
.param f0=6k amp=0.2

vdd vdd 0 {vdd}
vddi vddi 0 {vdd}
vcm vcm 0 {0.44*vdd}

* bias lines as the bias block delivers them
iibh ibh 0 250n
inbh vdd nbh 2n
iibi ibi 0 250n
inbi vddi nbi 2n

* stimulus: 0.4 v peak differential at the hpf input, raised-cosine start over
* 10 cycles so that no stage sees a dc step, behind the csa's output impedance
bsp srcp 0 v={0.44*vdd + amp*(time < 10/f0 ? 0.5*(1 - cos(pi*time*f0/10)) : 1)*cos(2*pi*f0*time)}
bsn srcn 0 v={0.44*vdd - amp*(time < 10/f0 ? 0.5*(1 - cos(pi*time*f0/10)) : 1)*cos(2*pi*f0*time)}
rsp srcp cap 20k
rsn srcn can 20k
csp cap 0 1p
csn can 0 1p

* hpf stage drives the tap, 1 pf a side, and the integrator
xhpf vdd 0 cap can tapp tapn vcm ibh nbh hpf
ctapp tapp 0 1p
ctapn tapn 0 1p
xdut vddi 0 tapp tapn sinp sinn vcm ibi nbi integ
csinp sinp 0 0.5p
csinn sinn 0 0.5p

.control
set noaskquit
save v(tapp) v(tapn) v(sinp) v(sinn) i(vddi)
op
let dcop = 1000*(v(sinp) - v(sinn))
echo "dcop_mv = $&dcop"

tran 0.5u 12m 0 0.5u
let vt = v(tapp) - v(tapn)
let vs = v(sinp) - v(sinn)

* phase from rising zero crossings, cycles 50 to 70
let t1 = -1
let t2 = -1
let t3 = -1
let s1 = -1
let s2 = -1
let s3 = -1
meas tran t1 when vt=0 rise=50
meas tran t2 when vt=0 rise=60
meas tran t3 when vt=0 rise=70
meas tran s1 when vs=0 rise=50
meas tran s2 when vs=0 rise=60
meas tran s3 when vs=0 rise=70
if t1 < 0 or t2 < 0 or t3 < 0 or s1 < 0 or s2 < 0 or s3 < 0
  echo "error: missing zero crossing"
  quit 1
end
let lead = 360*6000*((t1 + t2 + t3) - (s1 + s2 + s3))/3
let phase = lead - 360*floor((lead + 180)/360)
echo "phase_deg = $&phase"

* dc, amplitude and supply over 20 whole cycles
let dc = -1e9
let vpk = -1
let vmin = 1
let idd = 1
meas tran dc avg vs from=8m to=11.3333333m
meas tran vpk max vs from=8m to=11.3333333m
meas tran vmin min vs from=8m to=11.3333333m
meas tran idd avg i(vddi) from=8m to=11.3333333m
if dc < -1e8 or vpk < 0 or vmin > 0 or idd > 0
  echo "error: a measurement failed"
  quit 1
end
let dcmv = 1000*dc
let pk = (vpk - vmin)/2
let iddua = -1e6*idd
echo "dc_mv = $&dcmv"
echo "amp_v = $&pk"
echo "idd_ua = $&iddua"
.endc
.end
