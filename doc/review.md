# Review table

Each finding of the plan's design review, of its second reading and of the review of the first
cut, with the run or test that covers it and where it stands. Each row names the run its
figures come from; doc/results.md holds the last sign-off run, row by row.

| finding | covered by | status |
|---|---|---|
| R1 integrator leak rectifies or saturates | phase (transient, 9 PVT points), phase_mm (20 seeds) | met at 9 PVT points: phase 89.0 to 91.8 deg (signoff run, commit 0561e62); phase_mm open: 17 of 20 seeds refused by the drift check, seeds 4, 17 and 20 give 90.21, 91.08 and 90.42 deg (same run); the servo that replaced the leak is R10 to R13 |
| R2 bootstrap gate leaves its source's compliance | hd3 at every corner; hd3 prints gate_headroom_csa_mv and gate_headroom_hpf_mv | met: hd3 -91.3 to -71.1 dBc over the corners, the CSA extracted (signoff run, commit 0561e62); the gate headroom figures are printed by the hd3 bench |
| R3 standard-Vt pairs without headroom at ss_cold | every row at ss_cold; headroom table from a named run | every row met at ss_cold at 0, 27 and 70 C; the headroom table is doc/headroom.md (make headroom, ss_cold, schematic): every OTA device keeps 63 mV or more of Vds - Vdsat at the full-scale crest and trough, the least on the follower's fold current sources (xtopp, xtopn) (make headroom on commit 0561e62) |
| R4 top bench starts off the orbit | settle check in meas/top.tcl; tests top-decaying-offset, settled-decaying-offset, top-off-orbit | met: every measured cycle at the 9 PVT points passed the settle check (signoff run, commit 0561e62) |
| R5 tap judged against a fixed 2 V/pC | Cf simulated in the top and chain decks; function at ss_cold and ff_hot; test top-tap-corner-cf | met: function 20 of 20 cycles at ss_cold and ff_hot, each judged against its corner's Cf (signoff run, commit 0561e62) |
| R6 integrator's R loads the tap | capacitive unity buffer ahead of R; gain_cf, gain_cf_mm, pm_buf rows | met (signoff run, commit 0561e62): gain_cf -1.41 to -0.80 %, gain_cf_mm -0.99 to -0.86 %, pm_buf_dm 57.8 deg or more |
| R7 start-up takes half a second | boost in bias; startup at every corner; boost_width at every corner | met: startup 2.42 to 5.76 ms, boost_width 2.05 to 2.69 ms (signoff run, commit 0561e62); the 10.8 to 12.6 ms of the run of 9e69f5a came from a bench resonator whose orbit decayed under 4 us steps (doc/failures.md); the planted fault boost_timer_open is caught by boost_width |
| R8 noise at 70 C with the pseudo-resistors | noise at every corner; contributions printed by the noise bench | met: 90.9 to 114.2 nV/rtHz over the corners at 0, 27 and 70 C, the worst at ss, 1.62 V, 70 C, the CSA extracted (signoff run, commit 0561e62; stretch 80 missed) |
| R9 phase budget and R's distributed capacitance | R in 8 res_high_po pieces; phase at 9 PVT points | met: phase 89.0 to 91.8 deg at 9 PVT points (signoff run, commit 0561e62) |
| S1 sine dc moves the clock edges | delay_rise_mm, delay_fall_mm, sine_dc_mm (project rows, 20 seeds) | open: 17 of 20 seeds refused by the drift check, the sine's dc still settling in the window (R12, R13; signoff/pending), and the three seeds read (4, 17, 20) put their falling edges 0.39, 0.65 and 0.12 us from the crossings, seed 17's sine's dc at -12.3 mV (signoff run, commit 0561e62); without mismatch the edges are within 0.35 us of the crossings at 9 PVT points (signoff run, commit 0561e62) |
| S2 cm stability benches break the wrong loop | sense ports on the ota, probe between ota outputs and the feedback node, no crossing fails | met: pm_* cm_deg 65.4 deg or more at every point (signoff run, commit 0561e62) |
| S3 leak cannot meet offset and phase together | servo in place of a leak; sine_dc_mm, phase_mm, phase | partly met: no dc gain from offset and phase met at 9 PVT points, but under mismatch the servo's settling fails the drift check (R12) |
| S4 difference-pair CMFB loses control at full swing | capacitive-average CMFB; tap_cm_mm, tap_amp_mm (20 seeds) | met without mismatch at every point (function 20 of 20, signoff run, commit 0561e62); under mismatch tap_cm_mm and tap_amp_mm give no value on 17 of 20 seeds (the sine's drift check, R13), seeds 4, 17 and 20 give 4.0, 14.2 and 9.6 mV peak to peak and -0.82, -0.84 and -0.78 % (same run) |
| R10 main function under mismatch unjudged | function_mm (project row, top.cycles_ok at 20 seeds) | open: function_mm in signoff/pending (17 of 20 seeds refused by the drift check, seeds 4, 17 and 20 give 0, 0 and 20 cycles, signoff run on commit 0561e62); without mismatch 20 of 20 cycles at every point (same run) |
| R11 servo loop with little margin, unmeasured | pm_servo (servo_dm, servo_cm at every corner and 0, 27, 70 C); ampstep bench (ampstep_phase, ampstep_sine_mean, ampstep_size at every corner) | met at every corner and temperature (signoff run, commit 0561e62): servo_dm 62.0 to 72.6 deg, servo_cm -57.2 to -54.4 dB; ampstep_phase 91.0 to 92.2 deg, ampstep_sine_mean 7.4 to 12.2 mV; under mismatch the servo takes tens of ms to absorb the swing's onset (R12, R13) |
| R12 servo's sense rectifies the swing | sine_dc_mm, delay_rise_mm, delay_fall_mm, duty_mm, function_mm (20 seeds); make settle | open: the sense keeps two halves on the swing (the fifth plan's stated limit); under mismatch the sine's dc is still settling in the measured window (-35.6 to +30.7 mV over the last cycle of the 20 records of the signoff run on commit 0561e62), and seed 5's falls from 9.8 mV at 10 ms to 5.5 mV at 80 ms (doc/settle.md); see signoff/pending |
| R13 transient figures from a drifting window | meas/top.tcl refuses a window whose cycle mean moves by more than 2 mV (tests/top.test, top-drifting-window); `make settle` (doc/settle.md) | met as a check: every point without mismatch passes it and 17 of the 20 seeds at tt are refused (signoff run, commit 0561e62); the 80 ms run of seed 5, whose sine's mean moves by 5.69 mV in that run's window (seed 7's the most, 21.42 mV), is doc/settle.md (make settle on commit 0561e62): its sine's dc is 9.8 mV at 10 ms and falls slowly to 5.5 mV at 80 ms, so the refusals are a slow settling (doc/failures.md) |
| R14 stability benches with stand-in loads | pm_buf and pm_int load the sine with the comparator; pm_hpf fed by the CSA; every pm bench biased by the bias block; pm_csa simulates the drawn CSA through its break ports; meas/loop.tcl takes the worst of all unity crossings (tests/loop.test) | met at every corner and temperature (signoff run, commit 0561e62): pm_int_dm 56.4 deg at ff_hot, 0 C (worst), pm_buf_dm 57.8, pm_csa_dm 90.7 (the extracted CSA), pm_hpf_dm 95.2, every cm margin 65.4 or more |
| R15 comparator capacitors not buildable as simulated | native nfet_03v3_nvt capacitors with the body on vss, in inversion over the swing at ss_cold; blk_comp and top rows at every corner | met (signoff run, commit 0561e62): the top rows at every point, and blk_comp's own rows at every corner |
| R16 comparator's high-pass a peak clamp | blk_comp cases hd2p, hd2m, ramp_up, ramp_down, step_up, step_down, small as rows comp_*_{rise,fall,duty} at every corner | met at every corner without mismatch; under mismatch (10 seeds, outside CI) ramp_up and step_up move an edge by up to 1.19 us, recorded in doc/failures.md |
| R17 measurements pass broken records | tests/top.test, tests/startup.test, tests/wave.test (doubled edge, tap phase against q, stopped clock, tap far from 2q/Cf, nan and inf, tap_err_pct, sine_dc_mv, tap_cm_pp_mv, missing column, post failure exit, off-grid crossing) | met: each case has its tcltest, and make tcltest passes |
| R18 mismatch at the low-supply crossings | `make crossings` (doc/crossings.md) | open: every block bench passes at the four crossings; the top bench without mismatch passes at ff, 1.62 V, 70 C and is refused by the drift check at ss, 1.62 V, 0 C (4.35 mV); with mismatch every seed is refused at both (make crossings on commit 0561e62; signoff/pending: crossings) |
| S5 HPF's pseudo-resistors drift the tap's dc | top under mismatch (the drift check); the 80 ms settle run (doc/settle.md) | open: the tap's dc moves by up to several mV over the window under mismatch and by 0.1 to 0.4 mV/ms at nominal (doc/failures.md, third round); on seed 5 it moves from -6.8 to -43.6 mV over 80 ms, still 0.3 mV/ms at the end (make settle on commit 0561e62, doc/settle.md) |

| R19 to R23 the second servo plan's gigaohm element chains (floating wells, gate ladder, power-up, lvt elements, well leakage) | the plan that replaced it | withdrawn: no gigaohm element chain sits across the swing in the built servo (circuits/integ.spice); the rows that judge the built servo are those of R35 to R38 |
| R24 gm2's g short of its design value | pm_servo (servo_dm, servo_cm); the model bench's fitted servo_g | met: servo_dm 62.0 to 72.6 deg over the corners and temperatures (signoff run, commit 0561e62); the model bench fits g = gm2 R of 2.00, 2.20 and 1.72 at tt, ss_cold and ff_hot (same run) |
| R25 dc budget with g below unity | function_mm, sine_dc_mm | open: in signoff/pending (17 of 20 seeds refused by the drift check, signoff run on commit 0561e62) |
| R26 settling poles miscomputed | make settle | recorded: doc/settle.md, seed 5 over 80 ms at tt (make settle on commit 0561e62): the sine's dc falls from 9.8 mV at 10 ms to 5.5 mV at 80 ms |
| R27 the follower's bleed across its Cf | phase at every point; the model bench's fitted gain_buf | met as a phase: phase 89.0 to 91.8 deg at the 9 PVT points (signoff run, commit 0561e62); the buffer's gain at 6 kHz, fitted by the model bench from its own ports, is 0.966 at tt, booked in R C (same run); blk_integ is not run in the sign-off, as no row uses it |
| R28 servo's common-mode loop without a crossing | servo_cm (pm_servo) | met: -57.2 to -54.4 dB over the corners and temperatures (signoff run, commit 0561e62) |
| R29 the notch plan's residual at y | the third plan | withdrawn with the third plan (no notch in the built servo) |
| R30 lvt pseudo-resistors too low at ff, 70 C | servo_dm at ff_hot, 70 C | met: the servo's elements are standard-threshold; servo_dm 62.0 to 72.6 deg (signoff run, commit 0561e62) |
| R31 the servo during the start-up boost | startup at every corner | met: startup 2.42 to 5.76 ms (signoff run, commit 0561e62) |
| R32 dc budget at the corners | function_mm, duty_mm, sine_dc_mm | open: in signoff/pending (signoff run on commit 0561e62) |
| R33 a copy of the 107 fF across Ry | the third plan | withdrawn with the third plan |
| R34 gm2's and its sinks' noise at the virtual grounds | the jitter estimate (make jitter, doc/jitter.md) | recorded as an estimate: the integrator with gm2 gives 366 uV of the 446 uV rms at the comparator's first stage at tt; the estimate is 15.9 to 22.6 ns rms per edge at full scale and 159 to 226 ns at 10 % of full scale over the three corners (make jitter on commit 0561e62, doc/jitter.md) |
| R35 the servo's time constants against the detection bias's rise | top at every point (the drift check), pm_servo | met without mismatch: every point passes the drift check and function 20 of 20 (signoff run, commit 0561e62), with the servo resized the other way (doc/design_review.rst, the fifth plan as built); open under mismatch (R12, R13) |
| R36 the elements' well tie | top, pm_servo | met: each half's well on its own outer end; top and servo rows at every point (signoff run, commit 0561e62) |
| R37 the servo's lead at 6 kHz moves with g | phase at every point | met: phase 89.0 to 91.8 deg (signoff run, commit 0561e62); the model bench fits the servo's share g a of 0.070, 0.079 and 0.059 at tt, ss_cold and ff_hot (same run) |
| R38 m's common mode at power-up | startup at every corner | met: startup 2.42 to 5.76 ms (signoff run, commit 0561e62) |
| R39 an edge-sampled servo sees the comparator's high-pass | a transient margin run at every corner | not built: the peak-sampled servo of the plan is not in the circuit; the built servo is continuous (pm_servo) |
| R40 the phase without the servo's 6 kHz lead | phase at 9 PVT points, phase_mm | met with the continuous servo: phase 89.0 to 91.8 deg (signoff run, commit 0561e62); phase_mm pending; the sampled servo is not built |
| R41 an edge-sampled servo puts the comparator's offset on the sine | sine_dc_mm, function_mm | not built (R39); both rows pending (signoff/pending) |
| R42 the tap's settled dc under mismatch | a run long enough to see it settle | open: seed 5's tap dc is -43.6 mV at 80 ms, still moving 0.3 mV/ms (make settle on commit 0561e62); the HPF's dc path of the plan is not built |
| R43 sampling pulses would double the top run's CPU | one top run's CPU before and after; CI's sum | not built: no sampling pulses; CI's sum on commit ed346ca is 102.2 CPU minutes |
| R44 the CSA's virtual grounds at power-up | reset across Cf; startup bench saves them; vg_csa_gap | CSA met at tt, ss_cold (2.0, 2.1 mV), open at ff_hot (23.7 mV, leakage); HPF not reset (signoff/pending: vg_hpf); signoff run, commit 0561e62 |
| R45 the sine overruns the integrator at the low-supply crossing with rc low | the crossing runs, nominal and 20 seeds; headroom at rc low | open: C is not resized; at ss, 1.62 V, 0 C, rc low the nominal window is refused (4.35 mV, make crossings on commit 0561e62); no headroom table at rc low (signoff/pending: crossings) |
| R46 the jitter estimate uses the operating point's high-pass corner | doc/jitter.md and the datasheet | open: both quote the estimate with that corner (15.9 to 22.6 ns) and doc/jitter.md the one without it (27.7 to 30.3 ns) (make jitter on commit 0561e62); the running circuit's conductance is not used |
| R47 model_gain compares the model with its own fit's run | project rows on figures the fit did not use | open: no such row yet |
| R48 the HD3 sweep's three points | make hd3sweep; hd3_model | open: three points, the model 15.6 and 17.8 dB off at 50 and 150 % (make hd3sweep on commit 0561e62; signoff/pending: hd3_model); the floor run is not made |

The servo's plan reviews (R19 to R38) are tabled in full, with each failing case, in doc/design_review.rst.
