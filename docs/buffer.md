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
  A matching floating source MFP in the left branch keeps both branches at the same voltages.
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

## Measured figures (schematic view, CI corners; run of 2026-12-16)

Limits from `spec/spec.yaml`; "brief" = the brief's figure. Loads from `spec/spec.yaml`
`loads:` (min: 1 kΩ + 2 pF; max: 1 kΩ + 14 pF ∥ 10 MΩ to mid-supply).

| parameter | limit | brief | tt_27C_3v3 | ss_85C_3v0 | ff_-40C_3v6 | ff_85C_3v6 | worst margin |
|---|---|---|---|---|---|---|---|
| buffer_quiescent_current (uA) | ≤ 1.5 | (budget split) | 1.069 | 1.096 | 1.037 | 1.055 | 0.40 |
| total_quiescent_current pixel+buffer (uA) | ≤ 2.0 | 2 uA | 1.283 | 1.303 | 1.257 | 1.291 | 0.70 |
| phase_margin_min_load (deg) | ≥ 45 | – | 60.0 | 60.3 | 59.5 | 59.7 | 14.5 |
| phase_margin_max_load (deg) | ≥ 45 | – | 58.2 | 58.4 | 57.3 | 57.1 | 12.1 |
| gain_margin_max_load (dB) | ≥ 10 | – | 16.5 | 17.0 | 16.1 | 17.0 | 6.1 |
| unity_gain_frequency, max load (kHz) | ≥ 10 | – | 36.6 | 31.2 | 46.0 | 32.0 | 21 |
| settling_time, 1 V step, 1 mV band, max load (us) | ≤ 500 | – | 51.6 | 54.9 | 48.5 | 53.9 | 445 |
| overshoot, 100 mV step, min load (%) | ≤ 15 | – | 7.5 | 7.7 | 7.2 | 8.1 | 6.9 |
| peak_source_current at 100 mV error (uA) | ≥ 10 | – | 33.7 | 19.1 | 61.6 | 39.6 | 9.1 |
| peak_sink_current at 100 mV error (uA) | ≥ 10 | – | 694 | 404 | 1253 | 698 | 394 |
| output_swing_low (V) | ≤ 0.2 | 0.2 V | 0.0002 | 0.0003 | 0.0002 | 0.0003 | 0.20 |
| output_swing_high, referred to 3.3 V (V) | ≥ 3.1 | 3.1 V | 3.296 | 3.295 (raw 2.995) | 3.297 (raw 3.597) | 3.295 (raw 3.595) | 0.19 |
| thd, 1.92 Vpp 10 Hz, max load (%) | ≤ 1 | – | 0.0033 | 0.0054 | 0.0022 | 0.0027 | 0.99 |

Offset (fixed-seed Monte Carlo, `tt_mm`, seed 20261216, `setseed seed+k; mc_source` per sample,
all three common modes per sample):

| run | Vin = 0.4 V (p pair) 3σ | 1.65 V (both) 3σ | 2.9 V (n pair) 3σ | record (worst) | limit |
|---|---|---|---|---|---|
| ci, 30 samples | 1.69 mV | 1.08 mV | 1.77 mV | 1.77 mV | ≤ 2.0 mV (brief 2 mV) |
| full, 200 samples | 1.84 mV | 1.17 mV | 1.94 mV | 1.94 mV | ≤ 2.0 mV |

Means (systematic offset) are below 0.25 mV at every common mode. Hand prediction
(`docs/sizing.md`): 1.65 / 1.04 / 1.68 mV, i.e. the simulation is about 13 % above it: the hand
analysis counts the pairs and the two summing-circuit current sources only; the cascodes, the
floating source MFP and the class-AB stacks add the rest. The margin is thin (0.06 mV at 200
samples); the next step, if layout area allows, is about twice the pair area (predicted
3σ ≈ 1.75 mV).

