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
