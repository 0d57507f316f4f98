# Design failures

Each failure met while designing, with its cause and its fix. Scratch runs named here were
made outside the sign-off configuration; their decks are not kept.

## Whole readout

**Sine dc and clock edges under mismatch (top bench, tt, 20 fixed seeds, `signoff sim
signoff/readout.toml top --corner tt --samples 20` on the first integration).** The sine's
differential dc spread from -369 to +156 mV, so 18 of 20 seeds put a clock edge more than 1 us
from the sine's zero crossing (-15.8 to +16.2 us), and duty_mm missed on 9 seeds (46.3 to
51.9 %). Without mismatch every row at tt was met. The cause was in the integrator's servo and
buffer bleed (below): their two-half pseudo-resistors saturate at full swing, so a mismatch of
the halves shows as a dc in proportion to the amplitude. Fix: equal capacitors across the halves.

**Resonator off its orbit after a failed operating point (top bench with ideal stand-in blocks,
tt).** ngspice turned the failed operating point into a transient one, which ramped the static
force, so the charge was 0.23 pC instead of 0.4 pC. The top measurement now refuses a record
whose charge amplitude is more than 2% off full scale (test top-off-orbit).

## Charge amplifier, OTA and pseudo-resistor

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

**Noise over the limit at slow transistors and 70 C (noise bench, extracted CSA, ss, 1.62 V,
70 C, passives high).** Once the noise row ran at 0, 27 and 70 C at each corner, the CSA with a
14-unit tail gave 120.83 nV/rtHz there against 120 (100.41 and 107.51 at 0 and 27 C). Cause:
the bench's .noise contributions (schematic, 118.35) put 36 % of the output noise power in the
fold sinks' thermal noise and 13 % in their flicker noise, 19 and 16 % in the input pair's.
Both are referred through the pair's gm, and at a fixed current the pair's gm/id falls with
kT/q (21 /V at 70 C), while the 2 pF source and the high capacitor corner hold the noise gain
up. The sinks are already at the kit's longest nfet (20 um), and moving their drains up by
47 mV raised the noise to 120.3. Scratch copies of the bench's deck (schematic, same point):
every OTA current of the CSA 1.2 times (k = 1.2) gave 111.85 for about 1 uA more; the tail
alone at 16 units gave 111.7 for 0.5 uA, at 18 units 106.6 for 1 uA. Fix: a 16-unit tail in
the CSA, with its fold sinks widened from 3.21 to 3.575 um. The sinks' width sets the output
common mode against vcm through the CMFB's small trim range (about 0.37 mV per nm of width),
so it was chosen for the same spread about vcm as before (-12 to +23 mV over the 9 points).
The extracted CSA gives 114.02 at the same point (signoff run signoff/csa.toml on 4e20d58).
The CSA now draws 5.93 uA at tt (the supply of the sign-off's noise deck at its operating
point, tt, 27 C, its reference branch included), about 0.4 uA over its 5.5 uA share of the
architecture's budget; the readout draws 15.53 uA (idd, signoff run on 4e20d58), inside the
17 uA sum. Under mismatch the changed devices shift
the simulator's mismatch draws, so no seed pairs with its former self. Over the 20 seeds at tt
the sine's mean over the last cycle has an rms of 12.7 mV against 14.8 on 9032af2 with the CSA
extracted, and 17.0 against 19.6 with it from its schematic (signoff sim top --samples 20 on
each tree, the records read with meas/wave.tcl); the largest of 20 draws moves by half between
two draws of the same tree (28.4 and 44.3 mV on 9032af2), so the new largest (30.1 mV) and
seed 19's falling edge at 1.06 us, read now that its window passes the drift check, do not show
a worse circuit.

## OTA common mode and gain, second cut

