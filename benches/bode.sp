bode: charge to tap and sine from 1 Hz to 100 kHz, small signal, whole readout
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

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save tapp tapn sinp sinn
ac dec 20 1 100k
let q_pc = 2
let tap_db = db((v(tapp) - v(tapn))/q_pc)
let tap_deg = 180/pi*cph(v(tapp) - v(tapn))
let sine_db = db((v(sinp) - v(sinn))/q_pc)
let sine_deg = 180/pi*cph(v(sinp) - v(sinn))
wrdata bode.dat tap_db tap_deg sine_db sine_deg
* the 6 kHz point, as the chain bench reads it
meas ac tap_6k_db find tap_db at=6k
meas ac sine_6k_db find sine_db at=6k
meas ac sine_6k_deg find sine_deg at=6k
echo "tap_6k_db = $&tap_6k_db"
echo "sine_6k_db = $&sine_6k_db"
echo "sine_6k_deg = $&sine_6k_deg"
.endc
.end
