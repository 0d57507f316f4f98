# Failures: OTA common mode and gain (round 2)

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
