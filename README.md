# axtrode — SKY130 ISFET pH front-end IP

One SKY130 IP block for a point-of-care pH reader:

- **isfet_pixel** — the capacitive-feedback floating-gate ISFET front-end of Hu & Georgiou
  (`../shared/references/000_dd2b563ac0a15be0.txt`, Fig. 3): a `pfet_g5v0d10v5` ISFET whose gate
  runs to a met5 sense plate, a `cap_mim_m3_1` feedback cap `Cf` from that gate to the output of a
  single-stage OTA, and a low-leakage reset switch closed during `phi1`.
- **classab_buffer** — a rail-to-rail class-AB unity-gain buffer (g5v0d10v5, 3.3 V) driving the
  column line and a pad.
- **isfet_frontend** — both, laid out whole, the buffer input behind an always-on isolation pfet
  (the first buffer's input conductance was negative near 30 kHz and, unisolated, the two sustained
  a limit cycle; the re-sized buffer no longer does, the pfet stays as margin:
  `axtrode/sizing/frontend.py`, `axtrode/faultlib/frontend_faults.py`). Sign-off per cell:
  `docs/signoff.md`.
- **isfet_refpixel** — the pixel whose plate faces a reference chamber (buffered solution): the
  pixel's circuit and generator under its own name, signed off as its own cell (docs/diff.md).
- **isfet_diff** — the differential read-out: sensing pixel and reference pixel, each through
  its own classab_buffer to a pad, the difference taken off-chip; it cancels temperature, the
  reference electrode's disturbances and supply ripple common to both paths (docs/diff.md).
- **isfet_column** — 8 pixels sharing a column line through row switches, a static 3-to-8 decoder
  and the buffer, laid out at the pixel pitch (docs/column.md).

## The two commands

```sh
make          # main job: sizing -> netlists -> benches -> layout -> sign-off -> extracted benches -> datasheet -> check
make test     # what CI runs: unit tests, then the CI flow on both views (benches, layout, sign-off,
              # extracted benches), `make check` (fails on any FAIL or unmeasured row), then every planted fault
make characterize   # not in CI: every bench on both views over all 45 corners + 200-sample Monte Carlo
```

`make` runs every measuring step even when one fails, writes `docs/datasheet.md` from whatever was
measured and ends with a one-screen summary (pass/fail per block and view, the worst margin and where,
the failing rows); the full table is in `build/check.txt`.

