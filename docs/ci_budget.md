# Where CI's time goes

Run: taskset -c 0,1 bash .ci/run on a fresh clone of 6babf5d (CI digest 1d2c3402c06de997), 2026-12-20, 2 cores (CI=true, empty HOME); beside it from start to end the same command on a second fresh clone on cores 4,5 (42.4 min, PASSED), nothing else. Written by `python -m axtrode.budget` from that run's log and build folder; the README's cost table quotes it.

## Streams (`[make test +MM:SS]` lines)

| at | what ended |
|---|---|
| 0:00 | on 2 core(s): layout -> sign-off -> extracted benches; beside: unit tests, schematic benches, planted faults (0.0 CPU-min) |
| 6:22 | layout done (5.1 CPU-min) |
| 11:25 | signoff done (10.2 CPU-min) |
| 24:44 | unit tests done (8.9 CPU-min) |
| 39:37 | pex-benches done (48.7 CPU-min) |
| 41:05 | schematic benches done (22.2 CPU-min) |
| 42:18 | planted faults done (12.4 CPU-min) |
| 42:18 | end (83.3 CPU-min) |

make test: PASSED. ngspice: 255 decks of the flow and faults (133.7 min wall, summed over parallel runs), 43 of the unit tests (10.5 min); 56.7 CPU-min in all.

## Benches (wall of each bench, its decks run in parallel)

| bench | view | records | unmeasured | wall s |
|---|---|---|---|---|
| column_hold_mc | schematic | 1 | 0 | 640.7 |
| column_hold | schematic | 1 | 0 | 383.8 |
| column_hold | extracted | 1 | 0 | 256.9 |
| pixel_leakage | extracted | 8 | 0 | 218.8 |
| diff_ac | schematic | 19 | 0 | 192.7 |
| buffer_offset | extracted | 2 | 0 | 192.3 |
| column_scan | schematic | 18 | 0 | 186.4 |
| buffer_offset | schematic | 2 | 0 | 179.6 |
| column_powerup | extracted | 8 | 0 | 155.8 |
| column_powerup | schematic | 8 | 0 | 152.6 |
| buffer_loopgain | schematic | 40 | 0 | 136.6 |
| column_scan | extracted | 18 | 0 | 131.1 |
| buffer_step | schematic | 30 | 0 | 120.4 |
| buffer_loopgain | extracted | 40 | 0 | 117.3 |
| diff_tc | extracted | 4 | 0 | 112.2 |
| pixel_ph_step | extracted | 18 | 0 | 104.9 |
| buffer_step | extracted | 30 | 0 | 93.0 |
| diff_tc | schematic | 4 | 0 | 92.3 |
| diff_drift | schematic | 1 | 0 | 85.3 |
| diff_drift | extracted | 1 | 0 | 80.7 |
| pixel_leakage | schematic | 8 | 0 | 64.8 |
| diff_ph | schematic | 4 | 0 | 60.1 |
| diff_ac | extracted | 16 | 0 | 45.7 |
| frontend_ph_step | extracted | 8 | 0 | 33.6 |
| frontend_ph_step | schematic | 8 | 0 | 30.6 |
| diff_ph | extracted | 4 | 0 | 26.4 |
| buffer_swing | schematic | 12 | 0 | 25.1 |
| pixel_reset_track | extracted | 13 | 0 | 23.4 |
| pixel_stability | extracted | 8 | 0 | 22.9 |
| buffer_swing | extracted | 12 | 0 | 20.7 |
| frontend_gain | schematic | 4 | 0 | 19.9 |
| pixel_quiescent | schematic | 9 | 0 | 18.8 |
| pixel_stability | schematic | 8 | 0 | 14.0 |
| pixel_quiescent | extracted | 9 | 0 | 12.9 |
| pixel_gain | schematic | 5 | 0 | 12.9 |
| frontend_gain | extracted | 4 | 0 | 12.8 |
| pixel_ph_step | schematic | 18 | 0 | 12.0 |
| pixel_gain | extracted | 5 | 0 | 11.5 |
| frontend_quiescent | schematic | 4 | 0 | 11.1 |
| frontend_quiescent | extracted | 4 | 0 | 10.6 |
| pixel_reset_track | schematic | 13 | 0 | 9.7 |
| buffer_quiescent | schematic | 4 | 0 | 6.5 |
| pixel_noise | schematic | 4 | 0 | 5.1 |
| buffer_quiescent | extracted | 4 | 0 | 5.0 |
| frontend_cf | schematic | 1 | 0 | 2.6 |
| pixel_noise | extracted | 4 | 0 | 2.3 |
| frontend_cf | extracted | 1 | 0 | 0.8 |
| column_hold_mc | extracted | 0 | 0 | 0.5 |
| column_coupling | extracted | 1 | 0 | 0.1 |
| info_buffer_user | extracted | 0 | 0 | 0.0 |
| info_pixel_waves | extracted | 0 | 0 | 0.0 |
| info_buffer_user | schematic | 0 | 0 | 0.0 |
| info_pixel_waves | schematic | 0 | 0 | 0.0 |

