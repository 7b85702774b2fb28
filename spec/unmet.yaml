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
  # ---- brief row 5 over the Table IV staircase with mismatch at 85 C (issue 17): out of reach
  - {block: isfet_pixel, parameter: ph_sensitivity_error, status: out_of_reach, fails_at: [mc_tt_85C_3v3],
     best: {value: 5.25, unit: "%", view: schematic, corner: mc_tt_85C_3v3},
     why: "the Table IV staircase (30 s after one reset) with mismatch at tt_mm 85 C: each sample's hold drift bends its line (schematic 5.25 %: mean 0.78 %, sigma 1.49 %; extracted -4.64 %)",
     analysis: "A drift r (mV/s) moves the slope of a level read at the end of its 5 s by r x 5 s per pH: +/-3 % (1.6 mV/pH) needs r <= 0.32 mV/s (|mean| + 3 sigma) over the first 20 s, i.e. |mid - fg| <= 1 mV 3 sigma (drift = 0.33 /s x (mid - fg), MS1's fg junction at 85 C on Cf). The guard's error is its nfet pair's offset (AVt 11.9 mV um a pair), let back in by Cs/g_j: 0.3 mV sigma needs ~1600 um2 a device, or Cs ~ 12 pF (tau >= 125 s); the pixel is 4200 um2 and its plate covers ~3 pF of MIM besides Cf and Cc. At 27 C (1000x less leakage) it passes. docs/pixel.md, issue 17.",
     attempts: [
       {tried: "Cs doubled to 3 pF on the replica design (b58dfc1; python -m axtrode.benchlib.pixel_attempts --base b58dfc1 cs_x2)", gave: "-10.3 % (schematic, 30 samples; was 18.8)"},
       {tried: "guard buffer (nfet pair 20/10 or 30/10 on fg) in place of the replica pfet, Cs 1.5 pF (guard_20, guard_30)", gave: "10.2 % / 9.3 %"},
       {tried: "guard buffer with Cs 3 pF (guard_20_cs_x2, guard_30_cs_x2)", gave: "6.6 % / 6.0 %"},
       {tried: "landed: guard 30/10 with loads 3 x 1/16, Cs 3 pF, MS4 L 0.75 and MQ taking back MS4's charge, mirror 2/11 (make test, CI form)", gave: "5.25 % schematic, -4.64 % extracted"}]}
  - {block: isfet_pixel, parameter: ph_linearity_error, status: out_of_reach, fails_at: [mc_tt_85C_3v3],
     best: {value: 4.13, unit: mV, view: schematic, corner: mc_tt_85C_3v3},
     why: "as ph_sensitivity_error: schematic 4.13 mV (mean 1.38 mV, sigma 0.92 mV); extracted 4.46 mV",
     analysis: "The pH 7 level read at 5 s sits 15 s off the line the other five levels make, so a drift r leaves a residual of ~12.5 r: 2 mV needs r <= 0.16 mV/s (|mean| + 3 sigma), |mid - fg| <= 0.5 mV 3 sigma for 20 s. By offset that is an nfet pair of ~4900 um2 a device (Pelgrom), more than the pixel; by Cs it is ~12 pF. At 27 C it passes. docs/pixel.md, issue 17.",
     attempts: [
       {tried: "Cs doubled to 3 pF on the replica design (b58dfc1; python -m axtrode.benchlib.pixel_attempts --base b58dfc1 cs_x2)", gave: "9.4 mV (schematic, 30 samples; was 16.6)"},
       {tried: "guard buffer (nfet pair 20/10 or 30/10 on fg) in place of the replica pfet, Cs 1.5 pF (guard_20, guard_30)", gave: "11.4 / 10.7 mV"},
       {tried: "guard buffer with Cs 3 pF (guard_20_cs_x2, guard_30_cs_x2)", gave: "7.1 / 6.6 mV"},
       {tried: "landed: guard 30/10 with loads 3 x 1/16, Cs 3 pF, MS4 L 0.75 and MQ, mirror 2/11 (make test, CI form)", gave: "4.13 mV schematic, 4.46 mV extracted"}]}

  # ---- brief row 6: the buffer offset at 3.6 V, hot, fast (issue 18)
  - {block: classab_buffer, parameter: offset_3sigma, status: open, issue: 18,
     fails_at: [mc_ff_85C_3v6, mc_fs_85C_3v6],
     best: {value: 2.47, unit: mV, view: schematic, corner: mc_ff_85C_3v6},
     why: "mostly systematic: at Vin 0.4 V mean -1.11 mV, sigma 0.45 mV (60 samples); -0.24 mV at 3.3 V (issue 18). fs_mm 85 C 3.6 V: 1.72 mV at 60 samples, 2.02 at the issue's 200 (make characterize)"}

  # ---- an added row whose limit hid its miss (0 dB), restored to 40 dB
  - {block: isfet_diff, parameter: psrr_10khz_mc, status: open, issue: 22, fails_at: [mc_tt_27C_3v3],
     best: {value: 14.43, unit: dB, view: schematic, corner: mc_tt_27C_3v3},
     why: "the two buffers' 10 kHz transfer mismatch near their output pole (hand analysis ~17 dB); no design change for it yet. 17.06 dB before issue 17's pixel change, 14.43 dB since (make test, 2026-12-17): not investigated; the guard buffer ties the pixel's mid to vdd through its pfet loads"}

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
