# Reference pixel and differential read-out (issue 10)

A single-ended pixel reads temperature as pH: after reset the charge on the floating gate is
fixed, the loop holds the ISFET at its bias current, and the ISFET's Vsg shift with temperature
reaches the output multiplied by (Cp + Cf)/Cf. Measured here (bench `diff_tc`, tt, 3.3 V,
schematic): **+4.33 mV/°C single-ended**, i.e. 0.08 pH/°C at 53 mV/pH, or 3 pH over a
27 → 65 °C amplification heating. A reference pixel that sees everything but the pH and a
read-out that takes the difference removes the common part
(`../shared/references/001_4c8c50e710d6c4ad.txt`, Section C and Table 3: 13 µV/°C, 5 to
28 µV/°C for other works; `000_dd2b563ac0a15be0.txt` ref. [15] for drift).

## isfet_refpixel

The pixel front-end whose sense plate faces a reference chamber (buffered solution). The
difference from the sensing pixel is in the chamber, not in the silicon, so the cell is the
pixel's circuit and generator under another name:

* netlist: `axtrode.netlist.DERIVED = {"isfet_refpixel": "isfet_pixel"}` renders the pixel
  template and renames the subcircuit (no template of its own), so any change of the pixel
  circuit (e.g. branch pixdrift) reaches the reference pixel unchanged
  (tests/test_diff.py checks both).
* layout: `axtrode/layout/blocks/pixel.py::build(name="isfet_refpixel")`: the same plate
  (met5, 54 µm), the same Cf (4 MIM units), the same everything; signed off as its own cell
  (rows `isfet_refpixel/*`, sign-off in docs/signoff.md).
* macro-model (benches): its electrolyte branch shares the reference electrode `re` with the
  sensing pixel and has a constant Vchem, so it sees the electrode's potential, temperature,
  supply and leakage, and no pH change.

## The read-out: why two matched buffers and an off-chip difference

`isfet_diff` (netlist/isfet_diff.spice.in, `axtrode/diff.py`): the sensing pixel and the
reference pixel each drive their own `classab_buffer` to a pad; the difference out − out_ref is
taken by the reader's differential ADC input. Chosen because it is the simplest sound choice:

* no new analog block: the pixel and the buffer are already designed, signed off and
  characterised; the differential path adds no amplifier whose own offset, noise, temperature
  coefficient and supply rejection would then need their own rows;
* the two paths are the same circuit and, in the layout, the same cells translated (not
  mirrored), so whatever is common -- temperature, electrode potential, supply, charge
  injection, the buffers' own temperature behaviour -- appears identically on both pads and
  cancels in the difference; what is left is mismatch, which the Monte Carlo rows measure;
* a pad per path keeps each single-ended output observable (calibration, fault diagnosis);
  an on-chip difference stage or switched-capacitor subtractor would need its own reference
  level, clocking and a stage whose CMRR must beat the 40 dB asked here, for no gain in the
  2 mHz – 3.5 Hz band where an off-chip differential ADC input is trivial.

Cost: a second pixel and buffer (total IDD 2.47 µA at tt against 2 × the brief's 2 µA for one
pixel + buffer), and a second pad.

### Layout

![isfet_diff](img/layout_isfet_diff.png)

`axtrode/layout/blocks/diff.py`: isfet_frontend's canvas (pixel above its buffer) placed twice,
the reference copy 4 µm to the right, translated; its path nets renamed
(`axtrode.diff.REF_NETS`), internal nets prefixed. The kit router joins the shared nets (vdd,
vss, vref, phi1, phi1b) across the gap from the nearest end pieces of each net (met3 kept off
the MIM as in the front-end). LVS schematic: isfet_pixel, isfet_refpixel and classab_buffer
each with its dummies, then the top cell. 190 × 378.7 µm.

## Benches (`axtrode/benchlib/diff.py`, plugin module: picked up by `axtrode.bench`)

They reuse the pixel benches' machinery (`axtrode/benchlib/pixel.py`: electrolyte branch,
clocks, sense-phase 1e19 H tie, hold options, drift statistics) and the buffer's `loads:`.

| bench | what | decks (CI, per view) |
|---|---|---|
| diff_quiescent | IDD of both pixels (sense) + both buffers | 4 op |
| diff_ac | tone on the shared electrode -> rejection |out| / |out − out_ref| at 100 Hz; vdd ripple -> PSRR of the difference at 100 Hz and 10 kHz (single-ended beside); MC (schematic): per-sample op + ac | 4 + 1 |
| diff_ph | the Table IV staircase 7 → 5 → 6 → 7 → 8 → 9 on the sensing branch after one reset, 2 ms levels; slope of out − out_ref | 4 |
| diff_tc | reset at 27 °C, hold at constant pH, temperature set to 0, 15, 27, 40, 55, 70, 85 °C (see below) | 3 × 2 + 2 (MC) |
| diff_drift | the pixel benches' 5 s hold-drift MC on (pixel, reference pixel) pairs (15 pairs = 30 pixels a deck), drift of the difference | 2 corners × 2 |

