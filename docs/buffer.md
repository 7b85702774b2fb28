# classab_buffer — rail-to-rail class-AB unity-gain buffer

SKY130 `g5v0d10v5` devices only, 3.3 V, pins `vdd vss ibias in out`; `out` is tied inside the
cell to the inverting inputs (unity-gain follower). Template: `netlist/classab_buffer.spice.in`;
sizes: `spec/sizing.yaml` section `buffer`, written by `axtrode/sizing/buffer.py` (its hand
analysis is in `docs/sizing.md`). Benches: `axtrode/benchlib/buffer.py`. Planted fault:
`axtrode/faultlib/buffer_faults.py`. Tests: `tests/test_buffer_benches.py`.

## Topology and why

```
 vdd ──MPS1(12-stack,m=3)──t1──MPC1──x1──MFP──y1──MNC1──b1──MNS1(10-stack)── vss
        (150 nA)           │                 │           │      ▲ gate = y1 (cascoded mirror)
 vdd ──MPS2(12-stack,m=3)──t2──MPC2──gp ─┬─ MABP (gate vabp) ─┬─ gn ──MNC2──b2──MNS2── vss
                           │  ▲          └─ MABN (gate vabn) ─┘          │  ▲
   n pair MN1(in)→t2, MN2(out)→t1        │ CCP t2–out, CMP gp–out       │ CCN b2–out, CMN gn–out
   p pair MP1(in)→b2, MP2(out)→b1       MOP (gate gp) ── out ── MON (gate gn)
   class-AB stacks: vdd–MPD1–MPD2–vabp–(1 unit)   vss–MND1–MND2–vabn–(1 unit)
```

* **Rail-to-rail input**: complementary pairs (nfet pair, tail 100 nA; pfet pair in its own
  well tied to its tail, 100 nA), both folded into one summing circuit (Hogervorst/Huijsing
  style): top pfet current sources MPS1/2 with cascodes MPC1/2, bottom cascoded nfet mirror
  MNS1/2 + MNC1/2. **No constant-gm circuit** (budget): gm_total at mid common mode is
  (gm_p + gm_n) ≈ 1.9 × that of one pair at the rails (measured 0.97 and 0.89 uS per device at
  50 nA, `docs/sizing.md`). UGF, offset and phase margin were sized at the worst of those.
* **Class-AB output with a floating class-AB control**: MABP/MABN sit in parallel between the two
  output gates gp/gn, their gates held by translinear stacks (vdd–MPD1–MPD2, vss–MND1–MND2), so
  Vsg(MOP)+Vsg(MABP) = Vsg(MPD1)+Vsg(MPD2) sets the output quiescent current (MOP = 8 × MPD1), and
  either output device can be driven to the rail for a large current while the other stays on.
  A matching floating source MFP in the left branch keeps both branches at the same voltages;
  MFP sits in its own n-well tied to its source x1 (on vdd its drain took ~1 nA from the well at
  85 °C: +1 mV of offset at Vin = 2.9 V, see "Offset").
* **Bias**: every branch is a mirror of the `ibias` pin current (50 nA sunk into the nfet diode
  MNB); cascode gate voltages from long diode stacks (MVCP, MVCN).
* **Compensation**: cascode (Ahuja) Miller caps CCP/CCN (2 × 2.7 pF MIM) from `out` to the
  cascode sources t2/b2 — the output stage gm is only ~14 uS at ~0.3 uA, so plain Miller
  compensation put its right-half-plane zero near the UGF (first try: PM 30° at max load) — plus
  two small direct Miller caps CMP/CMN (0.2 pF, gate–out). Those were added after the probe
  showed the inner cascode-compensation loop (out→Cc→cascode source→gate→out) peaking above
  0 dB at 3–6 MHz once a ±10 uA load current raised gm_out (it oscillated in the sink-step
  transient); with them the loop gain has a single 0 dB crossing at every corner and load
  current tried (0, ±10, ±60 uA, min and max load).
* **Output devices**: the pfet MOP is 4.2/6 — sized for the 10 uA peak-source row with about
  2× margin at ss_85C_3v0 (19 uA), not 10×, so that the row actually constrains it (an 8/2
  pfet sourced 145 uA at ss and still passed with W/10). MON is 8/2 (sinks 400 uA at ss).
* **Offset**: long composite mirror devices (series stacks of L = 20 um units: the model bins
  stop at L ≈ 20 um) because the summing-circuit current sources referred to the input
  (σVt · gm_mirror / gm_pair) dominate; the pairs take the rest of the budget (p: 5 × 20/20,
  n: 3 × 20/10). Every device has AD/AS/PD/PS; multiplied devices carry `m=` and `mult=` both.
  The layout must place the pairs common-centroid with dummies.

## The offset at every supply, the loop over the input range (issue 18)

