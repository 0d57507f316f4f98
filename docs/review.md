# Review table

Each finding of the plan's design review and of its second reading, with the run or test that
covers it and where it stands. The figures come from `signoff run signoff/readout.toml` on the
commit named in the README's results section, unless a row names another run.

| finding | covered by | status |
|---|---|---|
| R1 integrator leak rectifies or saturates | phase (transient, 9 PVT points), phase_mm (20 seeds) | STATUS_R1 |
| R2 bootstrap gate leaves its source's compliance | hd3 at every corner; hd3 prints gate_headroom_csa_mv and gate_headroom_hpf_mv | STATUS_R2 |
| R3 standard-Vt pairs without headroom at ss_cold | every row at ss_cold; headroom table from a named run | STATUS_R3 |
| R4 top bench starts off the orbit | settle check in meas/top.tcl; tests top-decaying-offset, settled-decaying-offset, top-off-orbit | met: every measured cycle at the 9 PVT points passed the settle check |
| R5 tap judged against a fixed 2 V/pC | Cf simulated in the top and chain decks; function at ss_cold and ff_hot; test top-tap-corner-cf | STATUS_R5 |
| R6 integrator's R loads the tap | capacitive unity buffer ahead of R; gain_cf, gain_cf_mm, pm_buf rows | STATUS_R6 |
| R7 start-up takes half a second | boost in bias; startup at every corner | STATUS_R7 |
| R8 noise at 70 C with the pseudo-resistors | noise at every corner; contributions printed by the noise bench | STATUS_R8 |
| R9 phase budget and R's distributed capacitance | R in 8 res_high_po pieces; phase at 9 PVT points | STATUS_R9 |
| S1 sine dc moves the clock edges | delay_rise_mm, delay_fall_mm, sine_dc_mm (project rows, 20 seeds) | STATUS_S1 |
| S2 cm stability benches break the wrong loop | sense ports on the ota, probe between ota outputs and the feedback node, no crossing fails | met: pm_* cm_deg at every point |
| S3 leak cannot meet offset and phase together | servo in place of a leak; sine_dc_mm, phase_mm, phase | STATUS_S3 |
| S4 difference-pair CMFB loses control at full swing | capacitive-average CMFB; tap_cm_mm, tap_amp_mm (20 seeds) | STATUS_S4 |
