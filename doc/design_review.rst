Design review of the plan
=========================

The plan was reviewed twice by reading and hand calculation, before and after its first
revision. Each finding below names the case that fails, how bad it is, the fix taken and the
test or run that covers it. The second review's cases (S1 to S4) were then checked by
simulation on the first transistor cut, and all four held (doc/failures.md has the runs).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pseudo-resistor leak across the integrator's C rectifies the +-0.4 V swing (25 to 40
       degrees of lead) or saturates on the offset current and rails the integrator.
     - high
     - No dc leak across C. A slow differential servo senses the outputs through balanced
       pseudo-resistors and feeds a 16 nA pair into the virtual grounds.
     - phase (transient, 9 points), phase_mm
   * - R2
     - The bootstrap's gate node leaves its nanoamp source's compliance at the full-scale
       trough, so the floating capacitor is pumped and HD3 rises.
     - high
     - nfet_01v8_lvt series devices with gates held one replica Vgs above their own ends; the
       compliance limit moves to the crest, which keeps about 0.1 V at ss_cold.
     - hd3 at every corner; the hd3 bench prints the gate headroom
   * - R3
     - Standard-Vt PMOS input and CMFB pairs have no headroom at ss_cold, 1.62 V.
     - high
     - pfet_01v8_lvt input and CMFB pairs.
     - every row at ss_cold
   * - R4
     - The top bench starts off the resonator's orbit and settles over 5 to 70 ms.
     - medium
     - Static force released at t = 0, detection bias rising over 10 cycles, measured cycles
       from cycle 15; the measurement fails a cycle whose mean exceeds 1% of its amplitude.
     - tests top-decaying-offset, settled-decaying-offset
   * - R5
     - The tap judged against a fixed 2 V/pC fails at the capacitor corners whatever the design.
     - medium
     - The tap is judged against 2Q/Cf, with Cf simulated at the corner in the deck.
     - function at ss_cold and ff_hot; test top-tap-corner-cf
   * - R6
     - The integrator's resistor loads the tap and makes the HPF's gain 3 to 4% low.
     - high
     - A capacitive unity buffer drives R, so the tap sees only capacitance.
     - gain_cf, gain_cf_mm, pm_buf rows
   * - R7
     - Pseudo-resistor nodes take about half a second to reach their dc after power-up.
     - high
     - A self-timed power-on boost in bias raises every nanoamp line about 100 times for
       about 1 ms.
     - startup at every corner
   * - R8
     - Noise budgeted at 27 C without the pseudo-resistors misses the limit at 70 C.
     - medium
     - Pseudo-resistors of 57 to 62 Gohm, a large lvt input pair, long fold sinks.
     - noise at every corner, contributions printed by the noise bench
   * - R39
     - R8 closed on ff_hot at 70 C alone; slow transistors at 70 C gave 120.8 nV/rtHz.
     - low
     - CSA tail from 14 to 16 units, its fold sinks widened.
     - noise at each corner at 0, 27 and 70 C
   * - R9
     - The phase budget left out R's distributed capacitance and a low pseudo-resistor corner.
     - medium
     - R in 8 res_high_po pieces, a capacitor across R for the lead, pseudo-resistors above
       20 Gohm.
     - phase (transient, 9 points)
   * - S1
     - The comparator's high-pass removes the sine's dc, so the clock switches where the sine
       crosses its mean. 0.2 V of differential dc moves the edges by 6.7 us, and no locked row
       runs the delays under mismatch.
     - high
     - The integrator's servo keeps the sine's dc small. Its sense and the buffer's dc feedback
       carry equal capacitors across their two halves, so a mismatch of the halves' saturation
       currents no longer shows as a dc in proportion to the swing.
     - delay_rise_mm, delay_fall_mm, sine_dc_mm (project rows, 20 seeds)
   * - S2
     - Stability benches that break the loop at the stage's outputs leave the CMFB loop closed
       inside the OTA, so an underdamped CMFB would pass every cm row.
     - high
     - The OTA's CMFB sense inputs are ports (senp, senn). Each stage file defines a loop cell
       with the OTA's outputs apart from the node that carries feedback, sense and load, and
       the probe sits between them. A loop with no unity crossing fails its bench.
     - pm_csa, pm_hpf, pm_buf, pm_int (cm_deg)
   * - S3
     - A leak across C cannot meet both the offset and the phase budgets: 0.5 degree of lead
       needs RL >= 115 R, which turns 3 mV of offset into 0.35 V of output dc.
     - high
     - As S1: a servo with no dc gain from the offset replaces the leak.
     - sine_dc_mm, phase_mm, phase
   * - S4
     - A difference-pair CMFB is fully steered beyond about 0.15 V, so at full swing the common
       mode drifts with current-source mismatch until an output clips at 1.62 V.
     - high
     - The CMFB senses a capacitive average of the outputs, which stays linear over the swing,
       and compares it with vcm in one lvt pair.
     - tap_cm_mm, tap_amp_mm (project rows, 20 seeds)

