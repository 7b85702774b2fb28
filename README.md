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

**Using the pixel: the reset (issue 43).** Hold `phi1` high for **3 ms after power-up and 3 ms
between measurements** (spec/spec.yaml `pixel_reset`, the one place; the datasheet's pixel section
states it from there). The output settles within the 100 us reset window (`reset_settling_time`),
but the Cs multiplier's node needs the longer reset: after 100 us the next hold drifts past 1 mV/s
(rows `powerup_drift_mc`, `reset_after_hold_drift_mc`, recorded open), after 3 ms it drifts as any
hold does (`*_datasheet_reset` rows). The hold's end point, the drift a hold tends to once its
offset storage has relaxed (`hold_endpoint_drift_mc`), is 1.0-1.1 mV/s against 1: recorded open,
with the attempts, in docs/pixel.md (issue 43).

## The two commands

```sh
make          # main job: sizing -> netlists -> benches -> layout -> sign-off -> extracted benches -> datasheet -> check -> unmet list
make test     # what CI runs: unit tests, the CI flow on both views (benches, layout, sign-off,
              # extracted benches) and every planted fault, then `make check` (every figure against
              # the table), and last the unmet list (fails on any failure spec/unmet.yaml does not record)
make unmet    # the unmet list again, from the last results
make characterize   # not in CI: every bench on both views over all 45 corners + 200-sample Monte Carlo
make release VERSION=v1.0   # tags only while the unmet list holds nothing but rows out of reach
python -m axtrode.compare OLD/summary.json NEW/summary.json   # two runs' figures agree? (1 % of each margin)
python -m axtrode.budget build/ci.log --run "..."            # docs/ci_budget.md: where a CI run's time went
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
- every row recorded out of reach;
- every row whose **full form is not held on this design** (issue 42): CI holds each row in its
  short form (the four CI corners, 30 Monte Carlo samples, and where the row says so a shorter `ci`
  form, `ci_views` or no CI at all); `make characterize` holds its full form (45 corners, 200
  samples, both views) and writes it to the committed record `spec/characterization.yaml`
  (`axtrode/fullform.py`): per row and view each figure by corner with its verdict, the run
  (command, commit, date, wall time, longest jobs) and two digests (`axtrode/digest.py`), the
  design's inputs (netlist templates, kit-cell netlists, sizing, layout code, the full run's corners
  and Monte Carlo, the specification's shared sections) and the row's own full form. A row with no
  entry, an entry of another design or row form, or corners never measured is a line "full form
  not held on this design" (listed, not gated: CI cannot hold the full forms; a release needs the
  list empty of them); a recorded figure that fails is a line "full-form miss", and like any failing
  figure CI fails on it unless `spec/unmet.yaml` records it. Each row's two forms are in
  `docs/spec.md` (`spec.Row.forms`);
- the CI-time demand, judged only on a recorded run of this tree: `spec/ci_runs.yaml` gives each
  run's CI digest (`python -m axtrode.digest ci`: every committed file but the records and prose);
  with no run of the current digest the demand is "not measured on this design" (listed, not gated).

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

`make characterize` holds every row's full form and merges what it measured into the committed
record `spec/characterization.yaml` (above; `--record PATH` another file, `--no-record` none, `--no-mc`
a subset without the Monte Carlo jobs); the unmet list reads that record in CI.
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
Carlo (`unselected_drift_mc`, issue 30), schematic in CI, both views in `make characterize`. A row
with `modes: [full]` is held by the full run only and says so in its conditions: today the pixel's
10-minute hold with mismatch at the LAMP corners of `spec/corners.yaml` (`leakage_drift_mc_10min`,
issue 36), whose 60 s row at 85 °C CI holds; the unmet list does not count it missing in CI. CI (`.ci/run`) runs `make test` and keeps its output in `build/ci.log`. From the start it runs three
streams (README "What the flow costs"): the chain `make layout` -> sign-off -> the extracted benches,
at normal priority; and beside it, at `nice 5`, `pytest -m "not pipeline"` (unit tests; the tests that
need a whole flow run are marked `pipeline` and run by `make pytest-all`; they build under
`build/pytest`) and the schematic benches, then, once the layout is drawn, `python -m axtrode.faults`
(every planted fault, on its own copies). Then `python -m axtrode.check` (every figure of every row
against the table at the CI corners and the fixed-seed Monte Carlo); the unit tests', benches' and
faults' logs; and last the unmet list (`python -m axtrode.unmet --gate --require-faults`: any FAIL or
unmeasured figure, unbuilt demand or uncaught brief fault that `spec/unmet.yaml` does not record
fails, and so does a stale record). Every step runs even when an earlier one failed. It prints
`make test: PASSED` or `FAILED` and exits accordingly.

Both commands first build a virtualenv in `.venv` (numpy, PyYAML, klayout, matplotlib, pytest from
PyPI) and then check the machine: they stop with a message naming what is missing among
`ngspice`, `magic`, `netgen`, `klayout` and `$PDK_ROOT/sky130A`.

Other targets: `make sizing` (hand analysis -> `spec/sizing.yaml`, `docs/sizing.md`), `make benches`,
`make layout`, `make signoff`, `make pex-benches`, `make check` (every figure against the table; exits
non-zero on any FAIL or missing measurement; writes `build/summary.json`), `make faults` (plants every
fault and shows its check catches it; writes `build/faults.json`), `make datasheet`.

## What the flow costs (wall time on this machine)

### CI after issue 43

Issue 43 added the pixel's hold rows (power-up and after-a-hold decks, the end point, the hold
loop, the staircase at five corners) and three planted faults. To keep CI under the brief's 60
minutes it holds some of them in a short form, each written in its row's `ci` (`docs/spec.md`):
the staircase's Monte Carlo at tt and ss (ff, fs and sf at 85 C are `make characterize`'s), the
100 us power-up rows at ff_mm 85 C, and the 3 ms rows at tt_mm 85 C. The full forms of those
conditions, 200 samples, are recorded on this design (`spec/characterization.yaml`,
`python -m axtrode.characterize --only pixel_powerup --only pixel_hold --only pixel_ph_step --corner mc_`).
The recorded run of this tree (`spec/ci_runs.yaml`, CI digest 1923186a1860efa6): a fresh clone
of ac16bcd on cores 0,1, alone (edits of text files beside it): **49.8 min**, `make test: PASSED`, 94.8 CPU-min, 534 figures (517 pass, 17 fail, every fail recorded), 42 of 42 planted faults caught. Issue 42's 45-minute target
is no longer met (the brief's 60 is); `docs/ci_budget.md` shows where the time goes.

### CI within 45 minutes on 2 cores: short forms in CI, full forms recorded (issue 42)

CI's demand is "ends within 60 minutes" on 2 cores (`spec/brief.yaml` `ci_time`; the brief's aim
and issue 42's target 45): **met** by the recorded runs of this tree (`spec/ci_runs.yaml`, CI digest
1d2c3402c06de997): two fresh clones of 6babf5d, `bash .ci/run` with CI=true and an empty HOME, one
on cores 0,1 and one on cores 4,5, **started together and each beside the other** from start to end
(nothing else ran; not measured alone): **42.6 and 42.4 min**, both `make test: PASSED`, 83.3 CPU-min
each (issue 36's design before: 110.7 min, 212.6 CPU-min, 388e0de). Streams of the first
(`docs/ci_budget.md`): layout 6:22, sign-off 11:25, unit tests 24:44, extracted benches 39:37,
schematic benches 41:05, planted faults 42:18. 502 figures, 500 pass, the 2 recorded fails; 501 agree
between the two runs (the 1: the extracted column crosstalk at ss_85C_3v0, 0.283 / 0.291 mV, each
clone's extraction in its own order); 39 of 39 planted faults caught. The CI-time figure is read only
from a run of the current tree (`python -m axtrode.digest ci`): a commit that changes anything but the
records and prose puts "not measured on this design" on the unmet list until its own run is recorded.

What changed, each measured:

- **The extracted column power-up decks no longer crawl** (`axtrode/benchlib/column.py` `UP_SOLVER`,
  docs/column.md "Power-up decks: the solver, not the circuit"). The cause was the solver, not the
  circuit: under `.spiceinit`'s KLU the extracted column line's sub-ohm wiring straps (39 resistors
  on `col`, down to 0.26 Ohm) made time points after the ramp fail and the step fall to 8-60 ns (~40
  Newton iterations a point against ~6); no node's truncation error limited it and no pixel or buffer
  oscillates (with the straps removed, or under Sparse 1.3, the same nodes are smooth at 1 us steps).
  The power-up deck now runs under Sparse 1.3 on both views; the condition is unchanged (supplies
  0 -> VDD in 100 us, phi1 low, both address states). The 8 extracted decks: 1699 -> 149 CPU-s, both
  figures 1 at every corner before and after (each deck re-run by hand on one core, 2026-12-20).
- **No wall-clock limit decides a figure** (section "Counted bounds" below): every analysis stops at
  `spec/sim_bounds.yaml` `max_time_points` and a halt is a tool error; no timer anywhere.
- **Short forms in CI, each named by its row** (`ci:` in `spec/spec.yaml`, the buffer offset's in
  `spec/corners.yaml` `monte_carlo.mismatch_ci`; both forms of every row in `docs/spec.md`), each
  taken only with its full form recorded on this design in `spec/characterization.yaml`, and each at
  the corners where that record puts the row's largest figures: the buffer offset at fs_-40C_3v0 and
  sf_85C_3v0 (of 15, 60 samples; the schematic's and the extracted view's largest), the column hold
  at ss_85C_3v0 (of 45), its Monte Carlo at ff_mm 85 C (of 2, schematic), the column scan's nine rows
  at tt_27C_3v3 and ss_85C_3v0 (of 45: typical, the planted column faults' corner, and slow-hot-low),
  the read-out's drift Monte Carlo at tt_mm 85 C (of 2). A planted fault still runs where its check
  fails (`tests/test_ci_forms.py`: the column faults' corner stays in the scan's and power-up's CI
  forms, the buffer faults run their benches' CI forms; 39 of 39 caught in the runs below).
- **The planted faults reuse the sign-off's clean counts** of the same GDS and schematic (digests in
  the sign-off records) instead of running Magic, KLayout and netgen on the clean block again, and the
  buffer output-device faults run first the corner they were measured to fail at: ~200 CPU-s.
- **A cache hit replaces each file of a deck's folder whole** (`axtrode/simcache.py`): a trial run
  read the real netlist's figure of `pixel_offset_cancel_off` failing (NOT CAUGHT) while another
  stream's cache hit rewrote the same waveform file it was reading; re-run alone it was caught.
- **The column hold's reltol 5e-5 re-checked on this design** (docs/column.md, `python -m
  axtrode.benchlib.column_reltol`): every figure within 0.3 % of its margin of the 1e-5 one; at 1e-5
  the extracted deck stops at an address edge at 3 of the 4 CI corners, so 5e-5 stays.

The full forms recorded (`spec/characterization.yaml`, `make characterize` subsets on this design,
2026-12-20, on the cores beside other work; design digest 1710512e45d8e79c):

| run | what | wall | longest jobs |
|---|---|---|---|
| `--jobs 2 --only buffer_offset --corner mc_` (59f195c) | offset at its 15 mismatch corners x 200 samples, both views | 92.7 min on 2 cores | extracted mc_tt_-40C_3v3 8.7 min, mc_fs_-40C_3v3 8.3, mc_sf_85C_3v6 8.2 |
| `--jobs 7 --only column_scan` (d706e81) | the scan's 9 rows at 45 corners, both views | 11.3 min on 7 cores | extracted sf_27C_3v3 1.7 min, ff_-40C_3v6 1.6 |
| `--jobs 1 --only diff_drift --corner mc_` (054dbdc) | the read-out's drift at 2 corners x 200 pairs, both views | 39.9 min on 1 core | extracted mc_ff_85C_3v6 14.0 min, mc_tt_85C_3v3 13.6 |
| column hold and its Monte Carlo (606317d, d706e81) | 45 corners both views; 2 corners x 200 samples both views | ~2.4 h on 3-5 cores | the Monte Carlo's extracted corners, 25 columns each |

The column hold and its Monte Carlo ran first as one invocation (`--jobs 3 --only column_hold`, from
~12:10 on cores 2-4), were stopped and run again split in two (`--only column_hold_mc --corner mc_`,
`--only column_hold --no-mc`): the records' wall times of those (24.7, 0.9 and 0.0 min) are of the
last invocations, which took the earlier one's finished decks from the cache. The extracted hold deck
at ss_27C_3v3 had run 37 min (the others 1-4 min) when the record was written; it was stopped and is
not in the record ("full form not held": 1 of 45 corners). What the record found: every figure of the
buffer offset (largest 1.680 mV, limit 2), the scan (45 corners) and the read-out drift (largest 0.306
mV/s, limit 1) passes; the column hold cannot be simulated at fs -40 C (both views), ff, sf and ss -40
C 3.3 V (extracted), and its extracted Monte Carlo stops at an address edge in one column of each
corner: recorded open in `spec/unmet.yaml`, no issue takes them yet. The other 48 rows' full forms are
not held on this design (the unmet list says so, one line a row): a whole `make characterize` is 2443
jobs, many CPU-hours, and did not fit this session.

### How CI was built to fit before (issue 35)

CI's demand is "ends within 60 minutes" (`spec/brief.yaml` `ci_time`): it was **not met** by the
recorded run of issue 36's design, 388e0de on 2 cores (alone for its first 72 min), 110.7 min (issue 36's design; 3c251b5 before issue 36
50.4 min, 1fa376a 49.7 min, ac4c319 59.7 min, all alone), so the unmet list printed it as open
(issue 42 took it: above). Against 1fa376a's run the buffer's benches,
which issue 36 did not touch, took 0.8-1.5x their wall (buffer_offset 630 / 778 s against 626 / 543 s,
buffer_loopgain 121 / 209 s against 144 / 136 s, schematic / extracted) but the layout stream took
7.4 min against 5.4, and the benches that hold the new pixel took far longer: the extracted column's
power-up decks 2757 s of bench wall against 946 s in the cut-off try's run of the same design
(whose commit did not land), where the selected pixel's output slews to its rail with the
multiplier's nA currents inside; the column's schematic scan 671 s against 425 s. Issue 36 also
holds the pixel's Monte Carlo 60 s instead of 30 s (both hold rows from one deck), the loop decks
at three Cp, and one planted fault more. Relaxing the power-up deck's trtol to 20 or taking trap
integration cut one such deck by ~30 % in a trial of the cut-off try, not taken. Issue 35 asks for 40 min on 2 cores with every figure's condition kept
(benches, views, corners, Monte Carlo samples, seeds, hold lengths, windows): **not reached**
(below). What was changed, and what each was measured to do:

- **The decks load the kit's two 5 V fets only** (issue 35, `axtrode/paths.py` `fet_models_text`,
  `build/kit/models_fet_axtrode.spice`): the kit's `continuous/models_fet.spice` with only its
  `sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5` subcircuits (every line outside
  a subcircuit kept), the other 20 fets (1.8 V, 20 V, ESD, ...) left out. A one-fet op loads in
  0.31 s CPU instead of 1.05 s; the mismatch draws are made inside each fet's own subcircuit when
  it is instantiated, so the samples are the same (a 3-sample extracted offset deck printed the
  same 21 digits; `tests/test_models.py` compares both fets over two draws and the MIM cap with the
  kit's own library, and a 1.8 V fet fails to parse). In the CI run of 1fa376a the flow's and
  faults' ngspice CPU fell from 89.7 to 71.2 CPU-min (every deck, `docs/ci_budget.md`), more than the
  load times alone (~0.75 s x ~340 decks): the column's hold decks, which load once, took ~20 %
  less CPU as well (the smaller model set in the shared 8 MB L3 is the likely reason; not isolated).
- **A buffer fault stops at its first failing corner batch** (`faultlib/buffer_faults.figure_check`,
  `stop`): the faulted netlist's corners run in batches of the bench's workers, in the spec's
  order, and none after the first batch with a failure; the real netlist still runs every corner.
  The verdict is the same (one failure catches the fault); `tests/test_buffer_benches.py` plants
  one failing corner at the start, middle and end.
- **One clean LVS a block in the faults**: the clean block's LVS is run once and read by both LVS
  verdicts (net faults and the mis-size's property check), where it ran twice.
- **The decks load the kit's continuous models only** (`axtrode/paths.py` `model_lib`,
  `build/kit/sky130_continuous.lib.spice`): every section of the kit's `combined/sky130.lib.spice`
  with its `.param` lines and its `continuous/` model files by path, without the legacy discrete
  models (RF fets, vpp caps, SONOS, SRAM) that no axtrode netlist instantiates. A one-device deck
  loads in 0.10 s instead of 6.03 s; a buffer quiescent deck takes 3-4.5 s instead of 7.1 s; a Monte
  Carlo sample's `mc_source` re-reads the library, so a 3-sample offset deck (schematic, ff_mm
  -40 C) takes 5.2 s instead of 14.5 s. An extracted offset sample now costs ~0.9 s of re-source and
  1.3-1.6 s of operating point. Checked: the 67 schematic decks of a CI run (d5d1521) re-run on the
  derived library gave the same printed values and byte-identical waveform files; the 549 figures
  of a whole CI run agree with the previous tree's (`python -m axtrode.compare`, below);
  `tests/test_models.py` holds it (both fets over two Monte Carlo draws and the MIM cap, identical
  digits at ff_mm 85 C and ss_mm -40 C; a legacy device fails to parse).
- **Streams** (`make test`): the layout -> sign-off -> extracted benches chain at normal priority,
  the unit tests, the schematic benches and the planted faults beside it at `nice 5`, so no core
  waits while the unit tests run one test at a time.
- **No deck runs twice**: the simulation cache holds a lock on a deck's folder and on its key for
  the whole run, so a deck that another process is running with the same text is waited for and
  read (the faults' real-netlist decks read the benches').
- **Faults simulated where their check measures**: the buffer's output-pfet faults run the step
  bench only (the loop rows were measured to pass on both widths; only `peak_source_current`
  fails), and every real-netlist check goes through the bench's own decks.
- **The router's A\*** on integer nodes (same tie order, same paths: the buffer's GDS compares
  equal with KLayout's LayoutDiff): the buffer's layout 3 min 23 s -> 2 min 23 s on one idle core.
- **Benches in parallel on more cores**: `python -m axtrode.bench --jobs N` (default half the cores)
  runs N benches at a time, each in its own process; on 2 cores one at a time, as before.
- **KLU for every deck** (`option klu` in every deck's `.spiceinit`, `axtrode/ngspice.py`): the
  same decks re-run both ways (one core each, 2026-12-18): the extracted transients took 0.57-0.75x
  the CPU time (column scan 105 -> 71 s, pixel staircase Monte Carlo 92 -> 52 s, pixel leakage Monte
  Carlo 79 -> 46 s, read-out drift 79 -> 46 s, buffer loop gain 32 -> 23 s), the schematic ones
  0.87-0.97x; printed values agreed within 1.2e-4 relative and waveforms within 1.3e-4 V (12 decks, `col_powerup` on other time points). ngspice 45 cannot run
  a noise analysis under KLU, and drops an `.ic` on a node without its own matrix diagonal (the
  read-out's temperature decks then ran out of memory): those decks carry `ngspice.SPARSE_SOLVER`,
  `ngspice.run` refuses a noise or `.ic` deck without it and fails a run whose output says KLU
  dropped an `.ic` (`tests/test_ngspice_solver.py`).
- **The column's hold decks at reltol 5e-5** instead of 1e-5: ~2/3 of the solver points, every
  `column_hold` and `column_hold_mc` figure within 0.2 % of its margin; re-checked on issue 36's
  design (issue 42, `python -m axtrode.benchlib.column_reltol`): within 0.3 %, and at 1e-5 the
  extracted deck stops at an address edge at 3 of the 4 CI corners (the comparisons, and why 1e-4
  was not taken: `docs/column.md`).
- **Sign-off once a cell**: `make test`'s chain signs off the six blocks (`signoff --blocks`); the
  ten kit cells are signed off by the unit tests (`tests/test_layout_signoff.py`, the same tools
  and counts), where they used to be signed off twice (~2.2 CPU-min).
- **The pixel drawn once**: the pixel's canvas is cached by source like the buffer's and the column's,
  and the front-end and the column place the cached one instead of drawing it again (~70 s each);
  the planted layout faults start from the cached pixel and front-end. The six GDS compare equal
  (KLayout LayoutDiff) with those of the run before; the layout took 4 min 27 s on one shared core.
- **Each stream's end line carries its CPU time** (`[make test +MM:SS] ... (N CPU-min)`, from
  bash's `times`), so the budget below counts CPU, not only wall time.

Earlier measures, still in force: `set num_threads=1` in every deck's `.spiceinit` (ngspice 45's
second OpenMP thread only spins); the extracted front-end benches with `fg` alone in branch form
(docs/layout_blocks.md); the buffer offset's `.nodeset` in Magic's net names (an extracted sample
solves without gmin stepping); worker pools sized from the cores the process may use
(`os.sched_getaffinity`).

Two faults of the schedule were found on the way and mended: a planted fault that redrew a block
at other sizes wrote its sub-cells' netlists into `build/netlist/` (now its own folder), and the
faults' LVS schematic of the column wrote the column's top cell alone over
`build/netlist/isfet_column.spice` (now `netlist.text_of`, which writes nowhere); with the schematic
benches beside the faults, the column hold read half a circuit ("no .subckt isfet_pixel").

**Not reached: 40 min.** On 2 cores the wall time is the CPU time over two (both cores busy to
the end: 1fa376a took 49.7 min for 98.8 CPU-min), so 40 min needs ~80 CPU-min, 19 fewer than
1fa376a used. Where 1fa376a's 98.8 go (`docs/ci_budget.md`): ngspice 73.5 CPU-min (the unit
tests' decks included), of which the column's 31 s holds 21.8 (extracted 4 x ~150 s, schematic 4 x
~56 s, the hold Monte Carlo 8 x ~60 s: 62 address edges a deck, ~160 solver points an edge), the
buffer's offset Monte Carlo 15.2 (360 samples a view with their nodeset ops), the column scan 6.3,
the read-out's drift 3.6; the layout 4.2, the blocks' sign-off 5.2, the planted faults 11.1 (their
own DRC, LVS and re-drawn blocks), the unit tests 8.0. Each of those sizes is fixed by a figure's
condition (samples, corners, hold length, scan rate). Tried in this issue and not taken, each
measured:
- the column hold at a 50 ms max step (8.5 % fewer points; every figure moved down, up to 0.65 %
  of its margin: `docs/column.md`); at reltol 1e-4 (1.01 % of a margin, past the bound);
- the offset's nominal op (its `.nodeset`, 10-22 CPU-s each, 12 decks) by source stepping instead
  of gmin stepping: 9.4 s instead of 13.2 s, but it converged to another operating point (node
  voltages up to 2.47 V apart, schematic tt_-40C_3v0): not a starting guess to give the samples;
- the fet subcircuits cut further to the model bins the buffer's sizes use (19 of 56 nfet bins,
  15 of 49 pfet bins): the same digits, but a Monte Carlo sample's re-source only 12 % faster
  (0.87 -> 0.76 s extracted): the cost of `mc_source` is the instantiation of each fet's
  subcircuit (~0.85 ms a device) and the draws made there, not the model text;
- profiled: an extracted offset sample spends ~0.87 s re-sourcing the seven buffers' 1015 devices
  and ~0.6 s in its op (7 Newton iterations, nearly all of it the first matrix load's model
  set-up), so the 720 samples of CI cost ~12 CPU-min however their decks are cut.
Left untried: the router's A* in compiled code (the buffer drawn at another size for its mis-size
fault costs 98 s of Python, most of it `_astar`).
### Counted bounds, no limit in seconds (issue 42)

No wall-clock limit decides a figure: a loaded machine can make a run slower, never a verdict.
`ngspice.run` has no timer and no `timeout` parameter, the sign-off tools (Magic, KLayout, netgen)
none, the tests none (`tests/test_counted_bounds.py` searches the tree for one). Every analysis of
every deck is bounded by a count instead: `ngspice.run` writes `stop after <max_time_points + 1>`
(`spec/sim_bounds.yaml`, today 300000) before each analysis command of the deck's `.control`
blocks (again after each `mc_source`, which loads a new circuit and drops the breakpoint). Measured
on ngspice 45 in batch mode: the analysis halts at that point, ngspice goes on with the deck and
exits 0 ("condition met: stop after N", "tran simulation interrupted"), so `run()` reads the halt
from the output and raises `SimError("tool error: <deck>: an analysis reached N points, past the
bound of N-1 ...")`; the bench's figure is None with that error and `make check` FAILs it. An
analysis of exactly the bound passes. The line is in the deck text, so the run cache keys on it.
Refused as they could not be held: a deck that sets its own `stop`, a `.tran` card outside
`.control`, a transient with a start time above 0 (its earlier points are not counted).
Newton iterations are bounded by ngspice's own counts (itl1, gmin and source stepping, itl4 per
time point, the step cut to delmin), Monte Carlo samples by their literal count in the deck. A true
hang (no progress at all) has no guard: any limit in seconds is one a loaded machine reaches in
normal work; a hang writes no record, so the run cannot end in PASSED. Every tool's stdin is
/dev/null, so none waits for input.
The bound is 10x the longest analysis the project runs. Time points counted on one core
(2026-12-20, HEAD 5279205's design, `No. of Data Rows` of each deck's `.out`):

