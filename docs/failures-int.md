# Failures: hpf and integ

**Integrator railed in its first full-scale transient (integ, scratch deck, tt).**
The stimulus was a cosine switched on at t = 0, so the operating point was taken
with the inputs at their peak and the buffer's input capacitors charged to it. At
t = 0 the buffer saw a 0.8 V step, the dc current through R exceeded what the
servo can supply, and the integrator stayed at the rail. Fix: the stimulus rises
as a raised cosine over 10 cycles, as in the top bench, and the integrator's
input is a cosine so that its integral starts with zero mean (benches/blk_integ.sp).

**Sense pseudo-resistor did not track its bias over temperature (integ servo, ff_hot).**
The first sense element used lvt devices of w=0.42 l=4.4 against a replica of
w=4 l=0.5. Its small-signal value was 5.4 Gohm at tt but 0.47 Gohm at ff_hot,
70 C, which moved the servo's poles by a factor of 11 and gave 5 degrees of lead
at 6 kHz in a small-signal run. Cause: the replica and the series devices were in
different length and width bins. Fix: series devices w=0.5 l=10 and replicas
w=42 l=10 at a quarter of the nb current (stacked sinks); the spread is now
0.95 to 10 Gohm over ss_cold, tt and ff_hot.

**Servo offset gain too low (integ, tt, 12 mismatch seeds, operating point).**
With a 8 nA gm2 tail the sine's dc was 2.7 times the offset across R, and
reached 13 mV differential on 12 seeds. Fix: gm2 tail 16 nA; the same seeds now
give at most 8.4 mV.

**Buffer and integrator phase margins fell to 47 to 52 degrees with the revised ota
(pm_buf, pm_int, ss_cold at 0 C).** The lead that cancelled the loops' lag came
from a resistor in series with each feedback capacitor (92 kohm with C, 313 kohm
with the buffer's Cf). With the ota's larger input pair (about 0.5 pF) each made a
feedback pole at 1/(2 pi Rz Cin) between 0.5 and 3 MHz, at the loops' crossover.
Fix: both resistors removed; one capacitor across R (107 fF a side) supplies the
lead outside both loops. Margins are now 63 degrees or more.

**Buffer output dc of up to 1 V under mismatch (integ, tt, 20 seeds, operating point).**
The buffer's dc feedback was the shared pres. Its current does not cross zero
within +-0.3 V even without mismatch, and under mismatch its injected replica and
follower currents leave an error larger than its series devices' saturation
current, so the buffer's output dc spread over +-1 V and the integrator railed on
14 of 20 seeds. Fix: the buffer has its own bleed whose two halves inject no
current into the virtual ground (driven half referred to the output by a replica,
other half on the vcm-referred gate line); 12 seeds now give at most 8.4 mV of
sine dc. The hpf still uses pres as specified and shows the same problem
(hpf output dc -0.68 to +1.17 V on 10 seeds); it is left to the pres.

**Ota common-mode accuracy at low k (integ buffer, hpf, tt).** With the revised ota
the buffer's output common mode was 1.45 V at k=0.45 (125 nA reference) and
0.98 V at k=0.5, against 0.79 V. It is 0.84 V at k=0.7, which the buffer now uses,
at the cost of 0.35 uA over the integ budget. The hpf at k=0.55 sits 0.11 V above
vcm. Not fixed here: it is the ota's cmfb range at low k.

**Sense pseudo-resistor 7 times stronger one way than the other (integ servo, tt,
dc sweep of one element).** The m-side halves take their gate from a line built
on a copy of vcm (follower plus diode). The diode carried the quarter-nb replica
current while the follower carried 1.75 nb, so the copy sat 57 mV above vcm and
the m-side half conducted about 5 times less than the driven half. Fix: one nb
into the copy, follower w=6 and diode w=1.5 at l=4 (about 3 to 1 in current and
size); the copy is within 3 mV of vcm at tt, ss_cold and ff_hot, and the two
directions now differ by 10 %.

**Sine dc of 24 to 245 mV under mismatch at full scale (integ, scratch transient of
blk_integ's stimulus, tt, seeds 1, 5, 8, 12).** The operating point under the same
seeds gives at most 8.5 mV, so the servo itself holds; the error appears only with
the 0.8 V swing. Cause: each sense pseudo-resistor saturates at its series
devices' current within a few tens of millivolts, so at full scale it passes a
square wave of about +-25 pA, and a mismatch between its two halves' saturation
currents (random, 10 to 20 % for w=0.5 l=10 devices) can only be balanced by
shifting the duty cycle, i.e. by a dc of the output proportional to the amplitude
(about 30 mV for 10 %). Any current-domain error (sense halves, a mirror) behind a
hard-limited sense behaves the same way. Not fixed in this cut: the sense must be
linear over +-0.4 V (series elements each referred to its own midpoint, or a
poly-degenerated pair), so that only voltage offsets reach the sine's dc.

**Sine dc of 24 to 245 mV under mismatch at full scale, second cut (integ, blk_integ,
tt, seeds 1 to 8, scratch runs with MC_MM_SWITCH=1).** Cause as above, in two places:
the servo's sense pseudo-resistors and the buffer's dc feedback have the same two-half
structure, and both passed a square wave whose duty cycle follows the halves'
mismatch. Fix: two equal capacitors across the two halves of each element (4.5 um
units), so each half sees half the swing whatever its current; the driven half,
referred to its top end, and the other half, referred to its bottom end, are mirror
images and shift the middle node by equal and opposite dc, so their saturation
currents drop out. ct now sits on the m nodes (rt removed) and holds the feed-through
of the half capacitors to 0.7 %. Seeds 1 and 5 went from 220 and -241 mV to -3.8 and
-2.1 mV (steady from 8 to 29 ms); seeds 1 to 8 give -5.1 to 21.1 mV. Open: seed 2
(21.1 mV), and the sine amplitude fell 4 % (0.77 to 0.73 to 0.74 V) because the
buffer's half capacitors add about 22 fF to its Cf; the buffer's Cin needs the same.
