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

monte_carlo:
  corner: tt_27C_3v3       # mismatch sampled around typical with the *_mm section
  # rows with corner `mismatch` (buffer offset) are held at every process section's *_mm twin,
  # each at its temperature of largest |mean| + 3 sigma (200 samples at 85 C and -40 C; docs/buffer.md,
  # "Offset"): ff/fs hot (the systematic part grows hot), ss/sf cold (sigma grows cold; their hot
  # systematic is small), tt at 27 C (above both -40 C and 85 C)
  mismatch_corners: [tt_27C_3v3, ss_-40C_3v3, ff_85C_3v3, sf_-40C_3v3, fs_85C_3v3]
  # ... and each at every supply (issue 16: held only at 3.3 V, the offset at 3.6 V was hidden):
  # make characterize holds all 15; CI holds mismatch_ci below
  mismatch_supplies: [3.0, 3.3, 3.6]
  # CI holds each section at its worst supply, by this sweep (2026-12-17, schematic, the CI's 60
  # samples, seed above; |mean| + 3 sigma in mV, worst of the three input levels, at 3.0 / 3.3 / 3.6 V):
  #   tt 27 C 1.532 / 1.535 / 1.509    ss -40 C 1.492 / 1.496 / 1.498    ff 85 C 1.547 / 1.531 / 2.471
  #   sf -40 C 1.458 / 1.461 / 1.461   fs 85 C 1.582 / 1.579 / 1.716
  # the 3.6 V rise at ff/fs hot is systematic (Vin 0.4 V: mean -1.11 mV at ff, -0.43 at fs;
  # docs/buffer.md, issue 18); tt, ss and sf move by < 0.03 mV with the supply
  mismatch_ci: [tt_27C_3v3, ss_-40C_3v6, ff_85C_3v6, sf_-40C_3v6, fs_85C_3v6]
  seed: 20261216           # fixed: op/ac samples draw `setseed seed+i; mc_source` (axtrode/ngspice.mc_control); the
                           # hold-drift decks (many pixels a deck) use `.option seed=seed+j` for deck j (benchlib/pixel.drift_mc)
  ci_samples: 30
  # buffer offset in CI: 60 samples (the first 60 of the 200, same seeds). At the worst corner
  # (ff_mm 85 C: |mean| + 3 sigma = 1.65 mV at 200, sigma 0.41 mV) the figure's 95 % half-width at
  # N = 60 is 1.96 sigma sqrt(1/N + 9/(2(N-1))) = 0.24 mV < the 0.35 mV margin, so the CI verdict
  # is the 200-sample one; 95 % interval of sigma at N = 60: [0.85, 1.22] x the estimate
  offset_ci_samples: 60
  full_samples: 200
  # hold drift with mismatch (issue 9): the leakage-worst corner and the typical process, both
  # hot; the pixel's junctions leak ~1000x more at 85 C than at 27 C
  drift_corners: [ff_85C_3v6, tt_85C_3v3]
