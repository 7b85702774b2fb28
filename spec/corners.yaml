# The corner set: one place. Names are <process>_<temp>C_<supply>, e.g. tt_27C_3v3.
# Process sections are those of $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice.
# In this kit `sf` gives a FAST nfet and a SLOW pfet (checked by simulation, see
# ../shared/notes/sky130-facts.md and tests/test_corners.py); `fs` the opposite.
process: [tt, ss, ff, sf, fs]
temperature_C: [-40, 27, 85]      # industrial range; 85 C also covers an isothermal (LAMP, ~65 C) reaction chamber
supply_V: [3.0, 3.3, 3.6]         # 3.3 V +/- 10 %

# CI holds every figure at the typical corner and two extremes that bracket speed and
# leakage, plus the leakage-worst corner (fast devices, hot, high supply) for drift.
ci:
  tt_27C_3v3:    {process: tt, temp: 27,  vdd: 3.3}   # typical
  ss_85C_3v0:    {process: ss, temp: 85,  vdd: 3.0}   # slow-hot-low: least gm/headroom, slowest loop
  ff_-40C_3v6:   {process: ff, temp: -40, vdd: 3.6}   # fast-cold-high: fastest loop, least phase margin
  ff_85C_3v6:    {process: ff, temp: 85,  vdd: 3.6}   # leakage-worst: junction + subthreshold leakage peak

# An isothermal amplification (LAMP) holds its chamber at ~65 C for tens of minutes: the pixel's
# 10-minute hold row (isfet_pixel leakage_drift_mc_10min, issue 36) is held here, at the drift
# corners' processes and supplies. Not in the 45-corner set; make characterize only (its Monte
# Carlo of 10-minute transients does not fit CI's hour).
lamp:
  tt_65C_3v3:    {process: tt, temp: 65, vdd: 3.3}
  ff_65C_3v6:    {process: ff, temp: 65, vdd: 3.6}

monte_carlo:
  corner: tt_27C_3v3       # mismatch sampled around typical with the *_mm section
  # rows with corner `mismatch` (buffer offset) are held at every process section's *_mm twin, each at
  # its temperature of largest |mean| + 3 sigma, and at every supply. Sweep of 2026-12-17 (issue 18, the
  # design with MABP 4/4; python -m axtrode.benchlib.buffer_sysoff --sweep-offset 200): schematic,
  # 200 samples at this seed, at all 45 process x T x VDD corners,
  # worst of the input levels of spec buffer_inputs; |mean| + 3 sigma in mV at 3.0 / 3.3 / 3.6 V:
  #   tt  -40 C 1.625 / 1.615 / 1.605   27 C 1.532 / 1.524 / 1.515   85 C 1.589 / 1.581 / 1.572
  #   ss  -40 C 1.640 / 1.630 / 1.620   27 C 1.543 / 1.535 / 1.528   85 C 1.598 / 1.589 / 1.581
  #   ff  -40 C 1.611 / 1.602 / 1.592   27 C 1.524 / 1.516 / 1.508   85 C 1.584 / 1.576 / 1.567
  #   sf  -40 C 1.598 / 1.588 / 1.579   27 C 1.525 / 1.517 / 1.508   85 C 1.603 / 1.593 / 1.583
  #   fs  -40 C 1.644 / 1.634 / 1.624   27 C 1.590 / 1.582 / 1.575   85 C 1.593 / 1.584 / 1.575
  # The spread sets it (the systematic part is <= 0.1 mV everywhere since MABP left the L = 2 um bins:
  # docs/buffer.md "Offset at every supply"); sigma grows cold, and at sf hot the p pair alone
  # (swing_low) takes over. Each section's worst temperature:
  mismatch_corners: [tt_-40C_3v3, ss_-40C_3v3, ff_-40C_3v3, sf_85C_3v3, fs_-40C_3v3]
  # ... held at every supply in the full run (issue 16: held only at 3.3 V, the offset at 3.6 V was hidden):
  # make characterize holds all 15 (recorded in spec/characterization.yaml); CI holds mismatch_ci below
  mismatch_supplies: [3.0, 3.3, 3.6]
  # CI's short form (issue 42, CI's time): each section is worst at 3.0 V (by 0.01-0.02 mV, the sweep
  # above), and CI holds the two corners where a view's figure is largest in the full form
  # (spec/characterization.yaml, make characterize on 59f195c, 2026-12-20, 200 samples): schematic
  # fs_-40C_3v0 1.644 mV (the n pair alone near swing_high), extracted sf_85C_3v0 1.680 mV (the p
  # pair alone at swing_low: the layout's own mismatch there); the other 13 corners lie below
  mismatch_ci: [fs_-40C_3v0, sf_85C_3v0]
  seed: 20261216           # fixed: op/ac samples draw `setseed seed+i; mc_source` (axtrode/ngspice.mc_control); the
                           # hold-drift decks (many pixels a deck) use `.option seed=seed+j` for deck j (benchlib/pixel.drift_mc)
  ci_samples: 30
  # buffer offset in CI: 60 samples (the first 60 of the 200, same seeds). At the worst corner
  # (fs_mm -40 C 3.0 V: |mean| + 3 sigma = 1.644 mV at 200, sigma 0.52 mV at vss+0.5) the figure's 95 %
  # half-width at N = 60 is 1.96 sigma sqrt(1/N + 9/(2(N-1))) = 0.31 mV < the 0.36 mV margin, so the
  # CI verdict is the 200-sample one; 95 % interval of sigma at N = 60: [0.85, 1.22] x the estimate
  offset_ci_samples: 60
  full_samples: 200
  # hold drift with mismatch (issue 9): the leakage-worst corner and the typical process, both
  # hot; the pixel's junctions leak ~1000x more at 85 C than at 27 C
  drift_corners: [ff_85C_3v6, tt_85C_3v3]
