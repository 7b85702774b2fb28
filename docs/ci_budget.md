# Where CI's time goes

Run: taskset -c 0,1 bash .ci/run on a fresh clone of 7d9d9ec, 2026-12-18, 2 cores (CI=true, empty HOME); not alone: leftover processes of an aborted CI run on cores 2,3 for its first 31 min, a 4-core CI run on cores 4-7 from +48 min; 87.8 min wall, 173.3 CPU-min. Written by `python -m axtrode.budget` from that run's log and build folder; the README's cost table quotes it.

## Streams (`[make test +MM:SS]` lines)

| at | what ended |
|---|---|
| 0:00 | on 2 core(s): layout -> sign-off -> extracted benches; beside: unit tests, schematic benches, planted faults |
| 8:35 | layout done |
| 18:46 | signoff done |
| 39:31 | unit tests done |
| 82:25 | pex-benches done |
| 82:52 | planted faults done |
| 87:14 | schematic benches done |
| 87:16 | end |

make test: PASSED. ngspice: 313 decks of the flow and faults (349.2 min wall, summed over parallel runs), 43 of the unit tests (20.0 min); 133.7 CPU-min in all.

## Benches (wall of each bench, its decks run in parallel)

| bench | view | records | unmeasured | wall s |
|---|---|---|---|---|
| column_hold_mc | schematic | 2 | 0 | 1861.6 |
| column_hold | extracted | 4 | 0 | 1046.1 |
| buffer_offset | schematic | 5 | 0 | 977.3 |
| column_hold | schematic | 4 | 0 | 882.4 |
| buffer_offset | extracted | 5 | 0 | 784.1 |
| column_scan | schematic | 36 | 0 | 519.9 |
| column_scan | extracted | 36 | 0 | 343.6 |
| buffer_loopgain | extracted | 40 | 0 | 297.9 |
| buffer_step | schematic | 30 | 0 | 254.5 |
| diff_drift | extracted | 2 | 0 | 246.6 |
| buffer_loopgain | schematic | 40 | 0 | 209.6 |
| column_powerup | schematic | 8 | 0 | 190.9 |
| pixel_leakage | extracted | 6 | 0 | 175.5 |
| buffer_step | extracted | 30 | 0 | 172.4 |
| column_powerup | extracted | 8 | 0 | 162.0 |
| diff_tc | extracted | 4 | 0 | 126.7 |
| pixel_ph_step | extracted | 18 | 0 | 110.0 |
| diff_ph | extracted | 4 | 0 | 66.2 |
| diff_ac | extracted | 16 | 0 | 63.2 |
| frontend_ph_step | extracted | 8 | 0 | 60.7 |
| buffer_swing | schematic | 12 | 0 | 54.4 |
| diff_ac | schematic | 19 | 0 | 54.2 |
| diff_drift | schematic | 2 | 0 | 50.6 |
| buffer_swing | extracted | 12 | 0 | 45.5 |
| diff_tc | schematic | 4 | 0 | 41.2 |
| pixel_ph_step | schematic | 18 | 0 | 40.7 |
| frontend_gain | extracted | 4 | 0 | 27.2 |
| pixel_reset_track | extracted | 13 | 0 | 20.5 |
| buffer_quiescent | schematic | 4 | 0 | 18.6 |
| pixel_quiescent | extracted | 9 | 0 | 14.9 |
| diff_ph | schematic | 4 | 0 | 14.7 |
| buffer_quiescent | extracted | 4 | 0 | 14.4 |
| frontend_quiescent | extracted | 4 | 0 | 14.3 |
| frontend_ph_step | schematic | 8 | 0 | 11.7 |
| pixel_gain | extracted | 5 | 0 | 11.3 |
| pixel_reset_track | schematic | 13 | 0 | 9.5 |
| pixel_leakage | schematic | 6 | 0 | 7.8 |
| pixel_quiescent | schematic | 9 | 0 | 7.6 |
| pixel_stability | extracted | 8 | 0 | 7.0 |
| frontend_gain | schematic | 4 | 0 | 6.6 |
| pixel_gain | schematic | 5 | 0 | 6.1 |
| pixel_noise | extracted | 4 | 0 | 5.5 |
| frontend_quiescent | schematic | 4 | 0 | 4.7 |
| pixel_stability | schematic | 8 | 0 | 3.6 |
| pixel_noise | schematic | 4 | 0 | 3.1 |
| frontend_cf | extracted | 1 | 0 | 1.8 |
| frontend_cf | schematic | 1 | 0 | 1.4 |
| column_hold_mc | extracted | 0 | 0 | 0.2 |
| column_coupling | extracted | 1 | 0 | 0.1 |
| info_buffer_user | extracted | 0 | 0 | 0.0 |
| info_pixel_waves | extracted | 0 | 0 | 0.0 |
| info_buffer_user | schematic | 0 | 0 | 0.0 |
| info_pixel_waves | schematic | 0 | 0 | 0.0 |

## Planted faults

