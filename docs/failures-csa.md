# CSA, OTA and pseudo-resistor: design failures

**Fold sinks and CMFB trim in different width bins (csa operating point, tt, ss_cold, ff_hot).**
The first OTA mirrored the fold sinks (W = 10 um) from a replica of W = 0.68 um. The two widths fall in
different model bins, and the sink current came out 14 % above the ratio at tt and moved by a further
9 % between ss_cold and ff_hot, beyond the CMFB's trim range: the outputs latched at 0.13 V or at the
top rail. The sinks are now four units a side and the CMFB trim two units a side, each in the width
bin of its replica, and the trim current holds within about 10 % over the three corners.

**PMOS lvt pseudo-resistor below 20 Gohm at ff_hot (pres dc sweep, ff_hot 70 C).** With replica and
series devices both pfet_01v8_lvt, the series devices leak about 10 pA at zero gate drive at ff_hot,
and the resistance fell to 2.5 Gohm against 55 Gohm at tt. No replica size fixes it, because the
replica cannot hold the gate above its source. The pseudo-resistor now uses nfet_01v8_lvt, whose
threshold moves far less with corner: 57 to 62 Gohm at ss_cold, tt and ff_hot with 2 nA on nb.

**Virtual ground loaded by the b-side replica (csa operating point, tt).** A replica diode hung
directly from b drew its 2 nA from the virtual ground, which a pseudo-resistor of tens of Gohm cannot
supply, and the inputs fell to 0 V. The b side now rebuilds b at a low-impedance node t through a
follower and a matched diode, and the replica hangs from t.

**Gate noise of the pseudo-resistor coupled into the virtual ground (noise bench, tt).** With the
PMOS version, the b half's well sat on b, and the noise of its gate node h (the nanoamp replica,
about 0.5 uV/rtHz) reached b through the gate-to-well capacitance: 259 nV/rtHz at the input, more than
the whole budget. After the move to NMOS the follower that rebuilds b still coupled its source noise
back through its own gate capacitance (47 nV/rtHz); shrinking the follower pair to W = 0.5 um,
L = 2 um brought the pseudo-resistors' share to 12 nV/rtHz.

**Simulator gmin swamps the pseudo-resistor (csa operating point, all corners).** ngspice puts
GMIN = 1e-12 S across every junction. At 0.8 V that is 0.8 pA out of each NMOS pseudo-resistor node,
as large as the element's own current: the virtual ground sat 330 mV below the outputs and, with a
pres in the CMFB average, the output common mode reached 1.54 V at ss_cold. The CMFB average now uses
its own PMOS element (cmavg) whose wells sit on its own ends, so the output common mode does not
depend on gmin. The CSA benches set gmin = 1e-15; with the default the CSA still works, but its input
common mode sits some 0.3 V low and the pseudo-resistor conducts asymmetrically.

**CMFB average too slow at power-up (power-up transient, tt and ss_cold).** With a 55 Gohm element in
the CMFB average, the sense node was pulled up by the CMFB pair's gate capacitance as vdd rose and
took milliseconds to return, leaving the outputs 125 mV (tt) and 157 mV (ss_cold) below vcm. The
averaging element is now about 1 Gohm, and the outputs reach vcm within 0.2 ms.