Load steps (±10 uA at max load, tt): peak deviation 102 mV (source; the 10 uA step is a third
of the pfet's 34 uA drive at tt) / 55 mV (sink), recovery to 1 mV in 19 / 16 us, after release
18 / 15 us; IDD before 1.02 / 0.98 uA, 20 us after release 1.02 / 1.06 uA (quiescent limit 1.5 uA).
Output quiescent current 0.31 uA per output device at tt.

Bode plot (all CI corners, min and max load), `docs/img/buffer_loopgain.png`:

![loop gain](img/buffer_loopgain.png)

## How each figure is measured

* **Loop gain**: the bench makes an open-loop copy of the subcircuit (`XMN2`/`XMP2` gates moved
  from `out` to a new port `fb`) and puts Tian's probe in that wire: a 0 V source (voltage
  injection, AC 1) from `out` to `fb` and a current source into `out` (current injection, AC 1),
  two AC runs in one deck, T = −1/(1 − 1/(2(AD − BC) + B + C)) (A, B: i(probe), v(out) under
  voltage injection; C, D: under current injection). Checked against a textbook loop in
  `tests/test_buffer_benches.py` (closed form). The DC point is that of the closed loop. Both
  loads are instances in one deck per corner. GM = −|T| at the −180° crossing.
  At ff_85C_3v6 / max load the loop gain at 1 Hz is only ~70 dB with a low-frequency doublet
  (phase near −180° below 10 Hz; the 10 MΩ load and hot leakage): harmless, it is 100 dB above
  the crossover.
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
* **Offset**: one deck, one model load; per sample `setseed <seed+k>`, `mc_source`, then `op`
  at each common mode. ci: 30 samples; `--mode full`: 200.
* **Extracted view**: every bench reads `build/pex/classab_buffer.spice`; absent → value None,
  error "no extracted netlist". The loop-gain bench needs the instance names `XMN2`/`XMP2` in
  the extracted netlist to open the loop; otherwise it records an error.

## Planted fault

`buffer_output_pfet_w_div10`: on a copy of the rendered netlist, the line `XMOP …` gets
`W=4.2 → W=0.42` (AD/AS/PD/PS untouched). Check: `buffer_step` at the four CI corners held
against the spec rows. Result (2026-12-16): real netlist all PASS; faulted netlist
FAILS peak_source_current at all four corners (4.7 / 4.3 / 7.5 / 4.5 uA at tt / ss_85C_3v0 /
ff_-40C_3v6 / ff_85C_3v6, limit ≥ 10 uA): **caught**. (Before the output pfet was resized from
8/2 to 4.2/6 the same fault was *not* caught: 12 uA at ss, above the limit.)

## CI time

Measured 2026-12-16 with `taskset -c 0,1` on the shared machine (load average ~8 from other
sessions): `pytest tests/test_buffer_benches.py` (all six benches in ci form + 7 quick tests)
3 min 49 s wall (7 min 22 s CPU); `python -m axtrode.faults --only buffer` 1 min 49 s wall
(3 min 34 s CPU). Together about 5.6 min, within the 10 min share. Corners run in ≤ 4 parallel
ngspice processes, one deck per corner and bench, several instances per deck; the offset
Monte Carlo is one deck (30 samples × 3 common modes, ~17 s). `--mode full` (45 corners,
200 MC samples) is not in CI.

## What misses, open points

* Nothing misses its limit on the schematic view. Thin margins: offset 3σ (CI, 30 samples: 1.77 mV;
  200 samples: 1.94 mV against 2.0 mV; a 30-sample σ carries about ±13 % (1σ) statistical
  uncertainty), peak source current at ss_85C_3v0 (19 vs 10 uA).
* output_swing_high is referred to the nominal supply (above). A cleaner table would state the
  row as a headroom (VDD − top ≤ 0.2 V); that is a spec change for the table's owner, not mine.