**Output common mode off vcm at low k (scratch OTA deck with resistive feedback, tt).** At k=0.55
on a 250 nA line the outputs sat 92 mV above vcm (the HPF's tap at 0.897 V); at full swing in a dc
sweep 170 mV. k scaled the widths of the signal branches but not the reference, the bias branches
or the CMFB tail, and the narrow scaled devices (trims at W=1.07, sinks at W=1.7) left their
width bins, so the fold needed 198 of the CMFB's 250 nA and its pair sat 92 mV off balance. Now
every signal device keeps its size and the reference is W=7/k, so every branch, the CMFB and the
cascode biases scale together, and two OTAs on one line share it by their k. The trims are copies
of the CMFB diode, and the sinks are sized so that the CMFB sits near its centre.

**CMFB average shifted by the full swing (6 kHz transient, 0.8 V differential, ff_hot).** The
average node sat 16 mV below the true mean of the outputs (8 mV at tt). The element's two halves
saturate at currents set by their gate replicas, and the copy of cms that feeds the b-side replica
sat 2.4 to 3.2 mV low, which unbalances the halves by about 7 %; a full swing then moves the
balance point. Making both halves use a follower copy made it worse (+31 mV), because the a-side
follower lags the swing. The b-side diode is now W=4.3 against the follower's 4; the error is
within 5 mV at tt, ss_cold and ff_hot.

**More CMFB gain cost common-mode margin (pm_hpf, tt).** Four trim copies a side halved the
common-mode error but cut the CM phase margin to 51 deg. Two copies a side again: 72 deg.

**Smaller output branch lost loop gain (pm_hpf, tt).** With the top sources at one unit instead
of 1.6, the HPF loop gain at 6 kHz fell from 79 to 73: the cascode's 1/gm rose against the
output conductance of the short (L=0.35) input pair at the fold node. A longer pair (W=120
L=0.5) did not help (77). The top sources are back at 1.6 units.

## HPF stage and integrator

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

## Bias and clock comparator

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


**Sine dc drifting through the measured window under mismatch, third attempt, not taken into
this cut (top bench, tt, 27 C, scratch re-runs of sign-off seed 15's deck with seeds 15, 4 and
11, run by plain ngspice outside signoff, whose draws did not reproduce the sign-off
run's).** The per-cycle means of seed 15 in the sign-off run fall from -46 to -229 mV between
cycles 15 and 34. The servo loop was found to be nearly undamped: its sense pole (a Gohm element
into ct, 1.5 pF a side) sits far below the loop's crossover, so it rings at about 90 Hz with a
decay of tens of ms, and each change of the sense's rectification during the 10-cycle rise
restarts the ringing. Trial fix: ct cut to one unit and 50 fF from each output straight to its m
node, a zero that damps the loop. Result on the three scratch seeds: +19.2 mV (still rising),
-6.8 mV and +16.1 mV, but the 5 % feed-through added about 2 degrees of lead (phase 91.0 to 91.2
against 89.0), seed 15's rising edge was 1.01 us late, and neither the corners nor the 20
sign-off seeds were run. The change stays out until it is checked there; the sense elements
still rectify at full swing, and a chain of 8 or more balanced elements is the next step.

**Third harmonic read low (meas/hd3.tcl on the hd3 records of the first whole run).** The Fourier
sum stopped at the last sample before the window's end but was divided by the whole window, so a
pure tone on a 2 us grid read -104 dBc and the bench's tap read up to 4 dB too low (ff_hot -74.1
instead of -72.2 dBc). The window's end is now interpolated like its start; the pure tone reads
-118 dBc (test hd3-pure-tone).

## Clock comparator, second cut

**Deep n-well junction diodes break the operating point (scratch blk_comp deck, tt).** The
input capacitors were first put in an isolated p-well with the kit's p-well to deep n-well
diode in the schematic. That diode's model divides its series resistance (9e-10 ohm) by the
area in um2, so a 182 um2 diode has 5e-12 ohm; ngspice 45's sparse solver then leaves about
2e-5 A of false current at the p-well node: the input sat at 0.378 V instead of 0.80 V and the
first 20 us took 18,571 steps instead of 431. KLU removes the error but breaks .noise, and
the option is global. Fix: native capacitors with the body on vss (below).

**Lvt input capacitors leave inversion at the crest (scratch transient, ss_cold).** With the
body on vss the channel rises to 1.11 V at the crest, the threshold to 0.655 V against 0.564 V
of gate-to-channel voltage, and the gate capacitance falls from 1.008 to 0.708 pF over the
swing. Fix: nfet_03v3_nvt with the body on vss, threshold 0.14 to 0.26 V over the swing at
ss_cold and its gate-to-channel capacitance within 2.3 % (scratch .ac at the crest and
trough biases).

**Native capacitors load the integrator four times more (scratch .ac, tt).** Drawn as single
fingers, their source and drain junctions gave 0.44 pF a side at the comparator's input.
Fix: ten fingers of 10 um with shared strips, 0.31 pF a side (against 75 fF for the lvt
capacitors of the first cut).

**Edges past 1 us under mismatch in the disturbed cases (blk_comp, tt, 10 fixed seeds).**
The ramp_up case's falling edge reached 1.19 us on seed 4 and the step_up case's falling edge
-1.03 us on seed 10; every other case and seed stayed inside 1 us and 48.5 to 51.5 %. Cause:
the peak-clamp high-pass moves the edges by 0.73 to 0.92 us in these cases at nominal, and
about 3 mV sigma of comparator offset (mostly its NMOS mirror load) adds 0.1 to 0.15 us.
A larger mirror with a clamp on its output (scratch, 8 seeds) cut 0.07 us and added 0.2 uA,
and seed 4 still reached 1.03 us. Not fixed: the cases are rows at every corner without
mismatch, where they hold; a lower offset and a dc restore with smaller step and ramp shifts
are both needed before a mismatch row could hold.

## Charge amplifier layout

**DRC on the first build (signoff run signoff/csa.toml).** The capacitor lanes' metal3 lines
sat 0.35 um from the MIM bottom plates where 1.2 um (KLayout) and 1.34 um (Magic) are needed
(capm.2b_a, capm.11, m3.3cd), and via pads stuck out of 0.3 um metal2 tracks, leaving 0.115 um
notches (m2.2). Fix: 5.7 um lanes whose metal3 stays 1.4 um from every plate, and 0.38 um
tracks that cover the pads.

**LVS refused the schematic's wire-load capacitors.** Fix: the drawn CSA has none.

**Gain error past its limit on the extraction (chain, ff_hot).** -2.43 %: the metal4 over each
Cf unit's top plate was extracted as 11.4 fF to the bottom plate, 4.6 % more Cf. Fix: the
top-plate contact cut to a 1.8 um strip at the lane side (0.35 fF a unit left) and the input
and output lines placed apart (inp to outp from 47 fF to 3.4 fF); -1.36 % at ff_hot.

**Noise bench voided on the extraction (noise, tt).** Its contribution lines named devices
that the extraction renumbers. Fix: the bench prints the input-referred noise and charge
noise only.

**hd3 bench's gate probes not found on the extraction.** Inner nets of the drawn CSA are
reached by their flat names (xdut.xcsa.xresp_g), because probes are translated one level
below the deck's top instance only. With --schematic those two probes are not found.

## The integrator's dc servo, second round

**Fourth attempt at the sine's dc: a sense chain of eight elements (plan review, not
built).** Each output would be sensed through eight pseudo-resistor elements split by equal
capacitors, 50 mV of the swing on each. The plan's review (doc/design_review.rst, R19 to R28)
showed by element-level scratch runs that each element's floating well holds its middle node
so that it no longer follows the swing (it rectified 1.5 pA at ff, 70 C, about 30 mV), that
the gates' dc ladder and the chain's start-up have no workable dc path, and that well leakage
adds up along the chain. Cause: a Gohm element across the 6 kHz swing. Withdrawn.