Review of the first cut
=======================

The first cut of the whole readout was reviewed by reading its netlists, benches and
measurements and by runs outside the sign-off. Its findings, R10 to R18, are tracked in
doc/review.md with the runs that cover them.

Review of the integrator's dc servo
===================================

The servo that holds the integrator's dc changes the architecture, so each plan for it was
reviewed before it was built, as the first plan was: by a reviewer with no part in it, given
only the specification and the plan, working its cases at the worst corner (margin, swing,
offset, start-up) by hand calculation and small scratch decks of single elements.

The second plan sensed each output through a chain of eight pseudo-resistor elements split by
equal capacitors, so that each element saw 50 mV of the swing. It was withdrawn.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - Each element's floating n-well (about 10 fF to the substrate) keeps its middle node
       from following the 6 kHz swing through Gohm halves: at ff, 70 C the node swings 75 mV
       instead of 700 mV peak to peak, peak-detects 0.26 V and rectifies 1.5 pA, about 30 mV
       across one element.
     - high
     - Plan withdrawn: no Gohm element may sit across the swing.
     - the plan that replaced it (below)
   * - R20
     - The gate ladder's zero-Vgs elements fall to 0.4 Gohm at ff_hot against 20 Gohm
       elements, so the gates do not follow their elements (37 mV rectified).
     - high
     - Plan withdrawn.
     - as R19
   * - R21
     - At power-up the gates rise with the wells through capacitance and the ladder supplies
       pA, so the chain does not conduct: 20 ms after power-up m sits at 3 to 18 mV against
       0.8 to 1.0 V.
     - high
     - Plan withdrawn.
     - as R19
   * - R22
     - A replica-referenced gate cannot bias a lvt element below its zero-Vgs current: 1.3
       Gohm at ff, 70 C, not 20.
     - medium
     - Plan withdrawn; the pseudo-resistors of the servo use standard-threshold devices.
     - as R19
   * - R23
     - Well leakage adds up along the chain: 32 R_e I_w, 40 mV at 20 Gohm and ff, 70 C.
     - medium
     - Plan withdrawn.
     - as R19
   * - R24
     - gm2 with a 16 nA tail gives g = gm2 R of 0.85, not 1.2 (n near 1.8).
     - medium
     - gm2 sized from its simulated transconductance at each corner.
     - pm_servo
   * - R25
     - The dc budget does not close: with 1.5 mV OTA offsets and g = 0.85 the chance that
       one of 20 seeds exceeds 7.6 mV is about 47 %.
     - medium
     - The offsets must not pass at unity: a larger g or an integrating sense.
     - function_mm, sine_dc_mm
   * - R26
     - The settling poles were miscomputed (-113 +- j86 rad/s); at five times the element
       resistance the slow time constant is 50 ms.
     - low
     - Settle run long enough for the slowest corner.
     - make settle
   * - R27
     - The follower's bleed chain adds 69 fF across Cf = 0.5 pF, so its gain is 0.88.
     - low
     - Any element across Cf is counted in Cf.
     - blk_integ
   * - R28
     - The servo's common-mode loop has no unity crossing (gm2's common-mode output is its
       fixed tail), so a margin is undefined.
     - low
     - The servo bench holds the common-mode loop gain's peak below 0 dB instead.
     - servo_cm (pm_servo)

The third plan fed each sense node y from its output through a copy of R and from the
follower output of the opposite polarity through a copy of C, a notch at 1/(R C), and
followed y with one pseudo-resistor into ct. It was withdrawn.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R29
     - The notch sits at 1/(R C), which moves from 0.77 to 1.27 times its nominal over the
       corners while the signal stays at 6 kHz: y keeps 0.29 to 0.38 of the output, 87 to
       182 mV a side, which a two-half pseudo-resistor with 7 mV of threshold mismatch turns
       into 7 to 13 mV of dc a side; the servo's loop gain at 6 kHz is then 0.03 to 0.04,
       up to 1.85 degrees of phase.
     - high
     - The element after the notch must tolerate its residual at every corner without a
       mismatch-dependent dc, and the servo's crossing must keep its 6 kHz gain within the
       phase budget.
     - blk_integ (residual at y), sine_dc_mm, phase at every point
   * - R30
     - A lvt pseudo-resistor cannot reach 4 Gohm at ff, 70 C (42 pA at zero Vgs); at 1.2
       Gohm the servo's margin is 44.7 degrees.
     - high
     - Standard-threshold devices for the servo's pseudo-resistors.
     - servo_dm at ff_hot, 70 C
   * - R31
     - During the start-up boost the servo's pseudo-resistor falls a hundredfold and its loop
       goes unstable; the lines feeding gm2's tail and sinks were not stated.
     - high
     - The servo's replicas and gm2 on lines the boost does not move, or a servo stable with
       the boosted value.
     - startup at every corner
   * - R32
     - The dc budget does not close at the corners: the cycle limit is 1 % of each corner's
       amplitude (5.5 mV at ss_cold), gm2's lvt pair alone is 0.96 mV sigma, the sinks are not
       sized, and the follower's bleed is not budgeted.
     - medium
     - Budget at each corner against its own amplitude; sized pair and sinks; a bleed that
       does not rectify the swing.
     - function_mm, duty_mm, sine_dc_mm
   * - R33
     - A copy of the 107 fF across R placed across Ry doubles the residual instead of
       cancelling it.
     - low
     - No copy across Ry.
     - blk_integ
   * - R34
     - gm2 and its sinks add current noise at the virtual grounds that the notch does not
       remove (about 0.85 uV/rtHz a side at the output at 6 kHz).
     - low
     - Degenerated sinks; the term carried into the jitter estimate.
     - the jitter estimate

