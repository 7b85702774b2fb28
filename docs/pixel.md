# isfet_pixel — capacitive-feedback floating-gate ISFET pixel (SKY130)

Reference: Hu & Georgiou, *A robust ISFET pH-measuring front-end for chemical reaction monitoring* (Fig. 3-5, eq. 1-10).
Sources: `netlist/isfet_pixel.spice.in` (sizes from `spec/sizing.yaml`, section `pixel`, written by
`python -m axtrode.sizing` from `axtrode/sizing/pixel.py`; hand analysis in `docs/sizing.md`),
benches `axtrode/benchlib/pixel.py`, planted faults `axtrode/faultlib/pixel_faults.py`,
tests `tests/test_pixel_*.py`.

## Topology and why

```
            vdd                          vdd        vdd
             |                            |          |
 Cp (bench)  MP0 pfet 10/5 (ISFET)     XM3 XM4 pfet mirror (2/8)
 e ──||── fg ─┤                          |    |
          │   d ──────── XM1 (+) nfet 4/4   XM2 (−) ── vref
          │   │  └─ XMN0 100 nA         └─tail 25 nA (XMNT)
          │   └──||── Cc 3x MIM (600 fF) ─────────────── out
          ├──||── Cf 4x MIM 5.815 um (285 fF) ────────── out
          ├─ MS1 (own n-well = mid) ── mid ── MS2 ── out     (phi1b low = reset)
          │                             │└─ MS3 ── vx  (phi1 low = hold)
          │                             └──||── Cs 3x MIM 15.66 um (1.5 pF) ── vxg
          │                         y ──────────||── Cs 3x MIM 15.66 um (1.5 pF) ── vxg
          │                         └─ Cs multiplier (issue 36): y = A (mid - vxg), MA1 (mid) /
          │                            MA2 (vxg) 2/4, MA3 1/8 diode, MA4 0.85/8 (beta 0.85),
          │                            MA5 2 x 0.42/15 diode, 25 nA tail (XMNA)
          └─ MG5 (+)  guard buffer: nfet pair MG5/MG6 20/10 (MG6 19.76), pfet loads 3 x 1/16 a side,
                      150 nA tail (XMNR); MG6 (−) gate vxg, output vx. MS4 vxg-vx (phi1b low =
                      reset, in MS1's n-well) closes it into unity gain in reset: Cs stores its
                      offset; in hold it drives mid (through MS3) to the SAMPLED fg level.
                      MQ (nfet 0.42/0.5, gate vxg, drain = source = phi1) takes back MS4's charge.
```

* **ISFET MP0** `pfet_g5v0d10v5` W/L 10/5, source and bulk at vdd, gate = pin `fg` (the met5 plate's
  net; Cp is outside the cell, supplied by the bench). All four terminals are held: drain at `vref`
  by the loop, gate at its reset value, so there is no capacitive division of gm (paper II-B).
* **OTA**: single stage, 5-transistor, nfet input pair 4/4, pfet mirror 2/8, 25 nA tail (20 nA until issue 43). The ISFET
  drain goes to the **non-inverting** input: fg up -> ISFET current down -> drain down -> out down ->
  fg down: a negative loop. No in-pixel buffer (variant of Fig. 3): the OTA drives `out` directly,
  which sees only Cf, the column buffer's gate and (in reset) Cp; the colleague's class-AB buffer
  follows at the column.
