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

  # ---- issue 30: the column adds no clock coupling to a pixel's nets: out of reach by a few aF
  - {block: isfet_column, parameter: clock_coupling_excess, status: out_of_reach, fails_at: [layout],
     best: {value: 0.036, unit: fF, view: extracted, corner: layout},
     why: "every row's fg, vxg, vx and d couple to phi1/phi1b no more in the column than in the pixel alone (-0.012 .. 0 fF); mid up to +0.005 fF and the output bus pix<k> up to +0.036 fF (row 8), growing ~0.004 fF with each row the bus passes",
     analysis: "Each output bus pix<k> runs from the foot through rows 1..k, and in every row it passes over the clock stubs that join that row's pixel pins to the clock busses beyond the outputs. The stubs cross on li under a vss met1 strip tied to the shields, which takes the overlap away; what stays is the output bus's fringe around the strip's edges to the li below, ~0.004 fF a crossing in the extraction. A limit of 0 allows no crossing: the clocks and the outputs would have to leave the pixel on opposite sides, and the 60 um pitch has no room left of the pixel (its four DC busses already ride over its left edge, up to the fg riser), while clock busses between the pixel and the outputs would run under the Cs plates (mid, met3). The strip's overhang is bounded by met1's 3 um wide-metal rule (m1.3b) where the two strips meet. docs/column.md, issue 30.",
     attempts: [
       {tried: "clock busses moved beyond the outputs behind a vss shield with a vss met3 roof; the tile router joining each clock from the pixel's own clock wiring, kept 0.3-1 um off the pixel's sensitive nets and its mid well", gave: "1.07 fF (row 7 phi1b-mid; was 7.15 fF, row 1 phi1b-out)"},
       {tried: "clock pins at the pixel's right edge (its own router brings the clocks there), each joined by an li stub under a tied vss met1 strip; the output joins kept below the pixel's top band", gave: "0.162 fF (row 8 phi1-out: the clock busses ran down into the foot beside pix8's join)"},
       {tried: "a vss shield along the pixel's edge before the outputs, the pins raised 0.3 um and run 0.3 um past MS1's n-well, the clock busses starting at the first row", gave: "0.036 fF (row 8 phi1-out); 0.8 um strip overhang: m1.3b (wide met1) where the two strips merge"}]}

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