| deck (corner) | schematic | extracted | tstop / max step |
|---|---|---|---|
| column power-up, address 7 and 0 (ff -40 C 3.6 V) | 483, 482 | 485; address 0: 4013 (issue 42's count) | 400 |
| column scan (ff 85 C 3.6 V) | 4628 | 4574 | 2925 |
| column hold (ff 85 C 3.6 V) | 9938 | 9432 | 1565 |
| pixel leakage Monte Carlo, 50 pixels, 60 s (ff 85 C 3.6 V) | 3115 | 3126 | 3015 |
| pixel 10-minute hold, 1 pixel (tt 65 C 3.3 V; the full mode's row) | 30116 | 30134 | 30015 |
| read-out drift, 2 pairs, 30 s (ff 85 C 3.6 V) | | 1627 | 1515 |

The 10-minute row's 50-pixel deck (`make characterize` only) was not run; its 60 s twin took 3126
points on a 3015-point grid. 300000 is ~10x the longest, 30134; a deck that reaches it has taken 10x
the points of any real analysis. A bound is per analysis: a Monte Carlo deck's samples each get it.

### Runs

Every run: `bash .ci/run` on a fresh clone, `CI=true`, an empty HOME; on this 8-core machine, whose
cores share one 8 MB L3 and one memory bus, so a run beside others is slower than alone; what ran
beside is written with it (and in `spec/ci_runs.yaml`, whose last run is the CI-time figure on the
unmet list). The issue's own measurement of d5d1521 alone: 72.0 min; ad157ba alone 60.4 min;
ac4c319 (the same code, its record and a test mended) alone 59.7 min; 1fa376a alone 49.7 min; 3c251b5 (1fa376a with records, docs and two text strings) alone 50.4 min; issue 36's design: c7e9d0e beside ten characterization decks 118.3 min, 388e0de (its docs, alone for its first 72 min) 110.7 min.

| run | cores | beside it | wall | CPU | result |
|---|---|---|---|---|---|
| **6babf5d** (issue 42), 2026-12-20 | 2 (0,1) | the same command on a second fresh clone of 6babf5d on cores 4,5, start to end | **42.6 min** | 83.3 CPU-min (layout 5.1, sign-off 10.2 cumulative, unit tests 8.9, schematic benches 22.2, faults 12.4; ngspice 56.7) | **PASSED**; 502 figures (500 pass, 2 fail, both recorded); 39 of 39 faults; unmet list 77 lines (26 open, 1 out of reach, 50 not held on this design) |
| **6babf5d** (issue 42), 2026-12-20 | 2 (4,5) | the run above, start to end | **42.4 min** | 83.3 CPU-min | **PASSED**; 502 figures, 501 agree with the run above (407 to the last digit), 1 differs (the extracted column crosstalk at ss_85C_3v0, each clone's extraction in its own order); 39 of 39 faults |
| **388e0de** (c7e9d0e + its docs), 2026-12-19 | 2 (0,1) | **nothing** for its first 72 min; then two single-core study decks on cores 6,7, from +83 min the info benches (~3 min) and a `make characterize` subset on cores 6,7 | **110.7 min** | 212.6 CPU-min (layout 5.6, sign-off 12.1, unit tests 11.6, faults 21.5, schematic benches 51.6; ngspice 176.2) | **PASSED**; 553 figures (551 pass, 2 fail, both recorded); 551 agree with c7e9d0e's (433 to the last digit), 2 differ (the extracted column at ss_85C_3v0, passing); 39 of 39 faults |
| c7e9d0e (issue 36's design, 7bc298f, with its docs), 2026-12-19 | 2 (0,1) | the 10-minute row's `make characterize` (up to ten 50-pixel ngspice decks on cores 2-7) for ~70 min, then a 4-deck study and a planted-fault re-run | 118.3 min | 230.4 CPU-min (layout 8.3, sign-off 16.1, unit tests 14.2, faults 24.3, schematic benches 60.2; ngspice 186.9) | **PASSED**; 553 figures (551 pass, 2 fail, both recorded); 39 of 39 faults; unmet list 16 lines (15 open, 1 out of reach) |
| **3c251b5**, 2026-12-18 | 2 (0,1) | **nothing** (edits of text files) | **50.4 min** | 100.4 CPU-min (layout 4.2, sign-off 4.8, unit tests 7.6, faults 11.5, schematic benches 29.5) | **PASSED**; 549 figures (543 pass, 6 fail, every fail recorded); 547 agree with 1fa376a's (473 to the last digit), 2 differ: the extracted pixel staircase at ss_85C_3v0 (both passing), its extraction written by Magic under other element names and order, as between earlier runs; 38 of 38 faults |
| **1fa376a**, 2026-12-18 | 2 (0,1) | **nothing** (edits of text files) | **49.7 min** | 98.8 CPU-min (ngspice 73.5 with the unit tests'; chain 59.1, unit tests 8.0, schematic benches 28.6, faults 11.1) | **PASSED**; 549 figures (543 pass, 6 fail, every fail recorded), all 549 agree with ac4c319's (466 to the last digit); 38 of 38 faults |
| d5d1521 (before issue 35), 2026-12-18 | 2 (`taskset -c 0,1`) | unit tests, ngspice re-runs, a layout profile and two CI runs on other cores, in parts | 109.0 min | - | PASSED, 549 figures, 38 of 38 faults |
| beacb01, 2026-12-18 | 2 (4,5) | two other CI runs on 0,1 and 2,3 | 80.0 min | 157.6 CPU-min | FAILED: the column-netlist race (mended in 7d9d9ec); the other 545 figures agree with d5d1521 |
| **ac4c319**, 2026-12-18 | 2 (0,1) | **nothing** (edits of text files) | **59.7 min** | 118.6 CPU-min (ngspice 92.7 with the unit tests'; chain 59.1, unit tests 8.6, schematic benches 33.6, faults 17.2) | **PASSED**; 549 figures (543 pass, 6 fail, every fail recorded), all 549 agree with ad157ba's (446 to the last digit) and with d5d1521's; 38 of 38 faults |
| ad157ba, 2026-12-18 | 2 (0,1) | nothing (edits of text files) | 60.4 min | 119.6 CPU-min (ngspice 90.1; chain 59.4, unit tests 9.8, schematic benches 34.2, faults 16.1) | FAILED on one unit test (`tests/test_floating_net_r.py`: its `.ic` deck lacked the sparse solver, mended next); 549 figures, all agree with d5d1521's, 547 with 7d9d9ec's (the 2: the extracted pixel staircase at ss_85C_3v0, which moves with the order Magic writes the pixel's parasitics in); 38 of 38 faults |
| 7d9d9ec, 2026-12-18 | 2 (0,1) | an aborted run's leftovers on 2,3 (first 31 min), a 4-core CI run on 4-7 (from +48 min) | **87.8 min** | 173.3 CPU-min (133.7 ngspice) | PASSED, 549 figures (6 fail, all recorded), 38 of 38 faults; vs d5d1521: 547 agree (479 to the last digit), 2 differ (the extracted pixel staircase at ss_85C_3v0: Magic wrote that run's pixel extraction in another order, same lines) |

Streams of the 1fa376a run (`docs/ci_budget.md`, written by `python -m axtrode.budget build/ci.log`
from that run): layout done 5:26 (4.2 CPU-min), sign-off 10:55 (5.2), unit tests 24:41 (8.0),
planted faults 48:49 (11.1), schematic benches 49:13 (28.6), extracted benches 49:37, end 49:39
(98.8 in all).

Streams of the ac4c319 run (its own `docs/ci_budget.md`, in that commit). Each `[make test +MM:SS]` line ends with the CPU time bash's `times` counts for the
shell that prints it: a side stream's line is that stream's own; the chain's lines are cumulative
and take in a side stream once it has ended (the unit tests' 8.6 from 25:37 on). Layout done 5:20
(4.2 CPU-min), sign-off 10:31 (5.2), unit tests 25:37 (8.6, at nice 5), extracted benches 57:13
(49.7), planted faults 58:40 (17.2), schematic benches 59:38 (33.6), end 59:39 (118.6 in all).
Longest benches (wall, their decks in parallel, beside the other streams) and deck CPU times are in
`docs/ci_budget.md`. The ad157ba run: layout 7:17, sign-off 14:06, unit tests 30:19, extracted
benches 58:59, faults 60:11, schematic benches 60:23 (119.6 CPU-min); the 7d9d9ec run (not alone):
layout 8:35, sign-off 18:46, unit tests 39:31, extracted benches 82:25, faults 82:52, schematic
benches 87:14.

### Scaling

Measured alone (issue 42): 6babf5d on 4 cores (`taskset -c 0-3 bash .ci/run`, CI=true, an empty HOME,
a fresh clone, 2026-12-20, nothing else running): **24.4 min** (make test's own end 23:59, 84.2
CPU-min), `make test: PASSED`, 39 of 39 faults, 502 figures (500 pass, the 2 recorded fails), 501
agree with the first 2-core run (the 1: the extracted column crosstalk at ss_85C_3v0 again). 24.4 /
42.4 = **58 %** of the 2-core time (the 2-core runs ran beside each other, so the ratio flatters 4
cores a little). Streams: layout 5:53, sign-off 9:32, schematic benches 15:43, unit tests 16:48,
extracted benches 21:32, planted faults 23:59. Where it stops scaling: the chain is serial (the
layout one process, 5:53; the sign-off mostly two, to 9:32) and the extracted benches wait for it,
so from 9:32 the chain's extracted benches (12 min) are the critical path; the unit tests are one
pytest process (16:48), and the planted faults run one after another and ran on alone for the last
2.5 min after the benches. More cores widen only the benches' corner pools.

Before issue 42, the last 4-core measure was ac4c319's:

Measured alone: ac4c319 on 4 cores (`taskset -c 0-3 bash .ci/run`, CI=true, fresh clone,
2026-12-18; beside it only edits of text files and ~30 s of unit tests): **32.8 min** (117.6
CPU-min), `make test: PASSED`, 38 of 38 faults; 547 of 549 figures agree with the 2-core run (the 2:
the extracted pixel staircase at ss_85C_3v0, its extraction written in another order). 32.8 / 59.7
= **55 %** of the 2-core time, within the 60 % asked. Where it stops scaling: the extracted benches
were done at 27:44 and the planted faults ran on alone to 32:48 (one fault after another); the
layout is one process (4:55), the unit tests one pytest process (19:01).

Earlier, loaded:
Measured: the same tree (7d9d9ec) on 4 cores (`taskset -c 4-7`, CI=true, fresh clone, beside the
2-core run above on 0,1 for its first 40 min): **45.9 min** (166 CPU-min, 368 % CPU), `make test:
PASSED`, 38 of 38 faults; 548 of 549 figures agree with d5d1521 (1 differs: the extracted pixel
staircase at ss_85C_3v0 again, its extraction written in another order). 45.9 / 87.8 = **52 %** of
the 2-core time, within the 60 % asked; but the two runs overlapped, so the ratio is of two loaded
runs, not of two runs alone. Where it stops scaling: the unit tests are one process (done at 29:39
on 4 cores, 39:31 on 2); the layout is one process (6:11) and sign-off mostly two (11:20); the
planted faults run one after another (38 faults, each check's decks two at a time, Magic and netgen
one at a time), so on 4 cores the benches were done at 40:23 and the faults ran on alone to 45:26.
Beyond 4 cores only the benches (`bench --jobs`, half the cores) and their corner pools widen.

`make characterize` runs one job per (bench, view, corner) over `JOBS` workers and scales with the
cores until its longest job (a 200-sample Monte Carlo corner) is the tail.

### Earlier runs (before issue 35)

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

`make characterize` in full, before issue 16: 2188 jobs, 371 job-min (6.2 CPU-h) on this machine's cores;
all 4266 figures of the 45-corner set and the 200-sample Monte Carlo passed, three rows hiding their miss
(the 5 s hold fit, the staircase without mismatch, the offset at 3.3 V only). On 8 free cores that was
~50 min; on a 2-core runner ~3 h. The wall times per job are in `build/characterize/timing.json`.
After issue 16 the job list is 2300 (`column_hold` at 45 corners x 2 views, ~40 s / ~100 s a job; the
offset at 15 mismatch corners; 30 s holds in every drift job): not run in full since. The restored
rows' Monte Carlo jobs alone (`--only pixel_leakage --only diff_drift --only pixel_ph_step --corner mc_`,
10 jobs at 200 samples) took 5 min on 6 cores, some decks taken from the cache of an interrupted full run; their figures are in docs/pixel.md and docs/diff.md.
So `docs/datasheet.md` is now the CI corners' (its "Corner coverage" line says so).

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