| fault | check | verdict | wall s |
|---|---|---|---|
| classab_buffer_output_nfet_missized | LVS property check (netgen) | CAUGHT | 403 |
| buffer_output_nfet_w_div4 | buffer loop gain vs spec | CAUGHT | 403 |
| isfet_frontend_guard_ring_removed | guard-ring check (axtrode.signoff.ringcheck) | CAUGHT | 394 |
| buffer_output_nfet_w_div10 | buffer loop gain vs spec | CAUGHT | 327 |
| pixel_offset_cancel_off | pixel_leakage leakage_drift_mc (Monte Carlo) | CAUGHT | 316 |
| isfet_pixel_guard_ring_removed | guard-ring check (axtrode.signoff.ringcheck) | CAUGHT | 294 |
| isfet_frontend_device_missized | LVS property check (netgen) | CAUGHT | 281 |
| isfet_frontend_spacing_cut | DRC (Magic drc(full) and KLayout sky130A_mr.drc) | CAUGHT | 257 |
| buffer_output_pfet_w_div10 | buffer steps vs spec (peak_source_current) | CAUGHT | 254 |
| isfet_pixel_device_missized | LVS property check (netgen) | CAUGHT | 243 |
| buffer_output_pfet_w_div4 | buffer steps vs spec (peak_source_current) | CAUGHT | 235 |
| column_select_couples_to_fg | column_scan row_switch_injection | CAUGHT | 178 |
| column_row_switch_open | column_scan scan_read_error + scan_step_error | CAUGHT | 151 |
| isfet_pixel_spacing_cut | DRC (Magic drc(full) and KLayout sky130A_mr.drc) | CAUGHT | 136 |
| isfet_column_line_short | LVS (netgen, strict parse) | CAUGHT | 84 |
| isfet_frontend_net_short | LVS (netgen, strict parse) | CAUGHT | 82 |
| frontend_iso_gate_on_vdd | frontend_ph_step ph_sensitivity_error at tt_27C_3v3 | CAUGHT | 74 |
| layout_spacing_cut | DRC (Magic drc(full) and KLayout sky130A_mr.drc) | CAUGHT | 71 |
| column_two_rows_selected | column_powerup powerup_rows_selected | CAUGHT | 70 |
| diff_ref_cf_missized | diff_ac re_tone_rejection | CAUGHT | 55 |
| isfet_frontend_net_open | LVS (netgen, strict parse) | CAUGHT | 28 |
| pixel_cf_halved | pixel_gain gain_error | CAUGHT | 17 |
| isfet_pixel_net_short | LVS (netgen, strict parse) | CAUGHT | 16 |
| pixel_switch_diode_nfet_gate_fg | pixel_ph_step ph_sensitivity_error at ff_85C_3v6 | CAUGHT | 13 |
| isfet_pixel_net_open | LVS (netgen, strict parse) | CAUGHT | 12 |
| pixel_switch_diode_pfet_gate_out | pixel_ph_step ph_retention at ff_85C_3v6 | CAUGHT | 12 |
| pixel_switch_diode_nfet_gate_out | pixel_ph_step ph_retention at ff_85C_3v6 | CAUGHT | 10 |
| pixel_switch_diode_pfet_gate_fg | pixel_ph_step ph_sensitivity_error at ff_85C_3v6 | CAUGHT | 9 |
| layout_net_short | LVS (netgen, strict parse) | CAUGHT | 5 |
| unmet_stale_record | make unmet --gate (CI's last step) | CAUGHT | 5 |
| check_out_of_limit_record | make check | CAUGHT | 4 |
| unmet_unrecorded_fail | make unmet --gate (CI's last step) | CAUGHT | 4 |
| layout_device_missized | LVS property check (netgen) | CAUGHT | 3 |
| kit_primitive_missized | kit-cell LVS against the hand reference (netlist/kit/) | CAUGHT | 3 |
| pixel_switch_well_to_vdd | pixel_leakage leakage_drift | CAUGHT | 3 |
| layout_net_open | LVS (netgen, strict parse) | CAUGHT | 2 |
| layout_missing_guard_ring | guard-ring check (axtrode.signoff.ringcheck) | CAUGHT | 0 |
| spec_limit_moved_without_reason | spec loader | CAUGHT | 0 |

## Unit tests, slowest (pytest --durations)

| s | phase | test |
|---|---|---|
| 442.6 | setup | `tests/test_layout_signoff.py::test_kit_cell_signs_off_clean[kit_nfet_w1_l0p5]` |
| 389.2 | call | `tests/test_buffer_crosscheck.py::test_offset_spread_against_the_pelgrom_hand_analysis` |
| 328.1 | call | `tests/test_buffer_benches.py::test_offset_monte_carlo_reproducible_any_worker_count` |
| 268.0 | call | `tests/test_buffer_crosscheck.py::test_loop_rows_agree_with_middlebrook_and_the_closed_loop[ff_85C_3v0]` |
| 238.4 | call | `tests/test_buffer_crosscheck.py::test_loop_rows_agree_with_middlebrook_and_the_closed_loop[sf_-40C_3v0]` |
| 168.3 | setup | `tests/test_block_layout.py::test_block_signs_off_clean[isfet_pixel]` |
| 54.9 | call | `tests/test_models.py::test_derived_library_simulates_what_the_kit_library_does[ff_mm-85]` |
| 44.8 | call | `tests/test_sizing_run.py::test_sizing_writes_and_matches_committed` |
| 39.9 | call | `tests/test_models.py::test_derived_library_simulates_what_the_kit_library_does[ss_mm--40]` |
| 38.8 | call | `tests/test_characterize.py::test_jobs_cover_full_set_and_mc` |
| 38.6 | setup | `tests/test_corners_sim.py::test_ss_ff_bracket_tt` |
| 32.9 | call | `tests/test_frontend.py::test_frontend_bench_measures[ph_step]` |
| 22.3 | call | `tests/test_frontend.py::test_frontend_bench_measures[gain]` |
| 18.6 | call | `tests/test_leaklaw.py::test_conductance_is_the_junction_and_grows_hot` |
| 15.7 | call | `tests/test_pixel_benches.py::test_drift_monte_carlo_is_reproducible` |

## Every deck of the flow and the faults, longest first

| deck | wall s | CPU s |
|---|---|---|
| col_hold_mc_ff_85C_3v6_20261217 | 567.1 | 131.7 |
| col_hold_mc_ff_85C_3v6_20261219 | 546.1 | 122.1 |
| col_hold_ff_-40C_3v6_pex | 537.9 | 323.6 |
| col_hold_tt_27C_3v3_pex | 532.3 | 281.7 |
| col_hold_mc_ff_85C_3v6_20261216 | 527.8 | 132.5 |
| col_hold_ss_85C_3v0_pex | 500.0 | 250.6 |
| col_hold_mc_tt_85C_3v3_20261216 | 464.5 | 119.1 |
| col_hold_mc_tt_85C_3v3_20261217 | 458.2 | 121.3 |
| col_hold_tt_27C_3v3 | 449.2 | 106.6 |
| col_hold_ff_85C_3v6_pex | 445.9 | 279.9 |
| col_hold_ff_-40C_3v6 | 441.5 | 116.5 |
| col_hold_mc_ff_85C_3v6_20261218 | 437.7 | 120.1 |
| col_hold_ss_85C_3v0 | 429.4 | 97.0 |
| col_hold_ff_85C_3v6 | 390.9 | 104.1 |
| col_hold_mc_tt_85C_3v3_20261218 | 364.8 | 125.2 |
| col_hold_mc_tt_85C_3v3_20261219 | 283.4 | 119.1 |
| col_scan_ff_-40C_3v6 | 266.1 | 36.8 |
| col_scan_ff_85C_3v6 | 259.9 | 33.7 |
| buf_offset_extracted_ci_ff_-40C_3v0_0 | 229.4 | 76.3 |
| buf_offset_extracted_ci_ff_-40C_3v0_1 | 229.4 | 76.4 |
| buf_offset_extracted_ci_sf_85C_3v0_0 | 228.1 | 76.2 |
| buf_offset_extracted_ci_ss_-40C_3v0_1 | 220.0 | 76.7 |
| buf_offset_schematic_ci_tt_-40C_3v0_1 | 216.7 | 36.2 |
| buf_offset_extracted_ci_tt_-40C_3v0_0 | 216.2 | 75.8 |
| col_scan_tt_27C_3v3 | 215.4 | 39.2 |
| buf_offset_schematic_ci_ff_-40C_3v0_0 | 209.9 | 37.5 |
| buf_offset_schematic_ci_ss_-40C_3v0_1 | 209.4 | 39.3 |
| buf_offset_schematic_ci_ff_-40C_3v0_1 | 209.2 | 37.4 |
| buf_offset_schematic_ci_ss_-40C_3v0_0 | 209.2 | 39.3 |
| buf_offset_extracted_ci_ss_-40C_3v0_0 | 206.3 | 76.7 |
| buf_offset_extracted_ci_tt_-40C_3v0_1 | 204.2 | 76.0 |
| buf_offset_schematic_ci_sf_85C_3v0_1 | 203.4 | 36.2 |
| buf_offset_schematic_ci_sf_85C_3v0_0 | 203.4 | 36.2 |
| col_scan_ff_-40C_3v6_pex | 191.9 | 97.7 |
| buf_offset_schematic_ci_tt_-40C_3v0_0 | 191.3 | 37.2 |
| col_scan_ff_85C_3v6_pex | 190.0 | 95.2 |
| buf_offset_extracted_ci_sf_85C_3v0_1 | 180.6 | 75.5 |
| col_scan_ss_85C_3v0 | 177.7 | 38.2 |
| col_scan_tt_27C_3v3_a6ba91f5 | 160.6 | 39.7 |
| buf_offset_schematic_ci_ss_-40C_3v0_nodeset | 146.5 | 27.1 |
| col_scan_tt_27C_3v3_pex | 143.3 | 94.4 |
| col_scan_ss_85C_3v0_pex | 134.7 | 93.8 |
| buf_offset_schematic_ci_fs_-40C_3v0_0 | 131.3 | 34.6 |
| buf_offset_schematic_ci_fs_-40C_3v0_1 | 131.0 | 34.5 |
| diff_drift_ff_85C_3v6_20261216_15_30.001s_ed226249 | 126.7 | 73.8 |
| col_scan_tt_27C_3v3_5da837b1 | 125.2 | 37.2 |
| buf_lg_fault_xmon_div4_fs_-40C_3v6 | 121.0 | 21.5 |
| buf_offset_extracted_ci_fs_-40C_3v0_0 | 116.5 | 70.4 |
| diff_drift_tt_85C_3v3_20261217_15_30.001s_ed226249 | 115.0 | 75.2 |
| buf_offset_schematic_ci_tt_-40C_3v0_nodeset | 114.0 | 26.5 |
| diff_drift_ff_85C_3v6_20261217_15_30.001s_ed226249 | 108.8 | 70.5 |
| diff_drift_tt_85C_3v3_20261216_15_30.001s_ed226249 | 108.3 | 74.8 |
| buf_lg_fault_xmon_div4_ff_-40C_3v6 | 102.4 | 24.0 |
| buf_offset_schematic_ci_ff_-40C_3v0_nodeset | 100.2 | 21.7 |
| buf_lg_fault_xmon_div4_sf_85C_3v0 | 99.5 | 17.0 |
| buf_offset_extracted_ci_fs_-40C_3v0_1 | 99.2 | 67.8 |
| buf_offset_schematic_ci_fs_-40C_3v0_nodeset | 98.4 | 22.6 |
| buf_step_schematic_ff_85C_3v6 | 96.7 | 23.8 |
| buf_step_fault_xmop_div4_ff_-40C_3v6 | 95.3 | 23.6 |
| buf_step_fault_xmop_div10_fs_-40C_3v6 | 94.1 | 27.5 |
| pixel_ph_mc_tt_85C_3v3_20261216_30_pex | 91.8 | 90.4 |
| buf_step_schematic_fs_-40C_3v6 | 89.4 | 39.3 |
| buf_lg_fault_xmon_div4_sf_-40C_3v0 | 89.4 | 17.7 |
| pixel_leak_mc_tt_85C_3v3_20261216_30_30.001s | 88.8 | 26.2 |
| buf_lg_fault_xmon_div10_ff_-40C_3v6 | 86.5 | 17.1 |
| buf_step_fault_xmop_div10_ff_-40C_3v6 | 86.3 | 24.1 |
| pixel_leak_mc_tt_85C_3v3_20261216_30_30.001s_pex | 86.3 | 78.1 |
| buf_lg_fault_xmon_div10_sf_-40C_3v0 | 86.0 | 17.0 |
| buf_offset_schematic_ci_sf_85C_3v0_nodeset | 85.9 | 19.2 |
| buf_lg_fault_xmon_div10_ff_85C_3v6 | 84.5 | 16.7 |
| buf_lg_fault_xmon_div10_fs_-40C_3v6 | 83.9 | 16.6 |
| buf_offset_extracted_ci_tt_-40C_3v0_nodeset | 83.1 | 36.1 |
| buf_lg_extracted_tt_27C_3v3 | 83.0 | 41.4 |
| pixel_leak_mc_ff_85C_3v6_20261216_30_30.001s_40a246b4 | 80.9 | 26.6 |
| buf_step_fault_xmop_div4_ff_85C_3v6 | 80.3 | 16.1 |
| buf_lg_fault_xmon_div4_ff_85C_3v0 | 78.7 | 15.5 |
| pixel_leak_mc_ff_85C_3v6_20261216_30_30.001s | 77.3 | 26.4 |
| buf_lg_fault_xmon_div4_ff_85C_3v6 | 77.3 | 19.6 |
| buf_offset_extracted_ci_ss_-40C_3v0_nodeset | 76.9 | 32.4 |
| buf_step_fault_xmop_div10_tt_27C_3v3 | 76.0 | 19.0 |
| pixel_leak_mc_ff_85C_3v6_20261216_30_30.001s_pex | 75.2 | 74.9 |
| buf_step_fault_xmop_div4_fs_-40C_3v6 | 75.0 | 25.0 |
| buf_lg_fault_xmon_div10_ss_85C_3v0 | 74.3 | 14.7 |
| buf_lg_extracted_ss_85C_3v0 | 73.7 | 36.6 |
| buf_lg_extracted_ff_-40C_3v6 | 72.0 | 38.6 |
| buf_lg_extracted_sf_85C_3v0 | 71.6 | 36.1 |
| buf_lg_extracted_ff_85C_3v0 | 68.9 | 38.0 |
| buf_lg_extracted_ff_85C_3v6 | 68.7 | 39.1 |
| buf_step_schematic_ss_85C_3v0 | 68.2 | 16.8 |
| buf_lg_fault_xmon_div10_sf_85C_3v0 | 66.7 | 13.2 |
| buf_lg_fault_xmon_div10_tt_27C_3v3 | 63.4 | 12.5 |
| buf_step_extracted_tt_27C_3v3 | 61.1 | 36.9 |
| buf_lg_extracted_sf_-40C_3v0 | 59.7 | 38.6 |
| buf_step_schematic_ff_-40C_3v6 | 58.5 | 25.6 |
| buf_lg_schematic_ss_85C_3v0 | 57.9 | 14.3 |
| buf_step_fault_xmop_div10_ff_85C_3v6 | 57.8 | 16.9 |
| buf_step_fault_xmop_div10_ss_85C_3v0 | 57.6 | 14.4 |
| buf_step_extracted_ff_-40C_3v6 | 57.1 | 36.2 |
| col_powerup_ss_85C_3v0 | 56.7 | 7.0 |
| buf_offset_extracted_ci_ff_-40C_3v0_nodeset | 56.3 | 33.5 |
| buf_step_fault_xmop_div10_sf_85C_3v0 | 56.3 | 14.1 |
| buf_offset_extracted_ci_fs_-40C_3v0_nodeset | 54.3 | 32.6 |
| buf_step_schematic_tt_27C_3v3 | 54.3 | 27.1 |
| buf_step_extracted_ff_85C_3v6 | 52.6 | 31.1 |
| col_powerup_ff_85C_3v6_pex | 52.3 | 31.6 |
| buf_step_extracted_ss_85C_3v0 | 51.9 | 31.4 |
| buf_lg_fault_xmon_div4_ss_85C_3v0 | 51.9 | 13.0 |
| buf_step_extracted_sf_85C_3v0 | 51.6 | 29.9 |
| pixel_leak_mc_tt_85C_3v3_20261216_30_30.001s_40a246b4 | 51.0 | 26.1 |
| buf_lg_fault_xmon_div4_tt_27C_3v3 | 50.6 | 12.7 |
| buf_step_extracted_fs_-40C_3v6 | 50.6 | 32.5 |
| buf_lg_extracted_fs_-40C_3v6 | 50.0 | 37.7 |
| buf_offset_extracted_ci_sf_85C_3v0_nodeset | 49.5 | 28.7 |
| col_powerup_ff_85C_3v6 | 49.3 | 7.0 |
| buf_step_fault_xmop_div4_tt_27C_3v3 | 48.2 | 20.5 |
| col_powerup_tt_27C_3v3 | 47.6 | 5.9 |
| buf_lg_schematic_sf_-40C_3v0 | 47.5 | 22.6 |
| buf_lg_schematic_ff_-40C_3v6 | 47.5 | 22.4 |
| col_powerup_tt_27C_3v3_a0 | 46.7 | 6.5 |
| buf_lg_schematic_fs_-40C_3v6 | 46.5 | 22.5 |
| buf_lg_schematic_ff_85C_3v0 | 45.7 | 16.8 |
| col_powerup_ff_-40C_3v6 | 44.8 | 6.3 |
| diff_ac_ff_-40C_3v6_pex | 43.9 | 23.8 |
| col_powerup_ss_85C_3v0_a0 | 43.8 | 6.2 |
| buf_lg_schematic_sf_85C_3v0 | 43.7 | 17.1 |
| col_powerup_ff_85C_3v6_a0_pex | 43.2 | 32.5 |
| diff_ac_mc_1 | 42.5 | 42.4 |
| buf_lg_fault_xmon_div10_ff_85C_3v0 | 42.3 | 13.4 |
| diff_ac_mc_0 | 41.8 | 41.8 |
| buf_step_fault_xmop_div4_sf_85C_3v0 | 41.5 | 13.7 |
| col_powerup_tt_27C_3v3_pex | 40.9 | 16.1 |
| buf_lg_schematic_ff_85C_3v6 | 40.5 | 14.9 |
| col_powerup_ff_-40C_3v6_a0 | 39.2 | 6.7 |
| buf_step_schematic_sf_85C_3v0 | 38.1 | 18.9 |
| col_powerup_ss_85C_3v0_pex | 37.8 | 14.2 |
| diff_ac_ff_85C_3v6_pex | 37.5 | 19.1 |
| fe_ph_tt_27C_3v3_232a96a8 | 37.2 | 8.3 |
| diff_tc_tt_3.3_extracted_pex_ci_2 | 35.2 | 19.2 |
| col_powerup_tt_27C_3v3_91faf006 | 34.6 | 7.0 |
| col_powerup_ff_85C_3v6_a0 | 34.1 | 7.0 |
| buf_step_fault_xmop_div4_ss_85C_3v0 | 33.0 | 13.0 |
| fe_ph_ss_85C_3v0_pex | 31.8 | 19.2 |
| diff_ph_ff_85C_3v6_pex | 31.6 | 20.9 |
| buf_lg_schematic_tt_27C_3v3 | 31.4 | 15.7 |
| diff_ph_ss_85C_3v0_pex | 31.1 | 18.7 |
| diff_ac_tt_27C_3v3_ec423cc9 | 30.0 | 6.0 |
| col_powerup_tt_27C_3v3_a0_91faf006 | 29.6 | 7.3 |
| diff_tc_ff_3.6_extracted_pex_ci_2 | 29.4 | 22.2 |
| fe_ph_tt_27C_3v3 | 29.3 | 5.8 |
| diff_ph_ff_-40C_3v6_pex | 28.3 | 21.1 |
| pixel_ph_mc_tt_85C_3v3_20261216_30 | 28.0 | 28.0 |
| fe_ph_ff_-40C_3v6_pex | 27.5 | 18.9 |
| col_powerup_ff_-40C_3v6_pex | 27.5 | 16.6 |
| col_powerup_ff_-40C_3v6_a0_pex | 27.4 | 16.6 |
| diff_ph_tt_27C_3v3_pex | 27.3 | 20.4 |
| fe_ph_ff_85C_3v6_pex | 27.0 | 17.8 |
| buf_swing_schematic_tt_27C_3v3 | 26.1 | 6.4 |
| buf_swing_schematic_ff_85C_3v6 | 25.4 | 6.4 |
| fe_ph_tt_27C_3v3_pex | 25.1 | 18.0 |
| diff_tcmc_tt_3.3_20261219_5_ed226249_ci_2 | 25.0 | 12.6 |
| diff_tcmc_tt_3.3_20261216_5_ed226249_ci_2 | 24.4 | 12.3 |
| diff_drift_ff_85C_3v6_20261217_15_30.001s_0eb6fd44 | 24.2 | 24.2 |
| col_powerup_tt_27C_3v3_a0_pex | 24.1 | 14.6 |
| diff_drift_tt_85C_3v3_20261216_15_30.001s_0eb6fd44 | 23.9 | 23.9 |
| diff_ac_tt_27C_3v3_pex | 23.8 | 14.3 |
| col_powerup_ss_85C_3v0_a0_pex | 23.7 | 14.3 |
| diff_drift_ff_85C_3v6_20261216_15_30.001s_0eb6fd44 | 23.4 | 23.4 |
| diff_drift_tt_85C_3v3_20261217_15_30.001s_0eb6fd44 | 23.0 | 23.0 |
| buf_swing_extracted_ff_-40C_3v6 | 22.4 | 13.5 |
| buf_swing_extracted_ff_85C_3v6 | 22.0 | 13.3 |
| buf_swing_extracted_tt_27C_3v3 | 21.9 | 13.2 |
| buf_swing_extracted_ss_85C_3v0 | 20.9 | 12.6 |
| buf_swing_schematic_ff_-40C_3v6 | 20.4 | 6.8 |
| diff_tc_ss_3_extracted_pex_ci_2 | 18.8 | 17.6 |
| diff_ac_tt_27C_3v3 | 18.0 | 5.8 |
| diff_tcmc_tt_3.3_20261216_30_0eb6fd44_ci_2 | 17.3 | 17.3 |
| diff_ac_ss_85C_3v0_pex | 16.9 | 12.6 |
| buf_swing_schematic_ss_85C_3v0 | 16.0 | 6.1 |
| fe_gain_tt_27C_3v3_pex | 13.8 | 8.3 |
| diff_tcmc_tt_3.3_20261220_5_ed226249_ci_2 | 12.8 | 11.0 |
| fe_gain_ff_85C_3v6_pex | 12.5 | 8.1 |
| diff_tcmc_tt_3.3_20261217_5_ed226249_ci_2 | 12.1 | 11.3 |
| buf_q_schematic_tt_27C_3v3 | 11.8 | 2.9 |
| diff_tcmc_tt_3.3_20261218_5_ed226249_ci_2 | 11.6 | 11.1 |
| diff_tcmc_tt_3.3_20261216_30_0eb6fd44_ci_1 | 11.4 | 11.4 |
| fe_gain_ff_-40C_3v6_pex | 11.0 | 8.1 |
| fe_gain_ss_85C_3v0_pex | 10.6 | 7.9 |
| pixel_reset_mc_pex | 10.4 | 7.8 |
| diff_tcmc_tt_3.3_20261221_5_ed226249_ci_2 | 10.4 | 10.4 |
| pixel_bias_mc_pex | 9.4 | 7.7 |
| diff_tc_tt_3.3_extracted_pex_ci_1 | 9.3 | 5.5 |
| pixel_ph_ff_85C_3v6_82ccab7e | 8.8 | 1.8 |
| pixel_gain_tt_27C_3v3 | 8.1 | 1.6 |
| fe_quiescent_ff_-40C_3v6_pex | 8.0 | 4.8 |
| diff_tcmc_tt_3.3_20261219_5_ed226249_ci_1 | 7.8 | 3.9 |
| col_law_tt_85C_3v3_mc20261216 | 7.4 | 1.5 |
| diff_ph_ff_-40C_3v6 | 7.2 | 7.2 |
| diff_ac_ff_-40C_3v6 | 7.1 | 6.9 |
| fe_quiescent_tt_27C_3v3_pex | 7.0 | 4.0 |
| buf_q_schematic_ff_-40C_3v6 | 7.0 | 3.5 |
| pixel_ph_ff_85C_3v6_fa9632fe | 7.0 | 1.7 |
| diff_tc_ss_3_extracted_pex_ci_1 | 6.9 | 5.2 |
| pixel_gain_tt_27C_3v3_b585dbd9 | 6.8 | 1.6 |
| diff_ph_ff_85C_3v6 | 6.8 | 6.8 |
| diff_ph_tt_27C_3v3 | 6.6 | 6.6 |
| buf_q_extracted_ss_85C_3v0 | 6.6 | 3.2 |
| fe_quiescent_ff_85C_3v6_pex | 6.4 | 4.7 |
| diff_tcmc_tt_3.3_20261216_5_ed226249_ci_1 | 6.3 | 3.8 |
| diff_ph_ss_85C_3v0 | 6.2 | 6.2 |
| pixel_ph_ff_85C_3v6_4a257bb9 | 6.0 | 1.7 |
| pixel_ph_ff_85C_3v6_6b1e1ad9 | 6.0 | 1.9 |
| fe_quiescent_ss_85C_3v0_pex | 5.6 | 4.0 |
| fe_ph_ff_-40C_3v6 | 5.6 | 5.5 |
| fe_ph_ff_85C_3v6 | 5.4 | 5.4 |
| col_law_ff_85C_3v6_sch | 5.3 | 1.3 |
| diff_tc_ff_3.6_extracted_pex_ci_1 | 5.3 | 5.0 |
| buf_q_extracted_ff_85C_3v6 | 5.2 | 2.6 |
| buf_q_extracted_ff_-40C_3v6 | 5.2 | 2.6 |
| pixel_leak_tt_27C_3v3_pex | 5.1 | 3.3 |
| diff_tcmc_tt_3.3_20261217_5_ed226249_ci_1 | 5.1 | 3.8 |
| pixel_reset_ss_85C_3v0_pex | 5.0 | 2.8 |
| buf_q_schematic_ff_85C_3v6 | 5.0 | 2.5 |
| fe_ph_ss_85C_3v0 | 5.0 | 5.0 |
| pixel_reset_ff_-40C_3v6_pex | 4.9 | 3.0 |
| diff_ac_ss_85C_3v0 | 4.9 | 4.6 |
| pixel_leak_ff_85C_3v6_pex | 4.7 | 2.9 |
| diff_ac_ff_85C_3v6 | 4.6 | 4.6 |
| pixel_reset_mc | 4.5 | 4.5 |
| buf_q_extracted_tt_27C_3v3 | 4.5 | 2.3 |
| buf_q_schematic_ss_85C_3v0 | 4.5 | 2.2 |
| pixel_bias_mc | 4.5 | 4.5 |
| pixel_gain_mc_pex | 4.5 | 4.3 |
| pixel_leak_ss_85C_3v0_pex | 4.2 | 2.9 |
| pixel_reset_tt_27C_3v3_pex | 4.0 | 2.8 |
| col_law_ff_-40C_3v6_sch | 4.0 | 1.3 |
| col_law_tt_27C_3v3_sch | 4.0 | 1.3 |
| col_law_ss_85C_3v0_pex | 4.0 | 2.0 |
| pixel_reset_ff_85C_3v6_pex | 3.9 | 2.8 |
| col_law_ss_85C_3v0_sch | 3.9 | 1.3 |
| pixel_gain_ss_85C_3v0_pex | 3.8 | 1.9 |
| pixel_ph_ss_85C_3v0_pex | 3.8 | 2.1 |
| pixel_ph_ff_85C_3v6_pex | 3.8 | 2.1 |
| pixel_stability_tt_27C_3v3_pex | 3.6 | 2.0 |
| diff_tcmc_tt_3.3_20261218_5_ed226249_ci_1 | 3.6 | 3.6 |
| diff_tcmc_tt_3.3_20261221_5_ed226249_ci_1 | 3.5 | 3.5 |
| diff_tcmc_tt_3.3_20261220_5_ed226249_ci_1 | 3.4 | 3.4 |
| pixel_leak_ff_-40C_3v6_pex | 3.4 | 2.9 |
| pixel_ph_ff_85C_3v6 | 3.4 | 1.7 |
| fe_gain_ff_-40C_3v6 | 3.2 | 3.2 |
| pixel_stability_ff_85C_3v6_pex | 3.0 | 2.0 |
| fe_gain_ff_85C_3v6 | 3.0 | 3.0 |
| pixel_ph_ff_-40C_3v6_pex | 3.0 | 2.1 |
| pixel_noise_ss_85C_3v0_pex | 3.0 | 1.5 |
| fe_gain_ss_85C_3v0 | 2.9 | 2.9 |
| fe_gain_tt_27C_3v3 | 2.9 | 2.9 |
| diff_tc_ff_3.6_schematic_ci_1 | 2.8 | 2.8 |
| pixel_gain_tt_27C_3v3_pex | 2.8 | 1.9 |
| pixel_ph_tt_27C_3v3_pex | 2.8 | 2.1 |
| pixel_noise_ff_-40C_3v6_pex | 2.8 | 1.6 |
| pixel_ph_fs_85C_3v6_pex | 2.8 | 2.1 |
| pixel_quiescent_ff_-40C_3v6_pex | 2.7 | 1.5 |
| pixel_stability_ss_85C_3v0_pex | 2.6 | 1.9 |
| diff_tc_tt_3.3_schematic_ci_1 | 2.6 | 2.6 |
| pixel_gain_ff_85C_3v6_pex | 2.6 | 1.9 |
| pixel_quiescent_tt_27C_3v3_pex | 2.5 | 1.5 |
| pixel_quiescent_ff_85C_3v6_pex | 2.5 | 1.5 |
| pixel_leak_ss_85C_3v0 | 2.5 | 2.5 |
| col_law_tt_27C_3v3_pex | 2.5 | 1.9 |
| diff_tc_ss_3_schematic_ci_1 | 2.4 | 2.4 |
| pixel_noise_tt_27C_3v3_pex | 2.4 | 1.6 |
| pixel_stability_ff_-40C_3v6_pex | 2.4 | 1.9 |
| pixel_gain_ss_85C_3v0 | 2.3 | 2.3 |
| pixel_gain_ff_-40C_3v6_pex | 2.3 | 1.9 |
| pixel_leak_ff_85C_3v6 | 2.3 | 2.3 |
| pixel_leak_tt_27C_3v3 | 2.3 | 2.3 |
| col_law_ff_85C_3v6_pex | 2.2 | 1.4 |
| fe_quiescent_tt_27C_3v3 | 2.2 | 2.2 |
| diff_tc_tt_3.3_schematic_ci_2 | 2.2 | 2.2 |
| pixel_leak_ff_-40C_3v6 | 2.2 | 2.2 |
| diff_tc_ss_3_schematic_ci_2 | 2.2 | 2.2 |
| fe_quiescent_ff_-40C_3v6 | 2.2 | 2.2 |
| pixel_gain_mc | 2.2 | 2.2 |
| diff_tc_ff_3.6_schematic_ci_2 | 2.2 | 2.2 |
| pixel_noise_ff_85C_3v6_pex | 2.0 | 1.5 |
| fe_quiescent_ss_85C_3v0 | 2.0 | 2.0 |
| pixel_reset_ss_85C_3v0 | 2.0 | 2.0 |
| pixel_quiescent_ss_85C_3v0_pex | 2.0 | 1.5 |
| pixel_reset_ff_85C_3v6 | 1.9 | 1.9 |
| fe_quiescent_ff_85C_3v6 | 1.9 | 1.9 |
| pixel_reset_ff_-40C_3v6 | 1.9 | 1.9 |
| pixel_gain_ff_-40C_3v6 | 1.9 | 1.9 |
| pixel_reset_tt_27C_3v3 | 1.9 | 1.9 |
| col_law_ff_-40C_3v6_pex | 1.8 | 1.4 |
| diff_law_tt_85C_3v3_pixel_43271f5f | 1.8 | 1.4 |
| fe_cf_pex | 1.8 | 1.3 |
| pixel_ph_ff_-40C_3v6 | 1.8 | 1.8 |
| pixel_stability_ss_85C_3v0 | 1.7 | 1.7 |
| pixel_ph_fs_85C_3v6 | 1.7 | 1.7 |
| pixel_ph_tt_27C_3v3 | 1.7 | 1.7 |
| pixel_ph_ss_85C_3v0 | 1.7 | 1.7 |
| pixel_stability_tt_27C_3v3 | 1.7 | 1.7 |
| pixel_stability_ff_-40C_3v6 | 1.7 | 1.7 |
| pixel_stability_ff_85C_3v6 | 1.6 | 1.6 |
| pixel_gain_ff_85C_3v6 | 1.5 | 1.5 |
| pixel_noise_ff_-40C_3v6 | 1.4 | 1.4 |
| pixel_noise_ss_85C_3v0 | 1.4 | 1.4 |
| pixel_noise_ff_85C_3v6 | 1.4 | 1.4 |
| pixel_quiescent_tt_27C_3v3 | 1.4 | 1.4 |
| pixel_noise_tt_27C_3v3 | 1.4 | 1.4 |
| pixel_quiescent_ff_-40C_3v6 | 1.4 | 1.4 |
| pixel_quiescent_ss_85C_3v0 | 1.3 | 1.3 |
| pixel_quiescent_ff_85C_3v6 | 1.3 | 1.3 |
| fe_cf | 1.3 | 1.3 |

## Every deck of the unit tests, longest first

| deck | wall s | CPU s |
|---|---|---|
| xcheck_offset_tt_1 | 185.8 | 32.4 |
| xcheck_offset_tt_0 | 185.2 | 32.3 |
| xcheck_offset_tt_nodeset | 151.9 | 28.5 |
| buf_lg_xcheck_tian_ff_85C_3v0 | 104.8 | 18.0 |
| buf_lg_xcheck_tian_sf_-40C_3v0 | 67.7 | 18.1 |
| xcheck_mb_v_sf_-40C_3v0 | 56.0 | 12.3 |
| xcheck_mb_v_ff_85C_3v0 | 53.8 | 12.3 |
| xcheck_cl_sf_-40C_3v0 | 51.0 | 12.0 |
| xcheck_mb_i_sf_-40C_3v0 | 47.4 | 12.8 |
| xcheck_mb_i_ff_85C_3v0 | 46.9 | 9.6 |
| xcheck_cl_ff_85C_3v0 | 42.5 | 9.2 |
| fe_ph_tt_27C_3v3 | 29.9 | 6.0 |
| fe_gain_tt_27C_3v3 | 20.5 | 3.8 |
| fe_quiescent_tt_27C_3v3 | 12.7 | 2.4 |
| law_cold | 9.1 | 1.3 |
| law_hot | 8.9 | 1.3 |
| sizing_buffer | 8.3 | 1.6 |
| corner_probe_sf | 8.0 | 1.6 |
| corner_probe_tt | 7.9 | 1.3 |
| corner_probe_fs | 7.7 | 1.5 |
| corner_probe_ss | 7.5 | 1.5 |
| corner_probe_ff | 7.3 | 1.4 |
| pixel_leak_mc_ff_85C_3v6_20261217_2_0.2s | 7.1 | 1.4 |
| pixel_leak_mc_ff_85C_3v6_20261216_2_0.2s | 7.0 | 1.4 |
| sizing_buffer | 6.7 | 1.6 |
| pixel_leak_mc_ff_85C_3v6_20261216_4_0.2s | 6.7 | 1.7 |
| fe_cf | 6.6 | 1.3 |
| sizing_pixel_devices | 5.1 | 1.3 |
| sizing_pixel_leak_ss_85C_3v0 | 5.1 | 1.3 |
| sizing_pixel_leak_tt_27C_3v3 | 5.0 | 1.2 |
| sizing_pixel_leak_ff_-40C_3v6 | 4.3 | 1.3 |
| sizing_iso_tt_27C_3v3_2 | 2.7 | 1.4 |
| sizing_iso_ff_85C_3v6_2 | 2.7 | 1.3 |
| sizing_iso_tt_27C_3v3_2.7 | 2.6 | 1.3 |
| sizing_iso_ss_85C_3v0_2 | 2.6 | 1.3 |
| sizing_iso_ss_85C_3v0_2.7 | 2.6 | 1.3 |
| sizing_iso_ff_85C_3v6_2.7 | 2.6 | 1.3 |
| sizing_iso_ff_-40C_3v6_2 | 2.6 | 1.3 |
| sizing_pixel_leak_ff_85C_3v6 | 2.5 | 1.3 |
| sizing_iso_ff_-40C_3v6_2.7 | 2.5 | 1.3 |
| floating_r_branch | 0.1 | 0.0 |
| floating_r_branch_leakopts | 0.1 | 0.0 |
| floating_r_plain | 0.1 | 0.0 |
