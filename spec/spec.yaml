# axtrode specification table: the one place for every limit.
#
# Each row: block, parameter, unit, the brief's figure (brief: text + the brief's own bound,
# or `added: <why>` for rows the designers added), our limit (min/max), conditions, the bench
# that measures it, the views it is held on, the corners (names from spec/corners.yaml, or
# the sets `ci`, `full`, `mc`), and `revised`.
# A limit that differs from the brief's bound must carry `revised: {milestone: M1, reason: ...}`.
# Limits may be revised once, at M1 (from docs/sizing.md's hand analysis); they are fixed after.
#
# View names: schematic (pre-layout netlist), extracted (Magic PEX netlist), layout (sign-off).
# Corner sets: ci = the four CI corners of spec/corners.yaml; full = all 45 (process x T x VDD);
#              mc = fixed-seed Monte Carlo at the MC corner (reported as mc_<corner>).

m1_review:
  # The one revision point (first milestone), from the hand analysis in docs/sizing.md.
  date: 2026-12-16
  outcome: >
    Every brief limit confirmed as given, except pixel_bias_current, where the brief gives a nominal
    and the +/-10 % tolerance is written below. The hand analysis predicts leakage_drift 1.19 mV/s at
    the 85 C corners (T-switch with a 2 mV fg-copy error, docs/sizing.md): the limit is NOT moved;
    the design must close it or the datasheet reports the miss. Limits are fixed from here on.

loads:
  # The buffer drives a column line shared by 8 pixels (phase 2) and then a bond pad.
  column_line: {C_pF: 2.0, R_ohm: 1000, why: "8-pixel column of met1 about 600 um long at ~0.2 fF/um plus 8 mux junctions ~1.5 pF total; 2 pF with margin; 1 kOhm series for the mux switch and met1"}
  pad:         {C_pF: 12.0, R_load_Mohm: 10, why: "bond pad + ESD ~2 pF, package/board trace ~5 pF and the off-chip ADC sample cap ~5 pF; 10 MOhm DC path (ADC input/probe leakage) to mid-supply"}
  min_load:    {C_pF: 2.0, R_ohm: 1000, why: "column only, pad unloaded: lightest load, least damping of the output pole"}
  max_load:    {C_pF: 14.0, R_ohm: 1000, R_load_Mohm: 10, why: "column + pad + off-chip: heaviest load, lowest output pole"}

buffer_inputs:
  # The input levels at which the buffer's offset and loop rows are held (issue 18; they were held at
  # 0.4 / 1.65 / 2.9 V and VDD/2 only). The buffer's input range is its output swing (brief row 7):
  # swing_low = the output_swing_low limit above vss, swing_high = the output_swing_high limit referred
  # to the supply (VDD - 0.2 V at every supply, as that row holds it). Between them: the two crossovers,
  # where the input pairs hand over (measured, n pair share of the tail current over the corners: it
  # rises from 0 to 1/2 between 0.3 and 0.9 V, and the p pair leaves between VDD - 1.3 and VDD - 0.5 V;
  # vss+0.5 / vss+0.8 and vdd-1.0 / vdd-0.7 bracket them), and mid-supply (both pairs on).
  # A level is swing_low, swing_high, mid, vss+<V> or vdd-<V>; increasing, inside the supply at 3.0 V.
  levels: [swing_low, vss+0.5, vss+0.8, mid, vdd-1.0, vdd-0.7, swing_high]

electrolyte:
  # The paper's macro-model, eq. 1 of Hu & Georgiou, A robust ISFET pH-measuring front-end for chemical reaction monitoring:
  # V(fg side) = Vref_electrode - Vchem - Vtc, coupled through the passivation cap Cp.
  ph_sensitivity_mV_per_pH: 42.1     # paper Table IV / Section IV-C (input-referred, Si3N4)
  reference_electrode_V: 1.65