A fourth plan, sampling the sine at its peaks (the tap's zero crossings), was studied by
scratch simulation and not put to review: under mismatch the tap's own dc drift, from the HPF's
pseudo-resistors, broke the 2 mV window on 8 of 10 seeds with an ideal servo (doc/failures.md).

The fifth plan keeps the first cut's low-pass sense, ct and gm2, passes a share of each output
around its sense to m through a capacitor (a zero below the crossing), and raises the sense's
time constant with standard-threshold elements. It states that under mismatch the sense's and
the follower's rectification and the tap's drift stay open. Its review:

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R35
     - A detection bias that rises with slope steps leaves the integrator a dc offset of up to
       amplitude/(2 pi 10) while it rises; a servo whose time constants (1 to 3 ms) match the
       ramp's 1.67 ms leaves half of its correction behind as an error in the window: 4.1 mV
       of drift at tt in a scratch model (a raised-cosine rise, as the top bench uses, gives
       at most 1.1 mV).
     - high
     - A slower servo: a share of 0.005 to 0.006 and a sense time constant of 1.5 s or more
       (0.8 to 1.7 mV of drift, 0.24 to 0.38 degree of lead, 59 degrees of margin).
     - top at every point (the drift check), pm_servo
   * - R36
     - The element's well tie decides its behaviour on the swing: wells on the middle node
       conduct 22 to 78 pA through their p+ junctions and drop the effective resistance to
       7 Gohm (32.8 degrees of margin under signal); wells on vdd shift m's common mode up by
       175 to 195 mV and leave 0.22 V for gm2's tail at ss_cold.
     - medium
     - Each half's well on its own outer end (m moves by 1 mV or less; effective resistance
       about ten times the small-signal value under the swing).
     - top, blk_integ, pm_servo
   * - R37
     - The lead at 6 kHz is g a whatever the sense's time constant, and g runs from 0.68 to
       1.11 over the corners: 0.90 to 1.46 degrees with the plan's share.
     - low
     - The share sized at the largest g; the lead booked corner by corner.
     - phase at every point
   * - R38
     - At power-up m's common mode sees only the feed-through capacitance and must charge
       about 0.3 V through elements limited to pA: about 30 ms; a one-sided bottom plate of
       ct turns that step into a differential error; the line feeding gm2's tail was not
       stated.
     - medium
     - ct as two antiparallel halves; m's common mode precharged while the nb lines are
       boosted; gm2's tail and any sinks on one line.
     - startup at every corner

The fifth plan as built
-----------------------

The fifth plan was built with the sizing its review recommended (R35: a share of 0.007 and a
sense time constant of about 1.5 s), and it failed the drift check at nominal: the tap's own dc
relaxes by 0.1 to 0.4 mV/ms after the detection bias has risen, and a servo that slow turns
that into a sine ramp through the whole window (doc/failures.md, third round). The loop was
then resized within the same architecture, the opposite way to R35: g about 2, a about 0.03,
ts in tens of ms, a crossing of 250 to 550 Hz with 55 degrees or more, the servo's 3 to 4.6
degrees of lead at 6 kHz booked against the chain's lag with a lag trim at R's midpoint in
place of the capacitor across R. The resizing was not put to a new review; the rows that
judge it are servo_dm and servo_cm (pm_servo), phase and function at every point (with the
drift check), the amplitude-step bench, startup, and the mismatch rows.

Review of the CSA's power-up reset
==================================

The reset for R44 was reviewed twice by simulation of its prototypes, before it was built;
doc/failures.md has the runs.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R44a
     - Boosted replica current raised the CSA's output common mode 135 to 450 mV; a late
       release left q/Cf on Cf; 1 ms ramps end the reset early.
     - high
     - Replica sink; reset ends inside longer boost; supply to rise within 1 ms
       (datasheet), the 1 ms ramp open at ss_cold.
     - startup, vg_csa_gap
