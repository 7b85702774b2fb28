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
  # each at its temperature of largest spread (docs/buffer.md, "Offset")
  mismatch_corners: [tt_27C_3v3, ss_-40C_3v3, ff_-40C_3v3, sf_-40C_3v3, fs_-40C_3v3]
  seed: 20261216           # fixed: sample i is drawn with `setseed seed+i; mc_source` (axtrode/ngspice.py)
  ci_samples: 30
  full_samples: 200
  # hold drift with mismatch (issue 9): the leakage-worst corner and the typical process, both
  # hot; the pixel's junctions leak ~1000x more at 85 C than at 27 C
  drift_corners: [ff_85C_3v6, tt_85C_3v3]
