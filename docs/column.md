# isfet_column: eight pixels, one column line, one buffer (issue 11)

Netlist: `netlist/isfet_column.spice.in`, rendered by `axtrode.column.render()` behind the
rendered `isfet_pixel` and `classab_buffer` templates (the very subcircuits the pixel and buffer
benches simulate, instances checked against their pin names), so a change of the pixel
(branch pixdrift) or of the buffer sizes (branch bufbench) is followed without an edit here.
Sizes of the column's own devices: `spec/sizing.yaml` section `column`
(`axtrode/sizing/column.py`, docs/sizing.md). Benches: `axtrode/benchlib/column.py`.
Faults: `axtrode/faultlib/column_faults.py`. Tests: `tests/test_column.py`.

## Circuit

```
 fg1 -||- Xpix1 -- pix1 --[XRS1]--+
 ...                               |
 fg8 -||- Xpix8 -- pix8 --[XRS8]--+-- col -- Xbuf (classab_buffer) -- out (pad)
                                   selb1..8 <- 3-to-8 static decoder <- a0 a1 a2
```

| part | what | why |
|---|---|---|
| pixels | 8 x `isfet_pixel`, each its own plate `fg<k>`, Cf and reset switch; `ibias_pix` one diode node for all rows (8 x 100 nA into the pin, every row's mirrors on one gate) | the single pixel's bias exactly; mirror mismatch no worse |
| row switch `XRS<k>` | one pfet g5v0d10v5 W/L = 0.42/20, bulk vdd, gate on `selb<k>` | pixel outputs sit at 1.9..2.8 V: a pfet alone passes them (|Vgs| >= 1.9 V), no nfet half and no second select line. It is deliberately ~2 MOhm: with a 0.84/0.5 switch (~40 kOhm) the column line and the buffer's input capacitance hung on the pixel OTA's output and the pixel loop rang for ~1 ms after each row change (read errors up to 8 mV at tt). The long switch is the isolation resistor between the pixel loop and that load; the column still settles in microseconds (R x C ~ 2 us). |
| decoder | static CMOS: address inverters (a -> an -> ap) and one NAND3 a row (active-low `selb<k>` drives the pfet's gate), g5v0d10v5 at 3.3 V, L = 0.5 | no clock and no state: the selected row is a function of the pins, so power-up needs no reset (below); leakage only when idle |
| buffer | `classab_buffer`, input on `col`, output to the pad | the column's one buffer |
| supplies | `vdd` pixels and the switches' n-well, `vdd_dec` decoder, `vdd_buf` buffer (one source in the benches) | the decoder's switching current stays off the pixels' supply; the quiescent current splits by pin |

**Decoder, not shift register.** A shift register powers up in an unknown state (zero, one or
several ones) and needs a reset and a clock in the pitch; a static decoder selects exactly the
addressed row as soon as its supply is up, and a scan in Gray-code order changes one address
bit per slot, so no decoding hazard can select a third row during an address edge. The slow
select (three series nfets) against the fast deselect (one pfet) makes the edge break-before-make
in practice: the bench sees at most ~1 ns with two gates below VDD/2 (upper bound of the solver
grid).

**phi1 resets all rows at once (one global phi1/phi1b pair), not one row.** The pixel is a
continuous-time tracking front-end: its output follows pH for seconds after one reset
(hold drift <= 1 mV/s), and a readout is non-destructive (selecting a row does not touch its
floating gate), so there is nothing to reset per frame. A measurement is a difference from a
common start: resetting all rows together gives every row the same time origin for the reaction
(the scan's step recovery and the reference-pixel subtraction of phase 2a need that). A per-row
reset would need a gated phi1 per row (more devices and lines in the pitch) and would put a
reset transient on one row while its neighbours are being read. So `phi1` is a column (and
array) signal, as `vref`.

The reference pixel of phase 2a landed after this column was laid out (`isfet_refpixel`, read
differentially through its own buffer in `isfet_diff`, docs/diff.md); the column still has eight
sensing rows. Putting the reference in the column is a ninth row (one more `Xpix`/`XRS`/`XDEC`
triple), a 4-bit address and a re-layout; until then the array's reference is the `isfet_diff` pair.

## Benches (both views, the four CI corners)

One scan deck per corner (`column_scan`, ~60 ms simulated, ~3.5 min a corner) and two short
supply-ramp decks (`column_powerup`). They are the address pins' two power-up extremes: all
following the supply (address 7), and all held low (address 0, added 2026-12-16). In both, exactly
the addressed row came up, with never two at once, at the four CI corners on both views. A third
deck, a 31 s hold with the scan running (`column_hold`, issue 16), gives the unselected-row drift
(below). Scan: common reset (phi1 0..0.2 ms, all rows pH 7), frame F0
(baseline), +2 pH on row 4, frame F1 (crosstalk), every other row its own step (-2, +1, -1, -1.5,
+1.5, +0.5, -0.5 pH on rows 1, 2, 3, 5..8), frames F2 and F3, then each row dwelt on for 2 ms
(its settled output). 100 frames/s: 8 slots of 1.25 ms, Gray-code order (rows 1 2 4 3 7 8 6 5),
a row read at the buffer output (max_load) 10 us before its slot ends.

![column scan](img/column_scan.png)

Measured (schematic, 2026-12-16; `build/results/column_*__schematic.json`):

| row | tt_27C_3v3 | ss_85C_3v0 | ff_-40C_3v6 | ff_85C_3v6 | limit |
|---|---|---|---|---|---|
| scan_read_error (mV) | 0.0016 | 0.0022 | 0.0023 | 0.0052 | <= 1 |
| scan_step_error (%) | -0.008 | +0.029 | -0.007 | +0.072 | +-3 |
| crosstalk, rows 3/5 from row 4's +2 pH (mV) | 0.0007 | 0.0010 | 0.0007 | 0.0025 | <= 0.5 |
| unselected_drift (mV/s), `column_hold` (below; 2026-12-17) | 0.0027 | 0.041 | 0.0029 | 0.123 | <= 1 |
| row_switch_injection (mV) | 0.0002 | 0.0002 | 0.00007 | 0.0004 | <= 1 |
| select_overlap_time (us) | 0.0009 | 0.0029 | 0.0005 | 0.0028 | <= 0.01 |
| pixels_quiescent_current (uA) | 1.782 | 1.778 | 1.787 | 1.787 | <= 3.2 |
| decoder_quiescent_current (uA) | 0.00002 | 0.00016 | 0.0000009 | 0.0015 | <= 0.1 |
| buffer_quiescent_current (uA) | 1.066 | 1.086 | 1.040 | 1.073 | <= 1.5 |
| total_quiescent_current (uA) | 2.847 | 2.864 | 2.827 | 2.862 | <= 4.8 |
| powerup_rows_selected | 1 | 1 | 1 | 1 | = 1 (the addressed row) |
| powerup_overlap | 1 | 1 | 1 | 1 | <= 1 |

Solver tolerances: the scan deck runs at ngspice's default tolerances with gear (~3.5 min a corner
on a shared machine, ~40 % less than at reltol 1e-4 / vntol 1e-7). The tight run gave the same
figures within 0.002 mV (read error) and 2 ns (overlap). (The scan deck also gave the drift row
until issue 16, as a line through three readings over ~25 ms: 0.075..0.26 mV/s here, 0.1 mV/s at
-40 C where leakage is nil and 0.004 / 0.156 mV/s at the tight tolerances, i.e. the method's noise,
not a drift. The row is now `column_hold`'s, below.)

### Power-up decks: the solver, not the circuit (issue 42)

The extracted power-up decks crawled after the ramp (20-60 ns steps) at some corners and address
states: `col_powerup_ff_-40C_3v6_a0_pex` 4324 points, 873 CPU-s; the schematic ones ~460 points,
1 us steps. **Cause:** the KLU linear solver (`.spiceinit`, issue 35) on the extracted column
line's wiring R. `col` carries 39 extresist straps down to 0.26 Ohm (~4 S) on a net held only by
the selected ~2 MOhm row switch and the buffer's gate; under KLU, time points fail and the step is
cut to 1/8 again and again (7.8 -> 15.6 -> 31 ns, fail at 62.5 ns, 7.8 ns ...), ~40 Newton
iterations a point against ~6, and nodes that only leakage defines (the unselected NAND3s' stack
nodes) jump by 0.1-0.2 V between points: the uV chatter of the selb lines and the nA of the
decoder supply are that, not a loop ringing. Neither a pixel nor the buffer oscillates: with the
solver changed, or the straps removed, the same nodes are smooth and the step 1 us. Raising
`itl4` from 10 to 100 changed nothing (the same 23285 iterations): the failed points are not
Newton's iteration limit. Variants of the ff_-40C address-0 extracted deck to 120 us (20 us after
the ramp), one core each, 2026-12-20, ngspice 45 `-b` with `rusage all`, on 5279205's netlist:

| variant (a copy of the deck / of build/pex/isfet_column.spice) | points (after the ramp) | Newton iterations | CPU s |
|---|---|---|---|
| as the bench (KLU, gear) | 549 (402) | 23285 | 105 |
| KLU, `itl4=100` | 549 (402) | 23285 | 98 |
| KLU, trap | 530 (406) | 23499 | 86 |
| KLU, gmin 1e-12 | 594 (439) | 24989 | 100 |
| KLU, wiring R on `col` only (the `out` straps merged) | 526 (375) | 22628 | 97 |
| KLU, all wiring R in branch form (`ngspice.branch_resistors`) | 330 (29) | 11036 | 54 |
| KLU, all wiring R removed (`col`/`out` straps merged) | 161 (26) | 943 | 6 |
| **Sparse 1.3 (`.option sparse`)** | **161 (26)** | **938** | **5** |

**Fix** (8cd5edc, `axtrode/benchlib/column.py` `UP_SOLVER`): the power-up deck carries
`ngspice.SPARSE_SOLVER` (both views, one deck text); the condition is unchanged (supplies 0 -> VDD
in 100 us, phi1 low, address 7 and 0, the same two figures; `tests/test_column.py` holds it). Each
deck re-run by hand from build/sim/ (`taskset -c 2` or `3`, one deck a core, `rusage all`),
before = 5279205's decks, after = 8cd5edc's, 2026-12-20; points = accepted time points (rejected):

| deck | points before | CPU s before | points after | CPU s after |
|---|---|---|---|---|
| tt_27C_3v3_pex | 466 (54) | 13.3 | 468 (59) | 8.3 |
| tt_27C_3v3_a0_pex | 1643 (484) | 336.8 | 472 (61) | 10.3 |
| ss_85C_3v0_pex | 467 (39) | 15.4 | 466 (41) | 13.2 |
| ss_85C_3v0_a0_pex | 1163 (307) | 210.0 | 466 (36) | 10.6 |
| ff_-40C_3v6_pex | 486 (75) | 10.9 | 486 (82) | 17.3 |
| ff_-40C_3v6_a0_pex | 4324 (1412) | 872.7 | 486 (69) | 19.1 |
| ff_85C_3v6_pex | 928 (233) | 202.9 | 581 (80) | 33.8 |
| ff_85C_3v6_a0_pex | 595 (80) | 36.9 | 587 (78) | 36.7 |
| **8 extracted decks** | | **1699** | | **149** |
| 8 schematic decks (tt/ss/ff_-40C/ff_85C, a7/a0) | 461-484 | 44 in all (4.6-6.5 each) | 457-488 | 48 in all (4.6-6.9 each) |

Figures before/after: `powerup_rows_selected` 1 and `powerup_overlap` 1 at all four CI corners on
both views, before and after, the addressed row selected at the end (row 8 at address 7, row 1 at
address 0). The selb1..8 waveforms (compared on a 0.1 us grid): before/after differ by at most
0.18 uV while VDD > 1 V in the ramp and 4.5 uV after it (extracted), 0.01 uV / 1 uV (schematic).
Bench: `AXTRODE_SIMCACHE=0 taskset -c 2 .venv/bin/python -m axtrode.bench --mode ci --view
extracted --only column_powerup` 253.5 s wall for 8 decks on one core (schematic 80.9 s), all 16
records measured. The extracted scan (the same straps, started from an operating point, not from
`uic`) does not suffer: at ff_-40C_3v6 under KLU 4697 points, 3.4 iterations a point, 64 CPU-s;
under Sparse the same 4697 points and 15993 iterations, 95 CPU-s (2026-12-20, 5279205's deck by
hand, one core each), so it stays on KLU. The extracted hold decks were not re-examined.

What the small figures mean: the step error and read error are at the 10-100 uV level because
the pixel outputs are static during the scan and the buffer reads them through a settled
~2 MOhm switch. The schematic has no column-line wiring capacitance: the
extracted view (once laid out) is the real test of crosstalk and settling.

### Unselected-row drift: the 30 s hold (`column_hold`, issue 16)

`unselected_drift` (limit 1 mV/s, brief row 5) is the hold drift of a row while the column is
scanned: the LARGEST LOCAL SLOPE of its pixel output over a long hold, not a line through a few
readings. One deck per corner (`axtrode/benchlib/column.py`, `column_hold`):

- common reset (phi1 high 0..0.2 ms, as the scan), every row at pH 7, then a hold of 31 s after
  phi1 opens; through the whole hold the address steps through the rows in Gray order, 0.5 s a
  row: **0.25 frames/s**, each row selected 0.5 s in every 4 s (unselected 7/8 of the time), the
  decoder and one pair of switches toggling every 0.5 s;
- the pixel hold bench's leakage options: gmin 1e-22, vntol 1e-9, gear, at reltol 5e-5 (below) and abstol
  1e-15 (at 1e-18 the column deck fails its initial timepoint on both views and both solvers; at
  1e-16, `LEAK_OPTS_ROBUST`, the extracted deck of issue 18's column stalled at an address edge on
  one of two extractions of the same layout whose parasitics Magic wrote in another order: a
  floating gate's branch current cannot round below ~eps·C/dt·V once a sharp edge cuts the step
  under a picosecond; at 1e-15 both orders ran both hot corners, 0.0001 mV/s apart, within 0.5 % of
  the 1e-16 run that did converge; `axtrode/benchlib/column.py` H_OPTS), max step 20 ms, the KLU solver; the extracted wiring R (col and out only:
  driven nets) as plain conductances (the branch form the pixel needs on fg made the deck ~10x
  slower a point, and its operating point at ff_85C left row 1 unreset: -13.5 mV/s on that row
  alone, the other seven rows as without it);
- each pixel output `pix<k>` (named on both views) on a uniform 1 ms grid; per row, the
  least-squares slope in each of 30 consecutive **1 s windows**, phased so that each of the row's
  0.5 s selections sits at a window's centre, and the samples within **5 ms** of the row's own
  switch edges left out. Why: each select/deselect edge puts a ~0.1 V spike on the pixel output
  that settles in ~0.3 ms (the switch gate's 3.3 V swing through its overlap C; the OTA absorbs it)
  -- not a drift; and a level the row holds only while selected (what the injection leaves, up to
  the 1 mV of `row_switch_injection`) is symmetric about a window's centre and adds nothing, while
  fixed windows would read a 1 mV pedestal as up to ~1.5 mV/s. A step left for good at every
  frame (charge pumped onto fg) is still a slope (tests/test_column.py);
- the row's figure is its largest |slope|, the bench's the worst row; the record's detail keeps
  every row's worst window, the window width, the hold, the scan rate and the worst row's 30 slopes;
- after the hold a 100 mV-worth pH step on every row: a row whose output does not follow it within
  20 % makes the record unmeasured (a railed pixel shows no drift). Every row followed: 99.99..100.03
  mV (schematic), 97.9..98.4 mV (extracted: the plates' parasitic C, as the scan's -1.78 % step error).

Measured (2026-12-17, `build/results/column_hold__*.json`; mV/s, limit 1.0, margin = 1 - value).
These are the figures of the replica-pfet pixel before issue 17 and of the strip before issue 30's
shields; the current per-row figures are under "The clocks shielded from the pixels" below:

| view | corner | unselected_drift | margin | worst row, window (s after phi1 opens) | worst row: first / last window | rows (min..max) |
|---|---|---|---|---|---|---|
| schematic | tt_27C_3v3 | 0.0027 | 0.997 | 8, 16.25-17.25 | 0.0023 / 0.0016 | 0.0024..0.0027 |
| schematic | ss_85C_3v0 | 0.041 | 0.959 | 1, 28.75-29.75 | 0.026 / 0.041 | 0.039..0.041 |
| schematic | ff_-40C_3v6 | 0.0029 | 0.997 | 8, 23.25-24.25 | 0.0020 / 0.0024 | 0.0023..0.0029 |
| schematic | ff_85C_3v6 | 0.123 | 0.877 | 1, 29.75-30.75 | 0.062 / 0.123 | 0.115..0.123 |
| extracted | tt_27C_3v3 | 0.0039 | 0.996 | 5, 29.25-30.25 | 0.0031 / 0.0039 | 0.0005..0.0039 |
| extracted | ss_85C_3v0 | 0.347 | 0.653 | 8, 0.25-1.25 | 0.347 / 0.104 | 0.065..0.347 |
| extracted | ff_-40C_3v6 | 0.0032 | 0.997 | 6, 3.75-4.75 | 0.0028 / 0.0031 | 0.0008..0.0032 |
| extracted | ff_85C_3v6 | 0.443 | 0.557 | 8, 0.25-1.25 | 0.443 / 0.196 | 0.111..0.443 |

All PASS. The method's floor is ~0.003 mV/s (tt and -40 C, where leakage is nil: the scan's
method read 0.1 mV/s there). What the figures show:
- **schematic, hot**: every row's local slope grows through the hold (ff_85C 0.06 -> 0.12 mV/s,
  ss_85C 0.026 -> 0.041), the worst window the last; the single pixel's 5 s line fit
  (`leakage_drift`, 0.014 mV/s at ff_85C) is the first seconds of the same curve. Row 1 -- the row
  selected while phi1 opens, its output loaded by the column and the buffer -- keeps a 0.65 mV
  smaller reset pedestal (-7.1 against -7.75 mV) and drifts faster early (0.06 against 0.013 mV/s in
  the first second at ff_85C; with row 8 selected at the reset instead, row 8 did): the rows
  converge by 30 s (0.123 against 0.115).
- **extracted, hot**: the worst slope is in the FIRST second and falls to about half by 30 s, and
  it grows with the row index (ff_85C: row 1 0.11, row 2 0.20, ..., row 8 0.44 mV/s; ss_85C 0.07 ..
  0.35), ~3.5x the extracted single pixel's 5 s figure (0.12) on rows 5..8. The reset pedestals differ
  by row on this view too (ff_85C: -17.8 mV on row 1, then -14.4 .. -10.9 mV on rows 2..8; schematic
  -7.75 mV on every unselected row). The row dependence came from the clocks' coupling in the
  column (issue 30: `phi1b` beside `pix<k>`, the clocks' joins over each pixel's `mid` and `vxg`);
  with issue 17's pixel and issue 30's shields every row reads the same (below).

Cost (ngspice 45, one deck on one core, `taskset -c 2`, 2026-12-17; 31.3 s simulated): schematic
37 s (tt_27C_3v3, 14.9k points) and 36 s (ff_85C_3v6, 14.2k); extracted 103 s (tt) and 100 s
(ff_85C, 14.0k). The whole bench, 4 CI corners 2 at a time on 2 cores (`taskset -c 2,3
python -m axtrode.bench --only column_hold`): schematic 79 s, extracted 230 s. Each address edge
costs ~200 solver points, so the rate sets the cost: at 1 frame/s the schematic deck took 150 s
(52k points, default sparse solver) and the same figure within 0.001 mV/s (ff_85C: 0.1236, 0.1238,
0.1232 mV/s at 1, 0.5 and 0.25 frames/s); the extracted deck costs ~7 ms a point with KLU (~10 ms
with the sparse solver, ~95 ms with the wiring R in branch form), so 1 frame/s there would be
~6 min a deck. The switches keep toggling every 0.5 s; the max step (20 ms, the pixel's) is not
what costs.

**reltol 5e-5 (issue 35, CI cost; re-checked on issue 36's design, issue 42).** The deck's points
sit at the address edges: at reltol 1e-5 (schematic, ff_85C_3v6) ~190 of each edge's ~210 points
fall within 0.1 ms of it and 115 inside the 50 ns ramp itself (the decoder switching), so the local
truncation tolerance, which scales with reltol, sets the cost; the max step does not. Issue 35's
comparison (pixel before issue 36, a script outside the repo) moved no figure more than 0.20 % of
its margin; reltol 1e-4 moved the ff Monte Carlo row 1.01 %, past the 1 % bound. Re-run on this
design (2026-12-20, `taskset -c 5,6 python -m axtrode.benchlib.column_reltol --view schematic`, then
`--view extracted`, `--view extracted --reltol 2e-5 5e-5 --corner tt_27C_3v3 --corner ff_-40C_3v6
--corner ff_85C_3v6` and `--bench mc`; commits 274b496 and 64a02d0, whose hold decks are the same,
on the design of 5279205 and the extraction of a fresh `make` of it; fresh runs, cache off, 2 decks
at a time on 2 cores, the machine's other 6 busy; `--report build/column_reltol_*.json` reprints
it). mV/s, limit 1.0; % of margin = |change| / (1 - tighter value); CPU s of the hold deck alone:

| row | view | corner | reltol 1e-5 | 5e-5 | change | % of margin | CPU s 1e-5 / 5e-5 | points 1e-5 / 5e-5 |
|---|---|---|---|---|---|---|---|---|
| unselected_drift | schematic | tt_27C_3v3 | 0.00373 | 0.00382 | +0.00009 | 0.01 | 95 / 43 | 14935 / 10081 |
| unselected_drift | schematic | ss_85C_3v0 | 0.00397 | 0.00394 | -0.00003 | 0.00 | 100 / 70 | 13821 / 9315 |
| unselected_drift | schematic | ff_-40C_3v6 | 0.00483 | 0.00500 | +0.00017 | 0.02 | 121 / 94 | 15032 / 10052 |
| unselected_drift | schematic | ff_85C_3v6 | 0.00281 | 0.00336 | +0.00056 | 0.06 | 100 / 65 | 15030 / 9938 |
| unselected_drift | extracted | tt_27C_3v3 | stopped at 4.0 s (2e-5: at 13.0 s) | 0.00702 | - | - | - / 196 | - / 9695 |
| unselected_drift | extracted | ss_85C_3v0 | 0.01616 | 0.01607 | -0.00009 | 0.01 | 320 / 202 | 13516 / 9149 |
| unselected_drift | extracted | ff_-40C_3v6 | stopped at 1.0 s; **2e-5: 0.00670** | 0.00949 | +0.00279 | 0.28 | 2e-5: 302 / 216 | 2e-5: 12062 / 9671 |
| unselected_drift | extracted | ff_85C_3v6 | stopped at 0.5 s; **2e-5: 0.00915** | 0.00689 | -0.00226 | 0.23 | 2e-5: 212 / 194 | 2e-5: 11747 / 9432 |
| unselected_drift_mc | schematic | mc_ff_85C_3v6 | 0.19105 | 0.19030 | -0.00075 | 0.09 | 855 / 570 (both rows: the bench's 8 decks) | 59849 / 39867 |
| unselected_drift_mc | schematic | mc_tt_85C_3v3 | 0.19691 | 0.19671 | -0.00020 | 0.03 | (above) | 58473 / 39453 |

**5e-5 stays.** Every figure that ran at both tolerances moved less than 0.3 % of its margin
(largest: extracted ff_-40C_3v6 against 2e-5, 0.28 %; against 1e-5 the ff Monte Carlo row, 0.09 %);
the drift figures are 0.003-0.016 mV/s (Monte Carlo 0.19-0.20), and every row followed the 100 mV
step alike at both (schematic 99.99, extracted 98.34-98.76 mV). A restore is not possible as it
stands: at 1e-5 the extracted deck stops at an address edge ("Timestep too small ... trouble with
node vchem8#branch", the stall issue 18 met at abstol 1e-16: `H_OPTS` in
`axtrode/benchlib/column.py`) at tt, ff_-40C and ff_85C, at 2e-5 at tt; 1e-5 would leave three
extracted figures unmeasured. Cost at 1e-5 against 5e-5: 1.3-2.2x the CPU a schematic deck (416 s
against 272 s for the four), 1.6x the extracted ss deck (2e-5: 1.4x and 1.1x at the ff corners); the
Monte Carlo's CI form 855 against 570 CPU-s (8 decks).

**Max step 50 ms tried, not taken (issue 35, 2026-12-18).** The same decks with only the max step
changed from 20 ms to 50 ms (a study script outside the repo, code of ac4c319 on the netlists and
extraction of that tree's CI run, whose `build/results` are the reference; 8 ngspice runs at a time
on the machine's 8 cores) took 8.5 % fewer points (e.g. schematic ff_85C_3v6 9942 -> 9093; the
edges, not the flat stretches, hold the points) and moved every figure down:

| row | view | corner | max step 20 ms | 50 ms | change | % of margin |
|---|---|---|---|---|---|---|
| unselected_drift | schematic | tt_27C_3v3 | 0.00532 | 0.00209 | -0.00323 | 0.33 |
| unselected_drift | schematic | ss_85C_3v0 | 0.09837 | 0.09580 | -0.00257 | 0.29 |
| unselected_drift | schematic | ff_-40C_3v6 | 0.00538 | 0.00382 | -0.00156 | 0.16 |
| unselected_drift | schematic | ff_85C_3v6 | 0.09292 | 0.09282 | -0.00011 | 0.01 |
| unselected_drift | extracted | tt_27C_3v3 | 0.00638 | 0.00520 | -0.00118 | 0.12 |
| unselected_drift | extracted | ss_85C_3v0 | 0.10878 | 0.10614 | -0.00264 | 0.30 |
| unselected_drift | extracted | ff_-40C_3v6 | 0.00516 | 0.00393 | -0.00124 | 0.12 |
| unselected_drift | extracted | ff_85C_3v6 | 0.12353 | 0.11786 | -0.00566 | 0.65 |
| unselected_drift_mc | schematic | mc_ff_85C_3v6 | 0.68150 | 0.67999 | -0.00150 | 0.47 |
| unselected_drift_mc | schematic | mc_tt_85C_3v3 | 0.67542 | 0.67539 | -0.00003 | 0.01 |

Within the 1 % bound, but every change has the same sign, towards a smaller (more flattering)
drift, for ~2 CPU-min of a CI run: the 20 ms step stays.

Planted faults (`make faults`, tt_27C_3v3; all CAUGHT, 2026-12-16):

| fault | substitution | check | faulted figure |
|---|---|---|---|
| `column_row_switch_open` | `XRS3 col selb3 pix3 vdd` -> `XRS3 col vdd pix3 vdd` | column_scan scan_read_error, scan_step_error | row 3 reads row 4's value: read error 51 mV, step error -291 % (crosstalk 102 mV too) |
| `column_two_rows_selected` | `XDEC4 ... ap0 ap1 an2 selb4` -> `... ap0 ap1 vdd_dec selb4` | column_powerup powerup_rows_selected | rows 4 and 8 selected at address 7: recorded unmeasured (FAIL) |
| `column_select_couples_to_fg` (added in the second session) | after `XRS4`: `Cfault_sel4_fg4 selb4 fg4 1f`, row 4's select line across its floating gate | column_scan row_switch_injection | 11.59 mV against the 1 mV row (real: 3.2e-5 mV). The charge each select edge moves onto fg stays there. |
| `isfet_column_line_short` (layout, `axtrode/faultlib/block_faults.py`) | met2 stub of the column line `pix1` drawn into its neighbour `pix2` in the strip (row 1, y = 370.6 um) | netgen LVS on the real column layout | no unique match, 3 mismatches, 1 bad net (the clean column: LVS 0) |

## Layout (signed off)

Generator: `axtrode/layout/blocks/column.py`, in `make layout` (`python -m axtrode.layout --cell
isfet_column`); sign-off `python -m axtrode.signoff --cell isfet_column`. Every wire is drawn by
our router (`layout/route.py`, A* on li..met4) with the rules of `layout/rules.py`.

![isfet_column](img/layout_isfet_column.png)

| region (bottom up) | what |
|---|---|
| buffer | `classab_buffer` from its own generator (cached canvas), lower-left at the origin, 93 x 244.5 um, `vdd` renamed `vdd_buf` |
| foot | three rings 4 um apart: decoder nfets (vss), decoder pfets (vdd_dec), row switches (vdd); devices parsed from the rendered column template (`XIN/XIP/XDEC/XRS`), so the sizes follow spec/sizing.yaml |
| pixel rows | eight 60 x 70 um tiles stacked at the 70 um pitch from y = 302.65 um, each the `isfet_pixel` canvas (56.4 x 69.6 um) at x 0 plus the column's busses through it; one HVI over each tile so the rows' HVI abut (hvi.2a) |
| busses | 14 signal lines and 3 shields, all inside the 60 um: `vdd vss vref ibias_pix` on met4 over the pixel's left edge (x 0.2-2.3 um, left of its fg met4 riser; met4 is kept out of the rest of the tile, so nothing but the pixel's own met4 lies under the sense plate); on met2 right of the pixel at a 0.45 um pitch (a via pad on one keeps the spacing to the next), from the pixel outwards (issue 30): a vss shield (x 53.8), `pix1..pix8` (54.25-57.4), a vss shield (57.85), `phi1` (58.3), `phi1b` (58.75), a free track, a vss shield at the column edge (59.65); a vss met3 roof over the clocks from the middle shield to the edge one, tied to both by a via2 every 10 um. The clock busses start at row 1 (no foot device takes a clock), their pins there |
| routing | each row: one A* search from all terminals of a net at once to its bus (the cheapest terminal wins), inside the tile (a frame of blockers keeps every route within 60 x 70 um); the output's join kept below the pixel's top band (where its clocks run); each output bus `pix<k>` runs from the foot through rows 1..k and ends at the top of row k. The clocks: from the pixel's own li pins at its right edge, an li stub straight out under a vss met1 strip (tied by a via to each shield over it) to a climb at the clock's bus (`clock_stub`, issue 30). The foot: its own nets, the bus ends, the buffer's input (col) and supplies |
| labels | `pix1..8` and `selb1..8` carry net labels, so the extracted netlist keeps the names the scan bench probes |

Why the busses are split: a bus is reachable only when every layer below it is free at its x
(a route crosses the busses nearer the pixel on a lower layer and climbs at its own bus), and 14
lines in one layer band at a via-pad pitch do not fit the 3.6 um right of the pixel; so four DC
lines ride over the pixel's left edge on met4, the other ten form one met2 band on the right.

Sign-off (2026-12-16, `build/results/signoff_isfet_column.json`): Magic drc(full) 0, KLayout
sky130A_mr (feol, beol, offgrid, floating_met) 0, pin-label 0, zero-area 0, netgen LVS 0 (unique
match, 22 pins equivalent, no property errors; 294 devices / 182 nets after netgen's parallel
merge, 749 drawn), antenna 0, ring check 0. Bounding box 93.3 x 862.5 um = 80 493 um2 (limit
81 654 um2: 93 um buffer width x (8 x 70 + 258 + 60) um). The pixel rows keep the 60 x 70 um pitch;
the foot (row switches W/L 0.42/20 um in one row) and the buffer are wider, 87 and 93 um.

### The clocks shielded from the pixels (issue 30)

**What was wrong.** Before this change the met2 strip ran `phi1 phi1b pix1..pix8` from the pixel
outwards, and each row's clocks joined their busses by A* routes through the pixel's top band.
The extraction of that layout (commit 60f33be; its clock C lines are kept as the fixture
`tests/cases/column_coupling/`) coupled the clocks to the pixels' nets far more than the pixel
alone does, and unequally by row (fF, column / pixel alone):

| pair | pixel alone | column, rows 1..8 |
|---|---|---|
| phi1 - fg | 0.29 | 0.88 every row |
| phi1 - mid | 1.78 | 5.29 every row |
| phi1 - vxg | 0.36 | 0.51 |
| phi1b - vxg | 0.10 | 0.35 |
| phi1b - mid | 3.92 | 6.19 .. 7.02 |
| phi1b - out (pix<k>) | 0.08 | 7.22, 3.63, 2.54, 1.97, 1.62, 1.40, 1.20, 1.07 (pix<k> beside phi1b, nearer each row's bus) |

With issue 17's pixel the drift this left was already small: extracted ff_85C_3v6 0.114-0.119 mV/s
on rows 1..8 against 0.090-0.091 schematic (ratio 1.3; `python -m axtrode.benchlib.column hold`
before this change, 2026-12-17), not the issue's 0.11-0.44.

**What changed** (`axtrode/layout/blocks/column.py`, `blocks/pixel.py`, `layout/rules.py`):
- the strip order above: outputs nearest the pixel behind a vss shield along its edge, a vss shield
  between outputs and clocks, the clocks beyond the Cs plates (the Cs bottom plate, `mid`, ends
  at x 56.2 um: the old clock busses at 53.8-54.3 ran under it), a vss met3 roof over the clocks
  and a vss shield at the column edge (the next column's pixel lies beyond it);
- the pixel has its clock pins (li) at its right edge above MS1's well (`plan.pixel.clk.*`), its
  own router bringing the clocks there, so a parent adds no clock wire inside the pixel;
- the column joins each pin to its bus by a straight li stub under a vss met1 strip (tied to every
  shield it passes) that lies between the stub and each output bus it crosses;
- the output's join runs below the pixel's top band; the clock busses start at row 1.

Three layouts were extracted on the way (unmet record of `clock_coupling_excess`): the clocks moved
beyond the outputs with A* joins kept 0.3-1 um off the pixel's nets (worst excess 1.07 fF), the
edge pins with shielded stubs (0.162 fF: the clock busses still ran into the foot beside pix8's
join), and the landed one.

**Measured** (`column_coupling` bench, `axtrode/benchlib/coupling.py`: every row, clock and pixel
net found by connectivity in `build/pex/isfet_column.spice` against `build/pex/isfet_pixel.spice`;
commit 183298a, 2026-12-17). The pixel alone changed with its pins (phi1b - mid 3.92 -> 4.88 fF,
phi1 - out 0.56 -> 0.95, phi1 - fg 0.29 -> 0.42, phi1 - d 0.96 -> 0.69 fF; phi1b - vxg 0.10 -> 0.11).
In the column every row is now the same, and the column adds (fF, column minus pixel alone):

| pair | rows 1..8 |
|---|---|
| fg, vxg, vx, d (both clocks) | -0.012 .. 0 |
| phi1 - mid, phi1b - mid | +0.0014, +0.0019 .. +0.0048 |
| phi1 - out, phi1b - out | +0.002 .. +0.036, +0.004 .. +0.030 (growing ~0.004 a row: pix<k> passes k rows' stubs) |

The row `clock_coupling_excess` (limit 0 fF: no more coupling than the pixel alone) holds the
largest: **0.036 fF, FAIL**, recorded out of reach in `spec/unmet.yaml` (each output bus passes
over the clock stubs of the rows below its own; the vss strip takes the overlap away, and its
edges leave ~0.004 fF a crossing; no crossing needs the clocks and the outputs on opposite sides
of the pixel, which the pitch does not give). Against the old layout the column's totals went
phi1 - fg 0.88 -> 0.42, phi1 - mid 5.29 -> 1.89, phi1 - vxg 0.51 -> 0.39, phi1b - vxg 0.35 -> 0.11,
phi1b - mid 6.2..7.0 -> 4.89, phi1b - out 7.22..1.07 -> 0.08..0.11 fF. Sign-off: every count 0,
area unchanged (93.3 x 862.5 um).

**Per row** (the `column_hold` records of `make` at commit 183298a, 2026-12-17, and `python -m
axtrode.benchlib.column hold --corner ff_85C_3v6 --style hrhc` for the hrhc line; mV/s; mid - fg
10 ms after phi1 opens, in mV; the datasheet's column section has every row and corner):

| view | corner | drift rows 1..8 | law -k (mid - fg) | mid - fg at the end of reset |
|---|---|---|---|---|
| schematic | ff_85C_3v6 | 0.0897 .. 0.0914 | 0.0862 .. 0.0913 | +0.031 .. +0.035 |
| extracted | ff_85C_3v6 | 0.1201 .. 0.1233 | 0.1176 .. 0.1204 | -0.195 .. -0.201 |
| extracted, `ngspice(hrhc)` | ff_85C_3v6 | 0.0945 .. 0.0987 | 0.0944 .. 0.0980 | -0.047 .. -0.053 |
| schematic | ss_85C_3v0 | 0.0954 .. 0.0978 | 0.0936 .. 0.0971 | +0.054 .. +0.055 |
| extracted | ss_85C_3v0 | 0.1034 .. 0.1070 | 0.1031 .. 0.1051 | -0.027 .. -0.028 |

Every row's extracted drift is within 1.5x of the same row's schematic drift: at most 1.36x
(row 4, ff_85C_3v6), 1.11x (row 2, ss_85C_3v0), 1.09x (hrhc at ff_85C_3v6). Before issue 17's pixel
and these shields the issue measured 0.111 .. 0.443 extracted against 0.115 .. 0.123 schematic.
The hrhc extraction is Magic's `extract style
ngspice(hrhc)` of the signed-off GDS (`pex_style` in `benchlib/column.py`, wiring R on col and out
as the sign-off's); no other extraction variant was run here (issue 20 takes the RC corners).
The datasheet's column section carries the same table from the `column_hold` records.

**The law** (`axtrode/benchlib/leaklaw.py`). In hold the only junction on fg is MS1's fg-side
drain in its own n-well on `mid`, so the output moves by slope = -k (V(mid) - V(fg)), k = g/Cf, g
the conductance of MS1 alone between mid and fg (phi1b at VDD, fg at the bench's level), measured
per corner by a two-point .op on the netlist's own MS1: k = 0.329-0.330 /s at 85 C in every
process section (the junction model has no process corner), |k| < 0.001 /s at 27 C and -40 C
(the .op's resolution; those holds sit at the windows' floor, ~0.003 mV/s). Every hold-drift
bench writes mid and fg beside the output and records the law's figure: `leakage_drift` and
`leakage_drift_mc` (pixel), `leakage_drift_mc` (diff, the pixel's minus the reference's),
`unselected_drift` and `unselected_drift_mc` (column), the info rows hold_drift_27/65/85C and
hold_drift_mc_60s. A figure the law misses by more than 25 % of the larger (or 0.02 mV/s, the
floor) is recorded unmeasured (`leaklaw.check`): a factor of 2, a sign or min for max fails.
Measured agreement (schematic, 2026-12-17): pixel ff_85C 0.0911 / law 0.0863, ss_85C 0.0946 /
0.0927; pixel Monte Carlo 0.740 / 0.739 (ff), 0.734 / 0.731 (tt 85 C); diff 0.846 / 0.841, 0.833
/ 0.830; column above.

**Monte Carlo** (`column_hold_mc`, row `unselected_drift_mc`, limit 1 mV/s): the hold deck on
whole mismatched columns, one column a deck (four in one deck took 12 min against ~1.5 min for
one), deck j seeded seed + j; a sample is a pixel (four columns, 32 pixels, in CI); per window
(window i of every row) abs(mean) + 3 sigma (ddof = 1) of every pixel's slope, the largest over
the windows. CI holds the schematic view (row `ci_views`), `make characterize` both (25 columns,
200 pixels). Schematic, 32 pixels, seed 20261216 (2026-12-17): **ff_85C_3v6 0.682 mV/s** (law
0.675; mean 0.089, sigma 0.198), **tt_85C_3v3 0.675** (law 0.667; mean 0.093, sigma 0.194): PASS,
as the single pixel's 0.740 / 0.734.

### Extracted view

Parasitic netlist `build/pex/isfet_column.spice` (coupling and ground C everywhere, wiring R on
`col` and `out`). Measured (extracted, 2026-12-16; `build/results/column_*__extracted.json`):

| row | tt_27C_3v3 | ss_85C_3v0 | ff_-40C_3v6 | ff_85C_3v6 | limit |
|---|---|---|---|---|---|
| scan_read_error (mV) | 0.0014 | 0.0108 | 0.0016 | 0.0163 | <= 1 |
| scan_step_error (%) | -1.780 | -1.775 | -1.773 | -1.773 | +-3 |
| crosstalk (mV) | 0.324 | 0.321 | 0.324 | 0.319 | <= 0.5 |
| unselected_drift (mV/s), `column_hold` (2026-12-17, after issue 17's guard buffer; was 0.0039 / 0.347 / 0.0032 / 0.443) | 0.0063 | 0.109 | 0.0054 | 0.119 | <= 1 |
| row_switch_injection (mV) | 0.0004 | 0.0007 | 0.0001 | 0.0004 | <= 1 |
| select_overlap_time (us) | 0.0048 | 0.0027 | 0.0020 | 0.0049 | <= 0.01 |
| pixels_quiescent_current (uA) | 1.782 | 1.778 | 1.787 | 1.787 | <= 3.2 |
| decoder_quiescent_current (uA) | 0.00002 | 0.00016 | 0.000001 | 0.0015 | <= 0.1 |
| buffer_quiescent_current (uA) | 1.096 | 1.093 | 1.106 | 1.105 | <= 1.5 |
| total_quiescent_current (uA) | 2.877 | 2.871 | 2.893 | 2.894 | <= 4.8 |
| powerup_rows_selected | 1 | 1 | 1 | 1 | = 1 |
| powerup_overlap | 1 | 1 | 1 | 1 | <= 1 |

What the layout adds, and the smallest margins:
- **crosstalk 0.32 mV (margin 0.18 mV)**: a row-to-row coupling of the stacked pixels. The
  extraction puts 0.90 fF between `fg<k>` and `pix<k+1>` (0.06 fF to the rows beyond), the same
  for every k; row 4's +2 pH step (~104 mV on `pix4`) reaches `fg3` through it: 0.9 fF / ~290 fF
  Cf x 104 mV = 0.32 mV, as measured. Where it sits is not yet found (likely li..met3 fringe between the top of pixel k -- the ISFET MP0 and its fg gate wiring -- and the next pixel's Cf row with its `out` plates, which a met4 line does not screen): two layout changes left the
  0.90 fF unchanged -- each output bus run the whole height of its row (so that no other output
  line is the one nearest a plate; kept), and a vss met4 line along each row's top edge between
  the plate's edge and the next pixel's Cf row (`SHIELD` in `blocks/column.py`, off: it only
  added 9 fF from fg to vss). Next: extract a two-row cut with the strip busses removed one at a
  time to locate it.
- **step error -1.78 % (margin 1.2 %)**: the plates' parasitic C to vss, vdd and ibias_pix
  (~40, 9, 10 fF on `fg4`) divides the pH signal against Cp; the same in every corner (it is C).
- **unselected_drift**, `column_hold`: 0.44 mV/s at ff_85C on row 8 before issue 17's pixel and
  issue 30's shields; since, 0.120-0.123 mV/s on every row (schematic 0.090-0.091; above).

CI cost of the column (measured on this shared machine, 2026-12-16): `make layout` +7.3 min (one
process: the pixel canvas 1 min, eight rows ~45 s each, the foot 1 min; `LAYOUT_JOBS=2` routes two
rows at once, 3.6 min), sign-off +1.7 min, extracted benches (`column_scan` + `column_powerup`, 4
CI corners, 2 at a time) 4 min 14 s wall (`python -m axtrode.bench --mode ci --view extracted
--only column`), the planted layout fault 23 s (two LVS runs on the column canvas `make layout`
cached). Since issue 16 `column_hold` adds 79 s (schematic) and 230 s (extracted) on 2 cores
(2026-12-17, above). The longer forms (full corner set, both views) run in `make characterize`
(`column_hold`: 45 corners x ~40 s schematic and ~100 s extracted of one core). Since issue 30
`column_hold_mc` adds 292 s (schematic, 8 decks, 2 at a time on 2 cores, `bash .ci/run` at 183298a
on a loaded machine); `make characterize` runs it at 25 columns a corner on both views (an
extracted column deck ~100-500 s).
