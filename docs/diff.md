# Reference pixel and differential read-out (issue 10)

A single-ended pixel reads temperature as pH: after reset the charge on the floating gate is
fixed, the loop holds the ISFET at its bias current, and the ISFET's Vsg shift with temperature
reaches the output multiplied by (Cp + Cf)/Cf. Measured here (bench `diff_tc`, tt, 3.3 V,
schematic): **+4.33 mV/°C single-ended**, i.e. 0.08 pH/°C at 53 mV/pH, or 3 pH over a
27 → 65 °C amplification heating. A reference pixel that sees everything but the pH and a
read-out that takes the difference removes the common part
(*Development of new conditioning circuit for ISFET sensor*, Section C and Table 3: 13 µV/°C, 5 to
28 µV/°C for other works; Hu & Georgiou, *A robust ISFET pH-measuring front-end for chemical reaction
monitoring*, ref. [15] for drift).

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
reference pixel each drive their own `classab_buffer` to a pad, each buffer input behind the
front-end's always-on isolation pfet (XMISO / XMISOR, as in isfet_frontend); the difference out − out_ref is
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

Cost: a second pixel and buffer (total IDD 2.51 µA at tt against 2 × the brief's 2 µA for one
pixel + buffer), and a second pad.

### Layout

![isfet_diff](img/layout_isfet_diff.png)

`axtrode/layout/blocks/diff.py`: isfet_frontend's canvas (pixel, isolation pfet, buffer) placed
twice, the reference copy 4 µm to the right, translated; its path nets renamed
(`axtrode.diff.REF_NETS`), internal nets (buf_in) prefixed. The kit router joins the shared nets
(vdd, vss, vref, phi1, phi1b) across the gap from the nearest end pieces of each net (met3 kept
off the MIM as in the front-end). LVS schematic: isfet_pixel, isfet_refpixel and classab_buffer
each with its dummies, then the top cell. 190 × 317.0 µm = 60 237 µm² (row `area` ≤ 75 000).
Generation ~30 min in one process (two front-end builds' joins; the buffer canvas comes from the
layout cache).

## Benches (`axtrode/benchlib/diff.py`, plugin module: picked up by `axtrode.bench`)

They reuse the pixel benches' machinery (`axtrode/benchlib/pixel.py`: electrolyte branch,
clocks, sense-phase 1e19 H ties, hold options, drift statistics) and the buffer's `loads:`.

