# Specification table

Rendered from `spec/spec.yaml` (the source). Loads, electrolyte model and corner set: `spec/spec.yaml`, `spec/corners.yaml`.

| block | parameter | brief's figure | limit min | limit max | unit | bench | views | corners | CI form (make test) | full form (make characterize) | revised |
|---|---|---|---|---|---|---|---|---|---|---|---|
| isfet_pixel | pixel_bias_current | 100 nA | 90 | 110 | nA | pixel_quiescent | schematic, extracted | ci, mc (MC: mean +/- 3 sigma, the edge farther from 100 nA) | schematic, extracted; tt_27C_3v3, ss_85C_3v0, ff_-40C_3v6, ff_85C_3v6; Monte Carlo 30 samples at tt_27C_3v3 | schematic, extracted; 45 corners; Monte Carlo 200 samples at tt_27C_3v3 | yes: The brief gives a nominal only. +/-10 % is the mirror's 3-sigma error budget at the mirror area of docs/sizing.md plus the supply/temperature spread of the cascode-less mirror; tighter needs a trimmed reference, not this block. |
| isfet_frontend | total_quiescent_current | 2 uA (pixel + buffer) |  | 2 | uA | frontend_quiescent | schematic, extracted | ci | schematic, extracted; tt_27C_3v3, ss_85C_3v0, ff_-40C_3v6, ff_85C_3v6 | schematic, extracted; 45 corners | no |
| isfet_pixel | gain_error | gain Cp/Cf within 3 % of design | -3 | 3 | % | pixel_gain | schematic, extracted | ci, mc (MC: mean +/- 3 sigma, the edge farther from 0) | schematic, extracted; tt_27C_3v3, ss_85C_3v0, ff_-40C_3v6, ff_85C_3v6; Monte Carlo 30 samples at tt_27C_3v3 | schematic, extracted; 45 corners; Monte Carlo 200 samples at tt_27C_3v3 | no |
| isfet_pixel | output_noise | 1 mVrms, 2 mHz - 3.5 Hz |  | 1 | mVrms | pixel_noise | schematic, extracted | ci | schematic, extracted; tt_27C_3v3, ss_85C_3v0, ff_-40C_3v6, ff_85C_3v6 | schematic, extracted; 45 corners | no |
| isfet_pixel | leakage_drift | 1 mV/s |  | 1 | mV/s | pixel_leakage | schematic, extracted | ci | schematic, extracted; tt_27C_3v3, ss_85C_3v0, ff_-40C_3v6, ff_85C_3v6 | schematic, extracted; 45 corners | no |
| isfet_pixel | leakage_drift_mc | 1 mV/s |  | 1 | mV/s | pixel_leakage | schematic, extracted | mc_drift (MC: max over the hold's <= 1 s windows of abs(mean) + 3 sigma (ddof=1) of the signed local slope) | schematic, extracted; Monte Carlo 30 samples at ff_85C_3v6, tt_85C_3v3 | schematic, extracted; Monte Carlo 200 samples at ff_85C_3v6, tt_85C_3v3 | no |
| isfet_pixel | leakage_drift_mc_60s | 1 mV/s |  | 1 | mV/s | pixel_leakage | schematic, extracted | mc_drift (MC: max over the hold's <= 1 s windows of abs(mean) + 3 sigma (ddof=1) of the signed local slope) | schematic, extracted; Monte Carlo 30 samples at ff_85C_3v6, tt_85C_3v3 | schematic, extracted; Monte Carlo 200 samples at ff_85C_3v6, tt_85C_3v3 | no |
| isfet_pixel | leakage_drift_mc_10min | 1 mV/s |  | 1 | mV/s | pixel_leakage | schematic, extracted | mc_lamp (MC: max over the hold's <= 1 s windows of abs(mean) + 3 sigma (ddof=1) of the signed local slope) | not held | schematic, extracted; Monte Carlo 200 samples at tt_65C_3v3, ff_65C_3v6 | no |
| classab_buffer | offset_3sigma | buffer 3-sigma offset 2 mV |  | 2 | mV | buffer_offset | schematic, extracted | mismatch (MC: abs(mean) + 3 sigma (ddof=1), worst of the input levels, per mismatch corner) | schematic, extracted; Monte Carlo 60 samples at fs_-40C_3v0, sf_85C_3v0 | schematic, extracted; Monte Carlo 200 samples at tt_-40C_3v3, ss_-40C_3v3, ff_-40C_3v3, sf_85C_3v3, fs_-40C_3v3, tt_-40C_3v0, tt_-40C_3v6, ss_-40C_3v0, ss_-40C_3v6, ff_-40C_3v0, ff_-40C_3v6, sf_85C_3v0, sf_85C_3v6, fs_-40C_3v0, fs_-40C_3v6 | no |
| classab_buffer | output_swing_low | output swing 0.2 V to 3.1 V |  | 0.2 | V | buffer_swing | schematic, extracted | ci | schematic, extracted; tt_27C_3v3, ss_85C_3v0, ff_-40C_3v6, ff_85C_3v6 | schematic, extracted; 45 corners | no |
| classab_buffer | output_swing_high | output swing 0.2 V to 3.1 V | 3.1 |  | V | buffer_swing | schematic, extracted | ci | schematic, extracted; tt_27C_3v3, ss_85C_3v0, ff_-40C_3v6, ff_85C_3v6 | schematic, extracted; 45 corners | no |
| isfet_pixel | pixel_width | pixel no larger than 60 x 70 um2 |  | 60 | um | signoff | layout | layout | layout; layout | as CI | no |
| isfet_pixel | pixel_height | pixel no larger than 60 x 70 um2 |  | 70 | um | signoff | layout | layout | layout; layout | as CI | no |
| isfet_pixel | area | pixel no larger than 60 x 70 um2 |  | 4200 | um2 | signoff | layout | layout | layout; layout | as CI | no |
| isfet_frontend | gain_error | gain Cp/Cf within 3 % of design | -3 | 3 | % | frontend_gain | schematic, extracted | ci | schematic, extracted; tt_27C_3v3, ss_85C_3v0, ff_-40C_3v6, ff_85C_3v6 | schematic, extracted; 45 corners | no |
| isfet_pixel | pixel_quiescent_current | (added: budget split of brief row 2: pixel share of the 2 uA) |  | 400 | nA | pixel_quiescent | schematic, extracted | ci | schematic, extracted; tt_27C_3v3, ss_85C_3v0, ff_-40C_3v6, ff_85C_3v6 | schematic, extracted; 45 corners | no |
| isfet_pixel | reset_phase_margin | (added: loop stability in reset (paper eq. 3-4)) | 45 |  | deg | pixel_stability | schematic, extracted | ci | schematic, extracted; tt_27C_3v3, ss_85C_3v0, ff_-40C_3v6, ff_85C_3v6 | schematic, extracted; 45 corners | no |
| isfet_pixel | sense_phase_margin | (added: loop stability in sense (paper eq. 3-4)) | 45 |  | deg | pixel_stability | schematic, extracted | ci | schematic, extracted; tt_27C_3v3, ss_85C_3v0, ff_-40C_3v6, ff_85C_3v6 | schematic, extracted; 45 corners | no |
| isfet_pixel | reset_settling_time | (added: phi1 must be long enough: 100 us reset window) |  | 100 | us | pixel_reset_track | schematic, extracted | ci | schematic, extracted; tt_27C_3v3, ss_85C_3v0, ff_-40C_3v6, ff_85C_3v6 | schematic, extracted; 45 corners | no |
| isfet_pixel | reset_level_difference | (added: paper Fig. 4: two pixels 20 mV apart reset to one level) |  | 1 | mV | pixel_reset_track | schematic, extracted | ci | schematic, extracted; tt_27C_3v3, ss_85C_3v0, ff_-40C_3v6, ff_85C_3v6 | schematic, extracted; 45 corners | no |
| isfet_pixel | reset_level_difference_3sigma | (added: two-pixel reset level with device mismatch) |  | 20 | mV | pixel_reset_track | schematic | mc (MC: 3 sigma) | schematic; Monte Carlo 30 samples at tt_27C_3v3 | schematic; Monte Carlo 200 samples at tt_27C_3v3 | no |
| isfet_pixel | tracking_error | (added: paper Fig. 4: both pixels track the same reaction) |  | 2 | mV | pixel_reset_track | schematic, extracted | ci | schematic, extracted; tt_27C_3v3, ss_85C_3v0, ff_-40C_3v6, ff_85C_3v6 | schematic, extracted; 45 corners | no |
| isfet_pixel | ph_sensitivity_error | (added: paper Table IV: pH steps at 42.1 mV/pH) | -3 | 3 | % | pixel_ph_step | schematic, extracted | ci, fs_85C_3v6, mc_tt_85C_3v3, mc_ss_85C_3v0, mc_ff_85C_3v6, mc_fs_85C_3v6, mc_sf_85C_3v0 (MC: mean +/- 3 sigma (ddof=1) over the Monte Carlo, the edge farther from 0) | schematic, extracted; 5 corners; Monte Carlo 30 samples at tt_85C_3v3, ss_85C_3v0 (issue 43, CI's time: the Monte Carlo at tt (the row's corner until issue 43) and ss, the extracted view's largest sensitivity and linearity over the five 85 C corners (CI form, 2026-12-20: -2.53 % and 1.28 mV at ss_mm 85 C 3.0 V; the schematic's at fs, -2.03 % and 1.83 mV, within 0.01 % and 0.04 mV of ss); ff, fs and sf at 85 C are make characterize's) | schematic, extracted; 45 corners; Monte Carlo 200 samples at tt_85C_3v3, ss_85C_3v0, ff_85C_3v6, fs_85C_3v6, sf_85C_3v0 | no |
| isfet_pixel | ph_linearity_error | (added: paper Fig. 12 calibration line) |  | 2 | mV | pixel_ph_step | schematic, extracted | ci, fs_85C_3v6, mc_tt_85C_3v3, mc_ss_85C_3v0, mc_ff_85C_3v6, mc_fs_85C_3v6, mc_sf_85C_3v0 (MC: mean + 3 sigma (ddof=1) over the Monte Carlo) | schematic, extracted; 5 corners; Monte Carlo 30 samples at tt_85C_3v3, ss_85C_3v0 (issue 43, CI's time: the Monte Carlo at tt (the row's corner until issue 43) and ss, the extracted view's largest sensitivity and linearity over the five 85 C corners (CI form, 2026-12-20: -2.53 % and 1.28 mV at ss_mm 85 C 3.0 V; the schematic's at fs, -2.03 % and 1.83 mV, within 0.01 % and 0.04 mV of ss); ff, fs and sf at 85 C are make characterize's) | schematic, extracted; 45 corners; Monte Carlo 200 samples at tt_85C_3v3, ss_85C_3v0, ff_85C_3v6, fs_85C_3v6, sf_85C_3v0 | no |
| isfet_pixel | ph_retention | (added: brief row 5 (1 mV/s) over one 5 s level of the Table IV staircase) |  | 5 | mV | pixel_ph_step | schematic, extracted | ci, fs_85C_3v6, mc_tt_85C_3v3, mc_ss_85C_3v0, mc_ff_85C_3v6, mc_fs_85C_3v6, mc_sf_85C_3v0 (MC: mean + 3 sigma (ddof=1) over the Monte Carlo of each sample's largest abs(change)) | schematic, extracted; 5 corners; Monte Carlo 30 samples at tt_85C_3v3, ss_85C_3v0 (issue 43, CI's time: the Monte Carlo at tt (the row's corner until issue 43) and ss, the extracted view's largest sensitivity and linearity over the five 85 C corners (CI form, 2026-12-20: -2.53 % and 1.28 mV at ss_mm 85 C 3.0 V; the schematic's at fs, -2.03 % and 1.83 mV, within 0.01 % and 0.04 mV of ss); ff, fs and sf at 85 C are make characterize's) | schematic, extracted; 45 corners; Monte Carlo 200 samples at tt_85C_3v3, ss_85C_3v0, ff_85C_3v6, fs_85C_3v6, sf_85C_3v0 | no |
| isfet_pixel | powerup_drift_mc | 1 mV/s |  | 1 | mV/s | pixel_powerup | schematic, extracted | mc_drift (MC: max over the hold's <= 1 s windows of abs(mean) + 3 sigma (ddof=1) of the signed local slope) | schematic, extracted; Monte Carlo 30 samples at ff_85C_3v6 (issue 43, CI's time: the drift corner of both views' larger figure (CI form, 2026-12-20); tt_mm 85 C 3.3 V is make characterize's) | schematic, extracted; Monte Carlo 200 samples at ff_85C_3v6, tt_85C_3v3 | no |
| isfet_pixel | reset_after_hold_drift_mc | 1 mV/s |  | 1 | mV/s | pixel_powerup | schematic, extracted | mc_drift (MC: max over the hold's <= 1 s windows of abs(mean) + 3 sigma (ddof=1) of the signed local slope) | schematic, extracted; Monte Carlo 30 samples at ff_85C_3v6 (issue 43, CI's time: the drift corner of both views' larger figure (CI form, 2026-12-20); tt_mm 85 C 3.3 V is make characterize's) | schematic, extracted; Monte Carlo 200 samples at ff_85C_3v6, tt_85C_3v3 | no |
| isfet_pixel | powerup_drift_mc_datasheet_reset | 1 mV/s |  | 1 | mV/s | pixel_powerup | schematic, extracted | mc_drift (MC: max over the hold's <= 1 s windows of abs(mean) + 3 sigma (ddof=1) of the signed local slope) | schematic, extracted; Monte Carlo 30 samples at tt_85C_3v3 (issue 43, CI's time: the drift corner of both views' larger figure (CI form, 2026-12-20: 0.282 / 0.194 mV/s against 0.272 / 0.188 at ff_mm 85 C 3.6 V); ff_mm 85 C is make characterize's) | schematic, extracted; Monte Carlo 200 samples at ff_85C_3v6, tt_85C_3v3 | no |
| isfet_pixel | reset_after_hold_drift_mc_datasheet_reset | 1 mV/s |  | 1 | mV/s | pixel_powerup | schematic, extracted | mc_drift (MC: max over the hold's <= 1 s windows of abs(mean) + 3 sigma (ddof=1) of the signed local slope) | schematic, extracted; Monte Carlo 30 samples at tt_85C_3v3 (issue 43, CI's time: the drift corner of both views' larger figure (CI form, 2026-12-20: 0.282 / 0.194 mV/s against 0.272 / 0.188 at ff_mm 85 C 3.6 V); ff_mm 85 C is make characterize's) | schematic, extracted; Monte Carlo 200 samples at ff_85C_3v6, tt_85C_3v3 | no |
| isfet_pixel | hold_endpoint_drift_mc | 1 mV/s |  | 1 | mV/s | pixel_hold_endpoint | schematic, extracted | mc_tt_85C_3v3, mc_ss_85C_3v0, mc_ff_85C_3v6, mc_fs_85C_3v6, mc_sf_85C_3v0 (MC: abs(mean) + 3 sigma (ddof=1) of the samples' end-point slopes) | schematic, extracted; Monte Carlo 30 samples at tt_85C_3v3, ss_85C_3v0, ff_85C_3v6, fs_85C_3v6, sf_85C_3v0 | schematic, extracted; Monte Carlo 200 samples at tt_85C_3v3, ss_85C_3v0, ff_85C_3v6, fs_85C_3v6, sf_85C_3v0 | no |
| isfet_pixel | hold_loop_phase_margin | (added: loop stability in hold: the guard buffer and the Cs multiplier (issue 43)) | 45 |  | deg | pixel_hold_loop | schematic, extracted | ci | schematic, extracted; tt_27C_3v3, ss_85C_3v0, ff_-40C_3v6, ff_85C_3v6 | schematic, extracted; 45 corners | no |
| classab_buffer | buffer_quiescent_current | (added: budget split of brief row 2: buffer share) |  | 1.5 | uA | buffer_quiescent | schematic, extracted | ci | schematic, extracted; tt_27C_3v3, ss_85C_3v0, ff_-40C_3v6, ff_85C_3v6 | schematic, extracted; 45 corners | no |
| classab_buffer | phase_margin_min_load | (added: stability at the lightest load) | 45 |  | deg | buffer_loopgain | schematic, extracted | ci, sf_85C_3v0, fs_-40C_3v6, sf_-40C_3v0, ff_85C_3v0 | schematic, extracted; 8 corners | schematic, extracted; 45 corners | no |
| classab_buffer | phase_margin_max_load | (added: stability at the heaviest load) | 45 |  | deg | buffer_loopgain | schematic, extracted | ci, sf_85C_3v0, fs_-40C_3v6, sf_-40C_3v0, ff_85C_3v0 | schematic, extracted; 8 corners | schematic, extracted; 45 corners | no |
| classab_buffer | gain_margin_max_load | (added: stability at the heaviest load) | 10 |  | dB | buffer_loopgain | schematic, extracted | ci, sf_85C_3v0, fs_-40C_3v6, sf_-40C_3v0, ff_85C_3v0 | schematic, extracted; 8 corners | schematic, extracted; 45 corners | no |
| classab_buffer | gain_margin_min_load | (added: stability at the lightest load (issue 18)) | 10 |  | dB | buffer_loopgain | schematic, extracted | ci, sf_85C_3v0, fs_-40C_3v6, sf_-40C_3v0, ff_85C_3v0 | schematic, extracted; 8 corners | schematic, extracted; 45 corners | no |
| classab_buffer | unity_gain_frequency | (added: settles a multiplexed 8-pixel column in time) | 10 |  | kHz | buffer_loopgain | schematic, extracted | ci, sf_85C_3v0, fs_-40C_3v6, sf_-40C_3v0, ff_85C_3v0 | schematic, extracted; 8 corners | schematic, extracted; 45 corners | no |
| classab_buffer | settling_time | (added: 8-pixel column scanned at 100 frames/s leaves 1.25 ms a pixel) |  | 500 | us | buffer_step | schematic, extracted | ci | schematic, extracted; tt_27C_3v3, ss_85C_3v0, ff_-40C_3v6, ff_85C_3v6 | schematic, extracted; 45 corners | no |
| classab_buffer | overshoot | (added: clean step response) |  | 15 | % | buffer_step | schematic, extracted | ci, sf_85C_3v0, fs_-40C_3v6 | schematic, extracted; 6 corners | schematic, extracted; 45 corners | no |
| classab_buffer | overshoot_max_load | (added: clean step response at the heaviest load (column + pad)) |  | 15 | % | buffer_step | schematic, extracted | ci, sf_85C_3v0, fs_-40C_3v6 | schematic, extracted; 6 corners | schematic, extracted; 45 corners | no |
| classab_buffer | peak_source_current | (added: class-AB: source many times the quiescent current) | 10 |  | uA | buffer_step | schematic, extracted | ci | schematic, extracted; tt_27C_3v3, ss_85C_3v0, ff_-40C_3v6, ff_85C_3v6 | schematic, extracted; 45 corners | no |
| classab_buffer | peak_sink_current | (added: class-AB: sink many times the quiescent current) | 10 |  | uA | buffer_step | schematic, extracted | ci | schematic, extracted; tt_27C_3v3, ss_85C_3v0, ff_-40C_3v6, ff_85C_3v6 | schematic, extracted; 45 corners | no |
| classab_buffer | thd | (added: paper Table V: dynamic range at 1 % THD) |  | 1 | % | buffer_swing | schematic, extracted | ci | schematic, extracted; tt_27C_3v3, ss_85C_3v0, ff_-40C_3v6, ff_85C_3v6 | schematic, extracted; 45 corners | no |
| isfet_pixel | drc_magic | (added: sign-off: Magic drc(full)) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| isfet_pixel | drc_klayout | (added: sign-off: KLayout sky130A_mr.drc feol beol offgrid floating_met) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| isfet_pixel | lvs | (added: sign-off: netgen LVS) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| isfet_pixel | antenna | (added: sign-off: Magic antennacheck) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| isfet_pixel | guard_ring | (added: sign-off: our ring check) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| isfet_pixel | drc_pin_label | (added: sign-off: kit pin_label_purposes_overlapping_drawing.rb.drc) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| isfet_pixel | drc_zeroarea | (added: sign-off: kit zeroarea.rb.drc) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| classab_buffer | drc_magic | (added: sign-off: Magic drc(full)) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| classab_buffer | drc_klayout | (added: sign-off: KLayout sky130A_mr.drc feol beol offgrid floating_met) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| classab_buffer | lvs | (added: sign-off: netgen LVS) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| classab_buffer | antenna | (added: sign-off: Magic antennacheck) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| classab_buffer | guard_ring | (added: sign-off: our ring check) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| classab_buffer | drc_pin_label | (added: sign-off: kit pin_label_purposes_overlapping_drawing.rb.drc) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| classab_buffer | drc_zeroarea | (added: sign-off: kit zeroarea.rb.drc) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| classab_buffer | area | (added: column-level buffer; a 60 um column pitch x 400 um) |  | 2.4e+04 | um2 | signoff | layout | layout | layout; layout | as CI | no |
| isfet_frontend | ph_sensitivity_error | (added: paper Table IV: pH steps at 42.1 mV/pH, end to end at the buffer output) | -3 | 3 | % | frontend_ph_step | schematic, extracted | ci | schematic, extracted; tt_27C_3v3, ss_85C_3v0, ff_-40C_3v6, ff_85C_3v6 | schematic, extracted; 45 corners | no |
| isfet_frontend | ph_linearity_error | (added: paper Fig. 12 calibration line, end to end at the buffer output) |  | 2 | mV | frontend_ph_step | schematic, extracted | ci | schematic, extracted; tt_27C_3v3, ss_85C_3v0, ff_-40C_3v6, ff_85C_3v6 | schematic, extracted; 45 corners | no |
| isfet_frontend | cf_gain_error | (added: the share of brief row 3 (gain within 3 %) that the drawn + parasitic Cf causes) | -3 | 3 | % | frontend_cf | schematic, extracted | tt_27C_3v3 | schematic, extracted; tt_27C_3v3 | as CI | no |
| isfet_frontend | drc_magic | (added: sign-off: Magic drc(full)) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| isfet_frontend | drc_klayout | (added: sign-off: KLayout sky130A_mr.drc feol beol offgrid floating_met) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| isfet_frontend | lvs | (added: sign-off: netgen LVS against the front-end netlist (pixel + buffer subcircuits)) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| isfet_frontend | antenna | (added: sign-off: Magic antennacheck) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| isfet_frontend | guard_ring | (added: sign-off: our ring check) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| isfet_frontend | drc_pin_label | (added: sign-off: kit pin_label_purposes_overlapping_drawing.rb.drc) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| isfet_frontend | drc_zeroarea | (added: sign-off: kit zeroarea.rb.drc) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| isfet_frontend | area | (added: no brief figure (-): the pixel's 4200 um2 + the buffer's 24000 um2 budgets + the join) |  | 3e+04 | um2 | signoff | layout | layout | layout; layout | as CI | no |
| isfet_frontend | frontend_width | (added: no brief figure (-): a column of 60 um pixels; the buffer sits at the column foot) |  | 135 | um | signoff | layout | layout | layout; layout | as CI | no |
| isfet_frontend | frontend_height | (added: no brief figure (-): pixel height budget + buffer height at the area row) |  | 331 | um | signoff | layout | layout | layout; layout | as CI | no |
| isfet_column | drc_magic | (added: sign-off: Magic drc(full)) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| isfet_column | drc_klayout | (added: sign-off: KLayout sky130A_mr.drc feol beol offgrid floating_met) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| isfet_column | lvs | (added: sign-off: netgen LVS against the column netlist (8 pixel + buffer subcircuits, decoder, switches)) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| isfet_column | antenna | (added: sign-off: Magic antennacheck) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| isfet_column | guard_ring | (added: sign-off: our ring check) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| isfet_column | drc_pin_label | (added: sign-off: kit pin_label_purposes_overlapping_drawing.rb.drc) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| isfet_column | drc_zeroarea | (added: sign-off: kit zeroarea.rb.drc) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| isfet_column | area | (added: issue 11: the column at the pixel pitch over the buffer's width) |  | 8.165e+04 | um2 | signoff | layout | layout | layout; layout | as CI | no |
| isfet_column | scan_read_error | (added: issue 11: every row read within 1 mV of its settled output inside its slot) |  | 1 | mV | column_scan | schematic, extracted | ci | schematic, extracted; tt_27C_3v3, ss_85C_3v0 (issue 42, CI's time: typical (the planted column faults' corner) and slow-hot-low; the 45 corners on both views are make characterize's, recorded, each row's largest figures spread over fs, sf, tt and ff corners none of which CI holds whole) | schematic, extracted; 45 corners | no |
| isfet_column | scan_step_error | (added: issue 11: the eight pH steps recovered within 3 % of 42.1 mV/pH x Cp/Cf) | -3 | 3 | % | column_scan | schematic, extracted | ci | schematic, extracted; tt_27C_3v3, ss_85C_3v0 (issue 42, CI's time: typical (the planted column faults' corner) and slow-hot-low; the 45 corners on both views are make characterize's, recorded, each row's largest figures spread over fs, sf, tt and ff corners none of which CI holds whole) | schematic, extracted; 45 corners | no |
| isfet_column | crosstalk | (added: issue 11: a 2 pH step on one pixel seen on its neighbours' readings) |  | 0.5 | mV | column_scan | schematic, extracted | ci | schematic, extracted; tt_27C_3v3, ss_85C_3v0 (issue 42, CI's time: typical (the planted column faults' corner) and slow-hot-low; the 45 corners on both views are make characterize's, recorded, each row's largest figures spread over fs, sf, tt and ff corners none of which CI holds whole) | schematic, extracted; 45 corners | no |
| isfet_column | unselected_drift | (added: issue 11: unselected pixels' hold with the scan running, the single pixel's limit (brief row 5)) |  | 1 | mV/s | column_hold | schematic, extracted | ci | schematic, extracted; ss_85C_3v0 (issue 42, CI's time: the corner of the extracted view's largest figure in the full form (spec/characterization.yaml: 0.0161 mV/s at ss_85C_3v0, hot, where the junctions leak ~1000x more than at 27 C); the schematic's largest there is 0.0061 at fs_27C_3v6 against 0.0039 at ss_85C_3v0, both under 1 % of the 1 mV/s limit; the 45 corners on both views are make characterize's (its misses at -40 C are on the unmet list)) | schematic, extracted; 45 corners | no |
| isfet_column | unselected_drift_mc | (added: issue 30: brief row 5 (1 mV/s) for every unselected row of the column with mismatch, the statistic of isfet_pixel leakage_drift_mc) |  | 1 | mV/s | column_hold_mc | schematic, extracted | mc_drift (MC: max over the rows' 1 s windows of abs(mean) + 3 sigma (ddof=1) of the signed local slope of every pixel) | schematic; Monte Carlo 30 samples at ff_85C_3v6 (issue 42, CI's time: the drift corner of the schematic's larger figure in the full form (200 samples, spec/characterization.yaml: ff_mm 85 C 0.198 against tt_mm 85 C 0.196 mV/s); both corners on both views are make characterize's, recorded (the extracted view's misses on the unmet list)) | schematic, extracted; Monte Carlo 200 samples at ff_85C_3v6, tt_85C_3v3 | no |
| isfet_column | clock_coupling_excess | (added: issue 30: the column adds no reset-clock coupling to a pixel's nets) |  | 0 | fF | column_coupling | extracted | layout | extracted; layout | as CI | no |
| isfet_column | row_switch_injection | (added: issue 11: the row switches' charge injection on a held pixel) |  | 1 | mV | column_scan | schematic, extracted | ci | schematic, extracted; tt_27C_3v3, ss_85C_3v0 (issue 42, CI's time: typical (the planted column faults' corner) and slow-hot-low; the 45 corners on both views are make characterize's, recorded, each row's largest figures spread over fs, sf, tt and ff corners none of which CI holds whole) | schematic, extracted; 45 corners | no |
| isfet_column | select_overlap_time | (added: issue 11: no two rows fight on the column) |  | 0.01 | us | column_scan | schematic, extracted | ci | schematic, extracted; tt_27C_3v3, ss_85C_3v0 (issue 42, CI's time: typical (the planted column faults' corner) and slow-hot-low; the 45 corners on both views are make characterize's, recorded, each row's largest figures spread over fs, sf, tt and ff corners none of which CI holds whole) | schematic, extracted; 45 corners | no |
| isfet_column | pixels_quiescent_current | (added: issue 11: column quiescent current, pixel share) |  | 3.2 | uA | column_scan | schematic, extracted | ci | schematic, extracted; tt_27C_3v3, ss_85C_3v0 (issue 42, CI's time: typical (the planted column faults' corner) and slow-hot-low; the 45 corners on both views are make characterize's, recorded, each row's largest figures spread over fs, sf, tt and ff corners none of which CI holds whole) | schematic, extracted; 45 corners | no |
| isfet_column | decoder_quiescent_current | (added: issue 11: column quiescent current, decoder share) |  | 0.1 | uA | column_scan | schematic, extracted | ci | schematic, extracted; tt_27C_3v3, ss_85C_3v0 (issue 42, CI's time: typical (the planted column faults' corner) and slow-hot-low; the 45 corners on both views are make characterize's, recorded, each row's largest figures spread over fs, sf, tt and ff corners none of which CI holds whole) | schematic, extracted; 45 corners | no |
| isfet_column | buffer_quiescent_current | (added: issue 11: column quiescent current, buffer share) |  | 1.5 | uA | column_scan | schematic, extracted | ci | schematic, extracted; tt_27C_3v3, ss_85C_3v0 (issue 42, CI's time: typical (the planted column faults' corner) and slow-hot-low; the 45 corners on both views are make characterize's, recorded, each row's largest figures spread over fs, sf, tt and ff corners none of which CI holds whole) | schematic, extracted; 45 corners | no |
| isfet_column | total_quiescent_current | (added: issue 11: column quiescent current, the three shares' budgets) |  | 4.8 | uA | column_scan | schematic, extracted | ci | schematic, extracted; tt_27C_3v3, ss_85C_3v0 (issue 42, CI's time: typical (the planted column faults' corner) and slow-hot-low; the 45 corners on both views are make characterize's, recorded, each row's largest figures spread over fs, sf, tt and ff corners none of which CI holds whole) | schematic, extracted; 45 corners | no |
| isfet_column | powerup_rows_selected | (added: issue 11: power-up into a known state) | 1 | 1 | count | column_powerup | schematic, extracted | ci | schematic, extracted; tt_27C_3v3, ss_85C_3v0, ff_-40C_3v6, ff_85C_3v6 | schematic, extracted; 45 corners | no |
| isfet_column | powerup_overlap | (added: issue 11: no two rows fight on the column during power-up) |  | 1 | count | column_powerup | schematic, extracted | ci | schematic, extracted; tt_27C_3v3, ss_85C_3v0, ff_-40C_3v6, ff_85C_3v6 | schematic, extracted; 45 corners | no |
| isfet_refpixel | drc_magic | (added: sign-off: Magic drc(full)) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| isfet_refpixel | drc_klayout | (added: sign-off: KLayout sky130A_mr.drc feol beol offgrid floating_met) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| isfet_refpixel | lvs | (added: sign-off: netgen LVS) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| isfet_refpixel | antenna | (added: sign-off: Magic antennacheck) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| isfet_refpixel | guard_ring | (added: sign-off: our ring check) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| isfet_refpixel | drc_pin_label | (added: sign-off: kit pin_label_purposes_overlapping_drawing.rb.drc) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| isfet_refpixel | drc_zeroarea | (added: sign-off: kit zeroarea.rb.drc) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| isfet_refpixel | pixel_width | (added: brief row 8 (pixel no larger than 60 x 70 um2) held for the reference pixel, which sits in the same array pitch) |  | 60 | um | signoff | layout | layout | layout; layout | as CI | no |
| isfet_refpixel | pixel_height | (added: brief row 8 (pixel no larger than 60 x 70 um2) held for the reference pixel) |  | 70 | um | signoff | layout | layout | layout; layout | as CI | no |
| isfet_refpixel | area | (added: brief row 8 (60 x 70 um2) held for the reference pixel) |  | 4200 | um2 | signoff | layout | layout | layout; layout | as CI | no |
| isfet_diff | ph_sensitivity_error | (added: issue 10: the differential output keeps the pixel's pH slope (paper Table IV, 42.1 mV/pH x Cp/Cf)) | -3 | 3 | % | diff_ph | schematic, extracted | ci | schematic, extracted; tt_27C_3v3, ss_85C_3v0, ff_-40C_3v6, ff_85C_3v6 | schematic, extracted; 45 corners | no |
| isfet_diff | re_tone_rejection | (added: issue 10: a disturbance on the shared reference electrode (paper Section IV-B's 100 mVpp 100 Hz tone) must cancel in the difference, >= 40 dB) | 40 |  | dB | diff_ac | schematic, extracted | ci | schematic, extracted; tt_27C_3v3, ss_85C_3v0, ff_-40C_3v6, ff_85C_3v6 | schematic, extracted; 45 corners | no |
| isfet_diff | re_tone_rejection_mc | (added: issue 10: the electrode-tone rejection with device mismatch (MC 3 sigma), held to the same 40 dB) | 40 |  | dB | diff_ac | schematic | mc (MC: -20 log10(abs(mean) + 3 sigma) of the relative gain mismatch) | schematic; Monte Carlo 30 samples at tt_27C_3v3 | schematic; Monte Carlo 200 samples at tt_27C_3v3 | no |
| isfet_diff | psrr_100hz | (added: issue 10: supply rejection of the differential output; 100 mVpp ripple must leave <= 1 mVpp in out - out_ref (the brief's 1 mVrms noise floor), so >= 40 dB) | 40 |  | dB | diff_ac | schematic, extracted | ci | schematic, extracted; tt_27C_3v3, ss_85C_3v0, ff_-40C_3v6, ff_85C_3v6 | schematic, extracted; 45 corners | no |
| isfet_diff | psrr_10khz | (added: issue 10: supply rejection of the differential output at 10 kHz (switching-regulator ripple), same 1 mVpp budget, >= 40 dB) | 40 |  | dB | diff_ac | schematic, extracted | ci | schematic, extracted; tt_27C_3v3, ss_85C_3v0, ff_-40C_3v6, ff_85C_3v6 | schematic, extracted; 45 corners | no |
| isfet_diff | psrr_100hz_mc | (added: issue 10: supply rejection of the difference with device mismatch at 100 Hz (in the read-out's reach: 100 mVpp must leave <= 1 mVpp, the brief's 1 mVrms floor), >= 40 dB) | 40 |  | dB | diff_ac | schematic | mc (MC: -20 log10(3 x rms)) | schematic; Monte Carlo 30 samples at tt_27C_3v3 | schematic; Monte Carlo 200 samples at tt_27C_3v3 | no |
| isfet_diff | psrr_10khz_mc | (added: issue 10: supply rejection of the difference with mismatch at 10 kHz (switching-regulator ripple), the same 1 mVpp budget as psrr_10khz, >= 40 dB. Issue 16: this row held 0 dB (an off-chip anti-alias filter was assumed to take the rest) while its own text said the 40 dB was not met with mismatch (~17 dB by hand analysis: ~2.5 x 3 x 1.9 % buffer transfer mismatch); a limit that lets a miss pass is an eased limit, so the row holds 40 dB and the miss is on the unmet list) | 40 |  | dB | diff_ac | schematic | mc (MC: -20 log10(3 x rms)) | schematic; Monte Carlo 30 samples at tt_27C_3v3 | schematic; Monte Carlo 200 samples at tt_27C_3v3 | no |
| isfet_diff | temperature_coefficient | (added: issue 10: differential temperature compensation as Development of new conditioning circuit for ISFET sensor (Section C, Table 3: 13 uV/C)) |  | 13 | uV/C | diff_tc | schematic, extracted | tt_27C_3v3, ss_85C_3v0, ff_85C_3v6 | schematic, extracted; tt_27C_3v3, ss_85C_3v0, ff_85C_3v6 | as CI | no |
| isfet_diff | temperature_coefficient_mc | (added: issue 10: the temperature coefficient with mismatch; 3 sigma x 38 C (a 27 -> 65 C isothermal-amplification heating) <= 2 mV, twice the brief's 1 mVrms noise floor (0.04 pH)) |  | 50 | uV/C | diff_tc | schematic, extracted | mc (MC: abs(mean) + 3 sigma of the signed differential slope) | schematic, extracted; Monte Carlo 30 samples at tt_27C_3v3 | schematic, extracted; Monte Carlo 200 samples at tt_27C_3v3 | no |
| isfet_diff | leakage_drift_mc | (added: issue 10: brief row 5 (1 mV/s) for the differential output with mismatch, the statistic of isfet_pixel leakage_drift_mc) |  | 1 | mV/s | diff_drift | schematic, extracted | mc_drift (MC: max over the hold's <= 1 s windows of abs(mean) + 3 sigma (ddof=1) of the signed differential local slope) | schematic, extracted; Monte Carlo 30 samples at tt_85C_3v3 (issue 42, CI's time: the drift corner of both views' largest figure in the full form (200 pairs, spec/characterization.yaml: tt_mm 85 C 0.306 / 0.249 mV/s schematic / extracted against ff_mm 85 C 0.297 / 0.236); both corners on both views are make characterize's, recorded) | schematic, extracted; Monte Carlo 200 samples at ff_85C_3v6, tt_85C_3v3 | no |
| isfet_diff | total_quiescent_current | (added: issue 10: two pixel + buffer paths; the brief's 2 uA (row 2) is for one pixel and its buffer, so the read-out's budget is 2 x 2 uA) |  | 4 | uA | diff_ac | schematic, extracted | ci | schematic, extracted; tt_27C_3v3, ss_85C_3v0, ff_-40C_3v6, ff_85C_3v6 | schematic, extracted; 45 corners | no |
| isfet_diff | drc_magic | (added: sign-off: Magic drc(full)) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| isfet_diff | drc_klayout | (added: sign-off: KLayout sky130A_mr.drc feol beol offgrid floating_met) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| isfet_diff | lvs | (added: sign-off: netgen LVS against the read-out netlist (pixel, reference pixel, two buffers)) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| isfet_diff | antenna | (added: sign-off: Magic antennacheck) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| isfet_diff | guard_ring | (added: sign-off: our ring check) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| isfet_diff | drc_pin_label | (added: sign-off: kit pin_label_purposes_overlapping_drawing.rb.drc) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| isfet_diff | drc_zeroarea | (added: sign-off: kit zeroarea.rb.drc) |  | 0 | count | signoff | layout | layout | layout; layout | as CI | no |
| isfet_diff | area | (added: no brief figure (-): the read-out is two isfet_frontend cells side by side; the row guards what the pair adds) |  | 7.5e+04 | um2 | signoff | layout | layout | layout; layout | as CI | no |