parameters:
  # ---------------- the brief's rows ----------------
  - {block: isfet_pixel, parameter: pixel_bias_current, unit: nA,
     brief: {row: 1, text: "100 nA", nominal: 100},
     limit: {min: 90, max: 110},
     conditions: "ISFET drain current in sense phase, ibias pin fed 100 nA ideal reference (bench only)",
     statistic: "mean +/- 3 sigma, the edge farther from 100 nA",
     bench: pixel_quiescent, views: [schematic, extracted], corners: [ci, mc],
     revised: {milestone: M1, reason: "The brief gives a nominal only. +/-10 % is the mirror's 3-sigma error budget at the mirror area of docs/sizing.md plus the supply/temperature spread of the cascode-less mirror; tighter needs a trimmed reference, not this block."}}

  - {block: isfet_frontend, parameter: total_quiescent_current, unit: uA,
     brief: {row: 2, text: "2 uA (pixel + buffer)", max: 2.0},
     limit: {max: 2.0},
     conditions: "IDD of pixel + buffer, sense phase, the pixel at its reset level (2.0-2.7 V over corners) driving the buffer input, no load current; bias references excluded",
     bench: frontend_quiescent, views: [schematic, extracted], corners: [ci], revised: no}

  - {block: isfet_pixel, parameter: gain_error, unit: "%",
     brief: {row: 3, text: "gain Cp/Cf within 3 % of design", min: -3, max: 3},
     limit: {min: -3, max: 3},
     conditions: "(Vout amplitude / tone amplitude) / (Cp/Cf design) - 1, 100 mVpp 100 Hz on the reference electrode (paper Section IV-B); Cp at design value; MIM at its nominal (RC) corner, since an absolute MIM or passivation shift is calibrated out with the pH buffer (paper Section IV-B)",
     statistic: "mean +/- 3 sigma, the edge farther from 0",
     bench: pixel_gain, views: [schematic, extracted], corners: [ci, mc], revised: no}

  - {block: isfet_pixel, parameter: output_noise, unit: mVrms,
     brief: {row: 4, text: "1 mVrms, 2 mHz - 3.5 Hz", max: 1.0},
     limit: {max: 1.0},
     conditions: "electronic output noise, .noise in sense phase integrated 2 mHz - 3.5 Hz (chemical noise excluded)",
     bench: pixel_noise, views: [schematic, extracted], corners: [ci], revised: no}

  - {block: isfet_pixel, parameter: leakage_drift, unit: mV/s,
     brief: {row: 5, text: "1 mV/s", max: 1.0},
     limit: {max: 1.0},
     conditions: "largest |dVout/dt| at any instant of a 30 s hold at constant pH after a pH 7 reset: least-squares line in each of the equal fit windows (<= 1 s) that cut 10 ms..30 s after phi1 opens, the largest |slope| (a fit over the whole hold, or its first 5 s, averages the late drift away); gmin 1e-22, all junction areas given; the pixel must then follow a 100 mV step",
     bench: pixel_leakage, views: [schematic, extracted], corners: [ci], revised: no}

  - {block: isfet_pixel, parameter: leakage_drift_mc, unit: mV/s,
     brief: {row: 5, text: "1 mV/s", max: 1.0},
     limit: {max: 1.0},
     conditions: "fixed-seed Monte Carlo (*_mm section, one pixel per sample, seed and samples from spec/corners.yaml: >= 30 in CI, 200 full) at both drift corners of spec/corners.yaml (ff_85C_3v6, tt_85C_3v3) on both views; each sample held 30 s at constant pH after a pH 7 reset, local slopes in the windows of leakage_drift (<= 1 s, 10 ms..30 s), gmin 1e-22, drawn junction areas; in each window abs(mean) + 3 sigma (ddof=1) of the signed slopes, the largest over the windows: the drift at every instant; every sample must then follow a 100 mV step",
     statistic: "max over the hold's <= 1 s windows of abs(mean) + 3 sigma (ddof=1) of the signed local slope",
     bench: pixel_leakage, views: [schematic, extracted], corners: [mc_drift], revised: no}

  - {block: classab_buffer, parameter: offset_3sigma, unit: mV,
     brief: {row: 6, text: "buffer 3-sigma offset 2 mV", max: 2.0},
     limit: {max: 2.0},
     conditions: "statistic |mean| + 3 sigma (ddof=1) of Vout - Vin over N fixed-seed Monte Carlo samples (N = monte_carlo.full_samples (200) in the full run, monte_carlo.offset_ci_samples (60) in CI; seed of corners.yaml), at each process section's *_mm twin (monte_carlo.mismatch_corners, the section at its worst temperature) at every supply of monte_carlo.mismatch_supplies (3.0 / 3.3 / 3.6 V) in the full run, at each section's worst supply (monte_carlo.mismatch_ci, by the sweep written there) in CI, worst of the input levels of `buffer_inputs` (swing_low to swing_high: one pair alone at each end, both crossovers, mid-supply), max load",
     statistic: "abs(mean) + 3 sigma (ddof=1), worst of the input levels, per mismatch corner",
     bench: buffer_offset, views: [schematic, extracted], corners: [mismatch], revised: no}

  - {block: classab_buffer, parameter: output_swing_low, unit: V,
     brief: {row: 7, text: "output swing 0.2 V to 3.1 V", max: 0.2},
     limit: {max: 0.2},
     conditions: "lowest output reached with |Vout - Vin| <= 10 mV, DC sweep at max load",
     bench: buffer_swing, views: [schematic, extracted], corners: [ci], revised: no}

  - {block: classab_buffer, parameter: output_swing_high, unit: V,
     brief: {row: 7, text: "output swing 0.2 V to 3.1 V", min: 3.1},
     limit: {min: 3.1},
     conditions: "highest output reached with |Vout - Vin| <= 10 mV, slow input ramp at max load; the brief's 3.1 V is at the nominal 3.3 V supply, so at other supplies the value recorded is the top referred to 3.3 V, top - (VDD - 3.3 V), i.e. a 0.2 V headroom held at every supply (raw top in the record's detail)",
     bench: buffer_swing, views: [schematic, extracted], corners: [ci], revised: no}

  - {block: isfet_pixel, parameter: pixel_width, unit: um,
     brief: {row: 8, text: "pixel no larger than 60 x 70 um2", max: 60},
     limit: {max: 60},
     conditions: "bounding box of the isfet_pixel cell (all layers)",
     bench: signoff, views: [layout], corners: [layout], revised: no}

  - {block: isfet_pixel, parameter: pixel_height, unit: um,
     brief: {row: 8, text: "pixel no larger than 60 x 70 um2", max: 70},
     limit: {max: 70},
     conditions: "bounding box of the isfet_pixel cell (all layers)",
     bench: signoff, views: [layout], corners: [layout], revised: no}

  - {block: isfet_pixel, parameter: area, unit: um2,
     brief: {row: 8, text: "pixel no larger than 60 x 70 um2", max: 4200},
     limit: {max: 4200},
     conditions: "bounding-box area of the isfet_pixel cell",
     bench: signoff, views: [layout], corners: [layout], revised: no}

  - {block: isfet_frontend, parameter: gain_error, unit: "%",
     brief: {row: 3, text: "gain Cp/Cf within 3 % of design", min: -3, max: 3},
     limit: {min: -3, max: 3},
     conditions: "end to end: (buffer-output amplitude / tone amplitude) / (Cp/Cf design) - 1, 100 mVpp 100 Hz on the reference electrode, buffer driving max_load (column + pad); Cp at design value, MIM at its nominal (RC) corner",
     bench: frontend_gain, views: [schematic, extracted], corners: [ci], revised: no}

  # ---------------- rows added to sign the block off ----------------
  - {block: isfet_pixel, parameter: pixel_quiescent_current, unit: nA,
     brief: {added: "budget split of brief row 2: pixel share of the 2 uA"},
     limit: {max: 400},
     conditions: "IDD of one pixel in sense phase (ISFET + OTA + bias mirrors)",
     bench: pixel_quiescent, views: [schematic, extracted], corners: [ci], revised: no}

  - {block: isfet_pixel, parameter: reset_phase_margin, unit: deg,
     brief: {added: "loop stability in reset (paper eq. 3-4)"},
     limit: {min: 45},
     conditions: "loop gain broken at the ISFET drain (paper Fig. 5), phi1 closed, bench Cp",
     bench: pixel_stability, views: [schematic, extracted], corners: [ci], revised: no}

  - {block: isfet_pixel, parameter: sense_phase_margin, unit: deg,
     brief: {added: "loop stability in sense (paper eq. 3-4)"},
     limit: {min: 45},
     conditions: "loop gain broken at the ISFET drain (paper Fig. 5), phi1 open, Cf feedback, bench Cp",
     bench: pixel_stability, views: [schematic, extracted], corners: [ci], revised: no}

  - {block: isfet_pixel, parameter: reset_settling_time, unit: us,
     brief: {added: "phi1 must be long enough: 100 us reset window"},
     limit: {max: 100},
     conditions: "time from phi1 rising until Vout within 1 mV of its final reset level, from a 100 mV disturbance",
     bench: pixel_reset_track, views: [schematic, extracted], corners: [ci], revised: no}

  - {block: isfet_pixel, parameter: reset_level_difference, unit: mV,
     brief: {added: "paper Fig. 4: two pixels 20 mV apart reset to one level"},
     limit: {max: 1.0},
     conditions: "|Vout1 - Vout2| at the end of phi1, two pixels whose trapped-charge Vtc differ by 20 mV, no mismatch",
     bench: pixel_reset_track, views: [schematic, extracted], corners: [ci], revised: no}

  - {block: isfet_pixel, parameter: reset_level_difference_3sigma, unit: mV,
     brief: {added: "two-pixel reset level with device mismatch"},
     limit: {max: 20},
     conditions: "3 x sigma of Vout1 - Vout2 at end of phi1, fixed-seed Monte Carlo; set by the ISFET/OTA pair mismatch, which the differential readout (phase 2) subtracts",
     statistic: "3 sigma",
     bench: pixel_reset_track, views: [schematic], corners: [mc], revised: no}

  - {block: isfet_pixel, parameter: tracking_error, unit: mV,
     brief: {added: "paper Fig. 4: both pixels track the same reaction"},
     limit: {max: 2.0},
     conditions: "max |(Vout1 - Vout1_reset) - (Vout2 - Vout2_reset)| over a reaction waveform of 2.6 pH (paper Fig. 16) after reset",
     bench: pixel_reset_track, views: [schematic, extracted], corners: [ci], revised: no}

  # the staircase rows also at fs 85 C 3.6 V: the 45-corner characterization (2026-12-16) found
  # their thinnest margin there (ph_linearity_error 1.98 mV extracted: the 5 s levels' hold drift,
  # hot, fast pfet at the high supply), outside the four CI corners
  - {block: isfet_pixel, parameter: ph_sensitivity_error, unit: "%",
     brief: {added: "paper Table IV: pH steps at 42.1 mV/pH"},
     limit: {min: -3, max: 3},
     conditions: "(slope of the line fitted to the staircase outputs of ph_linearity_error, pH 5..9, read at the end of each 5 s level) / (42.1 mV/pH x Cp/Cf design) - 1; also over the fixed-seed Monte Carlo at tt_mm 85 C 3.3 V (one pixel per sample, decks seeded seed + j, 30 samples CI, 200 full: the hold drift under mismatch is inside the figure)",
     statistic: "mean +/- 3 sigma (ddof=1) over the Monte Carlo, the edge farther from 0",
     bench: pixel_ph_step, views: [schematic, extracted], corners: [ci, fs_85C_3v6, mc_tt_85C_3v3], revised: no}

  - {block: isfet_pixel, parameter: ph_linearity_error, unit: mV,
     brief: {added: "paper Fig. 12 calibration line"},
     limit: {max: 2.0},
     conditions: "max deviation from their straight-line fit of the outputs read at the END of each level of the staircase pH 7 -> 5 -> 6 -> 7 -> 8 -> 9 (paper Table IV order), reset at pH 7, 5 s a level: the hold drift is inside the figure; also over the fixed-seed Monte Carlo at tt_mm 85 C 3.3 V (one pixel per sample, decks seeded seed + j, 30 samples CI, 200 full: the hold drift under mismatch is inside the figure)",
     statistic: "mean + 3 sigma (ddof=1) over the Monte Carlo",
     bench: pixel_ph_step, views: [schematic, extracted], corners: [ci, fs_85C_3v6, mc_tt_85C_3v3], revised: no}

  - {block: isfet_pixel, parameter: ph_retention, unit: mV,
     brief: {added: "brief row 5 (1 mV/s) over one 5 s level of the Table IV staircase"},
     limit: {max: 5.0},
     conditions: "largest abs(change) of the output over a 5 s level that followed a 1 pH step (read 10 ms after the step and at the level's end), staircase of ph_linearity_error; 1 mV/s x 5 s; also over the fixed-seed Monte Carlo at tt_mm 85 C 3.3 V (one pixel per sample, decks seeded seed + j, 30 samples CI, 200 full: the hold drift under mismatch is inside the figure)",
     statistic: "mean + 3 sigma (ddof=1) over the Monte Carlo of each sample's largest abs(change)",
     bench: pixel_ph_step, views: [schematic, extracted], corners: [ci, fs_85C_3v6, mc_tt_85C_3v3], revised: no}

  - {block: classab_buffer, parameter: buffer_quiescent_current, unit: uA,
     brief: {added: "budget split of brief row 2: buffer share"},
     limit: {max: 1.5},
     conditions: "IDD of the buffer, output at mid-supply, no load current",
     bench: buffer_quiescent, views: [schematic, extracted], corners: [ci], revised: no}

  - {block: classab_buffer, parameter: phase_margin_min_load, unit: deg,
     brief: {added: "stability at the lightest load"},
     limit: {min: 45},
     conditions: "loop gain by a two-injection probe (Tian), min load of `loads`, the least over the input levels of `buffer_inputs`",
     bench: buffer_loopgain, views: [schematic, extracted], corners: [ci, sf_85C_3v0, fs_-40C_3v6, sf_-40C_3v0, ff_85C_3v0], revised: no}

  - {block: classab_buffer, parameter: phase_margin_max_load, unit: deg,
     brief: {added: "stability at the heaviest load"},
     limit: {min: 45},
     conditions: "loop gain by a two-injection probe (Tian), max load of `loads`, the least over the input levels of `buffer_inputs`",
     bench: buffer_loopgain, views: [schematic, extracted], corners: [ci, sf_85C_3v0, fs_-40C_3v6, sf_-40C_3v0, ff_85C_3v0], revised: no}

  - {block: classab_buffer, parameter: gain_margin_max_load, unit: dB,
     brief: {added: "stability at the heaviest load"},
     limit: {min: 10},
     conditions: "loop gain by a two-injection probe (Tian), max load, the least over the input levels of `buffer_inputs`",
     bench: buffer_loopgain, views: [schematic, extracted], corners: [ci, sf_85C_3v0, fs_-40C_3v6, sf_-40C_3v0, ff_85C_3v0], revised: no}

  - {block: classab_buffer, parameter: gain_margin_min_load, unit: dB,
     brief: {added: "stability at the lightest load (issue 18)"},
     limit: {min: 10},
     conditions: "loop gain by a two-injection probe (Tian), min load of `loads`, the least over the input levels of `buffer_inputs`; 10 dB as at max load: the gain margin is what the loop keeps against a gain error it does not see in these benches (the R/C corners, an output device off its size, the pad's own ringing), and that error does not depend on which end of the load range the buffer drives; at min load the output pole sits highest and the -180 deg crossing moves up with it, so the margin is measured there too",
     bench: buffer_loopgain, views: [schematic, extracted], corners: [ci, sf_85C_3v0, fs_-40C_3v6, sf_-40C_3v0, ff_85C_3v0], revised: no}

  - {block: classab_buffer, parameter: unity_gain_frequency, unit: kHz,
     brief: {added: "settles a multiplexed 8-pixel column in time"},
     limit: {min: 10},
     conditions: "loop gain unity crossing, max load, the least over the input levels of `buffer_inputs` (one input pair alone at each end of the range: the least gm)",
     bench: buffer_loopgain, views: [schematic, extracted], corners: [ci, sf_85C_3v0, fs_-40C_3v6, sf_-40C_3v0, ff_85C_3v0], revised: no}

  - {block: classab_buffer, parameter: settling_time, unit: us,
     brief: {added: "8-pixel column scanned at 100 frames/s leaves 1.25 ms a pixel"},
     limit: {max: 500},
     conditions: "input step 1.0 V, max load, to within 1 mV of final",
     bench: buffer_step, views: [schematic, extracted], corners: [ci], revised: no}

  - {block: classab_buffer, parameter: overshoot, unit: "%",
     brief: {added: "clean step response"},
     limit: {max: 15},
     conditions: "100 mV input step, min load",
     bench: buffer_step, views: [schematic, extracted], corners: [ci, sf_85C_3v0, fs_-40C_3v6], revised: no}

  - {block: classab_buffer, parameter: overshoot_max_load, unit: "%",
     brief: {added: "clean step response at the heaviest load (column + pad)"},
     limit: {max: 15},
     conditions: "10 mV input step (small: the loop stays linear, no slewing), max load of `loads` (column 2 pF + 1 kOhm, pad and off-chip ADC 12 pF, 10 MOhm); the same 15 % as the min-load row: the buffer's load is anywhere between min and max (pad bonded or not), so the clean-step requirement holds at both ends, and at the heaviest load the output pole is lowest (15 % of a second-order closed loop is a phase margin of about 50 deg)",
     bench: buffer_step, views: [schematic, extracted], corners: [ci, sf_85C_3v0, fs_-40C_3v6], revised: no}

  - {block: classab_buffer, parameter: peak_source_current, unit: uA,
     brief: {added: "class-AB: source many times the quiescent current"},
     limit: {min: 10},
     conditions: "output current sourced with Vout 100 mV below Vin (load step)",
     bench: buffer_step, views: [schematic, extracted], corners: [ci], revised: no}

  - {block: classab_buffer, parameter: peak_sink_current, unit: uA,
     brief: {added: "class-AB: sink many times the quiescent current"},
     limit: {min: 10},
     conditions: "output current sunk with Vout 100 mV above Vin (load step)",
     bench: buffer_step, views: [schematic, extracted], corners: [ci], revised: no}

  - {block: classab_buffer, parameter: thd, unit: "%",
     brief: {added: "paper Table V: dynamic range at 1 % THD"},
     limit: {max: 1.0},
     conditions: "1.92 Vpp sine (the paper's dynamic range) at 10 Hz around 1.65 V, max load",
     bench: buffer_swing, views: [schematic, extracted], corners: [ci], revised: no}

  # ---------------- sign-off, per laid-out cell ----------------
  - &signoff {block: isfet_pixel, parameter: drc_magic, unit: count, brief: {added: "sign-off: Magic drc(full)"},
     limit: {max: 0}, conditions: "Magic drc(full) error count", bench: signoff, views: [layout], corners: [layout], revised: no}
  - {<<: *signoff, parameter: drc_klayout, brief: {added: "sign-off: KLayout sky130A_mr.drc feol beol offgrid floating_met"}, conditions: "KLayout sky130A_mr.drc error count"}
  - {<<: *signoff, parameter: lvs, brief: {added: "sign-off: netgen LVS"}, conditions: "0 = unique match, no property or pin errors"}
  - {<<: *signoff, parameter: antenna, brief: {added: "sign-off: Magic antennacheck"}, conditions: "antenna violations"}
  - {<<: *signoff, parameter: guard_ring, brief: {added: "sign-off: our ring check"}, conditions: "MOS devices outside a guard ring of the right type"}
  - {<<: *signoff, parameter: drc_pin_label, brief: {added: "sign-off: kit pin_label_purposes_overlapping_drawing.rb.drc"}, conditions: "pin/label boxes not over their drawing layer"}
  - {<<: *signoff, parameter: drc_zeroarea, brief: {added: "sign-off: kit zeroarea.rb.drc"}, conditions: "zero-area shapes and zero-length paths"}
  - {<<: *signoff, block: classab_buffer, parameter: drc_magic}
  - {<<: *signoff, block: classab_buffer, parameter: drc_klayout, brief: {added: "sign-off: KLayout sky130A_mr.drc feol beol offgrid floating_met"}, conditions: "KLayout sky130A_mr.drc error count"}
  - {<<: *signoff, block: classab_buffer, parameter: lvs, brief: {added: "sign-off: netgen LVS"}, conditions: "0 = unique match, no property or pin errors"}
  - {<<: *signoff, block: classab_buffer, parameter: antenna, brief: {added: "sign-off: Magic antennacheck"}, conditions: "antenna violations"}
  - {<<: *signoff, block: classab_buffer, parameter: guard_ring, brief: {added: "sign-off: our ring check"}, conditions: "MOS devices outside a guard ring of the right type"}
  - {<<: *signoff, block: classab_buffer, parameter: drc_pin_label, brief: {added: "sign-off: kit pin_label_purposes_overlapping_drawing.rb.drc"}, conditions: "pin/label boxes not over their drawing layer"}
  - {<<: *signoff, block: classab_buffer, parameter: drc_zeroarea, brief: {added: "sign-off: kit zeroarea.rb.drc"}, conditions: "zero-area shapes and zero-length paths"}
  - {block: classab_buffer, parameter: area, unit: um2, brief: {added: "column-level buffer; a 60 um column pitch x 400 um"},
     limit: {max: 24000}, conditions: "bounding-box area of the classab_buffer cell", bench: signoff, views: [layout], corners: [layout], revised: no}

  # ---------------- isfet_frontend (pixel + buffer as one cell) ----------------
  - {block: isfet_frontend, parameter: ph_sensitivity_error, unit: "%",
     brief: {added: "paper Table IV: pH steps at 42.1 mV/pH, end to end at the buffer output"},
     limit: {min: -3, max: 3},
     conditions: "(fitted mV/pH over pH 5..9 after reset at pH 7, at the buffer output driving max_load) / (42.1 mV/pH x Cp/Cf design) - 1",
     bench: frontend_ph_step, views: [schematic, extracted], corners: [ci], revised: no}

  - {block: isfet_frontend, parameter: ph_linearity_error, unit: mV,
     brief: {added: "paper Fig. 12 calibration line, end to end at the buffer output"},
     limit: {max: 2.0},
     conditions: "max deviation of the pH 5..9 step outputs (buffer output, max_load) from their straight-line fit",
     bench: frontend_ph_step, views: [schematic, extracted], corners: [ci], revised: no}

  - {block: isfet_frontend, parameter: cf_gain_error, unit: "%",
     brief: {added: "the share of brief row 3 (gain within 3 %) that the drawn + parasitic Cf causes"},
     limit: {min: -3, max: 3},
     conditions: "Cf = MIM units between fg and the pixel output (model value) + the coupling C extracted between those two nets (coupling and ground C everywhere, extresist); value = Cf_design / Cf - 1 (gain = Cp/Cf); MIM at its nominal (RC) corner; Cf in fF in the record",
     bench: frontend_cf, views: [schematic, extracted], corners: [tt_27C_3v3], revised: no}

  - {<<: *signoff, block: isfet_frontend, parameter: drc_magic}
  - {<<: *signoff, block: isfet_frontend, parameter: drc_klayout, brief: {added: "sign-off: KLayout sky130A_mr.drc feol beol offgrid floating_met"}, conditions: "KLayout sky130A_mr.drc error count"}
  - {<<: *signoff, block: isfet_frontend, parameter: lvs, brief: {added: "sign-off: netgen LVS against the front-end netlist (pixel + buffer subcircuits)"}, conditions: "0 = unique match, no property or pin errors"}
  - {<<: *signoff, block: isfet_frontend, parameter: antenna, brief: {added: "sign-off: Magic antennacheck"}, conditions: "antenna violations"}
  - {<<: *signoff, block: isfet_frontend, parameter: guard_ring, brief: {added: "sign-off: our ring check"}, conditions: "MOS devices outside a guard ring of the right type"}
  - {<<: *signoff, block: isfet_frontend, parameter: drc_pin_label, brief: {added: "sign-off: kit pin_label_purposes_overlapping_drawing.rb.drc"}, conditions: "pin/label boxes not over their drawing layer"}
  - {<<: *signoff, block: isfet_frontend, parameter: drc_zeroarea, brief: {added: "sign-off: kit zeroarea.rb.drc"}, conditions: "zero-area shapes and zero-length paths"}
  - {block: isfet_frontend, parameter: area, unit: um2,
     brief: {added: "no brief figure (-): the pixel's 4200 um2 + the buffer's 24000 um2 budgets + the join"},
     limit: {max: 30000},
     conditions: "bounding-box area of the isfet_frontend cell; the limit is the two block budgets (28200 um2) plus ~6 % for the 3 um gap between them and the routing that joins them",
     bench: signoff, views: [layout], corners: [layout], revised: no}
  - {block: isfet_frontend, parameter: frontend_width, unit: um,
     brief: {added: "no brief figure (-): a column of 60 um pixels; the buffer sits at the column foot"},
     limit: {max: 135},
     conditions: "bounding-box width of the isfet_frontend cell: the buffer's row width (plan.buffer.row 127 um) + its rings, which set the width since the 60 um pixel sits above it",
     bench: signoff, views: [layout], corners: [layout], revised: no}
  - {block: isfet_frontend, parameter: frontend_height, unit: um,
     brief: {added: "no brief figure (-): pixel height budget + buffer height at the area row"},
     limit: {max: 331},
     conditions: "bounding-box height of the isfet_frontend cell: the pixel's 70 um + the 3 um gap + the buffer's 24000 um2 budget over its drawn width (93 um: 258 um)",
     bench: signoff, views: [layout], corners: [layout],
     revised: no}
    # 331 not 260: the row's first landing; 260 was a draft derived for a ~130 um wide buffer,
    # the buffer is drawn 93 um wide, so the same budget is 70 + 3 + 24000/93 = 331 um (area row unchanged)

  # ---------------- isfet_column (issue 11): 8 pixels, row switches, decoder, one buffer ----------------
  # Held on both views: the extracted one on the signed-off column layout (docs/column.md).
  - {<<: *signoff, block: isfet_column, parameter: drc_magic}
  - {<<: *signoff, block: isfet_column, parameter: drc_klayout, brief: {added: "sign-off: KLayout sky130A_mr.drc feol beol offgrid floating_met"}, conditions: "KLayout sky130A_mr.drc error count"}
  - {<<: *signoff, block: isfet_column, parameter: lvs, brief: {added: "sign-off: netgen LVS against the column netlist (8 pixel + buffer subcircuits, decoder, switches)"}, conditions: "0 = unique match, no property or pin errors"}
  - {<<: *signoff, block: isfet_column, parameter: antenna, brief: {added: "sign-off: Magic antennacheck"}, conditions: "antenna violations"}
  - {<<: *signoff, block: isfet_column, parameter: guard_ring, brief: {added: "sign-off: our ring check"}, conditions: "MOS devices outside a guard ring of the right type"}
  - {<<: *signoff, block: isfet_column, parameter: drc_pin_label, brief: {added: "sign-off: kit pin_label_purposes_overlapping_drawing.rb.drc"}, conditions: "pin/label boxes not over their drawing layer"}
  - {<<: *signoff, block: isfet_column, parameter: drc_zeroarea, brief: {added: "sign-off: kit zeroarea.rb.drc"}, conditions: "zero-area shapes and zero-length paths"}
  - {block: isfet_column, parameter: area, unit: um2,
     brief: {added: "issue 11: the column at the pixel pitch over the buffer's width"},
     limit: {max: 81654},
     conditions: "bounding-box area of the isfet_column cell; the limit is the buffer's drawn width (93 um, which sets the cell's width: the pixel rows are 60 um) x (8 rows at the 70 um pixel pitch + the buffer's 24000 um2 budget over 93 um (258 um) + a 60 um foot budget for decoder and row switches) = 93 x 878 um",
     bench: signoff, views: [layout], corners: [layout], revised: no}
  - {block: isfet_column, parameter: scan_read_error, unit: mV,
     brief: {added: "issue 11: every row read within 1 mV of its settled output inside its slot"},
     limit: {max: 1.0},
     conditions: "100 frames/s (8 slots of 1.25 ms), Gray-code row order, after a common reset and each row's own pH step; each reading (buffer output, max_load, 10 us before the slot ends) against the same row's output at the end of a 2 ms dwell; worst row and frame",
     bench: column_scan, views: [schematic, extracted], corners: [ci], revised: no}
  - {block: isfet_column, parameter: scan_step_error, unit: "%",
     brief: {added: "issue 11: the eight pH steps recovered within 3 % of 42.1 mV/pH x Cp/Cf"},
     limit: {min: -3, max: 3},
     conditions: "per row, (reading after its step - reading before, both in the scan) / (42.1 mV/pH x Cp/Cf design x dpH) - 1; steps -2, +1, -1, +2, -1.5, +1.5, +0.5, -0.5 pH on rows 1..8; worst row",
     bench: column_scan, views: [schematic, extracted], corners: [ci], revised: no}
  - {block: isfet_column, parameter: crosstalk, unit: mV,
     brief: {added: "issue 11: a 2 pH step on one pixel seen on its neighbours' readings"},
     limit: {max: 0.5},
     conditions: "change of rows 3 and 5's scan readings when row 4 takes a +2 pH step (every other row in the record's detail)",
     bench: column_scan, views: [schematic, extracted], corners: [ci], revised: no}
  - {block: isfet_column, parameter: unselected_drift, unit: mV/s,
     brief: {added: "issue 11: unselected pixels' hold with the scan running, the single pixel's limit (brief row 5)"},
     limit: {max: 1.0},
     conditions: "hold drift = the largest local slope: common reset, every row at pH 7, hold 31 s after phi1 opens with the address stepping through the rows in Gray order at 0.25 frames/s (a row selected 0.5 s in every 4 s, unselected 7/8 of the time; decoder and switches toggling through the whole hold); gmin 1e-22, abstol 1e-15, reltol 5e-5 (docs/column.md: the comparison that chose it), drawn junction areas; each pixel output on a 1 ms grid, |slope| of a least-squares line in each of 30 consecutive 1 s windows per row (each of the row's selections at a window centre; samples within 5 ms of the row's own switch edges left out); worst window of the worst row; every row must then follow a 100 mV-worth pH step within 20 %",
     bench: column_hold, views: [schematic, extracted], corners: [ci], revised: no}
  - {block: isfet_column, parameter: unselected_drift_mc, unit: mV/s,
     brief: {added: "issue 30: brief row 5 (1 mV/s) for every unselected row of the column with mismatch, the statistic of isfet_pixel leakage_drift_mc"},
     limit: {max: 1.0},
     conditions: "fixed-seed Monte Carlo of whole columns (*_mm section, .option seed per deck; a sample is one pixel, eight a column: >= 30 in CI, 200 full) at both drift corners of spec/corners.yaml (ff_85C_3v6, tt_85C_3v3); the unselected_drift deck (31 s hold with the scan running, its options and windows); in each window (window i of every row, phased to the row's selections) abs(mean) + 3 sigma (ddof=1) of the signed slopes of every pixel, the largest over the windows; every pixel must then follow a 100 mV-worth pH step within 20 %; CI holds the schematic view, make characterize both",
     statistic: "max over the rows' 1 s windows of abs(mean) + 3 sigma (ddof=1) of the signed local slope of every pixel",
     bench: column_hold_mc, views: [schematic, extracted], ci_views: [schematic], corners: [mc_drift], revised: no}
  - {block: isfet_column, parameter: clock_coupling_excess, unit: fF,
     brief: {added: "issue 30: the column adds no reset-clock coupling to a pixel's nets"},
     limit: {max: 0.0},
     conditions: "extracted column and extracted pixel (build/pex): for every row, clock (phi1, phi1b) and pixel net (fg, mid, vxg, vx, d, out; found by connectivity), the coupling C in the column minus the same pair's in the pixel alone; the largest over rows, clocks and nets",
     bench: column_coupling, views: [extracted], corners: [layout], revised: no}
  - {block: isfet_column, parameter: row_switch_injection, unit: mV,
     brief: {added: "issue 11: the row switches' charge injection on a held pixel"},
     limit: {max: 1.0},
     conditions: "step of a pixel's output from 10 us before its row switch opens to 200 us after (what a held row keeps of the injection); the 1 mV of the read accuracy; worst row and event",
     bench: column_scan, views: [schematic, extracted], corners: [ci], revised: no}
  - {block: isfet_column, parameter: select_overlap_time, unit: us,
     brief: {added: "issue 11: no two rows fight on the column"},
     limit: {max: 0.01},
     conditions: "longest time two or more row-select gates are below VDD/2 at once during the scan (upper bound on the solver grid); 10 ns through two ~2 MOhm switches moves < 1 fC between rows",
     bench: column_scan, views: [schematic, extracted], corners: [ci], revised: no}
  - {block: isfet_column, parameter: pixels_quiescent_current, unit: uA,
     brief: {added: "issue 11: column quiescent current, pixel share"},
     limit: {max: 3.2},
     conditions: "vdd pin (8 pixels in sense phase + the switches' n-well), mid-slot in the baseline frame, scan running; 8 x the pixel's 400 nA budget",
     bench: column_scan, views: [schematic, extracted], corners: [ci], revised: no}
  - {block: isfet_column, parameter: decoder_quiescent_current, unit: uA,
     brief: {added: "issue 11: column quiescent current, decoder share"},
     limit: {max: 0.1},
     conditions: "vdd_dec pin mid-slot (static CMOS: leakage only, no address edge within half a slot)",
     bench: column_scan, views: [schematic, extracted], corners: [ci], revised: no}
  - {block: isfet_column, parameter: buffer_quiescent_current, unit: uA,
     brief: {added: "issue 11: column quiescent current, buffer share"},
     limit: {max: 1.5},
     conditions: "vdd_buf pin mid-slot, the column line at a row's level; the buffer's own 1.5 uA budget",
     bench: column_scan, views: [schematic, extracted], corners: [ci], revised: no}
  - {block: isfet_column, parameter: total_quiescent_current, unit: uA,
     brief: {added: "issue 11: column quiescent current, the three shares' budgets"},
     limit: {max: 4.8},
     conditions: "sum of the vdd, vdd_dec and vdd_buf currents above; references (ibias_pix, ibias_buf, vref) excluded",
     bench: column_scan, views: [schematic, extracted], corners: [ci], revised: no}
  - {block: isfet_column, parameter: powerup_rows_selected, unit: count,
     brief: {added: "issue 11: power-up into a known state"},
     limit: {min: 1, max: 1},
     conditions: "supplies 0 -> VDD in 100 us, address pins all following the supply (address 7) and all held low (address 0), one transient each; rows selected 200 us after the ramp; must be exactly the addressed row in both (a wrong row is recorded unmeasured)",
     bench: column_powerup, views: [schematic, extracted], corners: [ci], revised: no}
  - {block: isfet_column, parameter: powerup_overlap, unit: count,
     brief: {added: "issue 11: no two rows fight on the column during power-up"},
     limit: {max: 1},
     conditions: "largest number of row-select gates below half the decoder supply at once while that supply is above 1 V during and after the ramp, worse of the two address states of powerup_rows_selected",
     bench: column_powerup, views: [schematic, extracted], corners: [ci], revised: no}

  # ---------------- isfet_refpixel: the reference pixel (issue 10) ----------------
  # the isfet_pixel circuit and layout generator under its own name (its plate faces the
  # reference chamber); signed off as its own cell like the pixel
  - {<<: *signoff, block: isfet_refpixel, parameter: drc_magic}
  - {<<: *signoff, block: isfet_refpixel, parameter: drc_klayout, brief: {added: "sign-off: KLayout sky130A_mr.drc feol beol offgrid floating_met"}, conditions: "KLayout sky130A_mr.drc error count"}
  - {<<: *signoff, block: isfet_refpixel, parameter: lvs, brief: {added: "sign-off: netgen LVS"}, conditions: "0 = unique match, no property or pin errors"}
  - {<<: *signoff, block: isfet_refpixel, parameter: antenna, brief: {added: "sign-off: Magic antennacheck"}, conditions: "antenna violations"}
  - {<<: *signoff, block: isfet_refpixel, parameter: guard_ring, brief: {added: "sign-off: our ring check"}, conditions: "MOS devices outside a guard ring of the right type"}
  - {<<: *signoff, block: isfet_refpixel, parameter: drc_pin_label, brief: {added: "sign-off: kit pin_label_purposes_overlapping_drawing.rb.drc"}, conditions: "pin/label boxes not over their drawing layer"}
  - {<<: *signoff, block: isfet_refpixel, parameter: drc_zeroarea, brief: {added: "sign-off: kit zeroarea.rb.drc"}, conditions: "zero-area shapes and zero-length paths"}
  - {block: isfet_refpixel, parameter: pixel_width, unit: um, brief: {added: "brief row 8 (pixel no larger than 60 x 70 um2) held for the reference pixel, which sits in the same array pitch"},
     limit: {max: 60}, conditions: "bounding box of the isfet_refpixel cell (all layers)", bench: signoff, views: [layout], corners: [layout], revised: no}
  - {block: isfet_refpixel, parameter: pixel_height, unit: um, brief: {added: "brief row 8 (pixel no larger than 60 x 70 um2) held for the reference pixel"},
     limit: {max: 70}, conditions: "bounding box of the isfet_refpixel cell (all layers)", bench: signoff, views: [layout], corners: [layout], revised: no}
  - {block: isfet_refpixel, parameter: area, unit: um2, brief: {added: "brief row 8 (60 x 70 um2) held for the reference pixel"},
     limit: {max: 4200}, conditions: "bounding-box area of the isfet_refpixel cell", bench: signoff, views: [layout], corners: [layout], revised: no}

  # ---------------- isfet_diff: differential read-out (issue 10, docs/diff.md) ----------------
  # sensing pixel and reference pixel, each through its own classab_buffer to a pad; the figure
  # is out - out_ref, taken off-chip
  - {block: isfet_diff, parameter: ph_sensitivity_error, unit: "%",
     brief: {added: "issue 10: the differential output keeps the pixel's pH slope (paper Table IV, 42.1 mV/pH x Cp/Cf)"},
     limit: {min: -3, max: 3},
     conditions: "(slope of the line fitted to out - out_ref at the end of each level of the staircase pH 7 -> 5 -> 6 -> 7 -> 8 -> 9 on the sensing branch, paper Table IV order, reference branch at constant Vchem, one reset at pH 7, 1 ms a level read as the mean of its last 0.25 ms, both buffers at max_load; extracted view: the read-out's PEX with its wiring R merged, C kept) / (42.1 mV/pH x Cp/Cf design) - 1; the single-ended slope in the record",
     bench: diff_ph, views: [schematic, extracted], corners: [ci], revised: no}

  - {block: isfet_diff, parameter: re_tone_rejection, unit: dB,
     brief: {added: "issue 10: a disturbance on the shared reference electrode (paper Section IV-B's 100 mVpp 100 Hz tone) must cancel in the difference, >= 40 dB"},
     limit: {min: 40},
     conditions: "20 log10(|out| / |out - out_ref|) for a tone on the shared reference electrode at 100 Hz, sense phase (.ac, the tone is small-signal), both buffers at max_load; Cp at design value in both branches (passivation mismatch is not modelled)",
     bench: diff_ac, views: [schematic, extracted], corners: [ci], revised: no}

  - {block: isfet_diff, parameter: re_tone_rejection_mc, unit: dB,
     brief: {added: "issue 10: the electrode-tone rejection with device mismatch (MC 3 sigma), held to the same 40 dB"},
     limit: {min: 40},
     conditions: "-20 log10(abs(mean) + 3 sigma) of the signed relative gain mismatch Re((out - out_ref)/out) at 100 Hz over the fixed-seed Monte Carlo (setseed/mc_source per sample, seed and samples of spec/corners.yaml), conditions of re_tone_rejection; the supply rejection's Monte Carlo (3 x rms at 100 Hz and 10 kHz) in the record; schematic view only (CI budget: the extracted view holds the layout's own asymmetry in re_tone_rejection)",
     statistic: "-20 log10(abs(mean) + 3 sigma) of the relative gain mismatch",
     bench: diff_ac, views: [schematic], corners: [mc], revised: no}

  - {block: isfet_diff, parameter: psrr_100hz, unit: dB,
     brief: {added: "issue 10: supply rejection of the differential output; 100 mVpp ripple must leave <= 1 mVpp in out - out_ref (the brief's 1 mVrms noise floor), so >= 40 dB"},
     limit: {min: 40},
     conditions: "-20 log10(|out - out_ref| / |vdd ripple|) at 100 Hz, sense phase (.ac), both buffers at max_load, vref and the electrode ground-referenced; single-ended PSRR in the record (the Monte Carlo figure is in re_tone_rejection_mc's record)",
     bench: diff_ac, views: [schematic, extracted], corners: [ci], revised: no}

  - {block: isfet_diff, parameter: psrr_10khz, unit: dB,
     brief: {added: "issue 10: supply rejection of the differential output at 10 kHz (switching-regulator ripple), same 1 mVpp budget, >= 40 dB"},
     limit: {min: 40},
     conditions: "as psrr_100hz at 10 kHz",
     bench: diff_ac, views: [schematic, extracted], corners: [ci], revised: no}

  - {block: isfet_diff, parameter: psrr_100hz_mc, unit: dB,
     brief: {added: "issue 10: supply rejection of the difference with device mismatch at 100 Hz (in the read-out's reach: 100 mVpp must leave <= 1 mVpp, the brief's 1 mVrms floor), >= 40 dB"},
     limit: {min: 40},
     conditions: "-20 log10(3 x rms over the fixed-seed Monte Carlo of |out - out_ref| per V of vdd ripple) at 100 Hz, conditions of psrr_100hz, samples of re_tone_rejection_mc (same decks); schematic view only (the extracted view holds the layout's own asymmetry in psrr_100hz)",
     statistic: "-20 log10(3 x rms)",
     bench: diff_ac, views: [schematic], corners: [mc], revised: no}

  - {block: isfet_diff, parameter: psrr_10khz_mc, unit: dB,
     brief: {added: "issue 10: supply rejection of the difference with mismatch at 10 kHz (switching-regulator ripple), the same 1 mVpp budget as psrr_10khz, >= 40 dB. Issue 16: this row held 0 dB (an off-chip anti-alias filter was assumed to take the rest) while its own text said the 40 dB was not met with mismatch (~17 dB by hand analysis: ~2.5 x 3 x 1.9 % buffer transfer mismatch); a limit that lets a miss pass is an eased limit, so the row holds 40 dB and the miss is on the unmet list"},
     limit: {min: 40},
     conditions: "-20 log10(3 x rms over the fixed-seed Monte Carlo of |out - out_ref| per V of vdd ripple) at 10 kHz, conditions of psrr_10khz, samples of re_tone_rejection_mc; pixel-output difference and single-ended figures in the record; schematic view only",
     statistic: "-20 log10(3 x rms)",
     bench: diff_ac, views: [schematic], corners: [mc], revised: no}

  - {block: isfet_diff, parameter: temperature_coefficient, unit: uV/C,
     brief: {added: "issue 10: differential temperature compensation as Development of new conditioning circuit for ISFET sensor (Section C, Table 3: 13 uV/C)"},
     limit: {max: 13},
     conditions: "reset at 27 C, then held at constant pH (both branches) while the temperature is set to 0 and 85 C (CI short form, 0.6 ms holds; make characterize / --mode full: 0, 15, 27, 40, 55, 70, 85 C, 1.5 ms holds); (max - min) of out - out_ref over the sweep / 85 C (box method), outputs read as the mean of the hold's last 0.1 ms (0.25 ms full), started from the 27 C node voltages (.ic); extracted view: the read-out's PEX with its wiring R merged, C kept; the corner names give process and supply, the temperature is swept; single-ended TC in the record",
     bench: diff_tc, views: [schematic, extracted], corners: [tt_27C_3v3, ss_85C_3v0, ff_85C_3v6], revised: no}

  - {block: isfet_diff, parameter: temperature_coefficient_mc, unit: uV/C,
     brief: {added: "issue 10: the temperature coefficient with mismatch; 3 sigma x 38 C (a 27 -> 65 C isothermal-amplification heating) <= 2 mV, twice the brief's 1 mVrms noise floor (0.04 pH)"},
     limit: {max: 50},
     conditions: "abs(mean) + 3 sigma of the signed slope of the line fitted to out - out_ref over the sweep of temperature_coefficient (CI short form: 0 and 85 C, 0.3 ms holds; full: seven temperatures), fixed-seed Monte Carlo (*_mm at the MC corner's process and supply, seed and samples from spec/corners.yaml), one (isfet_pixel, isfet_refpixel) pair per sample, each pixel its own draws (schematic: 30 pairs in one deck; extracted: decks of 5 pairs, deck j seeded seed + j) (the buffers are left out: in these models their mismatch is a vth0 shift, an offset that does not move with temperature, and a buffer costs ~7 pixels of simulation); extracted view: the two cells' PEX netlists; the single-ended statistics in the record",
     statistic: "abs(mean) + 3 sigma of the signed differential slope",
     bench: diff_tc, views: [schematic, extracted], corners: [mc], revised: no}

  - {block: isfet_diff, parameter: leakage_drift_mc, unit: mV/s,
     brief: {added: "issue 10: brief row 5 (1 mV/s) for the differential output with mismatch, the statistic of isfet_pixel leakage_drift_mc"},
     limit: {max: 1.0},
     conditions: "fixed-seed Monte Carlo of (pixel, reference pixel) pairs at both drift corners of spec/corners.yaml (ff_85C_3v6, tt_85C_3v3) on both views, each pixel its own draws, held 30 s at constant pH after a pH 7 reset, the pixel hold bench's options; local slopes of out - out_ref in the windows of isfet_pixel leakage_drift (<= 1 s, 10 ms..30 s); in each window abs(mean) + 3 sigma (ddof=1) over the pairs, the largest over the windows; every sensing pixel must then follow a 100 mV step and every reference pixel stay; the buffers are static followers and add no drift",
     statistic: "max over the hold's <= 1 s windows of abs(mean) + 3 sigma (ddof=1) of the signed differential local slope",
     bench: diff_drift, views: [schematic, extracted], corners: [mc_drift], revised: no}

  - {block: isfet_diff, parameter: total_quiescent_current, unit: uA,
     brief: {added: "issue 10: two pixel + buffer paths; the brief's 2 uA (row 2) is for one pixel and its buffer, so the read-out's budget is 2 x 2 uA"},
     limit: {max: 4.0},
     conditions: "IDD of both pixels (sense phase, at their reset level) + both buffers, column load, no load current; bias references excluded",
     bench: diff_ac, views: [schematic, extracted], corners: [ci], revised: no}

  - {<<: *signoff, block: isfet_diff, parameter: drc_magic}
  - {<<: *signoff, block: isfet_diff, parameter: drc_klayout, brief: {added: "sign-off: KLayout sky130A_mr.drc feol beol offgrid floating_met"}, conditions: "KLayout sky130A_mr.drc error count"}
  - {<<: *signoff, block: isfet_diff, parameter: lvs, brief: {added: "sign-off: netgen LVS against the read-out netlist (pixel, reference pixel, two buffers)"}, conditions: "0 = unique match, no property or pin errors"}
  - {<<: *signoff, block: isfet_diff, parameter: antenna, brief: {added: "sign-off: Magic antennacheck"}, conditions: "antenna violations"}
  - {<<: *signoff, block: isfet_diff, parameter: guard_ring, brief: {added: "sign-off: our ring check"}, conditions: "MOS devices outside a guard ring of the right type"}
  - {<<: *signoff, block: isfet_diff, parameter: drc_pin_label, brief: {added: "sign-off: kit pin_label_purposes_overlapping_drawing.rb.drc"}, conditions: "pin/label boxes not over their drawing layer"}
  - {<<: *signoff, block: isfet_diff, parameter: drc_zeroarea, brief: {added: "sign-off: kit zeroarea.rb.drc"}, conditions: "zero-area shapes and zero-length paths"}
  - {block: isfet_diff, parameter: area, unit: um2,
     brief: {added: "no brief figure (-): the read-out is two isfet_frontend cells side by side; the row guards what the pair adds"},
     limit: {max: 75000},
     conditions: "bounding-box area of the isfet_diff cell; limit = two front-ends as laid out (93 x 378.7 um, 35220 um2 each: the front-end's own area/height rows track its footprint against ITS budget) + the 4 um gap (1515 um2) + ~4 % for the joins",
     bench: signoff, views: [layout], corners: [layout], revised: no}
