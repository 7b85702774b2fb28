# Where CI's time goes

Run: taskset -c 0,1 bash .ci/run on a fresh clone of 82bf24f, 2026-12-19, 2 cores (CI=true, empty HOME); beside it: a 3-minute single-core pixel study deck on core 6 at its start and three single-core ngspice decks on cores 4-6 over its last 20 minutes; 53.7 min wall. Written by `python -m axtrode.budget` from that run's log and build folder; the README's cost table quotes it.

## Streams (`[make test +MM:SS]` lines)

| at | what ended |
|---|---|
| 0:00 | on 2 core(s): layout -> sign-off -> extracted benches; beside: unit tests, schematic benches, planted faults (0.0 CPU-min) |
| 5:39 | layout done (3.7 CPU-min) |
| 9:42 | signoff done (7.5 CPU-min) |
| 29:41 | unit tests done (6.5 CPU-min) |
| 50:22 | schematic benches done (23.8 CPU-min) |
| 51:02 | planted faults done (10.9 CPU-min) |
| 53:19 | pex-benches done (96.1 CPU-min) |
| 53:20 | end (96.2 CPU-min) |

make test: PASSED. ngspice: 300 decks of the flow and faults (195.8 min wall, summed over parallel runs), 43 of the unit tests (10.1 min); 75.4 CPU-min in all.

## Benches (wall of each bench, its decks run in parallel)

| bench | view | records | unmeasured | wall s |
|---|---|---|---|---|
| column_powerup | extracted | 8 | 0 | 946.5 |
| column_hold_mc | schematic | 2 | 0 | 704.8 |
| column_hold | schematic | 4 | 0 | 596.7 |
| buffer_offset | schematic | 5 | 0 | 510.7 |
| buffer_offset | extracted | 5 | 0 | 385.1 |
| column_scan | schematic | 36 | 0 | 355.4 |
| column_hold | extracted | 4 | 0 | 320.6 |
| column_scan | extracted | 36 | 0 | 192.7 |
| buffer_loopgain | schematic | 40 | 0 | 154.6 |
| buffer_step | schematic | 30 | 0 | 143.6 |
| diff_drift | extracted | 2 | 0 | 131.8 |
| pixel_leakage | extracted | 8 | 0 | 123.3 |
| buffer_loopgain | extracted | 40 | 0 | 123.2 |
| diff_tc | extracted | 4 | 0 | 108.3 |
| column_powerup | schematic | 8 | 0 | 102.3 |
| diff_drift | schematic | 2 | 0 | 90.5 |
| buffer_step | extracted | 30 | 0 | 84.3 |
| diff_ac | schematic | 19 | 0 | 80.5 |
| diff_tc | schematic | 4 | 0 | 69.8 |
| pixel_ph_step | extracted | 18 | 0 | 43.0 |
| pixel_ph_step | schematic | 18 | 0 | 37.0 |
| diff_ac | extracted | 16 | 0 | 27.8 |
| diff_ph | extracted | 4 | 0 | 27.7 |
| buffer_swing | schematic | 12 | 0 | 25.8 |
| pixel_leakage | schematic | 8 | 0 | 23.7 |
| buffer_swing | extracted | 12 | 0 | 22.9 |
| pixel_reset_track | schematic | 13 | 0 | 22.5 |
| frontend_ph_step | extracted | 8 | 0 | 20.5 |
| diff_ph | schematic | 4 | 0 | 19.7 |
| frontend_ph_step | schematic | 8 | 0 | 17.6 |
| pixel_gain | schematic | 5 | 0 | 16.0 |
| frontend_gain | schematic | 4 | 0 | 10.5 |
| pixel_stability | schematic | 8 | 0 | 9.9 |
| pixel_quiescent | schematic | 9 | 0 | 9.6 |
| pixel_gain | extracted | 5 | 0 | 9.4 |
| pixel_quiescent | extracted | 9 | 0 | 9.3 |
| pixel_reset_track | extracted | 13 | 0 | 8.7 |
| frontend_gain | extracted | 4 | 0 | 8.5 |
| pixel_stability | extracted | 8 | 0 | 8.3 |
| frontend_quiescent | extracted | 4 | 0 | 7.5 |
| buffer_quiescent | schematic | 4 | 0 | 7.0 |
| frontend_quiescent | schematic | 4 | 0 | 6.8 |
| buffer_quiescent | extracted | 4 | 0 | 4.6 |
| pixel_noise | schematic | 4 | 0 | 4.6 |
| pixel_noise | extracted | 4 | 0 | 1.3 |
| frontend_cf | schematic | 1 | 0 | 0.8 |
| frontend_cf | extracted | 1 | 0 | 0.4 |
| column_hold_mc | extracted | 0 | 0 | 0.1 |
| column_coupling | extracted | 1 | 0 | 0.1 |
| info_buffer_user | extracted | 0 | 0 | 0.0 |
| info_pixel_waves | extracted | 0 | 0 | 0.0 |
| info_buffer_user | schematic | 0 | 0 | 0.0 |
| info_pixel_waves | schematic | 0 | 0 | 0.0 |

## Planted faults

