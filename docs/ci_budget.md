# Where CI's time goes

Run: taskset -c 0,1 bash .ci/run on a fresh clone of ac16bcd (CI digest 1923186a1860efa6), 2026-12-20, 2 cores (CI=true, empty HOME), alone but for edits of text files. Written by `python -m axtrode.budget` from that run's log and build folder; the README's cost table quotes it.

## Streams (`[make test +MM:SS]` lines)

| at | what ended |
|---|---|
| 0:00 | on 2 core(s): layout -> sign-off -> extracted benches; beside: unit tests, schematic benches, planted faults (0.0 CPU-min) |
| 6:31 | layout done (5.0 CPU-min) |
| 12:28 | signoff done (10.4 CPU-min) |
| 25:55 | unit tests done (9.3 CPU-min) |
| 44:39 | pex-benches done (55.0 CPU-min) |
| 45:34 | schematic benches done (24.5 CPU-min) |
| 49:23 | planted faults done (15.3 CPU-min) |
| 49:23 | end (94.8 CPU-min) |

make test: PASSED. ngspice: 311 decks of the flow and faults (159.9 min wall, summed over parallel runs), 44 of the unit tests (9.7 min); 67.8 CPU-min in all.

## Benches (wall of each bench, its decks run in parallel)

| bench | view | records | unmeasured | wall s |
|---|---|---|---|---|
| column_hold_mc | schematic | 1 | 0 | 625.7 |
| column_hold | schematic | 1 | 0 | 299.6 |
| pixel_powerup | extracted | 4 | 0 | 275.8 |
| buffer_offset | schematic | 2 | 0 | 235.8 |
| pixel_powerup | schematic | 4 | 0 | 207.4 |
| pixel_leakage | extracted | 8 | 0 | 195.7 |
| column_hold | extracted | 1 | 0 | 171.8 |
| column_scan | extracted | 18 | 0 | 170.4 |
| buffer_loopgain | schematic | 40 | 0 | 168.8 |
| column_powerup | extracted | 8 | 0 | 161.4 |
| buffer_step | schematic | 30 | 0 | 160.5 |
| column_powerup | schematic | 8 | 0 | 158.8 |
| column_scan | schematic | 18 | 0 | 153.0 |
| diff_ac | schematic | 19 | 0 | 142.1 |
| buffer_loopgain | extracted | 40 | 0 | 133.9 |
| buffer_offset | extracted | 2 | 0 | 128.1 |
| diff_tc | extracted | 4 | 0 | 120.1 |
| pixel_ph_step | schematic | 21 | 0 | 105.5 |
| buffer_step | extracted | 30 | 0 | 100.1 |
| pixel_ph_step | extracted | 21 | 0 | 92.1 |
| pixel_hold_loop | schematic | 4 | 0 | 79.4 |
| pixel_hold_endpoint | extracted | 5 | 0 | 79.3 |
| pixel_leakage | schematic | 8 | 0 | 62.9 |
| diff_drift | extracted | 1 | 0 | 57.6 |
| pixel_hold_endpoint | schematic | 5 | 0 | 49.6 |
| diff_ac | extracted | 16 | 0 | 46.0 |
| diff_drift | schematic | 1 | 0 | 45.8 |
| diff_tc | schematic | 4 | 0 | 42.7 |
| pixel_reset_track | schematic | 13 | 0 | 39.7 |
| pixel_stability | schematic | 8 | 0 | 38.7 |
| pixel_hold_loop | extracted | 4 | 0 | 38.1 |
| buffer_swing | schematic | 12 | 0 | 35.9 |
| frontend_ph_step | extracted | 8 | 0 | 30.3 |
| diff_ph | extracted | 4 | 0 | 29.3 |
| diff_ph | schematic | 4 | 0 | 28.5 |
| buffer_swing | extracted | 12 | 0 | 23.1 |
| pixel_gain | extracted | 5 | 0 | 13.4 |
| frontend_gain | extracted | 4 | 0 | 13.2 |
| pixel_stability | extracted | 8 | 0 | 12.7 |
| frontend_ph_step | schematic | 8 | 0 | 12.7 |
| pixel_quiescent | extracted | 9 | 0 | 11.6 |
| pixel_reset_track | extracted | 13 | 0 | 10.9 |
| buffer_quiescent | schematic | 4 | 0 | 9.3 |
| frontend_gain | schematic | 4 | 0 | 9.1 |
| frontend_quiescent | extracted | 4 | 0 | 8.4 |
| pixel_gain | schematic | 5 | 0 | 6.0 |
| pixel_quiescent | schematic | 9 | 0 | 5.7 |
| frontend_quiescent | schematic | 4 | 0 | 5.6 |
| buffer_quiescent | extracted | 4 | 0 | 3.7 |
| pixel_noise | schematic | 4 | 0 | 3.1 |
| pixel_noise | extracted | 4 | 0 | 1.9 |
| frontend_cf | extracted | 1 | 0 | 0.8 |
| column_hold_mc | extracted | 0 | 0 | 0.5 |
| frontend_cf | schematic | 1 | 0 | 0.5 |
| column_coupling | extracted | 1 | 0 | 0.1 |
| info_buffer_user | extracted | 0 | 0 | 0.0 |
| info_pixel_waves | extracted | 0 | 0 | 0.0 |
| info_buffer_user | schematic | 0 | 0 | 0.0 |
| info_pixel_waves | schematic | 0 | 0 | 0.0 |

## Planted faults

