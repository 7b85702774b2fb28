# Every demand of the brief as data, each naming what implements it (issue 16).
#
# `make unmet` (axtrode/unmet.py) lists every demand with no implementation, or whose
# implementation fails, beside every figure that fails; tests/test_brief.py fails when a named
# implementation does not exist. An implementation is one of:
#   row: <block>/<parameter>   a row of spec/spec.yaml: met when every figure it holds passes
#   bench: <name>              a bench of axtrode/benchlib: met when every figure of its rows passes
#   fault: <name>              a planted fault of axtrode/faultlib: met when build/faults.json says caught
#   cell: <name>               a laid-out block: a layout generator (axtrode/layout/blocks BLOCKS), a
#                              netlist template, and every sign-off row of the block passing
#   corners: ci | monte_carlo  spec/corners.yaml: typical + >= 2 extremes in CI; a fixed integer
#                              seed with >= 30 CI samples
#   ci_runs: <file>            the record of fresh-clone 2-core CI runs: met when its last run's wall
#                              time is within the demand's limit_max (minutes)
# A demand with `implemented_by: []` is not built: it stays on the list (and in spec/unmet.yaml)
# until it is.

table:
  # the brief's specification table, one demand per row (spec.yaml's brief.row names the same)
  - {id: table_row_1, text: "pixel bias current 100 nA",
     implemented_by: [{row: isfet_pixel/pixel_bias_current}]}
  - {id: table_row_2, text: "total quiescent current 2 uA (pixel + buffer)",
     implemented_by: [{row: isfet_frontend/total_quiescent_current}]}
  - {id: table_row_3, text: "gain Cp/Cf within 3 % of design",
     implemented_by: [{row: isfet_pixel/gain_error}, {row: isfet_frontend/gain_error}]}
  - {id: table_row_4, text: "output noise 1 mVrms, 2 mHz - 3.5 Hz",
     implemented_by: [{row: isfet_pixel/output_noise}]}
  - {id: table_row_5, text: "drift from leakage 1 mV/s",
     implemented_by: [{row: isfet_pixel/leakage_drift}, {row: isfet_pixel/leakage_drift_mc}, {row: isfet_pixel/leakage_drift_mc_60s},
                     {row: isfet_pixel/leakage_drift_mc_10min}, {row: isfet_pixel/hold_endpoint_drift_mc},
                     {row: isfet_pixel/powerup_drift_mc}, {row: isfet_pixel/reset_after_hold_drift_mc},
                     {row: isfet_pixel/powerup_drift_mc_datasheet_reset}, {row: isfet_pixel/reset_after_hold_drift_mc_datasheet_reset}]}
  - {id: table_row_6, text: "buffer 3-sigma offset 2 mV",
     implemented_by: [{row: classab_buffer/offset_3sigma}]}
  - {id: table_row_7, text: "output swing 0.2 V to 3.1 V",
     implemented_by: [{row: classab_buffer/output_swing_low}, {row: classab_buffer/output_swing_high}]}
  - {id: table_row_8, text: "pixel no larger than 60 x 70 um2",
     implemented_by: [{row: isfet_pixel/pixel_width}, {row: isfet_pixel/pixel_height}, {row: isfet_pixel/area}]}

benches:
  - {id: bench_reset_track, text: "reset and track with two pixels 20 mV apart",
     implemented_by: [{bench: pixel_reset_track}]}
  - {id: bench_re_tone, text: "100 mVpp 100 Hz tone on the reference electrode",
     implemented_by: [{bench: pixel_gain}, {bench: frontend_gain}]}
  - {id: bench_ph_step, text: "pH step at 42.1 mV/pH",
     implemented_by: [{bench: pixel_ph_step}, {bench: frontend_ph_step}]}
  - {id: bench_leakage_hold, text: "leakage hold",
     implemented_by: [{bench: pixel_leakage}]}
  - {id: bench_buffer_probe_and_steps, text: "buffer loop gain by a probe, and load steps",
     implemented_by: [{bench: buffer_loopgain}, {bench: buffer_step}]}

faults:
  # the brief's planted faults, planted literally (then variants)
  - {id: fault_cf_halved, text: "Cf halved",
     implemented_by: [{fault: pixel_cf_halved}]}
  - {id: fault_switch_leaky_diode, text: "the switch replaced by a leaky diode-connected device",
     implemented_by: [{fault: pixel_switch_diode_nfet_gate_fg}, {fault: pixel_switch_diode_nfet_gate_out},
                      {fault: pixel_switch_diode_pfet_gate_fg}, {fault: pixel_switch_diode_pfet_gate_out}]}
  - {id: fault_buffer_output_undersized, text: "one buffer output device undersized",
     implemented_by: [{fault: buffer_output_pfet_w_div4}, {fault: buffer_output_pfet_w_div10},
                      {fault: buffer_output_nfet_w_div4}, {fault: buffer_output_nfet_w_div10},
                      {fault: classab_buffer_output_nfet_missized}]}
  - {id: fault_missing_guard_ring, text: "a missing guard ring caught by a layout check",
     implemented_by: [{fault: layout_missing_guard_ring}, {fault: isfet_pixel_guard_ring_removed},
                      {fault: isfet_frontend_guard_ring_removed}]}