**Fifth attempt: a notched sense (plan review and scratch runs of blk_integ's stimulus, not
built).** A copy of R from each output and a copy of C from the opposite follower output
give a node y with the output's dc and, at tt, 27 mV of residual 6 kHz (differential). The
notch sits at 1/(R C), which moves from 0.77 to 1.27 times its nominal over the corners while
the signal stays at 6 kHz: the residual was 102 to 151 mV a side at ss_cold, ff_hot and their
temperature crossings (review R29 and the design study's scratch runs), enough for any MOS
element after y to rectify 7 to 13 mV of dc under mismatch or to lose its value by a factor
of up to 50. Withdrawn.

**Sixth attempt: sampling the sine at its peaks (design study, scratch runs, not built).** The
tap's zero crossings fall at the sine's peaks, so the mean of a positive and the next negative
peak is the sine's dc at any corner and amplitude. With an ideal tap and behavioural timing the
study gave a loop margin of 60 degrees (a discrete model), phase 89.7 to 89.9 degrees, and a
settled sine dc of 1.9 mV rms over 10 seeds at tt, but the cycle mean still moved by more than
2 mV over the measured window on 8 of 10 seeds (1.7 to 4.3 mV), and with the real HPF the window
means reached -8.3 and -14.3 mV on seeds 1 and 2. Cause, found by the study: under mismatch the
HPF's bootstrapped pseudo-resistors move the tap's dc by up to 4.2 mV over the measured cycles
(whole-readout scratch runs, tt, seeds 1 to 3, up to 1.3 mV/ms), the follower passes that, and
the integrator turns it into a sine ramp of about 38 mV/ms for each mV, which a servo that
keeps its 6 kHz lead and sampling delay in budget (crossing up to about 400 Hz) cannot hold to
2 mV. Not built: it needs a comparator on the tap and transistor timing, and the tap's drift
would still break the window under mismatch. The HPF's drift is a finding of its own (the tap's
dc must hold to about 0.05 mV/ms over the window).

