settle: the top bench for 80 ms on one mismatch seed, the sine and tap every 10 ms
.option num_threads=1
.include ../build/readout.spice
.include lib/mems.spice
.include lib/loads.spice

* the seed to follow, from make settle; every other sample of the run stops at once
.param settle_seed=0 settle_stop=80m
.csparam settle_seed={settle_seed}
.csparam settle_stop={settle_stop}

vsup vsup 0 {vdd}
rsup vsup vdd 1
vbench vbench 0 {vdd}
iref vbench iref 1u

xmems inp inn 0 0 0 q mems x0=5u
xdut vdd 0 iref inp inn tapp tapn sinp sinn clk readout
xtap tapp tapn 0 tapload
xclk clk vdd 0 clkload

vcf cfa 0 pwl(0 0 100m 100)
vcfm cfb 0 0
xcf cfa cfb cfcopy

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
let seed = $rndseed
if seed = settle_seed
  save q tapp tapn sinp sinn vcfm#branch
  * 1 us steps as the top bench: at 4 us the readout's own sine dc drifts by some mV
  * (doc/failures.md); 80 ms took about 62 minutes of one core (make settle SEED=5)
  tran 1u $&settle_stop 0 1u
  wrdata settle.dat v(q) v(tapp) v(tapn) v(sinp) v(sinn) i(vcfm)
  echo "followed = 1"
else
  op
  echo "followed = 0"
end
.endc
.end