| fault | check | verdict | wall s |
|---|---|---|---|
| classab_buffer_output_nfet_missized | LVS property check (netgen) | CAUGHT | 550 |
| pixel_offset_cancel_off | pixel_leakage leakage_drift_mc (Monte Carlo) | CAUGHT | 393 |
| isfet_frontend_device_missized | LVS property check (netgen) | CAUGHT | 311 |
| isfet_pixel_device_missized | LVS property check (netgen) | CAUGHT | 215 |
| isfet_frontend_spacing_cut | DRC (Magic drc(full) and KLayout sky130A_mr.drc) | CAUGHT | 173 |
| column_select_couples_to_fg | column_scan row_switch_injection | CAUGHT | 134 |
| column_row_switch_open | column_scan scan_read_error + scan_step_error | CAUGHT | 111 |
| isfet_pixel_spacing_cut | DRC (Magic drc(full) and KLayout sky130A_mr.drc) | CAUGHT | 86 |
| isfet_frontend_guard_ring_removed | guard-ring check (axtrode.signoff.ringcheck) | CAUGHT | 82 |
| isfet_column_line_short | LVS (netgen, strict parse) | CAUGHT | 81 |
| buffer_output_nfet_w_div4 | buffer loop gain vs spec | CAUGHT | 64 |
| buffer_output_nfet_w_div10 | buffer loop gain vs spec | CAUGHT | 63 |
| buffer_output_pfet_w_div4 | buffer steps vs spec (peak_source_current) | CAUGHT | 57 |
| diff_ref_cf_missized | diff_ac re_tone_rejection | CAUGHT | 45 |
| layout_spacing_cut | DRC (Magic drc(full) and KLayout sky130A_mr.drc) | CAUGHT | 45 |
| frontend_iso_gate_on_vdd | frontend_ph_step ph_sensitivity_error at tt_27C_3v3 | CAUGHT | 42 |
| column_two_rows_selected | column_powerup powerup_rows_selected | CAUGHT | 37 |
| isfet_frontend_net_short | LVS (netgen, strict parse) | CAUGHT | 35 |
| isfet_pixel_guard_ring_removed | guard-ring check (axtrode.signoff.ringcheck) | CAUGHT | 31 |
| isfet_frontend_net_open | LVS (netgen, strict parse) | CAUGHT | 31 |
| buffer_output_pfet_w_div10 | buffer steps vs spec (peak_source_current) | CAUGHT | 27 |
| pixel_cs_multiplier_off | pixel_ph_step ph_linearity_error (Monte Carlo, tt_mm 85 C) | CAUGHT | 23 |
| isfet_pixel_net_short | LVS (netgen, strict parse) | CAUGHT | 14 |
| pixel_switch_diode_nfet_gate_fg | pixel_ph_step ph_sensitivity_error at ff_85C_3v6 | CAUGHT | 11 |
| pixel_switch_diode_nfet_gate_out | pixel_ph_step ph_retention at ff_85C_3v6 | CAUGHT | 9 |
| pixel_switch_diode_pfet_gate_fg | pixel_ph_step ph_sensitivity_error at ff_85C_3v6 | CAUGHT | 8 |
| pixel_switch_diode_pfet_gate_out | pixel_ph_step ph_retention at ff_85C_3v6 | CAUGHT | 8 |
| isfet_pixel_net_open | LVS (netgen, strict parse) | CAUGHT | 6 |
| pixel_cf_halved | pixel_gain gain_error | CAUGHT | 6 |
| check_out_of_limit_record | make check | CAUGHT | 4 |
| unmet_unrecorded_fail | make unmet --gate (CI's last step) | CAUGHT | 4 |
| unmet_stale_record | make unmet --gate (CI's last step) | CAUGHT | 4 |
| layout_net_short | LVS (netgen, strict parse) | CAUGHT | 3 |
| layout_device_missized | LVS property check (netgen) | CAUGHT | 3 |
| layout_net_open | LVS (netgen, strict parse) | CAUGHT | 2 |
| kit_primitive_missized | kit-cell LVS against the hand reference (netlist/kit/) | CAUGHT | 2 |
| layout_missing_guard_ring | guard-ring check (axtrode.signoff.ringcheck) | CAUGHT | 0 |
| pixel_switch_well_to_vdd | pixel_leakage leakage_drift | CAUGHT | 0 |
| spec_limit_moved_without_reason | spec loader | CAUGHT | 0 |

## Unit tests, slowest (pytest --durations)

| s | phase | test |
|---|---|---|
| 350.2 | setup | `tests/test_layout_signoff.py::test_kit_cell_signs_off_clean[kit_nfet_w1_l0p5]` |
| 256.2 | setup | `tests/test_block_layout.py::test_block_signs_off_clean[isfet_pixel]` |
| 256.1 | call | `tests/test_buffer_benches.py::test_offset_monte_carlo_reproducible_any_worker_count` |
| 190.6 | call | `tests/test_buffer_crosscheck.py::test_offset_spread_against_the_pelgrom_hand_analysis` |
| 146.2 | call | `tests/test_buffer_crosscheck.py::test_loop_rows_agree_with_middlebrook_and_the_closed_loop[sf_-40C_3v0]` |
| 120.2 | call | `tests/test_buffer_crosscheck.py::test_loop_rows_agree_with_middlebrook_and_the_closed_loop[ff_85C_3v0]` |
| 47.1 | call | `tests/test_characterize.py::test_jobs_cover_full_set_and_mc` |
| 39.1 | call | `tests/test_models.py::test_derived_library_simulates_what_the_kit_library_does[ss_mm--40]` |
| 37.7 | call | `tests/test_models.py::test_derived_library_simulates_what_the_kit_library_does[ff_mm-85]` |
| 26.7 | call | `tests/test_sizing_run.py::test_sizing_writes_and_matches_committed` |
| 22.3 | call | `tests/test_frontend.py::test_frontend_bench_measures[ph_step]` |
| 20.5 | call | `tests/test_spec.py::test_check_fails_on_planted_out_of_limit_record` |
| 15.5 | call | `tests/test_corner_sets.py::test_offset_held_at_every_supply_in_full_and_each_sections_worst_in_ci` |
| 12.5 | call | `tests/test_unmet.py::test_main_gate_end_to_end` |
| 12.3 | call | `tests/test_unmet.py::test_missing_implementation_is_caught` |

## Every deck of the flow and the faults, longest first

| deck | wall s | CPU s |
|---|---|---|
| col_powerup_ff_-40C_3v6_a0_pex | 764.6 | 513.9 |
| col_powerup_tt_27C_3v3_a0_pex | 462.6 | 283.6 |
| col_hold_tt_27C_3v3 | 337.5 | 59.0 |
| col_hold_ss_85C_3v0 | 298.3 | 50.1 |
| col_hold_ff_-40C_3v6 | 291.8 | 56.3 |
| col_hold_mc_tt_85C_3v3_20261219 | 266.5 | 60.0 |
| col_hold_ff_85C_3v6 | 241.0 | 53.3 |
| col_hold_mc_ff_85C_3v6_20261216 | 228.2 | 50.8 |
| col_hold_mc_tt_85C_3v3_20261218 | 191.3 | 56.2 |
| col_hold_ss_85C_3v0_pex | 182.3 | 117.2 |
| col_scan_tt_27C_3v3 | 174.2 | 20.2 |
| col_hold_mc_ff_85C_3v6_20261217 | 173.8 | 48.9 |
| col_scan_ff_-40C_3v6 | 163.8 | 21.4 |
| col_powerup_ss_85C_3v0_a0_pex | 155.3 | 79.1 |
| col_hold_tt_27C_3v3_pex | 153.8 | 114.1 |
| col_scan_ff_85C_3v6 | 146.3 | 21.0 |
| col_hold_ff_85C_3v6_pex | 136.4 | 101.2 |
| buf_offset_schematic_ci_sf_85C_3v0_0 | 132.8 | 21.0 |
| buf_offset_schematic_ci_tt_-40C_3v0_0 | 132.3 | 19.9 |
| col_hold_ff_-40C_3v6_pex | 132.3 | 100.0 |
| buf_offset_schematic_ci_sf_85C_3v0_1 | 132.2 | 20.9 |
| buf_offset_schematic_ci_ss_-40C_3v0_0 | 129.3 | 19.8 |
| buf_offset_schematic_ci_ss_-40C_3v0_1 | 129.1 | 19.8 |
| col_scan_ss_85C_3v0 | 127.5 | 19.3 |
| pixel_leak_mc_ff_85C_3v6_20261216_30_60.001s | 126.7 | 27.8 |
| col_hold_mc_ff_85C_3v6_20261218 | 126.1 | 49.0 |
| buf_offset_schematic_ci_tt_-40C_3v0_1 | 122.6 | 20.3 |
| col_scan_tt_27C_3v3_211e9bf4 | 121.5 | 25.8 |
| buf_offset_schematic_ci_ff_-40C_3v0_1 | 118.8 | 20.0 |
| buf_offset_schematic_ci_ff_-40C_3v0_0 | 118.6 | 20.0 |
| buf_offset_extracted_ci_ss_-40C_3v0_1 | 115.8 | 34.7 |
| buf_offset_extracted_ci_ss_-40C_3v0_0 | 115.6 | 34.6 |
| buf_offset_extracted_ci_tt_-40C_3v0_1 | 115.0 | 34.6 |
| col_hold_mc_ff_85C_3v6_20261219 | 110.3 | 49.3 |
| buf_offset_extracted_ci_ff_-40C_3v0_1 | 109.6 | 36.1 |
| buf_offset_extracted_ci_sf_85C_3v0_1 | 109.4 | 36.0 |
| col_scan_ff_-40C_3v6_pex | 105.7 | 50.6 |
| buf_offset_extracted_ci_sf_85C_3v0_0 | 101.8 | 36.0 |
| buf_offset_extracted_ci_ff_-40C_3v0_0 | 100.7 | 36.4 |
| col_powerup_ff_85C_3v6_pex | 98.2 | 74.4 |
| col_hold_mc_tt_85C_3v3_20261216 | 97.1 | 47.1 |
| col_scan_tt_27C_3v3_cacaa45d | 96.5 | 23.8 |
| pixel_leak_mc_tt_85C_3v3_20261216_30_60.001s | 95.9 | 26.3 |
| col_hold_mc_tt_85C_3v3_20261217 | 95.1 | 45.8 |
| col_scan_tt_27C_3v3_pex | 93.0 | 42.8 |
| pixel_leak_mc_ff_85C_3v6_20261216_30_60.001s_1f31eeb8 | 91.3 | 27.6 |
| col_scan_ff_85C_3v6_pex | 90.9 | 45.0 |
| buf_offset_schematic_ci_fs_-40C_3v0_0 | 90.3 | 18.2 |
| buf_offset_schematic_ci_fs_-40C_3v0_1 | 90.2 | 18.2 |
| buf_offset_extracted_ci_tt_-40C_3v0_0 | 85.3 | 34.0 |
| diff_drift_ff_85C_3v6_20261217_15_30.001s_4ee3d101 | 79.5 | 37.8 |
| diff_drift_ff_85C_3v6_20261216_15_30.001s_4ee3d101 | 78.2 | 36.7 |
| col_scan_ss_85C_3v0_pex | 76.8 | 37.6 |
| buf_offset_extracted_ci_fs_-40C_3v0_0 | 70.5 | 34.9 |
| buf_offset_extracted_ci_fs_-40C_3v0_1 | 66.6 | 36.0 |
| pixel_leak_mc_tt_85C_3v3_20261216_30_60.001s_1f31eeb8 | 62.6 | 23.1 |
| pixel_leak_mc_tt_85C_3v3_20261216_30_60.001s_pex | 58.7 | 58.7 |
| pixel_leak_mc_ff_85C_3v6_20261216_30_60.001s_pex | 56.9 | 56.5 |
| buf_lg_schematic_fs_-40C_3v6 | 54.0 | 9.8 |
| diff_ac_mc_0 | 52.4 | 25.0 |
| diff_ac_mc_1 | 49.7 | 24.2 |
| diff_drift_tt_85C_3v3_20261216_15_30.001s_4ee3d101 | 49.2 | 34.2 |
| diff_drift_ff_85C_3v6_20261217_15_30.001s_52269bd6 | 48.8 | 15.8 |
| diff_drift_ff_85C_3v6_20261216_15_30.001s_52269bd6 | 48.1 | 15.5 |
| buf_offset_schematic_ci_fs_-40C_3v0_nodeset | 46.8 | 8.5 |
| buf_step_schematic_fs_-40C_3v6 | 46.8 | 13.1 |
| buf_lg_schematic_ff_85C_3v6 | 45.9 | 8.6 |
| buf_step_schematic_tt_27C_3v3 | 44.4 | 11.1 |
| buf_offset_schematic_ci_sf_85C_3v0_nodeset | 44.1 | 7.2 |
| buf_step_schematic_ff_-40C_3v6 | 43.9 | 10.9 |
| diff_drift_tt_85C_3v3_20261217_15_30.001s_4ee3d101 | 43.1 | 33.3 |
| buf_offset_schematic_ci_ss_-40C_3v0_nodeset | 42.4 | 7.0 |
| buf_step_schematic_ff_85C_3v6 | 41.8 | 10.4 |
| buf_lg_schematic_ss_85C_3v0 | 37.7 | 6.8 |
| diff_drift_tt_85C_3v3_20261217_15_30.001s_52269bd6 | 37.2 | 18.1 |
| diff_drift_tt_85C_3v3_20261216_15_30.001s_52269bd6 | 37.1 | 18.0 |
| buf_lg_extracted_fs_-40C_3v6 | 36.3 | 14.7 |
| buf_lg_fault_xmon_div10_ff_-40C_3v6 | 35.8 | 8.8 |
| buf_step_schematic_sf_85C_3v0 | 35.5 | 8.2 |
| pixel_ph_mc_tt_85C_3v3_20261216_30_pex | 34.5 | 34.5 |
| buf_offset_schematic_ci_ff_-40C_3v0_nodeset | 34.0 | 8.4 |
| buf_lg_extracted_sf_85C_3v0 | 33.7 | 12.9 |
| buf_offset_schematic_ci_tt_-40C_3v0_nodeset | 33.4 | 7.5 |
| buf_lg_schematic_ff_-40C_3v6 | 32.2 | 9.0 |
| buf_step_fault_xmop_div4_tt_27C_3v3 | 32.1 | 10.0 |
| buf_step_extracted_tt_27C_3v3 | 30.5 | 15.0 |
| buf_lg_schematic_sf_-40C_3v0 | 29.8 | 9.2 |
| buf_lg_schematic_sf_85C_3v0 | 29.6 | 7.3 |
| buf_lg_extracted_tt_27C_3v3 | 28.5 | 12.7 |
| buf_lg_extracted_ff_85C_3v6 | 28.1 | 12.2 |
| buf_offset_extracted_ci_ff_-40C_3v0_nodeset | 27.8 | 12.8 |
| col_powerup_ff_85C_3v6_a0 | 27.8 | 4.3 |
| col_powerup_ff_-40C_3v6 | 27.8 | 3.9 |
| buf_lg_extracted_sf_-40C_3v0 | 27.4 | 12.8 |
| buf_lg_extracted_ff_-40C_3v6 | 27.0 | 13.6 |
| col_powerup_ff_85C_3v6_a0_pex | 26.9 | 19.8 |
| buf_step_schematic_ss_85C_3v0 | 26.9 | 6.7 |
| buf_lg_fault_xmon_div4_ff_-40C_3v6 | 26.7 | 9.2 |
| buf_step_extracted_ff_85C_3v6 | 26.7 | 11.4 |
| buf_step_extracted_sf_85C_3v0 | 26.4 | 13.0 |
| buf_step_extracted_ff_-40C_3v6 | 25.9 | 12.6 |
| buf_offset_extracted_ci_tt_-40C_3v0_nodeset | 25.4 | 12.8 |
| buf_lg_fault_xmon_div4_ff_85C_3v6 | 25.1 | 8.4 |
| col_powerup_tt_27C_3v3_a0 | 25.0 | 3.8 |
| diff_tcmc_tt_3.3_20261216_30_52269bd6_ci_2 | 24.8 | 17.8 |
| diff_tcmc_tt_3.3_20261216_30_52269bd6_ci_1 | 24.8 | 9.2 |
| col_powerup_ff_-40C_3v6_a0 | 24.7 | 3.9 |
| buf_lg_extracted_ss_85C_3v0 | 24.6 | 12.1 |
| buf_offset_extracted_ci_ss_-40C_3v0_nodeset | 24.5 | 12.2 |
| col_powerup_ff_85C_3v6 | 24.5 | 4.1 |
| col_powerup_ss_85C_3v0_a0 | 24.3 | 3.7 |
| buf_lg_extracted_ff_85C_3v0 | 24.1 | 12.3 |
| buf_lg_fault_xmon_div10_ff_85C_3v6 | 24.0 | 8.0 |
| buf_lg_schematic_ff_85C_3v0 | 23.8 | 7.9 |
| buf_step_fault_xmop_div10_tt_27C_3v3 | 23.6 | 8.5 |
| buf_lg_schematic_tt_27C_3v3 | 23.2 | 7.2 |
| fe_ph_tt_27C_3v3_5252bd05 | 22.1 | 5.5 |
| diff_tc_ss_3_extracted_pex_ci_2 | 21.7 | 16.4 |
| diff_tcmc_tt_3.3_20261220_5_4ee3d101_ci_2 | 21.4 | 10.7 |
| col_powerup_ss_85C_3v0 | 21.2 | 3.3 |
| col_powerup_tt_27C_3v3 | 21.1 | 3.5 |
| buf_offset_extracted_ci_sf_85C_3v0_nodeset | 21.0 | 10.1 |
| buf_step_extracted_fs_-40C_3v6 | 20.8 | 10.9 |
| diff_ac_tt_27C_3v3_ccb2be96 | 20.6 | 4.1 |
| buf_lg_fault_xmon_div10_ss_85C_3v0 | 20.5 | 6.8 |
| buf_lg_fault_xmon_div4_ss_85C_3v0 | 20.4 | 6.8 |
| buf_lg_fault_xmon_div4_tt_27C_3v3 | 20.2 | 6.8 |
| diff_tcmc_tt_3.3_20261218_5_4ee3d101_ci_2 | 20.2 | 10.1 |
| buf_lg_fault_xmon_div10_tt_27C_3v3 | 20.0 | 6.7 |
| diff_tcmc_tt_3.3_20261221_5_4ee3d101_ci_2 | 19.9 | 10.5 |
| buf_step_fault_xmop_div10_ss_85C_3v0 | 19.7 | 6.6 |
| buf_step_extracted_ss_85C_3v0 | 19.4 | 11.0 |
| diff_ac_tt_27C_3v3 | 19.2 | 3.8 |
| diff_tc_tt_3.3_extracted_pex_ci_2 | 19.0 | 14.3 |
| diff_tcmc_tt_3.3_20261219_5_4ee3d101_ci_2 | 18.7 | 9.8 |
| col_powerup_tt_27C_3v3_a0_05b43589 | 18.6 | 4.6 |
| buf_offset_extracted_ci_fs_-40C_3v0_nodeset | 18.4 | 11.6 |
| buf_step_fault_xmop_div4_ss_85C_3v0 | 18.1 | 6.0 |
| diff_ph_tt_27C_3v3_pex | 17.9 | 7.9 |
| diff_ac_tt_27C_3v3_pex | 17.7 | 7.8 |
| diff_ph_ss_85C_3v0_pex | 17.1 | 7.4 |
| diff_tcmc_tt_3.3_20261216_5_4ee3d101_ci_2 | 17.1 | 8.8 |
| diff_tcmc_tt_3.3_20261217_5_4ee3d101_ci_2 | 16.8 | 8.8 |
| diff_tc_ff_3.6_extracted_pex_ci_2 | 16.5 | 12.4 |
| diff_ac_ss_85C_3v0_pex | 16.2 | 7.0 |
| diff_ac_ff_-40C_3v6 | 15.4 | 3.2 |
| col_powerup_tt_27C_3v3_05b43589 | 14.9 | 3.7 |
| col_powerup_ss_85C_3v0_pex | 14.6 | 7.4 |
| fe_ph_tt_27C_3v3 | 14.6 | 3.6 |
| pixel_ph_mc_tt_85C_3v3_20261216_30 | 14.0 | 11.9 |
| col_powerup_tt_27C_3v3_pex | 13.2 | 6.7 |
| buf_swing_schematic_ff_-40C_3v6 | 12.8 | 3.2 |
| diff_ac_ff_85C_3v6 | 12.2 | 2.9 |
| buf_swing_extracted_tt_27C_3v3 | 12.2 | 4.7 |
| pixel_ph_mc_tt_85C_3v3_20261216_30_777d5a9f | 12.0 | 12.0 |
| pixel_reset_mc | 11.8 | 3.5 |
| buf_swing_extracted_ss_85C_3v0 | 11.7 | 4.4 |
| diff_ac_ss_85C_3v0 | 11.4 | 2.6 |
| buf_swing_schematic_tt_27C_3v3 | 11.3 | 3.0 |
| col_powerup_ff_-40C_3v6_pex | 10.7 | 6.5 |
| fe_ph_ff_85C_3v6_pex | 10.3 | 7.1 |
| diff_ac_ff_-40C_3v6_pex | 10.3 | 6.9 |
| diff_ph_tt_27C_3v3 | 10.2 | 3.1 |
| buf_swing_schematic_ss_85C_3v0 | 10.2 | 2.4 |
| buf_swing_schematic_ff_85C_3v6 | 10.1 | 2.5 |
| diff_ph_ss_85C_3v0 | 9.8 | 3.0 |
| fe_ph_ff_-40C_3v6 | 9.7 | 3.2 |
| buf_swing_extracted_ff_85C_3v6 | 9.4 | 4.3 |
| fe_ph_ss_85C_3v0_pex | 9.2 | 6.9 |
| diff_ph_ff_-40C_3v6_pex | 9.0 | 6.8 |
| diff_ph_ff_85C_3v6_pex | 8.8 | 6.7 |
| pixel_gain_mc | 8.8 | 2.2 |
| diff_ac_ff_85C_3v6_pex | 8.7 | 6.3 |
| fe_ph_ss_85C_3v0 | 8.7 | 2.9 |
| fe_ph_ff_-40C_3v6_pex | 8.2 | 6.1 |
| buf_swing_extracted_ff_-40C_3v6 | 7.8 | 4.4 |
| fe_ph_tt_27C_3v3_pex | 7.5 | 5.7 |
| diff_ph_ff_-40C_3v6 | 7.1 | 3.6 |
| diff_ph_ff_85C_3v6 | 6.8 | 3.4 |
| pixel_bias_mc_pex | 6.7 | 5.0 |
| pixel_bias_mc | 6.5 | 3.3 |
| fe_ph_ff_85C_3v6 | 6.5 | 3.0 |
| pixel_ph_ff_85C_3v6_bb1db293 | 6.4 | 1.3 |
| pixel_gain_mc_pex | 6.2 | 4.7 |
| diff_tc_ff_3.6_schematic_ci_1 | 6.0 | 1.8 |
| pixel_ph_ff_85C_3v6_38cb227b | 5.6 | 1.4 |
| pixel_ph_ff_85C_3v6_be26184f | 5.3 | 1.1 |
| pixel_leak_ff_85C_3v6 | 5.2 | 1.0 |
| pixel_leak_ss_85C_3v0 | 5.2 | 1.0 |
| pixel_stability_ff_-40C_3v6 | 5.2 | 1.9 |
| pixel_reset_mc_pex | 5.1 | 5.1 |
| fe_gain_ff_-40C_3v6 | 5.0 | 1.7 |
| pixel_stability_ff_85C_3v6 | 5.0 | 1.8 |
| pixel_ph_ff_85C_3v6_c6d902c5 | 4.7 | 1.0 |
| fe_gain_ff_85C_3v6 | 4.7 | 1.6 |
| pixel_stability_ss_85C_3v0_pex | 4.6 | 4.6 |
| fe_gain_tt_27C_3v3 | 4.5 | 1.5 |
| pixel_ph_tt_27C_3v3 | 4.5 | 0.9 |
| pixel_ph_ss_85C_3v0 | 4.4 | 0.9 |
| fe_gain_ss_85C_3v0 | 4.3 | 1.4 |
| fe_gain_ff_-40C_3v6_pex | 4.3 | 3.2 |
| pixel_leak_ff_-40C_3v6 | 4.2 | 1.0 |
| diff_tc_ff_3.6_schematic_ci_2 | 4.1 | 1.2 |
| pixel_leak_tt_27C_3v3 | 3.9 | 1.0 |
| fe_quiescent_ff_-40C_3v6_pex | 3.9 | 1.9 |
| fe_gain_tt_27C_3v3_pex | 3.8 | 2.5 |
| pixel_reset_ff_85C_3v6 | 3.7 | 0.9 |
| diff_tcmc_tt_3.3_20261221_5_4ee3d101_ci_1 | 3.7 | 1.8 |
| pixel_gain_ff_-40C_3v6 | 3.7 | 0.6 |
| fe_gain_ss_85C_3v0_pex | 3.7 | 2.8 |
| fe_quiescent_ff_85C_3v6_pex | 3.6 | 1.7 |
| diff_tcmc_tt_3.3_20261220_5_4ee3d101_ci_1 | 3.6 | 1.8 |
| pixel_stability_tt_27C_3v3 | 3.6 | 1.8 |
| pixel_gain_ss_85C_3v0 | 3.6 | 0.6 |
| pixel_stability_ss_85C_3v0 | 3.5 | 1.8 |
| fe_gain_ff_85C_3v6_pex | 3.4 | 2.6 |
| fe_quiescent_tt_27C_3v3_pex | 3.3 | 1.6 |
| pixel_reset_ff_-40C_3v6 | 3.3 | 0.9 |
| pixel_stability_ff_-40C_3v6_pex | 3.3 | 3.3 |
| diff_tcmc_tt_3.3_20261218_5_4ee3d101_ci_1 | 3.2 | 1.6 |
| fe_quiescent_ss_85C_3v0 | 3.1 | 1.1 |
| fe_quiescent_ss_85C_3v0_pex | 3.1 | 1.6 |
| pixel_stability_ff_85C_3v6_pex | 3.1 | 3.1 |
| fe_quiescent_tt_27C_3v3 | 3.1 | 1.0 |
| pixel_stability_tt_27C_3v3_pex | 3.1 | 3.0 |
| pixel_ph_fs_85C_3v6 | 3.0 | 1.0 |
| buf_q_schematic_tt_27C_3v3 | 2.8 | 0.7 |
| buf_q_schematic_ff_-40C_3v6 | 2.7 | 0.7 |
| diff_tc_ss_3_extracted_pex_ci_1 | 2.7 | 2.0 |
| diff_tc_tt_3.3_extracted_pex_ci_1 | 2.6 | 1.9 |
| pixel_gain_ff_85C_3v6 | 2.6 | 0.6 |
| fe_quiescent_ff_85C_3v6 | 2.5 | 0.9 |
| fe_quiescent_ff_-40C_3v6 | 2.5 | 0.8 |
| diff_tc_ss_3_schematic_ci_1 | 2.4 | 1.2 |
| diff_tc_ff_3.6_extracted_pex_ci_1 | 2.4 | 1.8 |
| diff_tcmc_tt_3.3_20261216_5_4ee3d101_ci_1 | 2.4 | 1.7 |
| pixel_ph_ff_85C_3v6 | 2.4 | 0.6 |
| pixel_reset_tt_27C_3v3 | 2.4 | 0.8 |
| buf_q_schematic_ss_85C_3v0 | 2.4 | 0.6 |
| diff_tc_tt_3.3_schematic_ci_1 | 2.4 | 1.2 |
| buf_q_schematic_ff_85C_3v6 | 2.3 | 0.6 |
| pixel_gain_tt_27C_3v3 | 2.2 | 0.6 |
| diff_tc_tt_3.3_schematic_ci_2 | 2.1 | 1.1 |
| diff_tc_ss_3_schematic_ci_2 | 2.1 | 1.1 |
| pixel_gain_tt_27C_3v3_e485f18a | 2.1 | 0.5 |
| pixel_noise_ff_-40C_3v6 | 2.0 | 0.4 |
| pixel_noise_ff_85C_3v6 | 2.0 | 0.4 |
| pixel_noise_ss_85C_3v0 | 2.0 | 0.4 |
| buf_q_extracted_ff_85C_3v6 | 1.9 | 1.0 |
| diff_tcmc_tt_3.3_20261217_5_4ee3d101_ci_1 | 1.9 | 1.5 |
| pixel_leak_ff_85C_3v6_pex | 1.8 | 1.4 |
| buf_q_extracted_ff_-40C_3v6 | 1.8 | 0.9 |
| pixel_leak_tt_27C_3v3_pex | 1.8 | 1.3 |
| pixel_reset_ss_85C_3v0 | 1.8 | 0.8 |
| pixel_reset_ss_85C_3v0_pex | 1.8 | 1.8 |
| pixel_leak_ff_-40C_3v6_pex | 1.8 | 1.3 |
| col_law_ss_85C_3v0_sch | 1.7 | 0.3 |
| buf_q_extracted_ss_85C_3v0 | 1.7 | 0.8 |
| pixel_leak_ss_85C_3v0_pex | 1.7 | 1.2 |
| buf_q_extracted_tt_27C_3v3 | 1.6 | 0.8 |
| col_law_ff_85C_3v6_sch | 1.6 | 0.4 |
| col_law_ff_-40C_3v6_sch | 1.6 | 0.4 |
| pixel_gain_tt_27C_3v3_pex | 1.5 | 0.7 |
| pixel_gain_ss_85C_3v0_pex | 1.5 | 0.7 |
| diff_tcmc_tt_3.3_20261219_5_4ee3d101_ci_1 | 1.5 | 1.4 |
| pixel_noise_tt_27C_3v3 | 1.4 | 0.3 |
| pixel_gain_ff_-40C_3v6_pex | 1.4 | 0.7 |
| col_law_tt_27C_3v3_sch | 1.3 | 0.3 |
| pixel_gain_ff_85C_3v6_pex | 1.3 | 0.7 |
| pixel_reset_tt_27C_3v3_pex | 1.3 | 1.3 |
| pixel_reset_ff_-40C_3v6_pex | 1.3 | 1.3 |
| pixel_reset_ff_85C_3v6_pex | 1.3 | 1.3 |
| pixel_ph_ff_-40C_3v6 | 1.3 | 0.6 |
| pixel_quiescent_ff_-40C_3v6 | 1.3 | 0.4 |
| pixel_quiescent_ss_85C_3v0 | 1.2 | 0.4 |
| pixel_quiescent_ff_85C_3v6 | 1.2 | 0.4 |
| pixel_ph_ff_85C_3v6_pex | 1.1 | 1.1 |
| pixel_quiescent_tt_27C_3v3 | 1.1 | 0.4 |
| pixel_quiescent_tt_27C_3v3_pex | 1.1 | 0.8 |
| pixel_quiescent_ff_85C_3v6_pex | 1.0 | 0.8 |
| pixel_ph_ss_85C_3v0_pex | 1.0 | 1.0 |
| pixel_ph_tt_27C_3v3_pex | 0.9 | 0.9 |
| pixel_ph_fs_85C_3v6_pex | 0.9 | 0.9 |
| pixel_ph_ff_-40C_3v6_pex | 0.9 | 0.9 |
| pixel_quiescent_ss_85C_3v0_pex | 0.7 | 0.5 |
| col_law_tt_85C_3v3_mc20261216 | 0.7 | 0.3 |
| pixel_quiescent_ff_-40C_3v6_pex | 0.6 | 0.5 |
| fe_cf | 0.6 | 0.3 |
| pixel_noise_ff_85C_3v6_pex | 0.6 | 0.5 |
| pixel_noise_ss_85C_3v0_pex | 0.6 | 0.5 |
| pixel_noise_ff_-40C_3v6_pex | 0.6 | 0.5 |
| pixel_noise_tt_27C_3v3_pex | 0.6 | 0.4 |
| pixel_ph_tt_85C_3v3 | 0.6 | 0.6 |
| pixel_ph_tt_85C_3v3_777d5a9f | 0.5 | 0.5 |
| col_law_ss_85C_3v0_pex | 0.4 | 0.3 |
| diff_law_tt_85C_3v3_pixel_35923314 | 0.4 | 0.3 |
| col_law_tt_27C_3v3_pex | 0.4 | 0.3 |
| col_law_ff_85C_3v6_pex | 0.4 | 0.3 |
| col_law_ff_-40C_3v6_pex | 0.4 | 0.3 |
| fe_cf_pex | 0.3 | 0.3 |

## Every deck of the unit tests, longest first

| deck | wall s | CPU s |
|---|---|---|
| xcheck_offset_tt_0 | 120.5 | 18.1 |
| xcheck_offset_tt_1 | 120.0 | 18.0 |
| buf_lg_xcheck_tian_sf_-40C_3v0 | 49.6 | 8.6 |
| buf_lg_xcheck_tian_ff_85C_3v0 | 43.9 | 8.1 |
| xcheck_offset_tt_nodeset | 40.3 | 7.8 |
| xcheck_mb_v_sf_-40C_3v0 | 32.2 | 4.6 |
| xcheck_mb_i_sf_-40C_3v0 | 26.9 | 4.8 |
| xcheck_mb_v_ff_85C_3v0 | 26.7 | 3.9 |
| xcheck_cl_sf_-40C_3v0 | 25.8 | 4.6 |
| xcheck_mb_i_ff_85C_3v0 | 22.4 | 4.0 |
| fe_ph_tt_27C_3v3 | 20.2 | 3.8 |
| xcheck_cl_ff_85C_3v0 | 16.2 | 4.0 |
| fe_gain_tt_27C_3v3 | 7.2 | 1.5 |
| pixel_leak_mc_ff_85C_3v6_20261216_4_0.2s | 4.1 | 0.7 |
| fe_quiescent_tt_27C_3v3 | 3.8 | 0.9 |
| pixel_leak_mc_ff_85C_3v6_20261217_2_0.2s | 2.9 | 0.5 |
| pixel_leak_mc_ff_85C_3v6_20261216_2_0.2s | 2.9 | 0.5 |
| sizing_buffer | 2.3 | 0.3 |
| sizing_buffer | 2.1 | 0.3 |
| sizing_pixel_devices | 2.1 | 0.4 |
| fe_cf | 2.0 | 0.3 |
| law_cold | 2.0 | 0.3 |
| law_hot | 2.0 | 0.3 |
| sizing_iso_tt_27C_3v3_2 | 2.0 | 0.4 |
| sizing_pixel_leak_tt_27C_3v3 | 1.9 | 0.4 |
| sizing_iso_ss_85C_3v0_2.7 | 1.9 | 0.4 |
| sizing_iso_ff_-40C_3v6_2 | 1.9 | 0.4 |
| sizing_pixel_leak_ff_-40C_3v6 | 1.8 | 0.4 |
| sizing_iso_ss_85C_3v0_2 | 1.8 | 0.4 |
| sizing_pixel_leak_ss_85C_3v0 | 1.8 | 0.4 |
| sizing_iso_tt_27C_3v3_2.7 | 1.8 | 0.3 |
| sizing_iso_ff_85C_3v6_2.7 | 1.8 | 0.3 |
| sizing_iso_ff_85C_3v6_2 | 1.7 | 0.3 |
| sizing_pixel_leak_ff_85C_3v6 | 1.7 | 0.3 |
| sizing_iso_ff_-40C_3v6_2.7 | 1.7 | 0.3 |
| corner_probe_fs | 1.4 | 0.3 |
| corner_probe_tt | 1.3 | 0.4 |
| corner_probe_ss | 1.1 | 0.4 |
| corner_probe_ff | 1.1 | 0.3 |
| corner_probe_sf | 1.0 | 0.3 |
| floating_r_branch | 0.1 | 0.0 |
| floating_r_branch_leakopts | 0.1 | 0.0 |
| floating_r_plain | 0.1 | 0.0 |
