# Where CI's time goes

Run: taskset -c 0,1 bash .ci/run on a fresh clone of 388e0de, 2026-12-19, 2 cores (CI=true, empty HOME); alone for its first 72 min, then two single-core ngspice study decks on cores 6,7, from +83 min the datasheet's info benches (~3 min, cores 2-5) and a make characterize subset on cores 6,7. Written by `python -m axtrode.budget` from that run's log and build folder; the README's cost table quotes it.

## Streams (`[make test +MM:SS]` lines)

| at | what ended |
|---|---|
| 0:00 | on 2 core(s): layout -> sign-off -> extracted benches; beside: unit tests, schematic benches, planted faults (0.0 CPU-min) |
| 7:21 | layout done (5.6 CPU-min) |
| 14:05 | signoff done (12.1 CPU-min) |
| 37:25 | unit tests done (11.6 CPU-min) |
| 79:44 | planted faults done (21.5 CPU-min) |
| 85:40 | schematic benches done (51.6 CPU-min) |
| 110:37 | pex-benches done (212.5 CPU-min) |
| 110:39 | end (212.6 CPU-min) |

make test: PASSED. ngspice: 300 decks of the flow and faults (366.3 min wall, summed over parallel runs), 43 of the unit tests (13.4 min); 176.2 CPU-min in all.

## Benches (wall of each bench, its decks run in parallel)

| bench | view | records | unmeasured | wall s |
|---|---|---|---|---|
| column_powerup | extracted | 8 | 0 | 2757.1 |
| column_hold_mc | schematic | 2 | 0 | 1384.1 |
| column_hold | schematic | 4 | 0 | 1049.9 |
| buffer_offset | extracted | 5 | 0 | 778.1 |
| column_scan | schematic | 36 | 0 | 671.1 |
| buffer_offset | schematic | 5 | 0 | 630.0 |
| column_hold | extracted | 4 | 0 | 589.5 |
| column_scan | extracted | 36 | 0 | 415.9 |
| column_powerup | schematic | 8 | 0 | 271.2 |
| diff_ac | schematic | 19 | 0 | 271.0 |
| pixel_leakage | extracted | 8 | 0 | 254.6 |
| buffer_loopgain | extracted | 40 | 0 | 209.3 |
| buffer_step | schematic | 30 | 0 | 172.5 |
| diff_drift | schematic | 2 | 0 | 157.1 |
| diff_drift | extracted | 2 | 0 | 138.5 |
| buffer_step | extracted | 30 | 0 | 135.7 |
| diff_tc | extracted | 4 | 0 | 132.1 |
| diff_tc | schematic | 4 | 0 | 128.7 |
| buffer_loopgain | schematic | 40 | 0 | 121.4 |
| diff_ph | schematic | 4 | 0 | 92.9 |
| pixel_ph_step | extracted | 18 | 0 | 87.5 |
| buffer_swing | extracted | 12 | 0 | 72.0 |
| diff_ac | extracted | 16 | 0 | 49.0 |
| diff_ph | extracted | 4 | 0 | 45.4 |
| buffer_swing | schematic | 12 | 0 | 40.8 |
| frontend_ph_step | extracted | 8 | 0 | 31.7 |
| frontend_ph_step | schematic | 8 | 0 | 29.9 |
| pixel_ph_step | schematic | 18 | 0 | 21.6 |
| pixel_stability | schematic | 8 | 0 | 19.2 |
| pixel_stability | extracted | 8 | 0 | 18.5 |
| pixel_reset_track | extracted | 13 | 0 | 17.8 |
| pixel_reset_track | schematic | 13 | 0 | 15.1 |
| pixel_quiescent | extracted | 9 | 0 | 15.0 |
| frontend_gain | extracted | 4 | 0 | 13.4 |
| pixel_leakage | schematic | 8 | 0 | 12.9 |
| frontend_gain | schematic | 4 | 0 | 12.7 |
| pixel_quiescent | schematic | 9 | 0 | 11.2 |
| pixel_gain | extracted | 5 | 0 | 11.0 |
| frontend_quiescent | extracted | 4 | 0 | 8.9 |
| frontend_quiescent | schematic | 4 | 0 | 8.7 |
| pixel_gain | schematic | 5 | 0 | 7.3 |
| buffer_quiescent | extracted | 4 | 0 | 6.6 |
| buffer_quiescent | schematic | 4 | 0 | 5.3 |
| pixel_noise | extracted | 4 | 0 | 2.9 |
| pixel_noise | schematic | 4 | 0 | 2.8 |
| frontend_cf | schematic | 1 | 0 | 0.8 |
| frontend_cf | extracted | 1 | 0 | 0.6 |
| column_hold_mc | extracted | 0 | 0 | 0.3 |
| column_coupling | extracted | 1 | 0 | 0.2 |
| info_buffer_user | extracted | 0 | 0 | 0.0 |
| info_pixel_waves | extracted | 0 | 0 | 0.0 |
| info_buffer_user | schematic | 0 | 0 | 0.0 |
| info_pixel_waves | schematic | 0 | 0 | 0.0 |

## Planted faults

