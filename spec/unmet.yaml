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
  # ---- issue 30: the column adds no clock coupling to a pixel's nets: out of reach by a few aF
  - {block: isfet_column, parameter: clock_coupling_excess, status: out_of_reach, fails_at: [layout],
     best: {value: 0.036, unit: fF, view: extracted, corner: layout},
     why: "every row's fg, vxg, vx and d couple to phi1/phi1b no more in the column than in the pixel alone (-0.012 .. 0 fF); mid up to +0.005 fF and the output bus pix<k> up to +0.036 fF (row 8), growing ~0.004 fF with each row the bus passes",
     analysis: "Each output bus pix<k> runs from the foot through rows 1..k, and in every row it passes over the clock stubs that join that row's pixel pins to the clock busses beyond the outputs. The stubs cross on li under a vss met1 strip tied to the shields, which takes the overlap away; what stays is the output bus's fringe around the strip's edges to the li below, ~0.004 fF a crossing in the extraction. A limit of 0 allows no crossing: the clocks and the outputs would have to leave the pixel on opposite sides, and the 60 um pitch has no room left of the pixel (its four DC busses already ride over its left edge, up to the fg riser), while clock busses between the pixel and the outputs would run under the Cs plates (mid, met3). The strip's overhang is bounded by met1's 3 um wide-metal rule (m1.3b) where the two strips meet. docs/column.md, issue 30.",
     attempts: [
       {tried: "clock busses moved beyond the outputs behind a vss shield with a vss met3 roof; the tile router joining each clock from the pixel's own clock wiring, kept 0.3-1 um off the pixel's sensitive nets and its mid well", gave: "1.07 fF (row 7 phi1b-mid; was 7.15 fF, row 1 phi1b-out)"},
       {tried: "clock pins at the pixel's right edge (its own router brings the clocks there), each joined by an li stub under a tied vss met1 strip; the output joins kept below the pixel's top band", gave: "0.162 fF (row 8 phi1-out: the clock busses ran down into the foot beside pix8's join)"},
       {tried: "a vss shield along the pixel's edge before the outputs, the pins raised 0.3 um and run 0.3 um past MS1's n-well, the clock busses starting at the first row", gave: "0.036 fF (row 8 phi1-out); 0.8 um strip overhang: m1.3b (wide met1) where the two strips merge"}]}

  # ---- issue 43: holds that start where a user starts. The reset window of 100 us does not settle the Cs
  # multiplier's node y; the datasheet's reset (3 ms, spec pixel_reset) does and its rows pass
  - {block: isfet_pixel, parameter: powerup_drift_mc, status: open, fails_at: [mc_ff_85C_3v6, mc_tt_85C_3v3],
     best: {value: 5.678, unit: mV/s, view: extracted, corner: mc_ff_85C_3v6},
     why: "after the supply ramp the Cs multiplier's node y sits above where it settles in hold (y0 - A E) and comes down by MA2's small excess current (~1 mV/us), then settles with tau ~ A Cs_y / gm; 100 us leave mid 4-5 mV off fg (the drift k (mid - fg), k = 0.33 /s at 85 C). A reset path that sets y otherwise leaves the guard's or the multiplier's own offset uncancelled; a faster multiplier trades the hold (tau_hold <= Cs_mid/g_j + gm x t_reset/g_j) and the hold loop's margin (tail 2x: 35.9 deg). Attempts (docs/pixel.md issue 43, python -m axtrode.benchlib.pixel_reset_attempts): no multiplier 0.64 (the staircase then fails, -4.68 % / 3.92 mV), multiplier tail 2x 5.01, 5x 4.26, beta 0.70 4.48, beta 0.50 3.21, a source follower on y rings; this design's 25 nA multiplier and 150 nA guard as measured. The datasheet asks 3 ms (powerup_drift_mc_datasheet_reset passes). No issue takes it yet: one is needed"}
  - {block: isfet_pixel, parameter: reset_after_hold_drift_mc, status: open, fails_at: [mc_ff_85C_3v6, mc_tt_85C_3v3],
     best: {value: 2.42, unit: mV/s, view: extracted, corner: mc_ff_85C_3v6},
     why: "the first hold moves y (it absorbs the charge Cs loses); 100 us do not bring it back (tau ~ A Cs_y / gm, A 2..190 over the Monte Carlo), so the second hold starts with part of the first one's mid - fg. Attempts as powerup_drift_mc's (beta 0.50 gave 0.70 but fails the staircase, -4.21 % / 3.51 mV). The datasheet asks 3 ms between measurements (reset_after_hold_drift_mc_datasheet_reset passes). No issue takes it yet: one is needed"}
  - {block: isfet_pixel, parameter: hold_endpoint_drift_mc, status: open,
     fails_at: [mc_tt_85C_3v3, mc_ss_85C_3v0, mc_ff_85C_3v6, mc_fs_85C_3v6, mc_sf_85C_3v0],
     best: {value: 1.135, unit: mV/s, view: extracted, corner: mc_fs_85C_3v6},
     why: "once Cs has relaxed mid - fg is the guard's own offset E and the drift k E: 1 mV/s needs |mean| + 3 sigma of E <= 3.0 mV (k = 0.33 /s at 85 C), sigma(E) <= ~0.95 mV with the mean nulled, and the extracted view reads ~7 % more. The pair alone (20/10 a side) gives 0.84 mV (11.9 mV um / sqrt(200 um^2)), the loads ~0.6 at 150 nA; the pair's row is full and a larger pair lowers the hold loop's margin (40/5, the gate area of 20/10: 42.9 deg). Attempts (docs/pixel.md issue 43, python -m axtrode.benchlib.pixel_guard_attempts, schematic, 100 samples): issue 36's design 1.168, guard tail 100 / 120 / 160 nA 1.135 / 1.115 / 1.098, pair 20/7 1.325, loads W 0.5 1.263, 150 nA 1.100, 150 nA with MG6 nulling the Monte Carlo mean (landed) 1.041. No issue takes it yet: one is needed"}
  - {demand: fault_powerup_100us, status: open,
     why: "the row fails at every window of its hold at both drift corners on the landed pixel (the first window is the worst), so a planted fault shows nothing by its FAIL (pixel_faults._plant). Built when the row passes"}
  - {demand: fault_datasheet_reset, status: open,
     why: "the rows at the datasheet's 3 ms reset pass with the real pixel (0.19-0.28 mV/s); no single fault of the Cs multiplier tried fails them: its tail at W/L 0.42/20 (~9x slower) 0.68 / 0.99 mV/s at tt / ff (schematic, powerup_drift_mc_datasheet_reset), MA4 at beta 0.95 or 1.0 0.22, MA5 removed 0.31 (the multiplier pins and the hold runs as without it, ~0.6 mV/s over 30 s), all six Cs units on y (the decks crawl: not held). 3 ms covers a multiplier 9x slower than drawn. No issue takes it yet: one is needed"}

  # ---- issue 43's pixel in the differential read-out: the extracted temperature coefficient with mismatch
  - {block: isfet_diff, parameter: temperature_coefficient_mc, status: open, fails_at: [mc_tt_27C_3v3],
     best: {value: 114.4, unit: uV/C, view: extracted, corner: mc_tt_27C_3v3},
     why: "bash .ci/run on 846cc6c (2026-12-20): 114.4 uV/C extracted (30 samples, slopes -92..+90), 8.9 schematic; 28.85 extracted on issue 36's pixel. Not investigated to the end; the likely cause: CI's form of the bench reads each temperature 0.3 ms after it is set (HOLD_MC_CI) with the pixels in reset, and issue 43's pixel, like issue 36's, needs its Cs multiplier's node settled (the datasheet's 3 ms reset, spec pixel_reset), which the extracted view's slower multiplier does not reach in 0.3 ms; the full form's 1.5 ms (HOLD_T) was not run on this design. No issue takes it yet: one is needed"}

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
