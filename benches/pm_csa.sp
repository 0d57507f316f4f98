csa loop stability, differential and common-mode, Tian injection at the ota outputs
.option num_threads=1 gmin=1e-15
.include ../circuits/csa.spice

vsup vdd 0 {vdd}
vvcm vcm 0 {0.44*vdd}
iib ib 0 250n
inb 0 nb 2n

* sense source: cs to the rotor (ac ground), pad capacitance to vss
csp rotor inp 2p
csn rotor inn 2p
cpadp inp 0 1p
cpadn inn 0 1p
vrot rotor 0 0

* next stage: hpf input capacitor into its virtual ground
cloadp outp vcm 1p
cloadn outn vcm 1p

xdut vdd 0 inp inn oop oon outp outn vcm ib nb csa

* probes between the ota outputs and the feedback nodes
vprp oop outp dc 0 ac 0
vprn oon outn dc 0 ac 0
iprp 0 outp dc 0 ac 0
iprn 0 outn dc 0 ac 0

.control
set noaskquit
op

* differential, voltage then current injection
alter vprp acmag=0.5
alter vprn acmag=0.5
alter @vprn[acphase]=180
ac dec 40 100 100meg
let tv_dm = -(v(oop)-v(oon))/(v(outp)-v(outn))
alter vprp acmag=0
alter vprn acmag=0
alter iprp acmag=0.5
alter iprn acmag=0.5
alter @iprn[acphase]=180
ac dec 40 100 100meg
let ti_dm = -(i(vprp)-i(vprn))/(i(vprp)-i(vprn)+1)
let t_dm = (ac1.tv_dm*ti_dm-1)/(ac1.tv_dm+ti_dm+2)

* common mode, voltage then current injection
alter iprp acmag=0
alter iprn acmag=0
alter @iprn[acphase]=0
alter vprp acmag=1
alter vprn acmag=1
alter @vprn[acphase]=0
ac dec 40 100 100meg
let tv_cm = -(v(oop)+v(oon))/(v(outp)+v(outn))
alter vprp acmag=0
alter vprn acmag=0
alter iprp acmag=1
alter iprn acmag=1
ac dec 40 100 100meg
let ti_cm = -(i(vprp)+i(vprn))/(i(vprp)+i(vprn)+2)
let t_cm = (ac3.tv_cm*ti_cm-1)/(ac3.tv_cm+ti_cm+2)

setplot ac2
let fu_dm = -1
let mag_dm = db(t_dm)
let ph_dm = 180/pi*cph(t_dm)
meas ac fu_dm when mag_dm=0 fall=1
if fu_dm < 0
  echo "error: differential loop gain has no unity crossing"
  quit 1
end
meas ac phu_dm find ph_dm at=fu_dm
meas ac t6k_dm find mag_dm at=6k
let dm_deg = 180+phu_dm
let fu_dm_khz = fu_dm/1e3
echo "dm_deg = $&dm_deg"
echo "fu_dm_khz = $&fu_dm_khz"
echo "t6k_dm_db = $&t6k_dm"

setplot ac4
let fu_cm = -1
let mag_cm = db(t_cm)
let ph_cm = 180/pi*cph(t_cm)
meas ac fu_cm when mag_cm=0 fall=1
if fu_cm < 0
  echo "error: common-mode loop gain has no unity crossing"
  quit 1
end
meas ac phu_cm find ph_cm at=fu_cm
let cm_deg = 180+phu_cm
let fu_cm_khz = fu_cm/1e3
echo "cm_deg = $&cm_deg"
echo "fu_cm_khz = $&fu_cm_khz"
.endc
.end
