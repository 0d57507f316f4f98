* loop gain of the stage whose ota outputs oop, oon are split from its loop nodes outp, outn
* by the probes vtp, vtn (voltage) and itp, itn (current); differential and common mode by
* tian's method, written to loop.dat for meas/loop.tcl

.control
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=9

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
let dm_mag = mag(td)
let dm_ph = 180/pi*cph(td)
let cm_mag = mag(tc)
let cm_ph = 180/pi*cph(tc)
wrdata loop.dat dm_mag dm_ph cm_mag cm_ph
.endc
