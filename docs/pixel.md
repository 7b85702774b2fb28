# isfet_pixel — capacitive-feedback floating-gate ISFET pixel (SKY130)

Reference: Hu & Georgiou, `../shared/references/000_dd2b563ac0a15be0.txt` (Fig. 3-5, eq. 1-10).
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
          │   │  └─ XMN0 100 nA         └─tail 20 nA (XMNT)
          │   └──||── Cc 2x MIM (400 fF) ─────────────── out
          ├──||── Cf 4x MIM 5.815 um (285 fF) ────────── out
          └─ MS1 (own n-well = mid) ── mid ── MS2 ── out     (phi1b low = reset)
                                        └─ MS3 ── vx  (phi1 low = hold)
 vx = replica MR (pfet 10/5 diode, 100 nA) = copy of the fg level
```

* **ISFET MP0** `pfet_g5v0d10v5` W/L 10/5, source and bulk at vdd, gate = pin `fg` (the met5 plate's
  net; Cp is outside the cell, supplied by the bench). All four terminals are held: drain at `vref`
  by the loop, gate at its reset value, so there is no capacitive division of gm (paper II-B).
* **OTA**: single stage, 5-transistor, nfet input pair 4/4, pfet mirror 2/8, 20 nA tail. The ISFET
  drain goes to the **non-inverting** input: fg up -> ISFET current down -> drain down -> out down ->
  fg down: a negative loop. No in-pixel buffer (variant of Fig. 3): the OTA drives `out` directly,
  which sees only Cf, the column buffer's gate and (in reset) Cp; the colleague's class-AB buffer
  follows at the column.
* **Compensation**: Miller Cc = 2 MIM units (400 fF) from `out` to the ISFET drain (the paper's Yc
  of Fig. 5; Rc = 0). The OTA output is the dominant pole in both phases; the sense phase divides
  the ISFET stage by (Cf+Cp+Cg)/Cf ~ 2.5 (eq. 4), which is what sets the margin (58-61 deg).
* **Cf** = 4 identical `cap_mim_m3_1` units (Cf_1..Cf_4, top plate on fg) for a 2x2 common centroid;
  A = Cp/Cf = 1.2598 (target: the paper's ~1.26).
* **Reset switch**: a T switch of three minimum pfets (0.42/1.0). MS1 (fg side) sits in its own
  n-well tied to `mid`; in hold MS3 drives `mid` to `vx`, the gate level of an identical replica
  ISFET diode at the same 100 nA, so MS1 sees Vds ~ 0 and an unbiased drain junction (paper ref.
  [16]). pfets because they leak ~100x less than nfets here. MS1's drain is the only diffusion on
  fg and doubles as the met5 plate's antenna diode. A half-width replica at half current sat 8 mV
  off (width binning) and would have failed drift at 85 C; the identical replica costs 50 nA more.
* **Bias**: nfet mirror of unit devices W/L 1/16 (10 nA each) from the `ibias` pin (100 nA
  reference from the bench): ISFET load 10 units, OTA tail 2, replica 10. Every device has
  AD/AS/PD/PS, and they are the DRAWN ones (issue 9): `axtrode/sizing/pixel.py:_diff` measures
  the layout generator's diffusion columns (perimeter with gate edges, as Magic extracts and
  BSIM4 perMod=1 expects); `tests/test_pixel_junctions.py` compares them with the extraction.
  MS1's fg-side drain: 0.1197 um^2 / 1.41 um (was 0.2436 / 2.0 from a generic 0.58 um
  diffusion length: the schematic drift was twice the extracted one).
* Pins: `vdd vss vref ibias phi1 phi1b fg out`. The benches set `vref = vdd - 1.0 V`, which puts the
  ISFET at the replica diode's Vsd (so `vx` copies fg); on chip this comes from the array's bias
  block.

## Benches (all in `axtrode/benchlib/pixel.py`, CI corners in parallel, <= 4 processes)

Electrolyte (eq. 1): reference electrode source (1.65 V) - Vchem (42.1 mV/pH relative to pH 7) -
Vtc - Cp (358.6 fF design) into `fg`. Sense-phase small-signal analyses get their DC point from a
1e19 H inductor fg-out (DC short = the reset point, > 400x |Z(Cf)| at 2 mHz; a 1e15-1e17 Ohm resistor
was tried and fails: the hot switch junction pins fg instead and the OTA rails).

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
| pixel_leakage | reset, open, hold 5 s at constant pH; gmin 1e-22 (far below the junctions' 1e-16..1e-13 S), abstol 1e-18; linear fit 10 ms - 5 s; then a 100 mV-worth pH step must be followed (a railed pixel would show no drift). **Monte Carlo (`leakage_drift_mc`, issue 9)**: the same hold with mismatch (`*_mm`) at the drift corners of `spec/corners.yaml` (ff_85C_3v6, tt_85C_3v3); up to 50 pixels (samples) per deck, deck j seeded `.option seed=<seed + j>` (reproducible bit for bit whatever the worker count), abstol 1e-16 (1e-18 fails the initial point with many pixels); statistic abs(mean) + 3 sigma of the signed slopes; every sample must follow the 100 mV step |
| pixel_stability | Tian/Middlebrook two-injection probe at the ISFET drain (loop-break copy made by connectivity), reset (phi1 high) and sense (inductor DC) |
| pixel_reset_track | two pixels with Vtc 0 and +20 mV: 100 mV disturbance, 200 us reset window (settling to 1 mV), then the paper's 2.6 pH in 8 s reaction (sigmoid); MC of the reset-level difference (op in reset per sample) |
| pixel_ph_step | reset at pH 7, then the staircase 7 -> 5 -> 6 -> 7 -> 8 -> 9 of Table IV with **5 s a level** (hold settings, gmin 1e-22); each level read at its END so the drift is inside the figures; fitted mV/pH vs 42.1 x Cp/Cf, linearity (largest residual), retention (largest change over a level that followed a 1 pH step, 10 ms after the step to the level's end) |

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
| pixel_switch_well_to_vdd (extra) | `XMS1 fg phi1b mid mid` -> `XMS1 fg phi1b mid vdd` (MS1's drain diode on fg reverse-biased to vdd) | pixel_leakage leakage_drift at ff_85C_3v6 | CAUGHT |

The brief's "switch replaced by a leaky diode-connected device" is planted as written (issue 9):
one diode-connected g5v0d10v5 between fg and out in place of the whole T switch, four variants.
None of them is a constant-pH drift fault (with the gate on fg the channel clamps fg to out, with
the gate on out the pixel leaks only once the output moves), so the constant-pH drift bench
cannot catch them; the Table IV staircase does, each by the row named above. The earlier
well-bias fault stays as an extra for the drift rows.

## Measured figures

Run 2026-12-16 07:35-07:52 UTC on branch `pixdrift` (`taskset -c 0,1 python -m axtrode.bench
--block isfet_pixel --view schematic|extracted`, then `python -m axtrode.check --block isfet_pixel`);
table generated from `build/summary.json` by `python -m axtrode.benchlib.pixel`. The extracted view
is `build/pex/isfet_pixel.spice` re-extracted in this worktree after the OTA dummies (07:07).
Margin = distance to the nearest limit. MC statistics: gain and bias current mean +/- 3 sigma, the
edge farther from the target; reset level 3 sigma; hold drift abs(mean) + 3 sigma (30 samples in
CI; the 200-sample figures are in "What misses" below: 2.96 / 2.90 mV/s schematic).
117 of 121 figures pass; the 4 `leakage_drift_mc` figures FAIL.

| parameter | view | corner | measured | unit | limit | brief | margin | result |
|---|---|---|---|---|---|---|---|---|
| pixel_bias_current | schematic | tt_27C_3v3 | 101.3 | nA | 90..110 | 100 nA | 8.686 | PASS |
| pixel_bias_current | schematic | ss_85C_3v0 | 101.1 | nA | 90..110 | 100 nA | 8.92 | PASS |
| pixel_bias_current | schematic | ff_-40C_3v6 | 101.7 | nA | 90..110 | 100 nA | 8.327 | PASS |
| pixel_bias_current | schematic | ff_85C_3v6 | 101.6 | nA | 90..110 | 100 nA | 8.429 | PASS |
| pixel_bias_current | schematic | mc_tt_27C_3v3 | 106.4 | nA | 90..110 | 100 nA | 3.567 | PASS |
| pixel_bias_current | extracted | tt_27C_3v3 | 101.3 | nA | 90..110 | 100 nA | 8.686 | PASS |
| pixel_bias_current | extracted | ss_85C_3v0 | 101.1 | nA | 90..110 | 100 nA | 8.92 | PASS |
| pixel_bias_current | extracted | ff_-40C_3v6 | 101.7 | nA | 90..110 | 100 nA | 8.327 | PASS |
| pixel_bias_current | extracted | ff_85C_3v6 | 101.6 | nA | 90..110 | 100 nA | 8.429 | PASS |
| pixel_bias_current | extracted | mc_tt_27C_3v3 | 105.8 | nA | 90..110 | 100 nA | 4.222 | PASS |
| gain_error | schematic | tt_27C_3v3 | -0.00655 | % | -3..3 | gain Cp/Cf within 3 % of design | 2.993 | PASS |
| gain_error | schematic | ss_85C_3v0 | -0.007065 | % | -3..3 | gain Cp/Cf within 3 % of design | 2.993 | PASS |
| gain_error | schematic | ff_-40C_3v6 | -0.00606 | % | -3..3 | gain Cp/Cf within 3 % of design | 2.994 | PASS |
| gain_error | schematic | ff_85C_3v6 | -0.007068 | % | -3..3 | gain Cp/Cf within 3 % of design | 2.993 | PASS |
| gain_error | schematic | mc_tt_27C_3v3 | -0.141 | % | -3..3 | gain Cp/Cf within 3 % of design | 2.859 | PASS |
| gain_error | extracted | tt_27C_3v3 | -1.712 | % | -3..3 | gain Cp/Cf within 3 % of design | 1.288 | PASS |
| gain_error | extracted | ss_85C_3v0 | -1.715 | % | -3..3 | gain Cp/Cf within 3 % of design | 1.285 | PASS |
| gain_error | extracted | ff_-40C_3v6 | -1.707 | % | -3..3 | gain Cp/Cf within 3 % of design | 1.293 | PASS |
| gain_error | extracted | ff_85C_3v6 | -1.714 | % | -3..3 | gain Cp/Cf within 3 % of design | 1.286 | PASS |
| gain_error | extracted | mc_tt_27C_3v3 | -1.839 | % | -3..3 | gain Cp/Cf within 3 % of design | 1.161 | PASS |
| output_noise | schematic | tt_27C_3v3 | 0.01276 | mVrms | -..1 | 1 mVrms, 2 mHz - 3.5 Hz | 0.9872 | PASS |
| output_noise | schematic | ss_85C_3v0 | 0.03667 | mVrms | -..1 | 1 mVrms, 2 mHz - 3.5 Hz | 0.9633 | PASS |
| output_noise | schematic | ff_-40C_3v6 | 0.01152 | mVrms | -..1 | 1 mVrms, 2 mHz - 3.5 Hz | 0.9885 | PASS |
| output_noise | schematic | ff_85C_3v6 | 0.03613 | mVrms | -..1 | 1 mVrms, 2 mHz - 3.5 Hz | 0.9639 | PASS |
| output_noise | extracted | tt_27C_3v3 | 0.01454 | mVrms | -..1 | 1 mVrms, 2 mHz - 3.5 Hz | 0.9855 | PASS |
| output_noise | extracted | ss_85C_3v0 | 0.03703 | mVrms | -..1 | 1 mVrms, 2 mHz - 3.5 Hz | 0.963 | PASS |
| output_noise | extracted | ff_-40C_3v6 | 0.01311 | mVrms | -..1 | 1 mVrms, 2 mHz - 3.5 Hz | 0.9869 | PASS |
| output_noise | extracted | ff_85C_3v6 | 0.03641 | mVrms | -..1 | 1 mVrms, 2 mHz - 3.5 Hz | 0.9636 | PASS |
| leakage_drift | schematic | tt_27C_3v3 | 0.002671 | mV/s | -..1 | 1 mV/s | 0.9973 | PASS |
| leakage_drift | schematic | ss_85C_3v0 | 0.0456 | mV/s | -..1 | 1 mV/s | 0.9544 | PASS |
| leakage_drift | schematic | ff_-40C_3v6 | 0.004804 | mV/s | -..1 | 1 mV/s | 0.9952 | PASS |
| leakage_drift | schematic | ff_85C_3v6 | 0.1408 | mV/s | -..1 | 1 mV/s | 0.8592 | PASS |
| leakage_drift | extracted | tt_27C_3v3 | 0.003901 | mV/s | -..1 | 1 mV/s | 0.9961 | PASS |
| leakage_drift | extracted | ss_85C_3v0 | 0.05524 | mV/s | -..1 | 1 mV/s | 0.9448 | PASS |
| leakage_drift | extracted | ff_-40C_3v6 | 0.00366 | mV/s | -..1 | 1 mV/s | 0.9963 | PASS |
| leakage_drift | extracted | ff_85C_3v6 | 0.1474 | mV/s | -..1 | 1 mV/s | 0.8526 | PASS |
| leakage_drift_mc | schematic | mc_ff_85C_3v6 | 2.885 | mV/s | -..1 | 1 mV/s | -1.885 | FAIL |
| leakage_drift_mc | schematic | mc_tt_85C_3v3 | 2.825 | mV/s | -..1 | 1 mV/s | -1.825 | FAIL |
| leakage_drift_mc | extracted | mc_ff_85C_3v6 | 2.061 | mV/s | -..1 | 1 mV/s | -1.061 | FAIL |
| leakage_drift_mc | extracted | mc_tt_85C_3v3 | 2.006 | mV/s | -..1 | 1 mV/s | -1.006 | FAIL |
| pixel_quiescent_current | schematic | tt_27C_3v3 | 222.7 | nA | -..400 | (added: budget split of brief row 2: pixel share of the 2 uA) | 177.3 | PASS |
| pixel_quiescent_current | schematic | ss_85C_3v0 | 222.3 | nA | -..400 | (added: budget split of brief row 2: pixel share of the 2 uA) | 177.7 | PASS |
| pixel_quiescent_current | schematic | ff_-40C_3v6 | 223.4 | nA | -..400 | (added: budget split of brief row 2: pixel share of the 2 uA) | 176.6 | PASS |
| pixel_quiescent_current | schematic | ff_85C_3v6 | 223.4 | nA | -..400 | (added: budget split of brief row 2: pixel share of the 2 uA) | 176.6 | PASS |
| pixel_quiescent_current | extracted | tt_27C_3v3 | 222.7 | nA | -..400 | (added: budget split of brief row 2: pixel share of the 2 uA) | 177.3 | PASS |
| pixel_quiescent_current | extracted | ss_85C_3v0 | 222.3 | nA | -..400 | (added: budget split of brief row 2: pixel share of the 2 uA) | 177.7 | PASS |
| pixel_quiescent_current | extracted | ff_-40C_3v6 | 223.4 | nA | -..400 | (added: budget split of brief row 2: pixel share of the 2 uA) | 176.6 | PASS |
| pixel_quiescent_current | extracted | ff_85C_3v6 | 223.4 | nA | -..400 | (added: budget split of brief row 2: pixel share of the 2 uA) | 176.6 | PASS |
| reset_phase_margin | schematic | tt_27C_3v3 | 70.81 | deg | 45..- | (added: loop stability in reset (paper eq. 3-4)) | 25.81 | PASS |
| reset_phase_margin | schematic | ss_85C_3v0 | 71.5 | deg | 45..- | (added: loop stability in reset (paper eq. 3-4)) | 26.5 | PASS |
| reset_phase_margin | schematic | ff_-40C_3v6 | 69.54 | deg | 45..- | (added: loop stability in reset (paper eq. 3-4)) | 24.54 | PASS |
| reset_phase_margin | schematic | ff_85C_3v6 | 71.15 | deg | 45..- | (added: loop stability in reset (paper eq. 3-4)) | 26.15 | PASS |
| reset_phase_margin | extracted | tt_27C_3v3 | 68.56 | deg | 45..- | (added: loop stability in reset (paper eq. 3-4)) | 23.56 | PASS |
| reset_phase_margin | extracted | ss_85C_3v0 | 69.29 | deg | 45..- | (added: loop stability in reset (paper eq. 3-4)) | 24.29 | PASS |
| reset_phase_margin | extracted | ff_-40C_3v6 | 67.18 | deg | 45..- | (added: loop stability in reset (paper eq. 3-4)) | 22.18 | PASS |
| reset_phase_margin | extracted | ff_85C_3v6 | 68.95 | deg | 45..- | (added: loop stability in reset (paper eq. 3-4)) | 23.95 | PASS |
| sense_phase_margin | schematic | tt_27C_3v3 | 60.71 | deg | 45..- | (added: loop stability in sense (paper eq. 3-4)) | 15.71 | PASS |
| sense_phase_margin | schematic | ss_85C_3v0 | 61.79 | deg | 45..- | (added: loop stability in sense (paper eq. 3-4)) | 16.79 | PASS |
| sense_phase_margin | schematic | ff_-40C_3v6 | 58.66 | deg | 45..- | (added: loop stability in sense (paper eq. 3-4)) | 13.66 | PASS |
| sense_phase_margin | schematic | ff_85C_3v6 | 61.18 | deg | 45..- | (added: loop stability in sense (paper eq. 3-4)) | 16.18 | PASS |
| sense_phase_margin | extracted | tt_27C_3v3 | 58.72 | deg | 45..- | (added: loop stability in sense (paper eq. 3-4)) | 13.72 | PASS |
| sense_phase_margin | extracted | ss_85C_3v0 | 59.87 | deg | 45..- | (added: loop stability in sense (paper eq. 3-4)) | 14.87 | PASS |
| sense_phase_margin | extracted | ff_-40C_3v6 | 56.58 | deg | 45..- | (added: loop stability in sense (paper eq. 3-4)) | 11.58 | PASS |
| sense_phase_margin | extracted | ff_85C_3v6 | 59.2 | deg | 45..- | (added: loop stability in sense (paper eq. 3-4)) | 14.2 | PASS |
| reset_settling_time | schematic | tt_27C_3v3 | 4.214 | us | -..100 | (added: phi1 must be long enough: 100 us reset window) | 95.79 | PASS |
| reset_settling_time | schematic | ss_85C_3v0 | 3.813 | us | -..100 | (added: phi1 must be long enough: 100 us reset window) | 96.19 | PASS |
| reset_settling_time | schematic | ff_-40C_3v6 | 3.292 | us | -..100 | (added: phi1 must be long enough: 100 us reset window) | 96.71 | PASS |
| reset_settling_time | schematic | ff_85C_3v6 | 4.947 | us | -..100 | (added: phi1 must be long enough: 100 us reset window) | 95.05 | PASS |
| reset_settling_time | extracted | tt_27C_3v3 | 4.842 | us | -..100 | (added: phi1 must be long enough: 100 us reset window) | 95.16 | PASS |
| reset_settling_time | extracted | ss_85C_3v0 | 4.104 | us | -..100 | (added: phi1 must be long enough: 100 us reset window) | 95.9 | PASS |
| reset_settling_time | extracted | ff_-40C_3v6 | 4.07 | us | -..100 | (added: phi1 must be long enough: 100 us reset window) | 95.93 | PASS |
| reset_settling_time | extracted | ff_85C_3v6 | 5.287 | us | -..100 | (added: phi1 must be long enough: 100 us reset window) | 94.71 | PASS |
| reset_level_difference | schematic | tt_27C_3v3 | 0 | mV | -..1 | (added: paper Fig. 4: two pixels 20 mV apart reset to one level) | 1 | PASS |
| reset_level_difference | schematic | ss_85C_3v0 | 0 | mV | -..1 | (added: paper Fig. 4: two pixels 20 mV apart reset to one level) | 1 | PASS |
| reset_level_difference | schematic | ff_-40C_3v6 | 0 | mV | -..1 | (added: paper Fig. 4: two pixels 20 mV apart reset to one level) | 1 | PASS |
| reset_level_difference | schematic | ff_85C_3v6 | 0 | mV | -..1 | (added: paper Fig. 4: two pixels 20 mV apart reset to one level) | 1 | PASS |
| reset_level_difference | extracted | tt_27C_3v3 | 0 | mV | -..1 | (added: paper Fig. 4: two pixels 20 mV apart reset to one level) | 1 | PASS |
| reset_level_difference | extracted | ss_85C_3v0 | 0 | mV | -..1 | (added: paper Fig. 4: two pixels 20 mV apart reset to one level) | 1 | PASS |
| reset_level_difference | extracted | ff_-40C_3v6 | 0 | mV | -..1 | (added: paper Fig. 4: two pixels 20 mV apart reset to one level) | 1 | PASS |
| reset_level_difference | extracted | ff_85C_3v6 | 0 | mV | -..1 | (added: paper Fig. 4: two pixels 20 mV apart reset to one level) | 1 | PASS |
| reset_level_difference_3sigma | schematic | mc_tt_27C_3v3 | 7.247 | mV | -..20 | (added: two-pixel reset level with device mismatch) | 12.75 | PASS |
| tracking_error | schematic | tt_27C_3v3 | 0.00115 | mV | -..2 | (added: paper Fig. 4: both pixels track the same reaction) | 1.999 | PASS |
| tracking_error | schematic | ss_85C_3v0 | 0.00464 | mV | -..2 | (added: paper Fig. 4: both pixels track the same reaction) | 1.995 | PASS |
| tracking_error | schematic | ff_-40C_3v6 | 0.00507 | mV | -..2 | (added: paper Fig. 4: both pixels track the same reaction) | 1.995 | PASS |
| tracking_error | schematic | ff_85C_3v6 | 0.00458 | mV | -..2 | (added: paper Fig. 4: both pixels track the same reaction) | 1.995 | PASS |
| tracking_error | extracted | tt_27C_3v3 | 0.00167 | mV | -..2 | (added: paper Fig. 4: both pixels track the same reaction) | 1.998 | PASS |
| tracking_error | extracted | ss_85C_3v0 | 0.00518 | mV | -..2 | (added: paper Fig. 4: both pixels track the same reaction) | 1.995 | PASS |
| tracking_error | extracted | ff_-40C_3v6 | 0.00408 | mV | -..2 | (added: paper Fig. 4: both pixels track the same reaction) | 1.996 | PASS |
| tracking_error | extracted | ff_85C_3v6 | 0.00198 | mV | -..2 | (added: paper Fig. 4: both pixels track the same reaction) | 1.998 | PASS |
| ph_sensitivity_error | schematic | tt_27C_3v3 | 0.01016 | % | -3..3 | (added: paper Table IV: pH steps at 42.1 mV/pH) | 2.99 | PASS |
| ph_sensitivity_error | schematic | ss_85C_3v0 | 0.4285 | % | -3..3 | (added: paper Table IV: pH steps at 42.1 mV/pH) | 2.571 | PASS |
| ph_sensitivity_error | schematic | ff_-40C_3v6 | 0.03088 | % | -3..3 | (added: paper Table IV: pH steps at 42.1 mV/pH) | 2.969 | PASS |
| ph_sensitivity_error | schematic | ff_85C_3v6 | 1.32 | % | -3..3 | (added: paper Table IV: pH steps at 42.1 mV/pH) | 1.68 | PASS |
| ph_sensitivity_error | extracted | tt_27C_3v3 | -1.669 | % | -3..3 | (added: paper Table IV: pH steps at 42.1 mV/pH) | 1.331 | PASS |
| ph_sensitivity_error | extracted | ss_85C_3v0 | -1.202 | % | -3..3 | (added: paper Table IV: pH steps at 42.1 mV/pH) | 1.798 | PASS |
| ph_sensitivity_error | extracted | ff_-40C_3v6 | -1.679 | % | -3..3 | (added: paper Table IV: pH steps at 42.1 mV/pH) | 1.321 | PASS |
| ph_sensitivity_error | extracted | ff_85C_3v6 | -0.3126 | % | -3..3 | (added: paper Table IV: pH steps at 42.1 mV/pH) | 2.687 | PASS |
| ph_linearity_error | schematic | tt_27C_3v3 | 0.02227 | mV | -..2 | (added: paper Fig. 12 calibration line) | 1.978 | PASS |
| ph_linearity_error | schematic | ss_85C_3v0 | 0.5783 | mV | -..2 | (added: paper Fig. 12 calibration line) | 1.422 | PASS |
| ph_linearity_error | schematic | ff_-40C_3v6 | 0.04629 | mV | -..2 | (added: paper Fig. 12 calibration line) | 1.954 | PASS |
| ph_linearity_error | schematic | ff_85C_3v6 | 1.766 | mV | -..2 | (added: paper Fig. 12 calibration line) | 0.2344 | PASS |
| ph_linearity_error | extracted | tt_27C_3v3 | 0.04612 | mV | -..2 | (added: paper Fig. 12 calibration line) | 1.954 | PASS |
| ph_linearity_error | extracted | ss_85C_3v0 | 0.7 | mV | -..2 | (added: paper Fig. 12 calibration line) | 1.3 | PASS |
| ph_linearity_error | extracted | ff_-40C_3v6 | 0.03884 | mV | -..2 | (added: paper Fig. 12 calibration line) | 1.961 | PASS |
| ph_linearity_error | extracted | ff_85C_3v6 | 1.866 | mV | -..2 | (added: paper Fig. 12 calibration line) | 0.1344 | PASS |
| ph_retention | schematic | tt_27C_3v3 | 0.01489 | mV | -..5 | (added: brief row 5 (1 mV/s) over one 5 s level of the Table IV staircase) | 4.985 | PASS |
| ph_retention | schematic | ss_85C_3v0 | 0.2345 | mV | -..5 | (added: brief row 5 (1 mV/s) over one 5 s level of the Table IV staircase) | 4.765 | PASS |
| ph_retention | schematic | ff_-40C_3v6 | 0.02332 | mV | -..5 | (added: brief row 5 (1 mV/s) over one 5 s level of the Table IV staircase) | 4.977 | PASS |
| ph_retention | schematic | ff_85C_3v6 | 0.7094 | mV | -..5 | (added: brief row 5 (1 mV/s) over one 5 s level of the Table IV staircase) | 4.291 | PASS |
| ph_retention | extracted | tt_27C_3v3 | 0.03273 | mV | -..5 | (added: brief row 5 (1 mV/s) over one 5 s level of the Table IV staircase) | 4.967 | PASS |
| ph_retention | extracted | ss_85C_3v0 | 0.2769 | mV | -..5 | (added: brief row 5 (1 mV/s) over one 5 s level of the Table IV staircase) | 4.723 | PASS |
| ph_retention | extracted | ff_-40C_3v6 | 0.02367 | mV | -..5 | (added: brief row 5 (1 mV/s) over one 5 s level of the Table IV staircase) | 4.976 | PASS |
| ph_retention | extracted | ff_85C_3v6 | 0.744 | mV | -..5 | (added: brief row 5 (1 mV/s) over one 5 s level of the Table IV staircase) | 4.256 | PASS |

## Sizing prediction vs bench (tt, schematic)

| figure | hand analysis (`docs/sizing.md`) | bench |
|---|---|---|
| gain | Cp/Cf = 1.2598 | 1.2597 (-0.007 %); extracted -1.6 % (routing adds to Cf, paper Table I saw +4 fF too) |
| output noise | 0.005 mVrms (ISFET flicker only, eq. 5) | 0.013 mVrms (OTA and mirror add) |
| phase margin reset / sense | 76 / 65 deg (eq. 4, guessed parasitics) | 70.6 / 60.3 deg |
| drift at 85 C | 0.12 mV/s at a 0.5 mV copy error (drawn junctions) | 0.14 (ff) / 0.05 (ss) mV/s nominal; with mismatch abs(mean)+3 sigma 2.9 (FAIL) |
| reset-level 3 sigma | 7.2 mV (Pelgrom, ISFET pair) | 7.2 mV (MC, 30 samples) |

## What misses, what is marginal, and why

* **`leakage_drift_mc` FAILS (issue 9 is not closed).** The hold leakage is MS1's fg-side drain
  junction, biased by the error fg - vx between the ISFET and the replica path that drives `mid`.
  With mismatch that error has a sigma of a few mV and the junction current is linear in it.
  Monte Carlo, 200 samples each, seed 20261216 (`python -m axtrode.benchlib.pixel drift 200
  [netlist]`; the 'before' netlist is main's c3a9d50 template rendered with its sizing), 5 s hold,
  fit 10 ms..5 s, in mV/s:

  | netlist | corner | mean | sigma | max abs | over 1 mV/s | abs(mean) + 3 sigma |
  |---|---|---|---|---|---|---|
  | before (main c3a9d50) | ff_mm 85 C 3.6 V | 0.362 | 1.624 | 4.541 | 113 | 5.24 |
  | before | tt_mm 85 C 3.3 V | 0.278 | 1.617 | 4.438 | 116 | 5.13 |
  | before | ff_mm 65 C 3.6 V | 0.037 | 0.207 | 0.568 | 0 | 0.66 |
  | before | tt_mm 65 C 3.3 V | 0.027 | 0.206 | 0.557 | 0 | 0.65 |
  | after (this branch) | ff_mm 85 C 3.6 V | 0.205 | 0.918 | 2.567 | 59 | 2.96 |
  | after | tt_mm 85 C 3.3 V | 0.157 | 0.915 | 2.509 | 62 | 2.90 |
  | after | ff_mm 65 C 3.6 V | 0.021 | 0.117 | 0.321 | 0 | 0.37 |
  | after | tt_mm 65 C 3.3 V | 0.015 | 0.117 | 0.315 | 0 | 0.37 |

  The only change that landed is that the schematic now carries the DRAWN junctions
  (`axtrode/sizing/pixel.py:_diff` reads the layout generator's `MosCore` columns; Magic
  extracts the same AD/AS/PD/PS, `tests/test_pixel_junctions.py`): MS1's fg-side drain is
  0.1197 um^2 (the schematic said 0.2436), which halves the schematic drift and brings it in
  line with the extracted view. It does not close the row: ~3x short at 85 C, and
  passing at 65 C (the LAMP chamber temperature) with 2.7x margin.

  What was tried and why it does not close (schematic, ff_mm 85 C, 30 samples, old junctions
  unless said):
  - *ISFET/replica with 4x area* (20/10 both): sigma 0.87 -> 0.53, mean 0.21, 3-sigma stat 1.79.
    Replica alone 4x: sigma 0.78 but mean 1.50 (the L=10 replica no longer copies an L=5
    ISFET). The variance splits roughly evenly between the ISFET, the replica, the MN0/MNR
    mirror pair and the OTA offset (each ~0.3-0.45 mV/s rms), so closing by area needs about
    10x area on all four: the ISFET's gate cap alone would then divide the sense loop by ~5
    (eq. 4) and the pixel would not fit 60 x 70 um.
  - *Offset-cancelled mid* (MS3, replica and its mirror removed; mid held on a 200 fF MIM to
    vss, sampled = fg during phi1): mismatch disappears (sigma 0.009 mV/s) but every pixel
    drifts -11 mV/s: MS2's mid-side diffusion, reverse-biased to its vdd well, charges the
    floating mid by ~4 fA (~20 mV/s on 200 fF, 100 mV in 5 s), and MS1 then leaks in
    proportion. A half-size injection dummy makes it -13. Any floating storage node here has
    a junction time constant C/g of ~ a second (g ~ 6e-14 S per minimum junction at 85 C),
    so a sampled copy needs a bootstrapped buffer and ~1 pF, which the pixel cannot hold.
  - *MS1's well on fg itself* (no junction bias at all): rejected. It moves the leak to the
    n-well/p-substrate junction, which the kit models with js = 4.2e-18 A/m^2
    (`diode_ps2nw`), 16 orders below the MOS junctions, i.e. not modelled; it would pass
    the bench on a model gap.
  - *Larger Cp and Cf at the same ratio*: drift ~ 1/Cf, 3x needs a 3x plate (Cp is the
    passivation over the 54 um plate), not in 60 x 70 um.
  CI (30 samples) reads 2.89 / 2.83 mV/s on the schematic and 2.06 / 2.01 on the extracted
  netlist: the extracted devices are listed in another order (and the ISFET as two fingers), so
  the same seed gives other draws; at 30 samples sigma itself is known to ~+/-13 %. Both views
  and both sample counts agree on the verdict (FAIL by ~2-3x).
  Left for the lead: a bootstrapped sample-and-hold of fg for `mid` (buffer + ~1 pF, second
  order in the buffer offset), or a hold spec at the reaction temperature (65 C passes).
* **Pixel bias MC** 105.7-106.4 nA at the +3 sigma edge (limit 110): mirror mismatch plus a
  +1.3 % systematic from the diode's lower Vds; 3.6 nA margin.
* **Sense-phase margin** 58.3 deg at ff_-40C_3v6 (13 deg margin): set by the (Cf+Cp)/Cf division
  of the ISFET stage (eq. 4). Cc was doubled from 200 fF (45.6 deg) to get there.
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
