noisespec: csa input-referred noise spectrum, differential rotor source, hpf load
.option num_threads=1 gmin=1e-15

vsup vdd 0 {vdd}
vvcm vcm 0 {0.44*vdd}
iib ib 0 250n
inb 0 nb 2n

* differential rotor source driving both cs, pads to vss
vsrc rotp rotn dc 0 ac 1
vrotn rotn 0 0
csp rotp inp 2p
csn rotn inn 2p
cpadp inp 0 1p
cpadn inn 0 1p

* next stage: hpf input capacitor into its virtual ground
cloadp outp vcm 1p
cloadn outn vcm 1p

xdut vdd 0 inp inn outp outn outp outn vcm ib nb 0 csa

.control
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=9
op
noise v(outp,outn) vsrc dec 20 10 1meg 1
setplot noise1
let in_nv = inoise_spectrum*1e9
wrdata noisespec.dat in_nv
let points = length(in_nv)
echo "points = $&points"
.endc
.end