| fault | check | verdict | wall s |
|---|---|---|---|
| pixel_offset_cancel_off | pixel_leakage leakage_drift_mc (Monte Carlo) | CAUGHT | 693 |
| classab_buffer_output_nfet_missized | LVS property check (netgen) | CAUGHT | 607 |
| isfet_frontend_device_missized | LVS property check (netgen) | CAUGHT | 444 |
| isfet_frontend_spacing_cut | DRC (Magic drc(full) and KLayout sky130A_mr.drc) | CAUGHT | 376 |
| isfet_pixel_device_missized | LVS property check (netgen) | CAUGHT | 322 |
| column_select_couples_to_fg | column_scan row_switch_injection | CAUGHT | 177 |
| isfet_column_line_short | LVS (netgen, strict parse) | CAUGHT | 168 |
| pixel_cs_multiplier_off | pixel_ph_step ph_linearity_error (Monte Carlo, tt_mm 85 C) | CAUGHT | 166 |
| column_row_switch_open | column_scan scan_read_error + scan_step_error | CAUGHT | 164 |
| buffer_output_nfet_w_div4 | buffer loop gain vs spec | CAUGHT | 152 |
| isfet_pixel_spacing_cut | DRC (Magic drc(full) and KLayout sky130A_mr.drc) | CAUGHT | 134 |
| isfet_frontend_guard_ring_removed | guard-ring check (axtrode.signoff.ringcheck) | CAUGHT | 125 |
| buffer_output_nfet_w_div10 | buffer loop gain vs spec | CAUGHT | 119 |
| isfet_frontend_net_short | LVS (netgen, strict parse) | CAUGHT | 106 |
| buffer_output_pfet_w_div4 | buffer steps vs spec (peak_source_current) | CAUGHT | 98 |
| buffer_output_pfet_w_div10 | buffer steps vs spec (peak_source_current) | CAUGHT | 74 |
| isfet_frontend_net_open | LVS (netgen, strict parse) | CAUGHT | 53 |
| layout_spacing_cut | DRC (Magic drc(full) and KLayout sky130A_mr.drc) | CAUGHT | 48 |
| column_two_rows_selected | column_powerup powerup_rows_selected | CAUGHT | 47 |
| diff_ref_cf_missized | diff_ac re_tone_rejection | CAUGHT | 43 |
| frontend_iso_gate_on_vdd | frontend_ph_step ph_sensitivity_error at tt_27C_3v3 | CAUGHT | 43 |
| isfet_pixel_guard_ring_removed | guard-ring check (axtrode.signoff.ringcheck) | CAUGHT | 40 |
| unmet_stale_record | make unmet --gate (CI's last step) | CAUGHT | 21 |
| isfet_pixel_net_short | LVS (netgen, strict parse) | CAUGHT | 20 |
| isfet_pixel_net_open | LVS (netgen, strict parse) | CAUGHT | 13 |
| pixel_switch_diode_pfet_gate_out | pixel_ph_step ph_retention at ff_85C_3v6 | CAUGHT | 13 |
| pixel_switch_diode_nfet_gate_fg | pixel_ph_step ph_sensitivity_error at ff_85C_3v6 | CAUGHT | 12 |
| unmet_unrecorded_fail | make unmet --gate (CI's last step) | CAUGHT | 12 |
| pixel_switch_diode_pfet_gate_fg | pixel_ph_step ph_sensitivity_error at ff_85C_3v6 | CAUGHT | 9 |
| pixel_switch_diode_nfet_gate_out | pixel_ph_step ph_retention at ff_85C_3v6 | CAUGHT | 8 |
| check_out_of_limit_record | make check | CAUGHT | 8 |
| pixel_cf_halved | pixel_gain gain_error | CAUGHT | 7 |
| pixel_switch_well_to_vdd | pixel_leakage leakage_drift | CAUGHT | 7 |
| layout_net_short | LVS (netgen, strict parse) | CAUGHT | 4 |
| layout_device_missized | LVS property check (netgen) | CAUGHT | 4 |
| layout_net_open | LVS (netgen, strict parse) | CAUGHT | 2 |
| kit_primitive_missized | kit-cell LVS against the hand reference (netlist/kit/) | CAUGHT | 2 |
| layout_missing_guard_ring | guard-ring check (axtrode.signoff.ringcheck) | CAUGHT | 0 |
| spec_limit_moved_without_reason | spec loader | CAUGHT | 0 |

## Unit tests, slowest (pytest --durations)

| s | phase | test |
|---|---|---|
| 728.3 | setup | `tests/test_layout_signoff.py::test_kit_cell_signs_off_clean[kit_nfet_w1_l0p5]` |
| 268.0 | call | `tests/test_buffer_crosscheck.py::test_offset_spread_against_the_pelgrom_hand_analysis` |
| 217.0 | call | `tests/test_buffer_crosscheck.py::test_loop_rows_agree_with_middlebrook_and_the_closed_loop[ff_85C_3v0]` |
| 213.5 | setup | `tests/test_block_layout.py::test_block_signs_off_clean[isfet_pixel]` |
| 129.5 | call | `tests/test_buffer_crosscheck.py::test_loop_rows_agree_with_middlebrook_and_the_closed_loop[sf_-40C_3v0]` |
| 112.8 | call | `tests/test_buffer_benches.py::test_offset_monte_carlo_reproducible_any_worker_count` |
| 59.4 | call | `tests/test_models.py::test_derived_library_simulates_what_the_kit_library_does[ss_mm--40]` |
| 45.7 | call | `tests/test_models.py::test_derived_library_simulates_what_the_kit_library_does[ff_mm-85]` |
| 40.2 | call | `tests/test_characterize.py::test_jobs_cover_full_set_and_mc` |
| 37.2 | call | `tests/test_frontend.py::test_frontend_bench_measures[ph_step]` |
| 31.4 | call | `tests/test_sizing_run.py::test_sizing_writes_and_matches_committed` |
| 25.2 | call | `tests/test_spec.py::test_check_fails_on_planted_out_of_limit_record` |
| 19.2 | call | `tests/test_unmet.py::test_main_gate_end_to_end` |
| 17.9 | call | `tests/test_pixel_benches.py::test_drift_monte_carlo_is_reproducible` |
| 16.8 | call | `tests/test_unmet.py::test_missing_implementation_is_caught` |

## Every deck of the flow and the faults, longest first

| deck | wall s | CPU s |
|---|---|---|
| col_powerup_ff_-40C_3v6_a0_pex | 2297.1 | 1656.9 |
| col_powerup_tt_27C_3v3_a0_pex | 886.2 | 497.4 |
| col_hold_ff_-40C_3v6 | 578.4 | 134.8 |
| col_hold_ff_85C_3v6 | 508.7 | 127.7 |
| col_hold_tt_27C_3v3 | 496.5 | 131.2 |
| col_hold_ss_85C_3v0 | 465.4 | 120.8 |
| col_powerup_ff_85C_3v6_pex | 435.6 | 217.8 |
| col_scan_ff_-40C_3v6 | 414.9 | 62.3 |
| col_hold_mc_ff_85C_3v6_20261216 | 414.2 | 115.3 |
| col_hold_mc_ff_85C_3v6_20261217 | 413.3 | 115.0 |
| col_powerup_ss_85C_3v0_a0_pex | 398.1 | 282.5 |
| col_scan_ff_85C_3v6 | 378.1 | 62.3 |
| col_hold_mc_ff_85C_3v6_20261218 | 374.8 | 124.9 |
| col_hold_mc_ff_85C_3v6_20261219 | 371.3 | 123.7 |
| col_hold_mc_tt_85C_3v3_20261217 | 326.9 | 115.7 |
| col_hold_mc_tt_85C_3v3_20261216 | 326.3 | 114.9 |
| col_hold_ff_-40C_3v6_pex | 310.7 | 309.4 |
| col_hold_tt_27C_3v3_pex | 300.5 | 300.2 |
| col_hold_ff_85C_3v6_pex | 286.2 | 285.6 |
| col_hold_ss_85C_3v0_pex | 271.3 | 270.6 |
| col_hold_mc_tt_85C_3v3_20261218 | 264.6 | 130.9 |
| col_hold_mc_tt_85C_3v3_20261219 | 257.7 | 127.3 |
| diff_ac_mc_1 | 227.7 | 74.5 |
| buf_offset_extracted_ci_sf_85C_3v0_0 | 218.5 | 72.8 |
| buf_offset_extracted_ci_ff_-40C_3v0_0 | 218.1 | 73.2 |
| buf_offset_extracted_ci_ff_-40C_3v0_1 | 217.9 | 73.1 |
| col_scan_tt_27C_3v3 | 215.2 | 47.8 |
| buf_offset_extracted_ci_tt_-40C_3v0_1 | 214.8 | 77.1 |
| pixel_leak_mc_tt_85C_3v3_20261216_30_60.001s | 214.3 | 52.8 |
| buf_offset_extracted_ci_tt_-40C_3v0_0 | 212.7 | 75.7 |
| col_scan_ss_85C_3v0 | 211.1 | 47.1 |
| col_scan_tt_27C_3v3_pex | 210.1 | 102.9 |
| col_scan_ss_85C_3v0_pex | 209.5 | 102.5 |
| buf_offset_extracted_ci_ss_-40C_3v0_0 | 207.7 | 74.3 |
| buf_offset_extracted_ci_ss_-40C_3v0_1 | 207.5 | 74.0 |
| col_scan_ff_-40C_3v6_pex | 195.4 | 99.6 |
| col_scan_ff_85C_3v6_pex | 191.7 | 95.8 |
| buf_offset_schematic_ci_ff_-40C_3v0_1 | 188.2 | 29.4 |
| buf_offset_extracted_ci_sf_85C_3v0_1 | 178.6 | 71.0 |
| pixel_leak_mc_ff_85C_3v6_20261216_30_60.001s_c1c9b03e | 166.7 | 60.7 |
| col_scan_tt_27C_3v3_23200917 | 162.2 | 54.0 |
| buf_offset_schematic_ci_tt_-40C_3v0_0 | 160.4 | 27.8 |
| pixel_leak_mc_ff_85C_3v6_20261216_30_60.001s | 156.2 | 52.0 |
| diff_ac_mc_0 | 155.7 | 77.6 |
| col_scan_tt_27C_3v3_4c51653b | 140.2 | 46.6 |
| buf_offset_schematic_ci_fs_-40C_3v0_1 | 127.8 | 26.0 |
| buf_offset_extracted_ci_fs_-40C_3v0_0 | 126.9 | 72.6 |
| pixel_leak_mc_tt_85C_3v3_20261216_30_60.001s_c1c9b03e | 125.4 | 62.7 |
| buf_offset_schematic_ci_fs_-40C_3v0_0 | 125.0 | 25.8 |
| pixel_leak_mc_tt_85C_3v3_20261216_30_60.001s_pex | 119.8 | 119.8 |
| pixel_leak_mc_ff_85C_3v6_20261216_30_60.001s_pex | 118.6 | 118.6 |
| buf_offset_extracted_ci_fs_-40C_3v0_1 | 115.4 | 73.0 |
| buf_offset_schematic_ci_ss_-40C_3v0_0 | 111.8 | 25.4 |
| buf_offset_schematic_ci_ss_-40C_3v0_1 | 111.6 | 25.3 |
| buf_offset_schematic_ci_sf_85C_3v0_0 | 107.0 | 31.5 |
| buf_offset_schematic_ci_sf_85C_3v0_1 | 106.7 | 31.2 |
| buf_step_schematic_tt_27C_3v3 | 102.1 | 25.1 |
| buf_offset_schematic_ci_ff_-40C_3v0_0 | 99.8 | 28.5 |
| buf_offset_schematic_ci_tt_-40C_3v0_1 | 95.3 | 25.5 |
| col_powerup_tt_27C_3v3 | 80.0 | 9.9 |
| buf_offset_schematic_ci_ff_-40C_3v0_nodeset | 79.9 | 19.4 |
| col_powerup_ss_85C_3v0 | 79.1 | 9.8 |
| pixel_ph_mc_tt_85C_3v3_20261216_30 | 76.5 | 37.7 |
| diff_drift_ff_85C_3v6_20261217_15_30.001s_51f38635 | 76.1 | 40.2 |
| col_powerup_ff_85C_3v6_a0_pex | 76.1 | 38.0 |
| diff_drift_ff_85C_3v6_20261216_15_30.001s_51f38635 | 75.7 | 40.0 |
| col_powerup_ss_85C_3v0_a0 | 74.5 | 9.9 |
| pixel_ph_mc_tt_85C_3v3_20261216_30_pex | 70.3 | 70.3 |
| diff_drift_tt_85C_3v3_20261216_15_30.001s_51f38635 | 69.9 | 36.6 |
| diff_drift_ff_85C_3v6_20261217_15_30.001s_796bf628 | 69.3 | 69.3 |
| diff_drift_tt_85C_3v3_20261217_15_30.001s_51f38635 | 68.9 | 35.3 |
| buf_step_fault_xmop_div10_tt_27C_3v3 | 68.0 | 18.9 |
| buf_offset_schematic_ci_tt_-40C_3v0_nodeset | 67.5 | 16.6 |
| col_powerup_tt_27C_3v3_a0 | 66.8 | 8.8 |
| buf_offset_extracted_ci_ff_-40C_3v0_nodeset | 65.4 | 34.0 |
| diff_drift_tt_85C_3v3_20261217_15_30.001s_796bf628 | 65.0 | 65.0 |
| diff_drift_tt_85C_3v3_20261216_15_30.001s_796bf628 | 64.6 | 64.5 |
| buf_lg_extracted_tt_27C_3v3 | 63.0 | 27.9 |
| diff_drift_ff_85C_3v6_20261216_15_30.001s_796bf628 | 61.8 | 61.8 |
| buf_lg_fault_xmon_div4_ff_-40C_3v6 | 61.7 | 15.8 |
| buf_step_schematic_sf_85C_3v0 | 61.7 | 15.2 |
| buf_lg_extracted_ss_85C_3v0 | 60.6 | 26.1 |
| buf_lg_fault_xmon_div10_ff_-40C_3v6 | 59.4 | 15.2 |
| buf_offset_schematic_ci_sf_85C_3v0_nodeset | 59.4 | 14.4 |
| buf_offset_extracted_ci_ss_-40C_3v0_nodeset | 59.0 | 30.6 |
| col_powerup_ff_85C_3v6 | 57.4 | 10.3 |
| buf_lg_fault_xmon_div4_ff_85C_3v6 | 57.3 | 14.3 |
| buf_offset_extracted_ci_tt_-40C_3v0_nodeset | 55.8 | 32.3 |
| buf_lg_fault_xmon_div10_ff_85C_3v6 | 55.1 | 13.8 |
| buf_step_fault_xmop_div4_tt_27C_3v3 | 55.0 | 22.6 |
| buf_lg_extracted_ff_-40C_3v6 | 54.7 | 25.7 |
| buf_step_fault_xmop_div10_ss_85C_3v0 | 54.2 | 14.3 |
| buf_lg_fault_xmon_div4_ss_85C_3v0 | 53.5 | 13.4 |
| buf_lg_fault_xmon_div4_tt_27C_3v3 | 53.5 | 13.4 |
| buf_step_schematic_fs_-40C_3v6 | 52.5 | 26.3 |
| diff_ph_ff_85C_3v6 | 52.1 | 12.8 |
| buf_lg_extracted_sf_-40C_3v0 | 51.4 | 31.0 |
| col_powerup_ff_-40C_3v6 | 50.3 | 9.3 |
| diff_tcmc_tt_3.3_20261216_30_51f38635_ci_2 | 49.4 | 49.2 |
| buf_offset_extracted_ci_fs_-40C_3v0_nodeset | 49.1 | 31.3 |
| buf_step_extracted_ff_-40C_3v6 | 49.0 | 29.6 |
| col_powerup_ff_85C_3v6_a0 | 48.5 | 11.3 |
| buf_lg_fault_xmon_div10_ss_85C_3v0 | 48.4 | 12.2 |
| buf_lg_fault_xmon_div10_tt_27C_3v3 | 47.5 | 11.9 |
| buf_offset_extracted_ci_sf_85C_3v0_nodeset | 46.5 | 28.7 |
| buf_lg_extracted_fs_-40C_3v6 | 45.6 | 27.6 |
| buf_step_extracted_fs_-40C_3v6 | 42.9 | 26.6 |
| buf_step_extracted_sf_85C_3v0 | 42.7 | 22.9 |
| buf_swing_extracted_ff_85C_3v6 | 42.4 | 17.6 |
| pixel_ph_mc_tt_85C_3v3_20261216_30_77f48f8d | 42.3 | 41.8 |
| buf_step_extracted_ff_85C_3v6 | 40.9 | 24.7 |
| buf_swing_extracted_ff_-40C_3v6 | 40.5 | 16.4 |
| buf_step_extracted_ss_85C_3v0 | 40.0 | 22.6 |
| col_powerup_ff_-40C_3v6_pex | 39.4 | 16.9 |
| buf_step_fault_xmop_div4_ss_85C_3v0 | 38.4 | 13.7 |
| buf_lg_extracted_ff_85C_3v0 | 38.2 | 25.4 |
| buf_offset_schematic_ci_fs_-40C_3v0_nodeset | 37.7 | 14.5 |
| buf_step_schematic_ff_-40C_3v6 | 36.5 | 18.3 |
| diff_ph_ss_85C_3v0 | 36.1 | 8.9 |
| buf_step_extracted_tt_27C_3v3 | 36.0 | 23.2 |
| col_powerup_ff_-40C_3v6_a0 | 34.9 | 9.9 |
| buf_step_schematic_ff_85C_3v6 | 34.9 | 17.4 |
| diff_tcmc_tt_3.3_20261216_30_51f38635_ci_1 | 34.4 | 19.1 |
| buf_lg_schematic_ff_-40C_3v6 | 33.0 | 16.5 |
| buf_lg_schematic_fs_-40C_3v6 | 31.3 | 15.7 |
| buf_offset_schematic_ci_ss_-40C_3v0_nodeset | 30.4 | 15.2 |
| buf_lg_extracted_sf_85C_3v0 | 29.4 | 20.6 |
| buf_lg_extracted_ff_85C_3v6 | 28.0 | 21.1 |
| buf_lg_schematic_ff_85C_3v6 | 27.7 | 13.8 |
| buf_lg_schematic_sf_-40C_3v0 | 27.7 | 13.8 |
| diff_tc_ss_3_extracted_pex_ci_2 | 27.5 | 27.5 |
| buf_swing_extracted_tt_27C_3v3 | 27.3 | 14.7 |
| buf_step_schematic_ss_85C_3v0 | 26.1 | 13.1 |
| diff_tc_ff_3.6_extracted_pex_ci_2 | 26.0 | 26.0 |
| diff_tc_tt_3.3_extracted_pex_ci_2 | 25.2 | 25.2 |
| diff_ac_tt_27C_3v3_pex | 25.0 | 24.7 |
| diff_ac_ff_-40C_3v6_pex | 24.8 | 24.6 |
| buf_lg_schematic_tt_27C_3v3 | 24.4 | 12.2 |
| buf_lg_schematic_sf_85C_3v0 | 24.1 | 12.1 |
| diff_ph_tt_27C_3v3_pex | 23.6 | 23.5 |
| col_powerup_tt_27C_3v3_pex | 23.3 | 14.1 |
| buf_lg_schematic_ff_85C_3v0 | 22.8 | 12.4 |
| buf_lg_schematic_ss_85C_3v0 | 22.7 | 11.3 |
| buf_swing_extracted_ss_85C_3v0 | 22.7 | 12.6 |
| diff_ac_ss_85C_3v0_pex | 22.2 | 22.1 |
| diff_ac_ff_-40C_3v6 | 21.8 | 8.1 |
| diff_ac_ff_85C_3v6_pex | 21.8 | 21.5 |
| col_powerup_tt_27C_3v3_3828e871 | 21.8 | 7.2 |
| fe_ph_tt_27C_3v3_634943ea | 21.6 | 7.2 |
| diff_ph_ss_85C_3v0_pex | 21.3 | 21.3 |
| diff_ph_ff_-40C_3v6 | 21.3 | 10.3 |
| col_powerup_tt_27C_3v3_a0_3828e871 | 20.7 | 6.9 |
| col_powerup_ss_85C_3v0_pex | 20.4 | 15.3 |
| diff_tcmc_tt_3.3_20261217_5_796bf628_ci_2 | 20.0 | 20.0 |
| diff_ph_ff_85C_3v6_pex | 19.9 | 19.9 |
| buf_swing_schematic_tt_27C_3v3 | 19.4 | 4.8 |
| diff_ac_tt_27C_3v3 | 19.4 | 6.5 |
| fe_ph_ss_85C_3v0 | 18.9 | 9.4 |
| diff_ac_tt_27C_3v3_789d52f2 | 18.6 | 6.2 |
| buf_swing_schematic_ff_85C_3v6 | 18.6 | 4.6 |
| diff_tcmc_tt_3.3_20261219_5_796bf628_ci_2 | 18.6 | 18.5 |
| diff_ac_ss_85C_3v0 | 18.3 | 6.8 |
| diff_ac_ff_85C_3v6 | 18.3 | 7.8 |
| diff_tcmc_tt_3.3_20261216_5_796bf628_ci_2 | 18.2 | 18.2 |
| diff_tcmc_tt_3.3_20261218_5_796bf628_ci_2 | 17.9 | 17.9 |
| diff_ph_ff_-40C_3v6_pex | 17.5 | 17.5 |
| diff_ph_tt_27C_3v3 | 17.3 | 8.7 |
| fe_ph_ff_-40C_3v6 | 16.7 | 9.3 |
| diff_tcmc_tt_3.3_20261221_5_796bf628_ci_2 | 15.8 | 15.8 |
| fe_ph_ff_85C_3v6_pex | 15.7 | 15.7 |
| fe_ph_tt_27C_3v3 | 15.5 | 5.2 |
| fe_ph_ff_-40C_3v6_pex | 15.2 | 15.2 |
| diff_tcmc_tt_3.3_20261220_5_796bf628_ci_2 | 14.7 | 14.7 |
| fe_ph_tt_27C_3v3_pex | 14.6 | 14.6 |
| fe_ph_ss_85C_3v0_pex | 13.2 | 13.2 |
| pixel_bias_mc_pex | 12.2 | 12.2 |
| fe_gain_tt_27C_3v3 | 12.1 | 3.5 |
| pixel_stability_ss_85C_3v0_pex | 11.9 | 11.9 |
| buf_swing_schematic_ss_85C_3v0 | 11.8 | 3.9 |
| diff_tc_ss_3_schematic_ci_2 | 11.1 | 2.7 |
| diff_tc_ff_3.6_schematic_ci_2 | 10.3 | 2.5 |
| pixel_stability_ff_-40C_3v6 | 10.1 | 4.7 |
| diff_tc_ss_3_schematic_ci_1 | 10.0 | 3.5 |
| pixel_reset_mc_pex | 10.0 | 9.9 |
| buf_swing_schematic_ff_-40C_3v6 | 9.8 | 4.4 |
| diff_tc_tt_3.3_schematic_ci_1 | 9.7 | 3.3 |
| fe_ph_ff_85C_3v6 | 9.7 | 8.5 |
| pixel_ph_ff_85C_3v6_fa30d6d9 | 9.5 | 3.2 |
| diff_tc_ff_3.6_schematic_ci_1 | 9.3 | 4.6 |
| pixel_stability_ss_85C_3v0 | 8.0 | 4.6 |
| pixel_stability_tt_27C_3v3_pex | 7.8 | 7.8 |
| pixel_gain_mc_pex | 7.3 | 7.2 |
| pixel_stability_tt_27C_3v3 | 7.2 | 4.5 |
| pixel_leak_tt_27C_3v3 | 7.1 | 2.8 |
| pixel_bias_mc | 7.0 | 7.0 |
| pixel_reset_mc | 6.8 | 6.7 |
| pixel_reset_tt_27C_3v3 | 6.8 | 1.9 |
| diff_tc_tt_3.3_extracted_pex_ci_1 | 6.8 | 6.7 |
| pixel_stability_ff_-40C_3v6_pex | 6.7 | 6.7 |
| pixel_stability_ff_85C_3v6 | 6.5 | 4.5 |
| fe_gain_ff_85C_3v6_pex | 6.4 | 6.4 |
| fe_gain_tt_27C_3v3_pex | 6.1 | 6.1 |
| pixel_ph_ff_85C_3v6_690d8095 | 6.0 | 2.0 |
| pixel_ph_ff_85C_3v6_d80059b5 | 5.8 | 1.9 |
| fe_gain_ss_85C_3v0_pex | 5.7 | 5.6 |
| fe_gain_ff_-40C_3v6_pex | 5.4 | 5.4 |
| diff_tc_tt_3.3_schematic_ci_2 | 5.3 | 2.6 |
| pixel_stability_ff_85C_3v6_pex | 5.2 | 5.2 |
| pixel_leak_ff_85C_3v6 | 5.2 | 2.7 |
| diff_tcmc_tt_3.3_20261217_5_796bf628_ci_1 | 4.8 | 4.8 |
| pixel_ph_ff_85C_3v6_263b3e59 | 4.6 | 1.5 |
| diff_tc_ff_3.6_extracted_pex_ci_1 | 4.5 | 4.5 |
| pixel_leak_ff_85C_3v6_pex | 4.4 | 4.4 |
| diff_tc_ss_3_extracted_pex_ci_1 | 4.3 | 4.3 |
| pixel_leak_ss_85C_3v0_pex | 4.3 | 4.3 |
| fe_quiescent_tt_27C_3v3_pex | 4.0 | 4.0 |
| fe_quiescent_ff_85C_3v6_pex | 3.9 | 3.9 |
| diff_tcmc_tt_3.3_20261218_5_796bf628_ci_1 | 3.8 | 3.8 |
| fe_quiescent_ss_85C_3v0 | 3.8 | 1.9 |
| diff_tcmc_tt_3.3_20261221_5_796bf628_ci_1 | 3.6 | 3.6 |
| pixel_gain_mc | 3.6 | 3.6 |
| fe_quiescent_ff_-40C_3v6_pex | 3.6 | 3.6 |
| diff_tcmc_tt_3.3_20261219_5_796bf628_ci_1 | 3.5 | 3.5 |
| fe_gain_ff_-40C_3v6 | 3.5 | 3.5 |
| pixel_leak_ff_-40C_3v6_pex | 3.5 | 3.5 |
| pixel_leak_tt_27C_3v3_pex | 3.5 | 3.4 |
| fe_quiescent_ff_-40C_3v6 | 3.4 | 1.7 |
| pixel_reset_tt_27C_3v3_pex | 3.4 | 3.3 |
| fe_gain_ff_85C_3v6 | 3.3 | 3.3 |
| fe_gain_ss_85C_3v0 | 3.3 | 3.3 |
| pixel_reset_ff_85C_3v6_pex | 3.3 | 3.3 |
| fe_quiescent_tt_27C_3v3 | 3.2 | 1.9 |
| diff_tcmc_tt_3.3_20261216_5_796bf628_ci_1 | 3.2 | 3.2 |
| fe_quiescent_ss_85C_3v0_pex | 3.1 | 3.1 |
| pixel_gain_tt_27C_3v3_dfa95140 | 3.0 | 1.0 |
| buf_q_extracted_ss_85C_3v0 | 2.9 | 1.2 |
| diff_tcmc_tt_3.3_20261220_5_796bf628_ci_1 | 2.8 | 2.8 |
| pixel_reset_ff_-40C_3v6_pex | 2.8 | 2.8 |
| buf_q_extracted_ff_-40C_3v6 | 2.7 | 1.2 |
| fe_quiescent_ff_85C_3v6 | 2.7 | 1.8 |
| pixel_ph_ff_85C_3v6 | 2.6 | 0.9 |
| pixel_ph_tt_85C_3v3 | 2.6 | 1.3 |
| pixel_noise_tt_27C_3v3 | 2.6 | 0.7 |
| buf_q_extracted_tt_27C_3v3 | 2.5 | 1.2 |
| pixel_gain_tt_27C_3v3 | 2.5 | 0.8 |
| buf_q_schematic_tt_27C_3v3 | 2.4 | 1.2 |
| pixel_quiescent_ff_-40C_3v6 | 2.2 | 1.0 |
| pixel_reset_ss_85C_3v0_pex | 2.1 | 2.1 |
| buf_q_schematic_ff_-40C_3v6 | 2.0 | 1.0 |
| pixel_ph_ss_85C_3v0 | 2.0 | 1.4 |
| pixel_gain_ss_85C_3v0 | 2.0 | 1.1 |
| pixel_ph_ff_-40C_3v6 | 2.0 | 1.4 |
| pixel_ph_ff_-40C_3v6_pex | 2.0 | 2.0 |
| buf_q_schematic_ss_85C_3v0 | 1.9 | 0.9 |
| pixel_leak_ff_-40C_3v6 | 1.9 | 1.8 |
| pixel_gain_ff_-40C_3v6 | 1.8 | 1.0 |
| buf_q_schematic_ff_85C_3v6 | 1.8 | 0.9 |
| pixel_ph_fs_85C_3v6_pex | 1.8 | 1.8 |
| pixel_reset_ff_-40C_3v6 | 1.7 | 1.7 |
| col_law_tt_27C_3v3_sch | 1.7 | 0.6 |
| pixel_ph_ff_85C_3v6_pex | 1.7 | 1.7 |
| pixel_reset_ss_85C_3v0 | 1.7 | 1.7 |
| pixel_gain_ss_85C_3v0_pex | 1.7 | 1.7 |
| pixel_reset_ff_85C_3v6 | 1.7 | 1.7 |
| pixel_leak_ss_85C_3v0 | 1.6 | 1.6 |
| pixel_ph_ss_85C_3v0_pex | 1.6 | 1.6 |
| col_law_ff_85C_3v6_sch | 1.5 | 0.5 |
| pixel_quiescent_ss_85C_3v0 | 1.5 | 0.9 |
| pixel_gain_ff_85C_3v6_pex | 1.5 | 1.5 |
| pixel_ph_tt_27C_3v3_pex | 1.4 | 1.4 |
| buf_q_extracted_ff_85C_3v6 | 1.4 | 1.1 |
| pixel_ph_fs_85C_3v6 | 1.4 | 1.4 |
| pixel_quiescent_tt_27C_3v3 | 1.3 | 0.8 |
| pixel_noise_tt_27C_3v3_pex | 1.3 | 1.3 |
| col_law_ss_85C_3v0_sch | 1.3 | 0.4 |
| col_law_ff_-40C_3v6_sch | 1.3 | 0.4 |
| pixel_noise_ff_85C_3v6_pex | 1.3 | 1.2 |
| pixel_gain_ff_85C_3v6 | 1.2 | 1.1 |
| pixel_gain_tt_27C_3v3_pex | 1.2 | 1.2 |
| pixel_ph_tt_27C_3v3 | 1.2 | 1.2 |
| pixel_quiescent_ss_85C_3v0_pex | 1.2 | 1.2 |
| pixel_quiescent_ff_85C_3v6_pex | 1.1 | 1.1 |
| pixel_ph_tt_85C_3v3_77f48f8d | 1.1 | 1.1 |
| pixel_quiescent_tt_27C_3v3_pex | 1.0 | 1.0 |
| pixel_noise_ss_85C_3v0_pex | 0.9 | 0.9 |
| pixel_gain_ff_-40C_3v6_pex | 0.9 | 0.9 |
| pixel_quiescent_ff_85C_3v6 | 0.9 | 0.9 |
| col_law_tt_85C_3v3_mc20261216 | 0.9 | 0.4 |
| pixel_noise_ss_85C_3v0 | 0.8 | 0.8 |
| pixel_noise_ff_-40C_3v6 | 0.8 | 0.8 |
| col_law_ss_85C_3v0_pex | 0.7 | 0.7 |
| pixel_noise_ff_-40C_3v6_pex | 0.7 | 0.7 |
| col_law_ff_-40C_3v6_pex | 0.7 | 0.7 |
| fe_cf | 0.7 | 0.6 |
| pixel_quiescent_ff_-40C_3v6_pex | 0.7 | 0.7 |
| col_law_ff_85C_3v6_pex | 0.7 | 0.7 |
| pixel_noise_ff_85C_3v6 | 0.6 | 0.6 |
| col_law_tt_27C_3v3_pex | 0.6 | 0.6 |
| fe_cf_pex | 0.5 | 0.5 |
| diff_law_tt_85C_3v3_pixel_f46c8e83 | 0.4 | 0.4 |

## Every deck of the unit tests, longest first

| deck | wall s | CPU s |
|---|---|---|
| xcheck_offset_tt_0 | 123.2 | 26.1 |
| xcheck_offset_tt_1 | 123.0 | 26.1 |
| xcheck_offset_tt_nodeset | 110.9 | 20.6 |
| xcheck_cl_ff_85C_3v0 | 66.7 | 9.0 |
| buf_lg_xcheck_tian_ff_85C_3v0 | 63.8 | 15.5 |
| xcheck_cl_sf_-40C_3v0 | 49.9 | 7.8 |
| xcheck_mb_i_ff_85C_3v0 | 39.4 | 7.7 |
| fe_ph_tt_27C_3v3 | 33.2 | 6.6 |
| xcheck_mb_v_ff_85C_3v0 | 32.9 | 8.1 |
| buf_lg_xcheck_tian_sf_-40C_3v0 | 27.8 | 13.8 |
| xcheck_mb_v_sf_-40C_3v0 | 22.9 | 8.0 |
| xcheck_mb_i_sf_-40C_3v0 | 22.8 | 7.6 |
| fe_gain_tt_27C_3v3 | 10.1 | 2.8 |
| fe_quiescent_tt_27C_3v3 | 7.5 | 1.5 |
| pixel_leak_mc_ff_85C_3v6_20261216_4_0.2s | 7.3 | 1.4 |
| pixel_leak_mc_ff_85C_3v6_20261216_2_0.2s | 6.2 | 1.0 |
| pixel_leak_mc_ff_85C_3v6_20261217_2_0.2s | 6.1 | 1.0 |
| sizing_buffer | 3.1 | 0.8 |
| sizing_iso_ff_-40C_3v6_2.7 | 3.0 | 0.8 |
| sizing_iso_ff_85C_3v6_2.7 | 2.9 | 0.7 |
| sizing_buffer | 2.9 | 0.8 |
| sizing_iso_ff_-40C_3v6_2 | 2.8 | 0.7 |
| sizing_iso_ff_85C_3v6_2 | 2.8 | 0.7 |
| fe_cf | 2.4 | 0.5 |
| corner_probe_tt | 2.2 | 0.5 |
| corner_probe_ss | 2.1 | 0.4 |
| sizing_pixel_leak_tt_27C_3v3 | 2.1 | 0.7 |
| sizing_pixel_leak_ff_85C_3v6 | 2.1 | 0.7 |
| sizing_pixel_devices | 2.0 | 0.7 |
| sizing_pixel_leak_ss_85C_3v0 | 1.9 | 0.6 |
| sizing_iso_tt_27C_3v3_2 | 1.9 | 0.6 |
| sizing_iso_ss_85C_3v0_2.7 | 1.8 | 0.5 |
| corner_probe_ff | 1.8 | 0.4 |
| corner_probe_fs | 1.8 | 0.4 |
| sizing_pixel_leak_ff_-40C_3v6 | 1.7 | 0.6 |
| sizing_iso_ss_85C_3v0_2 | 1.7 | 0.6 |
| sizing_iso_tt_27C_3v3_2.7 | 1.6 | 0.5 |
| corner_probe_sf | 1.6 | 0.4 |
| law_cold | 1.5 | 0.8 |
| law_hot | 1.4 | 0.7 |
| floating_r_branch_leakopts | 0.1 | 0.0 |
| floating_r_branch | 0.1 | 0.0 |
| floating_r_plain | 0.1 | 0.0 |
