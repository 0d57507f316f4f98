* drive resonator and its differential sense electrodes
* force-voltage analogue: volts are newtons, amperes are metres per second,
* the spring capacitor's voltage is k x
.subckt mems inp inn rotorp rotorn vss q params: x0=5u eta=8e-8 f0=6k ncyc=10 k=3000 c=3e-5
+ step=0 tup=1 tdown=1
.param w0 = {6.283185307179586*f0}
.param mass = {k/w0**2}
.param trise = {ncyc/f0}
.param tstep = {2/f0}

* static force holds x = x0 through the operating point and is released at t = 0;
* the drive, in phase with the velocity, then keeps the orbit x = x0 cos(wt)
vhold fh 0 pwl(0 {k*x0} 1n 0)
vdrive f fh sin(0 {c*x0*w0} {f0} 0 0 180)
lmass f n1 {mass}
vvel n1 n2 0
rdamp n2 n3 {c}
cspring n3 0 {1/k}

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
bip 0 inp i = {0.5*eta}*(v(slope)*v(n3)/{k} + v(ramp)*i(vvel))
bin inn 0 i = {0.5*eta}*(v(slope)*v(n3)/{k} + v(ramp)*i(vvel))

* sense capacitance to the rotor and pad capacitance, each side
csp inp rotorp 2p
csn inn rotorn 2p
cpp inp vss 1p
cpn inn vss 1p
.ends mems