**The first cut's servo rings at nominal too (signoff run signoff/readout.toml, the drawn CSA,
top bench at 9 PVT points, before the fifth version).** Without mismatch the sine's cycle
mean swings at about 250 Hz through the measured window: 2.3 to 9.7 mV of drift (the top
measurement's new 2 mV drift check refuses every point) and cycle means up to 8.4 mV. Cause:
its loop is two integrators with a few degrees of margin (design review R11). Fix: the fifth
version (below).

## The integrator's dc servo, third round

**The fifth version as planned is too slow for the bench's start (scratch runs of the top
bench at tt, 27 C, the drawn CSA; the comparator in place and replaced by its input
capacitance).** With a share a = 0.007 and a sense time constant near 1.5 s (g 0.66, crossing
30 Hz, 81 degrees of margin in pm_servo at tt) the sine's cycle mean climbed by 1.1 mV a cycle
through the whole measured window: 21 mV of drift with the comparator replaced, 10.6 mV with
it. Cause: the tap's differential dc is not constant after the detection bias has risen. At
every corner without mismatch it relaxes by 0.1 to 0.4 mV/ms through the window (tt, ss_cold
and ff_hot at 0 C; a CSA and HPF deck with the resonator's sign reversed gives the opposite
sign, so it is mostly the start's transient held by the pseudo-resistor nodes, not an
asymmetry of the circuit; that deck at reltol 1e-5 gives the same figures within 0.1 mV, and
the whole readout at ff_hot, 0 C at reltol 1e-5 gives 0.95 mV of tap drift over the window
against 1.22 mV at the sign-off's 1e-4, so it is mostly not numerical).
The integrator turns each mV of it into about 38 mV/ms, and a servo whose zero sits near
5 Hz answers in tens of ms. A linear model of the loop fed with the recorded tap reproduced
the run (35 mV) and located the working region: the figure that matters is the settling time
constant a ts, which the lead g a at 6 kHz and the margin tie together, so only more lead
makes the servo faster. Fix: g about 2 (gm2's tail from 16 to 80 nA), ct from 8 to 2 pF, a
about 0.03, the sense elements' current 25 times larger; crossing 250 to 550 Hz with 55
degrees or more; the capacitor across R (1.15 degrees of lead) removed and a 250 fF lag trim
at R's midpoint added, so that the servo's lead (3 to 4.6 degrees) leaves the phase near 90.

**Intermediate tunings (scratch runs, whole readout, no mismatch).** Each was one sizing of
the same loop, judged by pm_servo at ff_hot (its shortest ts) and the top bench at ss_cold,
0 C and ff_hot, 0 C (the worst drift). The drift is the top measurement's own figure where it
refused the window, else that of a scratch script over the same cycles 15 to 34:

| g | a | margin at ff_hot | drift at ss_cold, 0 C | drift at ff_hot, 0 C | phase at ff_hot, 0 C |
|---|---|---|---|---|---|
| 1.4 | 0.027 | 50 deg | 2.33 mV (refused) | 1.03 mV at 70 C | 90.87 deg at 70 C |
| 2.1 | 0.017 | 63 deg | 2.68 mV (refused) | not run | not run |
| 2.1 | 0.022 | 61 deg | 2.05 mV (refused) | 2.67 mV (refused) | not read |
| 2.1 | 0.03, ts halved | 53 deg | not run | 1.36 mV | 92.43 deg |
| 2.1 | 0.025, ts as below | 52 deg | 1.42 mV | not run | not run |
| 2.1 | 0.03 (the kept sizing, before the trim) | 62 deg | 1.14 mV | 1.63 mV | 92.36 deg |

**The resized servo under mismatch (make seeds on commit e0d9a87: the top bench on the 20
seeds at tt).** The top measurement refuses 18 of the 20 windows: the sine's cycle mean moves
by 2.71 to 17.95 mV over the measured cycles. Each seed's sine settles towards a dc of its own
(-28.3 mV on seed 5 to +24.7 mV on seed 16 at the record's end, read by a scratch script over
the records) with a time constant of 2 to 4 ms, so the window catches the approach; the two
seeds read (7 and 11) sit at 6.9 and 10.6 mV. Cause: the sense keeps two halves across the
swing (each sees about 190 mV, some 7 UT, and saturates), so a mismatch of the halves
rectifies the swing into the servo's set point, as the fifth plan stated; the tap's own drift
under mismatch (up to 5 mV over the window) adds to it. Not fixed: a sense that is linear over
the swing (review R12) is the next step; the rows stay in signoff/pending.

**The resized servo at the slow-cold crossing with the passives low (make crossings on commit
9e69f5a, the top bench at ss, 1.62 V, 0 C, res and cap low).** Without mismatch the top
measurement refuses the window: the sine's cycle mean climbs by 0.25 mV a cycle through it,
5.62 mV in all, while the tap's dc drifts by 0.7 mV; on the 20 seeds it refuses every window
(up to 38 mV). The same corner with res and cap high (ss_cold, a sign-off corner) passes with
about 1.1 mV. Cause: the servo's settling time constant a ts is longest there, and the tap's
drift at that crossing is about that of ss_cold. At ff, 1.62 V, 70 C with res and cap low the
nominal passes (phase 91.09 degrees, tap common mode 21 mV peak to peak) and all 20 seeds are
refused, with 11 to 132 mV of drift: the mismatch failure above, larger there. Not fixed;
listed in signoff/pending (crossings). The blocks' own benches pass at all four crossings
(doc/crossings.md).

## Steps too long for the resonator

**The 80 ms settling run at 4 us steps (make settle SEED=5 on commit 60ef7b2, not kept).** The
tap's amplitude fell from 0.79 to 0.34 V over the 80 ms and its dc rose to 48 mV. Cause: the
bench's resonator is an LC integrated by the trapezoidal rule, which lowers its own frequency
by (w h)^2/12, 0.19 % at 42 steps a cycle: five of its bandwidths (Q 2653) below the drive, so
the orbit decays with the resonator's time constant (140 ms) towards a tenth of its amplitude.
At the top bench's 1 us the shift is 0.012 % (0.3 of a bandwidth) and the orbit moves by about
0.6 % over 5.8 ms. Fix: the settle bench back at 1 us; its 80 ms record (about 105 minutes of
one core) is not made yet (signoff/pending: settle). The start-up bench runs 25 ms at the same
4 us since commit e0d9a87, so its orbit falls by up to about 15 % by the record's end; its
figures in the sign-off run of 9e69f5a (10.8 to 12.6 ms) are therefore not trusted as they
stand (signoff/pending: startup_step). Fix to make: a step that keeps the resonator on its
frequency, with the run's time checked against the bench's time-out.

**Fix: the resonator's orbit in closed form.** benches/lib/mems.spice now writes the motion as
x = x0 cos(w0 t), u = -w0 x0 sin(w0 t): the exact motion of the spring, mass and damper
released from x0 at t = 0 with a drive in phase with u that balances the damping, as before;
nothing in the bench acts back on the resonator, so the simulator's step no longer moves it.
Scratch runs of the top bench at tt without mismatch (ngspice run directly on the sign-off's
deck of 9e69f5a with the new resonator, outside signoff and without its .spiceinit) against the
sign-off run of 9e69f5a: at 1 us, phase 90.469 against 90.470 deg, sine dc 1.77 against
1.74 mV, tap error -0.775 against -0.763 %.

**The readout's own step (same scratch runs).** With the resonator exact, tmax still matters
for the readout. At 2 us the figures follow the 1 us run (phase within 0.001 deg, the sine's
per-cycle mean within 0.1 mV) but the clock's delays move by up to 0.07 us; at 4 us the sine's
per-cycle mean drifts by 5.73 mV over cycles 15 to 34 (refused by the 2 mV check) while the
tap's peak stays within 0.15 % and the sine's within 0.3 % of the 1 us run. The top, settle and
amplitude-step benches keep 1 us, as their figures are the sine's dc to a mV; the start-up
bench keeps 4 us, as its figures are the clock's period to 1 % and the tap to 5 %.

## CI's CPU time

**397 minutes of CPU against the aim of 150 (CI on commit 9e69f5a).** One run of the top bench
(scratch run at tt without mismatch, alone on a core, 1 us steps, ngspice's rusage): 278 s of
CPU, of which 36 s read and expand the kit's models and the rest is device evaluation over 10199
time points (8595 accepted, 1604 rejected) at 4.3 Newton iterations a point. The lock asks for 30
runs of that bench (tt; three corners at 0, 27 and 70 C; 20 seeds), about 140 minutes alone.
Three ways to shorten a run, each against the 1 us run of the same deck (scratch runs, tt):
1. tmax 2 us: 251 s; 4 us: 232 s, and the sine's dc refused (above). The step is set by the
   truncation-error control and the clock's edges, not by tmax.
2. reltol 1e-3 in place of 1e-4: 147 s, but the sine's dc 7.2 mV in place of 1.8, the clock's
   rising delay -0.58 us in place of 0.20, duty 50.85 %, 15 cycles of 20.
3. trtol 20 in place of 7: 176 s, but the clock's delays -0.63 and 0.42 us in place of 0.20 and
   0.21, duty 50.46 %.
None was kept: each moves a figure that a row judges. The aim stays open (signoff/pending:
ci_cpu) until the netlist itself is cheaper to simulate.

**The start-up figures of the 9e69f5a run came from the decaying orbit.** With the orbit in
closed form the start-up bench at tt gives t_run 1.41 ms (clock 1.41 ms, tap 1.33 ms, tap
error -0.99 % at the record's end; signoff sim at tt on commit 0260732, 4 us steps, 983 s of
CPU), against 10.8 ms in the sign-off run of 9e69f5a: the tap, judged against 2q/Cf at the
record's end, met its 5 % only once the falling orbit had come close to its final value. A
scratch run of the same deck at 2 us gives t_run 1.41 ms within 0.1 us and the tap's final
value within 0.14 %, for 986 s of CPU, so the bench now runs at 2 us. Its time-out is 60
minutes: in CI's run of 9e69f5a its three runs took 26 to 30 minutes each on shared cores, at
the edge of the former 30, and a run at tt timed out at 30 while 13 simulations shared the
8 cores.

## The settling record of seed 5

**make settle SEED=5 (simulated on the tree of commit 0260732, doc/settle.md).** Seed 5 is the
seed whose sine is farthest from zero at the end of the top bench's 5.8 ms (-28.4 mV in make
seeds on 0260732). Over 80 ms the sine's dc goes -13.7 mV at 10 ms, +2.4 mV at 20 ms and stays
between 2.4 and 3.2 mV to 80 ms, inside the 7.6 mV that the cycle criterion allows; its peak
holds 0.7576 to 0.7578 V. The tap's dc rises all the way, 8.5 mV at 10 ms to 67.2 mV at 80 ms,
about 0.6 mV/ms at the end (S5: the HPF's pseudo-resistors under mismatch), and the sine
follows little of it once the servo has settled. So under mismatch the sine's dc is a
settling error in the measured window (cycles 15 to 34), not a steady one: what fails the
mismatch rows is how long the servo takes to absorb the swing's onset, tens of ms where the
window starts at 2.5 ms. The rows stay pending (signoff/pending); a next attempt has to
shorten that settling or shrink the onset's kick, and the tap's own drift has to be bounded.

## The model's fit

**One least-squares fit over the whole sweep missed the sine by 1 dB.** The first fit of
model/fit.tcl took each block's parameters from its ports over 1 Hz to 100 kHz at once, the
integrator as -1/h = 1/a + s r c (1 + 1/a) + lead + 1/(s ts) from the tap to the sine. On
the run of the model bench at tt (signoff sim, build folder of this work, before the commit
that adds the model) the model's tap was +0.11 dB and its sine -0.11 dB from the chain, then,
with the buffer's high-pass added but fitted the same way, the sine +1.02 dB. Cause: the
structure did not hold the blocks over four decades, so the least squares traded the band
against the low end. The CSA and the HPF kept a compromise of +0.035 and +0.07 dB at 6 kHz
between their pseudo-resistor's corner and their band; the integrator's servo is a low-pass
sense (its integral gain falls below about 6 Hz, so the residual near 1 Hz was 16 dB), and the
integrator's input is the buffer's output, whose bleed makes a high-pass at about 56 Hz and
whose gain is 0.968, not 1. Fix: the CSA's and HPF's capacitors from the band 600 Hz to
60 kHz and their pseudo-resistors from 1 to 30 Hz, alternated three times; the buffer fitted
from its own output (gain and corner); the integrator read from the buffer's output, with the
servo as g/(1 + s ts) (ts found by a scan and a golden-section search) and the resistor's
midpoint lag as an s^2 term. At tt the model then meets the chain within 0.018 dB (tap) and
0.015 dB (sine), 0.34 deg of phase, and 0.018 to 0.031 dB at the three corners.

**The comparator's high-pass read from the operating point was 344 Hz.** A fit of the
comparator's input high-pass from the small-signal response at the operating point gave a
corner of 344 Hz, a lead of 1.5 us at 6 kHz, against edges measured within 0.3 us of the
sine's crossings. Cause: at rest the bleeders sit at the peak clamp, where their conductance
is highest; at full swing they conduct only at the peaks. Fix: the comparator's lag and
offset come from its edges in the full-scale transient, and its corner is the model's
default of 5 Hz unless the edges show a net lead.

**The model's cubic does not carry the third harmonic away from full scale.** make hd3sweep on
commit 6a8914c (doc/hd3sweep.md): the model, whose cubic is fitted to the tap's third
harmonic at full scale, meets the transistors there (-82.15 against -82.07 dBc at tt) but
gives -94.2 dBc at 50 % and -75.1 dBc at 150 %, where the transistors give -78.4 and -57.7
dBc. Cause: the transistors' third harmonic is not one cubic law. At 50 % it is 3.6 dB above
its full-scale figure, so two terms of opposite sign nearly cancel near full scale (a scratch
script removed the tap's dc ramp over the window, 0.08 to 0.26 mV/ms, from the three records,
and the figures moved by 0.2 dB at most, so it is not the drift); at 150 % the HPF's bootstrap
gate keeps 45 mV of headroom (gate_headroom_hpf_mv in the same run, 262 mV at full scale),
and its pseudo-resistor's nonlinearity takes over. Not fixed: a fifth-order term would need
a second full-scale transient at each corner in CI (about 4 minutes of CPU each), and the
150 % point would still need the gate's compliance in the model; the model's HD3 is good at
full scale alone (signoff/pending: hd3_model).

## The virtual grounds at power-up

**The sense charge followed a bias that the virtual grounds did not have (start-up bench, on
commit c488c51).** Once the bench's sensor delivers dC times each electrode's voltage against
a grounded rotor, the start-up row failed at the three corners: at the end of the 25 ms record
the tap was 26.9 % (tt), 12.1 % (ss_cold) and 41.8 % (ff_hot) under its final, with the CSA's
inputs at 0.589, 0.618 and 0.523 V against 0.804, 0.702 and 0.894 V at the operating point.
Cause: the only dc path into inp and inn was the CSA's pseudo-resistor; the boost's 1 ms
brought them only part of the way, and the rest takes its R times the inputs' 4 pF, tenths of
a second. The old sensor injected a charge that did not depend on the electrodes' voltage and
turned its own detection bias on over ten cycles, and the bench saved neither input.

**First attempt: a reset across Cf for the whole boost (the first review's runs of its
prototype, doc/design_review.rst).** The inputs ended the record above their operating point instead:
0.959, 0.802 and 1.248 V at 20 ms, the tap 19.1, 14.5 and 38.0 % high. Two causes. Each
pseudo-resistor's replica pushed its nanoamp current into its driven end, the OTA's output;
boosted (240 nA at tt) it was more than the CMFB could take, and the CSA's output common mode
rose by 135 to 450 mV, to which the reset set the inputs. And the release left the sense
charge of that instant, q(t_r)/Cf, on Cf as a differential dc of up to 0.52 V, which only the
unboosted pseudo-resistor (tens of ms) removes: at ff_hot the tap's dc reached both rails and
the clock's edges stood 8 us from the sine's crossings at 25 ms.

**Second attempt: the CSA's line not boosted, the reset for the whole boost (scratch run).**
The inputs held their level (0.712 V at ss_cold, 0.899 V at ff_hot from 1.5 to 6 ms, schematic
CSA), and the start-up row was met (2.39, 2.92 and 10.9 ms), but with no bleed after the
release the clock's edges still stood 2.4 us from the sine's crossings at 25 ms at tt and
ff_hot.

**Third attempt: the reset ending at 0.3 ms inside the 1 ms boost (the second review's
prototype, and signoff sim startup on the tree before commit 39201fc).** The pseudo-resistor
returns its replica's current from its driven end through a 1:1 sink from the nanoamp line,
so a boosted line no longer moves its stage's output common mode (+1.0 mV at tt, 4 to 5 mV
rms over 20 mismatch seeds in the second review's operating-point runs). The reset ended when
the boost timer's capacitor passed about an nMOS threshold, 0.31 to 0.35 ms after power-up,
and the boost ran on to 1.04 to 1.34 ms. The start-up row was met (1.76, 1.58 and 1.75 ms
with the sensor below), but the boosted pseudo-resistor, whose large-signal decay runs with
about 2.3 ms, removed only a third of the charge left on Cf (0.38 V at a release on a charge
peak at tt), and at ss_cold the clock's edges still stood 1.7 us from the sine's crossings at
25 ms; with the supply ramped in 100 us the reset ended before the CSA's outputs had settled,
and the inputs stood 14.2 mV from a run from the operating point.

**Fix.** The same sink and reset, with the timer's capacitor doubled (W/L 20/20): the reset
ends at 0.65 to 0.79 ms and the boost at 2.05 to 2.69 ms (blk_bias at tt, ss_cold, ff_hot),
so the bleed runs 1.4 to 1.9 ms. Start-up bench on commit 39201fc (signoff sim, CSA
extracted): the row at 5.76 (tt), 2.42 (ss_cold) and 4.09 ms (ff_hot); the tap 0.58, 0.55 and
2.79 % above its final at 25 ms; the inputs 2.0, 2.1 and 23.7 mV from the run from the
operating point; with a 100 us ramp at ss_cold 3.42 ms and 2.3 mV.

**Still open after the fix.** At ff_hot the inputs stand 23.7 mV above the run from the
operating point (R44's 10 mV row, signoff/pending: vg_csa_gap). At ff, 70 C the inputs'
operating point sits about 20 mV below the CSA's outputs' common mode, held there by the
input node's leakage (its junctions and the pseudo-resistor's inner nodes) through tens of
gigaohms; the reset can only copy the outputs' dc, and the difference then relaxes with R times
the inputs' 4 pF, about 0.4 s. At ss_cold the clock's edges still stand 1.05 us from the sine's
crossings at 25 ms: the sine's dc rings through +-20 mV as the servo takes up the tap's
decaying dc. The HPF's virtual grounds are not precharged (signoff/pending: vg_hpf). On a
1 ms supply ramp the row holds (3.43, 2.92 and 4.42 ms) and the inputs stand 2.8 (tt), 13.0
(ss_cold) and 23.8 mV (ff_hot) from the run from the operating point, and at ss_cold the
clock's edges stay far from the sine's crossings to the record's end (signoff sim startup
--at tramp=1m on commit 39201fc); on the second review's prototype, with half the timer's
capacitor, that ramp ended the reset before vdd was up and the row failed at tt (the tap
20.4 % low at 25 ms). On that prototype a dip of the supply to 0 V for 100 us did not fire the
reset again: the timer's capacitor stayed at 0.45 to 0.52 V through the dip, held by its
source's junction; the dip was not run on the built design.

**The reset's new print voided the boost fault (signoff run on commit 39201fc).** blk_bias
measured rst's fall with a meas that found nothing under the planted fault boost_timer_open
(rst never rises there), and the sign-off voids a run whose failed measure other lines use, so
boost_width gave no value instead of failing and the fault check failed. Fix (commit 0561e62):
the reset's end is the last time rst stands above vdd/2, printed only where it rose; under the
fault boost_width reads 0.0148 ms and is missed, as the fault expects.

**The bench's sensor first lacked the dC dv/dt term.** With the current into each electrode
written as v ddC/dt alone, the virtual grounds' ripple times ddC/dt made a dc of 2 to 3 pA,
and from the operating point their common mode rose by about 0.7 mV/ms at every corner (15 to
17 mV over 25 ms in a scratch copy of the bench's reference run), which the tap followed
(+1.6 % over the record). The bench now writes the current as d(dC v)/dt.

**The mismatch rows on the new draw (signoff run on commit 0561e62).** The added devices shift
the simulator's mismatch draws, so the 20 seeds are a new draw: the top measurement still
refuses 17 of them (the sine's cycle mean moves by 3.46 to 21.42 mV), reads seeds 4, 17 and
20, and the sine's dc over the records' last cycle runs from -35.6 to +30.7 mV (rms 16.5 mV,
against 12.7 mV on the draw of commit 4e20d58). Seeds 4 and 17 give no good cycle: their sines'
means, -9.0 and -12.3 mV, exceed 1 % of the amplitude. As on earlier draws, two draws of one
tree have differed by half in their largest dc, so this is not read as a worse circuit; the
rows stay pending (signoff/pending).