## Planted faults

| fault | check | verdict | wall s |
|---|---|---|---|
| pixel_offset_cancel_off | pixel_leakage leakage_drift_mc (Monte Carlo, ff_85C_3v6) | CAUGHT | 276 |
| pixel_cs_multiplier_off | pixel_ph_step ph_linearity_error (Monte Carlo, tt_mm 85 C) | CAUGHT | 205 |
| isfet_pixel_device_missized | LVS property check (netgen) | CAUGHT | 175 |
| column_row_switch_open | column_scan scan_read_error + scan_step_error | CAUGHT | 156 |
| isfet_frontend_device_missized | LVS property check (netgen) | CAUGHT | 143 |
| classab_buffer_output_nfet_missized | LVS property check (netgen) | CAUGHT | 126 |
| diff_ref_cf_missized | diff_ac re_tone_rejection | CAUGHT | 113 |
| column_select_couples_to_fg | column_scan row_switch_injection | CAUGHT | 102 |
| buffer_output_pfet_w_div4 | buffer steps vs spec (peak_source_current) | CAUGHT | 91 |
| layout_spacing_cut | DRC (Magic drc(full) and KLayout sky130A_mr.drc) | CAUGHT | 87 |
| buffer_output_nfet_w_div4 | buffer loop gain vs spec | CAUGHT | 74 |
| frontend_iso_gate_on_vdd | frontend_ph_step ph_sensitivity_error at tt_27C_3v3 | CAUGHT | 74 |
| buffer_output_pfet_w_div10 | buffer steps vs spec (peak_source_current) | CAUGHT | 67 |
| isfet_pixel_spacing_cut | DRC (Magic drc(full) and KLayout sky130A_mr.drc) | CAUGHT | 57 |
| isfet_frontend_spacing_cut | DRC (Magic drc(full) and KLayout sky130A_mr.drc) | CAUGHT | 50 |
| buffer_output_nfet_w_div10 | buffer loop gain vs spec | CAUGHT | 49 |
| column_two_rows_selected | column_powerup powerup_rows_selected | CAUGHT | 48 |
| isfet_frontend_guard_ring_removed | guard-ring check (axtrode.signoff.ringcheck) | CAUGHT | 47 |
| isfet_frontend_net_open | LVS (netgen, strict parse) | CAUGHT | 29 |
| isfet_pixel_guard_ring_removed | guard-ring check (axtrode.signoff.ringcheck) | CAUGHT | 28 |
| isfet_frontend_net_short | LVS (netgen, strict parse) | CAUGHT | 26 |
| isfet_column_line_short | LVS (netgen, strict parse) | CAUGHT | 19 |
| pixel_switch_diode_pfet_gate_out | pixel_ph_step ph_retention at ff_85C_3v6 | CAUGHT | 13 |
| pixel_switch_diode_nfet_gate_fg | pixel_ph_step ph_sensitivity_error at ff_85C_3v6 | CAUGHT | 12 |
| pixel_switch_diode_nfet_gate_out | pixel_ph_step ph_retention at ff_85C_3v6 | CAUGHT | 12 |
| pixel_cf_halved | pixel_gain gain_error | CAUGHT | 10 |
| pixel_switch_diode_pfet_gate_fg | pixel_ph_step ph_sensitivity_error at ff_85C_3v6 | CAUGHT | 10 |
| isfet_pixel_net_short | LVS (netgen, strict parse) | CAUGHT | 10 |
| isfet_pixel_net_open | LVS (netgen, strict parse) | CAUGHT | 9 |
| layout_device_missized | LVS property check (netgen) | CAUGHT | 7 |
| unmet_stale_record | make unmet --gate (CI's last step) | CAUGHT | 6 |
| layout_net_short | LVS (netgen, strict parse) | CAUGHT | 5 |
| pixel_switch_well_to_vdd | pixel_leakage leakage_drift | CAUGHT | 4 |
| layout_net_open | LVS (netgen, strict parse) | CAUGHT | 3 |
| kit_primitive_missized | kit-cell LVS against the hand reference (netlist/kit/) | CAUGHT | 3 |
| unmet_unrecorded_fail | make unmet --gate (CI's last step) | CAUGHT | 3 |
| check_out_of_limit_record | make check | CAUGHT | 1 |
| spec_limit_moved_without_reason | spec loader | CAUGHT | 1 |
| layout_missing_guard_ring | guard-ring check (axtrode.signoff.ringcheck) | CAUGHT | 0 |

## Unit tests, slowest (pytest --durations)

| s | phase | test |
|---|---|---|
| 445.0 | setup | `tests/test_layout_signoff.py::test_kit_cell_signs_off_clean[kit_nfet_w1_l0p5]` |
| 205.5 | call | `tests/test_buffer_crosscheck.py::test_offset_spread_against_the_pelgrom_hand_analysis` |
| 158.4 | call | `tests/test_buffer_crosscheck.py::test_loop_rows_agree_with_middlebrook_and_the_closed_loop[sf_-40C_3v0]` |
| 140.6 | call | `tests/test_buffer_crosscheck.py::test_loop_rows_agree_with_middlebrook_and_the_closed_loop[ff_85C_3v0]` |
| 140.3 | call | `tests/test_buffer_benches.py::test_offset_monte_carlo_reproducible_any_worker_count` |
| 136.0 | setup | `tests/test_block_layout.py::test_block_signs_off_clean[isfet_pixel]` |
| 20.4 | call | `tests/test_models.py::test_derived_library_simulates_what_the_kit_library_does[ff_mm-85]` |
| 15.9 | call | `tests/test_models.py::test_derived_library_simulates_what_the_kit_library_does[ss_mm--40]` |
| 15.0 | call | `tests/test_sizing_run.py::test_sizing_writes_and_matches_committed` |
| 14.2 | call | `tests/test_frontend.py::test_frontend_bench_measures[ph_step]` |
| 10.7 | call | `tests/test_characterize.py::test_jobs_cover_full_set_and_mc` |
| 7.7 | setup | `tests/test_corners_sim.py::test_ss_ff_bracket_tt` |
| 7.5 | call | `tests/test_counted_bounds.py::test_a_bench_past_the_bound_records_none_and_check_fails_it` |
| 4.2 | call | `tests/test_pixel_benches.py::test_drift_monte_carlo_is_reproducible` |
| 3.8 | call | `tests/test_frontend.py::test_frontend_bench_measures[gain]` |

## Every deck of the flow and the faults, longest first

| deck | wall s | CPU s |
|---|---|---|
| col_hold_ss_85C_3v0 | 379.4 | 76.2 |
| col_hold_mc_ff_85C_3v6_20261219 | 320.0 | 92.7 |
| col_hold_mc_ff_85C_3v6_20261217 | 314.7 | 76.4 |
| col_hold_mc_ff_85C_3v6_20261216 | 259.2 | 73.5 |
| col_hold_ss_85C_3v0_pex | 255.2 | 179.5 |
| col_hold_mc_ff_85C_3v6_20261218 | 212.5 | 102.4 |
| col_scan_tt_27C_3v3 | 169.0 | 37.5 |
| pixel_leak_mc_ff_85C_3v6_20261216_30_60.001s | 164.8 | 36.9 |
| diff_ac_mc_0 | 155.4 | 45.6 |
| buf_offset_extracted_ci_sf_85C_3v0_0 | 148.2 | 54.9 |
| buf_offset_extracted_ci_sf_85C_3v0_1 | 148.0 | 54.6 |
| diff_ac_mc_1 | 146.7 | 43.9 |
| buf_offset_extracted_ci_fs_-40C_3v0_0 | 142.0 | 54.8 |
| buf_offset_extracted_ci_fs_-40C_3v0_1 | 142.0 | 54.8 |
| col_scan_ss_85C_3v0 | 141.2 | 35.1 |
| col_scan_tt_27C_3v3_0706574e | 133.4 | 29.3 |
| buf_offset_schematic_ci_fs_-40C_3v0_0 | 128.3 | 24.2 |
| col_scan_tt_27C_3v3_pex | 126.6 | 73.2 |
| buf_offset_schematic_ci_sf_85C_3v0_0 | 122.4 | 23.6 |
| buf_offset_schematic_ci_sf_85C_3v0_1 | 122.1 | 23.6 |
| col_scan_ss_85C_3v0_pex | 112.9 | 70.0 |
| buf_offset_schematic_ci_fs_-40C_3v0_1 | 112.7 | 23.8 |
| pixel_leak_mc_ff_85C_3v6_20261216_30_60.001s_pex | 108.6 | 101.0 |
| pixel_leak_mc_ff_85C_3v6_20261216_30_60.001s_62e62db3 | 97.6 | 44.9 |
| pixel_leak_mc_tt_85C_3v3_20261216_30_60.001s_pex | 94.6 | 86.5 |
| pixel_ph_mc_tt_85C_3v3_20261216_30_a221e75a | 89.0 | 25.5 |
| col_scan_tt_27C_3v3_3bdfb3b3 | 86.1 | 26.7 |
| pixel_ph_mc_tt_85C_3v3_20261216_30_pex | 84.8 | 72.4 |
| diff_drift_tt_85C_3v3_20261216_15_30.001s_95fa28f0 | 80.1 | 29.5 |
| diff_drift_tt_85C_3v3_20261217_15_30.001s_95fa28f0 | 79.4 | 29.5 |
| diff_drift_tt_85C_3v3_20261217_15_30.001s_ef0b49c4 | 77.8 | 51.4 |
| diff_drift_tt_85C_3v3_20261216_15_30.001s_ef0b49c4 | 75.8 | 53.9 |
| buf_step_schematic_tt_27C_3v3 | 69.6 | 17.0 |
| pixel_ph_mc_tt_85C_3v3_20261216_30 | 66.5 | 32.7 |
| buf_step_fault_xmop_div10_tt_27C_3v3 | 60.4 | 14.8 |
| buf_step_fault_xmop_div4_tt_27C_3v3 | 55.3 | 14.9 |
| diff_ac_tt_27C_3v3_7aaa387f | 54.7 | 6.7 |
| col_powerup_ff_85C_3v6_pex | 53.1 | 30.7 |
| buf_lg_schematic_ff_85C_3v6 | 49.7 | 12.2 |
| pixel_leak_mc_tt_85C_3v3_20261216_30_60.001s | 47.9 | 47.7 |
| diff_ac_tt_27C_3v3 | 46.2 | 6.0 |
| diff_tcmc_tt_3.3_20261216_30_95fa28f0_ci_2 | 45.7 | 27.5 |
| buf_lg_fault_xmon_div4_sf_-40C_3v0 | 43.8 | 11.8 |
| col_powerup_ff_85C_3v6_a0_pex | 43.8 | 30.0 |
| buf_lg_fault_xmon_div10_sf_-40C_3v0 | 43.2 | 12.3 |
| col_powerup_ff_85C_3v6 | 43.2 | 8.6 |
| buf_step_schematic_fs_-40C_3v6 | 42.9 | 20.7 |
| buf_lg_schematic_tt_27C_3v3 | 42.4 | 10.4 |
| col_powerup_ff_-40C_3v6_a0 | 40.6 | 7.5 |
| col_powerup_tt_27C_3v3_a0 | 39.7 | 7.2 |
| col_powerup_ss_85C_3v0_a0 | 37.0 | 6.8 |
| col_powerup_ss_85C_3v0 | 36.5 | 9.0 |
| buf_step_extracted_tt_27C_3v3 | 36.4 | 18.5 |
| buf_offset_extracted_ci_fs_-40C_3v0_nodeset | 35.0 | 16.5 |
| buf_step_extracted_ss_85C_3v0 | 34.8 | 17.4 |
| col_powerup_ss_85C_3v0_pex | 34.2 | 17.2 |
| diff_tc_tt_3.3_extracted_pex_ci_2 | 34.1 | 20.7 |
| fe_ph_tt_27C_3v3 | 33.9 | 5.7 |
| buf_lg_schematic_ff_85C_3v0 | 33.7 | 11.1 |
| buf_offset_schematic_ci_fs_-40C_3v0_nodeset | 33.6 | 16.3 |
| buf_step_extracted_ff_-40C_3v6 | 32.6 | 20.3 |
| col_powerup_ff_-40C_3v6 | 32.5 | 7.4 |
| buf_offset_extracted_ci_sf_85C_3v0_nodeset | 32.4 | 15.2 |
| buf_lg_extracted_ss_85C_3v0 | 32.0 | 16.1 |
| diff_ph_ff_-40C_3v6 | 30.6 | 10.4 |
| fe_ph_tt_27C_3v3_3312a369 | 30.6 | 6.1 |
| buf_lg_extracted_sf_-40C_3v0 | 30.5 | 16.5 |
| col_powerup_ff_85C_3v6_a0 | 30.4 | 6.6 |
| buf_lg_extracted_ff_-40C_3v6 | 30.3 | 14.0 |
| buf_lg_extracted_fs_-40C_3v6 | 30.3 | 16.9 |
| col_powerup_tt_27C_3v3 | 29.6 | 7.3 |
| buf_lg_extracted_ff_85C_3v6 | 28.6 | 13.6 |
| col_powerup_tt_27C_3v3_pex | 28.2 | 16.4 |
| diff_tcmc_tt_3.3_20261216_5_ef0b49c4_ci_2 | 27.9 | 16.6 |
| diff_ph_ff_85C_3v6 | 27.9 | 9.4 |
| buf_offset_schematic_ci_sf_85C_3v0_nodeset | 27.5 | 13.7 |
| diff_ac_tt_27C_3v3_pex | 26.9 | 13.1 |
| fe_ph_ss_85C_3v0 | 26.4 | 6.5 |
| buf_lg_schematic_fs_-40C_3v6 | 26.2 | 13.1 |
| diff_ph_tt_27C_3v3 | 25.5 | 8.5 |
| col_powerup_tt_27C_3v3_a0_3c70b030 | 25.4 | 6.7 |
| diff_ac_ss_85C_3v0_pex | 25.4 | 11.8 |
| diff_ph_ss_85C_3v0 | 24.9 | 8.5 |
| col_powerup_ff_-40C_3v6_a0_pex | 24.6 | 13.2 |
| buf_step_schematic_ff_85C_3v6 | 24.6 | 11.0 |
| buf_lg_schematic_ff_-40C_3v6 | 24.4 | 11.9 |
| buf_step_extracted_ff_85C_3v6 | 24.4 | 18.9 |
| buf_lg_schematic_sf_-40C_3v0 | 24.4 | 11.9 |
| buf_lg_extracted_tt_27C_3v3 | 23.9 | 14.4 |
| col_powerup_tt_27C_3v3_a0_pex | 23.5 | 11.8 |
| buf_step_schematic_sf_85C_3v0 | 23.4 | 10.6 |
| diff_tcmc_tt_3.3_20261216_30_95fa28f0_ci_1 | 23.0 | 13.3 |
| diff_tcmc_tt_3.3_20261219_5_ef0b49c4_ci_2 | 22.7 | 14.5 |
| col_powerup_ss_85C_3v0_a0_pex | 22.4 | 12.9 |
| col_powerup_ff_-40C_3v6_pex | 21.9 | 11.6 |
| buf_lg_extracted_sf_85C_3v0 | 21.6 | 11.7 |
| buf_step_schematic_ss_85C_3v0 | 21.4 | 10.7 |
| buf_step_extracted_fs_-40C_3v6 | 20.9 | 13.9 |
| buf_lg_extracted_ff_85C_3v0 | 20.0 | 12.1 |
| buf_step_schematic_ff_-40C_3v6 | 19.4 | 9.7 |
| fe_ph_ff_-40C_3v6_pex | 19.3 | 10.0 |
| col_powerup_tt_27C_3v3_3c70b030 | 18.8 | 6.3 |
| buf_lg_schematic_ss_85C_3v0 | 18.6 | 9.3 |
| diff_ac_ff_85C_3v6 | 18.5 | 4.5 |
| diff_ac_ff_-40C_3v6_pex | 18.3 | 10.9 |
| diff_tc_ss_3_extracted_pex_ci_2 | 18.0 | 17.9 |
| fe_ph_ff_85C_3v6_pex | 17.6 | 9.8 |
| diff_tcmc_tt_3.3_20261220_5_ef0b49c4_ci_2 | 16.8 | 11.9 |
| buf_lg_schematic_sf_85C_3v0 | 16.4 | 8.2 |
| diff_ac_ff_85C_3v6_pex | 15.2 | 9.1 |
| diff_ac_ss_85C_3v0 | 15.0 | 4.0 |
| diff_tc_ff_3.6_extracted_pex_ci_2 | 14.8 | 14.8 |
| buf_swing_schematic_ss_85C_3v0 | 14.4 | 3.6 |
| fe_ph_ss_85C_3v0_pex | 14.4 | 8.2 |
| diff_ph_ff_85C_3v6_pex | 14.2 | 11.3 |
| diff_tcmc_tt_3.3_20261221_5_ef0b49c4_ci_2 | 13.9 | 11.9 |
| pixel_bias_mc | 13.6 | 5.8 |
| buf_step_extracted_sf_85C_3v0 | 13.6 | 10.7 |
| fe_ph_ff_85C_3v6 | 13.4 | 6.5 |
| fe_ph_ff_-40C_3v6 | 12.7 | 6.3 |
| diff_tcmc_tt_3.3_20261217_5_ef0b49c4_ci_2 | 12.4 | 11.1 |
| diff_ac_ff_-40C_3v6 | 12.2 | 5.2 |
| diff_tcmc_tt_3.3_20261218_5_ef0b49c4_ci_2 | 12.1 | 12.1 |
| pixel_stability_ss_85C_3v0_pex | 11.7 | 8.7 |
| buf_swing_extracted_tt_27C_3v3 | 11.3 | 5.6 |
| diff_ph_tt_27C_3v3_pex | 11.1 | 8.3 |
| diff_ph_ff_-40C_3v6_pex | 11.1 | 8.3 |
| diff_ph_ss_85C_3v0_pex | 10.9 | 8.2 |
| buf_swing_extracted_ss_85C_3v0 | 10.7 | 5.0 |
| pixel_stability_tt_27C_3v3_pex | 10.6 | 6.4 |
| pixel_reset_mc_pex | 10.3 | 8.4 |
| fe_ph_tt_27C_3v3_pex | 9.7 | 7.3 |
| pixel_stability_ff_85C_3v6_pex | 9.6 | 6.0 |
| pixel_bias_mc_pex | 9.5 | 7.2 |
| pixel_ph_ff_85C_3v6_93c91343 | 9.3 | 1.5 |
| fe_gain_ff_-40C_3v6 | 9.3 | 3.0 |
| diff_tc_ss_3_schematic_ci_1 | 9.1 | 2.2 |
| pixel_stability_ff_-40C_3v6_pex | 9.1 | 6.4 |
| fe_gain_tt_27C_3v3 | 8.9 | 3.1 |
| buf_swing_schematic_ff_85C_3v6 | 8.7 | 4.2 |
| fe_gain_ss_85C_3v0 | 8.6 | 3.0 |
| pixel_gain_mc_pex | 8.4 | 6.3 |
| pixel_ph_ff_85C_3v6_3dc3fae0 | 8.4 | 1.4 |
| buf_swing_extracted_ff_85C_3v6 | 8.3 | 5.0 |
| buf_swing_extracted_ff_-40C_3v6 | 7.9 | 5.6 |
| diff_tc_ss_3_schematic_ci_2 | 7.7 | 2.0 |
| buf_swing_schematic_ff_-40C_3v6 | 7.5 | 3.7 |
| pixel_stability_ss_85C_3v0 | 7.5 | 3.8 |
| pixel_stability_tt_27C_3v3 | 7.1 | 3.7 |
| fe_quiescent_ff_-40C_3v6_pex | 6.7 | 3.4 |
| fe_gain_tt_27C_3v3_pex | 6.4 | 3.7 |
| pixel_reset_ss_85C_3v0_pex | 6.4 | 2.7 |
| diff_tcmc_tt_3.3_20261220_5_ef0b49c4_ci_1 | 6.3 | 3.1 |
| buf_swing_schematic_tt_27C_3v3 | 6.3 | 3.1 |
| pixel_reset_tt_27C_3v3_pex | 6.3 | 2.7 |
| pixel_gain_mc | 6.3 | 3.1 |
| pixel_ph_ff_85C_3v6_cbc6429b | 6.0 | 1.3 |
| fe_gain_ff_-40C_3v6_pex | 5.9 | 4.1 |
| pixel_ph_ff_85C_3v6_a766eb22 | 5.9 | 1.2 |
| fe_quiescent_tt_27C_3v3 | 5.9 | 1.4 |
| fe_quiescent_ff_85C_3v6_pex | 5.8 | 3.0 |
| pixel_reset_ff_-40C_3v6_pex | 5.6 | 2.5 |
| fe_gain_ff_85C_3v6 | 5.6 | 2.8 |
| pixel_leak_tt_27C_3v3 | 5.6 | 1.9 |
| pixel_leak_ss_85C_3v0 | 5.5 | 1.9 |
| pixel_reset_ff_85C_3v6_pex | 5.5 | 2.4 |
| fe_gain_ff_85C_3v6_pex | 5.2 | 3.4 |
| pixel_stability_ff_85C_3v6 | 4.8 | 2.8 |
| pixel_stability_ff_-40C_3v6 | 4.6 | 2.7 |
| pixel_leak_ff_85C_3v6_pex | 4.6 | 2.6 |
| diff_tc_tt_3.3_schematic_ci_1 | 4.5 | 2.2 |
| pixel_gain_tt_27C_3v3_a8654911 | 4.5 | 0.7 |
| diff_tc_ff_3.6_schematic_ci_1 | 4.3 | 2.1 |
| pixel_leak_ff_-40C_3v6_pex | 4.3 | 2.3 |
| diff_tc_tt_3.3_extracted_pex_ci_1 | 4.2 | 2.5 |
| pixel_leak_ff_-40C_3v6 | 4.1 | 1.8 |
| pixel_gain_tt_27C_3v3 | 3.9 | 0.6 |
| fe_gain_ss_85C_3v0_pex | 3.7 | 3.7 |
| fe_quiescent_ss_85C_3v0_pex | 3.6 | 2.2 |
| pixel_reset_mc | 3.6 | 3.6 |
| diff_tcmc_tt_3.3_20261219_5_ef0b49c4_ci_1 | 3.5 | 2.7 |
| fe_quiescent_ff_85C_3v6 | 3.5 | 1.4 |
| pixel_ph_ss_85C_3v0_pex | 3.5 | 1.7 |
| diff_tcmc_tt_3.3_20261216_5_ef0b49c4_ci_1 | 3.5 | 2.0 |
| pixel_leak_tt_27C_3v3_pex | 3.5 | 1.9 |
| pixel_ph_ff_85C_3v6_pex | 3.4 | 1.7 |
| pixel_ph_tt_27C_3v3_pex | 3.4 | 1.7 |
| buf_q_schematic_tt_27C_3v3 | 3.1 | 0.8 |
| diff_tc_ss_3_extracted_pex_ci_1 | 3.0 | 2.8 |
| pixel_gain_ff_85C_3v6 | 3.0 | 1.0 |
| fe_quiescent_tt_27C_3v3_pex | 3.0 | 2.2 |
| pixel_ph_ff_-40C_3v6_pex | 2.9 | 1.8 |
| pixel_gain_ff_-40C_3v6 | 2.9 | 1.0 |
| pixel_leak_ss_85C_3v0_pex | 2.9 | 2.1 |
| fe_quiescent_ss_85C_3v0 | 2.9 | 1.4 |
| pixel_noise_ff_-40C_3v6 | 2.8 | 0.8 |
| pixel_quiescent_tt_27C_3v3 | 2.8 | 0.7 |
| diff_tc_tt_3.3_schematic_ci_2 | 2.8 | 1.4 |
| fe_quiescent_ff_-40C_3v6 | 2.8 | 1.3 |
| pixel_gain_ss_85C_3v0 | 2.7 | 1.0 |
| pixel_reset_tt_27C_3v3 | 2.7 | 1.4 |
| diff_tc_ff_3.6_schematic_ci_2 | 2.7 | 1.3 |
| pixel_ph_fs_85C_3v6_pex | 2.5 | 1.7 |
| col_law_ss_85C_3v0_sch | 2.4 | 0.5 |
| fe_cf | 2.4 | 0.6 |
| pixel_leak_ff_85C_3v6 | 2.4 | 1.2 |
| diff_tcmc_tt_3.3_20261217_5_ef0b49c4_ci_1 | 2.3 | 2.0 |
| diff_tcmc_tt_3.3_20261221_5_ef0b49c4_ci_1 | 2.3 | 2.1 |
| buf_q_extracted_tt_27C_3v3 | 2.2 | 1.0 |
| buf_q_extracted_ss_85C_3v0 | 2.2 | 1.0 |
| diff_tcmc_tt_3.3_20261218_5_ef0b49c4_ci_1 | 2.1 | 2.1 |
| pixel_ph_ff_85C_3v6 | 2.1 | 0.7 |
| pixel_noise_ss_85C_3v0 | 2.0 | 0.7 |
| buf_q_schematic_ff_-40C_3v6 | 1.9 | 0.8 |
| diff_tc_ff_3.6_extracted_pex_ci_1 | 1.9 | 1.9 |
| buf_q_schematic_ff_85C_3v6 | 1.9 | 0.8 |
| pixel_ph_tt_85C_3v3 | 1.9 | 1.0 |
| pixel_reset_ff_-40C_3v6 | 1.9 | 1.5 |
| buf_q_extracted_ff_85C_3v6 | 1.9 | 1.0 |
| pixel_noise_tt_27C_3v3 | 1.9 | 0.7 |
| pixel_ph_tt_85C_3v3_a221e75a | 1.8 | 0.9 |
| pixel_ph_ff_-40C_3v6 | 1.8 | 1.0 |
| pixel_quiescent_ff_-40C_3v6_pex | 1.6 | 0.8 |
| pixel_quiescent_ss_85C_3v0 | 1.5 | 0.8 |
| pixel_gain_tt_27C_3v3_pex | 1.5 | 0.9 |
| pixel_quiescent_ff_-40C_3v6 | 1.5 | 0.7 |
| pixel_reset_ff_85C_3v6 | 1.5 | 1.5 |
| buf_q_schematic_ss_85C_3v0 | 1.5 | 0.7 |
| pixel_noise_ff_85C_3v6 | 1.5 | 0.7 |
| pixel_law_tt_27C_3v3 | 1.5 | 0.5 |
| pixel_quiescent_tt_27C_3v3_pex | 1.5 | 0.9 |
| pixel_quiescent_ff_85C_3v6_pex | 1.5 | 0.8 |
| pixel_gain_ss_85C_3v0_pex | 1.4 | 1.1 |
| buf_q_extracted_ff_-40C_3v6 | 1.4 | 0.9 |
| pixel_quiescent_ff_85C_3v6 | 1.4 | 0.7 |
| pixel_ph_ss_85C_3v0 | 1.3 | 0.7 |
| pixel_gain_ff_-40C_3v6_pex | 1.3 | 1.0 |
| pixel_gain_ff_85C_3v6_pex | 1.3 | 0.8 |
| pixel_reset_ss_85C_3v0 | 1.3 | 1.3 |
| pixel_quiescent_ss_85C_3v0_pex | 1.2 | 0.9 |
| pixel_law_ff_-40C_3v6 | 1.1 | 0.5 |
| pixel_noise_ff_-40C_3v6_pex | 1.1 | 0.8 |
| pixel_noise_tt_27C_3v3_pex | 1.1 | 0.6 |
| pixel_ph_fs_85C_3v6 | 1.0 | 1.0 |
| pixel_law_ff_-40C_3v6_pex | 1.0 | 0.5 |
| col_law_ff_85C_3v6_mc20261216 | 1.0 | 0.5 |
| pixel_noise_ss_85C_3v0_pex | 1.0 | 0.8 |
| diff_law_tt_85C_3v3_pixel_7db66334 | 1.0 | 0.5 |
| pixel_noise_ff_85C_3v6_pex | 0.9 | 0.6 |
| pixel_law_tt_27C_3v3_pex | 0.9 | 0.5 |
| pixel_ph_tt_27C_3v3 | 0.8 | 0.8 |
| col_law_ss_85C_3v0_pex | 0.7 | 0.5 |
| fe_cf_pex | 0.7 | 0.5 |
| pixel_law_ff_85C_3v6_pex | 0.7 | 0.5 |
| diff_law_tt_85C_3v3_pixel_63dcffe0 | 0.6 | 0.5 |

## Every deck of the unit tests, longest first

| deck | wall s | CPU s |
|---|---|---|
| xcheck_offset_tt_1 | 120.8 | 23.7 |
| xcheck_offset_tt_0 | 120.2 | 24.4 |
| xcheck_offset_tt_nodeset | 64.4 | 17.4 |
| buf_lg_xcheck_tian_sf_-40C_3v0 | 56.0 | 13.8 |
| buf_lg_xcheck_tian_ff_85C_3v0 | 44.1 | 10.5 |
| xcheck_mb_i_sf_-40C_3v0 | 42.1 | 6.2 |
| xcheck_cl_ff_85C_3v0 | 34.0 | 6.1 |
| xcheck_mb_v_sf_-40C_3v0 | 33.2 | 7.8 |
| xcheck_mb_i_ff_85C_3v0 | 27.7 | 6.9 |
| xcheck_mb_v_ff_85C_3v0 | 21.9 | 5.5 |
| xcheck_cl_sf_-40C_3v0 | 16.6 | 4.8 |
| fe_ph_tt_27C_3v3 | 12.7 | 3.5 |
| fe_gain_tt_27C_3v3 | 3.3 | 1.6 |
| fe_quiescent_tt_27C_3v3 | 2.1 | 0.9 |
| sizing_buffer | 1.8 | 0.5 |
| sizing_buffer | 1.8 | 0.4 |
| corner_probe_ff | 1.8 | 0.4 |
| pixel_leak_mc_ff_85C_3v6_20261216_2_0.2s | 1.7 | 0.6 |
| pixel_leak_mc_ff_85C_3v6_20261217_2_0.2s | 1.7 | 0.6 |
| corner_probe_sf | 1.7 | 0.4 |
| corner_probe_tt | 1.7 | 0.4 |
| pixel_leak_mc_ff_85C_3v6_20261216_4_0.2s | 1.5 | 0.8 |
| fe_cf | 1.5 | 0.3 |
| corner_probe_fs | 1.5 | 0.4 |
| law_hot | 1.4 | 0.5 |
| sizing_pixel_devices | 1.2 | 0.6 |
| sizing_iso_tt_27C_3v3_2.7 | 1.1 | 0.6 |
| sizing_iso_ff_85C_3v6_2 | 1.1 | 0.6 |
| sizing_iso_ff_-40C_3v6_2.7 | 1.1 | 0.6 |
| sizing_pixel_leak_ss_85C_3v0 | 1.1 | 0.6 |
| sizing_iso_ss_85C_3v0_2.7 | 1.1 | 0.5 |
| sizing_iso_ss_85C_3v0_2 | 1.0 | 0.5 |
| sizing_iso_tt_27C_3v3_2 | 1.0 | 0.5 |
| sizing_iso_ff_-40C_3v6_2 | 1.0 | 0.5 |
| law_cold | 1.0 | 0.3 |
| sizing_pixel_leak_ff_85C_3v6 | 1.0 | 0.5 |
| sizing_pixel_leak_ff_-40C_3v6 | 1.0 | 0.5 |
| sizing_pixel_leak_tt_27C_3v3 | 1.0 | 0.5 |
| sizing_iso_ff_85C_3v6_2.7 | 0.8 | 0.4 |
| corner_probe_ss | 0.8 | 0.4 |
| floating_r_branch_leakopts | 0.1 | 0.0 |
| floating_r_branch | 0.1 | 0.0 |
| floating_r_plain | 0.0 | 0.0 |