`make characterize` (`JOBS=n`, default all cores) runs one job per (bench, view, corner): every bench
on both views at each of the 45 corners, plus one job per Monte Carlo corner its spec rows ask for (the
main MC corner, the offset row's five `*_mm` mismatch corners, the two hold-drift corners) at 200
samples -- 1640 jobs today (`python -m axtrode.characterize --list`) -- in parallel, prints a progress line per finished
job (done/total, elapsed, estimate to go), writes `build/characterize/` (results, summary, `check.txt`,
`timing.json`) and regenerates the datasheet. Every ngspice run of every command goes through a
content-addressed cache (`axtrode/simcache.py`, `build/cache/sim/`): the key is the deck text plus the
contents of every project file it includes (rendered and extracted netlists, probe copies) plus the
model library's and ngspice's path, size and mtime; the entry holds the output and every waveform the
run wrote. So an interrupted characterization resumes with only the decks that never finished, a changed
netlist reruns exactly the decks that include it, and a second `make` or `make characterize` with nothing
changed simulates nothing (layout and sign-off still rerun: they are minutes, not hours).
`AXTRODE_SIMCACHE=0` turns the cache off; `python -m axtrode.characterize --corner ss_ --view extracted`
runs a subset. Do not run `make` and `make characterize` at once in one worktree (they share `build/sim/`).

`docs/datasheet.md` (one section per block of `spec/spec.yaml`) shows every spec row with min / typ / max
on both views and the corner that set them, the Monte Carlo rows (statistic, N, mean, σ, 3σ, yield, the
95 % chi-square interval of σ at N and whether the CI verdict agrees with the 200-sample one), the
sign-off table, the comparison with the paper's Table V and plots drawn from the benches' waveforms
(`build/sim/` -> `build/datasheet/img/` -> `docs/img/ds_*.png`). Figures a user wants beside the spec
(buffer PSRR, slew, noise, input range; the pixel's noise spectrum, 1 % THD range, hold at 27/65/85 °C)
come from the datasheet-only benches of `axtrode/benchlib/info.py`, whose records go to `build/info/`:
no limit, not held by `make check`, skipped by `make test` (`AXTRODE_INFO=0`).

`make MODE=full` (or `make full`) runs the datasheet sweep: 5 process corners x 3 temperatures x 3
supplies and >= 200 Monte Carlo samples. The default (`MODE=ci`) holds every figure at the four CI
corners of `spec/corners.yaml` and a short fixed-seed Monte Carlo. CI (`.ci/run`) runs `make test`:
`pytest -m "not pipeline"` (unit tests; the tests that need a whole flow run are marked `pipeline` and
run by `make pytest-all`) and the schematic benches, with `make layout` running beside them; then
sign-off and the extracted benches, with `python -m axtrode.faults` (every planted fault) running
beside them on its own copies; then `python -m axtrode.check` (every figure of every row against the
table at the CI corners and the fixed-seed Monte Carlo; any FAIL or unmeasured figure fails). Every
step runs even when an earlier one failed; the faults' log is printed last. It prints
`make test: PASSED` or `FAILED` and exits accordingly.

Both commands first build a virtualenv in `.venv` (numpy, PyYAML, klayout, matplotlib, pytest from
PyPI) and then check the machine: they stop with a message naming what is missing among
`ngspice`, `magic`, `netgen`, `klayout` and `$PDK_ROOT/sky130A`.

Other targets: `make sizing` (hand analysis -> `spec/sizing.yaml`, `docs/sizing.md`), `make benches`,
`make layout`, `make signoff`, `make pex-benches`, `make check` (every figure against the table; exits
non-zero on any FAIL or missing measurement; writes `build/summary.json`), `make faults` (plants every
fault and shows its check catches it; writes `build/faults.json`), `make datasheet`.

## What the flow costs (wall time on this machine)

Measured on 2026-12-16 on this 8-core machine while it was shared with six other sessions (load average
20-25): every command pinned to 2 cores (`taskset -c 6,7`), so the figures are an upper bound for a
2-core CI runner of the same speed. `time` gives the CPU time beside the wall time.

| command | wall | CPU (user + sys) | what it covered |
|---|---|---|---|
| `make` (empty `build/`, empty cache) | 81 min 36 s | 84 min 40 s | sizing 3 min, schematic benches 47 min (buffer offset MC 19 min of it), layout + sign-off ~17 min, extracted benches 15 min (only the pixel's: the buffer's layout had 44 Magic DRC errors on this base, so no buffer / front-end PEX netlist was published and those benches stopped at once), datasheet |
| `make` again, nothing changed | schematic benches 8 min 30 s, extracted 4 min 20 s | | every deck from the cache except those that changed or fail (a failed run is never cached: the extracted pixel hold, 3.5 min, reruns each time) |
| `pytest -m "not pipeline"` (warm cache) | 4 min 45 s | 4 min 15 s | 146 tests |
| `python -m axtrode.faults` | 16 min 15 s | 15 min 30 s | 28 planted faults |
| `make test` (not run as one command: the sum of its measured parts) | ~100 min | ~105 min | pytest + the `make` above without its datasheet (the datasheet-only benches had not yet been added when its schematic benches ran; 2.6 min of them on the extracted view) + check + faults |
| `make characterize` | **estimate 1.5-3 h on 8 free cores (6-11 h on 2)** | 12-22 CPU-h | 1640 jobs; see below |

The column (issue 11, branch `column`) adds to `make test`, measured on this shared machine: `make
layout` +7.3 min (one process), sign-off +1.7 min, its extracted benches 4.2 min wall (4 corners, 2
at a time), its layout fault 23 s; it also makes `make characterize` run the column benches on the
extracted view (docs/column.md).

`make characterize` has not been run in full yet: the estimate is built from the per-deck wall times the
content-addressed cache stored (`sim_s` in `build/cache/sim/*/*/result.json`) during the `make` above.
One corner of every bench on one view took ~1400 deck-s there (pixel ~340, buffer ~300, front-end
~570, buffer-user ~200); the CI Monte Carlo (30 samples) ~2460 deck-s a view, four fifths of it the
buffer offset's five mismatch corners, and 200 samples cost 200/30 times that. Deck-seconds convert to
CPU-seconds by a factor measured twice: 0.5 on the loaded machine (the `make` used 85 CPU-min for 173
deck-min: 4 decks shared 2 cores) and 0.27 with the load lower (a 10-job subset,
`python -m axtrode.characterize --jobs 2 --corner sf_27C_3v0 --only quiescent --only info_buffer --only pixel_gain`:
59.5 s wall, 105 s CPU; its decks ran 3-5x faster than the same benches' CI decks in the `make`). So:
45 corners x 2 views x 1400 deck-s + 2 views x 2460 x 200/30 deck-s = 159,000 deck-s = 12-22 CPU-h.
The extracted view is taken as costly as the schematic one (the pixel's extracted decks ran ~15 %
slower; the buffer's were not available). 1640 independent jobs keep every core busy, so the wall time
is ~CPU / cores; the longest single job (a buffer offset corner at 200 samples, split over 2 MC
workers) is 10-25 min, far below the total.
The 200/30 scaling of the Monte Carlo was checked on three 200-sample jobs (`--view schematic --corner
mc_tt_27C_3v3 --only pixel_gain --only pixel_reset_track --only pixel_quiescent`, 7 min 52 s on 2
workers): 76 s, 396 s and 422 s against 107 s, 460 s and 427 s predicted from their 30-sample decks.
**TODO (lead): replace this estimate with the measured full run: `build/characterize/timing.json` holds
the wall time, the core count and every job's time.**

CI budget, measured on the whole tree (2026-12-16, `bash .ci/run` on a fresh clone with `../shared`
beside it, this 8-core machine otherwise idle): **62 min wall** (16:51-17:53); the tree with the
front-end pH lead-in slot, pinned to 6 cores while other work ran on the other two: `make test: PASSED`,
502 of 502 figures, 33 of 33 faults, **64 min** (3849 s). Unit tests 5 min;
schematic benches 8 min (every bench 6-56 s); `make layout` 6 min beside them (one process, every
block); sign-off of 16 cells 4 min; extracted benches 44 min, of which three decks dominate:
`buffer_offset` (five mismatch corners x 60 samples, 10 min beside the planted faults),
`frontend_gain` (6.6 min) and `frontend_ph_step` (11 min; 15.7 min with the lead-in slot) -- the
extracted front-end at ff -40 C, whose DC operating point fails gmin and source stepping and falls
back to a transient op that takes ~10 min alone; the planted faults (33) ran beside sign-off and
the extracted benches, 20 min. The same command pinned to 2 cores (`taskset -c 0,1`) had, after 41
min, finished the unit tests (9.5 min) and the schematic benches up to `frontend_gain` (29 min;
`diff_ac` alone 11 min): the brief's 60 min on 2 cores is **not met** (an estimate from those parts:
2.5-3.5x the 8-core wall). The next savings, largest first: a converging DC operating point for the
extracted front-end (a `.nodeset` of all 132 nodes from the plain-R extraction's op, which
converges in 6 s: tried by hand on the ff -40 C pH deck, the branch-form op then converged by dynamic
gmin stepping and an 8.5 ms transient took 22 s instead of ~10 min, first baseline on the reset level;
not yet in the benches), the buffer offset's extracted Monte Carlo (one op per sample: fewer,
larger decks), and the faults that re-run whole benches (the buffer's loop gain + steps at six
corners for two netlists).

Scaling with cores: `make` and `make test` run the benches corner-parallel (the four CI corners: up to
4 processes per bench, Monte Carlo split over 2 workers) and the layout and sign-off mostly serially, so
they use up to ~4 cores and gain little beyond; the CPU time above divided by the cores, plus the ~10 min
of layout and sign-off (8-core figure), is the floor. `make characterize` scales with the cores (`JOBS=n`).

## Where things are (the flow, left to right)

| folder | what |
|---|---|
| `spec/` | `spec.yaml` — the specification table (brief's figure beside our limit, conditions, bench, views, corners, revision); `corners.yaml` — the corner set and Monte Carlo seed; `sizing.yaml` — sizes written by the sizing script, read by the netlists |
| `axtrode/sizing/` | hand analysis from the paper's equations (`equations.py`, cited by number) and the kit's own parameters (`axtrode/pdk.py`) |
| `netlist/` | SPICE templates of the blocks (`${section.key}` = a size from `spec/sizing.yaml`); `netlist/kit/` the kit cells' LVS references, written by hand |
| `axtrode/benchlib/`, `bench/` | ngspice benches; each writes records under `build/results/` |
| `axtrode/layout/` | klayout.db generators, common-centroid placer, router |
| `axtrode/signoff/` | Magic DRC, KLayout DRC (`sky130A_mr.drc` and the kit's pin-label and zero-area decks), extraction (C everywhere, `extresist` R on each block's named nets), netgen LVS, antenna, guard-ring check; a block's PEX netlist is published only when every count is zero; `report.py` writes `docs/signoff.md` |
| `axtrode/check.py`, `axtrode/datasheet.py` | the results contract: `make check`, `docs/datasheet.md` |
| `axtrode/faultlib/` | planted faults, each with the check that must catch it |
| `tests/` | pytest; `tests/cases/` inputs we wrote, `tests/fixtures/` inputs from elsewhere |
| `docs/` | sizing, spec table, block reports, datasheets |

Everything generated (GDS, waveforms, extraction, logs, results) goes to `build/` and is never committed.

## Results contract

Benches and sign-off write lists of records `{block, parameter, view, corner, value, unit}` to
`build/results/*.json`. `make check` joins them with `spec/spec.yaml` and prints, per row, view and
corner: measured value, limit, the brief's figure, margin, PASS/FAIL; a measurement that could not be
made (non-convergence, missing `.meas`, tool error) is a FAIL, never a skip. `build/summary.json` holds
the same as records with keys `block, parameter, view, corner, value, unit, limit_min, limit_max, brief, pass`.

## What CI proves and what `make check` proves

`make test` (CI) asserts that the unit tests pass (equations, spec loader, sizing file = hand
analysis, layout kit, sign-off gate, Monte Carlo reproducibility), then runs the short form of every
bench on the schematic view, the layout and sign-off of every block, the extracted benches on every
block whose sign-off counts are all zero, and `make check`: every figure of every row of
`spec/spec.yaml` against its limit at the CI corners (typical, the extremes, and the sf/fs sections
where a row names them) and the fixed-seed Monte Carlo. Any FAIL or unmeasured figure fails CI. The
planted faults (`make faults`) run after it and each must be caught.

## Tools and packages

ngspice 45, Magic 8.3, netgen 1.5, KLayout 0.30 and sky130A at `$PDK_ROOT` as installed on the
machine; Python 3.10+. The `klayout` Python module comes from PyPI's `klayout` package.