row_faults:
  # issue 43: a planted fault for each of its new rows, caught by that row's measured FAIL. A row the
  # real pixel fails at every window of its hold cannot show a fault (pixel_faults._plant): its
  # fault is not built while the row fails, and stands here and in spec/unmet.yaml
  - {id: fault_hold_loop_margin, text: "hold_loop_phase_margin: a planted fault it catches",
     implemented_by: [{fault: pixel_guard_tail_starved}]}
  - {id: fault_hold_endpoint, text: "hold_endpoint_drift_mc: a planted fault it catches",
     implemented_by: [{fault: pixel_reset_switch_missized}]}
  - {id: fault_reset_after_hold_100us, text: "reset_after_hold_drift_mc (the 100 us reset): a planted fault it catches",
     implemented_by: [{fault: pixel_multiplier_tail_missized}]}
  - {id: fault_powerup_100us, text: "powerup_drift_mc (the 100 us reset): a planted fault it catches",
     implemented_by: []}
  - {id: fault_datasheet_reset, text: "powerup_drift_mc_datasheet_reset, reset_after_hold_drift_mc_datasheet_reset: a planted fault they catch",
     implemented_by: []}

ci_faults:
  # CI's planted faults, in every laid-out block: a key device mis-sized, a net shorted, a net
  # opened in the layout, a spacing cut
  - {id: ci_fault_isfet_pixel_missized, text: "isfet_pixel: a key device mis-sized", implemented_by: [{fault: isfet_pixel_device_missized}]}
  - {id: ci_fault_isfet_pixel_short, text: "isfet_pixel: a net shorted", implemented_by: [{fault: isfet_pixel_net_short}]}
  - {id: ci_fault_isfet_pixel_open, text: "isfet_pixel: a net opened in the layout", implemented_by: [{fault: isfet_pixel_net_open}]}
  - {id: ci_fault_isfet_pixel_spacing, text: "isfet_pixel: a spacing cut", implemented_by: [{fault: isfet_pixel_spacing_cut}]}
  - {id: ci_fault_classab_buffer_missized, text: "classab_buffer: a key device mis-sized", implemented_by: [{fault: classab_buffer_output_nfet_missized}]}
  - {id: ci_fault_classab_buffer_short, text: "classab_buffer: a net shorted", implemented_by: []}
  - {id: ci_fault_classab_buffer_open, text: "classab_buffer: a net opened in the layout", implemented_by: []}
  - {id: ci_fault_classab_buffer_spacing, text: "classab_buffer: a spacing cut", implemented_by: []}
  - {id: ci_fault_isfet_frontend_missized, text: "isfet_frontend: a key device mis-sized", implemented_by: [{fault: isfet_frontend_device_missized}]}
  - {id: ci_fault_isfet_frontend_short, text: "isfet_frontend: a net shorted", implemented_by: [{fault: isfet_frontend_net_short}]}
  - {id: ci_fault_isfet_frontend_open, text: "isfet_frontend: a net opened in the layout", implemented_by: [{fault: isfet_frontend_net_open}]}
  - {id: ci_fault_isfet_frontend_spacing, text: "isfet_frontend: a spacing cut", implemented_by: [{fault: isfet_frontend_spacing_cut}]}
  - {id: ci_fault_isfet_refpixel_missized, text: "isfet_refpixel: a key device mis-sized", implemented_by: []}
  - {id: ci_fault_isfet_refpixel_short, text: "isfet_refpixel: a net shorted", implemented_by: []}
  - {id: ci_fault_isfet_refpixel_open, text: "isfet_refpixel: a net opened in the layout", implemented_by: []}
  - {id: ci_fault_isfet_refpixel_spacing, text: "isfet_refpixel: a spacing cut", implemented_by: []}
  - {id: ci_fault_isfet_diff_missized, text: "isfet_diff: a key device mis-sized", implemented_by: []}
  - {id: ci_fault_isfet_diff_short, text: "isfet_diff: a net shorted", implemented_by: []}
  - {id: ci_fault_isfet_diff_open, text: "isfet_diff: a net opened in the layout", implemented_by: []}
  - {id: ci_fault_isfet_diff_spacing, text: "isfet_diff: a spacing cut", implemented_by: []}
  - {id: ci_fault_isfet_column_missized, text: "isfet_column: a key device mis-sized", implemented_by: []}
  - {id: ci_fault_isfet_column_short, text: "isfet_column: a net shorted", implemented_by: [{fault: isfet_column_line_short}]}
  - {id: ci_fault_isfet_column_open, text: "isfet_column: a net opened in the layout", implemented_by: []}
  - {id: ci_fault_isfet_column_spacing, text: "isfet_column: a spacing cut", implemented_by: []}

cells:
  - {id: cell_pixel, text: "isfet_pixel: the pixel", implemented_by: [{cell: isfet_pixel}]}
  - {id: cell_buffer, text: "classab_buffer: the buffer", implemented_by: [{cell: classab_buffer}]}
  - {id: cell_frontend, text: "isfet_frontend: the front-end laid out whole", implemented_by: [{cell: isfet_frontend}]}
  - {id: cell_diff, text: "isfet_refpixel + isfet_diff: reference pixel with differential read-out",
     implemented_by: [{cell: isfet_refpixel}, {cell: isfet_diff}]}
  - {id: cell_column, text: "isfet_column: 8-pixel multiplexed column", implemented_by: [{cell: isfet_column}]}

ci:
  - {id: ci_corners, text: "CI at typical and >= 2 extreme corners", implemented_by: [{corners: ci}]}
  - {id: ci_monte_carlo, text: "a fixed-seed Monte Carlo", implemented_by: [{corners: monte_carlo}]}
  # a recorded measurement, not a gate on seconds: the figure is the last fresh-clone 2-core run of
  # `bash .ci/run` written in spec/ci_runs.yaml; over the limit it stands on the unmet list
  - {id: ci_time, text: "CI ends within 60 minutes (2 cores)", limit_max: 60,
     implemented_by: [{ci_runs: spec/ci_runs.yaml}]}
