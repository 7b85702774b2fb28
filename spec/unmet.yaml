# The record of every row of the brief not yet met (issue 16): axtrode/unmet.py prints each on the
# unmet list; CI fails on a failure this record does not hold and on a record whose row now
# passes everywhere (stale). Remove a record in the change that meets its row.
#
# Each record: a spec row (block, parameter) or a demand of spec/brief.yaml (demand: <id>), its
# status (a demand that fails only through spec rows recorded here takes their status: it needs
# no record of its own) and, for a row, its best figure so far (value, unit, view, corner: the worst of what
# fails, measured by the named command). Status:
#   open          work pending; `issue` names the issue that takes it
#   out_of_reach  the analysis (`analysis`) and three recorded attempts (`attempts`: [{tried, gave}])
#                 show it out of reach; it stays on the list with its best figure
# Figures below: make test's CI form (30 samples, seed 20261216), 2026-12-17.

unmet:
  # ---- brief row 5: the hold drift at 85 C grows through a 30 s hold (issue 17)
  - {block: isfet_pixel, parameter: leakage_drift_mc, status: open, issue: 17,
     fails_at: [mc_ff_85C_3v6, mc_tt_85C_3v3],
     best: {value: 2.49, unit: mV/s, view: schematic, corner: mc_ff_85C_3v6},
     why: "largest local slope over a 30 s hold (1 s windows), abs(mean) + 3 sigma: 0.15 mV/s in the first second, 2.49 in the last (extracted 0.27 / 2.47; tt_mm 85 C 2.43 on both views); the T-switch's middle node walks away from fg (issue 17)"}
  - {block: isfet_pixel, parameter: ph_sensitivity_error, status: open, issue: 17, fails_at: [mc_tt_85C_3v3],
     best: {value: 18.8, unit: "%", view: schematic, corner: mc_tt_85C_3v3},
     why: "the Table IV staircase (30 s after one reset) with mismatch at tt_mm 85 C: the hold drift of each sample bends its line; mean 2.2 %, sigma 5.5 % (extracted 17.5 %: mean 0.1 %, sigma 5.8 %)"}
  - {block: isfet_pixel, parameter: ph_linearity_error, status: open, issue: 17, fails_at: [mc_tt_85C_3v3],
     best: {value: 16.6, unit: mV, view: schematic, corner: mc_tt_85C_3v3},
     why: "as ph_sensitivity_error: mean 4.7 mV, sigma 4.0 mV (extracted 15.9 mV)"}
  - {block: isfet_pixel, parameter: ph_retention, status: open, issue: 17, fails_at: [mc_tt_85C_3v3],
     best: {value: 10.0, unit: mV, view: schematic, corner: mc_tt_85C_3v3},
     why: "as ph_sensitivity_error: mean 2.8 mV, sigma 2.4 mV over a 5 s level (extracted 9.4 mV)"}
  - {block: isfet_diff, parameter: leakage_drift_mc, status: open, issue: 17,
     fails_at: [mc_ff_85C_3v6, mc_tt_85C_3v3],
     best: {value: 3.83, unit: mV/s, view: schematic, corner: mc_ff_85C_3v6},
     why: "the pixel's 30 s hold drift, differential: the two pixels' draws are independent, sigma x sqrt(2) (extracted 3.44 mV/s; 0.16-0.26 in the first second)"}

  # ---- brief row 6: the buffer offset at 3.6 V, hot, fast (issue 18)
  - {block: classab_buffer, parameter: offset_3sigma, status: open, issue: 18,
     fails_at: [mc_ff_85C_3v6, mc_fs_85C_3v6],
     best: {value: 2.47, unit: mV, view: schematic, corner: mc_ff_85C_3v6},
     why: "mostly systematic: at Vin 0.4 V mean -1.11 mV, sigma 0.45 mV (60 samples); -0.24 mV at 3.3 V (issue 18). fs_mm 85 C 3.6 V: 1.72 mV at 60 samples, 2.02 at the issue's 200 (make characterize)"}

  # ---- an added row whose limit hid its miss (0 dB), restored to 40 dB
  - {block: isfet_diff, parameter: psrr_10khz_mc, status: open, issue: 22, fails_at: [mc_tt_27C_3v3],
     best: {value: 17.06, unit: dB, view: schematic, corner: mc_tt_27C_3v3},
     why: "the two buffers' 10 kHz transfer mismatch near their output pole (hand analysis ~17 dB); no design change yet"}

  # ---- CI's planted layout faults not yet built (issue 19)
  - {demand: ci_fault_classab_buffer_short, status: open, issue: 19}
  - {demand: ci_fault_classab_buffer_open, status: open, issue: 19}
  - {demand: ci_fault_classab_buffer_spacing, status: open, issue: 19}
  - {demand: ci_fault_isfet_refpixel_missized, status: open, issue: 19}
  - {demand: ci_fault_isfet_refpixel_short, status: open, issue: 19}
  - {demand: ci_fault_isfet_refpixel_open, status: open, issue: 19}
  - {demand: ci_fault_isfet_refpixel_spacing, status: open, issue: 19}
  - {demand: ci_fault_isfet_diff_missized, status: open, issue: 19}
  - {demand: ci_fault_isfet_diff_short, status: open, issue: 19}
  - {demand: ci_fault_isfet_diff_open, status: open, issue: 19}
  - {demand: ci_fault_isfet_diff_spacing, status: open, issue: 19}
  - {demand: ci_fault_isfet_column_missized, status: open, issue: 19}
  - {demand: ci_fault_isfet_column_open, status: open, issue: 19}
  - {demand: ci_fault_isfet_column_spacing, status: open, issue: 19}
