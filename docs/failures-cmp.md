# Failures: bias and clock comparator

**Bias did not start (blk_bias, power-up, tt).** After the 20 us supply ramp the iref node rose
far above the supply and the nb and ib lines stayed off for about 10 us, until leakage tipped
the circuit over. The cascode gate vcn was made from the PMOS rail, and that rail was fed
through a sink cascoded by vcn itself, so all-off was a stable state. The rail's sink is now a
plain mirror unit driven by iref alone, so vcn follows as soon as iref flows.

**nb lines five times too large (blk_bias, op, tt).** A single W=2 L=16 device on the iref gate
was meant to give a quarter of the 250 nA unit and gave 80 %, so the nb lines carried 12.8 nA.
Long SKY130 devices have a lower threshold than the L=4 units (halo implants), so a ratio of
lengths does not hold. The nanoamp sink is now eight L=4 units in series, and the rail's diode
was widened to W=80 to land at 2.2 nA at every corner.

**Bleeder current eight times its share (scratch sweep of the replica ratio, all corners).**
A W=0.5 L=4 bleeder against a W=50 L=4 replica carried 1/6 instead of 1/100 of the replica's
current in weak inversion (narrow-width effect). The bleeders are now W=5 L=20, which gives the
intended 1/55 within 10 % at tt, ss_cold and ff_hot, normal and boosted.

**Clock offset under mismatch (blk_comp steady-state part, tt, 10 fixed seeds).** Edge delays
spread from -0.45 to +0.55 us and duty from 49.6 to 50.6 %. Input-referred offset was about
5 mV sigma, most of it from the weak-inversion fold sources and the W=1 L=1 mirror, whose
current errors reach the input multiplied by their current over the pair's. Enlarging the mirror
to W=4 L=4 cut the spread but raised the nominal fall delay to 0.55 us, because the output node
integrates only a few nA near the crossing and its capacitance sets the delay. The fold sources
are now long devices in strong inversion (W=8 L=12), the tail is 0.5 uA and the mirror W=2 L=2.
The same 10 seeds give delays of -0.14 to +0.32 us and duty of 49.80 to 50.01 %.

**Schmitt crowbar during the boost (blk_bias power-up, tt).** While the timer node crossed the
thresholds the supply current rose by 2.8 uA for about 0.4 ms. The Schmitt devices were W=0.42
L=4. They are now L=16, which keeps the excess under 0.75 uA, and the boost width is unchanged
within 5 %.
