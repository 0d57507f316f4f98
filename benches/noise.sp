csa input-referred noise, differential rotor source, hpf load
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

xdut vdd 0 inp inn outp outn outp outn vcm ib nb csa

.control
set noaskquit
op
noise v(outp,outn) vsrc lin 1 6k 6k 1
setplot noise1
let in_nv = inoise_spectrum*1e9
let qn = in_nv*1e-9*2e-12/1.602e-19
echo "in_nv = $&in_nv"
echo "qn_e_rthz = $&qn"

* contributions by device group, referred to the rotor source;
* rest is mostly the pseudo-resistors
let gain = onoise_spectrum/inoise_spectrum
let pair = 0
let sinks = 0
let trims = 0
let casc = 0
let tops = 0
let bias = 0
let cmfb = 0
foreach d xinp xinn
  let pair = pair + onoise.m.xdut.xota.{$d}.msky130_fd_pr__pfet_01v8_lvt^2
end
foreach d xsinkp1 xsinkp2 xsinkp3 xsinkp4 xsinkn1 xsinkn2 xsinkn3 xsinkn4
  let sinks = sinks + onoise.m.xdut.xota.{$d}.msky130_fd_pr__nfet_01v8^2
end
foreach d xtrimp1 xtrimp2 xtrimn1 xtrimn2
  let trims = trims + onoise.m.xdut.xota.{$d}.msky130_fd_pr__nfet_01v8^2
end
foreach d xcasnp xcasnn
  let casc = casc + onoise.m.xdut.xota.{$d}.msky130_fd_pr__nfet_01v8_lvt^2
end
foreach d xcaspp xcaspn
  let casc = casc + onoise.m.xdut.xota.{$d}.msky130_fd_pr__pfet_01v8_lvt^2
end
foreach d xtopp xtopn
  let tops = tops + onoise.m.xdut.xota.{$d}.msky130_fd_pr__pfet_01v8_lvt^2
end
foreach d xref xtail xbp xncp xpcp xnbp
  let bias = bias + onoise.m.xdut.xota.{$d}.msky130_fd_pr__pfet_01v8_lvt^2
end
foreach d xbn xncn xpcn xnbn
  let bias = bias + onoise.m.xdut.xota.{$d}.msky130_fd_pr__nfet_01v8^2
end
foreach d xcmt xcms xcmr
  let cmfb = cmfb + onoise.m.xdut.xota.{$d}.msky130_fd_pr__pfet_01v8_lvt^2
end
let cmfb = cmfb + onoise.m.xdut.xota.xcmd.msky130_fd_pr__nfet_01v8^2
let rest = onoise_spectrum^2-pair-sinks-trims-casc-tops-bias-cmfb
let pair_nv = 1e9*sqrt(pair)/gain
let sinks_nv = 1e9*sqrt(sinks)/gain
let trims_nv = 1e9*sqrt(trims)/gain
let casc_nv = 1e9*sqrt(casc)/gain
let tops_nv = 1e9*sqrt(tops)/gain
let bias_nv = 1e9*sqrt(bias)/gain
let cmfb_nv = 1e9*sqrt(cmfb)/gain
let rest_nv = 1e9*sqrt(rest)/gain
echo "pair_nv = $&pair_nv"
echo "sinks_nv = $&sinks_nv"
echo "trims_nv = $&trims_nv"
echo "casc_nv = $&casc_nv"
echo "tops_nv = $&tops_nv"
echo "bias_nv = $&bias_nv"
echo "cmfb_nv = $&cmfb_nv"
echo "rest_nv = $&rest_nv"
.endc
.end
