# axtrode — SKY130 ISFET pH front-end IP

One SKY130 IP block for a point-of-care pH reader:

- **isfet_pixel** — the capacitive-feedback floating-gate ISFET front-end of Hu & Georgiou
  (*A robust ISFET pH-measuring front-end for chemical reaction monitoring*, Fig. 3): a `pfet_g5v0d10v5` ISFET whose gate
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
make          # main job: sizing -> netlists -> benches -> layout -> sign-off -> extracted benches -> datasheet -> check -> unmet list
make test     # what CI runs: unit tests, then the CI flow on both views (benches, layout, sign-off,
              # extracted benches), `make check` (every figure against the table), every planted fault,
              # and last the unmet list (fails on any failure spec/unmet.yaml does not record)
make unmet    # the unmet list again, from the last results
make characterize   # not in CI: every bench on both views over all 45 corners + 200-sample Monte Carlo
make release VERSION=v1.0   # tags only while the unmet list holds nothing but rows out of reach
```

`make` runs every measuring step even when one fails, writes `docs/datasheet.md` from whatever was
measured and ends with a one-screen summary (pass/fail per block and view, the worst margin and where,
the failing rows) and, last, the unmet list; the full table is in `build/check.txt`.

## The unmet list: what the brief asks that is not met

One list, printed by `make unmet` and as the last screen of `make test` and `make`
(`axtrode/unmet.py`; written to `build/unmet.json`). It holds:

- every figure that fails or was not measured (`spec/spec.yaml` against `build/results/`), one line
  each: block, parameter, view, corner, the figure, our limit, the status and the brief's figure
  (and the best figure recorded);
- every demand of the brief with no implementation or whose implementation fails. `spec/brief.yaml`
  is the brief as data: the eight table rows, the benches, the brief's planted faults, CI's planted
  layout faults in every laid-out block, the cells, the CI corners and the fixed-seed Monte Carlo,
  each naming the spec rows, benches, faults or cells that implement it (`implemented_by: []`: not
  built). `tests/test_unmet.py` fails when a named implementation does not exist;
- every row recorded out of reach.

It is empty only when everything is met. `spec/unmet.yaml` is the project's record of each row not
yet met, with its best figure so far (value, view, corner) and a status:

- `open`: work is pending; the issue that takes it is named (`issue:`);
- `out_of_reach`: the analysis (`analysis:`) and three recorded attempts (`attempts:`, each what was
  tried and what it gave) show the row cannot be met by this design; it stays on the list with its
  best figure.

CI (`make test`) fails on any failure the record does not hold (a new FAIL, an unmeasured figure, an
unbuilt demand, a brief fault not caught) and on a stale record (a recorded row that now passes
everywhere). `make release VERSION=vX.Y` (`axtrode/release.py`) tags a version only while the list
from the last `make test` holds nothing but `out_of_reach` rows, the list is newer than the spec, the
record and the results, and the work tree is clean; otherwise it refuses and says why.

`make characterize` (`JOBS=n`, default all cores) runs one job per (bench, view, corner): every bench
on both views at each of the 45 corners, plus one job per Monte Carlo corner its spec rows ask for (the
main MC corner, the offset row's five `*_mm` mismatch corners, the two hold-drift corners) at 200
samples -- 2188 jobs today, 1094 a view (`python -m axtrode.characterize --list`) -- in parallel, prints a progress line per finished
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
corners of `spec/corners.yaml` and a short fixed-seed Monte Carlo. A row with `ci_views` is held in
CI at those views only and at all of its `views` in the full run: today the column's hold Monte
Carlo (`unselected_drift_mc`, issue 30), schematic in CI, both views in `make characterize`. CI (`.ci/run`) runs `make test`:
`pytest -m "not pipeline"` (unit tests; the tests that need a whole flow run are marked `pipeline` and
run by `make pytest-all`) and the schematic benches, with `make layout` running beside them; then
sign-off and the extracted benches, with `python -m axtrode.faults` (every planted fault) running
beside them on its own copies; then `python -m axtrode.check` (every figure of every row against the
table at the CI corners and the fixed-seed Monte Carlo); the faults' log; and last the unmet list
(`python -m axtrode.unmet --gate --require-faults`: any FAIL or unmeasured figure, unbuilt demand or
uncaught brief fault that `spec/unmet.yaml` does not record fails, and so does a stale record). Every
step runs even when an earlier one failed. It prints `make test: PASSED` or `FAILED` and exits
accordingly.

Both commands first build a virtualenv in `.venv` (numpy, PyYAML, klayout, matplotlib, pytest from
PyPI) and then check the machine: they stop with a message naming what is missing among
`ngspice`, `magic`, `netgen`, `klayout` and `$PDK_ROOT/sky130A`.

Other targets: `make sizing` (hand analysis -> `spec/sizing.yaml`, `docs/sizing.md`), `make benches`,
`make layout`, `make signoff`, `make pex-benches`, `make check` (every figure against the table; exits
non-zero on any FAIL or missing measurement; writes `build/summary.json`), `make faults` (plants every
fault and shows its check catches it; writes `build/faults.json`), `make datasheet`.

## What the flow costs (wall time on this machine)

Measured on 2026-12-16 and 2026-12-17 on this 8-core machine (other work running on the cores a command was not
pinned to). `make test` prints the wall time of each phase (`[make test +MM:SS] ...`) and every
planted fault its own (`[N s]`).

| command | cores | wall | what it covered |
|---|---|---|---|
| `bash .ci/run` on a fresh clone after issue 18 (the buffer's offset and loop rows at seven input levels, the new gain_margin_min_load row, the output nfet faults; tree 1419394, 2026-12-18) | 2 (`taskset -c 0,1`; a 6-core `make` and then a buffer-offset `make characterize` beside it) | **55.5 min** (+1 min venv) | unit tests 7.0 min (layout beside); schematic benches 15.0 min (column_hold_mc 186 s, buffer_offset 143 s); sign-off 3.6 min; extracted benches 29.9 min (buffer_offset 560 s, column_hold 245 s, column_scan 181 s, buffer_loopgain 130 s) with the planted faults beside: `make test: PASSED`, 549 figures (543 pass, 6 fail, every fail recorded), 38 of 38 faults caught, 21 lines on the unmet list (15 open, 6 out of reach) |
| `bash .ci/run` on a fresh clone after issue 30 (the column's clock shields, the leak law in every hold bench, the column's hold Monte Carlo; tree f8be001, 2026-12-17) | 2 (`taskset -c 2,3`; the other six cores idle) | **74.0 min** (+1 min venv) | unit tests 7.7 min (layout beside); schematic benches 21.5 min (column_hold_mc 313 s, new; column_hold 172 s); sign-off 5.2 min; extracted benches 39.6 min (column_hold 520 s, column_scan 348 s, buffer_offset 276 s) with the planted faults beside: `make test: PASSED`, 517 figures (509 pass, 8 fail, every fail recorded), 36 of 36 faults caught, 24 lines on the unmet list (18 open, 6 out of reach). The same form at 183298a took 70.9 min on cores 0,1 beside a 6-core `make`. Over the brief's 60 min on this machine (the landed issue-17 tree took 80.6 min here and 57.5 min on CI's): issue 29 |
| `bash .ci/run` on a fresh clone after issue 17 (the guard buffer; tree c9be84a) | 2 (`taskset -c 0,1`; a 4-core work-tree run of layout, sign-off and both views' benches beside it for its first 50 min) | **80.6 min** (+1 min venv) | unit tests 9.3 min (layout beside); schematic benches 19.3 min; sign-off 6.0 min; extracted benches 45.5 min (column_hold 542 s, column_scan 405 s, buffer_offset 367 s); 36 of 36 planted faults caught: `make test: PASSED`, 514 figures (507 pass, 7 fail, every fail recorded), 23 lines on the unmet list (18 open, 5 out of reach). Over the brief's 60 min on 2 cores: issue 29 |
| `bash .ci/run` on a fresh clone after issue 16 (30 s holds, the staircase Monte Carlo, the offset at each section's worst supply, the column hold, the unmet list) | 2 (`taskset -c 0,1`; a `make characterize` subset on the other six for the first 20 min) | **41.6 min** (+1 min venv) | unit tests 5.9 min; schematic benches 9.8 min (column_hold 78 s, buffer_offset 73 s); sign-off 3.7 min; extracted benches 22.2 min (column_hold 272 s, column_scan 196 s, buffer_offset 158 s, pixel_leakage 89 s, diff_drift 77 s, pixel_ph_step 55 s); 36 planted faults beside: `make test: PASSED`, 514 figures (497 pass, 17 fail, every fail recorded in `spec/unmet.yaml`), 35 lines on the unmet list, all open |
| the same | 4 (`taskset -c 0-3`, beside another CI run on 4-7) | 32.1 min | |
| `make` on a fresh clone after issue 16 | 4 (`taskset -c 4-7`) | ~37 min | exit 0: the unmet list's 35 open lines, and the 14 fault demands "not run here" (`make` plants no faults) |
| `bash .ci/run` (= `make test`) on a fresh clone, empty `build/` and cache | 2 (`taskset -c 0,1`) | **32 min** (other cores lightly used); **46 min** while `make characterize` ran on five of the other six (+1 min venv); the final tree **36.9 min** beside a `make` on two other cores: 508 of 508 figures, 34 of 34 faults | unit tests 7.4 min (layout beside, done by then); schematic benches 8.8 min; sign-off of 16 cells 5.2 min; extracted benches 24.6 min; `check`; the 33 planted faults beside sign-off and the extracted benches, 25 min: `make test: PASSED`, 502 of 502 figures, 33 of 33 faults |
| the same, before this session's changes | 6 | 64 min | (the 2-core run had not finished the schematic benches after 41 min) |
| `make` (the main job) on a fresh clone, empty `build/` and cache | 2 (`taskset -c 2,3`) | **27.6 min** (45.6 CPU-min); the final tree **34.4 min** (56.4 CPU-min) beside a CI run | sizing, both views' benches with the datasheet-only ones, layout, sign-off, datasheet, `check`: 502 of 502 figures, exit 0; the final tree 508 of 508 (the pixel's staircase rows also at fs 85 C), exit 0 |
| `make characterize`, extracted view | 5 (`--jobs 5`) | **53.5 min** | 1094 jobs, 960 decks; 266 job-min in all; longest job `diff_tc` Monte Carlo (200 pairs, 7 temperatures) 18.3 min |
| `make characterize`, schematic view (extracted cached) | 4 (`--jobs 4`) | **27.7 min** | 1094 jobs, 969 decks; 105 job-min; longest `diff_ac` Monte Carlo 4.8 min |
| `make characterize` again, nothing changed | 6 | **1.9 min** | 2188 jobs, every deck from the cache (2 decks re-run: a fixed bench) |

What made the 2-core run fit (each measured on its own):
- ngspice 45 is built with OpenMP and starts two threads per run whatever `OMP_NUM_THREADS` says; the
  second only spins. A deck took the same wall time on one thread (the extracted front-end tone at tt:
  50.7 s on two, 48.6 s on one) at half the CPU. `set num_threads=1` in every deck's `.spiceinit`
  (`axtrode/ngspice.py` `SPICEINIT`) gives the second core to the next deck.
- The extracted front-end benches: `fg` alone in branch form (docs/layout_blocks.md, "Front-end
  benches"): 25-40 s a deck instead of 1-12 min; `frontend_gain` + `frontend_ph_step` extracted 41 s
  on 2 cores, 1169 s on 6 before.
- The buffer offset's `.nodeset` now keeps Magic's net names (`x0.a_<x>_<y>#`): an extracted sample
  solves without gmin stepping, 2.5 s instead of 8 s (`buffer_offset` extracted, 5 corners x 60
  samples: 334 s on 2 cores, 943 s on 6 before).
