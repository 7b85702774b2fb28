# Specification table

Rendered from `spec/spec.yaml` (the source). Loads, electrolyte model and corner set: `spec/spec.yaml`, `spec/corners.yaml`.

| block | parameter | brief's figure | limit min | limit max | unit | bench | views | corners | revised |
|---|---|---|---|---|---|---|---|---|---|
| isfet_pixel | pixel_bias_current | 100 nA | 90 | 110 | nA | pixel_quiescent | schematic, extracted | ci, mc (MC: mean +/- 3 sigma, the edge farther from 100 nA) | yes: The brief gives a nominal only. +/-10 % is the mirror's 3-sigma error budget at the mirror area of docs/sizing.md plus the supply/temperature spread of the cascode-less mirror; tighter needs a trimmed reference, not this block. |
| isfet_frontend | total_quiescent_current | 2 uA (pixel + buffer) |  | 2 | uA | frontend_quiescent | schematic, extracted | ci | no |
| isfet_pixel | gain_error | gain Cp/Cf within 3 % of design | -3 | 3 | % | pixel_gain | schematic, extracted | ci, mc (MC: mean +/- 3 sigma, the edge farther from 0) | no |
| isfet_pixel | output_noise | 1 mVrms, 2 mHz - 3.5 Hz |  | 1 | mVrms | pixel_noise | schematic, extracted | ci | no |
| isfet_pixel | leakage_drift | 1 mV/s |  | 1 | mV/s | pixel_leakage | schematic, extracted | ci | no |
| isfet_pixel | leakage_drift_mc | 1 mV/s |  | 1 | mV/s | pixel_leakage | schematic, extracted | mc_drift (MC: abs(mean) + 3 sigma of the signed drift) | no |
| classab_buffer | offset_3sigma | buffer 3-sigma offset 2 mV |  | 2 | mV | buffer_offset | schematic, extracted | mismatch | no |
| classab_buffer | output_swing_low | output swing 0.2 V to 3.1 V |  | 0.2 | V | buffer_swing | schematic, extracted | ci | no |
| classab_buffer | output_swing_high | output swing 0.2 V to 3.1 V | 3.1 |  | V | buffer_swing | schematic, extracted | ci | no |
| isfet_pixel | pixel_width | pixel no larger than 60 x 70 um2 |  | 60 | um | signoff | layout | layout | no |
| isfet_pixel | pixel_height | pixel no larger than 60 x 70 um2 |  | 70 | um | signoff | layout | layout | no |
| isfet_pixel | area | pixel no larger than 60 x 70 um2 |  | 4200 | um2 | signoff | layout | layout | no |
| isfet_frontend | gain_error | gain Cp/Cf within 3 % of design | -3 | 3 | % | frontend_gain | schematic, extracted | ci | no |
| isfet_pixel | pixel_quiescent_current | (added: budget split of brief row 2: pixel share of the 2 uA) |  | 400 | nA | pixel_quiescent | schematic, extracted | ci | no |
| isfet_pixel | reset_phase_margin | (added: loop stability in reset (paper eq. 3-4)) | 45 |  | deg | pixel_stability | schematic, extracted | ci | no |
| isfet_pixel | sense_phase_margin | (added: loop stability in sense (paper eq. 3-4)) | 45 |  | deg | pixel_stability | schematic, extracted | ci | no |
| isfet_pixel | reset_settling_time | (added: phi1 must be long enough: 100 us reset window) |  | 100 | us | pixel_reset_track | schematic, extracted | ci | no |
| isfet_pixel | reset_level_difference | (added: paper Fig. 4: two pixels 20 mV apart reset to one level) |  | 1 | mV | pixel_reset_track | schematic, extracted | ci | no |
| isfet_pixel | reset_level_difference_3sigma | (added: two-pixel reset level with device mismatch) |  | 20 | mV | pixel_reset_track | schematic | mc (MC: 3 sigma) | no |
| isfet_pixel | tracking_error | (added: paper Fig. 4: both pixels track the same reaction) |  | 2 | mV | pixel_reset_track | schematic, extracted | ci | no |
| isfet_pixel | ph_sensitivity_error | (added: paper Table IV: pH steps at 42.1 mV/pH) | -3 | 3 | % | pixel_ph_step | schematic, extracted | ci | no |
| isfet_pixel | ph_linearity_error | (added: paper Fig. 12 calibration line) |  | 2 | mV | pixel_ph_step | schematic, extracted | ci | no |
| isfet_pixel | ph_retention | (added: brief row 5 (1 mV/s) over one 5 s level of the Table IV staircase) |  | 5 | mV | pixel_ph_step | schematic, extracted | ci | no |
| classab_buffer | buffer_quiescent_current | (added: budget split of brief row 2: buffer share) |  | 1.5 | uA | buffer_quiescent | schematic, extracted | ci | no |
| classab_buffer | phase_margin_min_load | (added: stability at the lightest load) | 45 |  | deg | buffer_loopgain | schematic, extracted | ci, sf_85C_3v0, fs_-40C_3v6 | no |
| classab_buffer | phase_margin_max_load | (added: stability at the heaviest load) | 45 |  | deg | buffer_loopgain | schematic, extracted | ci, sf_85C_3v0, fs_-40C_3v6 | no |
| classab_buffer | gain_margin_max_load | (added: stability at the heaviest load) | 10 |  | dB | buffer_loopgain | schematic, extracted | ci, sf_85C_3v0, fs_-40C_3v6 | no |
| classab_buffer | unity_gain_frequency | (added: settles a multiplexed 8-pixel column in time) | 10 |  | kHz | buffer_loopgain | schematic, extracted | ci, sf_85C_3v0, fs_-40C_3v6 | no |
| classab_buffer | settling_time | (added: 8-pixel column scanned at 100 frames/s leaves 1.25 ms a pixel) |  | 500 | us | buffer_step | schematic, extracted | ci | no |
| classab_buffer | overshoot | (added: clean step response) |  | 15 | % | buffer_step | schematic, extracted | ci, sf_85C_3v0, fs_-40C_3v6 | no |
| classab_buffer | overshoot_max_load | (added: clean step response at the heaviest load (column + pad)) |  | 15 | % | buffer_step | schematic, extracted | ci, sf_85C_3v0, fs_-40C_3v6 | no |
| classab_buffer | peak_source_current | (added: class-AB: source many times the quiescent current) | 10 |  | uA | buffer_step | schematic, extracted | ci | no |
| classab_buffer | peak_sink_current | (added: class-AB: sink many times the quiescent current) | 10 |  | uA | buffer_step | schematic, extracted | ci | no |
| classab_buffer | thd | (added: paper Table V: dynamic range at 1 % THD) |  | 1 | % | buffer_swing | schematic, extracted | ci | no |
| isfet_pixel | drc_magic | (added: sign-off: Magic drc(full)) |  | 0 | count | signoff | layout | layout | no |
| isfet_pixel | drc_klayout | (added: sign-off: KLayout sky130A_mr.drc feol beol offgrid floating_met) |  | 0 | count | signoff | layout | layout | no |
| isfet_pixel | lvs | (added: sign-off: netgen LVS) |  | 0 | count | signoff | layout | layout | no |
| isfet_pixel | antenna | (added: sign-off: Magic antennacheck) |  | 0 | count | signoff | layout | layout | no |
| isfet_pixel | guard_ring | (added: sign-off: our ring check) |  | 0 | count | signoff | layout | layout | no |
| isfet_pixel | drc_pin_label | (added: sign-off: kit pin_label_purposes_overlapping_drawing.rb.drc) |  | 0 | count | signoff | layout | layout | no |
| isfet_pixel | drc_zeroarea | (added: sign-off: kit zeroarea.rb.drc) |  | 0 | count | signoff | layout | layout | no |
| classab_buffer | drc_magic | (added: sign-off: Magic drc(full)) |  | 0 | count | signoff | layout | layout | no |
| classab_buffer | drc_klayout | (added: sign-off: KLayout sky130A_mr.drc feol beol offgrid floating_met) |  | 0 | count | signoff | layout | layout | no |
| classab_buffer | lvs | (added: sign-off: netgen LVS) |  | 0 | count | signoff | layout | layout | no |
| classab_buffer | antenna | (added: sign-off: Magic antennacheck) |  | 0 | count | signoff | layout | layout | no |
| classab_buffer | guard_ring | (added: sign-off: our ring check) |  | 0 | count | signoff | layout | layout | no |
| classab_buffer | drc_pin_label | (added: sign-off: kit pin_label_purposes_overlapping_drawing.rb.drc) |  | 0 | count | signoff | layout | layout | no |
| classab_buffer | drc_zeroarea | (added: sign-off: kit zeroarea.rb.drc) |  | 0 | count | signoff | layout | layout | no |
| classab_buffer | area | (added: column-level buffer; a 60 um column pitch x 400 um) |  | 2.4e+04 | um2 | signoff | layout | layout | no |
| isfet_frontend | ph_sensitivity_error | (added: paper Table IV: pH steps at 42.1 mV/pH, end to end at the buffer output) | -3 | 3 | % | frontend_ph_step | schematic, extracted | ci | no |
| isfet_frontend | ph_linearity_error | (added: paper Fig. 12 calibration line, end to end at the buffer output) |  | 2 | mV | frontend_ph_step | schematic, extracted | ci | no |
| isfet_frontend | cf_gain_error | (added: the share of brief row 3 (gain within 3 %) that the drawn + parasitic Cf causes) | -3 | 3 | % | frontend_cf | schematic, extracted | tt_27C_3v3 | no |
| isfet_frontend | drc_magic | (added: sign-off: Magic drc(full)) |  | 0 | count | signoff | layout | layout | no |
| isfet_frontend | drc_klayout | (added: sign-off: KLayout sky130A_mr.drc feol beol offgrid floating_met) |  | 0 | count | signoff | layout | layout | no |
| isfet_frontend | lvs | (added: sign-off: netgen LVS against the front-end netlist (pixel + buffer subcircuits)) |  | 0 | count | signoff | layout | layout | no |
| isfet_frontend | antenna | (added: sign-off: Magic antennacheck) |  | 0 | count | signoff | layout | layout | no |
| isfet_frontend | guard_ring | (added: sign-off: our ring check) |  | 0 | count | signoff | layout | layout | no |
| isfet_frontend | drc_pin_label | (added: sign-off: kit pin_label_purposes_overlapping_drawing.rb.drc) |  | 0 | count | signoff | layout | layout | no |
| isfet_frontend | drc_zeroarea | (added: sign-off: kit zeroarea.rb.drc) |  | 0 | count | signoff | layout | layout | no |
| isfet_frontend | area | (added: no brief figure (-): the pixel's 4200 um2 + the buffer's 24000 um2 budgets + the join) |  | 3e+04 | um2 | signoff | layout | layout | no |
| isfet_frontend | frontend_width | (added: no brief figure (-): a column of 60 um pixels; the buffer sits at the column foot) |  | 135 | um | signoff | layout | layout | no |
| isfet_frontend | frontend_height | (added: no brief figure (-): pixel height budget + buffer height at the area row) |  | 260 | um | signoff | layout | layout | no |