**What the issue found.** `offset_3sigma` failed at 3.6 V, hot and fast (ff_mm 85 °C 3.6 V, Vin 0.4 V:
2.47 mV with 60 samples, 2.78 mV in the issue's 200-sample bench, limit 2 mV), and the loop rows
were held at Vin = VDD/2 only.

**Where the systematic offset came from** (development bench `python -m axtrode.benchlib.buffer_sysoff`,
nominal models, max load; the design before this issue by `--set abp_w=2.0 --set abp_l=2.0 --set pd2_w=2.0
--set pd2_l=2.0 --set fsp_w=4.0 --set fsp_l=2.0`; run 2026-12-17 at commit a7324f0).
Vout − Vin in mV, with the load's 10 MΩ / without it:

| design, ff 85 °C | Vin 0.1 V | 0.2 V | 0.5 V | 0.8 V | mid | VDD − 0.2 V |
|---|---|---|---|---|---|---|
| before, 3.3 V | −0.418 / −0.241 | −0.380 / −0.218 | −0.129 / −0.081 | −0.058 / −0.042 | −0.038 / −0.038 | −0.011 / −0.034 |
| before, 3.6 V | −2.029 / −1.012 | −1.822 / −0.899 | −0.630 / −0.343 | −0.277 / −0.173 | −0.152 / −0.152 | −0.069 / −0.207 |
| now (MABP 4/4), 3.6 V | −0.041 / −0.053 | −0.041 / −0.052 | −0.018 / −0.021 | −0.013 / −0.014 | −0.012 / −0.012 | +0.003 / +0.005 |

The three candidates of the issue, each measured:
- *Finite loop gain* was real, but a symptom: the DC loop gain at 1 Hz, max load, ff 85 °C 3.6 V was
  59.4 dB at Vin 0.2 V and 70.9 dB at 0.5 V (80.5 dB at mid), so the 0.14 µA that the 10 MΩ draws at the
  low end cost ~1 mV. Half of the offset at 0.1–0.2 V was that load current; the other half was there
  without any load.
- *The input-pair crossover* was not: the offset is smooth through both crossovers (0.5–0.8 V and
  VDD − 1.0 … − 0.7 V) and largest where the p pair works alone, far from them.
- *The class-AB loop's Vds* was, through one device. The BSIM4 substrate current (`show all : isub`)
  of every device at Vin 0.1 V: MABP, the pfet of the floating class-AB control, 1.76 nA at 3.6 V
  (0.33 nA at 3.3 V) out of its 63 nA; the next largest, MOP, 50 pA. MABP sits between the output gates
  at Vsd = gp − gn ≈ VDD − 1.6 V (1.96 V at 3.6 V), and the kit's `pfet_g5v0d10v5` bins around L = 2 µm
  carry ~1000× the impact ionisation of the neighbouring lengths at that bias (one 1:1 device at
  Vsg 1.06 V, Vsd 1.95 V, ff 85 °C: isub 0.06 pA at L = 1.5, 0.59 nA at 1.99, 0.84 nA at 2.0, 28 pA at 2.5,
  0.19 pA at 3, 0.3 fA at 4 µm). The current leaves the right branch at gn: an error current referred to
  the input by the active pair's gm (about 1 µS with one pair: 1 nA is ~1 mV), largest where one pair
  works alone, growing steeply with the supply; and its slope with Vsd is a conductance at gn that took
  the summing node's gain, hence the lost loop gain above. MFP, the matching floating source of the
  left branch (4/2), sits at Vsd = VDD − 2.4 V, below the onset.

**The change.** MABP 2/2 → 4/4 (its stack twin MPD2 follows in `axtrode/sizing/buffer.py`, so the
translinear loop and the output quiescent current are unchanged: 1.11 µA worst, was 1.11), and MFP
4/2 → 8/4 (same W/L, so both floating sources share one length and threshold). Systematic offset now
≤ 0.06 mV at every level and corner tried; DC loop gain at ff 85 °C 3.6 V 83.1–88.8 dB over the levels.
The other buffer rows barely moved (loop gain at mid-supply and the step bench, at the rows' corners
and sf_-40C_3v0, before / after: PM within 0.2°, GM within 0.25 dB (up), UGF and peak source current
unchanged to 3 digits, settling within 0.6 %, overshoot within 0.1 point, peak sink within 1.2 %;
measured by calling the benches' `_loopgain_one` and `_step_one` on both rendered netlists from a
development script that is not committed, 2026-12-17). The layout follows the sizes (netlist-driven generator): `classab_buffer` 23 107 µm² (was
22 735, limit 24 000), every sign-off count 0 for the buffer, front-end, diff and column.

**Input levels.** `spec/spec.yaml` `buffer_inputs.levels`: the buffer's range is its output swing
(brief row 7), so the levels run from `swing_low` (0.2 V) to `swing_high` (VDD − 0.2 V, the swing row's
3.1 V referred to the supply), with `vss+0.5`, `vss+0.8`, `mid`, `vdd-1.0`, `vdd-0.7` between: the two
crossovers, bracketed (the n pair's share of the tail current, measured over the corners, rises from
0 to ½ between 0.3 and 0.9 V; the p pair leaves between VDD − 1.3 and VDD − 0.5 V), and mid-supply.
Both the offset row and the loop rows are held at all seven; each record carries every level's figure
in its detail (`per_input_level`) and names the worst.

**Offset at every supply**, after the change: schematic, 200 samples, seed 20261216, all 45
corners (`python -m axtrode.benchlib.buffer_sysoff --sweep-offset 200`, the same samples as the
bench's; written in `spec/corners.yaml` beside `mismatch_corners`): 1.51–1.64 mV; worst
fs_mm −40 °C 3.0 V, **1.644 mV** at vss+0.5 (mean −0.08 mV, σ 0.52 mV), margin 0.36 mV. The spread sets
it now: σ grows cold; 3.0 V is the worst supply of every section, by 0.01–0.02 mV. Each section's
worst temperature: tt, ss, ff, fs −40 °C, sf 85 °C (`mismatch_corners`); `make characterize` holds those
at 3.0 / 3.3 / 3.6 V (15 corners, 200 samples), CI at 3.0 V (`mismatch_ci`, 60 samples). Per level at
the worst corner: swing_low 1.495, vss+0.5 1.644, vss+0.8 1.183, mid 0.893, vdd-1.0 0.978, vdd-0.7 1.388,
swing_high 1.441 mV. CI form (60 samples, `python -m axtrode.bench --mode ci --block classab_buffer`,
2026-12-17, tree of commit d604967): schematic worst 1.709 mV (fs −40 °C 3.0 V, vss+0.5), extracted worst
1.624 mV (ss −40 °C 3.0 V, swing_low); all five sections pass on both views.

**200 samples, both views** (`python -m axtrode.characterize --only buffer_offset`, the row's full form:
each section's worst temperature at every supply; 2026-12-18, tree of commit 1419394; schematic from
the content cache of the sweep above, same decks), |mean| + 3σ in mV, worst level in brackets:

| section | view | 3.0 V | 3.3 V | 3.6 V |
|---|---|---|---|---|
| tt −40 °C | schematic | 1.625 (vss+0.5) | 1.615 | 1.605 |
| tt −40 °C | extracted | 1.544 (swing_low) | 1.537 | 1.529 |
| ss −40 °C | schematic | 1.640 (vss+0.5) | 1.630 | 1.620 |
| ss −40 °C | extracted | 1.562 (swing_low) | 1.554 | 1.547 |
| ff −40 °C | schematic | 1.611 (vss+0.5) | 1.602 | 1.592 |
| ff −40 °C | extracted | 1.530 (swing_low) | 1.522 | 1.515 |
| sf 85 °C | schematic | 1.603 (swing_low) | 1.593 | 1.583 |
| sf 85 °C | extracted | **1.680** (swing_low) | 1.671 | 1.663 |
| fs −40 °C | schematic | **1.644** (vss+0.5) | 1.634 | 1.624 |
| fs −40 °C | extracted | 1.566 (swing_low) | 1.558 | 1.550 |

Every figure passes; the least margin is 0.32 mV (extracted, sf_mm 85 °C 3.0 V). The extracted view's
worst level is swing_low where the schematic's is vss+0.5: the drawn pair and mirror geometry moves
σ between the single-pair levels by a few per cent.

**Loop rows over the input range.** Schematic, all 45 corners, every level (`python -m
axtrode.benchlib.buffer_sysoff --sweep-loop`; first run 2026-12-17 on the tree of commit 1a9184d): worst PM 56.92° min load / 56.41° max load (ff_-40C_3v6,
vdd-1.0), GM 10.79 dB min load / 13.68 dB max load (sf_-40C_3v0, mid), UGF 11.48 kHz (ff_85C_3v0,
swing_high: one pair alone, hot). The loop rows are now held at the CI corners plus sf_85C_3v0,
fs_-40C_3v6 and the two corners this sweep added, sf_-40C_3v0 (GM) and ff_85C_3v0 (UGF). CI form,
extracted: PM 55.57° / 55.02°, GM 11.58 / 13.82 dB, UGF 10.81 kHz (ff_85C_3v0, swing_high: the thinnest
margin of the loop rows, 8 %). The issue's UGF 11.5 kHz at sf_85C_3v0 with Vin 2.6 V is the same effect
(one input pair alone, hot: the least gm).

**gain_margin_min_load** (new row, ≥ 10 dB, the max-load row's limit and its reason: the margin
protects against a loop-gain error the benches do not see, which does not depend on the load end).
Measured 10.79 dB at sf_-40C_3v0 (schematic), 11.58 dB extracted: it passes, thinly; the R/C corners
(issue 20) will move it (the issue measured 10.7 dB at the `ll` section).

**The undersized output nfet** (deliverable 5). At quiescence the class-AB loop sets MON's gate
voltage, not its current, so MON at W/4 or W/10 runs at a fraction of its current and gm; the output
pole drops and the gain margin at min load with it: 9.33 dB (W/4) and 8.96 dB (W/10) at sf_-40C_3v0,
9.75 / 9.30 dB at ff_-40C_3v6, against 10.79 / 11.44 dB on the real netlist. So `gain_margin_min_load`
catches both, and the planted faults `buffer_output_nfet_w_div4` / `_div10` are now checked by the loop
bench (`axtrode/faultlib/buffer_faults.py`). The large-signal figures still do not see it (sink 36–124 µA
at W/10, the falling step settles alike), as measured in "Planted faults" below.

**Cross-checks** (`tests/test_buffer_crosscheck.py`): every loop figure at every level, at sf_-40C_3v0
and ff_85C_3v0, against Middlebrook's double injection with each injection in its own deck (PM within
0.5°, GM within 1.5 dB, UGF within 1 %) and against T = H/(1 − H) from the closed follower's response
(PM within 4°, UGF within 15 %; GM not, H is too small at the −180° crossing); each row's value is the
least level by Middlebrook too. The offset at tt 27 °C (60 samples) against the Pelgrom hand analysis of
`axtrode/sizing/buffer.py` (predicted 1.475 mV at the worst edge): within 0.75–1.33×, and the mid level
below 0.75× the figure.

## Measured figures (schematic view, CI corners + the rows' sf/fs corners; run of 2026-12-16, final design)

Limits from `spec/spec.yaml`. Loads from `spec/spec.yaml` `loads:` (min: 1 kΩ + 2 pF; max:
1 kΩ + 14 pF ∥ 10 MΩ to mid-supply). Loop gain and step figures from the real-netlist run of
`python -m axtrode.faults --only buffer` (the same benches), the others from the benches' ci form;
"–": the row is not held at that corner.

| parameter (unit) | limit | tt_27C_3v3 | ss_85C_3v0 | ff_-40C_3v6 | ff_85C_3v6 | sf_85C_3v0 | fs_-40C_3v6 | worst margin |
|---|---|---|---|---|---|---|---|---|
| buffer_quiescent_current (uA) | ≤ 1.5 | 1.069 | 1.096 | 1.037 | 1.056 | – | – | 0.404 |
| phase_margin_min_load (deg) | ≥ 45 | 57.81 | 58.1 | 57.51 | 57.93 | 57.44 | 57.82 | 12.4 |
| phase_margin_max_load (deg) | ≥ 45 | 57.02 | 57.34 | 56.62 | 56.99 | 56.15 | 57.14 | 11.1 |
| gain_margin_max_load (dB) | ≥ 10 | 13.64 | 14.03 | 13.5 | 14.28 | 15.87 | 13.87 | 3.5 |
| unity_gain_frequency (kHz) | ≥ 10 | 21.96 | 18.91 | 27.51 | 19.32 | 18.95 | 27.45 | 8.91 |
| settling_time (us) | ≤ 500 | 96.94 | 105.4 | 87.03 | 103.4 | 107.5 | 86.49 | 392 |
| overshoot (%) | ≤ 15 | 11.69 | 11.81 | 11.31 | 12 | 12.16 | 11.13 | 2.84 |
| overshoot_max_load (%) | ≤ 15 | 13.24 | 13 | 13.46 | 13.29 | 13.7 | 13.18 | 1.3 |
| peak_source_current (uA) | ≥ 10 | 35.05 | 20.4 | 63.44 | 40.39 | 20.36 | 64.55 | 10.4 |
| peak_sink_current (uA) | ≥ 10 | 650.9 | 365.4 | 1191 | 658.4 | 412.1 | 1089 | 355 |
| output_swing_low (V) | ≤ 0.2 | 0.0001905 | 0.0002674 | 0.0001397 | 0.0002422 | – | – | 0.2 |
| output_swing_high (V) | ≥ 3.1 | 3.296 | 3.295 | 3.297 | 3.295 | – | – | 0.195 |
| thd (%) | ≤ 1 | 0.003664 | 0.005832 | 0.002186 | 0.002583 | – | – | 0.994 |

Offset: see the section "Offset (issue 8, deliverable 8)" below (200 samples at every section's mismatch twin).

Load steps (±10 uA at max load, tt; run before the issue-8 changes): peak deviation 102 mV (source; the 10 uA step is a third
of the pfet's 34 uA drive at tt) / 55 mV (sink), recovery to 1 mV in 19 / 16 us, after release
18 / 15 us; IDD before 1.02 / 0.98 uA, 20 us after release 1.02 / 1.06 uA (quiescent limit 1.5 uA).
Output quiescent current 0.31 uA per output device at tt.

Bode plot (all CI corners, min and max load), `docs/img/buffer_loopgain.png`:

![loop gain](img/buffer_loopgain.png)

## How each figure is measured

* **Loop gain**: the bench makes an open-loop copy of the subcircuit (the gates on the out wire,
  found by connectivity, moved from `out` to a new port `fb`) and puts Tian's probe in that wire: a 0 V source (voltage
  injection, AC 1) from `out` to `fb` and a current source into `out` (current injection, AC 1),
  two AC runs in one deck, T = −1/(1 − 1/(2(AD − BC) + B + C)) (A, B: i(probe), v(out) under
  voltage injection; C, D: under current injection). Checked against a textbook loop in
  `tests/test_buffer_benches.py` (closed form). The DC point is that of the closed loop. Both
  loads are instances in one deck per corner; the input is stepped through the levels of
  `buffer_inputs` by `alter` (two AC runs a level; one copy per level in one circuit needed dynamic
  gmin stepping at every analysis, 94 s against 11 s a corner, same figures). Each row is the least
  level. GM = −|T| at the −180° crossing.
* **Steps** (one transient per corner, four instances): 1 V input step (1.15→2.15 V at
  3.3 V; mid ± 0.5 V), 1 us edge; 100 mV step at min load; ±10 uA load steps (source / sink
  instances), released after 130 us; then the load current of those instances is ramped
  0 → 300 uA in 80 us (quasi-static) and on to 5 mA: the peak current is where |Vout − Vin|
  has grown by 100 mV from its zero-load value. (A faster ramp, 5 mA in 130 us, gave a dynamic
  100 mV error at ~13 uA at 85 °C: that is slew, not drive, so the ramp was slowed.)
* **Swing**: one transient per corner: a slow input ramp 0 → VDD in 100 ms (33 V/s; lag about
  0.2 mV at the UGF, against the 10 mV band) and, in the same run, the THD sine (1.92 Vpp,
  10 Hz, max load; harmonics 2–10 of the period 25–125 ms). A point-by-point `.dc` sweep
  needed gmin stepping at every point and took minutes per corner, hence the ramp. The range
  is the contiguous range around mid-supply with |Vout − Vin| ≤ 10 mV; the sweep covers the
  rails, so 0.0002 V is "the ramp's bottom" (the output follows to within 0.5 mV of the rail at
  the 10 MΩ DC load), likewise the top.
  **output_swing_high is recorded referred to the nominal 3.3 V supply**, value = top −
  (VDD − 3.3 V), because the row's conditions say "at 3.0 V supply the top is VDD − 0.2 V"
  while its limit is a fixed 3.1 V; the raw top is in the record's detail. See "open points".
* **Quiescent**: `op` at Vin = VDD/2, max load (no DC load current at mid-supply). The value is
  the vdd-pin current plus the 50 nA ibias reference (counted, conservatively).
  **Pixel + buffer**: the pixel (colleague's `netlist/isfet_pixel.spice.in`) in sense phase
  (phi1 low, fg held at its reset point by a 1e19 H inductor to out, the pixel bench's method)
  drives the buffer input; value = current of both vdd pins; ibias references and vref excluded
  as the row says. The pixel output sits at 2.04–2.72 V there, not at mid-supply.
* **Offset**: see "Offset" below: per sample `setseed <seed+i>`, `mc_source`, one `op` (three
  copies, one per input level) from a nominal `.nodeset`; ci: 60 samples, `--mode full`: 200, at
  every section's mismatch twin.
* **Extracted view**: every bench reads `build/pex/classab_buffer.spice`; absent → value None,
  error "no extracted netlist". The loop-gain bench opens the loop **by connectivity**
  (`open_loop_subckt`, `axtrode/netlist.py` `resistive_net` / `break_gates`): the feedback wire is
  the pin `out` plus every node joined to it through resistors (extresist splits the extracted out
  net into pieces; they are found by the R elements, not by their names), and every MOS whose gate
  is on that wire — the n and p inverting inputs — gets its gate on a new pin `fb`; the probe sits
  between `out` and `fb`. It fails (records an error) unless both an nfet and a pfet gate were
  found. Device names are never used (Magic calls them X0, X1, ...). Test:
  `tests/test_buffer_benches.py::test_loop_break_by_connectivity_on_extracted_like_netlist`
  (`tests/cases/buffer_extracted_like.spice`: renamed devices, out split by resistors, continuation
  lines, look-alike net names that must not move).

## Offset (issue 8, deliverable 8)

**Statistic and conditions** (`spec/spec.yaml` row `offset_3sigma`): |mean| + 3σ (ddof = 1) of
Vout − Vin over N fixed-seed Monte Carlo samples, max load, at every level of `buffer_inputs` (was
Vin = 0.4, 1.65 and 2.9 V before issue 18), worst level; at each process section's `*_mm` twin at its
worst temperature (`spec/corners.yaml` `monte_carlo.mismatch_corners`). N = 200 in the full run,
`monte_carlo.offset_ci_samples` = 60 in CI.

**Every supply (issue 16).** The row had been held at 3.3 V only, where `spec/corners.yaml` sets the
supply to 3.0 / 3.3 / 3.6 V: the full run (`make characterize`) now holds each section at every
supply (`monte_carlo.mismatch_supplies`, 15 corners), CI each section at its worst supply by a
sweep written beside `monte_carlo.mismatch_ci` (schematic, 60 samples, |mean| + 3σ in mV at
3.0 / 3.3 / 3.6 V):

| section (temperature) | 3.0 V | 3.3 V | 3.6 V | CI holds |
|---|---|---|---|---|
| tt (27 °C) | 1.532 | **1.535** | 1.509 | 3.3 V |
| ss (−40 °C) | 1.492 | 1.496 | **1.498** | 3.6 V |
| ff (85 °C) | 1.547 | 1.531 | **2.471** | 3.6 V |
| sf (−40 °C) | 1.458 | 1.461 | **1.461** | 3.6 V |
| fs (85 °C) | 1.582 | 1.579 | **1.716** | 3.6 V |

At ff_mm 85 °C 3.6 V the row failed (2.47 mV against 2 mV; the issue's independent 200-sample
bench 2.78 mV, extracted 2.76): mostly systematic (Vin 0.4 V: mean −1.11 mV, σ 0.45 mV; at 3.3 V the
mean is −0.20 mV). Found and fixed by issue 18 (MABP's substrate current, above); the levels, the
corners and this table were replaced then (the table is the design before issue 18, three levels).

**Reproducible.** Sample i is drawn by a literal `setseed <seed + i>` then `mc_source`
(`axtrode/ngspice.py` `mc_control`; ngspice's `setseed` takes no expression, so the lines are
unrolled), so sample i is the same whichever deck or worker draws it; the samples are cut into one
deck per worker. Every `op` starts from a `.nodeset` of the deck's own nominal (non-`_mm`)
operating point, part of the deck text (an `op` from scratch needed dynamic gmin stepping on
every sample: about four times the time). Proven by
`tests/test_buffer_benches.py::test_offset_monte_carlo_reproducible_any_worker_count`
(simulation cache off: 1, 2, 3 and again 2 worker decks give byte-identical offsets and the same
figure). One buffer copy per input level, all drawn by the same `mc_source` of sample i: the
three levels are independent populations, each level's statistic is what the row holds.

**What was wrong (the issue's 2.77 mV at ff_mm 85 °C).** The spread (3σ ≈ 1.2–1.5 mV) was not the
problem; a *systematic* offset was, hot only, and largest at Vin = 0.4 V: −1.2 mV at ff 85 °C,
−2.3 mV at sf 85 °C (nominal models, no mismatch), against ≤ 0.25 mV at 27 °C. Found by putting
0 V sources in every branch of the summing circuit (ff 85 °C, nominal) and reading the currents:

1. *p pair alone (Vin = 0.4 V):* the bottom mirror's output MNS2 sank 0.5–1.3 % less than its input
   MNS1 (−1.15 nA at sf 85 °C). The right cascode MNC2 has its drain on `gn`, the output nfet's gate,
   which is only 0.60–0.64 V hot on fast-n silicon, while vcn put the cascode sources b1/b2 at
   0.59–0.64 V: MNC2 sat at Vds 0.04 V (triode), so b2 ≠ b1 by up to 52 mV and the 15-unit bottom
   stacks (2.5/20, barely saturated) copied the difference into a ratio error. Fix: vcn stack
   5 → 3 units (b1/b2 0.1–0.13 V lower) and bottom units 2.5/20 → 5/20 (the stack's Vdsat falls, so it
   stays saturated at the lower drain; in strong inversion the mirror's input-referred mismatch
   σVt·gm_m goes as 1/L, not W, so the wider unit costs nothing in spread and gains a little in weak
   inversion). vcn 2 units was worse again (the bottom stack leaves saturation).
2. *n pair alone (Vin = 2.9 V):* the left branch gained ~1 nA inside the floating source MFP (source
   current 100.37 nA, drain 101.33 nA at ff 85 °C): its n-well on vdd, its drain y1 at 1.2–1.3 V.
   Removing its junction areas changed nothing; tying its well to its own source x1 removed it
   (−0.04 nA left). MFP now sits in its own n-well tied to x1 (netlist comment). MABP, the matching
   device of the right branch, showed no such current (its gate–drain/well biases differ) and keeps
   its well on vdd.

Systematic offset after the fix (nominal models): worst −0.52 → with 5/20 units −0.37 mV (ff 85 °C,
0.4 V); ≤ 0.1 mV at 1.65 and 2.9 V everywhere; ≤ 0.1 mV at −40 °C.

**Measured, 200 samples, seed 20261216** (this design; the 3σ is per level, the figure is the worst level):

| section (mm twin) | T | Vin 0.4 V mean / σ | 1.65 V mean / σ | 2.9 V mean / σ | |mean| + 3σ (worst) | margin to 2 mV |
|---|---|---|---|---|---|---|
| tt_mm | 27 °C | −0.09 / 0.484 | −0.01 / 0.285 | −0.02 / 0.477 | **1.544** (0.4 V) | 0.46 |
| tt_mm | 85 °C | −0.19 / 0.417 | −0.04 / 0.288 | −0.04 / 0.484 | 1.487 (2.9 V) | 0.51 |
| tt_mm | −40 °C | −0.03 / 0.488 | −0.00 / 0.279 | −0.02 / 0.463 | 1.497 (0.4 V) | 0.50 |
| ss_mm | 85 °C | −0.10 / 0.433 | −0.02 / 0.287 | −0.03 / 0.482 | 1.472 (2.9 V) | 0.53 |
| ss_mm | −40 °C | −0.02 / 0.489 | −0.00 / 0.278 | −0.02 / 0.461 | **1.487** (0.4 V) | 0.51 |
| ff_mm | 85 °C | −0.43 / 0.405 | −0.09 / 0.290 | −0.07 / 0.485 | **1.649** (0.4 V) | 0.35 |
| ff_mm | −40 °C | −0.06 / 0.488 | −0.01 / 0.279 | −0.02 / 0.465 | 1.525 (0.4 V) | 0.48 |
| sf_mm | 85 °C | −0.22 / 0.381 | −0.07 / 0.287 | −0.05 / 0.482 | 1.493 (2.9 V) | 0.51 |
| sf_mm | −40 °C | −0.03 / 0.491 | −0.00 / 0.278 | −0.02 / 0.463 | **1.502** (0.4 V) | 0.50 |
| fs_mm | 85 °C | −0.18 / 0.452 | −0.03 / 0.289 | −0.03 / 0.484 | **1.533** (0.4 V) | 0.47 |
| fs_mm | −40 °C | −0.03 / 0.487 | −0.00 / 0.280 | −0.02 / 0.464 | 1.492 (0.4 V) | 0.51 |

(all at 3.3 V, mV; bold = the section's worst temperature, held in CI.) Worst: ff_mm 85 °C,
Vin 0.4 V, 1.65 mV (limit 2.0; before the fix the same bench read 2.88 mV there with 60 samples,
and sf 85 °C carried −2.34 mV of systematic offset alone). Cold, the systematic part vanishes
(≤ 0.06 mV) but σ at Vin 0.4 V rises to 0.49 mV (the mirrors leave weak inversion), so ss and sf
are worst at −40 °C by a hair, ff and fs at 85 °C, tt at 27 °C; `mismatch_corners` holds exactly those.

**CI sample count.** CI draws the first 60 of the same 200 samples (same seeds). The figure's
standard error is σ·sqrt(1/N + 9/(2(N−1))); at the worst corner (σ = 0.41 mV, margin 0.35 mV)
its 95 % half-width is 0.24 mV at N = 60 (0.34 mV at N = 30: the verdict could flip), so the CI
verdict agrees with the 200-sample one. 95 % interval of σ (χ²): N = 60 [0.85, 1.22] × σ̂,
N = 200 [0.91, 1.11] × σ̂. Measured, CI form (60 samples, schematic): tt 27 °C 1.527, ss −40 °C
1.469, ff 85 °C 1.690, sf −40 °C 1.480, fs 85 °C 1.538 mV (200 samples: 1.544, 1.487, 1.649, 1.502,
1.533): same verdict, within 0.05 mV. CI time: 5 corners × 60 samples ≈ 1 min per corner on 2 workers
(an unloaded machine is faster), one extra nominal `op` per corner for the nodeset.

**Top current-source stacks** (the issue's "last unit at Vds 0.11 V < Vdsat 0.135 V"): with the
3-unit vcp stack (previous session) the last unit MPS1/2_12 is saturated at every corner checked,
at Vin 0.4 and 2.9 V: tt 27 °C 0.195 V vs Vdsat 0.132 V, ss 85 °C 3.0 V 0.25 vs 0.15, ff 85 °C 3.6 V
0.23 vs 0.15, ss −40 °C 3.0 V 0.15 vs 0.11; tightest sf −40 °C 3.0 V: 0.130 vs 0.112 V (18 mV). Their
top-source currents match to 0.004 nA in the branch-current probe: they are not an offset source.

**Area trade.** Against the design before this issue (pairs p 5 × 20/20, n 3 × 20/10; bottom mirror
10 units of 2.5/20): pairs 8 × 20/20 and 6 × 20/10 (previous session, +3 600 µm² of gate), bottom mirror
15 → units of 5/20 (2 × 15 × 100 = 3 000 µm² of gate, was 2 × 10 × 50 = 1 000), MFP in its own small
n-well (one extra well island, ~4/2 device), CC 40 → 48 µm (MIM, over the device rows). The 5/20
bottom units are what bought the hot systematic (the spread was already inside the limit); the
alternative, a larger p pair, cuts only σ (pair share ≈ half the variance at Vin = 0.4 V: 8 → 12 units
would take 3σ from 1.21 to ~1.1 mV for +3 200 µm²) and leaves the −0.4 to −1.1 mV systematic. The
layout (`axtrode/layout/blocks/buffer.py`, other helper) follows `spec/sizing.yaml`; its area row
(≤ 24 000 µm²) is checked there.

## Area against offset (area row, 2026-12-16)

The layout row `area` <= 24 000 um^2 failed at 27 393 um^2 (30 242 um^2 once the bottom mirror
went to 5/20 units). The gate area was cut where it bought little offset, each step measured with
the offset bench (60 samples, CI seeds; `build/exp`-style runs of `offset_samples` on a rendered
copy of the netlist with the sizes overridden), then the generator was run unchanged:

| variant (60 samples) | tt 27 °C: mean / σ at 0.4, 1.65, 2.9 V (mV) | figure tt | figure ff 85 °C |
|---|---|---|---|
| before (top 3.3/20, pairs 20 um, bottom 5/20) | −0.12/0.470, 0.06/0.287, 0.01/0.500 | 1.527 | 1.690 |
| top units 1.1 um | 0.10/0.655, 0.17/0.408, 0.13/0.576 | 2.064 | – |
| top units 2.0 um | −0.05/0.498, 0.09/0.303, 0.04/0.484 | 1.545 | 1.665 |
| **adopted**: top 2.0, MPB2 3 × 0.5/20, bottom 5/16, pair units 15 um | 0.02/0.446, −0.06/0.368, 0.02/0.505 | 1.535 | 1.531 |

* **MPB2** (the top sources' diode, one ibias) 12 × 3.3/20 → 3 × 0.5/20, i.e. `topd_w` = top_w/4 at
  a quarter of the length: the same W/L as one MPS column, so the ratio stays top_m = 3. Its
  threshold is common to MPS1 and MPS2: its area bought no offset. (Template: three units.)
* **Top sources** 3.3 → 2.0 um units. Not free: at 1.1 um σ at 0.4 V rose from 0.47 to 0.66 mV
  (the stacks are not deep enough in strong inversion for σVt·gm to be width-independent); at
  2.0 um the change is within the 60-sample noise. Headroom: the last unit MPS1/2_12 now sits at
  Vds 0.160 / Vdsat 0.152 V (tt, 0.4 V), 0.193 / 0.180 (ss 85 °C 3.0 V), and just under Vdsat
  cold at low supply (sf −40 °C 3.0 V: 0.116 / 0.124 V; ss −40 °C 3.0 V: 0.122 / 0.129): the
  cascode MPC above it is deep in saturation (0.9–1.2 V) and both stacks sit alike, so the
  systematic offset there is 0.009 mV (nominal models; 3.3 um units: −0.010 mV).
* **Bottom mirror** 15 × 5/20 → 15 × 5/16: the stack folds five gates a row (three rows, not
  four). The hot systematic offset fell (ff 85 °C, Vin 0.4 V: −0.45 → −0.20 mV at 60 samples,
  nominal −0.24 mV): the shorter stack has the lower Vdsat, the same direction as the 2.5 → 5 um
  fix above.
* **Pairs**: units 20 → 15 um wide, same counts and patterns (p 8 × 15/20, n 6 × 15/10).

Gate area 17 650 → 12 360 um^2; the cell is 92.7 × 245.3 um = 22 735 um^2 (docs/layout_blocks.md).
CC is unchanged (48 × 48: the sizing's gm estimate barely moves). Offset after the change,
schematic, seed 20261216, at `monte_carlo.mismatch_corners`:

| section (mm twin) | CI form, 60 samples | 200 samples: 0.4 V mean/σ, 1.65 V, 2.9 V | 200 samples figure (worst level) | margin |
|---|---|---|---|---|
| tt 27 °C | 1.535 | −0.04/0.493, −0.08/0.312, 0.04/0.514 | 1.585 (2.9 V) | 0.42 |
| ss −40 °C | 1.496 | −0.01/0.496, −0.07/0.306, 0.05/0.496 | 1.535 (2.9 V) | 0.47 |
| ff 85 °C | 1.531 | −0.25/0.424, −0.12/0.316, 0.02/0.522 | 1.587 (2.9 V) | 0.41 |
| sf −40 °C | 1.461 | −0.01/0.488, −0.07/0.302, 0.05/0.485 | 1.504 (2.9 V) | 0.50 |
| fs 85 °C | 1.579 | −0.10/0.474, −0.09/0.319, 0.04/0.532 | **1.635** (2.9 V) | 0.37 |

(before the change, 200 samples: worst 1.649 mV, ff 85 °C at 0.4 V.) Other schematic rows after the
change (benches' ci form, CI corners plus the rows' sf_85C_3v0 / fs_-40C_3v6): phase margin min load
58.96–59.98°, max load 58.18–59.23° (worst ff_-40C_3v6 / sf_85C_3v0; was 56.15° worst), gain margin
14.19–15.87 dB, UGF 20.0–29.1 kHz, overshoot min load 8.90–9.78 %, max load 10.91–11.97 % (worst
ff_-40C_3v6; was 13.7 %), settling 80.5–102.3 us, peak source 19.9 (sf_85C_3v0) – 64.1 uA, peak sink
362–1178 uA, quiescent 1.066–1.110 uA, swing low ≤ 0.0003 V, high (referred) ≥ 3.294 V, THD ≤ 0.0064 %.
Every row passes at every corner it is held at.

## Planted faults (issue 8, deliverable 9)

`axtrode/faultlib/buffer_faults.py`: `buffer_output_{pfet,nfet}_w_div{4,10}`: on a copy of the
rendered netlist the one line `XMOP …` / `XMON …` gets `W=<w/k>` (AD/AS/PD/PS untouched: the
fault is the drawn gate width). Check: loop gain + step bench at the rows' corners (CI set plus
sf_85C_3v0, fs_-40C_3v6), every figure held against its row as `make check` holds it; caught =
the real netlist passes everything and the faulted one fails a row. Records of each run:
`build/faults/buffer_*.json`.

The rows that catch them, with limits from the load, not from the faults:
* `peak_source_current` / `peak_sink_current` ≥ 10 µA (existing rows).
* `overshoot_max_load` ≤ 15 % (new row): 10 mV input step at max load. The buffer's load is
  anywhere between min load (column only) and max load (column 2 pF + 1 kΩ, pad/ESD/trace/ADC
  12 pF, 10 MΩ): the clean-step requirement of the min-load row (15 %) holds at the heaviest end too,
  where the output pole is lowest; the step is small so the loop stays linear (no slewing).
  (Its settling to 1 % of the step is in the record's detail.)

`python -m axtrode.faults --only buffer` (2026-12-16, final design, CC 48 × 48): real netlist PASS on
every row at every corner of the rows; all four faults **CAUGHT**. Failing rows on the faulted netlists:

| fault | failing rows (value; limit) |
|---|---|
| pfet W/4 | peak_source_current 4.19 (tt), 5.92 (ss_85C_3v0), 4.19 (ff_85C_3v6), 5.92 (sf_85C_3v0) µA; ≥ 10 |
| pfet W/10 | peak_source_current 4.5–8.5 µA at all six corners; overshoot_max_load 15.29 % (ff_-40C_3v6), 15.16 % (sf_85C_3v0); ≤ 15 |
| nfet W/4 | overshoot_max_load 15.37 % (sf_85C_3v0) |
| nfet W/10 | overshoot_max_load 15.53 %, peak_source_current 4.60 µA (sf_85C_3v0) |

Same benches, selected figures at the slow-pfet corners ss_85C_3v0 / sf_85C_3v0:

| netlist | PM max load (°) | overshoot min / max load (%) | source (µA) | sink (µA) |
|---|---|---|---|---|
| real | 57.3 / 56.2 | 11.8 / 13.0, 12.2 / 13.7 | 20.4 / 20.4 | 365 / 412 |
| pfet W/4 | 56.0 / 55.2 | 12.1 / 13.6, 12.3 / 14.2 | 5.9 / 5.9 | 366 / 413 |
| nfet W/4 | 55.9 / 53.8 | 12.3 / 13.8, 13.2 / 15.4 | 20.3 / 20.2 | 93 / 109 |
| nfet W/10 | 55.2 / 53.6 | 12.7 / 14.3, 13.6 / 15.5 | 20.3 / 4.6 | 36 / 44 |

(Superseded: see "Later" below.) The nfet faults were caught, but thinly (15.4 / 15.5 % against 15 %, at sf 85 °C only): with the
class-AB loop setting the output quiescent current, a narrower MON keeps its gm (weak inversion)
and mainly loses drive, which the load (≤ 0.2 µA DC into 10 MΩ, 14 pF) does not ask for; a sink
row reasoned from the load would sit far below the 36 µA left at W/10. The issue's "PM 54° → 45°"
was on the earlier design with its lower phase margin.

**Later (same day): the nfet variants left the bench-caught list** (until issue 18's
`gain_margin_min_load`, which catches both: see the issue-18 section above). Once the peak-current ramp of
the step bench started parabolic (no di/dt kick, see buffer_step), the faulted netlists read at most
12.9 / 13.0 % overshoot at max load (nfet W/4 / W/10, sf 85 °C; real 11.6 %), and every other row
passes too; a 1 V falling step at max load settles to 1 mV in 57.0 µs at W, W/4 and W/10 alike
(ss 85 °C and tt), because the large-signal sink is the class-AB gate drive, not the device width.
So an nfet at a quarter or a tenth of its width is not a fault of this specification, and no row was
invented to make it one. The brief's fault is kept where it bites: the pfet (the weak side) at W/4
and W/10 by the benches, and the nfet **drawn** at W/4 against its schematic by LVS
(`classab_buffer_output_nfet_missized`, netgen property errors on the real buffer layout).

Time: 21.5 min wall for the five netlists × six corners × (loop gain + step) on the shared machine
(load average 12–20 from other sessions); the real netlist's decks are cached between faults.

## CI corners (issue 8, deliverable 10)

The four CI corners of `spec/corners.yaml` plus, on the rows where the figure is worst off them:
the loop rows and both overshoot rows also at `sf_85C_3v0` and `fs_-40C_3v6`, the loop rows also at
`sf_-40C_3v0` (least GM) and `ff_85C_3v0` (least UGF), from the 45-corner sweep of issue 18 (above);
the offset row at every section's mismatch twin at its worst temperature and supply
(`monte_carlo.mismatch_ci`: tt, ss, ff, fs −40 °C, sf 85 °C, all at 3.0 V), 60 samples. Peak source current is
worst at the slow-pfet corners ss_85C_3v0 (in CI) and sf_85C_3v0 (20.4 µA both).

## Extracted loop gain on a Magic extraction (deliverable 5, development run)

On a Magic extraction (C everywhere, extresist on `out`) of the layout then in `build/layout/`
(generated before this branch's size changes, so not LVS-matched to them; development only):
the out wire was found as 64 nodes joined by resistors, and exactly 14 gates moved to `fb` —
the 8 fingers of the p pair's out-side device and the 6 of the n pair's — none by name (Magic
called them X9, X24, …). Loop gain at tt_27C_3v3: PM 52.2° (min load) / 50.4° (max load), GM
13.7 dB, UGF 29.6 kHz (that layout still had CC 40 × 40; the schematic with CC 40 read 54.0° at max
load, so the parasitics cost about 3.5°).

## CI time

Measured 2026-12-16 on the shared machine (load average 12–20 from other sessions, 2 workers):
offset CI form (5 mismatch corners × 60 samples), quiescent and swing benches together 5 min 24 s
wall; loop gain + step at the six corners of their rows are part of the fault run below;
`python -m axtrode.faults --only buffer` (real + four faults, six corners, loop gain + step) 21.5
min wall. The extracted view doubles the bench part once a PEX netlist is published. The offset
Monte Carlo costs ~0.4 s CPU a sample (three buffer copies, one `op` from the nodeset) plus one
model load and one nominal `op` per deck.

## What misses, open points

* Offset: met at every supply and level since issue 18 (worst 1.644 mV, 200 samples, fs_mm −40 °C
  3.0 V; margin 0.36 mV). The stability/step table above ("Measured figures") predates CC 48 and the
  offset changes; the current figures at the worst corners are in the issue-18 section.
* Thin margins: `gain_margin_min_load` 10.79 dB (sf_-40C_3v0, schematic) against 10 dB, and UGF
  10.81 kHz extracted (ff_85C_3v0, Vin VDD − 0.2 V) against 10 kHz. Not yet held at the R/C corners
  (issue 20).
* output_swing_high is referred to the nominal supply (above). A cleaner table would state the
  row as a headroom (VDD − top ≤ 0.2 V); that is a spec change for the table's owner, not mine.
* No constant-gm input stage: gm (so UGF) changes ≈ 1.9× over the common mode; the UGF row is held
  at every input level since issue 18 and is least at the swing ends (one pair alone).
* Output quiescent current measured ≈ 0.31 uA per device at tt (designed 0.4 uA): MABP/MABN
  share the floating branch unevenly (≈ 14/86 nA), so the translinear loop settles below the
  design ratio; harmless for the figures above.
* The peak-source margin is 9 uA at ss_85C_3v0 (19.1 vs 10 uA), deliberately (see output devices).
* Extracted view: see "Layout and sign-off" below.

## Layout and sign-off (2026-12-16, after the area change)

![classab_buffer layout](img/layout_classab_buffer.png)

Generator `axtrode/layout/blocks/buffer.py` (netlist-driven, sizes from spec/sizing.yaml; the
floorplan and the latch-up tap strip are in docs/layout_blocks.md). Built by `make layout`,
signed off by `make signoff`; the PEX netlist build/pex/classab_buffer.spice is published.
Sizes at this run: pairs n 6 x 15/10, p 8 x 15/20 per device, both common-centroid
(n: ABBAAB / BAABBA; p: ABBA / BAAB / BAAB / ABBA) with a one-finger dummy at each row end.

| check | count |
|---|---|
| Magic drc(full) | 0 |
| KLayout sky130A_mr.drc feol / beol / offgrid / floating_met | 0 |
| kit pin-label purposes / zero-area | 0 / 0 |
| netgen LVS | 0 (match uniquely, pins equivalent, no property errors; 96 devices, 79 nets) |
| Magic antenna | 0 |
| guard-ring check | 0 |
| **area** | **22 735 um^2 (92.7 x 245.3 um) against <= 24 000: PASS (margin 1 265 um^2)** |

Extracted view on this layout (`python -m axtrode.bench --block classab_buffer --view extracted`,
ci form, the rows' corners):

| parameter | limit | extracted (range over corners) | verdict |
|---|---|---|---|
| buffer_quiescent_current | <= 1.5 uA | 1.086-1.104 | PASS 4/4 |
| phase_margin_min_load / max_load | >= 45 deg | 57.2-58.7 / 56.4-57.8 | PASS 6/6 |
| gain_margin_max_load | >= 10 dB | 14.7-16.7 | PASS 6/6 |
| unity_gain_frequency | >= 10 kHz | 19.2-27.6 | PASS 6/6 |
| settling_time | <= 500 us | 87.8-109.8 | PASS 6/6 |
| overshoot / overshoot_max_load | <= 15 % | 8.8-9.5 / 10.6-11.9 | PASS 6/6 |
| peak_sink_current | >= 10 uA | 352-1152 | PASS 6/6 |
| offset_3sigma (60 samples) | <= 2 mV | 1.486-1.552 | PASS 5/5 |
| output_swing_low / high, thd | <= 0.2 V / >= 3.1 V / <= 1 % | <= 0.0003 / >= 3.294 / <= 0.0068 | PASS 4/4 |
| peak_source_current | >= 10 uA | 33.9 tt, 17.1 ss_85C_3v0, 61.5 ff_-40C_3v6, **5.69 ff_85C_3v6, 4.93 sf_85C_3v0**, 63.0 fs_-40C_3v6 | **FAIL 2/6** |

**peak_source_current, extracted, hot corners**: not a drive limit but the start of the bench's
load ramp (0 -> 300 uA in 80 us from t = 170 us). The ramp's slope step makes the output dip and ring
(period ~2.5 us) for the first few us; the figure is the ramp current where |Vout - Vin| first grows
by 100 mV, so the first dip decides it. On the schematic at sf_85C_3v0 that first dip is -92 mV
(after the area change) and -91 mV with the sizes before it: the same 8-9 mV short of the criterion
before and after (the area change did not move it); on the extracted netlist it reaches -103 to
-110 mV at 3.75-5 uA of ramp, while the quasi-static drive is ~20 uA as on the schematic (the error
then grows past 100 mV for good at ~20 uA). The extracted out net also carries ~0.18 mV/uA of
wiring drop between the feedback taps and the pin (dc error -1.77 mV at the 10 uA step, schematic
-0.02 mV). Tried on the schematic at sf_85C_3v0, first dip against the direct Miller caps CMP/CMN
(they load gp): 16 x 16 -153 mV, 13 x 13 -118 mV, 10 x 10 -92 mV, 8 x 8 -76 mV. CM 8 x 8 passes the row
on the extracted netlist too (PEX with the two 10 x 10 MIMs edited to 8 x 8: 19.3 uA at sf_85C_3v0) and
every schematic row (PM 58.7-60.3 deg, GM 12.4-15.6 dB), **but was rejected**: with a DC load current
on the loop-gain probe (build/exp-style run; the rows have none) the inner cascode-compensation loop
comes back: at ff_-40C_3v6, min load, -60 uA (sinking) the loop gain crosses 0 dB a second time
(+0.9 dB peak above the UGF, GM -0.3 dB), where 10 x 10 keeps one crossing and GM 4.0 dB (the sizes
before the area change: 2.2 dB). So CM stays 10 x 10 and the row stays open on the extracted view:
the fix is either a ramp that starts with zero slope (a bench change, to be re-proved against the
planted pfet W/4 fault, 5.9 uA) or damping the inner loop some other way than CM; not done in this session.

Also on the extracted view: offset_3sigma (60 samples, mismatch corners) tt 1.495, ss −40 °C 1.501,
ff 85 °C 1.528, sf −40 °C 1.486, fs 85 °C 1.552 mV (PASS 5/5; see the device-order remark below);
output_swing_low ≤ 0.0003 V, output_swing_high (referred) ≥ 3.294 V, THD ≤ 0.0068 % (PASS 4/4).

The extracted offset is not a stable figure across layouts: on the first clean layout (28 471 um^2,
same sizes, same seed) it read 2.01-2.26 mV, on the 27 393 um^2 one 1.31-1.52 mV. The extracted
netlist lists the pair units as separate devices in Magic's order, so each layout draws the
per-device mismatch numbers differently; with 30 samples the 3-sigma estimate spreads by more
than the margin (issue 8 item 8: the verdict needs the 200-sample count and a device-order-independent
draw).
