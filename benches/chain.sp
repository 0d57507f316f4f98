chain: charge to tap and sine at 6 kHz, small signal, whole readout
.option num_threads=1
.include ../build/readout.spice
.include lib/mems.spice
.include lib/loads.spice

vsup vsup 0 {vdd}
rsup vsup vdd 1
vbench vbench 0 {vdd}
iref vbench iref 1u

* the rotor sides driven in antiphase: q = cs (vp - vn) = 2 pC per volt
vrp rotorp 0 dc 0 ac 0.5
vrn rotorn 0 dc 0 ac 0.5 180
xmems inp inn rotorp rotorn 0 q mems x0=5u
xdut vdd 0 iref inp inn tapp tapn sinp sinn clk readout
xtap tapp tapn 0 tapload
xclk clk vdd 0 clkload

* cf at this corner
vcf cfa 0 dc 0 ac 1
vcfm cfb 0 0
xcf cfa cfb cfcopy

.control
ac lin 1 6k 6k
let q_pc = 2
let cf_pf = mag(i(vcfm))/(2*pi*6k)*1e12
let gain = mag(v(tapp) - v(tapn))/q_pc
let err = 100*(gain/(2/cf_pf) - 1)
let tap_deg = 180/pi*cph(v(tapp) - v(tapn))
let sine_deg = 180/pi*cph(v(sinp) - v(sinn))
echo "gain_vpc = $&gain"
echo "cf_pf = $&cf_pf"
echo "gain_cf_err_pct = $&err"
echo "tap_phase_ss_deg = $&tap_deg"
echo "phase_ss_deg = $&sine_deg"
.endc
.end
