# Where CI's time goes

Run: taskset -c 0,1 bash .ci/run on a fresh clone of ad157ba, 2026-12-18, 2 cores (CI=true, empty HOME); alone on the machine but for edits of text files; 60.4 min wall, 119.6 CPU-min (the streams' own count, bash times); make test: FAILED on one unit test (tests/test_floating_net_r.py: its .ic deck lacked the sparse solver; mended in the next commit), every figure and fault as recorded. Written by `python -m axtrode.budget` from that run's log and build folder; the README's cost table quotes it.

## Streams (`[make test +MM:SS]` lines)

| at | what ended |
|---|---|
| 0:00 | on 2 core(s): layout -> sign-off -> extracted benches; beside: unit tests, schematic benches, planted faults (0.0 CPU-min) |
| 7:17 | layout done (5.7 CPU-min) |
| 14:06 | signoff done (11.9 CPU-min) |
| 30:19 | unit tests done (9.8 CPU-min) |
| 58:59 | pex-benches done (69.2 CPU-min) |
| 60:11 | planted faults done (16.1 CPU-min) |
| 60:23 | schematic benches done (34.2 CPU-min) |
| 60:24 | end (119.6 CPU-min) |

make test: FAILED. ngspice: 313 decks of the flow and faults (238.1 min wall, summed over parallel runs), 40 of the unit tests (14.3 min); 90.1 CPU-min in all.

## Benches (wall of each bench, its decks run in parallel)

| bench | view | records | unmeasured | wall s |
|---|---|---|---|---|
| column_hold_mc | schematic | 2 | 0 | 1028.8 |
| buffer_offset | schematic | 5 | 0 | 773.7 |
| column_hold | extracted | 4 | 0 | 655.4 |
| buffer_offset | extracted | 5 | 0 | 512.9 |
| column_scan | schematic | 36 | 0 | 422.3 |
| column_hold | schematic | 4 | 0 | 375.1 |
| column_scan | extracted | 36 | 0 | 272.5 |
| buffer_loopgain | schematic | 40 | 0 | 211.3 |
| buffer_loopgain | extracted | 40 | 0 | 182.4 |
| buffer_step | schematic | 30 | 0 | 163.8 |
| diff_ac | schematic | 19 | 0 | 162.2 |
| diff_drift | extracted | 2 | 0 | 160.8 |
| buffer_step | extracted | 30 | 0 | 151.6 |
| diff_tc | extracted | 4 | 0 | 146.1 |
| column_powerup | schematic | 8 | 0 | 125.9 |
| column_powerup | extracted | 8 | 0 | 115.6 |
| pixel_leakage | extracted | 6 | 0 | 105.3 |
| diff_drift | schematic | 2 | 0 | 92.8 |
| pixel_ph_step | extracted | 18 | 0 | 82.9 |
| diff_tc | schematic | 4 | 0 | 79.4 |
| diff_ac | extracted | 16 | 0 | 62.9 |
| diff_ph | extracted | 4 | 0 | 59.6 |
| buffer_swing | extracted | 12 | 0 | 40.2 |
| frontend_ph_step | extracted | 8 | 0 | 33.7 |
| pixel_ph_step | schematic | 18 | 0 | 30.8 |
| diff_ph | schematic | 4 | 0 | 23.1 |
| frontend_gain | extracted | 4 | 0 | 23.0 |
| buffer_swing | schematic | 12 | 0 | 22.3 |
| frontend_ph_step | schematic | 8 | 0 | 21.9 |
| pixel_gain | extracted | 5 | 0 | 18.3 |
| buffer_quiescent | schematic | 4 | 0 | 15.7 |
| buffer_quiescent | extracted | 4 | 0 | 14.9 |
| pixel_quiescent | extracted | 9 | 0 | 13.8 |
| pixel_reset_track | extracted | 13 | 0 | 13.8 |
| frontend_gain | schematic | 4 | 0 | 12.9 |
| frontend_quiescent | extracted | 4 | 0 | 12.4 |
| pixel_reset_track | schematic | 13 | 0 | 12.1 |
| pixel_leakage | schematic | 6 | 0 | 10.0 |
| pixel_quiescent | schematic | 9 | 0 | 9.6 |
| frontend_quiescent | schematic | 4 | 0 | 8.5 |
| pixel_stability | extracted | 8 | 0 | 7.5 |
| pixel_gain | schematic | 5 | 0 | 6.8 |
| pixel_stability | schematic | 8 | 0 | 5.5 |
| pixel_noise | schematic | 4 | 0 | 4.9 |
| pixel_noise | extracted | 4 | 0 | 4.0 |
| frontend_cf | extracted | 1 | 0 | 1.6 |
| frontend_cf | schematic | 1 | 0 | 1.2 |
| column_hold_mc | extracted | 0 | 0 | 0.3 |
| column_coupling | extracted | 1 | 0 | 0.1 |
| info_buffer_user | extracted | 0 | 0 | 0.0 |
| info_pixel_waves | extracted | 0 | 0 | 0.0 |
| info_buffer_user | schematic | 0 | 0 | 0.0 |
| info_pixel_waves | schematic | 0 | 0 | 0.0 |

## Planted faults

| fault | check | verdict | wall s |
|---|---|---|---|
| classab_buffer_output_nfet_missized | LVS property check (netgen) | CAUGHT | 668 |
| isfet_frontend_device_missized | LVS property check (netgen) | CAUGHT | 327 |
| buffer_output_pfet_w_div4 | buffer steps vs spec (peak_source_current) | CAUGHT | 261 |
| buffer_output_pfet_w_div10 | buffer steps vs spec (peak_source_current) | CAUGHT | 230 |
| buffer_output_nfet_w_div4 | buffer loop gain vs spec | CAUGHT | 230 |
| isfet_frontend_spacing_cut | DRC (Magic drc(full) and KLayout sky130A_mr.drc) | CAUGHT | 228 |
| buffer_output_nfet_w_div10 | buffer loop gain vs spec | CAUGHT | 205 |
| isfet_pixel_device_missized | LVS property check (netgen) | CAUGHT | 183 |
| isfet_frontend_guard_ring_removed | guard-ring check (axtrode.signoff.ringcheck) | CAUGHT | 140 |
| isfet_pixel_spacing_cut | DRC (Magic drc(full) and KLayout sky130A_mr.drc) | CAUGHT | 117 |
| pixel_offset_cancel_off | pixel_leakage leakage_drift_mc (Monte Carlo) | CAUGHT | 100 |
| column_row_switch_open | column_scan scan_read_error + scan_step_error | CAUGHT | 86 |
| isfet_column_line_short | LVS (netgen, strict parse) | CAUGHT | 82 |
| isfet_pixel_guard_ring_removed | guard-ring check (axtrode.signoff.ringcheck) | CAUGHT | 50 |
| frontend_iso_gate_on_vdd | frontend_ph_step ph_sensitivity_error at tt_27C_3v3 | CAUGHT | 46 |
| isfet_frontend_net_short | LVS (netgen, strict parse) | CAUGHT | 37 |
| layout_spacing_cut | DRC (Magic drc(full) and KLayout sky130A_mr.drc) | CAUGHT | 33 |
| column_select_couples_to_fg | column_scan row_switch_injection | CAUGHT | 24 |
| isfet_pixel_net_short | LVS (netgen, strict parse) | CAUGHT | 22 |
| isfet_frontend_net_open | LVS (netgen, strict parse) | CAUGHT | 21 |
| column_two_rows_selected | column_powerup powerup_rows_selected | CAUGHT | 21 |
| isfet_pixel_net_open | LVS (netgen, strict parse) | CAUGHT | 12 |
| diff_ref_cf_missized | diff_ac re_tone_rejection | CAUGHT | 11 |
| pixel_cf_halved | pixel_gain gain_error | CAUGHT | 7 |
| pixel_switch_diode_nfet_gate_fg | pixel_ph_step ph_sensitivity_error at ff_85C_3v6 | CAUGHT | 5 |
| check_out_of_limit_record | make check | CAUGHT | 4 |
| unmet_unrecorded_fail | make unmet --gate (CI's last step) | CAUGHT | 4 |
| unmet_stale_record | make unmet --gate (CI's last step) | CAUGHT | 4 |
| layout_net_short | LVS (netgen, strict parse) | CAUGHT | 2 |
| layout_device_missized | LVS property check (netgen) | CAUGHT | 2 |
| pixel_switch_diode_nfet_gate_out | pixel_ph_step ph_retention at ff_85C_3v6 | CAUGHT | 2 |
| pixel_switch_diode_pfet_gate_fg | pixel_ph_step ph_sensitivity_error at ff_85C_3v6 | CAUGHT | 2 |
| pixel_switch_diode_pfet_gate_out | pixel_ph_step ph_retention at ff_85C_3v6 | CAUGHT | 2 |
| layout_net_open | LVS (netgen, strict parse) | CAUGHT | 1 |
| kit_primitive_missized | kit-cell LVS against the hand reference (netlist/kit/) | CAUGHT | 1 |
| pixel_switch_well_to_vdd | pixel_leakage leakage_drift | CAUGHT | 1 |
| layout_missing_guard_ring | guard-ring check (axtrode.signoff.ringcheck) | CAUGHT | 0 |
| spec_limit_moved_without_reason | spec loader | CAUGHT | 0 |

## Unit tests, slowest (pytest --durations)

| s | phase | test |
|---|---|---|
| 406.9 | setup | `tests/test_layout_signoff.py::test_kit_cell_signs_off_clean[kit_nfet_w1_l0p5]` |
| 309.6 | call | `tests/test_buffer_crosscheck.py::test_offset_spread_against_the_pelgrom_hand_analysis` |
| 123.0 | call | `tests/test_buffer_benches.py::test_offset_monte_carlo_reproducible_any_worker_count` |
| 108.6 | setup | `tests/test_block_layout.py::test_block_signs_off_clean[isfet_pixel]` |
| 106.1 | call | `tests/test_buffer_crosscheck.py::test_loop_rows_agree_with_middlebrook_and_the_closed_loop[ff_85C_3v0]` |
| 85.6 | call | `tests/test_buffer_crosscheck.py::test_loop_rows_agree_with_middlebrook_and_the_closed_loop[sf_-40C_3v0]` |
| 76.9 | call | `tests/test_sizing_run.py::test_sizing_writes_and_matches_committed` |
| 60.4 | call | `tests/test_characterize.py::test_jobs_cover_full_set_and_mc` |
| 59.4 | call | `tests/test_models.py::test_derived_library_simulates_what_the_kit_library_does[ss_mm--40]` |
| 47.6 | call | `tests/test_models.py::test_derived_library_simulates_what_the_kit_library_does[ff_mm-85]` |
| 38.1 | setup | `tests/test_corners_sim.py::test_ss_ff_bracket_tt` |
| 31.9 | call | `tests/test_pixel_benches.py::test_drift_monte_carlo_is_reproducible` |
| 29.0 | call | `tests/test_frontend.py::test_frontend_bench_measures[ph_step]` |
| 21.7 | call | `tests/test_spec.py::test_check_fails_on_planted_out_of_limit_record` |
| 17.1 | call | `tests/test_frontend.py::test_frontend_bench_measures[gain]` |

## Every deck of the flow and the faults, longest first

| deck | wall s | CPU s |
|---|---|---|
| col_hold_mc_tt_85C_3v3_20261217 | 371.0 | 72.8 |
| col_hold_tt_27C_3v3_pex | 360.9 | 180.3 |
| col_hold_ss_85C_3v0_pex | 343.9 | 164.9 |
| col_hold_mc_tt_85C_3v3_20261216 | 306.8 | 72.3 |
| col_hold_mc_tt_85C_3v3_20261218 | 306.3 | 71.5 |
| col_hold_ff_-40C_3v6_pex | 305.1 | 185.8 |
| col_hold_ff_85C_3v6_pex | 278.6 | 172.7 |
| col_hold_mc_ff_85C_3v6_20261219 | 261.4 | 70.3 |
| col_hold_mc_ff_85C_3v6_20261218 | 259.5 | 68.5 |
| col_hold_mc_tt_85C_3v3_20261219 | 226.7 | 67.6 |
| col_hold_tt_27C_3v3 | 207.5 | 68.8 |
| col_hold_ss_85C_3v0 | 196.2 | 63.2 |
| col_scan_ff_-40C_3v6 | 192.8 | 27.0 |
| buf_offset_schematic_ci_ss_-40C_3v0_0 | 191.3 | 31.6 |
| col_scan_ff_85C_3v6 | 189.2 | 26.7 |
| buf_offset_schematic_ci_tt_-40C_3v0_1 | 188.8 | 31.5 |
| col_scan_tt_27C_3v3 | 182.0 | 25.5 |
| buf_offset_schematic_ci_ss_-40C_3v0_1 | 176.3 | 29.8 |
| buf_offset_schematic_ci_ff_-40C_3v0_0 | 173.1 | 32.6 |
| buf_offset_schematic_ci_ff_-40C_3v0_1 | 173.0 | 32.5 |
| buf_offset_schematic_ci_sf_85C_3v0_1 | 172.9 | 32.5 |
| buf_offset_schematic_ci_sf_85C_3v0_0 | 172.7 | 32.4 |
| col_scan_ss_85C_3v0 | 171.6 | 24.3 |
| buf_offset_schematic_ci_tt_-40C_3v0_0 | 171.6 | 29.8 |
| col_hold_ff_-40C_3v6 | 169.2 | 71.8 |
| col_hold_ff_85C_3v6 | 162.3 | 68.1 |
| col_scan_ff_-40C_3v6_pex | 153.5 | 69.2 |
| col_scan_ff_85C_3v6_pex | 152.8 | 66.7 |
| col_hold_mc_ff_85C_3v6_20261216 | 148.2 | 70.0 |
| col_hold_mc_ff_85C_3v6_20261217 | 147.3 | 69.7 |
| buf_offset_extracted_ci_ss_-40C_3v0_0 | 140.8 | 49.5 |
| buf_offset_extracted_ci_sf_85C_3v0_1 | 140.7 | 51.0 |
| buf_offset_extracted_ci_ff_-40C_3v0_0 | 140.0 | 51.3 |
| buf_offset_extracted_ci_sf_85C_3v0_0 | 139.8 | 51.2 |
| buf_offset_extracted_ci_ff_-40C_3v0_1 | 139.7 | 51.6 |
| buf_offset_schematic_ci_fs_-40C_3v0_1 | 138.8 | 30.2 |
| buf_offset_schematic_ci_fs_-40C_3v0_0 | 138.4 | 30.1 |
| buf_offset_extracted_ci_tt_-40C_3v0_0 | 135.5 | 50.1 |
| buf_offset_extracted_ci_ss_-40C_3v0_1 | 125.5 | 49.1 |
| buf_offset_extracted_ci_tt_-40C_3v0_1 | 123.9 | 49.5 |
| diff_ac_mc_0 | 116.3 | 31.2 |
| diff_ac_mc_1 | 113.9 | 32.2 |
| col_scan_tt_27C_3v3_pex | 109.3 | 65.8 |
| buf_step_fault_xmop_div4_fs_-40C_3v6 | 103.0 | 20.5 |
| col_scan_ss_85C_3v0_pex | 100.3 | 65.0 |
| buf_offset_extracted_ci_fs_-40C_3v0_0 | 90.6 | 52.0 |
| buf_step_fault_xmop_div10_ff_-40C_3v6 | 89.3 | 17.7 |
| diff_drift_tt_85C_3v3_20261217_15_30.001s_3719a827 | 84.9 | 42.1 |
| diff_drift_tt_85C_3v3_20261216_15_30.001s_3719a827 | 84.9 | 42.1 |
| buf_lg_schematic_sf_-40C_3v0 | 84.6 | 20.9 |
| buf_offset_extracted_ci_fs_-40C_3v0_1 | 79.0 | 51.5 |
| buf_step_fault_xmop_div4_ff_-40C_3v6 | 78.0 | 19.5 |
| buf_step_fault_xmop_div10_tt_27C_3v3 | 75.2 | 14.9 |
| buf_offset_schematic_ci_fs_-40C_3v0_nodeset | 74.4 | 16.4 |
| buf_step_schematic_ff_85C_3v6 | 71.9 | 17.7 |
| buf_step_fault_xmop_div4_tt_27C_3v3 | 70.8 | 17.7 |
| diff_drift_ff_85C_3v6_20261216_15_30.001s_3719a827 | 69.6 | 42.4 |
| buf_step_schematic_ss_85C_3v0 | 69.5 | 17.2 |
| buf_offset_schematic_ci_ff_-40C_3v0_nodeset | 69.4 | 16.0 |
| diff_drift_ff_85C_3v6_20261217_15_30.001s_3719a827 | 67.3 | 41.6 |
| buf_step_fault_xmop_div4_sf_85C_3v0 | 66.0 | 11.4 |
| col_scan_tt_27C_3v3_45298641 | 65.5 | 22.2 |
| buf_step_fault_xmop_div10_ff_85C_3v6 | 65.1 | 12.9 |
| buf_step_fault_xmop_div10_fs_-40C_3v6 | 63.5 | 19.7 |
| pixel_ph_mc_tt_85C_3v3_20261216_30_pex | 63.3 | 47.7 |
| buf_lg_fault_xmon_div4_fs_-40C_3v6 | 63.3 | 14.0 |
| buf_lg_schematic_ff_85C_3v6 | 61.5 | 15.1 |
| buf_lg_fault_xmon_div4_ff_-40C_3v6 | 59.2 | 13.7 |
| buf_offset_schematic_ci_ss_-40C_3v0_nodeset | 56.8 | 13.6 |
| buf_step_fault_xmop_div10_ss_85C_3v0 | 56.4 | 11.2 |
| buf_offset_schematic_ci_sf_85C_3v0_nodeset | 56.4 | 13.3 |
| buf_lg_fault_xmon_div10_ss_85C_3v0 | 55.8 | 10.9 |
| buf_step_extracted_ff_-40C_3v6 | 55.1 | 26.1 |
| buf_lg_fault_xmon_div4_ff_85C_3v6 | 52.8 | 12.5 |
| buf_step_fault_xmop_div4_ff_85C_3v6 | 52.6 | 13.2 |
| buf_lg_schematic_tt_27C_3v3 | 51.9 | 12.8 |
| buf_step_fault_xmop_div10_sf_85C_3v0 | 51.2 | 11.4 |
| buf_step_extracted_ff_85C_3v6 | 50.9 | 23.4 |
| buf_lg_fault_xmon_div10_ff_-40C_3v6 | 50.6 | 13.7 |
| buf_offset_extracted_ci_fs_-40C_3v0_nodeset | 49.2 | 19.2 |
| buf_lg_extracted_tt_27C_3v3 | 48.9 | 22.8 |
| diff_drift_tt_85C_3v3_20261216_15_30.001s_709f38d0 | 48.6 | 14.9 |
| buf_lg_extracted_ff_-40C_3v6 | 48.4 | 24.3 |
| buf_lg_fault_xmon_div10_tt_27C_3v3 | 47.5 | 10.7 |
| buf_lg_fault_xmon_div4_ff_85C_3v0 | 47.3 | 11.3 |
| pixel_leak_mc_ff_85C_3v6_20261216_30_30.001s_pex | 46.9 | 39.5 |
| buf_lg_extracted_ff_85C_3v6 | 46.8 | 23.2 |
| pixel_leak_mc_tt_85C_3v3_20261216_30_30.001s_pex | 46.7 | 37.4 |
| buf_step_extracted_fs_-40C_3v6 | 46.6 | 23.9 |
| buf_lg_extracted_ss_85C_3v0 | 46.3 | 21.6 |
| buf_offset_schematic_ci_tt_-40C_3v0_nodeset | 46.1 | 13.8 |
| buf_lg_fault_xmon_div10_fs_-40C_3v6 | 45.9 | 11.7 |
| buf_step_schematic_tt_27C_3v3 | 45.4 | 22.7 |
| buf_lg_fault_xmon_div10_ff_85C_3v6 | 45.1 | 12.4 |
| buf_step_fault_xmop_div4_ss_85C_3v0 | 45.1 | 11.3 |
| buf_step_extracted_sf_85C_3v0 | 43.6 | 20.9 |
| buf_step_extracted_tt_27C_3v3 | 43.3 | 21.0 |
| buf_step_extracted_ss_85C_3v0 | 41.6 | 19.8 |
| buf_lg_extracted_sf_-40C_3v0 | 41.4 | 25.7 |
| buf_lg_extracted_ff_85C_3v0 | 40.5 | 24.4 |
| buf_offset_extracted_ci_tt_-40C_3v0_nodeset | 40.3 | 18.3 |
| pixel_leak_mc_ff_85C_3v6_20261216_30_30.001s | 39.7 | 15.8 |
| buf_step_schematic_fs_-40C_3v6 | 39.1 | 24.9 |
| col_powerup_ff_85C_3v6_pex | 38.9 | 22.6 |
| buf_lg_fault_xmon_div4_sf_85C_3v0 | 38.7 | 10.3 |
| buf_step_schematic_ff_-40C_3v6 | 37.9 | 18.4 |
| diff_drift_ff_85C_3v6_20261217_15_30.001s_709f38d0 | 37.7 | 16.0 |
| buf_lg_fault_xmon_div10_sf_85C_3v0 | 37.6 | 9.6 |
| buf_lg_extracted_sf_85C_3v0 | 37.5 | 24.3 |
| diff_drift_tt_85C_3v3_20261217_15_30.001s_709f38d0 | 37.4 | 15.5 |
| buf_lg_extracted_fs_-40C_3v6 | 37.3 | 27.0 |
| buf_lg_fault_xmon_div10_sf_-40C_3v0 | 37.0 | 10.2 |
| diff_drift_ff_85C_3v6_20261216_15_30.001s_709f38d0 | 36.8 | 15.8 |
| buf_lg_fault_xmon_div10_ff_85C_3v0 | 36.5 | 10.2 |
| buf_lg_schematic_ff_-40C_3v6 | 34.8 | 16.9 |
| diff_tc_ff_3.6_extracted_pex_ci_2 | 34.6 | 20.9 |
| buf_lg_schematic_fs_-40C_3v6 | 33.9 | 16.5 |
| buf_lg_fault_xmon_div4_ss_85C_3v0 | 33.5 | 11.0 |
| buf_lg_fault_xmon_div4_tt_27C_3v3 | 33.2 | 10.9 |
| buf_offset_extracted_ci_ff_-40C_3v0_nodeset | 33.1 | 20.0 |
| diff_ac_ff_-40C_3v6_pex | 32.9 | 14.8 |
| col_powerup_ff_-40C_3v6 | 30.9 | 5.5 |
| buf_step_schematic_sf_85C_3v0 | 30.5 | 15.3 |
| col_powerup_ff_85C_3v6_a0_pex | 30.4 | 22.9 |
| diff_ac_tt_27C_3v3_pex | 30.0 | 12.9 |
| diff_tc_tt_3.3_extracted_pex_ci_2 | 29.6 | 17.4 |
| diff_ph_tt_27C_3v3_pex | 29.4 | 13.1 |
| diff_ac_ff_85C_3v6_pex | 29.4 | 12.6 |
| diff_tcmc_tt_3.3_20261216_30_709f38d0_ci_1 | 29.0 | 7.8 |
| diff_ph_ff_85C_3v6_pex | 28.1 | 14.2 |
| diff_ph_ss_85C_3v0_pex | 27.7 | 11.9 |
| buf_offset_extracted_ci_sf_85C_3v0_nodeset | 27.6 | 16.6 |
| diff_ac_ss_85C_3v0_pex | 27.6 | 11.6 |
| diff_tc_ss_3_extracted_pex_ci_2 | 27.6 | 17.3 |
| col_powerup_ff_-40C_3v6_a0 | 26.8 | 5.3 |
| buf_offset_extracted_ci_ss_-40C_3v0_nodeset | 26.8 | 17.2 |
| buf_lg_schematic_ff_85C_3v0 | 26.3 | 13.1 |
| col_powerup_tt_27C_3v3_pex | 26.2 | 11.4 |
| buf_lg_fault_xmon_div4_sf_-40C_3v0 | 26.1 | 12.5 |
| col_powerup_ss_85C_3v0_a0 | 25.5 | 5.3 |
| col_powerup_ff_85C_3v6 | 25.4 | 5.8 |
| col_powerup_ff_-40C_3v6_pex | 25.3 | 12.6 |
| col_powerup_ff_85C_3v6_a0 | 24.9 | 5.3 |
| buf_lg_schematic_ss_85C_3v0 | 24.8 | 12.4 |
| col_powerup_ss_85C_3v0_pex | 24.6 | 10.6 |
| col_powerup_tt_27C_3v3_a0 | 24.2 | 5.2 |
| fe_ph_tt_27C_3v3_bf10efec | 23.9 | 5.9 |
| buf_lg_schematic_sf_85C_3v0 | 23.1 | 11.5 |
| col_powerup_ss_85C_3v0 | 23.1 | 5.5 |
| diff_ac_ff_-40C_3v6 | 21.5 | 5.5 |
| diff_ph_ss_85C_3v0 | 21.4 | 5.0 |
| pixel_leak_mc_ff_85C_3v6_20261216_30_30.001s_b66ef422 | 20.8 | 15.9 |
| col_scan_tt_27C_3v3_4c33f540 | 20.4 | 20.3 |
| diff_ac_tt_27C_3v3 | 20.1 | 5.0 |
| buf_swing_extracted_tt_27C_3v3 | 19.8 | 8.8 |
| col_powerup_ff_-40C_3v6_a0_pex | 19.7 | 11.9 |
| diff_tcmc_tt_3.3_20261216_30_709f38d0_ci_2 | 19.2 | 15.1 |
| diff_tcmc_tt_3.3_20261218_5_3719a827_ci_2 | 18.9 | 11.4 |
| col_powerup_tt_27C_3v3_a0_pex | 18.7 | 11.3 |
| fe_ph_tt_27C_3v3 | 18.6 | 4.6 |
| buf_swing_extracted_ff_85C_3v6 | 18.6 | 9.8 |
| diff_ph_ff_-40C_3v6_pex | 18.5 | 13.4 |
| diff_tcmc_tt_3.3_20261216_5_3719a827_ci_2 | 18.4 | 11.2 |
| diff_ac_ss_85C_3v0 | 18.4 | 4.6 |
| diff_ac_ff_85C_3v6 | 18.3 | 4.6 |
| diff_tcmc_tt_3.3_20261220_5_3719a827_ci_2 | 17.7 | 11.1 |
| fe_ph_ff_-40C_3v6_pex | 17.3 | 8.8 |
| pixel_ph_mc_tt_85C_3v3_20261216_30 | 17.3 | 17.2 |
| fe_ph_ff_85C_3v6_pex | 17.2 | 8.7 |
| pixel_leak_mc_tt_85C_3v3_20261216_30_30.001s_b66ef422 | 16.8 | 15.6 |
| col_powerup_tt_27C_3v3 | 16.6 | 5.5 |
| pixel_leak_mc_tt_85C_3v3_20261216_30_30.001s | 15.3 | 15.1 |
| col_powerup_ss_85C_3v0_a0_pex | 15.1 | 10.8 |
| fe_ph_tt_27C_3v3_pex | 14.9 | 9.2 |
| diff_tcmc_tt_3.3_20261221_5_3719a827_ci_2 | 14.8 | 10.4 |
| diff_tcmc_tt_3.3_20261219_5_3719a827_ci_2 | 14.5 | 10.9 |
| diff_tcmc_tt_3.3_20261217_5_3719a827_ci_2 | 14.5 | 10.9 |
| fe_gain_ff_85C_3v6_pex | 14.1 | 6.3 |
| fe_gain_ff_-40C_3v6_pex | 14.1 | 6.3 |
| buf_swing_extracted_ff_-40C_3v6 | 13.4 | 9.2 |
| pixel_gain_mc_pex | 12.9 | 7.8 |
| fe_ph_ff_-40C_3v6 | 11.2 | 5.4 |
| buf_swing_schematic_ff_-40C_3v6 | 11.1 | 5.3 |
| diff_tc_ss_3_schematic_ci_1 | 10.8 | 2.4 |
| fe_ph_ss_85C_3v0_pex | 10.6 | 7.8 |
| buf_swing_schematic_tt_27C_3v3 | 10.4 | 5.2 |
| buf_swing_schematic_ff_85C_3v6 | 10.3 | 5.1 |
| fe_ph_ss_85C_3v0 | 9.9 | 5.0 |
| col_powerup_tt_27C_3v3_19d8ae38 | 9.9 | 4.9 |
| fe_ph_ff_85C_3v6 | 9.8 | 4.5 |
| buf_swing_schematic_ss_85C_3v0 | 9.4 | 4.7 |
| diff_ph_tt_27C_3v3 | 9.3 | 4.3 |
| diff_ac_tt_27C_3v3_8dc62f8f | 9.0 | 4.5 |
| diff_tc_tt_3.3_extracted_pex_ci_1 | 8.7 | 3.8 |
| col_powerup_tt_27C_3v3_a0_19d8ae38 | 8.7 | 5.0 |
| diff_tc_tt_3.3_schematic_ci_1 | 8.6 | 2.3 |
| diff_tc_ss_3_extracted_pex_ci_1 | 8.6 | 3.7 |
| pixel_bias_mc_pex | 8.5 | 6.8 |
| fe_gain_tt_27C_3v3_pex | 8.2 | 5.0 |
| buf_swing_extracted_ss_85C_3v0 | 7.7 | 5.8 |
| fe_gain_ss_85C_3v0_pex | 7.5 | 4.7 |
| buf_q_schematic_tt_27C_3v3 | 7.5 | 1.8 |
| fe_quiescent_tt_27C_3v3_pex | 7.1 | 2.8 |
| buf_q_extracted_ss_85C_3v0 | 7.0 | 2.7 |
| buf_q_schematic_ff_85C_3v6 | 6.9 | 1.7 |
| fe_quiescent_ss_85C_3v0_pex | 6.8 | 2.5 |
| buf_q_extracted_ff_-40C_3v6 | 6.7 | 2.9 |
| diff_tcmc_tt_3.3_20261220_5_3719a827_ci_1 | 6.5 | 3.1 |
| buf_q_extracted_tt_27C_3v3 | 6.4 | 2.5 |
| diff_tcmc_tt_3.3_20261221_5_3719a827_ci_1 | 6.4 | 3.0 |
| pixel_reset_mc_pex | 6.3 | 6.3 |
| fe_gain_ff_-40C_3v6 | 6.2 | 3.2 |
| diff_tc_ff_3.6_extracted_pex_ci_1 | 6.1 | 3.7 |
| fe_gain_ff_85C_3v6 | 6.0 | 3.0 |
| fe_gain_tt_27C_3v3 | 5.8 | 2.9 |
| fe_gain_ss_85C_3v0 | 5.6 | 2.8 |
| diff_tc_ff_3.6_schematic_ci_1 | 5.6 | 2.8 |
| diff_ph_ff_-40C_3v6 | 5.4 | 5.4 |
| diff_tcmc_tt_3.3_20261217_5_3719a827_ci_1 | 5.0 | 3.0 |
| diff_tc_tt_3.3_schematic_ci_2 | 4.8 | 2.1 |
| diff_ph_ff_85C_3v6 | 4.7 | 4.6 |
| fe_quiescent_ff_-40C_3v6_pex | 4.6 | 2.7 |
| diff_tcmc_tt_3.3_20261216_5_3719a827_ci_1 | 4.5 | 2.9 |
| diff_tcmc_tt_3.3_20261219_5_3719a827_ci_1 | 4.5 | 3.1 |
| diff_tcmc_tt_3.3_20261218_5_3719a827_ci_1 | 4.5 | 3.0 |
| diff_tc_ss_3_schematic_ci_2 | 4.5 | 2.2 |
| pixel_stability_tt_27C_3v3_pex | 4.4 | 2.7 |
| pixel_leak_ss_85C_3v0 | 4.4 | 2.2 |
| pixel_bias_mc | 4.4 | 4.4 |
| diff_tc_ff_3.6_schematic_ci_2 | 4.3 | 2.2 |
| fe_quiescent_ff_85C_3v6_pex | 4.3 | 2.6 |
| buf_q_extracted_ff_85C_3v6 | 4.3 | 2.6 |
| fe_quiescent_tt_27C_3v3 | 4.3 | 2.1 |
| pixel_leak_tt_27C_3v3_pex | 4.2 | 2.5 |
| pixel_reset_mc | 4.1 | 4.1 |
| pixel_leak_ff_85C_3v6_pex | 4.0 | 2.4 |
| pixel_ph_ff_85C_3v6_pex | 4.0 | 1.8 |
| fe_quiescent_ss_85C_3v0 | 3.8 | 1.9 |
| pixel_ph_ff_-40C_3v6_pex | 3.8 | 1.9 |
| buf_q_schematic_ff_-40C_3v6 | 3.7 | 1.8 |
| pixel_reset_ff_-40C_3v6_pex | 3.6 | 2.2 |
| pixel_reset_ss_85C_3v0 | 3.5 | 1.8 |
| fe_quiescent_ff_-40C_3v6 | 3.5 | 1.8 |
| pixel_leak_ff_-40C_3v6_pex | 3.4 | 2.5 |
| pixel_stability_tt_27C_3v3 | 3.4 | 1.7 |
| buf_q_schematic_ss_85C_3v0 | 3.4 | 1.7 |
| fe_quiescent_ff_85C_3v6 | 3.3 | 1.8 |
| pixel_reset_tt_27C_3v3 | 3.3 | 1.8 |
| pixel_leak_ss_85C_3v0_pex | 3.3 | 2.4 |
| col_law_ff_-40C_3v6_sch | 3.2 | 1.3 |
| pixel_reset_ss_85C_3v0_pex | 3.2 | 2.2 |
| pixel_stability_ff_-40C_3v6_pex | 3.1 | 2.0 |
| pixel_ph_ss_85C_3v0_pex | 3.1 | 1.9 |
| pixel_reset_ff_-40C_3v6 | 3.0 | 1.7 |
| pixel_reset_tt_27C_3v3_pex | 3.0 | 2.3 |
| pixel_reset_ff_85C_3v6 | 3.0 | 1.7 |
| pixel_stability_ss_85C_3v0_pex | 3.0 | 2.2 |
| pixel_ph_ss_85C_3v0 | 3.0 | 1.5 |
| pixel_gain_ss_85C_3v0 | 2.9 | 1.5 |
| pixel_gain_tt_27C_3v3 | 2.9 | 1.4 |
| pixel_gain_ff_-40C_3v6 | 2.9 | 1.4 |
| pixel_gain_tt_27C_3v3_8fbf6a41 | 2.9 | 1.4 |
| pixel_reset_ff_85C_3v6_pex | 2.9 | 2.1 |
| col_law_tt_85C_3v3_mc20261216 | 2.8 | 1.3 |
| pixel_ph_fs_85C_3v6_pex | 2.8 | 1.7 |
| pixel_stability_ff_85C_3v6_pex | 2.8 | 2.0 |
| pixel_ph_tt_27C_3v3 | 2.7 | 1.5 |
| pixel_noise_ss_85C_3v0 | 2.7 | 1.3 |
| col_law_ss_85C_3v0_pex | 2.6 | 1.3 |
| col_law_ss_85C_3v0_sch | 2.6 | 1.3 |
| pixel_noise_tt_27C_3v3 | 2.6 | 1.3 |
| pixel_gain_ss_85C_3v0_pex | 2.6 | 1.6 |
| col_law_tt_27C_3v3_sch | 2.6 | 1.3 |
| pixel_gain_ff_85C_3v6_pex | 2.5 | 1.5 |
| pixel_quiescent_ss_85C_3v0_pex | 2.5 | 1.5 |
| pixel_quiescent_ff_-40C_3v6 | 2.5 | 1.3 |
| pixel_quiescent_ff_85C_3v6 | 2.5 | 1.3 |
| pixel_leak_ff_-40C_3v6 | 2.5 | 2.1 |
| pixel_ph_tt_27C_3v3_pex | 2.5 | 1.8 |
| pixel_quiescent_ss_85C_3v0 | 2.4 | 1.2 |
| pixel_quiescent_tt_27C_3v3 | 2.4 | 1.2 |
| pixel_quiescent_ff_85C_3v6_pex | 2.4 | 1.4 |
| pixel_leak_ff_85C_3v6 | 2.2 | 2.1 |
| col_law_ff_85C_3v6_pex | 2.2 | 1.3 |
| col_law_ff_-40C_3v6_pex | 2.1 | 1.3 |
| pixel_gain_mc | 2.1 | 2.1 |
| pixel_leak_tt_27C_3v3 | 2.1 | 2.1 |
| pixel_noise_ff_-40C_3v6 | 2.1 | 1.4 |
| pixel_gain_ff_-40C_3v6_pex | 2.0 | 1.5 |
| pixel_gain_tt_27C_3v3_pex | 2.0 | 1.5 |
| pixel_quiescent_ff_-40C_3v6_pex | 2.0 | 1.5 |
| pixel_noise_ff_85C_3v6_pex | 1.9 | 1.3 |
| pixel_quiescent_tt_27C_3v3_pex | 1.9 | 1.4 |
| pixel_noise_ff_-40C_3v6_pex | 1.9 | 1.2 |
| pixel_noise_tt_27C_3v3_pex | 1.8 | 1.3 |
| pixel_stability_ff_-40C_3v6 | 1.8 | 1.7 |
| diff_law_tt_85C_3v3_pixel_b606d9be | 1.8 | 1.1 |
| pixel_stability_ff_85C_3v6 | 1.7 | 1.7 |
| pixel_stability_ss_85C_3v0 | 1.7 | 1.7 |
| pixel_ph_fs_85C_3v6 | 1.7 | 1.4 |
| pixel_ph_ff_85C_3v6 | 1.7 | 1.5 |
| pixel_noise_ss_85C_3v0_pex | 1.6 | 1.3 |
| pixel_ph_ff_-40C_3v6 | 1.6 | 1.5 |
| fe_cf_pex | 1.6 | 1.2 |
| pixel_gain_ff_85C_3v6 | 1.5 | 1.5 |
| pixel_ph_ff_85C_3v6_3d38859f | 1.5 | 1.5 |
| pixel_ph_ff_85C_3v6_5f887fca | 1.5 | 1.5 |
| pixel_ph_ff_85C_3v6_7e2f6a6e | 1.4 | 1.4 |
| pixel_ph_ff_85C_3v6_901e28d2 | 1.4 | 1.4 |
| pixel_noise_ff_85C_3v6 | 1.4 | 1.4 |
| col_law_tt_27C_3v3_pex | 1.3 | 1.3 |
| col_law_ff_85C_3v6_sch | 1.3 | 1.3 |
| fe_cf | 1.1 | 1.1 |

## Every deck of the unit tests, longest first

| deck | wall s | CPU s |
|---|---|---|
| xcheck_offset_tt_1 | 157.5 | 30.5 |
| xcheck_offset_tt_0 | 157.0 | 30.4 |
| xcheck_offset_tt_nodeset | 101.9 | 17.5 |
| buf_lg_xcheck_tian_sf_-40C_3v0 | 30.7 | 15.3 |
| xcheck_mb_i_ff_85C_3v0 | 30.0 | 7.4 |
| buf_lg_xcheck_tian_ff_85C_3v0 | 29.1 | 14.5 |
| fe_ph_tt_27C_3v3 | 26.3 | 5.9 |
| sizing_pixel_leak_ss_85C_3v0 | 26.0 | 1.4 |
| xcheck_cl_ff_85C_3v0 | 23.6 | 7.2 |
| xcheck_mb_v_ff_85C_3v0 | 16.9 | 8.5 |
| xcheck_mb_i_sf_-40C_3v0 | 16.9 | 8.0 |
| xcheck_mb_v_sf_-40C_3v0 | 16.8 | 8.4 |
| xcheck_cl_sf_-40C_3v0 | 15.7 | 7.8 |
| fe_quiescent_tt_27C_3v3 | 15.6 | 2.7 |
| fe_gain_tt_27C_3v3 | 15.2 | 3.3 |
| pixel_leak_mc_ff_85C_3v6_20261216_4_0.2s | 14.1 | 1.7 |
| pixel_leak_mc_ff_85C_3v6_20261216_2_0.2s | 13.6 | 1.5 |
| pixel_leak_mc_ff_85C_3v6_20261217_2_0.2s | 12.5 | 1.5 |
| sizing_pixel_devices | 10.8 | 1.3 |
| corner_probe_fs | 8.3 | 1.4 |
| corner_probe_sf | 8.3 | 1.4 |
| sizing_iso_ss_85C_3v0_2.7 | 8.0 | 1.3 |
| corner_probe_ff | 7.3 | 1.4 |
| fe_cf | 7.1 | 1.4 |
| corner_probe_tt | 7.1 | 1.4 |
| corner_probe_ss | 6.9 | 1.4 |
| sizing_iso_ff_85C_3v6_2.7 | 6.8 | 1.3 |
| sizing_pixel_leak_tt_27C_3v3 | 6.7 | 1.3 |
| sizing_iso_ff_85C_3v6_2 | 6.7 | 1.3 |
| sizing_iso_ff_-40C_3v6_2 | 6.7 | 1.3 |
| sizing_iso_ff_-40C_3v6_2.7 | 6.7 | 1.3 |
| law_hot | 6.4 | 1.3 |
| law_cold | 6.3 | 1.2 |
| sizing_buffer | 4.6 | 1.5 |
| sizing_buffer | 4.5 | 1.5 |
| sizing_pixel_leak_ff_-40C_3v6 | 4.2 | 1.4 |
| sizing_pixel_leak_ff_85C_3v6 | 4.0 | 1.3 |
| sizing_iso_tt_27C_3v3_2 | 4.0 | 1.3 |
| sizing_iso_tt_27C_3v3_2.7 | 3.9 | 1.3 |
| sizing_iso_ss_85C_3v0_2 | 3.9 | 1.3 |
