# Review table

Each finding of the plan's design review and of its second reading, with the run or test that
covers it and where it stands. The figures come from `signoff run signoff/readout.toml` on the
commit named in the README's results section, unless a row names another run.

| finding | covered by | status |
|---|---|---|
| R1 integrator leak rectifies or saturates | phase (transient, 9 PVT points), phase_mm (20 seeds) | met at 9 PVT points (88.4 to 89.2 deg) and under mismatch (phase_mm 88.7 to 89.2 deg); the servo that replaced the leak still lets the sine's dc drift under mismatch (S1) |
| R2 bootstrap gate leaves its source's compliance | hd3 at every corner; hd3 prints gate_headroom_csa_mv and gate_headroom_hpf_mv | met: hd3 -90.8 to -72.2 dBc over the corners; the gate headroom figures are printed by the hd3 bench |
| R3 standard-Vt pairs without headroom at ss_cold | every row at ss_cold; headroom table from a named run | every row met at ss_cold at 0, 27 and 70 C; the headroom table is pending (headroom_table) |
| R4 top bench starts off the orbit | settle check in meas/top.tcl; tests top-decaying-offset, settled-decaying-offset, top-off-orbit | met: every measured cycle at the 9 PVT points passed the settle check |
| R5 tap judged against a fixed 2 V/pC | Cf simulated in the top and chain decks; function at ss_cold and ff_hot; test top-tap-corner-cf | met: function 20 of 20 cycles at ss_cold and ff_hot, each judged against its corner's Cf |
| R6 integrator's R loads the tap | capacitive unity buffer ahead of R; gain_cf, gain_cf_mm, pm_buf rows | met: gain_cf -1.03 to -0.49 %, gain_cf_mm -0.69 to -0.49 %, pm_buf 62.6 deg or more |
| R7 start-up takes half a second | boost in bias; startup at every corner | met: startup 9.4 to 12.3 ms; the planted fault that disables the boost is pending (faults) |
| R8 noise at 70 C with the pseudo-resistors | noise at every corner; contributions printed by the noise bench | met: 98.4 to 112.8 nV/rtHz over the corners (stretch 80 missed) |
| R9 phase budget and R's distributed capacitance | R in 8 res_high_po pieces; phase at 9 PVT points | met: phase 88.4 to 89.2 deg at 9 PVT points |
| S1 sine dc moves the clock edges | delay_rise_mm, delay_fall_mm, sine_dc_mm (project rows, 20 seeds) | open: sine dc -151.8 to +42.3 mV over 20 seeds, 6 and 9 seeds miss the edge limits, and one seed moves duty_mm; listed in signoff/pending |
| S2 cm stability benches break the wrong loop | sense ports on the ota, probe between ota outputs and the feedback node, no crossing fails | met: pm_* cm_deg at every point |
| S3 leak cannot meet offset and phase together | servo in place of a leak; sine_dc_mm, phase_mm, phase | partly met: no dc gain from offset, but the servo's sense rectifies at full swing (S1) |
| S4 difference-pair CMFB loses control at full swing | capacitive-average CMFB; tap_cm_mm, tap_amp_mm (20 seeds) | met: tap common mode 1.4 to 28.5 mV peak to peak and tap amplitude -0.65 to -0.37 % over 20 seeds |