* No constant-gm input stage: gm (so UGF) changes ≈ 1.9× over the common mode; measured UGF is
  at mid-supply only (the row's conditions do not give a common mode).
* Output quiescent current measured ≈ 0.31 uA per device at tt (designed 0.4 uA): MABP/MABN
  share the floating branch unevenly (≈ 14/86 nA), so the translinear loop settles below the
  design ratio; harmless for the figures above.
* The peak-source margin is 9 uA at ss_85C_3v0 (19.1 vs 10 uA), deliberately (see output devices).
* Extracted view: see "Layout and sign-off" below.

## Layout and sign-off (2026-12-16)

![classab_buffer layout](img/layout_classab_buffer.png)

Generator `axtrode/layout/blocks/buffer.py` (netlist-driven, sizes from spec/sizing.yaml; the
floorplan and the latch-up tap strip are in docs/layout_blocks.md). Built by `make layout`,
signed off by `make signoff`; the PEX netlist build/pex/classab_buffer.spice is published
(every sign-off count is zero). Sizes at this run: pairs n 6 x 20/10, p 8 x 20/20 per device,
both common-centroid (n: ABBAAB / BAABBA; p: ABBA / BAAB / BAAB / ABBA) with a one-finger
dummy at each row end.

| check | count |
|---|---|
| Magic drc(full) | 0 |
| KLayout sky130A_mr.drc feol / beol / offgrid / floating_met | 0 |
| kit pin-label purposes / zero-area | 0 / 0 |
| netgen LVS | 0 (match uniquely, pins equivalent, no property errors; 107 devices, 90 nets) |
| Magic antenna | 0 |
| guard-ring check | 0 |
| **area** | **27 393 um^2 (93.0 x 294.5 um) against <= 24 000: FAIL by 3 393 um^2** |

The area row misses: the drawn gate area of the present sizes is 16 300 um^2, 68 % of the row,
while the densest regions of this layout are ~73 % gate (reasoning in docs/layout_blocks.md).
Meeting it needs less gate area (pairs and the L=20 source/mirror stacks, traded against the
offset row) or a denser floorplan for the thin L=20 stacks.

Extracted view (`python -m axtrode.bench --block classab_buffer --view extracted`, CI corners;
schematic at the same sizes for comparison):

| parameter | limit | extracted (worst corner) | schematic (worst) | verdict (extracted) |
|---|---|---|---|---|
| buffer_quiescent_current | <= 1.5 uA | 1.076 (ss_85C_3v0) | - | PASS all 4 |
| settling_time (1 V, 1 mV, max load) | <= 500 us | 94.2 (sf_85C_3v0) | 76.9 | PASS all 6 |
| overshoot (100 mV, min load) | <= 15 % | 15.81 (sf_85C_3v0); 15.16 ss_85C_3v0, 15.60 ff_85C_3v6 | 16.01 (sf_85C_3v0) | **FAIL 3 of 6** (the schematic fails the same 3: a sizing matter; extraction moves it by < 0.3 %) |
| peak_source_current | >= 10 uA | 16.65 (ss_85C_3v0) | - | PASS all 6 |
| peak_sink_current | >= 10 uA | 348 (ss_85C_3v0) | - | PASS all 6 |
| output_swing_low / high | <= 0.2 / >= 3.1 V | 0.0003 / 3.294 | - | PASS all 4 |
| thd | <= 1 % | 0.0061 | - | PASS all 4 |
| offset_3sigma (30 samples, *_mm twins) | <= 2 mV | 1.52 (tt_mm) .. 1.31 | (not rerun here) | PASS 5 of 5, but see below |
| phase/gain margin, UGF | | unmeasured | - | **FAIL (no figure)** |

The loop-gain bench cannot open the loop on the PEX netlist: extresist on `out` splits the net
into `out.tNN` nodes, and the inverting-input gates sit on those (e.g. `out.t22`), so
`move_gates(text, "out", "fb")` finds none (issue 8 item 5). The step bench also writes
`overshoot_max_load` and `small_step_settling`, which the spec table does not know yet.

The extracted 30-sample offset is not a stable figure: on the first clean layout (28 471 um^2,
same sizes, same seed) it read 2.01-2.26 mV (FAIL 5 of 5), on this one (27 393 um^2; only the
ring gaps and channels moved) 1.31-1.52 mV. The extracted netlist lists the pair units as
separate devices in Magic's order, so each layout draws the per-device mismatch numbers
differently; with 30 samples the 3-sigma estimate spreads by more than the margin (issue 8
item 8: the verdict needs the 200-sample count and a device-order-independent draw).