**Holding a charge across temperatures.** A SPICE run cannot change temperature inside a
transient. Pass 1 solves the reset point at 27 °C (phi1 closed) and prints every node; pass 2
opens phi1 and, at each temperature (`option temp` in one deck), starts a 3 ms transient from
those node voltages (`.ic`), so the charge on fg is the one the 27 °C reset left; the outputs are
read after the loops have settled. The `.ic` voltages give the charge the 27 °C voltages hold *at
T*: the gate charge's own temperature dependence at fixed voltages is therefore inside the
single-ended figure, and common to both pixels. The same-seed Monte Carlo draws are the same in
both passes (checked: a 27 °C hold reproduces each sample's reset level).

**Reading a mean.** Outputs are read as their mean over the last 1 ms of a level or hold, and the
peak-to-peak over that window is recorded (`ripple_pp_max_mV`): see "Stability" below.

![single-ended and differential output against temperature](img/diff_tc.png)

## Results (CI corners)

Measured in this tree (`python -m axtrode.bench --only diff_`, CI mode; the table is the
benches' records, the margin verdict is `make check`'s):

| parameter | view | corner | measured | limit | result | beside it |
|---|---|---|---|---|---|---|
| re_tone_rejection | extracted | tt_27C_3v3 | - dB | >= 40 | FAIL (no extracted netlist) |  |
| re_tone_rejection | extracted | ss_85C_3v0 | - dB | >= 40 | FAIL (no extracted netlist) |  |
| re_tone_rejection | extracted | ff_-40C_3v6 | - dB | >= 40 | FAIL (no extracted netlist) |  |
| re_tone_rejection | extracted | ff_85C_3v6 | - dB | >= 40 | FAIL (no extracted netlist) |  |
| psrr_100hz | extracted | tt_27C_3v3 | - dB | >= 40 | FAIL (no extracted netlist) |  |
| psrr_100hz | extracted | ss_85C_3v0 | - dB | >= 40 | FAIL (no extracted netlist) |  |
| psrr_100hz | extracted | ff_-40C_3v6 | - dB | >= 40 | FAIL (no extracted netlist) |  |
| psrr_100hz | extracted | ff_85C_3v6 | - dB | >= 40 | FAIL (no extracted netlist) |  |
| psrr_10khz | extracted | tt_27C_3v3 | - dB | >= 40 | FAIL (no extracted netlist) |  |
| psrr_10khz | extracted | ss_85C_3v0 | - dB | >= 40 | FAIL (no extracted netlist) |  |
| psrr_10khz | extracted | ff_-40C_3v6 | - dB | >= 40 | FAIL (no extracted netlist) |  |
| psrr_10khz | extracted | ff_85C_3v6 | - dB | >= 40 | FAIL (no extracted netlist) |  |
| re_tone_rejection | schematic | tt_27C_3v3 | 195.8 dB | >= 40 | PASS |  |
| psrr_100hz | schematic | tt_27C_3v3 | 187 dB | >= 40 | PASS | single-ended 100 Hz: -7.1 dB, 10000 Hz: -7.6 dB |
| psrr_10khz | schematic | tt_27C_3v3 | 182 dB | >= 40 | PASS | single-ended 100 Hz: -7.1 dB, 10000 Hz: -7.6 dB |
| re_tone_rejection | schematic | ss_85C_3v0 | 194.4 dB | >= 40 | PASS |  |
| psrr_100hz | schematic | ss_85C_3v0 | 193.6 dB | >= 40 | PASS | single-ended 100 Hz: -7.1 dB, 10000 Hz: -7.8 dB |
| psrr_10khz | schematic | ss_85C_3v0 | 172.5 dB | >= 40 | PASS | single-ended 100 Hz: -7.1 dB, 10000 Hz: -7.8 dB |
| re_tone_rejection | schematic | ff_-40C_3v6 | 186.7 dB | >= 40 | PASS |  |
| psrr_100hz | schematic | ff_-40C_3v6 | 185.5 dB | >= 40 | PASS | single-ended 100 Hz: -7.1 dB, 10000 Hz: -7.5 dB |
| psrr_10khz | schematic | ff_-40C_3v6 | 171.4 dB | >= 40 | PASS | single-ended 100 Hz: -7.1 dB, 10000 Hz: -7.5 dB |
| re_tone_rejection | schematic | ff_85C_3v6 | 198.9 dB | >= 40 | PASS |  |
| psrr_100hz | schematic | ff_85C_3v6 | 196.1 dB | >= 40 | PASS | single-ended 100 Hz: -7.1 dB, 10000 Hz: -7.8 dB |
| psrr_10khz | schematic | ff_85C_3v6 | 172.2 dB | >= 40 | PASS | single-ended 100 Hz: -7.1 dB, 10000 Hz: -7.8 dB |
| re_tone_rejection_mc | schematic | mc_tt_27C_3v3 | 53.83 dB | >= 40 | PASS | PSRR (3 x rms): 100 Hz 51.5 dB, 10 kHz 21.2 dB |
| leakage_drift_mc | extracted | mc_ff_85C_3v6 | - mV/s | <= 1 | FAIL (SimError: /work/wt-refpixel/build/sim/diff_drift_ff_85C_3v6_) |  |
| leakage_drift_mc | extracted | mc_tt_85C_3v3 | - mV/s | <= 1 | FAIL (SimError: /work/wt-refpixel/build/sim/diff_drift_tt_85C_3v3_) |  |
| leakage_drift_mc | schematic | mc_ff_85C_3v6 | 4.396 mV/s | <= 1 | FAIL | mean -0.31, sigma 1.36 mV/s |
| leakage_drift_mc | schematic | mc_tt_85C_3v3 | 4.377 mV/s | <= 1 | FAIL | mean -0.31, sigma 1.36 mV/s |
| ph_sensitivity_error | extracted | tt_27C_3v3 | - % | >= -3<= 3 | FAIL (no extracted netlist) |  |
| ph_sensitivity_error | extracted | ss_85C_3v0 | - % | >= -3<= 3 | FAIL (no extracted netlist) |  |
| ph_sensitivity_error | extracted | ff_-40C_3v6 | - % | >= -3<= 3 | FAIL (no extracted netlist) |  |
| ph_sensitivity_error | extracted | ff_85C_3v6 | - % | >= -3<= 3 | FAIL (no extracted netlist) |  |
| ph_sensitivity_error | schematic | tt_27C_3v3 | -0.3274 % | >= -3<= 3 | PASS | single-ended -0.33 %, ripple 35.3 mVpp |
| ph_sensitivity_error | schematic | ss_85C_3v0 | -0.2523 % | >= -3<= 3 | PASS | single-ended -0.25 %, ripple 31.0 mVpp |
| ph_sensitivity_error | schematic | ff_-40C_3v6 | -0.4312 % | >= -3<= 3 | PASS | single-ended -0.44 %, ripple 42.2 mVpp |
| ph_sensitivity_error | schematic | ff_85C_3v6 | -0.3941 % | >= -3<= 3 | PASS | single-ended -0.39 %, ripple 43.7 mVpp |
| total_quiescent_current | extracted | tt_27C_3v3 | - uA | <= 4 | FAIL (no extracted netlist) |  |
| total_quiescent_current | extracted | ss_85C_3v0 | - uA | <= 4 | FAIL (no extracted netlist) |  |
| total_quiescent_current | extracted | ff_-40C_3v6 | - uA | <= 4 | FAIL (no extracted netlist) |  |
| total_quiescent_current | extracted | ff_85C_3v6 | - uA | <= 4 | FAIL (no extracted netlist) |  |
| total_quiescent_current | schematic | tt_27C_3v3 | 2.469 uA | <= 4 | PASS | brief: 2 uA for one pixel + buffer |
| total_quiescent_current | schematic | ss_85C_3v0 | 2.524 uA | <= 4 | PASS | brief: 2 uA for one pixel + buffer |
| total_quiescent_current | schematic | ff_-40C_3v6 | 2.403 uA | <= 4 | PASS | brief: 2 uA for one pixel + buffer |
| total_quiescent_current | schematic | ff_85C_3v6 | 2.444 uA | <= 4 | PASS | brief: 2 uA for one pixel + buffer |
| temperature_coefficient | schematic | tt_27C_3v3 | 0.07059 uV/C | <= 13 | PASS | single-ended 4333 uV/C, ripple 38.6 mVpp |
| temperature_coefficient | schematic | ss_85C_3v0 | 0 uV/C | <= 13 | PASS | single-ended 4332 uV/C, ripple 28.7 mVpp |
| temperature_coefficient | schematic | ff_85C_3v6 | 0 uV/C | <= 13 | PASS | single-ended 4337 uV/C, ripple 41.0 mVpp |
| temperature_coefficient_mc | schematic | mc_tt_27C_3v3 | 5.83 uV/C | <= 50 | PASS | single-ended 4343 uV/C (mean) |

Reading it:

* **Typical figures on the schematic are symmetric by construction** (the two paths are the same
  subcircuits): rejection, PSRR and TC come out at the simulator's resolution. The figures that
  mean something are the Monte Carlo ones (device mismatch) and, once the buffer signs off, the
  extracted ones (the layout's own asymmetry).
* **Temperature:** single-ended +4.33 mV/°C (0.08 pH/°C); differential 0.07 µV/°C typical and
  **5.8 µV/°C MC (abs(mean) + 3σ of the fitted slope, 30 pairs)**, against 13 µV/°C for the
  reference paper's compensation (Table 3). Left plot below: single-ended and differential against
  temperature at tt (schematic); right: the 30 Monte Carlo pairs.
* **Electrode tone:** 53.8 dB with mismatch (MC 3σ of the relative gain mismatch, 0.07 % σ), above
  the 40 dB asked. Cp is a bench element equal in both branches: a passivation-capacitance
  mismatch between the two plates would add to this directly (1 % -> 40 dB) and is not modelled.
* **Supply:** single-ended the pixel has no supply rejection at all (−7 dB: the ISFET source is
  vdd, so ripple reaches the output x (Cp + Cf)/Cf); the difference rejects it by matching only:
  **51.5 dB at 100 Hz but 21.2 dB at 10 kHz with mismatch** (3 x rms over the MC; worst sample
  24 dB), where the two loops' dynamics differ. The psrr rows hold the typical figure; the Monte
  Carlo figure is in re_tone_rejection_mc's record and is a known weakness: a 100 mVpp 10 kHz
  ripple leaves ~9 mVpp (3σ) in out − out_ref (it lies far above the 3.5 Hz read band, so the
  reader's anti-alias filter must remove it; a supply filter for the pixel's vdd would too).
* **Drift:** differential hold drift 4.4 mV/s (abs(mean) + 3σ, σ 1.36 mV/s, 30 pairs in two decks) against 1 mV/s:
  FAILS. The difference removes the common part only, and the pixel's drift with mismatch is not
  common: the single-ended row isfet_pixel/leakage_drift_mc measures 2.88 mV/s (σ 0.86) in this
  tree, and two independent pixels give √2 x that σ (1.2 mV/s). Issue 9's work on the pixel's hold sets this
  row. On the extracted view the pair Monte Carlo stops at the first clock edge ("timestep too
  small"), exactly as the pixel's own extracted drift Monte Carlo does in this tree.
* **Quiescent:** 2.40 – 2.52 µA for both paths (the brief's 2 µA is for one pixel + buffer).

![single-ended and differential against temperature (Monte Carlo)](img/diff_tc_mc.png)


## Planted fault (`axtrode/faultlib/diff_faults.py`)

`diff_ref_cf_missized`: one of the reference pixel's four Cf units deleted (in the rendered
read-out netlist only; the sensing pixel untouched). No single-ended check sees it: isfet_pixel
and isfet_frontend are unchanged, and the reference pixel is never read alone. Its gain Cp/Cf
rises by 4/3, so the electrode tone no longer cancels: `re_tone_rejection` (diff_ac,
tt_27C_3v3) falls from 196 dB to 9.5 dB against ≥ 40 dB -- caught. (The
temperature coefficient would catch it too: the reference's (Cp + Cf)/Cf multiplier of the Vsg
shift differs.)

## Stability: pixel + buffer at max load (found here, not fixed)

Reading both paths of a nominally identical pair exposed a limit cycle of the existing
pixel + buffer combination: with the buffer at `max_load` (column + pad, 14 pF), the isfet_frontend
netlist (no change of mine) oscillates at ~45 kHz after reset, 10 – 15 mVpp at pix_out at
tt_27C_3v3 (growing over 2 ms), ~34 mVpp at ff_-40C_3v6, ~12 mVpp at ff_85C_3v6, decaying at
ss_85C_3v0; with `min_load` it rings and decays (7 → 1.4 mVpp in 2 ms). The buffer alone with a
1 GΩ source is stable, and the pixel alone is stable; the pixel's stability rows break its loop
with the output unloaded, the buffer's with an ideal source, so neither sees the coupled loop.
The two paths' limit cycles are not in phase, so an instantaneous sample of out − out_ref carries
mV of ripple; the benches here read 1 ms means (the reader's band is 2 mHz – 3.5 Hz) and record
the ripple. This belongs to the front-end (issue 8): it needs a loop-gain bench of the pixel with
the buffer on its output and a fix (pixel output compensation or buffer input isolation).

## Sign-off

`isfet_refpixel` is clean (every count 0). `isfet_diff`: LVS, KLayout (all four decks), antenna
and ring check clean; Magic reports 88 LU.2/LU.3 (tap within 15 µm of diffusion) errors, exactly
twice the 44 that `classab_buffer` itself has in this tree (each front-end copy carries its
buffer's). Until the buffer is fixed the read-out's PEX netlist is not published, so its
extracted-view rows (except the pair-based drift and temperature Monte Carlo, which use the
published isfet_pixel and isfet_refpixel PEX netlists) record "no extracted netlist".
