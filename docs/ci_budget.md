# Where CI's time goes

Run: taskset -c 0,1 bash .ci/run on a fresh clone of 1fa376a, 2026-12-18, 2 cores (CI=true, empty HOME); alone on the machine but for edits of text files; 49.7 min wall, 98.8 CPU-min (the streams' own count, bash times); make test: PASSED, 549 figures all agreeing with the run before (ac4c319), 38 of 38 faults. Written by `python -m axtrode.budget` from that run's log and build folder; the README's cost table quotes it.

## Streams (`[make test +MM:SS]` lines)

| at | what ended |
|---|---|
| 0:01 | on 2 core(s): layout -> sign-off -> extracted benches; beside: unit tests, schematic benches, planted faults (0.0 CPU-min) |
| 5:26 | layout done (4.2 CPU-min) |
| 10:55 | signoff done (9.4 CPU-min) |
| 24:41 | unit tests done (8.0 CPU-min) |
| 48:49 | planted faults done (11.1 CPU-min) |
| 49:13 | schematic benches done (28.6 CPU-min) |
| 49:37 | pex-benches done (98.8 CPU-min) |
| 49:39 | end (98.8 CPU-min) |

make test: PASSED. ngspice: 297 decks of the flow and faults (191.4 min wall, summed over parallel runs), 43 of the unit tests (12.2 min); 73.5 CPU-min in all.

## Benches (wall of each bench, its decks run in parallel)

| bench | view | records | unmeasured | wall s |
|---|---|---|---|---|
| column_hold_mc | schematic | 2 | 0 | 792.0 |
| buffer_offset | schematic | 5 | 0 | 626.4 |
| buffer_offset | extracted | 5 | 0 | 543.0 |
| column_hold | extracted | 4 | 0 | 532.9 |
| column_scan | schematic | 36 | 0 | 425.2 |
| column_scan | extracted | 36 | 0 | 276.5 |
| column_hold | schematic | 4 | 0 | 264.8 |
| diff_ac | schematic | 19 | 0 | 175.1 |
| buffer_loopgain | schematic | 40 | 0 | 144.0 |
| diff_drift | extracted | 2 | 0 | 142.9 |
| buffer_loopgain | extracted | 40 | 0 | 135.6 |
| diff_tc | extracted | 4 | 0 | 118.9 |
| column_powerup | extracted | 8 | 0 | 113.1 |
| buffer_step | schematic | 30 | 0 | 107.3 |
| diff_tc | schematic | 4 | 0 | 102.0 |
| pixel_leakage | extracted | 6 | 0 | 101.5 |
| buffer_step | extracted | 30 | 0 | 96.6 |
| column_powerup | schematic | 8 | 0 | 80.4 |
| diff_drift | schematic | 2 | 0 | 67.9 |
| pixel_ph_step | extracted | 18 | 0 | 64.6 |
| diff_ph | extracted | 4 | 0 | 38.6 |
| diff_ac | extracted | 16 | 0 | 36.8 |
| pixel_ph_step | schematic | 18 | 0 | 36.5 |
| buffer_swing | extracted | 12 | 0 | 32.6 |
| diff_ph | schematic | 4 | 0 | 31.2 |
| frontend_ph_step | extracted | 8 | 0 | 19.6 |
| buffer_swing | schematic | 12 | 0 | 16.4 |
| pixel_reset_track | extracted | 13 | 0 | 15.5 |
| pixel_leakage | schematic | 6 | 0 | 14.6 |
| frontend_ph_step | schematic | 8 | 0 | 14.3 |
| frontend_gain | extracted | 4 | 0 | 13.7 |
| pixel_reset_track | schematic | 13 | 0 | 11.7 |
| pixel_gain | extracted | 5 | 0 | 11.3 |
| buffer_quiescent | schematic | 4 | 0 | 8.7 |
| pixel_quiescent | extracted | 9 | 0 | 8.5 |
| frontend_gain | schematic | 4 | 0 | 8.5 |
| pixel_stability | schematic | 8 | 0 | 7.2 |
| buffer_quiescent | extracted | 4 | 0 | 5.8 |
| frontend_quiescent | extracted | 4 | 0 | 5.8 |
| pixel_quiescent | schematic | 9 | 0 | 5.8 |
| pixel_stability | extracted | 8 | 0 | 5.0 |
| frontend_quiescent | schematic | 4 | 0 | 4.8 |
| pixel_gain | schematic | 5 | 0 | 3.6 |
| pixel_noise | schematic | 4 | 0 | 2.1 |
| pixel_noise | extracted | 4 | 0 | 1.8 |
| frontend_cf | extracted | 1 | 0 | 0.5 |
| frontend_cf | schematic | 1 | 0 | 0.5 |
| column_hold_mc | extracted | 0 | 0 | 0.2 |
| column_coupling | extracted | 1 | 0 | 0.1 |
| info_buffer_user | extracted | 0 | 0 | 0.0 |
| info_pixel_waves | extracted | 0 | 0 | 0.0 |
| info_buffer_user | schematic | 0 | 0 | 0.0 |
| info_pixel_waves | schematic | 0 | 0 | 0.0 |

## Planted faults

| fault | check | verdict | wall s |
|---|---|---|---|
| classab_buffer_output_nfet_missized | LVS property check (netgen) | CAUGHT | 591 |
| isfet_frontend_device_missized | LVS property check (netgen) | CAUGHT | 220 |
| pixel_offset_cancel_off | pixel_leakage leakage_drift_mc (Monte Carlo) | CAUGHT | 216 |
| isfet_frontend_spacing_cut | DRC (Magic drc(full) and KLayout sky130A_mr.drc) | CAUGHT | 184 |
| isfet_pixel_device_missized | LVS property check (netgen) | CAUGHT | 162 |
| buffer_output_pfet_w_div4 | buffer steps vs spec (peak_source_current) | CAUGHT | 111 |
| buffer_output_nfet_w_div4 | buffer loop gain vs spec | CAUGHT | 111 |
| isfet_pixel_spacing_cut | DRC (Magic drc(full) and KLayout sky130A_mr.drc) | CAUGHT | 110 |
| isfet_column_line_short | LVS (netgen, strict parse) | CAUGHT | 107 |
| isfet_frontend_guard_ring_removed | guard-ring check (axtrode.signoff.ringcheck) | CAUGHT | 103 |
| column_row_switch_open | column_scan scan_read_error + scan_step_error | CAUGHT | 87 |
| buffer_output_nfet_w_div10 | buffer loop gain vs spec | CAUGHT | 82 |
| isfet_frontend_net_short | LVS (netgen, strict parse) | CAUGHT | 78 |
| column_select_couples_to_fg | column_scan row_switch_injection | CAUGHT | 78 |
| buffer_output_pfet_w_div10 | buffer steps vs spec (peak_source_current) | CAUGHT | 63 |
| isfet_pixel_guard_ring_removed | guard-ring check (axtrode.signoff.ringcheck) | CAUGHT | 59 |
| isfet_frontend_net_open | LVS (netgen, strict parse) | CAUGHT | 52 |
| column_two_rows_selected | column_powerup powerup_rows_selected | CAUGHT | 36 |
| layout_spacing_cut | DRC (Magic drc(full) and KLayout sky130A_mr.drc) | CAUGHT | 25 |
| frontend_iso_gate_on_vdd | frontend_ph_step ph_sensitivity_error at tt_27C_3v3 | CAUGHT | 23 |
| diff_ref_cf_missized | diff_ac re_tone_rejection | CAUGHT | 13 |
| unmet_unrecorded_fail | make unmet --gate (CI's last step) | CAUGHT | 13 |
| isfet_pixel_net_short | LVS (netgen, strict parse) | CAUGHT | 12 |
| check_out_of_limit_record | make check | CAUGHT | 12 |
| unmet_stale_record | make unmet --gate (CI's last step) | CAUGHT | 9 |
| pixel_switch_diode_nfet_gate_fg | pixel_ph_step ph_sensitivity_error at ff_85C_3v6 | CAUGHT | 8 |
| pixel_cf_halved | pixel_gain gain_error | CAUGHT | 5 |
| isfet_pixel_net_open | LVS (netgen, strict parse) | CAUGHT | 4 |
| pixel_switch_diode_nfet_gate_out | pixel_ph_step ph_retention at ff_85C_3v6 | CAUGHT | 4 |
| pixel_switch_diode_pfet_gate_fg | pixel_ph_step ph_sensitivity_error at ff_85C_3v6 | CAUGHT | 4 |
| pixel_switch_diode_pfet_gate_out | pixel_ph_step ph_retention at ff_85C_3v6 | CAUGHT | 4 |
| layout_device_missized | LVS property check (netgen) | CAUGHT | 3 |
| layout_net_short | LVS (netgen, strict parse) | CAUGHT | 2 |
| kit_primitive_missized | kit-cell LVS against the hand reference (netlist/kit/) | CAUGHT | 2 |
| pixel_switch_well_to_vdd | pixel_leakage leakage_drift | CAUGHT | 2 |
| spec_limit_moved_without_reason | spec loader | CAUGHT | 2 |
| layout_net_open | LVS (netgen, strict parse) | CAUGHT | 1 |
| layout_missing_guard_ring | guard-ring check (axtrode.signoff.ringcheck) | CAUGHT | 0 |

## Unit tests, slowest (pytest --durations)

| s | phase | test |
|---|---|---|
| 418.2 | setup | `tests/test_layout_signoff.py::test_kit_cell_signs_off_clean[kit_nfet_w1_l0p5]` |
| 240.9 | call | `tests/test_buffer_crosscheck.py::test_offset_spread_against_the_pelgrom_hand_analysis` |
| 160.8 | call | `tests/test_buffer_crosscheck.py::test_loop_rows_agree_with_middlebrook_and_the_closed_loop[ff_85C_3v0]` |
| 126.4 | call | `tests/test_buffer_crosscheck.py::test_loop_rows_agree_with_middlebrook_and_the_closed_loop[sf_-40C_3v0]` |
| 111.1 | call | `tests/test_buffer_benches.py::test_offset_monte_carlo_reproducible_any_worker_count` |
| 96.8 | setup | `tests/test_block_layout.py::test_block_signs_off_clean[isfet_pixel]` |
| 33.6 | call | `tests/test_characterize.py::test_jobs_cover_full_set_and_mc` |
| 23.6 | call | `tests/test_frontend.py::test_frontend_bench_measures[ph_step]` |
| 20.9 | call | `tests/test_sizing_run.py::test_sizing_writes_and_matches_committed` |
| 19.6 | call | `tests/test_models.py::test_derived_library_simulates_what_the_kit_library_does[ff_mm-85]` |
| 17.7 | call | `tests/test_models.py::test_derived_library_simulates_what_the_kit_library_does[ss_mm--40]` |
| 15.9 | call | `tests/test_spec.py::test_check_fails_on_planted_out_of_limit_record` |
| 11.4 | call | `tests/test_unmet.py::test_missing_implementation_is_caught` |
| 10.2 | call | `tests/test_frontend.py::test_frontend_bench_measures[gain]` |
| 9.8 | setup | `tests/test_corners_sim.py::test_ss_ff_bracket_tt` |

## Every deck of the flow and the faults, longest first

| deck | wall s | CPU s |
|---|---|---|
| col_hold_ff_-40C_3v6_pex | 316.8 | 160.9 |
| col_hold_ff_85C_3v6_pex | 290.9 | 143.9 |
| col_hold_mc_ff_85C_3v6_20261219 | 240.9 | 62.1 |
| col_hold_ss_85C_3v0_pex | 239.4 | 144.7 |
| col_hold_mc_ff_85C_3v6_20261218 | 239.4 | 62.0 |
| col_hold_mc_tt_85C_3v3_20261217 | 233.2 | 64.9 |
| col_hold_mc_tt_85C_3v3_20261216 | 232.5 | 64.6 |
| col_hold_tt_27C_3v3_pex | 212.6 | 154.2 |
| col_scan_ff_-40C_3v6 | 211.9 | 25.9 |
| col_scan_tt_27C_3v3 | 188.9 | 26.1 |
| col_hold_mc_tt_85C_3v3_20261218 | 179.3 | 53.2 |
| col_hold_mc_tt_85C_3v3_20261219 | 178.3 | 51.9 |
| buf_offset_schematic_ci_ff_-40C_3v0_1 | 174.1 | 26.4 |
| buf_offset_schematic_ci_ff_-40C_3v0_0 | 174.0 | 26.4 |
| col_scan_ss_85C_3v0 | 170.0 | 25.4 |
| buf_offset_extracted_ci_ff_-40C_3v0_0 | 168.7 | 50.8 |
| buf_offset_extracted_ci_sf_85C_3v0_1 | 168.0 | 50.4 |
| buf_offset_schematic_ci_sf_85C_3v0_1 | 167.7 | 26.3 |
| buf_offset_extracted_ci_sf_85C_3v0_0 | 166.0 | 50.4 |
| col_scan_ff_85C_3v6 | 157.0 | 25.4 |
| buf_offset_schematic_ci_sf_85C_3v0_0 | 154.6 | 26.7 |
| col_hold_tt_27C_3v3 | 150.2 | 58.7 |
| buf_offset_schematic_ci_ss_-40C_3v0_1 | 144.1 | 26.1 |
| buf_offset_schematic_ci_tt_-40C_3v0_1 | 142.8 | 25.8 |
| buf_offset_extracted_ci_ss_-40C_3v0_1 | 142.8 | 50.8 |
| col_hold_ss_85C_3v0 | 140.2 | 53.7 |
| buf_offset_extracted_ci_tt_-40C_3v0_0 | 140.0 | 50.3 |
| buf_offset_extracted_ci_ss_-40C_3v0_0 | 139.6 | 50.7 |
| buf_offset_extracted_ci_tt_-40C_3v0_1 | 139.3 | 50.6 |
| col_scan_ss_85C_3v0_pex | 138.8 | 59.6 |
| buf_offset_schematic_ci_tt_-40C_3v0_0 | 138.3 | 26.3 |
| buf_offset_schematic_ci_ss_-40C_3v0_0 | 137.5 | 26.2 |
| col_scan_tt_27C_3v3_pex | 137.1 | 59.0 |
| diff_ac_mc_1 | 135.4 | 37.0 |
| col_hold_mc_ff_85C_3v6_20261217 | 134.6 | 60.7 |
| col_hold_mc_ff_85C_3v6_20261216 | 133.7 | 60.2 |
| col_scan_ff_-40C_3v6_pex | 130.6 | 57.4 |
| col_scan_ff_85C_3v6_pex | 126.7 | 54.4 |
| col_hold_ff_-40C_3v6 | 120.5 | 58.8 |
| buf_offset_schematic_ci_fs_-40C_3v0_1 | 117.9 | 25.5 |
| buf_offset_schematic_ci_fs_-40C_3v0_0 | 117.8 | 25.4 |
| col_hold_ff_85C_3v6 | 111.5 | 54.3 |
| buf_offset_extracted_ci_ff_-40C_3v0_1 | 110.8 | 50.6 |
| buf_offset_extracted_ci_fs_-40C_3v0_1 | 103.7 | 51.5 |
| buf_offset_extracted_ci_fs_-40C_3v0_0 | 103.5 | 51.3 |
| diff_ac_mc_0 | 101.4 | 38.1 |
| diff_drift_ff_85C_3v6_20261216_15_30.001s_fb8d2d8b | 88.0 | 42.6 |
| diff_drift_ff_85C_3v6_20261217_15_30.001s_fb8d2d8b | 87.6 | 42.4 |
| buf_step_fault_xmop_div4_tt_27C_3v3 | 79.0 | 14.8 |
| buf_offset_schematic_ci_ff_-40C_3v0_nodeset | 77.1 | 13.4 |
| col_scan_tt_27C_3v3_116687be | 70.6 | 25.6 |
| col_scan_tt_27C_3v3_e3cfaa25 | 66.6 | 19.9 |
| buf_step_schematic_tt_27C_3v3 | 63.5 | 15.7 |
| pixel_leak_mc_tt_85C_3v3_20261216_30_30.001s_aad1e744 | 61.1 | 15.1 |
| buf_offset_schematic_ci_sf_85C_3v0_nodeset | 58.8 | 10.4 |
| pixel_leak_mc_ff_85C_3v6_20261216_30_30.001s | 57.3 | 14.7 |
| buf_step_fault_xmop_div10_tt_27C_3v3 | 55.2 | 14.7 |
| buf_lg_extracted_tt_27C_3v3 | 52.0 | 19.3 |
| diff_drift_tt_85C_3v3_20261216_15_30.001s_fb8d2d8b | 50.7 | 37.3 |
| pixel_ph_mc_tt_85C_3v3_20261216_30_pex | 50.4 | 49.7 |
| buf_offset_schematic_ci_fs_-40C_3v0_nodeset | 48.5 | 10.7 |
| diff_drift_tt_85C_3v3_20261217_15_30.001s_fb8d2d8b | 48.0 | 36.2 |
| pixel_leak_mc_ff_85C_3v6_20261216_30_30.001s_aad1e744 | 47.6 | 13.1 |
| buf_lg_fault_xmon_div4_ff_-40C_3v6 | 47.2 | 12.1 |
| col_powerup_ff_85C_3v6_pex | 47.2 | 20.4 |
| pixel_leak_mc_tt_85C_3v3_20261216_30_30.001s_pex | 47.2 | 36.2 |
| diff_tcmc_tt_3.3_20261216_30_9ae7c150_ci_2 | 47.0 | 13.3 |
| buf_lg_schematic_sf_-40C_3v0 | 46.6 | 11.5 |
| pixel_leak_mc_ff_85C_3v6_20261216_30_30.001s_pex | 45.5 | 35.1 |
| buf_step_fault_xmop_div4_ss_85C_3v0 | 45.4 | 9.0 |
| buf_step_fault_xmop_div10_ss_85C_3v0 | 44.1 | 11.0 |
| buf_lg_fault_xmon_div4_ff_85C_3v6 | 43.7 | 10.9 |
| buf_lg_schematic_ff_85C_3v6 | 43.5 | 10.7 |
| buf_lg_schematic_tt_27C_3v3 | 41.1 | 10.1 |
| buf_lg_fault_xmon_div10_ff_-40C_3v6 | 39.7 | 10.2 |
| pixel_leak_mc_tt_85C_3v3_20261216_30_30.001s | 36.1 | 12.2 |
| buf_offset_extracted_ci_tt_-40C_3v0_nodeset | 36.0 | 19.5 |
| buf_lg_fault_xmon_div10_ff_85C_3v6 | 36.0 | 9.0 |
| buf_lg_fault_xmon_div4_ss_85C_3v0 | 33.0 | 8.2 |
| buf_lg_fault_xmon_div4_tt_27C_3v3 | 32.9 | 8.2 |
| diff_drift_ff_85C_3v6_20261217_15_30.001s_9ae7c150 | 32.6 | 13.3 |
| buf_lg_fault_xmon_div10_ss_85C_3v0 | 32.6 | 8.2 |
| buf_step_extracted_fs_-40C_3v6 | 32.5 | 19.7 |
| diff_drift_ff_85C_3v6_20261216_15_30.001s_9ae7c150 | 32.3 | 13.1 |
| buf_lg_extracted_ff_85C_3v6 | 32.3 | 17.1 |
| buf_lg_fault_xmon_div10_tt_27C_3v3 | 32.1 | 8.0 |
| buf_step_extracted_ff_-40C_3v6 | 31.2 | 19.6 |
| diff_drift_tt_85C_3v3_20261216_15_30.001s_9ae7c150 | 31.1 | 15.0 |
| buf_offset_extracted_ci_ss_-40C_3v0_nodeset | 30.8 | 17.6 |
| diff_drift_tt_85C_3v3_20261217_15_30.001s_9ae7c150 | 30.8 | 14.8 |
| buf_offset_extracted_ci_ff_-40C_3v0_nodeset | 30.8 | 17.9 |
| buf_step_extracted_sf_85C_3v0 | 30.1 | 18.2 |
| buf_step_extracted_ff_85C_3v6 | 29.6 | 17.4 |
| buf_offset_extracted_ci_sf_85C_3v0_nodeset | 29.2 | 15.2 |
| buf_offset_extracted_ci_fs_-40C_3v0_nodeset | 28.3 | 18.4 |
| buf_lg_extracted_sf_-40C_3v0 | 28.0 | 16.7 |
| buf_step_extracted_tt_27C_3v3 | 27.9 | 16.5 |
| buf_lg_extracted_sf_85C_3v0 | 27.1 | 16.2 |
| col_powerup_ff_85C_3v6_a0_pex | 27.1 | 20.3 |
| buf_step_schematic_ff_-40C_3v6 | 26.9 | 13.5 |
| buf_lg_extracted_fs_-40C_3v6 | 26.4 | 18.5 |
| buf_step_extracted_ss_85C_3v0 | 26.1 | 16.1 |
| buf_lg_extracted_ff_-40C_3v6 | 25.7 | 17.6 |
| col_powerup_ff_-40C_3v6_a0_pex | 25.4 | 11.0 |
| buf_step_schematic_ss_85C_3v0 | 25.4 | 9.8 |
| buf_lg_extracted_ss_85C_3v0 | 25.4 | 17.1 |
| buf_lg_schematic_ff_-40C_3v6 | 25.2 | 12.2 |
| buf_lg_schematic_fs_-40C_3v6 | 24.7 | 12.0 |
| col_powerup_ff_-40C_3v6_pex | 24.6 | 10.7 |
| buf_step_schematic_ff_85C_3v6 | 24.4 | 11.8 |
| diff_tcmc_tt_3.3_20261220_5_fb8d2d8b_ci_2 | 23.9 | 12.0 |
| diff_tc_ss_3_extracted_pex_ci_2 | 23.6 | 14.8 |
| buf_offset_schematic_ci_tt_-40C_3v0_nodeset | 22.7 | 11.1 |
| buf_lg_extracted_ff_85C_3v0 | 22.6 | 15.2 |
| buf_offset_schematic_ci_ss_-40C_3v0_nodeset | 22.4 | 11.0 |
| col_powerup_ss_85C_3v0_a0_pex | 21.8 | 9.5 |
| col_powerup_tt_27C_3v3_a0_pex | 21.7 | 10.1 |
| buf_step_schematic_sf_85C_3v0 | 21.4 | 10.7 |
| buf_lg_schematic_ff_85C_3v0 | 21.1 | 10.5 |
| diff_ph_tt_27C_3v3_pex | 20.9 | 9.3 |
| col_powerup_ss_85C_3v0 | 20.6 | 4.4 |
| col_powerup_ff_85C_3v6 | 20.6 | 5.1 |
| diff_tc_ff_3.6_extracted_pex_ci_2 | 20.4 | 15.7 |
| diff_tc_tt_3.3_extracted_pex_ci_2 | 20.4 | 14.8 |
| col_powerup_tt_27C_3v3_d2b5f807 | 20.0 | 4.0 |
| diff_ac_tt_27C_3v3 | 19.9 | 4.0 |
| buf_step_schematic_fs_-40C_3v6 | 19.6 | 17.0 |
| diff_tcmc_tt_3.3_20261216_30_9ae7c150_ci_1 | 19.5 | 6.5 |
| col_powerup_ss_85C_3v0_a0 | 19.4 | 4.5 |
| diff_tcmc_tt_3.3_20261221_5_fb8d2d8b_ci_2 | 19.4 | 10.4 |
| diff_ph_ss_85C_3v0_pex | 19.3 | 8.3 |
| diff_ac_ff_-40C_3v6 | 19.3 | 4.6 |
| col_powerup_ff_-40C_3v6_a0 | 19.2 | 4.8 |
| pixel_ph_mc_tt_85C_3v3_20261216_30 | 19.2 | 19.2 |
| col_powerup_tt_27C_3v3 | 19.2 | 4.1 |
| diff_ac_tt_27C_3v3_pex | 18.5 | 9.6 |
| buf_lg_schematic_ss_85C_3v0 | 18.3 | 9.2 |
| diff_ac_ff_-40C_3v6_pex | 18.0 | 10.8 |
| diff_tcmc_tt_3.3_20261217_5_fb8d2d8b_ci_2 | 17.8 | 10.8 |
| buf_swing_extracted_ff_85C_3v6 | 17.4 | 9.0 |
| col_powerup_ff_-40C_3v6 | 17.2 | 4.7 |
| buf_lg_schematic_sf_85C_3v0 | 17.1 | 8.8 |
| diff_ac_ss_85C_3v0_pex | 17.1 | 8.8 |
| diff_tcmc_tt_3.3_20261219_5_fb8d2d8b_ci_2 | 16.7 | 10.1 |
| col_powerup_ff_85C_3v6_a0 | 16.6 | 4.6 |
| diff_tcmc_tt_3.3_20261218_5_fb8d2d8b_ci_2 | 16.5 | 10.7 |
| diff_ph_ff_85C_3v6_pex | 15.7 | 10.0 |
| col_powerup_tt_27C_3v3_a0 | 15.6 | 4.8 |
| col_powerup_ss_85C_3v0_pex | 15.4 | 9.3 |
| buf_swing_extracted_ff_-40C_3v6 | 14.5 | 8.7 |
| diff_ph_ff_-40C_3v6 | 14.5 | 4.9 |
| diff_ac_ss_85C_3v0 | 14.4 | 3.5 |
| diff_tcmc_tt_3.3_20261216_5_fb8d2d8b_ci_2 | 13.8 | 10.4 |
| diff_ph_ff_85C_3v6 | 13.5 | 4.5 |
| diff_ph_tt_27C_3v3 | 13.4 | 4.5 |
| col_powerup_tt_27C_3v3_pex | 13.2 | 9.9 |
| buf_swing_extracted_ss_85C_3v0 | 13.2 | 7.5 |
| diff_ph_ss_85C_3v0 | 13.2 | 4.4 |
| buf_swing_extracted_tt_27C_3v3 | 13.2 | 8.4 |
| col_powerup_tt_27C_3v3_a0_d2b5f807 | 12.4 | 4.1 |
| diff_ph_ff_-40C_3v6_pex | 11.3 | 9.3 |
| diff_ac_ff_85C_3v6_pex | 11.1 | 8.3 |
| fe_ph_tt_27C_3v3_64073386 | 10.9 | 5.9 |
| diff_ac_tt_27C_3v3_01a480b8 | 10.3 | 4.7 |
| diff_ac_ff_85C_3v6 | 9.6 | 3.5 |
| fe_ph_ff_-40C_3v6_pex | 9.2 | 7.0 |
| fe_ph_tt_27C_3v3_pex | 9.2 | 6.9 |
| fe_ph_ff_85C_3v6_pex | 9.1 | 6.9 |
| fe_ph_ss_85C_3v0_pex | 8.9 | 6.7 |
| fe_ph_tt_27C_3v3 | 8.7 | 4.4 |
| fe_ph_ff_-40C_3v6 | 8.7 | 4.3 |
| pixel_reset_mc_pex | 8.6 | 6.5 |
| pixel_gain_mc_pex | 8.5 | 6.4 |
| buf_swing_schematic_ff_-40C_3v6 | 7.9 | 3.6 |
| fe_ph_ss_85C_3v0 | 7.7 | 3.9 |
| buf_swing_schematic_tt_27C_3v3 | 7.5 | 3.8 |
| diff_tc_ff_3.6_schematic_ci_1 | 7.4 | 1.8 |
| buf_swing_schematic_ff_85C_3v6 | 7.3 | 3.3 |
| buf_swing_schematic_ss_85C_3v0 | 6.9 | 3.5 |
| fe_gain_tt_27C_3v3_pex | 6.9 | 5.2 |
| pixel_bias_mc_pex | 6.7 | 5.4 |
| fe_gain_ff_-40C_3v6_pex | 6.4 | 4.8 |
| diff_tc_tt_3.3_schematic_ci_2 | 6.2 | 1.2 |
| fe_gain_ff_85C_3v6_pex | 6.2 | 4.7 |
| diff_tc_ss_3_schematic_ci_2 | 6.2 | 1.2 |
| pixel_reset_mc | 6.1 | 3.6 |
| fe_gain_ss_85C_3v0_pex | 5.9 | 4.5 |
| diff_tc_ff_3.6_schematic_ci_2 | 5.8 | 1.4 |
| diff_tc_ss_3_schematic_ci_1 | 5.7 | 1.5 |
| diff_tcmc_tt_3.3_20261221_5_fb8d2d8b_ci_1 | 5.7 | 2.4 |
| diff_tc_tt_3.3_schematic_ci_1 | 5.5 | 1.5 |
| diff_tcmc_tt_3.3_20261219_5_fb8d2d8b_ci_1 | 5.4 | 2.3 |
| pixel_stability_ss_85C_3v0 | 4.9 | 0.9 |
| fe_ph_ff_85C_3v6 | 4.5 | 3.9 |
| fe_gain_ff_-40C_3v6 | 4.0 | 2.1 |
| diff_tc_ss_3_extracted_pex_ci_1 | 4.0 | 2.6 |
| fe_gain_ff_85C_3v6 | 3.9 | 1.9 |
| buf_q_schematic_tt_27C_3v3 | 3.6 | 0.9 |
| diff_tc_tt_3.3_extracted_pex_ci_1 | 3.6 | 2.6 |
| fe_gain_tt_27C_3v3 | 3.6 | 1.8 |
| pixel_bias_mc | 3.5 | 3.5 |
| fe_gain_ss_85C_3v0 | 3.5 | 1.8 |
| pixel_reset_ff_-40C_3v6_pex | 3.5 | 1.7 |
| buf_q_schematic_ff_85C_3v6 | 3.4 | 0.8 |
| pixel_stability_tt_27C_3v3 | 3.3 | 0.9 |
| diff_tc_ff_3.6_extracted_pex_ci_1 | 3.3 | 2.5 |
| pixel_reset_ff_85C_3v6_pex | 3.2 | 1.6 |
| diff_tcmc_tt_3.3_20261218_5_fb8d2d8b_ci_1 | 3.2 | 2.4 |
| buf_q_extracted_tt_27C_3v3 | 3.2 | 1.1 |
| pixel_stability_tt_27C_3v3_pex | 2.8 | 2.1 |
| diff_tcmc_tt_3.3_20261217_5_fb8d2d8b_ci_1 | 2.8 | 1.7 |
| pixel_reset_tt_27C_3v3_pex | 2.7 | 1.7 |
| pixel_leak_ff_85C_3v6_pex | 2.6 | 1.6 |
| pixel_leak_ss_85C_3v0 | 2.6 | 1.3 |
| pixel_leak_ff_-40C_3v6 | 2.6 | 1.3 |
| pixel_leak_ff_85C_3v6 | 2.6 | 1.3 |
| pixel_leak_ss_85C_3v0_pex | 2.6 | 1.6 |
| pixel_leak_tt_27C_3v3 | 2.6 | 1.3 |
| fe_quiescent_tt_27C_3v3_pex | 2.6 | 1.9 |
| diff_tcmc_tt_3.3_20261220_5_fb8d2d8b_ci_1 | 2.5 | 1.9 |
| fe_quiescent_ff_-40C_3v6_pex | 2.5 | 1.9 |
| fe_quiescent_tt_27C_3v3 | 2.5 | 1.2 |
| fe_quiescent_ff_85C_3v6_pex | 2.4 | 1.8 |
| pixel_ph_tt_27C_3v3 | 2.4 | 0.7 |
| pixel_stability_ss_85C_3v0_pex | 2.2 | 1.7 |
| fe_quiescent_ss_85C_3v0_pex | 2.2 | 1.7 |
| pixel_ph_ff_85C_3v6_e21979e2 | 2.2 | 0.7 |
| diff_tcmc_tt_3.3_20261216_5_fb8d2d8b_ci_1 | 2.2 | 1.6 |
| buf_q_schematic_ff_-40C_3v6 | 2.1 | 1.0 |
| pixel_leak_ff_-40C_3v6_pex | 2.1 | 1.6 |
| pixel_reset_ss_85C_3v0_pex | 2.1 | 1.6 |
| pixel_ph_ff_85C_3v6 | 2.1 | 0.7 |
| pixel_ph_ff_85C_3v6_9f929a48 | 2.1 | 0.7 |
| pixel_leak_tt_27C_3v3_pex | 2.0 | 1.5 |
| pixel_reset_ss_85C_3v0 | 2.0 | 1.0 |
| pixel_reset_tt_27C_3v3 | 2.0 | 1.0 |
| pixel_reset_ff_-40C_3v6 | 1.9 | 1.0 |
| pixel_stability_ff_85C_3v6_pex | 1.9 | 1.5 |
| pixel_stability_ff_-40C_3v6 | 1.9 | 1.0 |
| fe_quiescent_ss_85C_3v0 | 1.9 | 1.0 |
| pixel_ph_ff_85C_3v6_6a1f4026 | 1.9 | 0.6 |
| pixel_stability_ff_-40C_3v6_pex | 1.9 | 1.4 |
| pixel_gain_tt_27C_3v3_c8391ee3 | 1.8 | 0.6 |
| pixel_ph_ff_85C_3v6_c3f3fb34 | 1.8 | 0.7 |
| pixel_gain_tt_27C_3v3 | 1.8 | 0.6 |
| fe_quiescent_ff_-40C_3v6 | 1.7 | 0.8 |
| pixel_reset_ff_85C_3v6 | 1.6 | 1.0 |
| buf_q_extracted_ff_-40C_3v6 | 1.6 | 1.1 |
| pixel_ph_ss_85C_3v0 | 1.6 | 0.7 |
| buf_q_extracted_ss_85C_3v0 | 1.5 | 1.1 |
| buf_q_schematic_ss_85C_3v0 | 1.5 | 0.8 |
| pixel_ph_ss_85C_3v0_pex | 1.5 | 1.1 |
| fe_quiescent_ff_85C_3v6 | 1.5 | 0.9 |
| col_law_tt_85C_3v3_mc20261216 | 1.5 | 0.4 |
| pixel_ph_tt_27C_3v3_pex | 1.5 | 1.1 |
| buf_q_extracted_ff_85C_3v6 | 1.5 | 1.1 |
| pixel_ph_ff_-40C_3v6_pex | 1.5 | 1.1 |
| pixel_ph_ff_85C_3v6_pex | 1.4 | 1.1 |
| pixel_ph_fs_85C_3v6_pex | 1.4 | 1.1 |
| pixel_ph_ff_-40C_3v6 | 1.4 | 0.7 |
| pixel_ph_fs_85C_3v6 | 1.4 | 0.7 |
| pixel_gain_mc | 1.2 | 1.2 |
| pixel_stability_ff_85C_3v6 | 1.2 | 0.9 |
| pixel_gain_ff_-40C_3v6 | 1.2 | 0.6 |
| pixel_gain_ss_85C_3v0 | 1.2 | 0.6 |
| pixel_gain_ff_85C_3v6_pex | 1.2 | 0.7 |
| pixel_gain_tt_27C_3v3_pex | 1.2 | 0.7 |
| pixel_gain_ff_-40C_3v6_pex | 1.1 | 0.8 |
| pixel_quiescent_ff_85C_3v6 | 1.0 | 0.5 |
| pixel_quiescent_ff_-40C_3v6 | 1.0 | 0.5 |
| pixel_noise_ss_85C_3v0 | 1.0 | 0.5 |
| pixel_noise_ff_-40C_3v6 | 1.0 | 0.5 |
| pixel_gain_ss_85C_3v0_pex | 0.9 | 0.7 |
| pixel_noise_ff_85C_3v6 | 0.9 | 0.5 |
| pixel_quiescent_ss_85C_3v0 | 0.9 | 0.4 |
| pixel_noise_tt_27C_3v3 | 0.9 | 0.4 |
| pixel_quiescent_tt_27C_3v3 | 0.9 | 0.4 |
| col_law_ss_85C_3v0_pex | 0.9 | 0.4 |
| col_law_ff_-40C_3v6_pex | 0.8 | 0.4 |
| pixel_noise_ss_85C_3v0_pex | 0.8 | 0.5 |
| pixel_noise_ff_85C_3v6_pex | 0.8 | 0.5 |
| col_law_tt_27C_3v3_sch | 0.8 | 0.4 |
| col_law_ss_85C_3v0_sch | 0.8 | 0.4 |
| pixel_quiescent_ss_85C_3v0_pex | 0.8 | 0.6 |
| pixel_quiescent_tt_27C_3v3_pex | 0.7 | 0.5 |
| pixel_quiescent_ff_-40C_3v6_pex | 0.7 | 0.5 |
| pixel_quiescent_ff_85C_3v6_pex | 0.7 | 0.5 |
| col_law_ff_-40C_3v6_sch | 0.6 | 0.3 |
| col_law_tt_27C_3v3_pex | 0.6 | 0.4 |
| pixel_gain_ff_85C_3v6 | 0.6 | 0.6 |
| pixel_noise_ff_-40C_3v6_pex | 0.6 | 0.5 |
| pixel_noise_tt_27C_3v3_pex | 0.6 | 0.5 |
| diff_law_tt_85C_3v3_pixel_6291640f | 0.5 | 0.3 |
| fe_cf_pex | 0.4 | 0.3 |
| col_law_ff_85C_3v6_pex | 0.4 | 0.4 |
| fe_cf | 0.4 | 0.4 |
| col_law_ff_85C_3v6_sch | 0.3 | 0.3 |

## Every deck of the unit tests, longest first

| deck | wall s | CPU s |
|---|---|---|
| xcheck_offset_tt_0 | 173.0 | 26.4 |
| xcheck_offset_tt_1 | 172.9 | 26.3 |
| buf_lg_xcheck_tian_ff_85C_3v0 | 62.8 | 10.5 |
| buf_lg_xcheck_tian_sf_-40C_3v0 | 46.5 | 11.4 |
| xcheck_offset_tt_nodeset | 44.3 | 14.2 |
| xcheck_mb_v_ff_85C_3v0 | 31.6 | 5.5 |
| xcheck_cl_ff_85C_3v0 | 28.1 | 5.8 |
| xcheck_mb_i_ff_85C_3v0 | 25.5 | 5.8 |
| xcheck_mb_v_sf_-40C_3v0 | 24.5 | 6.0 |
| xcheck_mb_i_sf_-40C_3v0 | 24.3 | 6.0 |
| xcheck_cl_sf_-40C_3v0 | 23.5 | 5.8 |
| fe_ph_tt_27C_3v3 | 20.6 | 4.1 |
| fe_gain_tt_27C_3v3 | 8.7 | 1.9 |
| fe_quiescent_tt_27C_3v3 | 6.5 | 1.4 |
| pixel_leak_mc_ff_85C_3v6_20261216_4_0.2s | 2.4 | 0.7 |
| pixel_leak_mc_ff_85C_3v6_20261217_2_0.2s | 2.4 | 0.6 |
| corner_probe_ff | 2.1 | 0.4 |
| corner_probe_fs | 2.0 | 0.4 |
| corner_probe_ss | 1.9 | 0.4 |
| fe_cf | 1.9 | 0.4 |
| corner_probe_sf | 1.9 | 0.4 |
| pixel_leak_mc_ff_85C_3v6_20261216_2_0.2s | 1.8 | 0.6 |
| corner_probe_tt | 1.6 | 0.4 |
| sizing_iso_ff_-40C_3v6_2 | 1.6 | 0.4 |
| sizing_pixel_leak_ff_85C_3v6 | 1.6 | 0.4 |
| sizing_iso_ff_85C_3v6_2 | 1.5 | 0.4 |
| sizing_iso_ff_-40C_3v6_2.7 | 1.5 | 0.4 |
| sizing_iso_ff_85C_3v6_2.7 | 1.5 | 0.4 |
| sizing_iso_ss_85C_3v0_2 | 1.5 | 0.4 |
| sizing_iso_tt_27C_3v3_2 | 1.5 | 0.4 |
| sizing_iso_tt_27C_3v3_2.7 | 1.5 | 0.4 |
| sizing_iso_ss_85C_3v0_2.7 | 1.5 | 0.4 |
| sizing_pixel_leak_ff_-40C_3v6 | 1.3 | 0.4 |
| sizing_pixel_devices | 1.2 | 0.4 |
| sizing_pixel_leak_tt_27C_3v3 | 1.1 | 0.4 |
| sizing_pixel_leak_ss_85C_3v0 | 1.1 | 0.4 |
| sizing_buffer | 0.9 | 0.4 |
| sizing_buffer | 0.8 | 0.4 |
| law_cold | 0.7 | 0.4 |
| law_hot | 0.7 | 0.3 |
| floating_r_branch_leakopts | 0.1 | 0.0 |
| floating_r_branch | 0.1 | 0.0 |
| floating_r_plain | 0.1 | 0.0 |