| fault | check | verdict | wall s |
|---|---|---|---|
| pixel_multiplier_tail_missized | pixel_powerup reset_after_hold_drift_mc (Monte Carlo, tt_mm 85 C) | CAUGHT | 412 |
| pixel_reset_switch_missized | pixel_hold_endpoint hold_endpoint_drift_mc (Monte Carlo, ff_mm 85 C) | CAUGHT | 199 |
| column_row_switch_open | column_scan scan_read_error + scan_step_error | CAUGHT | 197 |
| pixel_offset_cancel_off | pixel_leakage leakage_drift_mc (Monte Carlo, ff_85C_3v6) | CAUGHT | 194 |
| column_select_couples_to_fg | column_scan row_switch_injection | CAUGHT | 160 |
| pixel_cs_multiplier_off | pixel_ph_step ph_linearity_error (Monte Carlo, tt_mm 85 C) | CAUGHT | 152 |
| buffer_output_pfet_w_div10 | buffer steps vs spec (peak_source_current) | CAUGHT | 148 |
| isfet_pixel_device_missized | LVS property check (netgen) | CAUGHT | 136 |
| classab_buffer_output_nfet_missized | LVS property check (netgen) | CAUGHT | 112 |
| buffer_output_pfet_w_div4 | buffer steps vs spec (peak_source_current) | CAUGHT | 104 |
| layout_spacing_cut | DRC (Magic drc(full) and KLayout sky130A_mr.drc) | CAUGHT | 84 |
| isfet_pixel_spacing_cut | DRC (Magic drc(full) and KLayout sky130A_mr.drc) | CAUGHT | 84 |
| column_two_rows_selected | column_powerup powerup_rows_selected | CAUGHT | 73 |
| isfet_frontend_device_missized | LVS property check (netgen) | CAUGHT | 65 |
| isfet_pixel_guard_ring_removed | guard-ring check (axtrode.signoff.ringcheck) | CAUGHT | 62 |
| buffer_output_nfet_w_div4 | buffer loop gain vs spec | CAUGHT | 54 |
| frontend_iso_gate_on_vdd | frontend_ph_step ph_sensitivity_error at tt_27C_3v3 | CAUGHT | 45 |
| isfet_frontend_guard_ring_removed | guard-ring check (axtrode.signoff.ringcheck) | CAUGHT | 39 |
| diff_ref_cf_missized | diff_ac re_tone_rejection | CAUGHT | 37 |
| buffer_output_nfet_w_div10 | buffer loop gain vs spec | CAUGHT | 35 |
| isfet_frontend_spacing_cut | DRC (Magic drc(full) and KLayout sky130A_mr.drc) | CAUGHT | 22 |
| pixel_guard_tail_starved | pixel_hold_loop hold_loop_phase_margin at ff_-40C_3v6 | CAUGHT | 18 |
| isfet_column_line_short | LVS (netgen, strict parse) | CAUGHT | 18 |
| pixel_switch_diode_nfet_gate_fg | pixel_ph_step ph_sensitivity_error at ff_85C_3v6 | CAUGHT | 17 |
| pixel_switch_diode_nfet_gate_out | pixel_ph_step ph_retention at ff_85C_3v6 | CAUGHT | 13 |
| pixel_switch_diode_pfet_gate_fg | pixel_ph_step ph_sensitivity_error at ff_85C_3v6 | CAUGHT | 12 |
| pixel_cf_halved | pixel_gain gain_error | CAUGHT | 10 |
| isfet_pixel_net_short | LVS (netgen, strict parse) | CAUGHT | 8 |
| isfet_pixel_net_open | LVS (netgen, strict parse) | CAUGHT | 8 |
| pixel_switch_diode_pfet_gate_out | pixel_ph_step ph_retention at ff_85C_3v6 | CAUGHT | 7 |
| unmet_unrecorded_fail | make unmet --gate (CI's last step) | CAUGHT | 7 |
| unmet_stale_record | make unmet --gate (CI's last step) | CAUGHT | 7 |
| isfet_frontend_net_short | LVS (netgen, strict parse) | CAUGHT | 7 |
| layout_device_missized | LVS property check (netgen) | CAUGHT | 6 |
| layout_net_short | LVS (netgen, strict parse) | CAUGHT | 5 |
| isfet_frontend_net_open | LVS (netgen, strict parse) | CAUGHT | 5 |
| pixel_switch_well_to_vdd | pixel_leakage leakage_drift | CAUGHT | 4 |
| kit_primitive_missized | kit-cell LVS against the hand reference (netlist/kit/) | CAUGHT | 3 |
| layout_net_open | LVS (netgen, strict parse) | CAUGHT | 2 |
| check_out_of_limit_record | make check | CAUGHT | 1 |
| layout_missing_guard_ring | guard-ring check (axtrode.signoff.ringcheck) | CAUGHT | 0 |
| spec_limit_moved_without_reason | spec loader | CAUGHT | 0 |

## Unit tests, slowest (pytest --durations)

| s | phase | test |
|---|---|---|
| 328.2 | setup | `tests/test_layout_signoff.py::test_kit_cell_signs_off_clean[kit_nfet_w1_l0p5]` |
| 284.6 | call | `tests/test_buffer_crosscheck.py::test_offset_spread_against_the_pelgrom_hand_analysis` |
| 160.6 | setup | `tests/test_block_layout.py::test_block_signs_off_clean[isfet_pixel]` |
| 139.6 | call | `tests/test_buffer_benches.py::test_offset_monte_carlo_reproducible_any_worker_count` |
| 63.6 | call | `tests/test_buffer_crosscheck.py::test_loop_rows_agree_with_middlebrook_and_the_closed_loop[ff_85C_3v0]` |
| 42.5 | call | `tests/test_models.py::test_derived_library_simulates_what_the_kit_library_does[ss_mm--40]` |
| 39.1 | call | `tests/test_buffer_crosscheck.py::test_loop_rows_agree_with_middlebrook_and_the_closed_loop[sf_-40C_3v0]` |
| 36.7 | call | `tests/test_models.py::test_derived_library_simulates_what_the_kit_library_does[ff_mm-85]` |
| 35.4 | call | `tests/test_frontend.py::test_frontend_bench_measures[ph_step]` |
| 17.4 | call | `tests/test_sizing_run.py::test_sizing_writes_and_matches_committed` |
| 16.5 | call | `tests/test_frontend.py::test_frontend_bench_measures[gain]` |
| 11.0 | call | `tests/test_pixel_benches.py::test_drift_monte_carlo_is_reproducible` |
| 10.2 | call | `tests/test_frontend.py::test_frontend_bench_measures[quiescent]` |
| 9.4 | call | `tests/test_counted_bounds.py::test_a_bench_past_the_bound_records_none_and_check_fails_it` |
| 9.0 | call | `tests/test_characterize.py::test_jobs_cover_full_set_and_mc` |

## Every deck of the flow and the faults, longest first

| deck | wall s | CPU s |
|---|---|---|
| col_hold_mc_ff_85C_3v6_20261217 | 350.9 | 81.7 |
| col_hold_ss_85C_3v0 | 292.6 | 63.1 |
| col_hold_mc_ff_85C_3v6_20261216 | 277.4 | 81.0 |
| pixel_powerup_mc_ff_85C_3v6_20261216_30_pex | 272.2 | 177.9 |
| col_hold_mc_ff_85C_3v6_20261219 | 269.2 | 75.2 |
| pixel_powerup_mc_tt_85C_3v3_20261216_30_reset3000us_3000us_pex | 231.5 | 172.1 |
| pixel_powerup_mc_tt_85C_3v3_20261216_30 | 219.9 | 60.4 |
| pixel_powerup_mc_tt_85C_3v3_20261216_30_reset3000us_3000us | 196.0 | 70.3 |
| pixel_powerup_mc_ff_85C_3v6_20261216_30 | 192.8 | 73.8 |
| pixel_powerup_mc_tt_85C_3v3_20261216_30_676ead07 | 180.6 | 66.2 |
| buf_offset_schematic_ci_sf_85C_3v0_0 | 179.4 | 31.7 |
| buf_offset_schematic_ci_fs_-40C_3v0_1 | 170.6 | 31.6 |
| col_hold_ss_85C_3v0_pex | 170.5 | 128.6 |
| buf_offset_schematic_ci_fs_-40C_3v0_0 | 170.3 | 31.6 |
| buf_offset_schematic_ci_sf_85C_3v0_1 | 167.5 | 29.5 |
| col_scan_ss_85C_3v0_pex | 164.4 | 78.7 |
| col_scan_tt_27C_3v3_pex | 161.5 | 75.8 |
| col_scan_tt_27C_3v3_7645f3f9 | 150.2 | 34.7 |
| col_scan_tt_27C_3v3_070443fc | 148.4 | 23.1 |
| col_scan_tt_27C_3v3 | 144.9 | 29.1 |
| col_hold_mc_ff_85C_3v6_20261218 | 144.4 | 63.7 |
| col_scan_ss_85C_3v0 | 143.2 | 28.2 |
| buf_step_fault_xmop_div10_tt_27C_3v3 | 136.9 | 20.8 |
| pixel_leak_mc_ff_85C_3v6_20261216_30_60.001s_pex | 103.5 | 77.9 |
| pixel_leak_mc_ff_85C_3v6_20261216_30_60.001s | 101.9 | 39.7 |
| diff_ac_mc_1 | 100.9 | 38.5 |
| diff_ac_mc_0 | 100.7 | 35.4 |
| pixel_endpoint_xcheck_ff_85C_3v6_20261216_5_600s_02cb6589 | 98.2 | 23.7 |
| buf_offset_extracted_ci_sf_85C_3v0_1 | 95.1 | 36.1 |
| buf_offset_extracted_ci_sf_85C_3v0_0 | 94.5 | 36.2 |
| buf_offset_extracted_ci_fs_-40C_3v0_1 | 94.0 | 36.2 |
| buf_offset_extracted_ci_fs_-40C_3v0_0 | 93.5 | 36.0 |
| buf_step_fault_xmop_div4_tt_27C_3v3 | 90.2 | 19.4 |
| buf_step_schematic_fs_-40C_3v6 | 85.2 | 23.5 |
| pixel_leak_mc_ff_85C_3v6_20261216_30_60.001s_1a584b07 | 83.5 | 34.4 |
| pixel_endpoint_xcheck_ff_85C_3v6_20261216_5_600s | 80.7 | 23.2 |
| pixel_leak_mc_tt_85C_3v3_20261216_30_60.001s_pex | 79.8 | 62.5 |
| pixel_ph_mc_ss_85C_3v0_20261216_30_pex | 77.5 | 55.7 |
| pixel_ph_mc_tt_85C_3v3_20261216_30_pex | 74.3 | 51.3 |
| pixel_ph_mc_tt_85C_3v3_20261216_30_149eebe7 | 72.6 | 26.3 |
| pixel_ph_mc_ss_85C_3v0_20261216_30 | 63.5 | 30.0 |
| buf_lg_schematic_tt_27C_3v3 | 61.5 | 15.2 |
| pixel_endpoint_xcheck_ff_85C_3v6_20261216_5_600s_pex | 59.0 | 55.3 |
| col_powerup_ff_85C_3v6 | 55.9 | 11.2 |
| diff_drift_tt_85C_3v3_20261216_15_30.001s_64945698 | 55.9 | 38.0 |
| buf_lg_schematic_ff_85C_3v6 | 54.5 | 13.4 |
| col_powerup_ff_85C_3v6_pex | 53.7 | 32.4 |
| diff_drift_tt_85C_3v3_20261217_15_30.001s_64945698 | 53.6 | 39.2 |
| col_powerup_ff_85C_3v6_a0_pex | 50.3 | 34.1 |
| pixel_leak_mc_tt_85C_3v3_20261216_30_60.001s | 48.7 | 22.6 |
| pixel_ph_mc_tt_85C_3v3_20261216_30 | 47.2 | 23.3 |
| diff_drift_tt_85C_3v3_20261217_15_30.001s_5290a820 | 43.7 | 22.1 |
| buf_step_schematic_tt_27C_3v3 | 43.1 | 21.6 |
| diff_drift_tt_85C_3v3_20261216_15_30.001s_5290a820 | 42.9 | 21.4 |
| col_powerup_ff_85C_3v6_a0 | 42.2 | 10.0 |
| buf_lg_schematic_sf_-40C_3v0 | 42.0 | 15.1 |
| col_powerup_ff_-40C_3v6 | 41.9 | 8.6 |
| pixel_hold_loop_tran_tt_27C_3v3 | 39.5 | 7.9 |
| buf_offset_schematic_ci_fs_-40C_3v0_nodeset | 38.6 | 11.4 |
| buf_lg_extracted_sf_-40C_3v0 | 37.4 | 21.8 |
| col_powerup_ss_85C_3v0_a0 | 36.1 | 7.1 |
| col_powerup_tt_27C_3v3_d194f314 | 35.7 | 7.5 |
| buf_lg_extracted_tt_27C_3v3 | 35.6 | 15.6 |
| buf_step_extracted_ss_85C_3v0 | 35.4 | 21.6 |
| pixel_hold_loop_tran_ff_85C_3v6 | 34.5 | 8.4 |
| buf_lg_schematic_ff_-40C_3v6 | 33.6 | 16.4 |
| buf_lg_extracted_ss_85C_3v0 | 33.1 | 14.3 |
| buf_lg_fault_xmon_div10_sf_-40C_3v0 | 32.1 | 11.2 |
| buf_lg_extracted_ff_85C_3v0 | 31.9 | 19.9 |
| buf_step_extracted_ff_85C_3v6 | 30.9 | 20.8 |
| col_powerup_tt_27C_3v3_a0_d194f314 | 30.9 | 6.9 |
| buf_lg_extracted_sf_85C_3v0 | 30.9 | 17.8 |
| buf_lg_schematic_fs_-40C_3v6 | 30.7 | 15.2 |
| buf_step_schematic_ss_85C_3v0 | 30.6 | 15.3 |
| col_powerup_ff_-40C_3v6_a0 | 30.5 | 8.5 |
| buf_step_extracted_ff_-40C_3v6 | 30.1 | 21.0 |
| buf_offset_schematic_ci_sf_85C_3v0_nodeset | 29.4 | 8.2 |
| buf_lg_extracted_fs_-40C_3v6 | 29.1 | 18.6 |
| buf_lg_schematic_ff_85C_3v0 | 28.4 | 14.1 |
| buf_step_extracted_tt_27C_3v3 | 28.4 | 21.2 |
| buf_step_extracted_fs_-40C_3v6 | 28.3 | 19.2 |
| col_powerup_tt_27C_3v3_a0_pex | 28.1 | 16.3 |
| buf_lg_schematic_ss_85C_3v0 | 27.9 | 13.9 |
| col_powerup_tt_27C_3v3_a0 | 27.6 | 6.2 |
| buf_step_schematic_sf_85C_3v0 | 27.6 | 13.0 |
| col_powerup_tt_27C_3v3_pex | 27.1 | 16.0 |
| buf_step_schematic_ff_-40C_3v6 | 27.1 | 13.5 |
| buf_step_schematic_ff_85C_3v6 | 26.8 | 13.3 |
| pixel_hold_loop_tran_ss_85C_3v0 | 26.1 | 6.4 |
| buf_step_extracted_sf_85C_3v0 | 25.9 | 15.3 |
| buf_lg_extracted_ff_-40C_3v6 | 25.6 | 14.9 |
| buf_lg_fault_xmon_div4_sf_-40C_3v0 | 25.2 | 12.7 |
| buf_lg_extracted_ff_85C_3v6 | 25.0 | 15.0 |
| col_powerup_ff_-40C_3v6_a0_pex | 24.8 | 14.5 |
| diff_ac_ff_-40C_3v6 | 24.7 | 5.0 |
| col_powerup_ss_85C_3v0_pex | 24.4 | 15.0 |
| buf_offset_extracted_ci_fs_-40C_3v0_nodeset | 24.3 | 13.8 |
| col_powerup_ff_-40C_3v6_pex | 24.1 | 14.4 |
| fe_ph_tt_27C_3v3_dbcfd8bc | 23.7 | 6.2 |
| diff_tc_tt_3.3_extracted_pex_ci_2 | 23.3 | 17.6 |
| diff_tc_ff_3.6_extracted_pex_ci_2 | 22.9 | 17.2 |
| diff_ac_ff_-40C_3v6_pex | 22.8 | 11.5 |
| diff_ac_ff_85C_3v6_pex | 22.7 | 11.4 |
| diff_tcmc_tt_3.3_20261217_5_64945698_ci_2 | 22.4 | 16.9 |
| buf_offset_extracted_ci_sf_85C_3v0_nodeset | 22.0 | 14.1 |
| diff_tc_ss_3_extracted_pex_ci_2 | 22.0 | 16.5 |
| diff_tcmc_tt_3.3_20261216_5_64945698_ci_2 | 21.9 | 16.5 |
| diff_ac_tt_27C_3v3_pex | 21.6 | 10.1 |
| diff_ac_ss_85C_3v0_pex | 21.6 | 10.1 |
| buf_lg_schematic_sf_85C_3v0 | 21.4 | 10.7 |
| pixel_reset_mc | 20.7 | 5.9 |
| pixel_stability_ss_85C_3v0 | 20.4 | 4.1 |
| col_powerup_ss_85C_3v0 | 20.2 | 6.7 |
| diff_tcmc_tt_3.3_20261216_30_5290a820_ci_2 | 20.2 | 20.1 |
| diff_ac_ff_85C_3v6 | 19.4 | 4.8 |
| col_powerup_tt_27C_3v3 | 19.4 | 6.5 |
| buf_swing_schematic_tt_27C_3v3 | 19.3 | 4.8 |
| diff_tcmc_tt_3.3_20261218_5_64945698_ci_2 | 18.9 | 14.2 |
| col_powerup_ss_85C_3v0_a0_pex | 18.6 | 12.3 |
| diff_tcmc_tt_3.3_20261219_5_64945698_ci_2 | 18.2 | 13.7 |
| pixel_stability_ff_-40C_3v6 | 17.6 | 3.4 |
| diff_tcmc_tt_3.3_20261220_5_64945698_ci_2 | 17.5 | 13.2 |
| diff_ph_ff_-40C_3v6_pex | 17.1 | 12.9 |
| pixel_stability_tt_27C_3v3 | 17.0 | 3.4 |
| pixel_hold_loop_tran_ff_85C_3v6_pex | 16.9 | 8.3 |
| fe_ph_tt_27C_3v3 | 16.8 | 4.9 |
| diff_ac_tt_27C_3v3_cd496ebd | 16.4 | 4.2 |
| diff_ac_tt_27C_3v3 | 16.4 | 4.1 |
| fe_ph_ff_85C_3v6_pex | 16.1 | 9.2 |
| diff_ac_ss_85C_3v0 | 15.7 | 3.3 |
| diff_ph_ff_-40C_3v6 | 14.6 | 7.3 |
| buf_swing_schematic_ff_85C_3v6 | 14.3 | 3.5 |
| pixel_hold_loop_tran_ff_-40C_3v6_pex | 14.3 | 7.8 |
| fe_ph_ff_-40C_3v6_pex | 13.9 | 7.6 |
| diff_ph_ff_85C_3v6_pex | 13.2 | 9.9 |
| diff_ph_tt_27C_3v3 | 13.1 | 6.5 |
| diff_tcmc_tt_3.3_20261221_5_64945698_ci_2 | 13.1 | 9.9 |
| fe_ph_tt_27C_3v3_pex | 12.9 | 7.8 |
| diff_ph_ff_85C_3v6 | 12.7 | 6.4 |
| pixel_stability_ff_85C_3v6 | 12.7 | 3.1 |
| diff_ph_ss_85C_3v0_pex | 11.9 | 9.0 |
| pixel_hold_loop_tran_tt_27C_3v3_pex | 11.6 | 8.2 |
| buf_swing_extracted_ss_85C_3v0 | 11.6 | 6.2 |
| diff_ph_tt_27C_3v3_pex | 11.2 | 8.4 |
| diff_ph_ss_85C_3v0 | 11.2 | 5.6 |
| buf_swing_schematic_ff_-40C_3v6 | 11.1 | 5.4 |
| pixel_hold_loop_tran_ss_85C_3v0_pex | 10.7 | 7.2 |
| diff_tcmc_tt_3.3_20261216_30_5290a820_ci_1 | 10.7 | 10.6 |
| pixel_endpoint_op_tt_85C_3v3_20261216_30_0 | 9.8 | 1.9 |
| pixel_endpoint_op_ss_85C_3v0_20261216_30_1 | 9.8 | 1.9 |
| pixel_ph_ff_85C_3v6_90b40bc4 | 9.7 | 1.8 |
| pixel_endpoint_op_ss_85C_3v0_20261216_30_0 | 9.6 | 1.9 |
| buf_swing_extracted_ff_85C_3v6 | 9.5 | 5.4 |
| buf_swing_extracted_tt_27C_3v3 | 9.3 | 6.8 |
| pixel_endpoint_op_fs_85C_3v6_20261216_30_1 | 9.2 | 1.9 |
| pixel_ph_ff_85C_3v6_e3a9c939 | 9.2 | 1.8 |
| pixel_gain_mc_pex | 9.1 | 6.9 |
| pixel_bias_mc_pex | 8.9 | 6.7 |
| pixel_endpoint_op_sf_85C_3v0_20261216_30_1 | 8.7 | 1.9 |
| buf_swing_extracted_ff_-40C_3v6 | 8.5 | 5.5 |
| pixel_endpoint_op_sf_85C_3v0_20261216_30_0 | 8.5 | 1.9 |
| pixel_endpoint_op_fs_85C_3v6_20261216_30_0 | 8.4 | 2.0 |
| fe_ph_ff_-40C_3v6 | 8.4 | 4.2 |
| buf_swing_schematic_ss_85C_3v0 | 8.2 | 4.1 |
| fe_ph_ss_85C_3v0_pex | 8.0 | 6.0 |
| pixel_endpoint_op_tt_85C_3v3_20261216_30_1 | 7.9 | 1.9 |
| fe_gain_ff_-40C_3v6_pex | 7.9 | 3.4 |
| fe_gain_ff_85C_3v6_pex | 7.8 | 3.4 |
| pixel_reset_ff_85C_3v6 | 7.8 | 1.5 |
| pixel_reset_ff_-40C_3v6 | 7.4 | 1.7 |
| pixel_hold_loop_ff_85C_3v6 | 7.3 | 1.8 |
| pixel_stability_tt_27C_3v3_pex | 7.2 | 3.7 |
| pixel_endpoint_op_ff_85C_3v6_20261216_30_1 | 7.0 | 1.4 |
| pixel_stability_ss_85C_3v0_pex | 7.0 | 3.4 |
| pixel_ph_ff_85C_3v6_bc8ab75c | 6.9 | 1.3 |
| pixel_hold_loop_ff_-40C_3v6_pex | 6.8 | 3.2 |
| pixel_hold_loop_tran_ff_-40C_3v6_29b62772 | 6.7 | 6.3 |
| pixel_reset_mc_pex | 6.6 | 5.0 |
| pixel_endpoint_op_ff_85C_3v6_20261216_30_0 | 6.1 | 1.2 |
| fe_ph_ss_85C_3v0 | 6.0 | 3.0 |
| pixel_hold_loop_tran_ff_-40C_3v6 | 6.0 | 6.0 |
| pixel_reset_tt_27C_3v3 | 6.0 | 1.2 |
| pixel_reset_ss_85C_3v0 | 6.0 | 1.2 |
| pixel_ph_ss_85C_3v0 | 5.6 | 1.1 |
| pixel_ph_tt_27C_3v3 | 5.6 | 1.1 |
| pixel_ph_ff_-40C_3v6 | 5.5 | 1.1 |
| pixel_hold_loop_ss_85C_3v0 | 5.5 | 1.8 |
| buf_q_schematic_tt_27C_3v3 | 5.4 | 1.3 |
| pixel_hold_loop_tt_27C_3v3 | 5.2 | 1.5 |
| pixel_ph_ff_85C_3v6_f167068f | 4.9 | 1.5 |
| fe_gain_ss_85C_3v0_pex | 4.9 | 3.0 |
| fe_gain_tt_27C_3v3 | 4.8 | 2.4 |
| fe_gain_tt_27C_3v3_pex | 4.8 | 3.6 |
| fe_ph_ff_85C_3v6 | 4.7 | 3.5 |
| pixel_endpoint_op_ff_85C_3v6_20261216_30_02cb6589_0 | 4.6 | 1.6 |
| pixel_endpoint_op_ff_85C_3v6_20261216_30_02cb6589_1 | 4.6 | 1.5 |
| fe_quiescent_ss_85C_3v0_pex | 4.5 | 2.1 |
| pixel_stability_ff_-40C_3v6_pex | 4.5 | 3.4 |
| diff_tc_tt_3.3_schematic_ci_1 | 4.3 | 2.1 |
| pixel_ph_ff_85C_3v6 | 4.3 | 0.8 |
| pixel_gain_tt_27C_3v3 | 4.2 | 0.8 |
| fe_gain_ss_85C_3v0 | 4.2 | 2.1 |
| pixel_stability_ff_85C_3v6_pex | 4.2 | 3.1 |
| pixel_gain_mc | 3.9 | 3.9 |
| diff_tc_tt_3.3_extracted_pex_ci_1 | 3.8 | 2.9 |
| fe_gain_ff_-40C_3v6 | 3.8 | 1.9 |
| pixel_leak_ff_-40C_3v6_pex | 3.8 | 2.0 |
| pixel_hold_loop_ss_85C_3v0_pex | 3.7 | 2.8 |
| pixel_endpoint_op_ss_85C_3v0_20261216_30_pex_1 | 3.6 | 2.7 |
| pixel_bias_mc | 3.6 | 3.6 |
| fe_quiescent_tt_27C_3v3_pex | 3.6 | 1.6 |
| pixel_hold_loop_tt_27C_3v3_pex | 3.5 | 2.6 |
| pixel_endpoint_op_sf_85C_3v0_20261216_30_pex_0 | 3.5 | 2.5 |
| pixel_endpoint_op_fs_85C_3v6_20261216_30_pex_0 | 3.4 | 2.6 |
| diff_tc_ss_3_extracted_pex_ci_1 | 3.4 | 2.6 |
| pixel_endpoint_op_tt_85C_3v3_20261216_30_pex_1 | 3.4 | 2.6 |
| diff_tc_ff_3.6_extracted_pex_ci_1 | 3.3 | 2.5 |
| pixel_endpoint_op_ss_85C_3v0_20261216_30_pex_0 | 3.3 | 2.5 |
| fe_quiescent_ff_-40C_3v6_pex | 3.3 | 2.1 |
| pixel_leak_ff_-40C_3v6 | 3.2 | 1.6 |
| pixel_gain_tt_27C_3v3_db11e27e | 3.2 | 0.6 |
| pixel_endpoint_op_tt_85C_3v3_20261216_30_pex_0 | 3.2 | 2.4 |
| pixel_endpoint_op_fs_85C_3v6_20261216_30_pex_1 | 3.2 | 2.4 |
| diff_tcmc_tt_3.3_20261219_5_64945698_ci_1 | 3.1 | 2.4 |
| pixel_endpoint_op_sf_85C_3v0_20261216_30_pex_1 | 3.1 | 2.0 |
| diff_tc_ss_3_schematic_ci_1 | 3.1 | 1.5 |
| fe_gain_ff_85C_3v6 | 3.1 | 1.5 |
| diff_tcmc_tt_3.3_20261218_5_64945698_ci_1 | 3.1 | 2.3 |
| diff_tcmc_tt_3.3_20261217_5_64945698_ci_1 | 3.0 | 2.3 |
| pixel_endpoint_op_ff_85C_3v6_20261216_30_pex_1 | 3.0 | 2.2 |
| pixel_endpoint_op_ff_85C_3v6_20261216_30_pex_0 | 3.0 | 2.2 |
| diff_tc_tt_3.3_schematic_ci_2 | 3.0 | 1.5 |
| fe_quiescent_ff_85C_3v6_pex | 2.9 | 1.7 |
| pixel_endpoint_law_fs_85C_3v6 | 2.9 | 0.7 |
| fe_quiescent_ff_85C_3v6 | 2.8 | 1.4 |
| diff_tcmc_tt_3.3_20261216_5_64945698_ci_1 | 2.7 | 2.0 |
| fe_quiescent_ff_-40C_3v6 | 2.7 | 1.4 |
| diff_tc_ss_3_schematic_ci_2 | 2.7 | 1.4 |
| pixel_hold_loop_ff_85C_3v6_pex | 2.6 | 1.1 |
| buf_q_schematic_ff_-40C_3v6 | 2.6 | 1.3 |
| diff_tcmc_tt_3.3_20261220_5_64945698_ci_1 | 2.6 | 1.9 |
| pixel_leak_ss_85C_3v0_pex | 2.5 | 1.5 |
| pixel_leak_tt_27C_3v3 | 2.5 | 1.3 |
| pixel_leak_ss_85C_3v0 | 2.5 | 1.2 |
| diff_tcmc_tt_3.3_20261221_5_64945698_ci_1 | 2.5 | 1.9 |
| pixel_leak_ff_85C_3v6_pex | 2.5 | 1.8 |
| diff_tc_ff_3.6_schematic_ci_1 | 2.3 | 1.9 |
| buf_q_schematic_ff_85C_3v6 | 2.3 | 1.1 |
| pixel_endpoint_law_sf_85C_3v0 | 2.2 | 0.5 |
| buf_q_schematic_ss_85C_3v0 | 2.2 | 1.1 |
| pixel_leak_tt_27C_3v3_pex | 2.2 | 1.6 |
| pixel_gain_ss_85C_3v0_pex | 2.1 | 1.3 |
| fe_quiescent_tt_27C_3v3 | 2.1 | 1.1 |
| fe_quiescent_ss_85C_3v0 | 2.1 | 1.1 |
| pixel_ph_fs_85C_3v6 | 2.0 | 0.9 |
| pixel_reset_ss_85C_3v0_pex | 2.0 | 1.5 |
| pixel_reset_tt_27C_3v3_pex | 1.9 | 1.4 |
| pixel_ph_tt_85C_3v3_149eebe7 | 1.9 | 0.9 |
| pixel_reset_ff_-40C_3v6_pex | 1.8 | 1.4 |
| pixel_leak_ff_85C_3v6_abstol16 | 1.7 | 1.7 |
| pixel_hold_loop_ff_-40C_3v6 | 1.7 | 1.7 |
| pixel_gain_ff_85C_3v6_pex | 1.7 | 1.0 |
| col_law_ss_85C_3v0_sch | 1.6 | 0.4 |
| pixel_reset_ff_85C_3v6_pex | 1.6 | 1.2 |
| pixel_hold_loop_ff_-40C_3v6_29b62772 | 1.6 | 1.6 |
| pixel_quiescent_tt_27C_3v3_pex | 1.5 | 0.9 |
| buf_q_extracted_tt_27C_3v3 | 1.5 | 0.9 |
| pixel_ph_fs_85C_3v6_pex | 1.4 | 1.1 |
| buf_q_extracted_ff_85C_3v6 | 1.4 | 0.8 |
| pixel_noise_ff_-40C_3v6 | 1.4 | 0.7 |
| pixel_noise_ff_85C_3v6 | 1.4 | 0.7 |
| pixel_ph_tt_27C_3v3_pex | 1.4 | 1.1 |
| pixel_noise_tt_27C_3v3 | 1.4 | 0.7 |
| pixel_noise_ss_85C_3v0 | 1.4 | 0.7 |
| col_law_ff_85C_3v6_mc20261216 | 1.3 | 0.4 |
| pixel_gain_tt_27C_3v3_pex | 1.3 | 0.9 |
| pixel_ph_tt_85C_3v3 | 1.2 | 0.6 |
| buf_q_extracted_ff_-40C_3v6 | 1.2 | 0.8 |
| pixel_ph_ss_85C_3v0_pex | 1.2 | 0.9 |
| diff_tc_ff_3.6_schematic_ci_2 | 1.2 | 1.2 |
| pixel_ph_ff_-40C_3v6_pex | 1.2 | 0.9 |
| pixel_ph_ff_85C_3v6_pex | 1.2 | 0.9 |
| pixel_law_ff_85C_3v6_pex | 1.1 | 0.6 |
| pixel_gain_ff_-40C_3v6 | 1.1 | 0.6 |
| pixel_gain_ss_85C_3v0 | 1.1 | 0.6 |
| pixel_endpoint_law_ff_85C_3v6_02cb6589 | 1.1 | 0.6 |
| buf_q_extracted_ss_85C_3v0 | 1.1 | 0.8 |
| pixel_quiescent_ff_-40C_3v6_pex | 1.1 | 0.7 |
| pixel_quiescent_ss_85C_3v0_pex | 1.0 | 0.8 |
| pixel_quiescent_tt_27C_3v3 | 0.9 | 0.5 |
| pixel_law_tt_27C_3v3_pex | 0.9 | 0.4 |
| pixel_noise_ss_85C_3v0_pex | 0.9 | 0.6 |
| pixel_noise_tt_27C_3v3_pex | 0.9 | 0.7 |
| pixel_quiescent_ss_85C_3v0 | 0.9 | 0.5 |
| pixel_quiescent_ff_-40C_3v6 | 0.9 | 0.5 |
| pixel_quiescent_ff_85C_3v6 | 0.9 | 0.5 |
| pixel_gain_ff_-40C_3v6_pex | 0.9 | 0.7 |
| pixel_law_ff_-40C_3v6_pex | 0.8 | 0.5 |
| pixel_endpoint_law_fs_85C_3v6_pex | 0.8 | 0.6 |
| pixel_law_tt_27C_3v3 | 0.8 | 0.4 |
| fe_cf_pex | 0.8 | 0.5 |
| pixel_noise_ff_-40C_3v6_pex | 0.8 | 0.5 |
| pixel_quiescent_ff_85C_3v6_pex | 0.7 | 0.4 |
| pixel_noise_ff_85C_3v6_pex | 0.7 | 0.5 |
| pixel_endpoint_law_sf_85C_3v0_pex | 0.7 | 0.4 |
| pixel_gain_ff_85C_3v6 | 0.6 | 0.6 |
| col_law_ss_85C_3v0_pex | 0.6 | 0.5 |
| pixel_law_ff_-40C_3v6 | 0.5 | 0.3 |
| diff_law_tt_85C_3v3_pixel_bb6ff480 | 0.4 | 0.3 |
| fe_cf | 0.4 | 0.4 |
| diff_law_tt_85C_3v3_pixel_c99e74e9 | 0.4 | 0.4 |

## Every deck of the unit tests, longest first

| deck | wall s | CPU s |
|---|---|---|
| xcheck_offset_tt_1 | 151.0 | 30.9 |
| xcheck_offset_tt_0 | 141.8 | 30.7 |
| xcheck_offset_tt_nodeset | 86.5 | 17.4 |
| fe_ph_tt_27C_3v3 | 32.5 | 6.4 |
| xcheck_cl_ff_85C_3v0 | 28.3 | 5.2 |
| fe_gain_tt_27C_3v3 | 14.7 | 3.1 |
| buf_lg_xcheck_tian_ff_85C_3v0 | 14.5 | 11.4 |
| xcheck_cl_sf_-40C_3v0 | 14.1 | 7.1 |
| xcheck_mb_i_ff_85C_3v0 | 10.6 | 5.1 |
| buf_lg_xcheck_tian_sf_-40C_3v0 | 10.5 | 10.5 |
| fe_quiescent_tt_27C_3v3 | 8.5 | 1.7 |
| xcheck_mb_i_sf_-40C_3v0 | 6.5 | 6.5 |
| xcheck_mb_v_ff_85C_3v0 | 6.3 | 5.5 |
| xcheck_mb_v_sf_-40C_3v0 | 5.7 | 5.7 |
| pixel_leak_mc_ff_85C_3v6_20261216_4_0.2s | 4.4 | 0.9 |
| pixel_leak_mc_ff_85C_3v6_20261216_2_0.2s | 4.2 | 0.7 |
| pixel_leak_mc_ff_85C_3v6_20261217_2_0.2s | 4.1 | 0.8 |
| sizing_buffer | 3.8 | 0.6 |
| pixel_powerup_mc_tt_85C_3v3_1_2 | 2.4 | 0.8 |
| corner_probe_fs | 2.2 | 0.4 |
| corner_probe_sf | 2.1 | 0.4 |
| corner_probe_ff | 2.0 | 0.4 |
| fe_cf | 2.0 | 0.5 |
| sizing_buffer | 1.9 | 0.5 |
| law_cold | 1.7 | 0.6 |
| sizing_iso_ss_85C_3v0_2.7 | 1.6 | 0.5 |
| sizing_iso_tt_27C_3v3_2.7 | 1.4 | 0.5 |
| sizing_pixel_devices | 1.4 | 0.5 |
| law_hot | 1.3 | 0.4 |
| sizing_iso_ss_85C_3v0_2 | 1.3 | 0.4 |
| sizing_iso_ff_85C_3v6_2.7 | 1.3 | 0.4 |
| sizing_iso_ff_-40C_3v6_2 | 1.2 | 0.4 |
| sizing_pixel_leak_ss_85C_3v0 | 1.1 | 0.4 |
| sizing_pixel_leak_ff_85C_3v6 | 1.1 | 0.4 |
| sizing_iso_tt_27C_3v3_2 | 1.1 | 0.4 |
| sizing_iso_ff_85C_3v6_2 | 1.0 | 0.3 |
| sizing_pixel_leak_tt_27C_3v3 | 1.0 | 0.3 |
| sizing_pixel_leak_ff_-40C_3v6 | 1.0 | 0.3 |
| sizing_iso_ff_-40C_3v6_2.7 | 1.0 | 0.3 |
| corner_probe_ss | 0.7 | 0.3 |
| corner_probe_tt | 0.7 | 0.3 |
| floating_r_branch_leakopts | 0.1 | 0.0 |
| floating_r_branch | 0.1 | 0.0 |
| floating_r_plain | 0.1 | 0.0 |