- Worker pools are sized from the cores the process may use (`os.sched_getaffinity`), so a pinned run
  or a cgroup-limited runner is never oversubscribed.

Where the 2-core time goes now: the extracted benches (column scan 5.5 min, buffer offset 5.6 min,
buffer step 3.2 min, the rest under 1.6 min each), beside the planted faults (the buffer's two
output-pfet faults 5.1 and 3.7 min: loop gain and steps at six corners on the real and the faulted
netlist; the layout faults on the front-end ~1 min each).

`make characterize` in full, before issue 16: 2188 jobs, 371 job-min (6.2 CPU-h) on this machine's cores;
all 4266 figures of the 45-corner set and the 200-sample Monte Carlo passed, three rows hiding their miss
(the 5 s hold fit, the staircase without mismatch, the offset at 3.3 V only). On 8 free cores that was
~50 min; on a 2-core runner ~3 h. The wall times per job are in `build/characterize/timing.json`.
After issue 16 the job list is 2300 (`column_hold` at 45 corners x 2 views, ~40 s / ~100 s a job; the
offset at 15 mismatch corners; 30 s holds in every drift job): not run in full since. The restored
rows' Monte Carlo jobs alone (`--only pixel_leakage --only diff_drift --only pixel_ph_step --corner mc_`,
10 jobs at 200 samples) took 5 min on 6 cores, some decks taken from the cache of an interrupted full run; their figures are in docs/pixel.md and docs/diff.md.
So `docs/datasheet.md` is now the CI corners' (its "Corner coverage" line says so).

Scaling with cores: the benches run their corners in parallel (four CI corners, Monte Carlo split over
two workers) and the layout and sign-off mostly one cell at a time, so `make` and `make test` gain
little beyond ~4 cores. `make characterize` runs one job per (bench, view, corner) over `JOBS` workers
and scales with the cores until its longest job (a 200-sample Monte Carlo corner) is the tail.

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
where a row names them) and the fixed-seed Monte Carlo. Any FAIL or unmeasured figure fails CI unless
`spec/unmet.yaml` records its row (then it is on the unmet list, which CI prints last). The planted
faults (`make faults`) run beside it and each must be caught.

## Tools and packages

ngspice 45, Magic 8.3, netgen 1.5, KLayout 0.30 and sky130A at `$PDK_ROOT` as installed on the
machine; Python 3.10+. The `klayout` Python module comes from PyPI's `klayout` package.