| bench | what | CI decks per view |
|---|---|---|
| diff_ac | one deck per corner: op (IDD of both pixels in sense + both buffers, pad's 10 MΩ lifted: `total_quiescent_current`), then .ac with a tone on the shared electrode (rejection \|out\| / \|out − out_ref\| at 100 Hz) and with ripple on vdd (PSRR of the difference at 100 Hz and 10 kHz, one `ac dec` sweep; single-ended and pixel-output figures beside). Sense-phase DC point: fg tied to the pixel output and each replica's storage node vxg to vx by 1e19 H (`sense_netlist`, works on the hierarchical schematic and on the flat PEX). MC (schematic): per sample `setseed`/`mc_source` + the two .ac runs, 30 samples in 2 decks side by side | 4 + 2 (MC, schematic) |
| diff_ph | the Table IV staircase 7 → 5 → 6 → 7 → 8 → 9 on the sensing branch after one reset, 1 ms levels read as the mean of their last 0.25 ms; slope of out − out_ref | 4 |
| diff_tc | reset at 27 °C, then held at constant pH at each temperature (see below). CI short form: 0 and 85 °C, 0.6 ms holds (pixel + buffer at max load settle in < 0.5 ms); `--mode full`: 0, 15, 27, 40, 55, 70, 85 °C, 1.5 ms. MC: (pixel, reference pixel) pairs, 0/85 °C, 0.3 ms holds (pixels alone settle in ~0.1 ms) | 3 × 2 + 2 (schematic MC) or 6 × 2 (extracted MC, 5 pairs a deck) |
| diff_drift | the pixel benches' 30 s hold-drift MC on (pixel, reference pixel) pairs (15 pairs = 30 pixels a deck), largest local slope (1 s windows) of the difference, abs(mean) + 3σ per window | 2 corners × 2 |

Short forms were checked against the full ones on the schematic: TC MC 5.52 µV/°C (0/85 °C,
0.3 ms) against 5.48 (seven temperatures, 1.5 ms); the extracted tt corner 2.41 µV/°C with the
read-out's wiring R merged against 2.41 with it.

**Extracted transients.** The staircase and the temperature holds run on the read-out's PEX
netlist with its extresist R merged away (`c_only_netlist`; C kept): the R are 1–700 Ω straps on
fg/pix_out/out against fF–pF (time constants 1e-13–1e-9 s) that only make the transient stiff:
one extracted temperature corner took 214 s with them, 37 s without, same figure; one staircase
with the R in branch form ran past 15 min. The .ac decks keep the plain R. (Same reasoning as the
pixel's C-only PEX, signoff/flow.py.)

**Holding a charge across temperatures.** A SPICE run cannot change temperature inside a
transient. Pass 1 solves the reset point at 27 °C (phi1 closed) and prints every node; pass 2
opens phi1 and, at each temperature (`option temp` in one deck), starts a transient from those
node voltages (`.ic`), so the charge on fg is the one the 27 °C reset left; the outputs are
read after the loops have settled. The `.ic` voltages give the charge the 27 °C voltages hold *at
T*: the gate charge's own temperature dependence at fixed voltages is therefore inside the
single-ended figure, and common to both pixels. The same-seed Monte Carlo draws are the same in
both passes.

![single-ended and differential output against temperature](img/diff_tc.png)

![single-ended and differential against temperature (Monte Carlo)](img/diff_tc_mc.png)

Left: single-ended outputs of both paths and the difference against temperature after a 27 °C
reset (tt, 3.3 V, schematic, full sweep); below: the 30 Monte Carlo pairs. The single-ended
outputs move by ~0.37 V over 0–85 °C (+4.34 mV/°C, i.e. 0.08 pH/°C: 3 pH over a 27 → 65 °C
heating); the difference moves by µV (mismatch only).

## Results (CI corners, `make check`)

Measured in this tree after the rebase on main (`python -m axtrode.bench --mode ci --only diff_` on both
views, then `python -m axtrode.check`): every row PASS (63 of 63 with sign-off).

| parameter | view | corner | measured | limit | margin |
|---|---|---|---|---|---|
| ph_sensitivity_error | schematic | tt_27C_3v3 | -0.005311 | -3..3 | 2.995 |
| ph_sensitivity_error | schematic | ss_85C_3v0 | -0.004934 | -3..3 | 2.995 |
| ph_sensitivity_error | schematic | ff_-40C_3v6 | -0.004934 | -3..3 | 2.995 |
| ph_sensitivity_error | schematic | ff_85C_3v6 | -0.007008 | -3..3 | 2.993 |
| ph_sensitivity_error | extracted | tt_27C_3v3 | -1.572 | -3..3 | 1.428 |
| ph_sensitivity_error | extracted | ss_85C_3v0 | -1.576 | -3..3 | 1.424 |
| ph_sensitivity_error | extracted | ff_-40C_3v6 | -1.568 | -3..3 | 1.432 |
| ph_sensitivity_error | extracted | ff_85C_3v6 | -1.575 | -3..3 | 1.425 |
| re_tone_rejection | schematic | tt_27C_3v3 | 197 | 40..- | 157 |
| re_tone_rejection | schematic | ss_85C_3v0 | 189.2 | 40..- | 149.2 |
| re_tone_rejection | schematic | ff_-40C_3v6 | 182.2 | 40..- | 142.2 |
| re_tone_rejection | schematic | ff_85C_3v6 | 223.5 | 40..- | 183.5 |
| re_tone_rejection | extracted | tt_27C_3v3 | 83.68 | 40..- | 43.68 |
| re_tone_rejection | extracted | ss_85C_3v0 | 83.68 | 40..- | 43.68 |
| re_tone_rejection | extracted | ff_-40C_3v6 | 83.68 | 40..- | 43.68 |
| re_tone_rejection | extracted | ff_85C_3v6 | 83.68 | 40..- | 43.68 |
| re_tone_rejection_mc | schematic | mc_tt_27C_3v3 | 51.09 | 40..- | 11.09 |
| psrr_100hz | schematic | tt_27C_3v3 | 188.3 | 40..- | 148.3 |
| psrr_100hz | schematic | ss_85C_3v0 | 183.7 | 40..- | 143.7 |
| psrr_100hz | schematic | ff_-40C_3v6 | 179.7 | 40..- | 139.7 |
| psrr_100hz | schematic | ff_85C_3v6 | 199 | 40..- | 159 |
| psrr_100hz | extracted | tt_27C_3v3 | 51.57 | 40..- | 11.57 |
| psrr_100hz | extracted | ss_85C_3v0 | 51.57 | 40..- | 11.57 |
| psrr_100hz | extracted | ff_-40C_3v6 | 51.57 | 40..- | 11.57 |
| psrr_100hz | extracted | ff_85C_3v6 | 51.57 | 40..- | 11.57 |
| psrr_10khz | schematic | tt_27C_3v3 | 167.3 | 40..- | 127.3 |
| psrr_10khz | schematic | ss_85C_3v0 | 183.8 | 40..- | 143.8 |
| psrr_10khz | schematic | ff_-40C_3v6 | 185.2 | 40..- | 145.2 |
| psrr_10khz | schematic | ff_85C_3v6 | 176.1 | 40..- | 136.1 |
| psrr_10khz | extracted | tt_27C_3v3 | 49.78 | 40..- | 9.776 |
| psrr_10khz | extracted | ss_85C_3v0 | 48.92 | 40..- | 8.918 |
| psrr_10khz | extracted | ff_-40C_3v6 | 50.44 | 40..- | 10.44 |
| psrr_10khz | extracted | ff_85C_3v6 | 49.46 | 40..- | 9.455 |
| psrr_100hz_mc | schematic | mc_tt_27C_3v3 | 48.67 | 40..- | 8.669 |
| psrr_10khz_mc | schematic | mc_tt_27C_3v3 | 17.06 | 0..- | 17.06 |
| temperature_coefficient | schematic | tt_27C_3v3 | 0 | -..13 | 13 |
| temperature_coefficient | schematic | ss_85C_3v0 | 0 | -..13 | 13 |
| temperature_coefficient | schematic | ff_85C_3v6 | 0 | -..13 | 13 |
| temperature_coefficient | extracted | tt_27C_3v3 | 1.953 | -..13 | 11.05 |
| temperature_coefficient | extracted | ss_85C_3v0 | 1.953 | -..13 | 11.05 |
| temperature_coefficient | extracted | ff_85C_3v6 | 1.965 | -..13 | 11.04 |
| temperature_coefficient_mc | schematic | mc_tt_27C_3v3 | 5.515 | -..50 | 44.48 |
| temperature_coefficient_mc | extracted | mc_tt_27C_3v3 | 12.67 | -..50 | 37.33 |
| leakage_drift_mc | schematic | mc_ff_85C_3v6 | 0.7253 | -..1 | 0.2747 |
| leakage_drift_mc | schematic | mc_tt_85C_3v3 | 0.6315 | -..1 | 0.3685 |
| leakage_drift_mc | extracted | mc_ff_85C_3v6 | 0.6505 | -..1 | 0.3495 |
| leakage_drift_mc | extracted | mc_tt_85C_3v3 | 0.5952 | -..1 | 0.4048 |
| total_quiescent_current | schematic | tt_27C_3v3 | 2.508 | -..4 | 1.492 |
| total_quiescent_current | schematic | ss_85C_3v0 | 2.549 | -..4 | 1.451 |
| total_quiescent_current | schematic | ff_-40C_3v6 | 2.459 | -..4 | 1.541 |
| total_quiescent_current | schematic | ff_85C_3v6 | 2.472 | -..4 | 1.528 |
| total_quiescent_current | extracted | tt_27C_3v3 | 2.523 | -..4 | 1.477 |
| total_quiescent_current | extracted | ss_85C_3v0 | 2.535 | -..4 | 1.465 |
| total_quiescent_current | extracted | ff_-40C_3v6 | 2.527 | -..4 | 1.473 |
| total_quiescent_current | extracted | ff_85C_3v6 | 2.502 | -..4 | 1.498 |

Reading it: the typical schematic figures are symmetric by construction (the two paths are the
same subcircuits: rejection, PSRR and TC at the simulator's resolution); the figures that mean
something are the Monte Carlo ones (device mismatch) and the extracted ones (the layout's own
asymmetry: tone 83.7 dB, PSRR 51.6 / 49–50 dB, TC 1.95 µV/°C). The extracted pH slope is 1.6 %
below design in BOTH paths (fg's parasitic capacitance to the plate's surroundings), inside
the ±3 % row. Records hold the single-ended figures beside each (e.g. single-ended TC
+4.34 mV/°C schematic, +8.7 to +9.0 mV/°C extracted; single-ended PSRR −7 to −10 dB).

## Supply rejection at 10 kHz with mismatch: a limit of the two buffers

With mismatch the difference rejects a 10 kHz vdd ripple by only **17.1 dB** (3 × rms over 30
samples; worst sample 18.1 dB), against 48.7 dB at 100 Hz. Splitting the path
(`build/inv`, same seeds, rms of the 30 samples, per V of ripple at 10 kHz):

| node pair | rms of the difference | single-ended |
|---|---|---|
| pixel outputs pix_out − ref_out | 0.0044 | 2.32 |
| buffer inputs buf_in − buf_in_ref (after the isolation pfets) | 0.0128 | 2.41 |
| pads out − out_ref | 0.0467 | 2.50 |

So the two pixels match to 0.19 % at 10 kHz (37.7 dB alone), the isolation pfets add ~0.5 %,
and the two buffers ~1.8 %. Hand analysis: every path carries the ripple single-ended with
A_se = (Cp + Cf)/Cf ≈ 2.3 (the ISFET's source is vdd while its gate is coupled to the
ground-referenced electrode), and at 10 kHz the buffer (with the isolation R ahead of it) is
near its output pole and the lightly damped pixel + buffer resonance at ~20–30 kHz (single-ended
2.5 at 10 kHz, 3.0 at 18 kHz): there |H| rises as ~1 + (f/f_n)², and its sensitivity to the
output-stage bias and gm, ∂ln|H|/∂ln f_n ≈ 2 (f/f_n)² ≈ 0.08, turns the class-AB output
stage's quiescent-current mismatch (tens of % at these currents) into a 1–2 % transfer
mismatch. PSRR_diff ≈ −20 log10(A_se · 3σ_δ) ≈ −20 log10(2.5 × 3 × 0.019) ≈ 17 dB, as measured.
At 100 Hz the same paths are flat (|H| − 1 < 0.1 %) and the difference is set by the pixels'
capacitor ratios: 48.7 dB.

It is a circuit limit of this read-out, not of a single element: improving it needs the buffer's
output pole well above 10 kHz (more quiescent current in both buffers: the brief's 2 µA budget),
or the ripple kept out of the pixels (a supply filter: ~1 nF at 100 kΩ for a 1.6 kHz corner, far
too large on chip), or an on-chip difference stage before the buffers (its own CMRR, offset and
noise rows). **Issue 16: the row holds 40 dB now.** It had held ≥ 0 dB (the difference must not amplify the
ripple), leaning on the reader's anti-alias filter (≥ 40 dB off 10 kHz) to bring the 17 mVpp (3σ)
a 100 mVpp ripple leaves at the pads under the 1 mVpp budget. A limit that lets a miss pass is an
eased limit: the row holds the 40 dB of `psrr_10khz`, fails at ~17 dB, and is on the unmet list
(`spec/unmet.yaml`, open) with that best figure until one of the changes above lands.
`psrr_100hz_mc` holds the in-band figure to the full 40 dB.

## Other findings

* **Temperature:** differential TC with mismatch 5.5 µV/°C (schematic) and 10–13 µV/°C
  (extracted), against 13 µV/°C for the reference paper's compensation (Table 3). On the
  extracted view the single-ended TC is ~+9 mV/°C against 4.3 on the schematic: the extracted
  fg carries the plate's parasitic capacitance, which raises the (C_fg,total)/Cf multiplier of
  the Vsg shift; the difference scales with it.
* **Electrode tone:** 51.1 dB with mismatch (schematic, 3σ of the relative gain mismatch);
  83.7 dB typical on the extracted read-out (the layout's asymmetry: a capacitor-ratio
  difference, so the same at every process corner). Cp is a bench element equal in both
  branches: a passivation-capacitance mismatch between the two plates would add to this
  directly (1 % → 40 dB) and is not modelled.
* **Drift (issue 16: held over 30 s, largest local slope in 1 s windows):** two independent
  pixels' drifts subtract, σ√2 of one pixel's. Before issue 17 the pixel's drift grew through a
  hold at 85 °C, and abs(mean) + 3σ of the differential local slope reached 3.83 / 3.81 mV/s
  (schematic, ff_mm / tt_mm 85 °C) in the last second of the 30 s hold. With issue 17's guard
  buffer (docs/pixel.md) it is 0.846 / 0.833 mV/s schematic and 0.853 / 0.840 mV/s extracted,
  in the last second (the pixel's own is 0.74; the two pixels' means cancel in the difference,
  their σ adds). It passes; `make test`, 2026-12-17.
* **Quiescent:** 2.46 – 2.55 µA for both paths (the brief's 2 µA is for one pixel + buffer).
* **Stability:** the ~45 kHz limit cycle of pixel + buffer at max load that this read-out found
  first is gone with main's isolation pfet: the peak-to-peak over every read window
  (`ripple_pp_max_mV` in the records) is µV on the schematic and < 0.05 mV extracted.

## Planted fault (`axtrode/faultlib/diff_faults.py`)

`diff_ref_cf_missized`: one of the reference pixel's four Cf units deleted (in the rendered
read-out netlist only; the sensing pixel untouched). No single-ended check sees it: isfet_pixel
and isfet_frontend are unchanged, and the reference pixel is never read alone. Its gain Cp/Cf
rises by 4/3, so the electrode tone no longer cancels: `re_tone_rejection` (diff_ac,
tt_27C_3v3) falls from 197 dB to ~10 dB against ≥ 40 dB -- caught
(`python -m axtrode.faults --only diff_ref_cf_missized`, 22 s).

## Sign-off

`isfet_refpixel` and `isfet_diff` are clean: Magic and KLayout DRC, the kit's pin-label and
zero-area decks, LVS (unique match, pins matched, no property errors), antenna and ring check all
0 (the 88 LU errors of the earlier read-out were the buffer's, fixed on main). The read-out's PEX
netlist (290 R on fg/pix_out/out of both paths, 1602 C) is published and used by the extracted
rows; Magic wraps its 15 pins onto a `+` line, which signoff/flow.py's write_pex now reads.

## CI cost

Every diff bench, both views, empty simulation cache (`AXTRODE_SIMCACHE=0`), on this shared
8-core machine with other jobs running (load 3–7), each bench at most 2 ngspice processes:

| bench | schematic | extracted |
|---|---|---|
| diff_ac (4 corners + MC 30 samples on the schematic) | 51.8 s | 28.2 s |
| diff_ph (4 corners) | 20.3 s | 32.7 s |
| diff_tc (3 corners + pair MC 30) | 56.5 s | 149.2 s |
| diff_drift (2 drift corners x 30 pairs, 5 s holds) | 22.5 s | 103.7 s |
| total | 151 s | 314 s |

**7 min 46 s wall, 18.0 CPU-min (ngspice runs ~1.3 threads a process) -- over the 6 min
asked.** Before this pass the same set cost 8.3 min for the schematic view alone and the
extracted transients did not finish (one staircase > 15 min). What is left, largest first:
the extracted pair Monte Carlo of the temperature coefficient (~95 s: 6 decks x 2 passes, the
PEX pixels' transient cost grows faster than linearly with the deck) and the extracted drift
pairs (104 s, the 5 s hold of the row's conditions). Further cuts that would keep the rows: one
pass-1 op deck for all 30 pairs (saves 5 model loads and ops), or the extracted drift and
temperature MC on one deck per corner once the PEX pixel deck scales. Long forms (seven
temperatures, 1.5 ms holds) run with `--mode full` (`make characterize`).
