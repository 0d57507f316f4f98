* drive resonator and its differential sense electrodes
* the motion as voltages: n3 carries the spring force k x (newtons), u the velocity (m/s)
.subckt mems inp inn rotorp rotorn vss q params: x0=5u eta=8e-8 f0=6k ncyc=10 k=3000 c=3e-5
+ step=0 tup=1 tdown=1
.param w0 = {6.283185307179586*f0}
.param trise = {ncyc/f0}
.param tstep = {2/f0}

* the orbit x = x0 cos(w0 t), velocity u = -w0 x0 sin(w0 t): the exact motion of the
* resonator (mass k/w0^2, damping c, spring k) released at t = 0 from x = x0, v = 0, whose
* drive c x0 w0 cos(w0 t + 90 deg), in phase with u, balances the damping at every instant.
* Nothing in the bench acts back on the resonator, so its motion is written in closed form:
* the L-R-C analogue under the trapezoidal rule runs (w0 h)^2/12 below f0, 0.19 % at 4 us
* steps, five of its bandwidths (f0/Q = 0.038 %), and its orbit decays (doc/failures.md)
bx n3 0 v = {k*x0}*cos({w0}*time)
bu u 0 v = {-w0*x0}*sin({w0}*time)

* detection bias rises as a raised cosine over ncyc cycles; for the amplitude-step bench it
* steps by the share step over two cycles from tup, and back from tdown
bon on 0 v = time < {trise} ? 0.5*(1 - cos(pi*time/{trise})) : 1
bdon don 0 v = time < {trise} ? {1.5707963267948966/trise}*sin(pi*time/{trise}) : 0
bup up 0 v = time < {tup} ? 0 : time < {tup + tstep} ? 0.5*(1 - cos(pi*(time - {tup})/{tstep})) : 1
bdup dup 0 v = time > {tup} && time < {tup + tstep} ? {1.5707963267948966/tstep}*sin(pi*(time - {tup})/{tstep}) : 0
bdown down 0 v = time < {tdown} ? 0 : time < {tdown + tstep} ? 0.5*(1 - cos(pi*(time - {tdown})/{tstep})) : 1
bddown ddown 0 v = time > {tdown} && time < {tdown + tstep} ? {1.5707963267948966/tstep}*sin(pi*(time - {tdown})/{tstep}) : 0
bramp ramp 0 v = v(on)*(1 + {step}*(v(up) - v(down)))
bslope slope 0 v = v(don)*(1 + {step}*(v(up) - v(down))) + v(on)*{step}*(v(dup) - v(ddown))

* differential charge q = eta vdet x (q in pC), half into each electrode
bq q 0 v = {eta*1e12/k}*v(ramp)*v(n3)
bip 0 inp i = {0.5*eta}*(v(slope)*v(n3)/{k} + v(ramp)*v(u))
bin inn 0 i = {0.5*eta}*(v(slope)*v(n3)/{k} + v(ramp)*v(u))

* sense capacitance to the rotor and pad capacitance, each side
csp inp rotorp 2p
csn inn rotorn 2p
cpp inp vss 1p
cpn inn vss 1p
.ends mems

* the same resonator and electrodes, the sense charge following the electrodes' own bias
* against a grounded rotor: each electrode's capacitance moves by dC, scaled so that the
* differential charge is full scale (eta x) with both electrodes at vbias, and the current into
* it is d(dC v)/dt. Its dC dv/dt part is small, but without it the virtual grounds' ripple
* times ddC/dt leaves a dc of a few pA that walks their common mode by about 0.7 mV/ms. ncyc > 0 turns the sense on
* as a raised cosine over ncyc cycles (no dc step from an operating point); ncyc = 0 leaves it
* on from t = 0 (a power-up on the orbit)
.subckt memsbias inp inn vss q params: x0=5u eta=8e-8 f0=6k k=3000 vbias=0.8 ncyc=0
.param w0 = {6.283185307179586*f0}
.param trise = {max(ncyc, 1)/f0}
bx n3 0 v = {k*x0}*cos({w0}*time)
bu u 0 v = {-w0*x0}*sin({w0}*time)
bon on 0 v = {ncyc} > 0 && time < {trise} ? 0.5*(1 - cos(pi*time/{trise})) : 1
bdon don 0 v = {ncyc} > 0 && time < {trise} ? {1.5707963267948966/trise}*sin(pi*time/{trise}) : 0

* each electrode's dv/dt, as the current of a 1 pF copy of its voltage
ecp cp 0 inp 0 1
ccp cp cpm 1p
vcp cpm 0 0
ecn cn 0 inn 0 1
ccn cn cnm 1p
vcn cnm 0 0

* q (pC) is the differential charge that the electrodes' bias gives, eta x at vbias; the
* current into each electrode is d(dC v)/dt = v ddC/dt + dC dv/dt
bq q 0 v = {0.5*eta*1e12/(k*vbias)}*v(on)*v(n3)*(v(inp) + v(inn))
bip 0 inp i = {0.5*eta/vbias}*((v(don)*v(n3)/{k} + v(on)*v(u))*v(inp) + v(on)*v(n3)/{k}*i(vcp)*1e12)
bin inn 0 i = {0.5*eta/vbias}*((v(don)*v(n3)/{k} + v(on)*v(u))*v(inn) + v(on)*v(n3)/{k}*i(vcn)*1e12)

* sense capacitance to the rotor and pad capacitance, each side
csp inp vss 2p
csn inn vss 2p
cpp inp vss 1p
cpn inn vss 1p
.ends memsbias
