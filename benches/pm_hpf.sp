pm_hpf: hpf stage, differential and common-mode loop gain by tian's method
.option num_threads=1
.include circuits/hpf.spice

vdd vdd 0 {vdd}
vcm vcm 0 {0.44*vdd}

* bias lines as the bias block delivers them
iibh ibh 0 250n
inbh vdd nbh 2n
iibi ibi 0 250n
inbi vdd nbi 2n

* source: the csa output, about 20 kohm and 1 pf at the hpf crossover
vsrc src 0 {0.44*vdd}
rsp src inp 20k
rsn src inn 20k
csp inp 0 1p
csn inn 0 1p

* hpf with its ota outputs split from the output node
xdut vdd 0 inp inn oop oon outp outn vcm ibh nbh hpf_loop
vtp outp oop dc 0 ac 0
vtn outn oon dc 0 ac 0
itp 0 outp dc 0 ac 0
itn 0 outn dc 0 ac 0

* load: tap 1 pf a side and the integrator's input buffer
ctapp outp 0 1p
ctapn outn 0 1p
xload vdd 0 outp outn sinp sinn vcm ibi nbi integ
csinp sinp 0 0.5p
csinn sinn 0 0.5p

.control
set noaskquit
op
let vop = v(outp)
let von = v(outn)
echo "op: outp $&vop outn $&von"

* differential: voltage, then current injection, n side in antiphase
alter @vtp[acmag] = 1
alter @vtn[acmag] = 1
alter @vtn[acphase] = 180
ac dec 20 1 1g
let vx = v(outp) - v(outn)
let vy = v(oop) - v(oon)
let tvd = -vy/vx
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 1
alter @itn[acmag] = 1
alter @itn[acphase] = 180
ac dec 20 1 1g
let iy = i(vtn) - i(vtp)
let tid = -iy/(iy + 2)

* common mode: both sides in phase
alter @itp[acmag] = 0
alter @itn[acmag] = 0
alter @itn[acphase] = 0
alter @vtp[acmag] = 1
alter @vtn[acmag] = 1
alter @vtn[acphase] = 0
ac dec 20 1 1g
let vx = v(outp) + v(outn)
let vy = v(oop) + v(oon)
let tvc = -vy/vx
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 1
alter @itn[acmag] = 1
ac dec 20 1 1g
let iy = -(i(vtp) + i(vtn))/2
let tic = -iy/(iy + 1)

* middlebrook: t = (tv ti - 1)/(tv + ti + 2)
let td = (ac1.tvd*ac2.tid - 1)/(ac1.tvd + ac2.tid + 2)
let tc = (ac3.tvc*tic - 1)/(ac3.tvc + tic + 2)
let magd = mag(td)
let magc = mag(tc)
let phd = 180 + 180/pi*cph(td)
let phc = 180 + 180/pi*cph(tc)
meas ac t6k find magd at=6k

let fd = -1
let fc = -1
meas ac fd when magd=1 fall=last
meas ac fc when magc=1 fall=last
if fd <= 0
  echo "error: differential loop gain has no unity crossing"
  quit 1
end
if fc <= 0
  echo "error: common-mode loop gain has no unity crossing"
  quit 1
end
meas ac dm find phd at=fd
meas ac cm find phc at=fc
echo "dm_deg = $&dm"
echo "cm_deg = $&cm"
echo "dm_hz = $&fd"
echo "cm_hz = $&fc"
.endc
.end
