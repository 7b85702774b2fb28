# axtrode — SKY130 ISFET pH front-end IP

One SKY130 IP block for a point-of-care pH reader:

- **isfet_pixel** — the capacitive-feedback floating-gate ISFET front-end of Hu & Georgiou
  (`../shared/references/000_dd2b563ac0a15be0.txt`, Fig. 3): a `pfet_g5v0d10v5` ISFET whose gate
  runs to a met5 sense plate, a `cap_mim_m3_1` feedback cap `Cf` from that gate to the output of a
  single-stage OTA, and a low-leakage reset switch closed during `phi1`.
- **classab_buffer** — a rail-to-rail class-AB unity-gain buffer (g5v0d10v5, 3.3 V) driving the
  column line and a pad.
- **isfet_frontend** — both, laid out whole, the buffer input behind an always-on isolation pfet
  (the buffer's input conductance is negative near 30 kHz; unisolated, the two sustain a limit
  cycle: `axtrode/sizing/frontend.py`). Sign-off per cell: `docs/signoff.md` (phase 2: reference
  pixel, 8-pixel column).

## The two commands

```sh
make          # main job: sizing -> netlists -> benches -> layout -> sign-off -> extracted benches -> datasheet -> check
make test     # the tests: pytest (equations, spec loader, benches' short forms, layout kit) + every planted fault
make characterize   # not in CI: every bench on both views over all 45 corners + 200-sample Monte Carlo
```

`make` runs every measuring step even when one fails, writes `docs/datasheet.md` from whatever was
measured and ends with a one-screen summary (pass/fail per block and view, the worst margin and where,
the failing rows); the full table is in `build/check.txt`.

`make characterize` (`JOBS=n`, default all cores) runs one job per (bench, view, corner) -- 13 benches x
2 views x (45 corners + the Monte Carlo) = 1196 jobs -- in parallel, prints a progress line per finished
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

`make MODE=full` (or `make full`) runs the datasheet sweep: 5 process corners x 3 temperatures x 3
supplies and >= 200 Monte Carlo samples. The default (`MODE=ci`) holds every figure at the four CI
corners of `spec/corners.yaml` and a short fixed-seed Monte Carlo. CI (`.ci/run`) runs `make test`.

Both commands first build a virtualenv in `.venv` (numpy, PyYAML, klayout, matplotlib, pytest from
PyPI) and then check the machine: they stop with a message naming what is missing among
`ngspice`, `magic`, `netgen`, `klayout` and `$PDK_ROOT/sky130A`.

Other targets: `make sizing` (hand analysis -> `spec/sizing.yaml`, `docs/sizing.md`), `make benches`,
`make layout`, `make signoff`, `make pex-benches`, `make check` (every figure against the table; exits
non-zero on any FAIL or missing measurement; writes `build/summary.json`), `make faults` (plants every
fault and shows its check catches it; writes `build/faults.json`), `make datasheet`.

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

`make test` (CI) asserts that every bench runs and *measures* (a bench that cannot produce a figure
fails its test), that the sizing file is what the hand analysis gives, that the layout kit and the
pixel sign off clean, and that every planted fault (`make faults`) is caught by its check. Whether each
figure meets its limit is `make check`'s verdict on the whole table (schematic, extracted and layout
views); it is printed by `make` and summarised in `docs/datasheet.md`, not hidden behind CI.

## Tools and packages

ngspice 45, Magic 8.3, netgen 1.5, KLayout 0.30 and sky130A at `$PDK_ROOT` as installed on the
machine; Python 3.10+. The `klayout` Python module comes from PyPI's `klayout` package.
