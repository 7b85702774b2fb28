# Where CI's time goes

Run: taskset -c 0,1 bash .ci/run on a fresh clone of ac4c319, 2026-12-18, 2 cores (CI=true, empty HOME); alone on the machine but for edits of text files; 59.7 min wall, 118.6 CPU-min (the streams' own count, bash times); make test: PASSED, 549 figures all agreeing with the run before (ad157ba) and with d5d1521's, 38 of 38 faults. Written by `python -m axtrode.budget` from that run's log and build folder; the README's cost table quotes it.

## Streams (`[make test +MM:SS]` lines)

| at | what ended |
|---|---|
| 0:00 | on 2 core(s): layout -> sign-off -> extracted benches; beside: unit tests, schematic benches, planted faults (0.0 CPU-min) |
| 5:20 | layout done (4.2 CPU-min) |
| 10:31 | signoff done (9.4 CPU-min) |
| 25:37 | unit tests done (8.6 CPU-min) |
| 57:13 | pex-benches done (67.7 CPU-min) |
| 58:40 | planted faults done (17.2 CPU-min) |
| 59:38 | schematic benches done (33.6 CPU-min) |
| 59:39 | end (118.6 CPU-min) |

make test: PASSED. ngspice: 313 decks of the flow and faults (246.8 min wall, summed over parallel runs), 43 of the unit tests (12.6 min); 92.7 CPU-min in all.

## Benches (wall of each bench, its decks run in parallel)

| bench | view | records | unmeasured | wall s |
|---|---|---|---|---|
| column_hold_mc | schematic | 2 | 0 | 1186.2 |
| buffer_offset | schematic | 5 | 0 | 743.8 |
| column_hold | extracted | 4 | 0 | 712.2 |
| buffer_offset | extracted | 5 | 0 | 505.0 |
| column_hold | schematic | 4 | 0 | 381.7 |
| column_scan | schematic | 36 | 0 | 345.4 |
| column_scan | extracted | 36 | 0 | 286.1 |
| diff_drift | extracted | 2 | 0 | 190.6 |
| buffer_loopgain | extracted | 40 | 0 | 172.2 |
| buffer_loopgain | schematic | 40 | 0 | 153.1 |
| diff_tc | extracted | 4 | 0 | 150.3 |
| buffer_step | extracted | 30 | 0 | 150.1 |
| diff_ac | schematic | 19 | 0 | 143.1 |
| buffer_step | schematic | 30 | 0 | 128.0 |
| pixel_leakage | extracted | 6 | 0 | 117.2 |
| column_powerup | schematic | 8 | 0 | 114.6 |
| column_powerup | extracted | 8 | 0 | 111.1 |
| diff_drift | schematic | 2 | 0 | 101.3 |
| pixel_ph_step | extracted | 18 | 0 | 84.7 |
| diff_tc | schematic | 4 | 0 | 82.2 |
| diff_ac | extracted | 16 | 0 | 57.2 |
| diff_ph | extracted | 4 | 0 | 55.0 |
| frontend_ph_step | extracted | 8 | 0 | 53.2 |
| diff_ph | schematic | 4 | 0 | 48.7 |
| buffer_swing | extracted | 12 | 0 | 42.7 |
| buffer_swing | schematic | 12 | 0 | 36.1 |
| pixel_ph_step | schematic | 18 | 0 | 28.9 |
| frontend_gain | extracted | 4 | 0 | 20.9 |
| pixel_gain | extracted | 5 | 0 | 17.2 |
| pixel_reset_track | extracted | 13 | 0 | 16.7 |
| pixel_quiescent | extracted | 9 | 0 | 16.5 |
| buffer_quiescent | schematic | 4 | 0 | 14.9 |
| frontend_quiescent | extracted | 4 | 0 | 13.8 |
| frontend_gain | schematic | 4 | 0 | 12.5 |
| frontend_ph_step | schematic | 8 | 0 | 11.3 |
| pixel_stability | extracted | 8 | 0 | 10.7 |
| pixel_reset_track | schematic | 13 | 0 | 9.1 |
| buffer_quiescent | extracted | 4 | 0 | 8.9 |
| pixel_quiescent | schematic | 9 | 0 | 8.7 |
| pixel_leakage | schematic | 6 | 0 | 7.2 |
| frontend_quiescent | schematic | 4 | 0 | 6.7 |
| pixel_noise | extracted | 4 | 0 | 6.2 |
| pixel_gain | schematic | 5 | 0 | 5.3 |
| pixel_stability | schematic | 8 | 0 | 3.7 |
| pixel_noise | schematic | 4 | 0 | 2.8 |
| frontend_cf | extracted | 1 | 0 | 1.9 |
| frontend_cf | schematic | 1 | 0 | 1.3 |
| column_hold_mc | extracted | 0 | 0 | 0.2 |
| column_coupling | extracted | 1 | 0 | 0.1 |
| info_buffer_user | extracted | 0 | 0 | 0.0 |
| info_pixel_waves | extracted | 0 | 0 | 0.0 |
| info_buffer_user | schematic | 0 | 0 | 0.0 |
| info_pixel_waves | schematic | 0 | 0 | 0.0 |

## Planted faults

| fault | check | verdict | wall s |
|---|---|---|---|
| classab_buffer_output_nfet_missized | LVS property check (netgen) | CAUGHT | 641 |
| isfet_frontend_device_missized | LVS property check (netgen) | CAUGHT | 302 |
| buffer_output_pfet_w_div10 | buffer steps vs spec (peak_source_current) | CAUGHT | 293 |
| buffer_output_nfet_w_div10 | buffer loop gain vs spec | CAUGHT | 276 |
| buffer_output_pfet_w_div4 | buffer steps vs spec (peak_source_current) | CAUGHT | 253 |
| buffer_output_nfet_w_div4 | buffer loop gain vs spec | CAUGHT | 240 |
| isfet_pixel_device_missized | LVS property check (netgen) | CAUGHT | 225 |
| column_row_switch_open | column_scan scan_read_error + scan_step_error | CAUGHT | 139 |
| isfet_frontend_spacing_cut | DRC (Magic drc(full) and KLayout sky130A_mr.drc) | CAUGHT | 127 |
| isfet_frontend_guard_ring_removed | guard-ring check (axtrode.signoff.ringcheck) | CAUGHT | 112 |
| pixel_offset_cancel_off | pixel_leakage leakage_drift_mc (Monte Carlo) | CAUGHT | 86 |
| isfet_column_line_short | LVS (netgen, strict parse) | CAUGHT | 82 |
| isfet_pixel_spacing_cut | DRC (Magic drc(full) and KLayout sky130A_mr.drc) | CAUGHT | 74 |
| column_select_couples_to_fg | column_scan row_switch_injection | CAUGHT | 63 |
| column_two_rows_selected | column_powerup powerup_rows_selected | CAUGHT | 40 |
| isfet_pixel_guard_ring_removed | guard-ring check (axtrode.signoff.ringcheck) | CAUGHT | 37 |
| isfet_frontend_net_short | LVS (netgen, strict parse) | CAUGHT | 28 |
| frontend_iso_gate_on_vdd | frontend_ph_step ph_sensitivity_error at tt_27C_3v3 | CAUGHT | 28 |
| layout_spacing_cut | DRC (Magic drc(full) and KLayout sky130A_mr.drc) | CAUGHT | 28 |
| diff_ref_cf_missized | diff_ac re_tone_rejection | CAUGHT | 19 |
| isfet_frontend_net_open | LVS (netgen, strict parse) | CAUGHT | 18 |
| isfet_pixel_net_short | LVS (netgen, strict parse) | CAUGHT | 15 |
| pixel_switch_diode_nfet_gate_fg | pixel_ph_step ph_sensitivity_error at ff_85C_3v6 | CAUGHT | 10 |
| isfet_pixel_net_open | LVS (netgen, strict parse) | CAUGHT | 9 |
| check_out_of_limit_record | make check | CAUGHT | 8 |
| pixel_cf_halved | pixel_gain gain_error | CAUGHT | 7 |
| unmet_unrecorded_fail | make unmet --gate (CI's last step) | CAUGHT | 6 |
| pixel_switch_diode_nfet_gate_out | pixel_ph_step ph_retention at ff_85C_3v6 | CAUGHT | 5 |
| pixel_switch_diode_pfet_gate_fg | pixel_ph_step ph_sensitivity_error at ff_85C_3v6 | CAUGHT | 5 |
| pixel_switch_diode_pfet_gate_out | pixel_ph_step ph_retention at ff_85C_3v6 | CAUGHT | 5 |
| layout_net_short | LVS (netgen, strict parse) | CAUGHT | 4 |
| pixel_switch_well_to_vdd | pixel_leakage leakage_drift | CAUGHT | 4 |
| unmet_stale_record | make unmet --gate (CI's last step) | CAUGHT | 4 |
| layout_device_missized | LVS property check (netgen) | CAUGHT | 2 |
| layout_net_open | LVS (netgen, strict parse) | CAUGHT | 1 |
| kit_primitive_missized | kit-cell LVS against the hand reference (netlist/kit/) | CAUGHT | 1 |
| spec_limit_moved_without_reason | spec loader | CAUGHT | 1 |
| layout_missing_guard_ring | guard-ring check (axtrode.signoff.ringcheck) | CAUGHT | 0 |

## Unit tests, slowest (pytest --durations)

| s | phase | test |
|---|---|---|
| 323.5 | setup | `tests/test_layout_signoff.py::test_kit_cell_signs_off_clean[kit_nfet_w1_l0p5]` |
| 293.4 | call | `tests/test_buffer_crosscheck.py::test_offset_spread_against_the_pelgrom_hand_analysis` |
| 123.9 | call | `tests/test_buffer_crosscheck.py::test_loop_rows_agree_with_middlebrook_and_the_closed_loop[ff_85C_3v0]` |
| 118.8 | call | `tests/test_buffer_benches.py::test_offset_monte_carlo_reproducible_any_worker_count` |
| 110.7 | call | `tests/test_sizing_run.py::test_sizing_writes_and_matches_committed` |
| 89.3 | setup | `tests/test_block_layout.py::test_block_signs_off_clean[isfet_pixel]` |
| 71.1 | call | `tests/test_buffer_crosscheck.py::test_loop_rows_agree_with_middlebrook_and_the_closed_loop[sf_-40C_3v0]` |
| 52.7 | call | `tests/test_models.py::test_derived_library_simulates_what_the_kit_library_does[ss_mm--40]` |
| 30.1 | call | `tests/test_characterize.py::test_jobs_cover_full_set_and_mc` |
| 27.6 | call | `tests/test_pixel_benches.py::test_drift_monte_carlo_is_reproducible` |
| 24.0 | setup | `tests/test_corners_sim.py::test_ss_ff_bracket_tt` |
| 23.1 | call | `tests/test_models.py::test_derived_library_simulates_what_the_kit_library_does[ff_mm-85]` |
| 22.2 | call | `tests/test_spec.py::test_check_fails_on_planted_out_of_limit_record` |
| 14.6 | call | `tests/test_unmet.py::test_main_gate_end_to_end` |
| 12.7 | call | `tests/test_unmet.py::test_missing_implementation_is_caught` |

## Every deck of the flow and the faults, longest first

| deck | wall s | CPU s |
|---|---|---|
| col_hold_tt_27C_3v3_pex | 380.5 | 195.7 |
| col_hold_mc_ff_85C_3v6_20261219 | 374.6 | 78.1 |
| col_hold_ss_85C_3v0_pex | 365.6 | 182.7 |
| col_hold_mc_ff_85C_3v6_20261218 | 365.4 | 76.3 |
| col_hold_ff_-40C_3v6_pex | 340.2 | 202.7 |
| col_hold_mc_tt_85C_3v3_20261217 | 309.6 | 76.9 |
| col_hold_mc_tt_85C_3v3_20261216 | 275.7 | 74.5 |
| col_hold_mc_ff_85C_3v6_20261217 | 268.2 | 74.8 |
| col_hold_mc_ff_85C_3v6_20261216 | 267.2 | 74.6 |
| col_hold_ff_85C_3v6_pex | 266.5 | 187.2 |
| col_hold_mc_tt_85C_3v3_20261218 | 234.4 | 74.5 |
| col_hold_mc_tt_85C_3v3_20261219 | 227.4 | 74.7 |
| col_scan_ff_-40C_3v6 | 202.4 | 29.1 |
| col_scan_ff_85C_3v6 | 200.6 | 28.5 |
| col_hold_ff_85C_3v6 | 187.2 | 67.8 |
| col_hold_tt_27C_3v3 | 186.5 | 68.0 |
| buf_offset_schematic_ci_fs_-40C_3v0_0 | 180.6 | 27.5 |
| buf_offset_schematic_ci_fs_-40C_3v0_1 | 180.3 | 27.5 |
| col_hold_ss_85C_3v0 | 174.4 | 61.9 |
| buf_offset_schematic_ci_tt_-40C_3v0_1 | 174.4 | 26.9 |
| buf_offset_schematic_ci_tt_-40C_3v0_0 | 174.2 | 26.9 |
| col_scan_ff_-40C_3v6_pex | 172.4 | 77.4 |
| col_scan_ff_85C_3v6_pex | 171.2 | 74.4 |
| buf_offset_schematic_ci_ff_-40C_3v0_1 | 168.9 | 27.5 |
| buf_offset_schematic_ci_ff_-40C_3v0_0 | 168.7 | 27.4 |
| col_hold_ff_-40C_3v6 | 167.4 | 73.4 |
| buf_offset_extracted_ci_ss_-40C_3v0_0 | 166.5 | 50.4 |
| buf_offset_extracted_ci_ss_-40C_3v0_1 | 166.5 | 50.3 |
| buf_offset_schematic_ci_ss_-40C_3v0_0 | 165.4 | 27.2 |
| buf_offset_extracted_ci_tt_-40C_3v0_1 | 161.5 | 50.0 |
| buf_offset_extracted_ci_ff_-40C_3v0_0 | 142.2 | 52.6 |
| buf_offset_extracted_ci_ff_-40C_3v0_1 | 141.9 | 52.5 |
| buf_offset_extracted_ci_sf_85C_3v0_0 | 136.3 | 52.8 |
| buf_offset_extracted_ci_sf_85C_3v0_1 | 135.9 | 52.5 |
| buf_offset_schematic_ci_sf_85C_3v0_0 | 135.8 | 27.2 |
| buf_offset_schematic_ci_sf_85C_3v0_1 | 135.5 | 27.0 |
| buf_offset_schematic_ci_ss_-40C_3v0_1 | 129.0 | 27.1 |
| col_scan_tt_27C_3v3 | 123.0 | 23.4 |
| col_scan_ss_85C_3v0 | 120.2 | 22.5 |
| col_scan_tt_27C_3v3_cb62fedd | 117.5 | 30.9 |
| buf_offset_extracted_ci_tt_-40C_3v0_0 | 109.9 | 49.6 |
| buf_step_fault_xmop_div10_fs_-40C_3v6 | 109.4 | 23.8 |
| diff_drift_tt_85C_3v3_20261216_15_30.001s_e78ca1cd | 108.8 | 46.6 |
| diff_drift_tt_85C_3v3_20261217_15_30.001s_e78ca1cd | 108.6 | 46.4 |
| col_scan_ss_85C_3v0_pex | 105.1 | 64.4 |
| diff_ac_mc_1 | 98.4 | 38.7 |
| diff_ac_mc_0 | 98.0 | 38.8 |
| col_scan_tt_27C_3v3_pex | 95.8 | 68.2 |
| buf_step_fault_xmop_div10_ff_-40C_3v6 | 93.7 | 19.7 |
| buf_lg_fault_xmon_div10_sf_-40C_3v0 | 92.3 | 12.7 |
| buf_step_fault_xmop_div10_tt_27C_3v3 | 91.1 | 16.0 |
| buf_step_fault_xmop_div4_ff_-40C_3v6 | 89.3 | 22.3 |
| buf_offset_extracted_ci_fs_-40C_3v0_1 | 84.7 | 51.2 |
| buf_offset_extracted_ci_fs_-40C_3v0_0 | 84.2 | 50.9 |
| buf_lg_fault_xmon_div4_fs_-40C_3v6 | 80.0 | 15.3 |
| buf_step_fault_xmop_div4_fs_-40C_3v6 | 78.5 | 22.0 |
| buf_step_fault_xmop_div4_tt_27C_3v3 | 77.2 | 19.3 |
| buf_lg_fault_xmon_div10_ff_-40C_3v6 | 75.7 | 14.9 |
| diff_drift_ff_85C_3v6_20261216_15_30.001s_e78ca1cd | 75.2 | 45.5 |
| diff_drift_ff_85C_3v6_20261217_15_30.001s_e78ca1cd | 74.0 | 44.7 |
| buf_step_fault_xmop_div10_ff_85C_3v6 | 73.9 | 14.5 |
| buf_lg_fault_xmon_div10_fs_-40C_3v6 | 73.6 | 13.6 |
| buf_step_schematic_tt_27C_3v3 | 71.9 | 17.7 |
| buf_offset_schematic_ci_fs_-40C_3v0_nodeset | 68.6 | 12.7 |
| buf_step_fault_xmop_div10_sf_85C_3v0 | 67.9 | 13.4 |
| buf_offset_schematic_ci_sf_85C_3v0_nodeset | 67.5 | 10.9 |
| pixel_ph_mc_tt_85C_3v3_20261216_30_pex | 66.7 | 54.0 |
| buf_lg_fault_xmon_div10_ff_85C_3v6 | 66.2 | 13.0 |
| buf_step_fault_xmop_div10_ss_85C_3v0 | 66.0 | 12.0 |
| buf_offset_schematic_ci_ss_-40C_3v0_nodeset | 65.4 | 11.5 |
| buf_step_fault_xmop_div4_ff_85C_3v6 | 60.0 | 15.0 |
| col_scan_tt_27C_3v3_786c3c26 | 57.8 | 29.2 |
| pixel_leak_mc_tt_85C_3v3_20261216_30_30.001s_pex | 57.7 | 46.7 |
| diff_drift_ff_85C_3v6_20261216_15_30.001s_2d9d1a0b | 57.0 | 18.8 |
| buf_lg_fault_xmon_div4_sf_85C_3v0 | 56.3 | 10.8 |
| buf_step_extracted_fs_-40C_3v6 | 55.0 | 21.7 |
| buf_offset_schematic_ci_ff_-40C_3v0_nodeset | 54.4 | 14.3 |
| buf_lg_fault_xmon_div10_sf_85C_3v0 | 52.4 | 10.9 |
| buf_lg_extracted_ff_-40C_3v6 | 52.1 | 20.1 |
| buf_step_extracted_sf_85C_3v0 | 51.4 | 19.5 |
| buf_step_fault_xmop_div4_sf_85C_3v0 | 50.5 | 12.6 |
| buf_lg_extracted_ff_85C_3v6 | 50.2 | 18.9 |
| buf_lg_schematic_sf_-40C_3v0 | 50.1 | 12.4 |
| buf_step_extracted_tt_27C_3v3 | 50.1 | 21.4 |
| buf_lg_fault_xmon_div10_ss_85C_3v0 | 49.6 | 12.0 |
| buf_step_fault_xmop_div4_ss_85C_3v0 | 48.6 | 12.1 |
| buf_step_schematic_sf_85C_3v0 | 48.0 | 12.2 |
| buf_step_extracted_ss_85C_3v0 | 47.8 | 20.0 |
| buf_lg_fault_xmon_div10_tt_27C_3v3 | 47.7 | 11.7 |
| buf_lg_fault_xmon_div4_ff_85C_3v0 | 46.7 | 11.9 |
| pixel_leak_mc_ff_85C_3v6_20261216_30_30.001s_pex | 46.1 | 42.6 |
| buf_lg_schematic_ff_85C_3v6 | 45.9 | 11.3 |
| buf_lg_fault_xmon_div4_ff_-40C_3v6 | 45.7 | 15.0 |
| buf_offset_extracted_ci_ff_-40C_3v0_nodeset | 43.0 | 21.7 |
| buf_lg_extracted_fs_-40C_3v6 | 42.2 | 21.6 |
| buf_lg_schematic_tt_27C_3v3 | 41.8 | 10.5 |
| buf_lg_fault_xmon_div4_ff_85C_3v6 | 41.8 | 13.7 |
| col_powerup_ff_85C_3v6_pex | 41.0 | 24.8 |
| buf_step_extracted_ff_-40C_3v6 | 40.4 | 23.5 |
| buf_offset_extracted_ci_tt_-40C_3v0_nodeset | 40.1 | 19.6 |
| buf_lg_fault_xmon_div4_sf_-40C_3v0 | 40.0 | 13.2 |
| buf_lg_extracted_sf_85C_3v0 | 39.8 | 19.8 |
| diff_tcmc_tt_3.3_20261216_30_2d9d1a0b_ci_2 | 39.7 | 19.3 |
| buf_step_schematic_fs_-40C_3v6 | 39.6 | 19.8 |
| diff_drift_tt_85C_3v3_20261216_15_30.001s_2d9d1a0b | 39.1 | 20.1 |
| buf_lg_fault_xmon_div10_ff_85C_3v0 | 38.5 | 12.8 |
| buf_lg_extracted_sf_-40C_3v0 | 38.5 | 19.4 |
| diff_drift_tt_85C_3v3_20261217_15_30.001s_2d9d1a0b | 38.2 | 19.1 |
| diff_drift_ff_85C_3v6_20261217_15_30.001s_2d9d1a0b | 37.6 | 18.8 |
| buf_step_extracted_ff_85C_3v6 | 36.0 | 20.0 |
| buf_lg_extracted_ss_85C_3v0 | 35.0 | 17.4 |
| buf_lg_fault_xmon_div4_ss_85C_3v0 | 33.6 | 11.6 |
| buf_lg_extracted_tt_27C_3v3 | 33.5 | 18.3 |
| buf_lg_fault_xmon_div4_tt_27C_3v3 | 33.3 | 11.5 |
| buf_lg_extracted_ff_85C_3v0 | 32.7 | 17.6 |
| col_powerup_ff_85C_3v6 | 32.3 | 6.4 |
| buf_offset_schematic_ci_tt_-40C_3v0_nodeset | 31.4 | 10.8 |
| diff_tc_tt_3.3_extracted_pex_ci_2 | 31.4 | 18.7 |
| buf_offset_extracted_ci_fs_-40C_3v0_nodeset | 30.8 | 19.7 |
| diff_ac_tt_27C_3v3_pex | 30.3 | 13.5 |
| diff_ph_ff_-40C_3v6 | 30.2 | 7.5 |
| diff_ac_ss_85C_3v0_pex | 28.4 | 12.2 |
| diff_ph_tt_27C_3v3_pex | 28.4 | 14.6 |
| fe_ph_ff_-40C_3v6_pex | 28.3 | 14.7 |
| diff_ac_tt_27C_3v3 | 27.9 | 6.8 |
| col_powerup_ff_-40C_3v6 | 27.7 | 5.5 |
| diff_tc_ff_3.6_extracted_pex_ci_2 | 27.6 | 20.8 |
| diff_ac_ss_85C_3v0 | 27.5 | 6.1 |
| fe_ph_ff_85C_3v6_pex | 27.5 | 13.9 |
| col_powerup_ff_85C_3v6_a0 | 27.3 | 5.5 |
| col_powerup_tt_27C_3v3_a0 | 27.0 | 5.3 |
| buf_offset_extracted_ci_ss_-40C_3v0_nodeset | 27.0 | 17.4 |
| buf_lg_schematic_fs_-40C_3v6 | 26.9 | 13.1 |
| col_powerup_ff_-40C_3v6_a0 | 26.6 | 5.6 |
| col_powerup_ss_85C_3v0_a0 | 26.6 | 5.2 |
| buf_step_schematic_ff_85C_3v6 | 26.6 | 12.8 |
| buf_step_schematic_ff_-40C_3v6 | 25.8 | 12.9 |
| col_powerup_ff_85C_3v6_a0_pex | 25.5 | 24.0 |
| col_powerup_ss_85C_3v0 | 25.0 | 5.1 |
| buf_lg_schematic_ff_-40C_3v6 | 24.9 | 11.8 |
| diff_ac_ff_85C_3v6_pex | 24.7 | 12.5 |
| diff_tcmc_tt_3.3_20261216_5_e78ca1cd_ci_2 | 24.4 | 12.3 |
| col_powerup_tt_27C_3v3 | 24.4 | 5.0 |
| buf_swing_extracted_tt_27C_3v3 | 23.9 | 9.2 |
| diff_ph_ff_85C_3v6_pex | 23.6 | 14.3 |
| buf_swing_extracted_ss_85C_3v0 | 23.2 | 8.8 |
| fe_ph_ss_85C_3v0_pex | 23.2 | 14.0 |
| buf_lg_schematic_ff_85C_3v0 | 23.2 | 11.6 |
| buf_offset_extracted_ci_sf_85C_3v0_nodeset | 22.6 | 17.0 |
| diff_ph_ff_-40C_3v6_pex | 22.4 | 14.6 |
| diff_tc_ss_3_extracted_pex_ci_2 | 22.2 | 16.7 |
| col_powerup_tt_27C_3v3_a0_pex | 22.2 | 11.5 |
| col_powerup_ss_85C_3v0_a0_pex | 22.1 | 11.6 |
| buf_step_schematic_ss_85C_3v0 | 21.9 | 10.9 |
| pixel_leak_mc_ff_85C_3v6_20261216_30_30.001s | 20.9 | 18.4 |
| col_powerup_tt_27C_3v3_pex | 20.9 | 12.6 |
| diff_tcmc_tt_3.3_20261219_5_e78ca1cd_ci_2 | 20.7 | 12.3 |
| pixel_leak_mc_tt_85C_3v3_20261216_30_30.001s_f03a1663 | 20.6 | 17.6 |
| pixel_leak_mc_tt_85C_3v3_20261216_30_30.001s | 20.5 | 19.6 |
| buf_lg_schematic_ss_85C_3v0 | 20.0 | 10.0 |
| diff_tcmc_tt_3.3_20261216_30_2d9d1a0b_ci_1 | 19.5 | 8.8 |
| diff_tcmc_tt_3.3_20261221_5_e78ca1cd_ci_2 | 19.0 | 11.5 |
| diff_tcmc_tt_3.3_20261220_5_e78ca1cd_ci_2 | 18.7 | 11.3 |
| buf_swing_schematic_tt_27C_3v3 | 18.6 | 4.6 |
| diff_ac_ff_-40C_3v6_pex | 18.4 | 13.3 |
| col_powerup_ff_-40C_3v6_pex | 18.4 | 12.7 |
| col_powerup_tt_27C_3v3_a0_b0e84d19 | 18.3 | 6.1 |
| buf_lg_schematic_sf_85C_3v0 | 18.3 | 9.1 |
| diff_tcmc_tt_3.3_20261218_5_e78ca1cd_ci_2 | 18.2 | 11.8 |
| pixel_leak_mc_ff_85C_3v6_20261216_30_30.001s_f03a1663 | 17.6 | 17.6 |
| buf_swing_extracted_ff_-40C_3v6 | 17.6 | 9.1 |
| col_powerup_tt_27C_3v3_b0e84d19 | 17.5 | 5.8 |
| pixel_ph_mc_tt_85C_3v3_20261216_30 | 17.2 | 17.2 |
| col_powerup_ff_-40C_3v6_a0_pex | 16.6 | 12.5 |
| diff_ph_tt_27C_3v3 | 16.5 | 5.6 |
| fe_ph_tt_27C_3v3_pex | 16.4 | 12.3 |
| diff_ph_ss_85C_3v0_pex | 16.1 | 12.1 |
| buf_swing_schematic_ff_85C_3v6 | 15.9 | 4.4 |
| diff_ph_ss_85C_3v0 | 15.4 | 5.3 |
| diff_tcmc_tt_3.3_20261217_5_e78ca1cd_ci_2 | 15.0 | 11.3 |
| buf_swing_extracted_ff_85C_3v6 | 14.9 | 8.7 |
| diff_ac_tt_27C_3v3_4b3e62ab | 14.7 | 4.9 |
| col_powerup_ss_85C_3v0_pex | 14.4 | 10.8 |
| diff_ph_ff_85C_3v6 | 13.4 | 6.7 |
| diff_ac_ff_-40C_3v6 | 12.9 | 6.9 |
| fe_ph_tt_27C_3v3 | 12.7 | 5.2 |
| fe_ph_tt_27C_3v3_a92e42f1 | 12.2 | 6.5 |
| diff_ac_ff_85C_3v6 | 11.3 | 5.7 |
| fe_gain_ff_85C_3v6_pex | 11.1 | 7.8 |
| pixel_gain_mc_pex | 10.9 | 8.3 |
| fe_gain_ff_-40C_3v6_pex | 10.0 | 7.8 |
| fe_ph_ff_-40C_3v6 | 9.9 | 5.1 |
| pixel_bias_mc_pex | 9.6 | 7.3 |
| diff_tc_tt_3.3_extracted_pex_ci_1 | 9.3 | 4.1 |
| diff_tc_ss_3_extracted_pex_ci_1 | 9.1 | 3.9 |
| fe_gain_tt_27C_3v3_pex | 9.1 | 6.9 |
| buf_swing_schematic_ff_-40C_3v6 | 9.1 | 4.5 |
| pixel_reset_mc_pex | 8.9 | 7.7 |
| fe_gain_ss_85C_3v0_pex | 8.5 | 6.4 |
| buf_swing_schematic_ss_85C_3v0 | 8.2 | 4.1 |
| diff_tcmc_tt_3.3_20261217_5_e78ca1cd_ci_1 | 7.9 | 3.5 |
| diff_tcmc_tt_3.3_20261216_5_e78ca1cd_ci_1 | 7.6 | 3.3 |
| col_law_tt_85C_3v3_mc20261216 | 7.0 | 1.4 |
| buf_q_schematic_ff_85C_3v6 | 6.7 | 1.7 |
| fe_quiescent_tt_27C_3v3_pex | 6.7 | 3.3 |
| buf_q_schematic_ss_85C_3v0 | 6.7 | 1.6 |
| diff_tc_ss_3_schematic_ci_1 | 6.7 | 2.8 |
| diff_tc_tt_3.3_schematic_ci_1 | 6.5 | 2.7 |
| fe_quiescent_ss_85C_3v0_pex | 6.4 | 3.0 |
| fe_quiescent_ff_-40C_3v6_pex | 6.4 | 3.2 |
| fe_quiescent_ff_85C_3v6_pex | 6.3 | 3.2 |
| pixel_stability_tt_27C_3v3_pex | 6.0 | 3.0 |
| fe_gain_ss_85C_3v0 | 5.9 | 2.9 |
| fe_gain_ff_-40C_3v6 | 5.8 | 3.1 |
| fe_gain_tt_27C_3v3 | 5.8 | 3.0 |
| diff_tcmc_tt_3.3_20261219_5_e78ca1cd_ci_1 | 5.7 | 3.7 |
| fe_gain_ff_85C_3v6 | 5.7 | 2.9 |
| diff_tcmc_tt_3.3_20261221_5_e78ca1cd_ci_1 | 5.5 | 3.4 |
| col_law_ff_-40C_3v6_sch | 5.4 | 1.3 |
| pixel_stability_ss_85C_3v0_pex | 5.3 | 2.6 |
| diff_tcmc_tt_3.3_20261220_5_e78ca1cd_ci_1 | 5.0 | 3.0 |
| fe_quiescent_tt_27C_3v3 | 5.0 | 2.5 |
| diff_tc_ff_3.6_extracted_pex_ci_1 | 4.9 | 3.7 |
| pixel_leak_ff_85C_3v6_pex | 4.8 | 2.9 |
| fe_ph_ff_85C_3v6 | 4.8 | 4.7 |
| pixel_leak_ss_85C_3v0_pex | 4.8 | 2.9 |
| diff_tc_ss_3_schematic_ci_2 | 4.7 | 2.4 |
| fe_ph_ss_85C_3v0 | 4.7 | 4.4 |
| diff_tc_tt_3.3_schematic_ci_2 | 4.6 | 2.3 |
| pixel_stability_ff_-40C_3v6_pex | 4.6 | 2.4 |
| pixel_bias_mc | 4.4 | 4.4 |
| pixel_reset_mc | 4.4 | 4.4 |
| pixel_stability_ff_85C_3v6_pex | 4.4 | 2.4 |
| diff_tcmc_tt_3.3_20261218_5_e78ca1cd_ci_1 | 4.2 | 3.2 |
| diff_tc_ff_3.6_schematic_ci_2 | 4.1 | 2.2 |
| pixel_leak_ff_-40C_3v6_pex | 4.1 | 3.0 |
| buf_q_extracted_ss_85C_3v0 | 4.1 | 2.0 |
| diff_tc_ff_3.6_schematic_ci_1 | 4.0 | 2.8 |
| pixel_quiescent_ff_-40C_3v6_pex | 3.9 | 1.9 |
| buf_q_schematic_ff_-40C_3v6 | 3.9 | 1.8 |
| pixel_leak_tt_27C_3v3_pex | 3.8 | 2.8 |
| buf_q_extracted_ff_-40C_3v6 | 3.8 | 1.9 |
| buf_q_extracted_tt_27C_3v3 | 3.8 | 1.9 |
| buf_q_extracted_ff_85C_3v6 | 3.7 | 1.9 |
| pixel_reset_ff_-40C_3v6_pex | 3.7 | 2.8 |
| pixel_quiescent_ff_85C_3v6_pex | 3.7 | 1.7 |
| buf_q_schematic_tt_27C_3v3 | 3.6 | 1.8 |
| pixel_noise_ss_85C_3v0_pex | 3.5 | 1.5 |
| pixel_noise_tt_27C_3v3_pex | 3.5 | 1.5 |
| pixel_ph_ff_85C_3v6_4d31f54f | 3.5 | 1.7 |
| pixel_reset_tt_27C_3v3_pex | 3.4 | 2.6 |
| pixel_ph_ff_85C_3v6_9e6b3c1b | 3.4 | 1.7 |
| pixel_reset_ff_85C_3v6_pex | 3.4 | 2.5 |
| pixel_ph_ff_85C_3v6 | 3.3 | 1.7 |
| pixel_reset_ss_85C_3v0_pex | 3.3 | 2.5 |
| pixel_ph_ff_85C_3v6_81542c00 | 3.3 | 1.6 |
| pixel_ph_ff_85C_3v6_7393168b | 3.2 | 1.6 |
| pixel_gain_tt_27C_3v3 | 3.0 | 1.5 |
| pixel_gain_tt_27C_3v3_pex | 3.0 | 1.8 |
| pixel_gain_tt_27C_3v3_50962e94 | 3.0 | 1.5 |
| pixel_gain_ff_85C_3v6_pex | 2.9 | 1.8 |
| col_law_ss_85C_3v0_pex | 2.8 | 1.4 |
| pixel_ph_tt_27C_3v3_pex | 2.8 | 2.1 |
| col_law_ss_85C_3v0_sch | 2.8 | 1.4 |
| pixel_quiescent_ss_85C_3v0_pex | 2.7 | 1.6 |
| col_law_ff_85C_3v6_sch | 2.7 | 1.3 |
| col_law_tt_27C_3v3_sch | 2.7 | 1.3 |
| pixel_quiescent_ss_85C_3v0 | 2.6 | 1.3 |
| pixel_ph_ff_-40C_3v6_pex | 2.6 | 2.0 |
| pixel_ph_ss_85C_3v0_pex | 2.6 | 2.0 |
| pixel_ph_ff_85C_3v6_pex | 2.6 | 2.0 |
| pixel_noise_ff_-40C_3v6_pex | 2.5 | 1.5 |
| pixel_leak_ff_85C_3v6 | 2.5 | 2.1 |
| pixel_gain_ff_-40C_3v6_pex | 2.4 | 1.8 |
| pixel_gain_ss_85C_3v0_pex | 2.4 | 1.8 |
| pixel_quiescent_tt_27C_3v3_pex | 2.2 | 1.6 |
| pixel_leak_tt_27C_3v3 | 2.1 | 2.1 |
| pixel_leak_ss_85C_3v0 | 2.1 | 2.1 |
| pixel_leak_ff_-40C_3v6 | 2.1 | 2.0 |
| col_law_ff_85C_3v6_pex | 2.0 | 1.3 |
| pixel_ph_fs_85C_3v6_pex | 2.0 | 1.9 |
| pixel_gain_mc | 2.0 | 2.0 |
| fe_quiescent_ff_85C_3v6 | 2.0 | 1.9 |
| fe_quiescent_ss_85C_3v0 | 1.9 | 1.9 |
| pixel_noise_ff_85C_3v6_pex | 1.9 | 1.4 |
| fe_quiescent_ff_-40C_3v6 | 1.9 | 1.9 |
| pixel_reset_ff_85C_3v6 | 1.9 | 1.9 |
| pixel_reset_ff_-40C_3v6 | 1.8 | 1.8 |
| fe_cf_pex | 1.8 | 1.4 |
| diff_law_tt_85C_3v3_pixel_4febd192 | 1.8 | 1.4 |
| pixel_stability_ss_85C_3v0 | 1.8 | 1.8 |
| pixel_reset_tt_27C_3v3 | 1.8 | 1.8 |
| pixel_reset_ss_85C_3v0 | 1.8 | 1.8 |
| pixel_stability_tt_27C_3v3 | 1.8 | 1.8 |
| pixel_stability_ff_85C_3v6 | 1.8 | 1.7 |
| pixel_stability_ff_-40C_3v6 | 1.8 | 1.8 |
| col_law_ff_-40C_3v6_pex | 1.8 | 1.3 |
| pixel_ph_ss_85C_3v0 | 1.7 | 1.7 |
| pixel_ph_tt_27C_3v3 | 1.7 | 1.6 |
| pixel_ph_ff_-40C_3v6 | 1.6 | 1.6 |
| pixel_ph_fs_85C_3v6 | 1.6 | 1.6 |
| pixel_gain_ss_85C_3v0 | 1.5 | 1.5 |
| pixel_gain_ff_-40C_3v6 | 1.5 | 1.5 |
| pixel_gain_ff_85C_3v6 | 1.5 | 1.5 |
| pixel_quiescent_ff_85C_3v6 | 1.4 | 1.4 |
| pixel_noise_ff_85C_3v6 | 1.3 | 1.3 |
| col_law_tt_27C_3v3_pex | 1.3 | 1.3 |
| pixel_noise_ff_-40C_3v6 | 1.3 | 1.3 |
| pixel_quiescent_ff_-40C_3v6 | 1.3 | 1.3 |
| pixel_noise_ss_85C_3v0 | 1.3 | 1.3 |
| pixel_noise_tt_27C_3v3 | 1.3 | 1.3 |
| pixel_quiescent_tt_27C_3v3 | 1.2 | 1.2 |
| fe_cf | 1.2 | 1.2 |

## Every deck of the unit tests, longest first

| deck | wall s | CPU s |
|---|---|---|
| xcheck_offset_tt_1 | 156.4 | 27.3 |
| xcheck_offset_tt_0 | 113.7 | 27.8 |
| xcheck_offset_tt_nodeset | 93.6 | 14.6 |
| xcheck_mb_i_ff_85C_3v0 | 36.5 | 6.5 |
| xcheck_cl_ff_85C_3v0 | 35.5 | 6.2 |
| buf_lg_xcheck_tian_sf_-40C_3v0 | 25.4 | 12.3 |
| xcheck_mb_v_ff_85C_3v0 | 23.6 | 6.6 |
| buf_lg_xcheck_tian_ff_85C_3v0 | 21.5 | 11.4 |
| xcheck_mb_i_sf_-40C_3v0 | 14.2 | 7.1 |
| xcheck_cl_sf_-40C_3v0 | 13.4 | 6.7 |
| xcheck_mb_v_sf_-40C_3v0 | 13.3 | 6.6 |
| pixel_leak_mc_ff_85C_3v6_20261216_2_0.2s | 12.7 | 1.4 |
| pixel_leak_mc_ff_85C_3v6_20261217_2_0.2s | 12.6 | 1.4 |
| pixel_leak_mc_ff_85C_3v6_20261216_4_0.2s | 11.4 | 1.6 |
| sizing_pixel_leak_tt_27C_3v3 | 10.8 | 1.3 |
| sizing_pixel_devices | 10.8 | 1.3 |
| sizing_pixel_leak_ff_85C_3v6 | 10.4 | 1.3 |
| sizing_pixel_leak_ss_85C_3v0 | 10.4 | 1.3 |
| sizing_iso_tt_27C_3v3_2 | 10.4 | 1.3 |
| sizing_iso_tt_27C_3v3_2.7 | 10.2 | 1.3 |
| sizing_pixel_leak_ff_-40C_3v6 | 9.9 | 1.2 |
| fe_ph_tt_27C_3v3 | 9.9 | 4.9 |
| sizing_buffer | 8.5 | 1.3 |
| corner_probe_tt | 7.7 | 1.3 |
| corner_probe_ss | 7.1 | 1.2 |
| sizing_iso_ss_85C_3v0_2.7 | 6.7 | 1.3 |
| sizing_iso_ff_-40C_3v6_2.7 | 6.6 | 1.3 |
| sizing_iso_ff_-40C_3v6_2 | 6.4 | 1.3 |
| sizing_iso_ss_85C_3v0_2 | 6.2 | 1.2 |
| fe_gain_tt_27C_3v3 | 5.5 | 2.7 |
| sizing_buffer | 5.4 | 1.3 |
| corner_probe_ff | 4.8 | 1.3 |
| fe_quiescent_tt_27C_3v3 | 4.6 | 2.3 |
| sizing_iso_ff_85C_3v6_2 | 3.8 | 1.3 |
| sizing_iso_ff_85C_3v6_2.7 | 3.8 | 1.3 |
| law_cold | 3.5 | 1.2 |
| law_hot | 3.4 | 1.1 |
| fe_cf | 2.6 | 1.3 |
| corner_probe_sf | 2.4 | 1.3 |
| corner_probe_fs | 2.0 | 1.3 |
| floating_r_branch_leakopts | 0.0 | 0.0 |
| floating_r_branch | 0.0 | 0.0 |
| floating_r_plain | 0.0 | 0.0 |