* **Compensation**: Miller Cc = 3 MIM units of 200 fF (600 fF; issue 36, was 2 units, 400 fF) from
  `out` to the ISFET drain (the paper's Yc of Fig. 5; Rc = 0), drawn without dummies: Cc sets no
  ratio. The OTA output is the dominant pole in both phases; the sense phase divides the ISFET
  stage by (Cf+Cp+Cg)/Cf ~ 2.5 (eq. 4), which is what sets the margin, and a larger Cp divides it
  more: with 400 fF the extracted sense margin was 43.1° at 1.2x the design Cp (sf -40 °C 3.6 V).
  The passivation's Cp is known to ~±20 %, so the margin rows are held at 0.8, 1 and 1.2x Cp
  (spec `electrolyte.cp_scales`; issue 36 below).
* **Cf** = 4 identical `cap_mim_m3_1` units (Cf_1..Cf_4, top plate on fg) for a 2x2 common centroid;
  A = Cp/Cf = 1.2598 (target: the paper's ~1.26).
* **Reset switch**: a T switch of three minimum pfets (0.42/1.0). MS1 (fg side) sits in its own
  n-well tied to `mid`; in hold MS3 drives `mid` to `vx`, the output of the **guard buffer**, a
  unity-gain follower of fg, so MS1 sees Vds ~ 0 and an unbiased drain junction (paper ref. [16]).
  **Guard buffer (issue 17; it replaced issue 9's replica pfet):** an nfet pair MG5 (gate fg) /
  MG6 (gate `vxg`), W/L 20/10 a side (30/10 until issue 36, whose multiplier took the height),
  each drawn as two 10/10 units in an ABBA row with short end dummies, MG6 1.2 % narrower (19.76
  um: it nulls the Monte Carlo mean of the pair's offset at 150 nA, issue 43 below); pfet mirror loads of three 1/16
  devices in series a side (strong inversion: their share of the offset falls as 1/L_eff
  whatever W); 150 nA tail (XMNR, six mirror units of 25 nA since issue 43; 80 nA, four of 20 nA,
  in issue 36; 100 nA before). Its
  input is fg itself, a gate and no diffusion, so what it leaves is its own pair's offset
  (sigma ~1.0 mV), not the ISFET/replica/mirror mismatch the replica carried (2.6 mV).
  **Offset cancellation (issue 9, kept):** the feedback input `vxg` sits on Cs (six 15.66 um
  MIM units, 3.0 pF, `vxg` over the bottom plates, two rows: the lower row's on `mid`, the upper
  row's on `y`, the multiplier's output, issue 36). In reset (phi1b low) MS4 closes the buffer
  into unity gain while MS1/MS2 hold `mid` at the fg level, so Cs charges to the buffer's
  offset; in hold MS4 opens, MS3 joins `vx` to `mid`, and the buffer drives `mid` to the fg
  level sampled at the end of reset. What is left is MS4's storage-side junction: it sees the
  cancelled offset and lets Cs relax with tau = Cs/g_j ~ 33 s at 85 C, so `mid` - fg grows
  from ~0 toward the offset as offset x (1 - exp(-t/tau)) (issue 17 below).
  **Cs multiplier (issue 36):** an amplifier drives the upper Cs row's bottom plate `y` with
  A (mid - vxg) + its own level. While the guard holds `vxg`, a charge q leaking across Cs moves
  `mid` by q / (Cs_mid + A Cs_y), so tau grows by (1 + A)/2: A is 5 .. 190 over the Monte Carlo
  (tt_mm 85 °C, 30 samples; A = dy/d(mid - vxg) over a 60 s hold), tau 96 s and more. nfet pair
  MA1 (gate `mid`, drain `a`) / MA2 (gate `vxg`, drain `y`), each the OTA input's 2/4 half unit,
  on XMNA, one mirror unit (20 nA in issue 36, taken from the guard's tail; 25 nA since issue 43); pfet
  diode MA3 1/8 on `a`; MA4 0.85/8 mirrors it into `y` (mid up -> y up: non-inverting); the rest
  of MA2's current, ~15 %, flows in MA5, two 0.42/15 pfets in series as a diode, whose low
  current sets the gain (where mismatch starves it the gain only rises: y - ta stayed 1.05-1.62 V
  over those samples). Its offset only sets `y`'s level; its noise reaches fg only through MS1's
  junction (output noise 0.15 mVrms at 85 °C, limit 1). **MS4's charge:**
  opening MS4 (0.42/1.0) put +2.2 fC on `vxg`, -0.73 mV on `mid` at the start of every hold
  at ff 85 C (nominal); MS4 at L 0.75 and MQ, an nfet 0.42/0.5 whose gate is `vxg` and whose
  drain and source are phi1 (its channel forms as phi1 falls and draws the opposite charge;
  a gate, not a diffusion, on the storage node) leave -0.002 .. +0.12 mV over ff/fs/tt 85 C,
  tt 27 C and ss -40 C (nominal, schematic). No well floats: `mid` stays driven (by the guard,
  low-Z). pfets because they leak ~100x less than nfets here. MS1's drain is the only
  diffusion on fg and doubles as the met5 plate's antenna diode.
* **Bias**: nfet mirror of unit devices W/L 2/11 (25 nA each since issue 43, 20 nA before; four
  to a row, two rings: issue 17 freed the room for the guard, the units were 1/16 at 10 nA, three
  to a row, six rings) from the `ibias` pin (100 nA reference from the bench) into a 4-unit
  diode: ISFET load 4 units, OTA tail 1, guard tail 6, the Cs multiplier's tail 1 (XMNA); the 16
  slots full (until issue 43: diode 5, load 5, OTA 1, guard 4, multiplier 1). Every device has
  AD/AS/PD/PS, and they are the DRAWN ones (issue 9): `axtrode/sizing/pixel.py:_diff` measures
  the layout generator's diffusion columns (perimeter with gate edges, as Magic extracts and
  BSIM4 perMod=1 expects); `tests/test_pixel_junctions.py` compares them with the extraction.
  MS1's fg-side drain: 0.1197 um^2 / 1.41 um (was 0.2436 / 2.0 from a generic 0.58 um
  diffusion length: the schematic drift was twice the extracted one).
* Pins: `vdd vss vref ibias phi1 phi1b fg out`. The benches set `vref = vdd - 1.0 V` (about the
  ISFET's own Vsg at 100 nA); on chip this comes from the array's bias block.

## Benches (all in `axtrode/benchlib/pixel.py`, CI corners in parallel, <= 4 processes)

Electrolyte (eq. 1): reference electrode source (1.65 V) - Vchem (42.1 mV/pH relative to pH 7) -
Vtc - Cp (358.6 fF design) into `fg`. Sense-phase small-signal analyses get their DC point from a
1e19 H inductor fg-out (DC short = the reset point, > 400x |Z(Cf)| at 2 mHz; a 1e15-1e17 Ohm resistor
was tried and fails: the hot switch junction pins fg instead and the OTA rails). The offset-storage
node `vxg` has no DC path in hold either, so the same decks (op, ac, noise, stability) read a copy
of the netlist with a 1e19 H inductor `vxg`-`vx` inside the subckt (`sense_netlist`: the node is
found by connectivity, `unity_ties`: a pfet switch from a MIM plate to the drain of the MOS that
plate gates, so the extracted names work too): its DC point is its reset value, the guard in
unity gain. Without it the ff_-40C op did not converge (the bench then read
-2.5 uA of supply current). Transients never get it (it would carry its DC current through the
hold).

Extracted view: the wiring R that extresist adds (fg, out) is included in **branch form**
(`ngspice.branch_resistors`, copy under `build/sim/netlists/`; the published netlist keeps plain R).
A plain SPICE resistor is a conductance G in the node rows, and the LU solve meets KCL there only to
~eps*G*|V|: with the sub-ohm straps between the Cf plates on fg (0.39-1.9 Ohm, G up to 2.6 S, V ~ 2.3 V)
that is ~1e-15 A of numerical current, which the floating gate integrates (out ran away by ~11 mV/s at
tt, tracking_error 25-53 mV, pH sensitivity -50..-62 %); with out's 0.027-0.05 Ohm straps the
residual also reaches the clock sources' branch currents and stalls Newton at the hold benches'
abstol 1e-18 ("Timestep too small ... vp1b#branch"). Scaling R on fg by 0.1/1/10/1000 scaled the
error by ~1/R (a toy fg net of three capacitors and two 0.665 Ohm resistors drifts 5.5 mV/s, and
10x less at 10x lower |V|: roundoff, not physics). In branch form (E: p = V(a)-V(b); a 0 V sense and
R/K, K = 1e-6, noiseless; F: I = x/K) the node rows carry only the element current, the element is
still exactly R, and its current unknown is scaled below any abstol. The noise deck is small-signal
and keeps the plain R (thermal noise). `tests/test_floating_net_r.py` holds the planted fault.

| bench | what |
|---|---|
| pixel_quiescent | op in sense phase: IDD and the ISFET drain current; MC (30 samples, seed 20261216) of the bias current, reported as the mean +/- 3 sigma edge farther from 100 nA |
| pixel_gain | 100 mVpp 100 Hz on the reference electrode after a reset, sine fit of out over two periods; gain/(Cp/Cf) - 1. MC: ac at 100 Hz per sample, mean +/- 3 sigma edge |
| pixel_noise | .noise of out in sense phase, 2 mHz - 3.5 Hz (electronic only) |
| pixel_leakage | reset, open, hold **30 s** at constant pH; gmin 1e-22 (far below the junctions' 1e-16..1e-13 S), abstol 1e-18; the figure is the **largest local slope**: a least-squares line in each of 30 equal windows (<= 1 s) cutting 10 ms - 30 s (issue 16: a fit over the whole hold, or its first 5 s as before, averages the late drift away); then a 100 mV-worth pH step must be followed (a railed pixel would show no drift). **Monte Carlo (`leakage_drift_mc`)**: the same hold with mismatch (`*_mm`) at both drift corners of `spec/corners.yaml` (ff_85C_3v6, tt_85C_3v3) on both views; up to 50 pixels (samples) per deck, deck j seeded `.option seed=<seed + j>` (reproducible bit for bit whatever the worker count), abstol 1e-16 (1e-18 fails the initial point with many pixels); in each window abs(mean) + 3 sigma (ddof=1, `axtrode/stats.py`) of the signed local slopes, the largest over the windows: the drift at every instant; every sample must follow the 100 mV step. Issue 36: each Monte Carlo deck holds **60 s**; its windows 10 ms..30 s give `leakage_drift_mc`, 10 ms..60 s `leakage_drift_mc_60s` (one deck, two rows). `leakage_drift_mc_10min`: the same at the LAMP corners of `spec/corners.yaml` (tt_65C_3v3, ff_65C_3v6) held 600 s, in `make characterize` only (spec `modes: [full]`) |
| pixel_stability | Tian/Middlebrook two-injection probe at the ISFET drain (loop-break copy made by connectivity), reset (phi1 high) and sense (inductor DC); issue 36: one deck holds a reset and a sense pixel at each bench Cp of `electrolyte.cp_scales` (0.8, 1, 1.2 x design), the row's figure is the least of the three, each in the record |
| pixel_reset_track | two pixels with Vtc 0 and +20 mV: 100 mV disturbance, 200 us reset window (settling to 1 mV), then the paper's 2.6 pH in 8 s reaction (sigmoid); MC of the reset-level difference (op in reset per sample) |
| pixel_ph_step | reset at pH 7, then the staircase 7 -> 5 -> 6 -> 7 -> 8 -> 9 of Table IV with **5 s a level** (hold settings, gmin 1e-22); each level read at its END so the drift is inside the figures; fitted mV/pH vs 42.1 x Cp/Cf, linearity (largest residual), retention (largest change over a level that followed a 1 pH step, 10 ms after the step to the level's end); **also over the fixed-seed Monte Carlo at tt_mm 85 C 3.3 V** (issue 16; up to 50 pixels a deck, deck j seeded seed + j): sensitivity mean +/- 3 sigma (edge farther from 0), linearity and retention mean + 3 sigma |
| pixel_powerup | (`axtrode/benchlib/pixel_powerup.py`, issue 43) the hold-drift Monte Carlo's decks (options, `*_mm`, samples, decks of 50 seeded seed + j) started from power-up: vdd, vref, every ibias and `re` ramp 0 -> value in 10 us with phi1 high from t = 0 (following vdd), phi1 falls at 110 us; 60 s hold; phi1 high 100 us; 30 s hold; the 100 mV-worth pH step every sample must follow. The initial point is the .op at t = 0 with every source at 0 (all nodes 0; the waveform's t = 0 row is checked). `powerup_drift_mc`: the first hold's windows 10 ms..30 s after its phi1 opening; `reset_after_hold_drift_mc`: the second hold's, each hold read in time shifted so its opening sits at 1 ms (the windows of `leakage_drift_mc`); both with the law cross-check. One 90.3 s deck of 30 pixels a drift corner in CI, ~5200 time points. **Issue 43, the datasheet's reset length:** a second deck per Monte Carlo chunk, the same but both phi1 windows lasting spec `pixel_reset` (powerup_ms after the ramp, between_ms after the 60 s hold; 3 ms each, read there, never retyped), gives `powerup_drift_mc_datasheet_reset` and `reset_after_hold_drift_mc_datasheet_reset`; the 100 us deck is byte for byte the one before (its name has no reset tag). `python -m axtrode.benchlib.pixel_powerup --view V --reset-ms 0.3 1 3 10` runs the sweep that chose the length |

**The hold-drift law (issue 30).** Every hold-drift figure (`leakage_drift`, `leakage_drift_mc`,
the info rows hold_drift_27/65/85C, leakage_drift_mc_60s and _10min) is measured twice: from the output's
slope, and from slope = -k (V(mid) - V(fg)) on the same windows, k = g/Cf with g the conductance
of MS1 alone between mid and fg at the corner (`axtrode/benchlib/leaklaw.py`: a two-point .op on
the netlist's own MS1; k = 0.329 /s at 85 C in every process section, |k| < 0.001 /s at 27 C). A
figure the law misses by more than 25 % (or 0.02 mV/s) is recorded unmeasured. Schematic,
2026-12-17: ff_85C 0.0911 mV/s against the law's 0.0863, ss_85C 0.0946 / 0.0927; Monte Carlo
0.740 / 0.739 (ff_85C_3v6), 0.734 / 0.731 (tt_85C_3v3).

**Clock pins (issue 30).** phi1 and phi1b have li pins at the pixel's right edge above MS1's
n-well (`plan.pixel.clk.*` in `layout/rules.py`), the pixel's own router bringing the clocks
there, so the column joins them from outside the pixel (docs/column.md). The pixel alone couples
more to its clocks since (extracted, fF): phi1b - mid 3.92 -> 4.88, phi1 - out 0.56 -> 0.95,
phi1 - fg 0.29 -> 0.42, phi1b - fg 0.17 -> 0.31, phi1 - vxg 0.36 -> 0.39, phi1b - vxg 0.10 ->
0.11; phi1 - d 0.96 -> 0.69. `mid` and `out` are driven in hold (mid by the guard through MS3);
what the clocks leave on fg at the reset edge is a pedestal the readout subtracts, not a drift.

![reset and track](img/pixel_reset_track.png)

Reset at pH 7+1.9 (a 100 mV output disturbance), then both pixels (20 mV apart in Vtc) reset to
the same level and track the reaction identically. The ~8 mV step when phi1 opens is MS1's charge
injection, common to both pixels (it is inside the reset level the readout subtracts).

## Planted faults (`python -m axtrode.faults --only pixel`)

| fault | substitution on the rendered netlist | check | result |
|---|---|---|---|
| pixel_cf_halved | delete XCf_k for k > N/2 (Cf halves) | pixel_gain gain_error at tt_27C_3v3 | CAUGHT (gain error ~ +100 %) |
| pixel_switch_diode_nfet_gate_fg | XMS1-XMS3 -> one diode-connected `nfet_g5v0d10v5` (MS1's size) `fg fg out vss` | pixel_ph_step ph_sensitivity_error at ff_85C_3v6 | CAUGHT (-100 %: the output no longer answers pH) |
| pixel_switch_diode_nfet_gate_out | ... `out out fg vss` | pixel_ph_step ph_retention at ff_85C_3v6 | CAUGHT (49.9 mV lost over a 5 s level, limit 5) |
| pixel_switch_diode_pfet_gate_fg | ... `pfet` `fg fg out vdd` | pixel_ph_step ph_sensitivity_error at ff_85C_3v6 | CAUGHT (-100 %) |
| pixel_switch_diode_pfet_gate_out | ... `pfet` `out out fg vdd` | pixel_ph_step ph_retention at ff_85C_3v6 | CAUGHT (41.8 mV; sensitivity -64 %, linearity 24 mV too) |
| pixel_offset_cancel_off (issue 9) | `XMS4 vxg phi1b vx mid` -> `XMS4 vxg vss vx mid` (the guard buffer stays in unity gain in hold: no offset cancellation, Cs shorted) | pixel_leakage leakage_drift_mc (Monte Carlo, 30 samples) | CAUGHT (run 2026-12-17, `python -m axtrode.faults --only pixel`: the guard's own offset, uncancelled, fails 1 mV/s where the landed pixel passes) |
| pixel_cs_multiplier_off (issue 36) | `XCs_k vxg y` -> `XCs_k vxg mid` (the Cs multiplier drives no plate: the stored offset comes back with Cs/g_j alone) | pixel_ph_step ph_linearity_error over the Monte Carlo at tt_mm 85 °C | CAUGHT (`bash .ci/run` on c7e9d0e, 2026-12-19, 438 s beside the rest of the run; alone by `python -m axtrode.faults --only pixel_cs_multiplier_off` on c7e9d0e, 83 s on one core beside other decks) |
| pixel_switch_well_to_vdd (extra) | `XMS1 fg phi1b mid mid` -> `XMS1 fg phi1b mid vdd` (MS1's drain diode on fg reverse-biased to vdd) | pixel_leakage leakage_drift at ff_85C_3v6 | CAUGHT |
| pixel_guard_tail_starved (issue 43) | `XMNR gt ibias ... m=6` -> `m=2` (the guard's tail keeps 2 of its 6 units) | pixel_hold_loop hold_loop_phase_margin at ff_-40C_3v6 | CAUGHT (`python -m axtrode.faults --only pixel_guard_tail_starved`, 2026-12-20: below the 45 deg the real pixel keeps, 46.9) |
| pixel_reset_switch_missized (issue 43) | `XMS1 ... w=0.42` -> `w=1.68`, its drawn AD/AS/PD/PS with it (MS1 4x wide: its junction on fg, k, ~3x) | pixel_hold_endpoint hold_endpoint_drift_mc (Monte Carlo, ff_mm 85 C; the row is recorded open, so the faulted figure must fail at >= 2x the real one) | CAUGHT (3.08 against 1.03 mV/s, schematic, 30 samples, 2026-12-20) |
| pixel_multiplier_tail_missized (issue 43) | `XMNA ta ibias ... w=2 l=11` -> `w=0.42 l=20` (the multiplier ~9x slower) | pixel_powerup reset_after_hold_drift_mc (Monte Carlo, tt_mm 85 C, where the real schematic pixel meets it: 0.95 mV/s) | CAUGHT (2.80 mV/s, 2026-12-20) |

Issue 43's rows and their faults: `powerup_drift_mc` (the 100 us reset) fails at every window of
both drift corners on the real pixel, so no fault can show by its FAIL; the rows at the
datasheet's 3 ms reset catch no single fault of the multiplier tried (its tail 9x slower: 0.68 /
0.99 mV/s at tt / ff; beta 0.95 or 1.0, or MA5 removed: the multiplier pins and the hold runs as
without it, ~0.2-0.6 mV/s). Both stand on the unmet list (spec/brief.yaml `row_faults`). A guard
pair mis-sized (MG6 0.9x or 0.85x MG5) was tried for the end point first: it moves E by 4-8 mV and
the 600 s cross-check's fitted asymptote no longer meets the op's E, so that record is unmeasured,
not a FAIL.

The brief's "switch replaced by a leaky diode-connected device" is planted as written (issue 9):
one diode-connected g5v0d10v5 between fg and out in place of the whole T switch, four variants.
None of them is a constant-pH drift fault (with the gate on fg the channel clamps fg to out, with
the gate on out the pixel leaks only once the output moves), so the constant-pH drift bench
cannot catch them; the Table IV staircase does, each by the row named above. The earlier
well-bias fault stays as an extra for the drift rows.

## Measured figures

`bash .ci/run` on a fresh clone of c7e9d0e (issue 36's design: the Cs multiplier, guard 20/10,
Cc 600 fF), 2 cores, 2026-12-19 (`make test: PASSED`; README, spec/ci_runs.yaml); table generated
from that run's `build/summary.json` by `python -m axtrode.benchlib.pixel`. The extracted view is
the C-only `build/pex/isfet_pixel.spice` of its layout. Margin = distance to the nearest limit. MC
statistics: gain and bias current mean +/- 3 sigma, the edge farther from the target; reset
level 3 sigma; hold drift per-window abs(mean) + 3 sigma, the largest (30 samples in CI); the
staircase's sensitivity mean +/- 3 sigma, the edge farther from 0, linearity and retention mean
+ 3 sigma. Every figure passes on both views. The loop margins are the least over the bench's
Cp at 0.8, 1 and 1.2x design.

| parameter | view | corner | measured | unit | limit | brief | margin | result |
|---|---|---|---|---|---|---|---|---|
| pixel_bias_current | schematic | tt_27C_3v3 | 101.7 | nA | 90..110 | 100 nA | 8.317 | PASS |
| pixel_bias_current | schematic | ss_85C_3v0 | 101.4 | nA | 90..110 | 100 nA | 8.585 | PASS |
| pixel_bias_current | schematic | ff_-40C_3v6 | 102.1 | nA | 90..110 | 100 nA | 7.893 | PASS |
| pixel_bias_current | schematic | ff_85C_3v6 | 102 | nA | 90..110 | 100 nA | 7.997 | PASS |
| pixel_bias_current | schematic | mc_tt_27C_3v3 | 108.2 | nA | 90..110 | 100 nA | 1.759 | PASS |
| pixel_bias_current | extracted | tt_27C_3v3 | 101.7 | nA | 90..110 | 100 nA | 8.317 | PASS |
| pixel_bias_current | extracted | ss_85C_3v0 | 101.4 | nA | 90..110 | 100 nA | 8.585 | PASS |
| pixel_bias_current | extracted | ff_-40C_3v6 | 102.1 | nA | 90..110 | 100 nA | 7.892 | PASS |
| pixel_bias_current | extracted | ff_85C_3v6 | 102 | nA | 90..110 | 100 nA | 7.997 | PASS |
| pixel_bias_current | extracted | mc_tt_27C_3v3 | 108 | nA | 90..110 | 100 nA | 2.013 | PASS |
| gain_error | schematic | tt_27C_3v3 | -0.007333 | % | -3..3 | gain Cp/Cf within 3 % of design | 2.993 | PASS |
| gain_error | schematic | ss_85C_3v0 | -0.007953 | % | -3..3 | gain Cp/Cf within 3 % of design | 2.992 | PASS |
| gain_error | schematic | ff_-40C_3v6 | -0.006781 | % | -3..3 | gain Cp/Cf within 3 % of design | 2.993 | PASS |
| gain_error | schematic | ff_85C_3v6 | -0.007862 | % | -3..3 | gain Cp/Cf within 3 % of design | 2.992 | PASS |
| gain_error | schematic | mc_tt_27C_3v3 | -0.1017 | % | -3..3 | gain Cp/Cf within 3 % of design | 2.898 | PASS |
| gain_error | extracted | tt_27C_3v3 | -1.193 | % | -3..3 | gain Cp/Cf within 3 % of design | 1.807 | PASS |
| gain_error | extracted | ss_85C_3v0 | -1.198 | % | -3..3 | gain Cp/Cf within 3 % of design | 1.802 | PASS |
| gain_error | extracted | ff_-40C_3v6 | -1.188 | % | -3..3 | gain Cp/Cf within 3 % of design | 1.812 | PASS |
| gain_error | extracted | ff_85C_3v6 | -1.195 | % | -3..3 | gain Cp/Cf within 3 % of design | 1.805 | PASS |
| gain_error | extracted | mc_tt_27C_3v3 | -1.336 | % | -3..3 | gain Cp/Cf within 3 % of design | 1.664 | PASS |
| output_noise | schematic | tt_27C_3v3 | 0.01793 | mVrms | -..1 | 1 mVrms, 2 mHz - 3.5 Hz | 0.9821 | PASS |
| output_noise | schematic | ss_85C_3v0 | 0.1537 | mVrms | -..1 | 1 mVrms, 2 mHz - 3.5 Hz | 0.8463 | PASS |
| output_noise | schematic | ff_-40C_3v6 | 0.01633 | mVrms | -..1 | 1 mVrms, 2 mHz - 3.5 Hz | 0.9837 | PASS |
| output_noise | schematic | ff_85C_3v6 | 0.16 | mVrms | -..1 | 1 mVrms, 2 mHz - 3.5 Hz | 0.84 | PASS |
| output_noise | extracted | tt_27C_3v3 | 0.01996 | mVrms | -..1 | 1 mVrms, 2 mHz - 3.5 Hz | 0.98 | PASS |
| output_noise | extracted | ss_85C_3v0 | 0.1524 | mVrms | -..1 | 1 mVrms, 2 mHz - 3.5 Hz | 0.8476 | PASS |
| output_noise | extracted | ff_-40C_3v6 | 0.01814 | mVrms | -..1 | 1 mVrms, 2 mHz - 3.5 Hz | 0.9819 | PASS |
| output_noise | extracted | ff_85C_3v6 | 0.1582 | mVrms | -..1 | 1 mVrms, 2 mHz - 3.5 Hz | 0.8418 | PASS |
| leakage_drift | schematic | tt_27C_3v3 | 0.004757 | mV/s | -..1 | 1 mV/s | 0.9952 | PASS |
| leakage_drift | schematic | ss_85C_3v0 | 0.009305 | mV/s | -..1 | 1 mV/s | 0.9907 | PASS |
| leakage_drift | schematic | ff_-40C_3v6 | 0.003246 | mV/s | -..1 | 1 mV/s | 0.9968 | PASS |
| leakage_drift | schematic | ff_85C_3v6 | 0.004643 | mV/s | -..1 | 1 mV/s | 0.9954 | PASS |
| leakage_drift | extracted | tt_27C_3v3 | 0.003055 | mV/s | -..1 | 1 mV/s | 0.9969 | PASS |
| leakage_drift | extracted | ss_85C_3v0 | 0.01798 | mV/s | -..1 | 1 mV/s | 0.982 | PASS |
| leakage_drift | extracted | ff_-40C_3v6 | 0.004535 | mV/s | -..1 | 1 mV/s | 0.9955 | PASS |
| leakage_drift | extracted | ff_85C_3v6 | 0.009048 | mV/s | -..1 | 1 mV/s | 0.991 | PASS |
| leakage_drift_mc | schematic | mc_ff_85C_3v6 | 0.2917 | mV/s | -..1 | 1 mV/s | 0.7083 | PASS |
| leakage_drift_mc | schematic | mc_tt_85C_3v3 | 0.3119 | mV/s | -..1 | 1 mV/s | 0.6881 | PASS |
| leakage_drift_mc | extracted | mc_ff_85C_3v6 | 0.1887 | mV/s | -..1 | 1 mV/s | 0.8113 | PASS |
| leakage_drift_mc | extracted | mc_tt_85C_3v3 | 0.1893 | mV/s | -..1 | 1 mV/s | 0.8107 | PASS |
| leakage_drift_mc_60s | schematic | mc_ff_85C_3v6 | 0.5035 | mV/s | -..1 | 1 mV/s | 0.4965 | PASS |
| leakage_drift_mc_60s | schematic | mc_tt_85C_3v3 | 0.5415 | mV/s | -..1 | 1 mV/s | 0.4585 | PASS |
| leakage_drift_mc_60s | extracted | mc_ff_85C_3v6 | 0.3245 | mV/s | -..1 | 1 mV/s | 0.6755 | PASS |
| leakage_drift_mc_60s | extracted | mc_tt_85C_3v3 | 0.3224 | mV/s | -..1 | 1 mV/s | 0.6776 | PASS |
| pixel_quiescent_current | schematic | tt_27C_3v3 | 222.4 | nA | -..400 | (added: budget split of brief row 2: pixel share of the 2 uA) | 177.6 | PASS |
| pixel_quiescent_current | schematic | ss_85C_3v0 | 222 | nA | -..400 | (added: budget split of brief row 2: pixel share of the 2 uA) | 178 | PASS |
| pixel_quiescent_current | schematic | ff_-40C_3v6 | 222.9 | nA | -..400 | (added: budget split of brief row 2: pixel share of the 2 uA) | 177.1 | PASS |
| pixel_quiescent_current | schematic | ff_85C_3v6 | 223.4 | nA | -..400 | (added: budget split of brief row 2: pixel share of the 2 uA) | 176.6 | PASS |
| pixel_quiescent_current | extracted | tt_27C_3v3 | 222.4 | nA | -..400 | (added: budget split of brief row 2: pixel share of the 2 uA) | 177.6 | PASS |
| pixel_quiescent_current | extracted | ss_85C_3v0 | 222 | nA | -..400 | (added: budget split of brief row 2: pixel share of the 2 uA) | 178 | PASS |
| pixel_quiescent_current | extracted | ff_-40C_3v6 | 222.9 | nA | -..400 | (added: budget split of brief row 2: pixel share of the 2 uA) | 177.1 | PASS |
| pixel_quiescent_current | extracted | ff_85C_3v6 | 223.4 | nA | -..400 | (added: budget split of brief row 2: pixel share of the 2 uA) | 176.6 | PASS |
| reset_phase_margin | schematic | tt_27C_3v3 | 71.77 | deg | 45..- | (added: loop stability in reset (paper eq. 3-4)) | 26.77 | PASS |
| reset_phase_margin | schematic | ss_85C_3v0 | 72.29 | deg | 45..- | (added: loop stability in reset (paper eq. 3-4)) | 27.29 | PASS |
| reset_phase_margin | schematic | ff_-40C_3v6 | 70.66 | deg | 45..- | (added: loop stability in reset (paper eq. 3-4)) | 25.66 | PASS |
| reset_phase_margin | schematic | ff_85C_3v6 | 72.29 | deg | 45..- | (added: loop stability in reset (paper eq. 3-4)) | 27.29 | PASS |
| reset_phase_margin | extracted | tt_27C_3v3 | 69.67 | deg | 45..- | (added: loop stability in reset (paper eq. 3-4)) | 24.67 | PASS |
| reset_phase_margin | extracted | ss_85C_3v0 | 70.26 | deg | 45..- | (added: loop stability in reset (paper eq. 3-4)) | 25.26 | PASS |
| reset_phase_margin | extracted | ff_-40C_3v6 | 68.42 | deg | 45..- | (added: loop stability in reset (paper eq. 3-4)) | 23.42 | PASS |
| reset_phase_margin | extracted | ff_85C_3v6 | 70.26 | deg | 45..- | (added: loop stability in reset (paper eq. 3-4)) | 25.26 | PASS |
| sense_phase_margin | schematic | tt_27C_3v3 | 57.6 | deg | 45..- | (added: loop stability in sense (paper eq. 3-4)) | 12.6 | PASS |
| sense_phase_margin | schematic | ss_85C_3v0 | 58.68 | deg | 45..- | (added: loop stability in sense (paper eq. 3-4)) | 13.68 | PASS |
| sense_phase_margin | schematic | ff_-40C_3v6 | 55.38 | deg | 45..- | (added: loop stability in sense (paper eq. 3-4)) | 10.38 | PASS |
| sense_phase_margin | schematic | ff_85C_3v6 | 58.49 | deg | 45..- | (added: loop stability in sense (paper eq. 3-4)) | 13.49 | PASS |
| sense_phase_margin | extracted | tt_27C_3v3 | 57.42 | deg | 45..- | (added: loop stability in sense (paper eq. 3-4)) | 12.42 | PASS |
| sense_phase_margin | extracted | ss_85C_3v0 | 58.49 | deg | 45..- | (added: loop stability in sense (paper eq. 3-4)) | 13.49 | PASS |
| sense_phase_margin | extracted | ff_-40C_3v6 | 55.23 | deg | 45..- | (added: loop stability in sense (paper eq. 3-4)) | 10.23 | PASS |
| sense_phase_margin | extracted | ff_85C_3v6 | 58.28 | deg | 45..- | (added: loop stability in sense (paper eq. 3-4)) | 13.28 | PASS |
| reset_settling_time | schematic | tt_27C_3v3 | 6.36 | us | -..100 | (added: phi1 must be long enough: 100 us reset window) | 93.64 | PASS |
| reset_settling_time | schematic | ss_85C_3v0 | 6.385 | us | -..100 | (added: phi1 must be long enough: 100 us reset window) | 93.62 | PASS |
| reset_settling_time | schematic | ff_-40C_3v6 | 5.296 | us | -..100 | (added: phi1 must be long enough: 100 us reset window) | 94.7 | PASS |
| reset_settling_time | schematic | ff_85C_3v6 | 4.844 | us | -..100 | (added: phi1 must be long enough: 100 us reset window) | 95.16 | PASS |
| reset_settling_time | extracted | tt_27C_3v3 | 5.615 | us | -..100 | (added: phi1 must be long enough: 100 us reset window) | 94.38 | PASS |
| reset_settling_time | extracted | ss_85C_3v0 | 6.216 | us | -..100 | (added: phi1 must be long enough: 100 us reset window) | 93.78 | PASS |
| reset_settling_time | extracted | ff_-40C_3v6 | 4.713 | us | -..100 | (added: phi1 must be long enough: 100 us reset window) | 95.29 | PASS |
| reset_settling_time | extracted | ff_85C_3v6 | 4.177 | us | -..100 | (added: phi1 must be long enough: 100 us reset window) | 95.82 | PASS |
| reset_level_difference | schematic | tt_27C_3v3 | 0 | mV | -..1 | (added: paper Fig. 4: two pixels 20 mV apart reset to one level) | 1 | PASS |
| reset_level_difference | schematic | ss_85C_3v0 | 0 | mV | -..1 | (added: paper Fig. 4: two pixels 20 mV apart reset to one level) | 1 | PASS |
| reset_level_difference | schematic | ff_-40C_3v6 | 0 | mV | -..1 | (added: paper Fig. 4: two pixels 20 mV apart reset to one level) | 1 | PASS |
| reset_level_difference | schematic | ff_85C_3v6 | 0 | mV | -..1 | (added: paper Fig. 4: two pixels 20 mV apart reset to one level) | 1 | PASS |
| reset_level_difference | extracted | tt_27C_3v3 | 0 | mV | -..1 | (added: paper Fig. 4: two pixels 20 mV apart reset to one level) | 1 | PASS |
| reset_level_difference | extracted | ss_85C_3v0 | 0 | mV | -..1 | (added: paper Fig. 4: two pixels 20 mV apart reset to one level) | 1 | PASS |
| reset_level_difference | extracted | ff_-40C_3v6 | 0 | mV | -..1 | (added: paper Fig. 4: two pixels 20 mV apart reset to one level) | 1 | PASS |
| reset_level_difference | extracted | ff_85C_3v6 | 0 | mV | -..1 | (added: paper Fig. 4: two pixels 20 mV apart reset to one level) | 1 | PASS |
| reset_level_difference_3sigma | schematic | mc_tt_27C_3v3 | 9.299 | mV | -..20 | (added: two-pixel reset level with device mismatch) | 10.7 | PASS |
| tracking_error | schematic | tt_27C_3v3 | 3e-05 | mV | -..2 | (added: paper Fig. 4: both pixels track the same reaction) | 2 | PASS |
| tracking_error | schematic | ss_85C_3v0 | 6e-05 | mV | -..2 | (added: paper Fig. 4: both pixels track the same reaction) | 2 | PASS |
| tracking_error | schematic | ff_-40C_3v6 | 4e-05 | mV | -..2 | (added: paper Fig. 4: both pixels track the same reaction) | 2 | PASS |
| tracking_error | schematic | ff_85C_3v6 | 0.00011 | mV | -..2 | (added: paper Fig. 4: both pixels track the same reaction) | 2 | PASS |
| tracking_error | extracted | tt_27C_3v3 | 7e-05 | mV | -..2 | (added: paper Fig. 4: both pixels track the same reaction) | 2 | PASS |
| tracking_error | extracted | ss_85C_3v0 | 4e-05 | mV | -..2 | (added: paper Fig. 4: both pixels track the same reaction) | 2 | PASS |
| tracking_error | extracted | ff_-40C_3v6 | 6e-05 | mV | -..2 | (added: paper Fig. 4: both pixels track the same reaction) | 2 | PASS |
| tracking_error | extracted | ff_85C_3v6 | 8e-05 | mV | -..2 | (added: paper Fig. 4: both pixels track the same reaction) | 2 | PASS |
| ph_sensitivity_error | schematic | tt_27C_3v3 | 0.01239 | % | -3..3 | (added: paper Table IV: pH steps at 42.1 mV/pH) | 2.988 | PASS |
| ph_sensitivity_error | schematic | ss_85C_3v0 | -0.03633 | % | -3..3 | (added: paper Table IV: pH steps at 42.1 mV/pH) | 2.964 | PASS |
| ph_sensitivity_error | schematic | ff_-40C_3v6 | 0.02634 | % | -3..3 | (added: paper Table IV: pH steps at 42.1 mV/pH) | 2.974 | PASS |
| ph_sensitivity_error | schematic | ff_85C_3v6 | -0.007421 | % | -3..3 | (added: paper Table IV: pH steps at 42.1 mV/pH) | 2.993 | PASS |
| ph_sensitivity_error | schematic | fs_85C_3v6 | -0.01301 | % | -3..3 | (added: paper Table IV: pH steps at 42.1 mV/pH) | 2.987 | PASS |
| ph_sensitivity_error | schematic | mc_tt_85C_3v3 | -2.101 | % | -3..3 | (added: paper Table IV: pH steps at 42.1 mV/pH) | 0.8986 | PASS |
| ph_sensitivity_error | extracted | tt_27C_3v3 | -1.173 | % | -3..3 | (added: paper Table IV: pH steps at 42.1 mV/pH) | 1.827 | PASS |
| ph_sensitivity_error | extracted | ss_85C_3v0 | -1.318 | % | -3..3 | (added: paper Table IV: pH steps at 42.1 mV/pH) | 1.682 | PASS |
| ph_sensitivity_error | extracted | ff_-40C_3v6 | -1.159 | % | -3..3 | (added: paper Table IV: pH steps at 42.1 mV/pH) | 1.841 | PASS |
| ph_sensitivity_error | extracted | ff_85C_3v6 | -1.24 | % | -3..3 | (added: paper Table IV: pH steps at 42.1 mV/pH) | 1.76 | PASS |
| ph_sensitivity_error | extracted | fs_85C_3v6 | -1.217 | % | -3..3 | (added: paper Table IV: pH steps at 42.1 mV/pH) | 1.783 | PASS |
| ph_sensitivity_error | extracted | mc_tt_85C_3v3 | -2.496 | % | -3..3 | (added: paper Table IV: pH steps at 42.1 mV/pH) | 0.5039 | PASS |
| ph_linearity_error | schematic | tt_27C_3v3 | 0.01908 | mV | -..2 | (added: paper Fig. 12 calibration line) | 1.981 | PASS |
| ph_linearity_error | schematic | ss_85C_3v0 | 0.03305 | mV | -..2 | (added: paper Fig. 12 calibration line) | 1.967 | PASS |
| ph_linearity_error | schematic | ff_-40C_3v6 | 0.04576 | mV | -..2 | (added: paper Fig. 12 calibration line) | 1.954 | PASS |
| ph_linearity_error | schematic | ff_85C_3v6 | 0.005586 | mV | -..2 | (added: paper Fig. 12 calibration line) | 1.994 | PASS |
| ph_linearity_error | schematic | fs_85C_3v6 | 0.01384 | mV | -..2 | (added: paper Fig. 12 calibration line) | 1.986 | PASS |
| ph_linearity_error | schematic | mc_tt_85C_3v3 | 1.858 | mV | -..2 | (added: paper Fig. 12 calibration line) | 0.1417 | PASS |
| ph_linearity_error | extracted | tt_27C_3v3 | 0.03024 | mV | -..2 | (added: paper Fig. 12 calibration line) | 1.97 | PASS |
| ph_linearity_error | extracted | ss_85C_3v0 | 0.175 | mV | -..2 | (added: paper Fig. 12 calibration line) | 1.825 | PASS |
| ph_linearity_error | extracted | ff_-40C_3v6 | 0.04282 | mV | -..2 | (added: paper Fig. 12 calibration line) | 1.957 | PASS |
| ph_linearity_error | extracted | ff_85C_3v6 | 0.06199 | mV | -..2 | (added: paper Fig. 12 calibration line) | 1.938 | PASS |
| ph_linearity_error | extracted | fs_85C_3v6 | 0.04095 | mV | -..2 | (added: paper Fig. 12 calibration line) | 1.959 | PASS |
| ph_linearity_error | extracted | mc_tt_85C_3v3 | 1.166 | mV | -..2 | (added: paper Fig. 12 calibration line) | 0.8342 | PASS |
| ph_retention | schematic | tt_27C_3v3 | 0.0159 | mV | -..5 | (added: brief row 5 (1 mV/s) over one 5 s level of the Table IV staircase) | 4.984 | PASS |
| ph_retention | schematic | ss_85C_3v0 | 0.02264 | mV | -..5 | (added: brief row 5 (1 mV/s) over one 5 s level of the Table IV staircase) | 4.977 | PASS |
| ph_retention | schematic | ff_-40C_3v6 | 0.02122 | mV | -..5 | (added: brief row 5 (1 mV/s) over one 5 s level of the Table IV staircase) | 4.979 | PASS |
| ph_retention | schematic | ff_85C_3v6 | 0.006612 | mV | -..5 | (added: brief row 5 (1 mV/s) over one 5 s level of the Table IV staircase) | 4.993 | PASS |
| ph_retention | schematic | fs_85C_3v6 | 0.01086 | mV | -..5 | (added: brief row 5 (1 mV/s) over one 5 s level of the Table IV staircase) | 4.989 | PASS |
| ph_retention | schematic | mc_tt_85C_3v3 | 1.328 | mV | -..5 | (added: brief row 5 (1 mV/s) over one 5 s level of the Table IV staircase) | 3.672 | PASS |
| ph_retention | extracted | tt_27C_3v3 | 0.01249 | mV | -..5 | (added: brief row 5 (1 mV/s) over one 5 s level of the Table IV staircase) | 4.988 | PASS |
| ph_retention | extracted | ss_85C_3v0 | 0.07098 | mV | -..5 | (added: brief row 5 (1 mV/s) over one 5 s level of the Table IV staircase) | 4.929 | PASS |
| ph_retention | extracted | ff_-40C_3v6 | 0.01785 | mV | -..5 | (added: brief row 5 (1 mV/s) over one 5 s level of the Table IV staircase) | 4.982 | PASS |
| ph_retention | extracted | ff_85C_3v6 | 0.02945 | mV | -..5 | (added: brief row 5 (1 mV/s) over one 5 s level of the Table IV staircase) | 4.971 | PASS |
| ph_retention | extracted | fs_85C_3v6 | 0.01563 | mV | -..5 | (added: brief row 5 (1 mV/s) over one 5 s level of the Table IV staircase) | 4.984 | PASS |
| ph_retention | extracted | mc_tt_85C_3v3 | 0.7788 | mV | -..5 | (added: brief row 5 (1 mV/s) over one 5 s level of the Table IV staircase) | 4.221 | PASS |

## Sizing prediction vs bench (tt, schematic)

| figure | hand analysis (`docs/sizing.md`) | bench |
|---|---|---|
| gain | Cp/Cf = 1.2598 | 1.2597 (-0.007 %); extracted -1.6 % (routing adds to Cf, paper Table I saw +4 fF too) |
| output noise | 0.005 mVrms (ISFET flicker only, eq. 5) | 0.013 mVrms (OTA and mirror add) |
| phase margin reset / sense | 76 / 65 deg (eq. 4, guessed parasitics) | 70.6 / 60.3 deg |
| drift at 85 C | 0.12 mV/s at a 0.5 mV guard error (drawn junctions); with mismatch the guard pair's offset (sigma ~1 mV) comes back as 1 - exp(-t Cs/g_j) (issue 17) | nominal 0.09 (ff) / 0.09 (ss) schematic, 0.12 / 0.10 extracted; with mismatch per-window abs(mean) + 3 sigma 0.74 / 0.75 mV/s at 30 s (schematic / extracted, ff_mm 85 C) |
| reset-level 3 sigma | 7.2 mV (Pelgrom, ISFET pair) | 7.2 mV (MC, 30 samples) |

## What misses, what is marginal, and why

* **Issue 43: the datasheet's reset length. A reset of 3 ms after power-up and 3 ms between
  measurements holds both drifts on both views** (spec `pixel_reset`, rows
  `powerup_drift_mc_datasheet_reset` / `reset_after_hold_drift_mc_datasheet_reset`; the 100 us rows
  below stay failing). The datasheet states the lengths from the spec and these rows' figures
  (`axtrode/datasheet.py` pixel_reset_lines).

  *The sweep* (`python -m axtrode.benchlib.pixel_powerup --view schematic|extracted --reset-ms 0.3 1
  3 10`, CI form: 30 samples, seed 20261216, both resets lengthened alike, the rows' statistic,
  mV/s, limit 1; the 0.1 ms lines are `pixel_powerup`'s 100 us rows; 2026-12-20, 2 shared cores,
  two decks at a time; margin = 1 - the larger figure):

  | view | corner | reset (ms) | powerup | reset after hold | law (powerup / after hold) | margin | deck wall (s) |
  |---|---|---|---|---|---|---|---|
  | schematic | mc_ff_85C_3v6 | 0.1 | **5.403** | **2.857** | 6.004 / 2.959 | -4.40 | 68 |
  | schematic | mc_ff_85C_3v6 | 0.3 | **2.127** | 0.817 | 2.164 / 0.805 | -1.13 | 53 |
  | schematic | mc_ff_85C_3v6 | 1 | 0.624 | 0.411 | 0.612 / 0.407 | +0.38 | 51 |
  | schematic | mc_ff_85C_3v6 | 3 | 0.319 | 0.293 | 0.319 / 0.293 | +0.68 | 55 |
  | schematic | mc_ff_85C_3v6 | 10 | 0.292 | 0.292 | 0.292 / 0.292 | +0.71 | 54 |
  | schematic | mc_tt_85C_3v3 | 0.1 | **4.549** | **1.644** | 4.991 / 1.675 | -3.55 | 70 |
  | schematic | mc_tt_85C_3v3 | 0.3 | **1.143** | 0.466 | 1.152 / 0.464 | -0.14 | 57 |
  | schematic | mc_tt_85C_3v3 | 1 | 0.387 | 0.339 | 0.386 / 0.338 | +0.61 | 59 |
  | schematic | mc_tt_85C_3v3 | 3 | 0.324 | 0.313 | 0.323 / 0.313 | +0.68 | 46 |
  | schematic | mc_tt_85C_3v3 | 10 | 0.312 | 0.312 | 0.312 / 0.312 | +0.69 | 39 |
  | extracted | mc_ff_85C_3v6 | 0.1 | **6.666** | **3.553** | 7.644 / 3.701 | -5.67 | 155 |
  | extracted | mc_ff_85C_3v6 | 0.3 | **2.784** | **1.269** | 2.846 / 1.230 | -1.78 | 113 |
  | extracted | mc_ff_85C_3v6 | 1 | 0.962 | 0.334 | 0.941 / 0.334 | +0.04 | 116 |
  | extracted | mc_ff_85C_3v6 | 3 | 0.229 | 0.190 | 0.229 / 0.187 | +0.77 | 140 |
  | extracted | mc_ff_85C_3v6 | 10 | 0.188 | 0.189 | 0.186 / 0.186 | +0.81 | 131 |
  | extracted | mc_tt_85C_3v3 | 0.1 | **5.594** | **2.213** | 6.334 / 2.276 | -4.59 | 148 |
  | extracted | mc_tt_85C_3v3 | 0.3 | **1.677** | 0.839 | 1.700 / 0.824 | -0.68 | 154 |
  | extracted | mc_tt_85C_3v3 | 1 | 0.706 | 0.406 | 0.697 / 0.405 | +0.29 | 154 |
  | extracted | mc_tt_85C_3v3 | 3 | 0.231 | 0.192 | 0.229 / 0.189 | +0.77 | 120 |
  | extracted | mc_tt_85C_3v3 | 10 | 0.189 | 0.189 | 0.187 / 0.187 | +0.81 | 119 |

  The length chosen is the shortest swept at which every figure passes on both views with at
  least 0.2 mV/s of margin: 1 ms leaves the extracted power-up hold at 0.962 (margin 0.04), 3 ms
  gives at most 0.324 (margin 0.68), so 3 ms, a length a user writes as it is. Every sample
  followed the step and the law agrees at every length. At 10 ms both holds give the
  `leakage_drift_mc` figures to the last digit (0.292 / 0.312 schematic, 0.189 extracted), whose
  holds start from the reset's DC operating point: the reset has then forgotten how it began;
  3 ms is within 0.04 mV/s of that. The reset after a hold needs less than the one after power-up
  (1 ms would do there: 0.41 at most), but one length was swept for both, and the spec states the
  two apart (`powerup_ms`, `between_ms`) so either can move alone.

  *CI's cost.* The bench now runs two decks a drift corner (four a view in CI, two at a time on 2
  cores). Uncached (`AXTRODE_SIMCACHE=0 python -m axtrode.bench --view V --bench pixel_powerup`,
  `taskset -c 0,1`, shared host, 2026-12-20), each deck of 30 pixels: schematic 78.2 s (ff, 100 us),
  81.4 s (ff, 3 ms), 72.3 s (tt, 100 us), 72.3 s (tt, 3 ms); extracted 148.0 / 140.9 / 143.9 /
  140.8 s; the bench 163 s (schematic) and 297 s (extracted), about twice its one-deck-a-corner
  time. The reset length itself costs nothing: the sweep's decks took the same 46-81 / 113-155 s at
  every length. The datasheet deck's figures from the cached and the uncached runs agree to the
  last digit, and the 100 us rows reproduce part 1's figures below exactly.

* **Issue 43 (part 1): the hold after power-up and after a reset that follows a hold. Both rows
  fail on both views** (`pixel_powerup`, CI form: 30 samples, seed 20261216, 2026-12-20; per-window
  |mean| + 3 sigma, mV/s; windows in s after phi1 opens; limit 1):

  | row | view | corner | figure | worst window | first / last window | worst window mean / sigma | law |
  |---|---|---|---|---|---|---|---|
  | powerup_drift_mc | schematic | mc_ff_85C_3v6 | **5.40** | 0.009-1.009 | 5.40 / 5.15 | -1.49 / 1.31 | 6.00 |
  | powerup_drift_mc | schematic | mc_tt_85C_3v3 | **4.55** | 0.009-1.009 | 4.55 / 4.14 | -1.44 / 1.04 | 4.99 |
  | powerup_drift_mc | extracted | mc_ff_85C_3v6 | **6.67** | 0.009-1.009 | 6.67 / 6.33 | -1.57 / 1.70 | 7.64 |
  | powerup_drift_mc | extracted | mc_tt_85C_3v3 | **5.59** | 0.009-1.009 | 5.59 / 5.05 | -1.50 / 1.36 | 6.33 |
  | reset_after_hold_drift_mc | schematic | mc_ff_85C_3v6 | **2.86** | 0.009-1.009 | 2.86 / 2.65 | -0.78 / 0.69 | 2.96 |
  | reset_after_hold_drift_mc | schematic | mc_tt_85C_3v3 | **1.64** | 0.009-1.009 | 1.64 / 1.53 | -0.52 / 0.38 | 1.68 |
  | reset_after_hold_drift_mc | extracted | mc_ff_85C_3v6 | **3.55** | 0.009-1.009 | 3.55 / 3.27 | -0.75 / 0.94 | 3.70 |
  | reset_after_hold_drift_mc | extracted | mc_tt_85C_3v3 | **2.21** | 0.009-1.009 | 2.21 / 2.03 | -0.49 / 0.57 | 2.28 |

  Every sample followed the step (98.3-100.3 mV of 100) and the law agrees (within 13 %): the
  output falls because `mid` sits ~4.5-4.7 mV above fg from the start of the hold (nominal, tt
  85 C) and creeps back only slowly; the drift is largest in the first window and falls through
  the 30 s. 100 us of reset after a 10 us ramp do not settle the Cs multiplier (its node `y`),
  and 100 us after a 60 s hold do not either. Without mismatch (one pixel, tt 85 C 3.3 V) the
  first hold drifts -1.45 mV/s (extracted; schematic -1.41) and the second -0.82 (-0.73). The
  power-up state is sensitive to the ramp of `re`: with `re` at 1.65 V DC from t = 0 (the supplies
  still ramping) the same nominal deck gives -2.18 mV/s in the first hold and -1.90 in the second
  (mid - fg 7.3 mV): the spec's conditions ramp `re` with the supplies, and so does the bench.
  One 90 s deck of 30 pixels on one core: 60-65 s (schematic), 123-134 s (extracted); 5190-5290
  time points, far inside spec/sim_bounds.yaml's 300 000.

* **Issue 43 (part 2): the hold loop's margin, the hold's end point, the staircase at every
  process corner, and what the reset needs.**

  *What landed* (sizing and layout; signed off as the rest, 56.4 x 68.5 um as before):
  - **Mirror unit 25 nA** (was 20): the reference diode MNB and the ISFET load MN0 take four
    units each (100 nA), the OTA tail one (25 nA), the Cs multiplier's tail one (25 nA), and the
    two freed slots go to the guard's tail, six units, **150 nA** (was 80). The 16 slots stay full.
  - **MG6 19.76 um** (was 19.84): at 150 nA the Monte Carlo mean of the guard's offset E moved to
    -0.21 mV; 19.76 um brings it to +0.03 mV (tt_mm 85 C, 100 samples), the mean that
    |mean| + 3 sigma carries, not the nominal.

  *Why: the hold loop.* In hold the guard drives mid through MS3, and Cs (with the multiplier
  beside it) closes its loop onto vxg. Its margin was 41.9 deg at ff -40 C 3.6 V, Cp 0.8 x
  (schematic; 42.6 at Cp 1 x, the issue's 42.7). It does not come from the load mirror's pole
  (the loads at W 0.5 moved it by 0.04 deg) but from the pair's gate area: MG5's gate is fg, and
  the tail node gt, which follows vxg, couples into fg through it, a path of the opposite sign
  that rises as Cp falls (the least margin is always at 0.8 x). A smaller pair (20/7: 47.4 deg,
  20/5: 52.7 deg) or an ideal 0.3 pF on gt (46.3 deg, concept only) raise it, and so does more
  gm, which outruns the coupling: 60 / 80 / 100 / 120 / 160 nA gave 39.6 / 41.9 / 43.9 / 45.5 /
  48.1 deg. A smaller pair costs offset (20/7: sigma(E) 1.30 mV against 1.16); more current lowers
  it (the loads, in strong inversion, carry a share that falls as 1/sqrt(I) against the
  weak-inversion pair): 150 nA is the most the slots give.

  | attempt (issue 36's design, schematic) | hold loop margin, ff -40 C 3.6 V, least over Cp | E mean / sigma, tt_mm 85 C, 100 samples (mV) | end point k (abs(mean) + 3 sigma) (mV/s) |
  |---|---|---|---|
  | issue 36's design | 41.94 | -0.065 / 1.158 | 1.168 |
  | guard tail 60 nA | 39.64 | -0.018 / 1.230 | 1.223 |
  | guard tail 100 nA | 43.89 | -0.107 / 1.111 | 1.135 |
  | guard tail 120 nA | 45.53 | -0.147 / 1.077 | 1.115 |
  | guard tail 160 nA (schematic only: no slot) | 48.15 | -0.226 / 1.033 | 1.098 |
  | pair 20/7 | 47.39 | -0.115 / 1.300 | 1.325 |
  | pair 20/5 | 52.71 | -0.187 / 1.465 | 1.512 |
  | pair 40/5 (the gate area of 20/10) | 42.90 | -0.190 / 1.166 | 1.217 |
  | loads W 0.5 | 41.91 | -0.316 / 1.170 | 1.263 |
  | ideal 0.3 pF on gt (concept) | 46.30 | -0.065 / 1.158 | 1.168 |
  | unit 25 nA, guard 150 nA (d1) | 46.83 | -0.206 / 1.042 | 1.100 |
  | **d1 with MG6 19.76 um: landed** | **46.89** | **+0.025 / 1.043** | **1.041** |

  `python -m axtrode.benchlib.pixel_guard_attempts` (base: the fixture
  tests/cases/pixel_attempts/issue36_pixel.spice, 5279205 rendered, issue 36's design), run
  2026-12-20 on cores 6-7 beside other decks; k = 0.33 /s.

  Where sigma(E) comes from (issue 36's design; each device's threshold moved +/-1 mV by
  `delvto`, dE/dVt x sigma_Vt summed; `python -m axtrode.benchlib.guard_offset --sens`, 2026-12-20):
  the pair MG5 + MG6 0.683 mV^2, the loads 0.614 (0.436 of it the drain-end device of each
  stack), the tail ~1e-5; predicted sigma 1.139 mV against 1.127 over 200 samples (tt_mm 85 C).
  The loads' share falls as 1/I_tail and 1/L^2, the pair's does not move with current. The same
  study (200 samples, schematic, five 85 C corners) finds the in-region path the next issue can
  take: MNR's units shortened (L 4.4: ~200 nA in the same slots) with MG6 re-nulled gives at
  most 1.000 mV/s, and the pair 1 um taller (22/10, the pixel 69.8 of 70 um) 0.968; neither was
  drawn, and neither has the extracted view's ~7 % nor the hold loop's margin measured.

  *What it cost* (schematic, 2026-12-20, `python -m axtrode.bench --block isfet_pixel` on this
  design's netlists): the pixel's current 222 -> 302 nA (limit 400; the front-end's 2 uA row
  keeps ~0.7 uA); the sense-phase margin 55.4 -> 46.9 deg at ff -40 C 3.6 V, Cp 1.2 x (the OTA
  tail's 25 nA: the guard's current does not move it, 55.4 deg at 120 or 160 nA); the bias
  current's Monte Carlo edge 108.2 -> 108.8 nA (limit 110: four units against four, not five
  against five). The staircase with mismatch gained (tt_mm 85 C, schematic: -2.10 % / 1.86 mV ->
  -1.73 % / 1.52 mV; ss_mm 85 C 3.0 V: -2.28 % / 1.99 mV -> -1.86 % / 1.61 mV).

  *The hold's end point (hold_endpoint_drift_mc) misses.* Once Cs has relaxed, mid - fg is the
  guard's own offset E, and the drift k E: 1 mV/s needs |mean| + 3 sigma of E <= 3.0 mV at
  k = 0.33 /s, sigma(E) <= ~0.95 mV with the mean nulled (and the extracted view reads ~7 % more).
  The pair alone, 20/10 a side, is 0.84 mV (11.9 mV um / sqrt(200 um^2)); the loads at 150 nA add
  ~0.6 mV. The pair's area is the pixel's (its row is full, and a larger pair also lowers the hold
  loop's margin: 40/5, the same area as 20/10, gave 42.9 deg). Best: 1.04 mV/s (schematic,
  100 samples). On the unmet list with the table above. In CI's form (30 samples) on this design
  (`python -m axtrode.bench --block isfet_pixel`, 2026-12-20): sigma(E) 0.97-0.98 mV (schematic),
  0.99-1.00 (extracted), and the mean of those 30 draws +0.12..+0.22 mV (schematic; the 100-draw
  mean is +0.03, so that is the 30 draws) and +0.32..+0.44 (extracted: the layout adds ~+0.22 mV
  to the same draws): 1.008-1.040 and 1.091-1.135 mV/s over the five corners. Nulling MG6 on the
  extracted mean would take ~0.07 mV/s off the extracted figure and leave both views at the
  limit: sigma alone is 0.97-0.99 mV/s.

  *The reset (powerup_drift_mc, reset_after_hold_drift_mc at 100 us) misses.* The Cs multiplier's
  node y must sit, when phi1 opens, where the multiplier puts it in hold, y0 - A E: a charge left
  wrong on Cs_y comes back on mid as (y_end - y_eq)/(1 + A). After the supply ramp y sits above
  that and comes down by the small current MA2 draws beyond MA4 and MA5 (~1 mV/us), then settles
  with tau ~ A Cs_y / gm (A x 12 us on issue 36's design). Any reset path that sets y otherwise
  (y tied to mid, to MA3's diode, or the multiplier's input tied to fg) leaves either the guard's
  offset or the multiplier's own uncancelled. A faster multiplier is the only way, and the hold
  asks the opposite: tau_hold = (Cs_mid + A Cs_y)/g_j while tau_reset = A Cs_y/gm, so at a 20 us
  reset tau_hold <= Cs_mid/g_j + gm x 20 us/g_j, ~60 s at the multiplier's 25 nA (the staircase
  wants ~85 s and more); and a faster multiplier lowers the hold loop's margin (tail 2x: 35.9 deg).
  The attempts (tt_mm 85 C 3.3 V, schematic, 30 samples, on issue 36's design; mV/s, %, mV):

  | attempt | powerup_drift_mc | reset_after_hold_drift_mc | staircase sensitivity / linearity |
  |---|---|---|---|
  | issue 36's design | 4.55 | 1.64 | -2.10 / 1.86 |
  | no multiplier (every Cs unit on mid) | **0.64** | **0.64** | -4.68 / 3.92 (fails) |
  | multiplier tail 2x (one unit from the guard) | 5.01 | 1.77 | -1.99 / 1.74 |
  | multiplier tail 5x (+80 nA, no slot) | 4.26 | 1.42 | -1.48 / 1.27 |
  | beta 0.70 (MA4 0.7/8) | 4.48 | 1.02 | -2.76 / 2.33 (fails) |
  | beta 0.50, MA5 two 1/8 | 3.21 | 0.70 | -4.21 / 3.51 (fails) |
  | y driven through an nfet source follower (2/4, 20 nA) | the guard rings after power-up (290 mV p-p on vx): not held | | |

  `python -m axtrode.benchlib.pixel_reset_attempts --base tests/cases/pixel_attempts/issue36_pixel.spice`
  (the six first rows, 2026-12-20; the follower on this design's netlist, where the ring check
  starts from power-up). What the user can do, and the datasheet says: reset
  longer. With the reset lengthened (issue 36's design, CI form, both corners): 0.3 ms 1.14-2.78,
  1 ms 0.39-0.96, 3 ms 0.19-0.32, 10 ms 0.19-0.31 mV/s (the last two the hold's own drift). The
  datasheet's reset length and its rows (`*_datasheet_reset`) are held below.

  *Issue 43's rows on the landed design.* CI's form, from `bash .ci/run` on a fresh clone of 846cc6c
  (2 cores, 2026-12-20; that run's verdict FAILED on two things the record now holds, spec/ci_runs.yaml;
  the pixel's figures are the design's): 30 samples, seed 20261216; margins to the limit.

| row | view | corner | figure | limit | margin | result |
|---|---|---|---|---|---|---|
| powerup_drift_mc | schematic | mc_ff_85C_3v6 | 4.561 | -..1.0 | -3.561 | FAIL |
| powerup_drift_mc | extracted | mc_ff_85C_3v6 | 5.678 | -..1.0 | -4.678 | FAIL |
| reset_after_hold_drift_mc | schematic | mc_ff_85C_3v6 | 1.81 | -..1.0 | -0.81 | FAIL |
| reset_after_hold_drift_mc | extracted | mc_ff_85C_3v6 | 2.42 | -..1.0 | -1.42 | FAIL |
| powerup_drift_mc_datasheet_reset | schematic | mc_tt_85C_3v3 | 0.282 | -..1.0 | 0.718 | PASS |
| powerup_drift_mc_datasheet_reset | extracted | mc_tt_85C_3v3 | 0.194 | -..1.0 | 0.806 | PASS |
| reset_after_hold_drift_mc_datasheet_reset | schematic | mc_tt_85C_3v3 | 0.278 | -..1.0 | 0.722 | PASS |
| reset_after_hold_drift_mc_datasheet_reset | extracted | mc_tt_85C_3v3 | 0.179 | -..1.0 | 0.821 | PASS |
| hold_endpoint_drift_mc | schematic | mc_tt_85C_3v3 | 1.028 | -..1.0 | -0.028 | FAIL |
| hold_endpoint_drift_mc | schematic | mc_ss_85C_3v0 | 1.016 | -..1.0 | -0.016 | FAIL |
| hold_endpoint_drift_mc | schematic | mc_ff_85C_3v6 | 1.035 | -..1.0 | -0.035 | FAIL |
| hold_endpoint_drift_mc | schematic | mc_fs_85C_3v6 | 1.04 | -..1.0 | -0.04 | FAIL |
| hold_endpoint_drift_mc | schematic | mc_sf_85C_3v0 | 1.008 | -..1.0 | -0.008 | FAIL |
| hold_endpoint_drift_mc | extracted | mc_tt_85C_3v3 | 1.123 | -..1.0 | -0.123 | FAIL |
| hold_endpoint_drift_mc | extracted | mc_ss_85C_3v0 | 1.108 | -..1.0 | -0.108 | FAIL |
| hold_endpoint_drift_mc | extracted | mc_ff_85C_3v6 | 1.119 | -..1.0 | -0.119 | FAIL |
| hold_endpoint_drift_mc | extracted | mc_fs_85C_3v6 | 1.135 | -..1.0 | -0.135 | FAIL |
| hold_endpoint_drift_mc | extracted | mc_sf_85C_3v0 | 1.091 | -..1.0 | -0.091 | FAIL |
| hold_loop_phase_margin | schematic | tt_27C_3v3 | 47.639 | 45.0..- | 2.639 | PASS |
| hold_loop_phase_margin | schematic | ss_85C_3v0 | 48.739 | 45.0..- | 3.739 | PASS |
| hold_loop_phase_margin | schematic | ff_-40C_3v6 | 46.887 | 45.0..- | 1.887 | PASS |
| hold_loop_phase_margin | schematic | ff_85C_3v6 | 47.57 | 45.0..- | 2.57 | PASS |
| hold_loop_phase_margin | extracted | tt_27C_3v3 | 48.661 | 45.0..- | 3.661 | PASS |
| hold_loop_phase_margin | extracted | ss_85C_3v0 | 49.82 | 45.0..- | 4.82 | PASS |
| hold_loop_phase_margin | extracted | ff_-40C_3v6 | 47.533 | 45.0..- | 2.533 | PASS |
| hold_loop_phase_margin | extracted | ff_85C_3v6 | 49.421 | 45.0..- | 4.421 | PASS |
| ph_sensitivity_error | schematic | mc_tt_85C_3v3 | -1.874 | -3.0..3.0 | 1.126 | PASS |
| ph_sensitivity_error | schematic | mc_ss_85C_3v0 | -2.018 | -3.0..3.0 | 0.982 | PASS |
| ph_sensitivity_error | extracted | mc_tt_85C_3v3 | -2.411 | -3.0..3.0 | 0.589 | PASS |
| ph_sensitivity_error | extracted | mc_ss_85C_3v0 | -2.529 | -3.0..3.0 | 0.471 | PASS |
| ph_linearity_error | schematic | mc_tt_85C_3v3 | 1.677 | -..2.0 | 0.323 | PASS |
| ph_linearity_error | schematic | mc_ss_85C_3v0 | 1.786 | -..2.0 | 0.214 | PASS |
| ph_linearity_error | extracted | mc_tt_85C_3v3 | 1.136 | -..2.0 | 0.864 | PASS |
| ph_linearity_error | extracted | mc_ss_85C_3v0 | 1.277 | -..2.0 | 0.723 | PASS |
| ph_retention | schematic | mc_tt_85C_3v3 | 1.187 | -..5.0 | 3.813 | PASS |
| ph_retention | schematic | mc_ss_85C_3v0 | 1.251 | -..5.0 | 3.749 | PASS |
| ph_retention | extracted | mc_tt_85C_3v3 | 0.72 | -..5.0 | 4.28 | PASS |
| ph_retention | extracted | mc_ss_85C_3v0 | 0.765 | -..5.0 | 4.235 | PASS |
| sense_phase_margin | schematic | ff_-40C_3v6 | 46.847 | 45.0..- | 1.847 | PASS |
| sense_phase_margin | extracted | ff_-40C_3v6 | 47.225 | 45.0..- | 2.225 | PASS |
| pixel_bias_current | schematic | mc_tt_27C_3v3 | 108.834 | 90.0..110.0 | 1.166 | PASS |
| pixel_bias_current | extracted | mc_tt_27C_3v3 | 108.145 | 90.0..110.0 | 1.855 | PASS |
| pixel_quiescent_current | schematic | ff_-40C_3v6 | 303.25 | -..400.0 | 96.75 | PASS |
| pixel_quiescent_current | extracted | ff_-40C_3v6 | 303.265 | -..400.0 | 96.735 | PASS |

  The full forms, `python -m axtrode.characterize --only pixel_powerup --only pixel_hold --only
  pixel_ph_step --corner mc_` on 846cc6c (200 samples, 2026-12-20, recorded in
  spec/characterization.yaml): the 3 ms rows 0.159-0.201 mV/s at both drift corners and views; the
  100 us rows 4.29-5.55 (power-up) and 2.04-2.95 mV/s (after a hold); the staircase at the five
  85 C corners -1.23..-1.37 % / 1.08-1.19 mV (schematic), -2.27..-2.50 % / 1.03-1.27 mV
  (extracted); the end point 1.008-1.039 mV/s (schematic) and 0.942-0.984 (extracted: at 200
  draws the mean that made the 30-draw figure 1.09-1.14 is smaller). The 45-corner forms of the
  hold loop's margin and of the staircase without mismatch were not run on this design.

* **Issue 36: the 60 s hold at 85 °C, the 10-minute hold at 65 °C, the Table IV staircase with
  mismatch, and the loop margins over the passivation's Cp ±20 %. All met on both views.**

  *What landed* (sizing and layout, signed off like the rest; the topology above):
  - **An active multiplication of Cs.** The residual drift was the guard's offset E, stored on
    Cs in reset, coming back as MS4's vxg-side junction lets Cs relax: mid - fg = E (1 -
    exp(-t/tau)), tau = Cs/g_j ~ 32 s. An amplifier now drives the upper Cs row's bottom plate
    `y` with A (mid - vxg): while the guard holds `vxg`, the leaking charge moves `mid` by
    q / (Cs_mid + A Cs_y), so tau grows by (1 + A)/2 (A 5 .. 190 over the Monte Carlo). Devices,
    gains and why each: the "Cs multiplier" paragraph of the topology.
  - **Room for it.** The guard pair went from 30/10 to 20/10 (each unit 15 -> 10 um tall), which
    freed the height of the multiplier's pfet ring; its nfet pair took the OTA rows' left-end
    dummies (same size, so every OTA input finger keeps a same-size neighbour). The pixel is
    56.4 x 68.5 um (was 56.4 x 68.8). The cost in offset (the pair's sigma x 1.22) is what the
    `cs_mult_guard_20` attempt below measured before it was drawn.
  - **MG6 narrower than MG5** (0.8 %, 19.84 against 20 um): it nulls the pair's systematic
    offset (-0.47 .. -0.53 mV at 85 °C with equal widths: the drains sit 0.37 V apart, MG5 on
    the load stack's diode, MG6 on the fg level). In weak inversion a W ratio r moves the offset
    by n·Ut·ln r, which grows with T as the systematic part does: +0.015 .. +0.049 mV over
    tt/ff/ss/sf/fs 85 °C, +0.062 mV at tt 27 °C (op in reset, schematic). It was the mean of the
    hold drift (+0.17 of 1.04 mV/s at 60 s before).
  - **Cc 400 -> 600 fF** (three 200 fF units, no dummies) for the sense-phase margin at 1.2x Cp.

  *Figures* (`bash .ci/run`'s CI form, 30 samples, seed 20261216: the run of c7e9d0e on 2 cores,
  2026-12-19, spec/ci_runs.yaml):

  | row | view | tt_mm 85 °C 3.3 V | ff_mm 85 °C 3.6 V | limit | issue 17's design |
  |---|---|---|---|---|---|
  | leakage_drift_mc (30 s) | schematic | 0.312 | 0.292 | 1 mV/s | 0.734 / 0.740 |
  | leakage_drift_mc (30 s) | extracted | 0.189 | 0.189 | 1 mV/s | 0.730 / 0.747 |
  | leakage_drift_mc_60s (new) | schematic | 0.542 | 0.504 | 1 mV/s | 1.04 / 1.04 |
  | leakage_drift_mc_60s (new) | extracted | 0.322 | 0.324 | 1 mV/s | 1.03 / 1.01 (issue 36's bench) |
  | ph_sensitivity_error | schematic | -2.10 % | – | ±3 % | 5.25 % |
  | ph_sensitivity_error | extracted | -2.50 % | – | ±3 % | -4.64 % |
  | ph_linearity_error | schematic | 1.86 mV | – | 2 mV | 4.13 mV |
  | ph_linearity_error | extracted | 1.17 mV | – | 2 mV | 4.46 mV |
  | ph_retention | schematic / extracted | 1.33 / 0.78 mV | – | 5 mV | 2.79 / 3.00 mV |

  The staircase rows' CI figures sit close to their limits because the CI's 30 samples at this
  seed are a pessimistic draw. The same rows over 200 samples (four decks of 50, seeds
  20261216..19; `python -m axtrode.characterize --only pixel_ph_step --corner mc_tt_85C_3v3` on
  7bc298f, 2026-12-19, 3.3 min on 2 cores):

  | row | schematic (mean, σ) | extracted (mean, σ) | limit |
  |---|---|---|---|
  | ph_sensitivity_error | -1.44 % (-0.10, 0.45) | -2.48 % (-1.28, 0.40) | ±3 % |
  | ph_linearity_error | 1.25 mV (0.30, 0.31) | 1.16 mV (0.29, 0.29) | 2 mV |
  | ph_retention | 0.90 mV | 0.79 mV | 5 mV |

  The extracted sensitivity's mean, -1.28 %, is the extracted gain's own (gain_error -1.20 % at
  tt 27 °C: the wiring's fg-out capacitance adds to Cf), which Table IV's staircase inherits.

  The rows hold the staircase's Monte Carlo at tt_mm 85 °C 3.3 V (spec). At the leakage-worst
  ff_mm 85 °C 3.6 V the same deck (`pixel._staircase_chunk(by_name("ff_85C_3v6"), net, 30,
  20261216)`, CI's 30 samples, 7bc298f's netlists, 2026-12-19) gives -1.98 % / 1.80 mV on the
  schematic and -2.49 % / 1.20 mV extracted: within both limits; not a row corner (CI's time).

  The drift against time, per-window |mean| + 3σ (mV/s, 1 s windows ending at; the 60 s row's
  record):

  | view | corner | 1 s | 5 s | 10 s | 20 s | 30 s | 60 s |
  |---|---|---|---|---|---|---|---|
  | schematic | tt_mm 85 °C 3.3 V | 0.01 | 0.06 | 0.11 | 0.22 | 0.31 | 0.54 |
  | schematic | ff_mm 85 °C 3.6 V | 0.02 | 0.06 | 0.11 | 0.21 | 0.29 | 0.50 |
  | extracted | tt_mm 85 °C 3.3 V | 0.03 | 0.05 | 0.08 | 0.14 | 0.19 | 0.32 |
  | extracted | ff_mm 85 °C 3.6 V | 0.03 | 0.05 | 0.08 | 0.14 | 0.19 | 0.32 |

  Every figure agrees with the leak law (slope = -k (mid - fg)) within 1 %.

  **10 minutes at 65 °C** (`leakage_drift_mc_10min`, held by `make characterize` at 200 samples:
  `python -m axtrode.characterize --only pixel_leakage --corner mc_tt_65C_3v3 --corner
  mc_ff_65C_3v6` on c7e9d0e, 2026-12-19, on cores 2-7 beside a CI run: the schematic jobs 43 min;
  the extracted decks of that call passed ngspice's 2400 s wall-clock limit on the loaded machine
  (issue 19's item) and were re-run by the same command with `--view extracted`, 30 min, beside
  that CI run's last 30 min;
  every sample followed the 100 mV step, each figure within 3 % of the leak law):

  | view | corner | 1 s | 10 s | 60 s | 120 s | 300 s | 600 s | row figure |
  |---|---|---|---|---|---|---|---|---|
  | schematic | tt_mm 65 °C 3.3 V | 0.005 | 0.005 | 0.009 | 0.016 | 0.034 | 0.057 | **0.057** |
  | schematic | ff_mm 65 °C 3.6 V | 0.006 | 0.006 | 0.009 | 0.015 | 0.032 | 0.054 | **0.054** |
  | extracted | tt_mm 65 °C 3.3 V | 0.006 | 0.007 | 0.010 | 0.015 | 0.030 | 0.049 | **0.049** |
  | extracted | ff_mm 65 °C 3.6 V | 0.006 | 0.006 | 0.009 | 0.014 | 0.027 | 0.045 | **0.045** |

  The same decks at CI's 30 samples (seed 20261216; `pixel.drift_mc(corner, net, 30, seed,
  pixel.LAMP_HOLD_S)` then `pixel.drift_stats` on both views' netlists of c7e9d0e, 2026-12-19,
  22 min, two decks at a time on cores 4-7; mV/s, windows ending at):

  | view | corner | 1 s | 10 s | 60 s | 120 s | 300 s | 600 s | row figure |
  |---|---|---|---|---|---|---|---|---|
  | schematic | tt_mm 65 °C 3.3 V | 0.006 | 0.006 | 0.013 | 0.024 | 0.050 | 0.084 | 0.084 |
  | schematic | ff_mm 65 °C 3.6 V | 0.005 | 0.006 | 0.012 | 0.021 | 0.047 | 0.077 | 0.077 |
  | extracted | tt_mm 65 °C 3.3 V | 0.006 | 0.007 | 0.010 | 0.016 | 0.030 | 0.050 | 0.050 |
  | extracted | ff_mm 65 °C 3.6 V | 0.006 | 0.007 | 0.010 | 0.016 | 0.032 | 0.051 | 0.051 |

  (The design without the multiplier, the committed fixture tests/cases/pixel_attempts/guard_pixel.spice,
  the same decks at 30 samples, schematic, tt / ff: 0.110 / 0.112 (`pixel.drift_mc(corner,
  fixture, 30, 20261216, pixel.LAMP_HOLD_S)` on c7e9d0e, 2026-12-19, 9 min on 2 cores). Its extracted view is not
  measured: its layout is not in this history.)

  **Loop margins over Cp** (deg, the run of c7e9d0e above, its records' `per_cp_scale`; the row
  is the least of the three):

  | view | corner | sense 0.8x / 1x / 1.2x Cp | reset 0.8x / 1x / 1.2x Cp |
  |---|---|---|---|
  | schematic | tt_27C_3v3 | 62.60 / 60.10 / 57.60 | 73.29 / 72.52 / 71.77 |
  | schematic | ss_85C_3v0 | 63.47 / 61.08 / 58.68 | 73.77 / 73.03 / 72.29 |
  | schematic | ff_-40C_3v6 | 60.79 / 58.09 / 55.38 | 72.29 / 71.47 / 70.66 |
  | schematic | ff_85C_3v6 | 63.39 / 60.94 / 58.49 | 73.79 / 73.04 / 72.29 |
  | extracted | tt_27C_3v3 | 61.92 / 59.67 / 57.42 | 71.07 / 70.36 / 69.67 |
  | extracted | ss_85C_3v0 | 62.80 / 60.64 / 58.49 | 71.62 / 70.93 / 70.26 |
  | extracted | ff_-40C_3v6 | 60.08 / 57.65 / 55.23 | 69.91 / 69.16 / 68.42 |
  | extracted | ff_85C_3v6 | 62.71 / 60.49 / 58.28 | 71.63 / 70.94 / 70.26 |

  Before issue 36 (Cc 400 fF, guard 30/10) the extracted sense margin at 1.2x Cp was 43.6°
  (ff -40 °C 3.6 V) and 43.1° (sf -40 °C 3.6 V, not a CI corner; with Cc alone at 600 fF it
  became 52.2° there).

  *What it cost.* Output noise at 85 °C rose from 0.036 to 0.15-0.16 mVrms (2 mHz - 3.5 Hz,
  limit 1): the multiplier's low-frequency noise on `mid` reaches fg through MS1's junction,
  whose conductance is 1000x larger hot (0.018-0.020 mVrms at 27 °C and -40 °C, as before).
  The reset-level difference with mismatch rose from 7.5 to 9.3 mV 3σ (limit 20; a smaller
  guard). Quiescent current unchanged (222 nA: the multiplier's 20 nA came off the guard's tail).
  The read-out gained: `isfet_diff` leakage_drift_mc 0.75 -> 0.20 mV/s (extracted), extracted
  temperature coefficient 9.1 -> 2.8 uV/°C, psrr_10khz (extracted) 43 -> 51 dB; the column's
  unselected_drift_mc 0.57 -> 0.19 mV/s. The extracted column's power-up decks take longer
  (the selected pixel's output slews to its rail with the multiplier's tiny currents inside:
  address 0 at ff -40 °C 3.6 V ran 576 s against 14 s).

  *What each option gave* (schematic, tt_mm 85 °C, 30 samples, seed 20261216 on the guard
  design before the multiplier, whose netlist is the fixture
  tests/cases/pixel_attempts/guard_pixel.spice: `python -m axtrode.benchlib.pixel_attempts --base
  tests/cases/pixel_attempts/guard_pixel.spice landed cs_mult cs_mult_guard_20` on 7bc298f,
  2026-12-19, 9 min on 3 cores; drift |mean| + 3σ at 30 s / 60 s, mV/s, at tt_mm 85 °C 3.3 V):

  | option | sensitivity | linearity | drift 30 s / 60 s | verdict |
  |---|---|---|---|---|
  | issue 17's design | 5.25 % | 4.13 mV | 0.73 / 1.04 | – |
  | nulling the mean of E (MG6 29.74 um at 30/10), Cc 600 fF (the fixture's design) | -4.26 % | 3.54 mV | 0.58 / 0.81 | kept (re-nulled at 20/10) |
  | nulling the extracted start offset B: MQ L 0.5 -> 0.7 / 0.75 / 0.8 um (the fixture's design) | – | – | – | not taken: B moves +0.15 mV a 0.25 um of L on both views, and the views differ by 0.2 mV (the layout's clock coupling): extracted B -0.17/-0.24 -> -0.03/-0.07 mV at L 0.75, schematic +0.04 -> +0.18 mV |
  | more Cs (6 pF, the issue's measurement) | 2.28 % (50: 2.57) | 1.80 mV (50: 2.05) | – / 0.56 | not buildable: Cs, Cf and Cc fill the MIM under and below the plate; a cap_mim_m3_2 over Cs has its top plate on met5, the sense plate (fg) |
  | larger guard 60/10, loads 3 x 2/16, Cs 4.5 pF (the issue's measurement) | -2.40 % | 1.90 mV | – | not buildable: twice the guard's FEOL, and a 4x pair oscillated in hold |
  | active multiplication, `cs_mult` (guard 30/10, beta 0.8) | -1.51 % | 1.23 mV | 0.23 / 0.40 | does not fit the height |
  | active multiplication, `cs_mult_guard_20` (guard 20/10, beta 0.8) | -1.64 % | 1.33 mV | 0.24 / 0.44 | drawn, at beta 0.85 |

  An ideal gain (a VCVS with a 1 kHz pole, concept only) on three units gave -2.08 % / 1.64 mV at
  A = 4 and -1.15 % / 0.88 mV at A = 9 (same seed). At beta 0.8 the drawn pixel gave 2.003 mV on
  CI's 30 samples (1.36 mV over 200): beta 0.85 raised the gain (1.84 mV on CI's 30, 1.23 over
  200, before MG6's re-null).

* **Issue 17: the hold drift at 85 °C under mismatch, at every instant of a 30 s hold.**

  *Hand analysis.* Which leakage sets the drift, and how fast:
  - **The fg leak is MS1's fg-side drain junction**, to its n-well on `mid`. The gate is deep
    off (Vgs = +1 V), so the channel adds nothing (`../shared/notes/sky130-facts.md`, hold-node
    leakage: 0.095 fA/mV at 85 °C, ~60 % of it the perimeter). It is linear in `mid` - fg, and
    Cf (285 fF) integrates it: **drift = 0.33 s⁻¹ x (mid - fg)**. So 1 mV/s needs |mid - fg| ≤ 3 mV
    at every instant, and the staircase's linearity needs far less (below).
  - **What moves `mid`.** In hold, `mid` = vxg - Vcs. The loop pins vxg (the replica's diode
    level before; fg + the buffer's offset now), and Cs holds the error E sampled in reset. Cs's
    only diffusion is MS4's vxg-side drain, in the n-well on `mid`. That junction sees Vcs = E,
    so Cs relaxes with tau = Cs / g_j (1.5 pF: 16 s; 3.0 pF: 32 s), and
    **mid - fg = E (1 - exp(-t/tau)) - q exp(-t/tau)**, q being the charge MS4 leaves on vxg.
  - **E as landed before (replica pfet 10/5).** E was the ISFET/replica/mirror error, sigma
    2.6 mV, mean -0.4 mV (ISFET 1.74, replica 1.73, MN0 and MNR 0.61 mV each). |mean| + 3 sigma is
    ~8 mV, 0.85 of it back at 30 s: 2.3 mV/s predicted, 2.49 measured. The drift grows through
    the hold, as the issue found.

  Options, and what each costs:

  | option | what it does | cost | verdict |
  |---|---|---|---|
  | larger Cs | tau ∝ Cs; at 30 s, 1 - exp(-30/tau) falls from 0.85 (1.5 pF) to 0.6 (3 pF) | MIM under the plate: 3 more 15.66 um units is a second Cs row | taken (with the guard); alone 1.45 mV/s (attempt cs_x2) |
  | refresh of the replica loop that leaves fg untouched | re-sample Cs during hold | during hold the fg level exists only on fg, which the loop holds as the ISFET's gate voltage at its bias. A refresh reads it through a switch on fg (its charge lands on fg) or through a copy (whose error is E again) | not buildable without touching fg |
  | matched leakage path that cancels vxg's | a second junction on vxg in a well at vxg + Vcs | the circuit has no node at vxg + Vcs = 2 x fg level - mid; saturated p+/n-well and n+/p-sub leakages differ 20x here (4 vs 82 fA at 85 °C) and track neither corner nor temperature | no |
  | different bias of MS1's well | the fg junction's bias is fg - (its well) | the well must sit at the fg level. Any other driven node (d, vref, vx) is off by a mismatch or by the ISFET's Vsg - Vsd (tens of mV over corners). A floating well leans on the kit's n-well/p-sub diode (js 4e-18 A/m², unphysical) | no |
  | **another guard topology: a unity-gain buffer whose input is fg itself** | the error left is the buffer pair's own offset, not the ISFET/replica/mirror error; its input is a gate on fg (no diffusion), and Cs still cancels the offset at the start of a hold | an nfet pair (AVt 11.9 mV·um a pair: 0.69 mV at 300 um² a side) with long pfet loads; the pixel's FEOL had no room, so the mirror units went from 1/16 (10 nA, three to a row) to 2/11 (20 nA, four to a row): six rings to two | **taken** |
  | chop the guard buffer during hold | swaps the pair each half period; the offset averages out | a clock in hold: a new pin in every parent (front-end, read-out, column) | not done |

  *The staircase rows' bound.* The staircase reads each 5 s level at its end, in the order
  7 → 5 → 6 → 7 → 8 → 9. A drift r (mV/s) adds r·t to the level read at t. The pH 7 level, read
  at 5 s, sits 15 s off the line that the other five make. The least-squares residual is about
  12.5 r, so **linearity 2 mV needs r ≤ 0.16 mV/s** (|mean| + 3 sigma), i.e.
  |mid - fg| ≤ ~0.5 mV (3 sigma) through the first 20 s. The slope moves by r x 5 s per pH, so
  **sensitivity ±3 % (1.6 mV/pH) needs r ≤ 0.32 mV/s**.
  - Reaching either by offset: an nfet pair of sigma 0.17 mV needs (11.9/0.17)² ≈ 4900 um² a side
    (Pelgrom), more than the pixel's 4200 um².
  - Reaching either by tau: with the guard's E (~3.4 mV), 1 - exp(-20/tau) ≤ 0.15 needs
    tau ≥ 125 s, i.e. Cs ≈ 12 pF, four times the MIM the plate covers.
  - At 27 °C the junctions leak ~1000x less and the staircase passes.
  - Issue 17 concluded that sensitivity and linearity over the Monte Carlo at 85 °C were out of
    reach for a pixel of this area with this switch, and recorded them so. Issue 36 withdrew
    that: an active multiplication of Cs, never tried here, reaches the tau by gain instead of
    area, and both rows now pass on both views (issue 36 above). Retention needs r × 5 s ≤ 5 mV
    (r ≤ 1 mV/s), which the drift row already asks for.

  *Attempts* (schematic, CI form: 30 samples, seed 20261216; drift = the row's statistic,
  largest per-window |mean| + 3 sigma with 1 s windows; staircase at tt_mm 85 °C). Command:
  `python -m axtrode.benchlib.pixel_attempts --base b58dfc1`. Each attempt changes the replica
  design of b58dfc1; run 2026-12-17, and again at commit 6e12c3a with the same figures to the last digit.

  | attempt | drift ff_mm 85 °C 30 s / 60 s | drift tt_mm 85 °C 30 s / 60 s | sensitivity % | linearity mV | retention mV |
  |---|---|---|---|---|---|
  | replica as landed (b58dfc1) | 2.49 / 2.91 | 2.43 / 2.85 | 18.8 | 16.6 | 10.0 |
  | 1. cs_x2: Cs 3 pF | 1.45 / 2.05 | 1.43 / 2.00 | -10.3 | 9.4 | 6.3 |
  | 2a. guard_20: guard 20/10, Cs 1.5 pF | 1.24 / 1.35 | 1.22 / 1.36 | 10.2 | 11.4 | 5.0 |
  | 2b. guard_30: guard 30/10, Cs 1.5 pF | 1.11 / 1.20 | 1.10 / 1.21 | 9.3 | 10.7 | 4.6 |
  | 3a. guard_20_cs_x2 | 0.88 / 1.13 | 0.86 / 1.13 | 6.6 | 7.1 | 3.7 |
  | 3b. guard_30_cs_x2 | 0.79 / 1.01 | 0.77 / 1.00 | 6.0 | 6.6 | 3.4 |
  | 4. **landed**: guard 30/10 (loads 3 x 1/16), Cs 3 pF, MS4 L 0.75 + MQ, mirror 2/11 | 0.74 / 1.04 | 0.73 / 1.04 | 5.2 | 4.1 | 2.8 |

  In attempts 2 and 3, the first second's drift was 0.53 / 0.27 mV/s (Cs 1.5 / 3 pF): MS4's
  charge left -1.4 / -0.7 mV on `mid` in every sample. MQ and MS4 at L 0.75 (attempt 4) take it
  to 0.04 mV/s.

  *The landed design, CI form (make test), both views* (`leakage_drift_mc`, per-window
  |mean| + 3 sigma, mV/s):

  | view | corner | 0-1 s | 4-5 s | 9-10 s | 19-20 s | 29-30 s (worst) | worst window: mean / sigma |
  |---|---|---|---|---|---|---|---|
  | schematic | mc_ff_85C_3v6 | 0.04 | 0.17 | 0.32 | 0.56 | **0.74** | 0.11 / 0.21 |
  | schematic | mc_tt_85C_3v3 | 0.03 | 0.16 | 0.31 | 0.55 | **0.73** | 0.12 / 0.21 |
  | extracted | mc_ff_85C_3v6 | 0.10 | 0.22 | 0.36 | 0.58 | **0.75** | 0.11 / 0.21 |
  | extracted | mc_tt_85C_3v3 | 0.07 | 0.19 | 0.33 | 0.56 | **0.73** | 0.11 / 0.21 |

  Run 2026-12-17 in the work tree at commit 03acb70's sources (`python -m axtrode.bench --view
  schematic|extracted`, `python -m axtrode.check`), and again by `bash .ci/run` (README). Both
  drift corners now pass on both views: margin 0.25 mV/s. The staircase over the same Monte Carlo
  (tt_mm 85 °C):
  - sensitivity 5.25 % / -4.64 % (schematic / extracted) against ±3 %;
  - linearity 4.13 / 4.46 mV against 2 mV;
  - retention 2.79 / 3.00 mV against 5 mV, which passes.
  Without mismatch, every staircase row passes at every CI corner.
  The read-out's differential drift (`isfet_diff` `leakage_drift_mc`) went from 3.83 to
  0.85 mV/s (worst, extracted). The column's unselected-row drift (`unselected_drift`,
  extracted ff 85 °C) went from 0.443 to 0.119 mV/s.

  *What it cost.*
  - **Sense-phase margin.** MG5's gate on fg adds to the capacitance that divides the ISFET stage
    (eq. 4): the sense-phase margin fell from 54.4° to 46.3° (extracted, ff -40 °C 3.6 V). Over
    5 processes x -40/27 °C x 3.0/3.6 V (extracted, 2026-12-17) the least is 45.8° (sf -40 °C
    3.6 V), against the limit of 45° (issue 36 raised Cc to 600 fF and holds the margin at 0.8,
    1 and 1.2x Cp: 55.2° least, extracted, ff -40 °C 3.6 V at 1.2x).
  - **Reset-phase margin** rose (55.4° to 58.9°).
  - **Guard current.** 100 nA, in place of the replica's 100 nA: quiescent current unchanged, 222 nA.
  - **Bias current.** The mirror units are now 2/11 at 20 nA (four to a row). The bias current's
    Monte Carlo edge rose from 106.4 to 108.2 nA (schematic; limit 110).
  - **Supply rejection with mismatch.** `isfet_diff` `psrr_10khz_mc` (already failing, issue 22)
    fell from 17.1 to 14.4 dB. This was not investigated; the guard's pfet loads tie `mid` to vdd.

  At 60 s this design reached 1.04 mV/s, just over the limit, and 65 °C was not run: issue 36
  (below) took both up.

* **`ph_linearity_error` without mismatch, hot, extracted (issue 17's design): 1.17 mV at fs 85 °C 3.6 V, 1.10 mV at ff 85 °C (limit 2);
  issue 36's design: 0.041 / 0.062 mV (the nulled offset and the multiplier).**
  The figure reads the end of each 5 s level, so the nominal hold drift is inside it (the
  extracted view's `mid` starts -0.17 mV off fg at ff 85 °C, schematic +0.03 mV).
  Before issue 17 it was 1.63 mV at ff 85 °C and 1.98 mV at fs 85 °C (extracted). The first
  extracted run of the guard read +1.0 mV at the hold start and 2.10 mV linearity at ff 85 °C:
  the router had laid phi1 beside vxg for 12 um (1.86 fF). The pixel's router now keeps phi1 and
  phi1b 1 um from vxg on their own layer (`BlockRouter.quiet`); phi1-vxg is 0.36 fF, phi1b-vxg 0.09 fF.

* **Issue 9's replica (history).** The guard replaced a replica pfet (10/5, 100 nA) whose gate sat
  on Cs; it cancelled the ISFET/replica/mirror error e (sigma 2.6 mV) at the start of a hold,
  and the first 5 s passed (0.42 mV/s at 200 samples), but e came back with Cs/g_j (the
  figures of issue 16: 2.49 mV/s at 30 s). Its analysis and 200-sample tables are in this file's
  history (git log -p docs/pixel.md, before issue 17).

* **Pixel bias MC** 105.7-106.4 nA at the +3 sigma edge (limit 110): mirror mismatch plus a
  +1.3 % systematic from the diode's lower Vds; 3.6 nA margin.
* **Sense-phase margin**: set by the (Cf+Cp+Cg)/Cf division of the ISFET stage (eq. 4). Cc went
  200 -> 400 fF (45.6 -> 58.3 deg before the guard), and 400 -> 600 fF in issue 36 for the
  passivation's ±20 % (issue 36 below).
* **Gain** is measured against an ideal bench Cp; the absolute passivation capacitance (nitride
  thickness/permittivity over met5 is an assumption, ~+/-20 %) moves the real gain by the same
  amount, which the spec's conditions leave to the pH calibration.
* **Reset level difference is exactly 0** at every corner without mismatch: by construction the
  reset level does not depend on Vtc (the point of paper Fig. 4); with mismatch it is 7.2 mV
  3 sigma (ISFET pair), which the differential readout subtracts. Charge injection is not sampled
  in the MC (op-based).
* `vref` is a bench source at vdd - 1.0 V; the array needs a generator for it (a replica diode
  column) - not in this cell.

## CI time

Measured with `taskset -c 0,1` on a shared 8-core host under heavy load from other teams (load
average 8-22): `pytest tests/test_pixel_*.py` (every pixel bench, ci form) 5 min 10 s at load ~8,
11 min 58 s at load ~13; planted faults 20-32 s; the benches on both views ~10 min each. One deck costs ~5 s on an idle core (model
loading dominates), 31 decks per view, so an idle 2-core runner needs ~2-3 min per view. If CI runners are as loaded as this host the
15 min budget is nearly used up; the next saving is one deck per corner for the op/ac/noise benches.

Issue 9 adds (measured on this host, 2 cores, shared load): `pixel_leakage` Monte Carlo 2 decks of
30 pixels, ~20 s each on the schematic (the bench went 67 -> 199 s with the 4 nominal holds under
load); `pixel_ph_step` is now a 30 s transient per corner (~25 s each, 55 s for the four corners);
the four literal diode faults 4 staircases (~25 s each) plus one real staircase; the
reproducibility test 3 short decks (~30 s). The full-mode drift MC (200 samples = 4 decks of 50 per
corner) costs ~1 min per corner on the schematic and ~4 min on the extracted netlist.

The offset-cancelled replica (issue 9, deliverable 2) adds no deck; the planted fault
`pixel_offset_cancel_off` runs the CI drift Monte Carlo once more on the faulted netlist (two decks
of 30 pixels, ~50 s on 2 shared cores; the real netlist's decks come from the simulation cache).
