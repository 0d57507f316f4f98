# Review table

Each finding of the plan's design review, of its second reading and of the review of the first
cut, with the run or test that covers it and where it stands. Each row names the run its
figures come from; doc/results.md holds the last sign-off run, row by row.

| finding | covered by | status |
|---|---|---|
| R1 integrator leak rectifies or saturates | phase (transient, 9 PVT points), phase_mm (20 seeds) | met at 9 PVT points: phase 88.9 to 91.8 deg (signoff run, commit d14be96); phase_mm open: 18 of 20 seeds refused by the drift check, seeds 7 and 11 give 90.74 and 90.21 deg (same run); the servo that replaced the leak is R10 to R13 |
| R2 bootstrap gate leaves its source's compliance | hd3 at every corner; hd3 prints gate_headroom_csa_mv and gate_headroom_hpf_mv | met: hd3 -90.8 to -71.0 dBc over the corners, the CSA extracted (signoff run, commit d14be96); the gate headroom figures are printed by the hd3 bench |
| R3 standard-Vt pairs without headroom at ss_cold | every row at ss_cold; headroom table from a named run | every row met at ss_cold at 0, 27 and 70 C; the headroom table is doc/headroom.md (make headroom, ss_cold, schematic): every OTA device keeps 63 mV or more of Vds - Vdsat at the full-scale crest and trough, the least on the follower's fold current sources (xtopp, xtopn) |
| R4 top bench starts off the orbit | settle check in meas/top.tcl; tests top-decaying-offset, settled-decaying-offset, top-off-orbit | met: every measured cycle at the 9 PVT points passed the settle check (signoff run, commit d14be96) |
| R5 tap judged against a fixed 2 V/pC | Cf simulated in the top and chain decks; function at ss_cold and ff_hot; test top-tap-corner-cf | met: function 20 of 20 cycles at ss_cold and ff_hot, each judged against its corner's Cf (signoff run, commit d14be96) |
| R6 integrator's R loads the tap | capacitive unity buffer ahead of R; gain_cf, gain_cf_mm, pm_buf rows | met (signoff run, commit d14be96): gain_cf -1.36 to -0.75 %, gain_cf_mm -0.95 to -0.76 %, pm_buf_dm 57.7 deg or more |
| R7 start-up takes half a second | boost in bias; startup at every corner; boost_width at every corner | met: startup 1.41 to 1.58 ms, boost_width 1.03 to 1.34 ms (signoff run, commit d14be96); the 10.8 to 12.6 ms of the run of 9e69f5a came from a bench resonator whose orbit decayed under 4 us steps (doc/failures.md); the planted fault boost_timer_open is caught by boost_width |
| R8 noise at 70 C with the pseudo-resistors | noise at every corner; contributions printed by the noise bench | met: 100.4 to 114.4 nV/rtHz over the corners, the CSA extracted (signoff run, commit d14be96; stretch 80 missed) |
| R9 phase budget and R's distributed capacitance | R in 8 res_high_po pieces; phase at 9 PVT points | met: phase 88.9 to 91.8 deg at 9 PVT points (signoff run, commit d14be96) |
| S1 sine dc moves the clock edges | delay_rise_mm, delay_fall_mm, sine_dc_mm (project rows, 20 seeds) | open: 18 of 20 seeds refused by the drift check, the sine's dc still settling in the window (R12, R13; signoff/pending); without mismatch the edges are -0.22 to 0.27 us from the crossings at 9 PVT points (signoff run, commit d14be96) |
| S2 cm stability benches break the wrong loop | sense ports on the ota, probe between ota outputs and the feedback node, no crossing fails | met: pm_* cm_deg 65.7 deg or more at every point (signoff run, commit d14be96) |
| S3 leak cannot meet offset and phase together | servo in place of a leak; sine_dc_mm, phase_mm, phase | partly met: no dc gain from offset and phase met at 9 PVT points, but under mismatch the servo's settling fails the drift check (R12) |
| S4 difference-pair CMFB loses control at full swing | capacitive-average CMFB; tap_cm_mm, tap_amp_mm (20 seeds) | met without mismatch at every point (function 20 of 20, signoff run, commit d14be96); under mismatch tap_cm_mm and tap_amp_mm give no value on 18 of 20 seeds (the sine's drift check, R13), seeds 7 and 11 give 4.7 and 17.6 mV peak to peak and -0.80 and -0.79 % |
| R10 main function under mismatch unjudged | function_mm (project row, top.cycles_ok at 20 seeds) | open: function_mm in signoff/pending (18 of 20 seeds refused by the drift check, seeds 7 and 11 give 19 and 0 cycles, signoff run on commit d14be96); without mismatch 20 of 20 cycles at every point (same run) |
| R11 servo loop with little margin, unmeasured | pm_servo (servo_dm, servo_cm at every corner and 0, 27, 70 C); ampstep bench (ampstep_phase, ampstep_sine_mean, ampstep_size at every corner) | met at every corner and temperature (signoff run, commit d14be96): servo_dm 61.8 to 73.0 deg, servo_cm -56.8 to -54.2 dB; ampstep_phase 91.0 to 92.1 deg, ampstep_sine_mean 7.8 to 12.5 mV; under mismatch the servo takes tens of ms to absorb the swing's onset (R12, R13) |
| R12 servo's sense rectifies the swing | sine_dc_mm, delay_rise_mm, delay_fall_mm, duty_mm, function_mm (20 seeds); make settle | open: the sense keeps two halves on the swing (the fifth plan's stated limit); under mismatch the sine's dc is still settling in the measured window (-28.4 to +24.0 mV in the last cycle of make seeds on 0260732), and seed 5 reaches 2.4 to 3.2 mV only after 20 ms (doc/settle.md); see signoff/pending |
| R13 transient figures from a drifting window | meas/top.tcl refuses a window whose cycle mean moves by more than 2 mV (tests/top.test, top-drifting-window); `make settle` (doc/settle.md) | met as a check: every point without mismatch passes it and 18 of the 20 seeds at tt are refused (signoff run, commit d14be96); the 80 ms run of seed 5, the farthest from zero at the end of the 5.8 ms record, is doc/settle.md (simulated on the tree of 0260732): its sine's dc goes -13.7 mV at 10 ms, then 2.4 to 3.2 mV from 20 to 80 ms, so the refusals are a settling error (doc/failures.md) |
| R14 stability benches with stand-in loads | pm_buf and pm_int load the sine with the comparator; pm_hpf fed by the CSA; every pm bench biased by the bias block; pm_csa simulates the drawn CSA through its break ports; meas/loop.tcl takes the worst of all unity crossings (tests/loop.test) | met at every corner and temperature (signoff run, commit d14be96): pm_int_dm 56.4 deg at ff_hot, 0 C (worst), pm_buf_dm 57.7, pm_csa_dm 92.4 (the extracted CSA), pm_hpf_dm 95.3, every cm margin 65.7 or more |
| R15 comparator capacitors not buildable as simulated | native nfet_03v3_nvt capacitors with the body on vss, in inversion over the swing at ss_cold; blk_comp and top rows at every corner | met (signoff run, commit d14be96): the top rows at every point, and blk_comp's own rows at every corner |
| R16 comparator's high-pass a peak clamp | blk_comp cases hd2p, hd2m, ramp_up, ramp_down, step_up, step_down, small as rows comp_*_{rise,fall,duty} at every corner | met at every corner without mismatch; under mismatch (10 seeds, outside CI) ramp_up and step_up move an edge by up to 1.19 us, recorded in doc/failures.md |
| R17 measurements pass broken records | tests/top.test, tests/startup.test, tests/wave.test (doubled edge, tap phase against q, stopped clock, tap far from 2q/Cf, nan and inf, tap_err_pct, sine_dc_mv, tap_cm_pp_mv, missing column, post failure exit, off-grid crossing) | met: each case has its tcltest, and make tcltest passes |
| R18 mismatch at the low-supply crossings | `make crossings` (doc/crossings.md) | open: every block bench passes at the four crossings; the top bench without mismatch passes at ff, 1.62 V, 70 C and is refused by the drift check at ss, 1.62 V, 0 C (5.62 mV); with mismatch every seed is refused at both (signoff/pending: crossings) |
| S5 HPF's pseudo-resistors drift the tap's dc | top under mismatch (the drift check); the 80 ms settle run (doc/settle.md) | open: the tap's dc moves by up to several mV over the window under mismatch and by 0.1 to 0.4 mV/ms at nominal (doc/failures.md, third round); on seed 5 it rises from 8.5 to 67.2 mV over 80 ms, still 0.6 mV/ms at the end (doc/settle.md) |

The servo's plan reviews (R19 to R38) are tabled with their coverage in doc/design_review.rst.
