# Sizing (hand analysis)

Written by `python -m axtrode.sizing`; do not edit by hand. Equations are cited from Hu & Georgiou, *A robust ISFET pH-measuring front-end for chemical reaction monitoring* by number; device parameters are read from the kit under `$PDK_ROOT` or measured by small ngspice runs. Sizes land in `spec/sizing.yaml`, the one place the netlists read them from.

## Pixel (isfet_pixel)

Topology (paper Fig. 3): pfet_g5v0d10v5 ISFET MP0 (source/bulk at vdd, gate = floating node `fg`),
100 nA nfet-mirror load, a 5-transistor nfet-input OTA holding the ISFET drain at `vref`
(ISFET drain on the OTA's non-inverting input: fg up -> drain down -> out down, a negative loop),
Miller capacitor Cc from `out` to the ISFET drain (paper Fig. 5 Yc), feedback capacitor Cf
fg -> out, and a T reset switch (MS2 out-mid, MS1 mid-fg with its own n-well on `mid`; in hold
MS3 ties `mid` to `vx`, the output of a unity-gain guard buffer whose input is fg itself, so MS1
sees Vds ~ 0 and an unbiased drain junction, paper ref. [16]). The guard is offset-cancelled
(issues 9, 17): the buffer's feedback input `vxg` (MG6's gate, nfet pair 20/10 a side,
pfet loads 3 x 1/16 in series, 150 nA tail) sits on
Cs = 6 x 15.66 um MIM (2999 fF) to `mid`; in reset MS4 closes the buffer into
unity gain while `mid` is at the fg level, so Cs stores the buffer's own offset, and in hold the
buffer drives `mid` to the sampled fg level. The upper row's 3 Cs units hang on `y`, the
output of the Cs multiplier (issue 36): y = A (mid - vxg), nfet pair 2/4, pfet
diode 1/8, mirror 0.85/8 into y, diode 2 x 0.42/15 on y,
25 nA tail; the stored offset then leaks back ~(1 + A)/2 times slower. The OTA drives
`out` directly (no in-pixel buffer: the column class-AB buffer follows; the Miller cap makes the
OTA output the dominant pole in both phases).

**Passivation capacitance.** Plate 54 x 54 um of met5 (fits 60 x 70 um,
met5 width/space 1.6 um). The kit has no passivation thickness: ASSUMPTION (lead's working
assumption, from SkyWater's published metal stack) ~0.54 um nitride, eps_r ~7.5 over met5,
each uncertain by ~15 %, so Cp is uncertain by ~20 % (calibrated out by the pH buffer, paper IV-B).
Coefficient eps0 eps_r / d = 0.123 fF/um^2 (the paper's foundry figure: 0.02265 fF/um^2 -- ours
is thinner nitride). Plate term: **Cp = 358.6 fF** (design value, used by the benches).
Eq. 10 (Sakurai-Tamaru, met5 T = 1.26 um) cross-check: 436.9 fF
(+22 %: fringe of a plate 100x wider than d; the benches use the plate value).

**Gain (eq. 2).** Cf = 4 x cap_mim_m3_1 5.815 x 5.815 um
(71.16 fF each, kit formula ca (s+dw)^2, ca = 2 fF/um^2,
dw = 0.15 um) = 284.6 fF; **A = Cp/Cf = 1.2598** (target 1.26).
Cf unit mismatch (sw_mm_cmim = 0.47 %um): sigma(Cf) = 0.0394 % -> 3 sigma 0.12 % of the 3 % gain budget.

**ISFET.** W/L = 10/5 at 100 nA: Vgs bias -1.018 V
(fg = 2.282 V at 3.3 V), gm = 1.8 uS, gds = 5.07 nS,
Cgg = 65.5 fF. Input-referred noise, ngspice .noise 0.002-3.5 Hz: Vn,a = 2.02 uVrms.
Eq. 5 (gate cap added to Cp): Vn,o = 5.02 uVrms; eq. 6: Vn,i = 3.62 uVrms (limit 1 mVrms: the
ISFET size is set by matching, not noise). Pair mismatch sigma = 2.40 mV (AVt 12 mV um) ->
reset-level 3 sigma 7.2 mV (limit 20 mV).

**Bias.** nfet mirror units W/L 2/11, 25 nA each: reference 4 units,
ISFET load 4, OTA tail 1 (25 nA), guard buffer tail 6 (150 nA), Cs multiplier tail 1 (25 nA).
Quiescent from vdd ~ 300 nA (limit 400 nA; ibias is supplied by the reference, excluded).
`vref` is set by the benches at vdd - 1.0 V (about the ISFET's own Vsg at 100 nA).

**Stability (eq. 3/4).** OTA gm1 = 0.251 uS, G_L1 = 0.517 nS; ISFET gm2 = 1.8 uS,
A2 = 178. Cc = 3 x 9.85 um MIM = 600.0 fF. Unity-gain 6.67e+04 Hz; reset:
p2 = 5.78e+05 Hz, RHP zero 4.78e+05 Hz -> PM ~ 75 deg; sense ((Cf+Cp)/Cf = 2.49):
p2 = 5.01e+05 Hz, zero 1.92e+05 Hz -> PM ~ 63 deg (Rc = 0; estimates with guessed
node parasitics 20-30 fF -- the stability bench is the authority).

**Leakage (eq. 7-9).** Budget 1 mV/s x Cf = 285 aA. Switch MS1 W/L 0.42/1.0, AD = 0.1197 um^2,
PD = 1.41 um, gmin 1e-22, ngspice OP per CI corner; T-switch with a 0.5 mV fg-copy error vs a plain
pfet switch (well at vdd, Vds = 100 mV). The copy error is nominal only: with mismatch the guard
pair has sigma(Vt) = 0.82 mV (its loads add), which Cs cancels at
the start of a hold and lets back in with Cs/g_j; the hot junction current scales ~linearly with
what is left (see docs/pixel.md, issue 17):

| corner | T (C) | T-switch leak (aA) | drift (mV/s) | plain switch (aA) | drift (mV/s) | SDR (eq. 9, Fig. 16 slope) |
|---|---|---|---|---|---|---|
| tt_27C_3v3 | 27 | 0 | 0 | 4.77 | 0.0168 | inf |
| ss_85C_3v0 | 85 | 47.7 | 0.168 | 3949 | 13.9 | 103 |
| ff_-40C_3v6 | -40 | 0 | 0 | 0 | 0 | inf |
| ff_85C_3v6 | 85 | 46.84 | 0.165 | 3949 | 13.9 | 105 |

## Class-AB buffer (`classab_buffer`)

Topology and reasons: docs/buffer.md. Sizes below are written to `spec/sizing.yaml` section `buffer`.

**Quiescent budget.** Budget = min(buffer row 1.5 uA,
front-end total 2 uA - pixel 400 nA
[pixel_quiescent_current limit (pixel section gives no quiescent_nA)]) = 1500 nA. Every bias branch is one ibias unit I_u = 50 nA:
ibias reference diode MNB 1, pfet bias diode MPB1 1, n-pair tail 2, p-pair tail 2, top-source diode MPB2 1, top sources MPS1+MPS2 6, cascode bias vcp 1, cascode bias vcn 1, class-AB stack (p) 1, class-AB stack (n) 1 = 17 units = 850 nA.
Output quiescent by the translinear class-AB loop Vsg(MOP) + Vsg(MABP) = Vsg(MPD1) + Vsg(MPD2)
with MPD2 = 1 x MABP (MABP carries about 50 nA of the floating branch, the stack 50 nA: same density) and MOP = 8 x MPD1:
I_q,out = 8 x I_u = 400 nA. Total I_Q = 1250 nA (incl. the ibias reference).

**Offset (3 sigma).** Kit mismatch A_Vt (sw_mm_vth0, per device): nfet 8.20, pfet 12.00 mV um.
gm measured by ngspice (tt, 27 C, diode-connected copies at their currents):
p pair device 0.975 uS and n pair device 0.885 uS at 50 nA,
top source (composite 12 x 2.0/20.0, m=3) 0.446 uS at 150 nA,
bottom mirror (composite 15 x 5.0/16.0) 0.824 uS at 200 nA.
sigma_Vt (Pelgrom): top 0.316 mV, bottom 0.237 mV.
Input-referred: sigma_in^2 = 2 sigma_pair^2 + 2 (sigma_top gm_top/gm_in)^2 + 2 (sigma_bot gm_bot/gm_in)^2,
held at 85% of the limit (1.70 mV 3 sigma) at each edge of the common-mode range (one pair alone):
p pair 8 x 15/20 (sigma_Vt 0.245 mV), n pair 6 x 15/10
(sigma_Vt 0.273 mV); gate area of the pairs 6600 um2.
Predicted 3 sigma: low CM (p pair) 1.48 mV, mid 0.90 mV, high CM (n pair) 1.42 mV.
gm variation over the common mode: (gm_p + gm_n)/max(gm_p, gm_n) = 1.91 (no constant-gm circuit; UGF and offset are sized at the edges).

**Compensation.** Output gm = 11.60 uS at 400 nA; output pole at max load
(14 pF) 132 kHz. For PM 60 deg with 16 deg lost to
the bottom-mirror doublet, UGF <= 32.9 kHz, so C_c,total = 9.00 pF as two MIM caps
48.0 x 48.0 um (4.64 pF each, out to the cascode sources t2 and b2: cascode (Ahuja)
compensation, so no right-half-plane zero at gm_out/C_c, which with gm_out this low would sit near the UGF).
The estimate uses the plain Miller p2 = gm_out/C_L, which the cascode compensation only pushes up: it is conservative. Predicted UGF 31.9 kHz
(mid common mode; 15.2 kHz with one pair), PM 60 deg at max load, 72 deg at min load.

## isfet_column (row switches and decoder)

| device | W/L (um) | why |
|---|---|---|
| row switch XRS<k> (pfet, bulk vdd) | 0.42/20.0 | passes 1.9..2.8 V with the gate on vss; on-resistance ~2.1 MOhm (1/(kp W/L Vov), Vov ~0.9 V): isolates the column line's and buffer input's capacitance from the pixel loop (a 0.84/0.5 switch rang the pixel loop for ~1 ms a row change), while R x C ~2 us for ~1 pF stays far below the 1.25 ms slot |
| decoder inverters | n 0.42/0.5, p 0.84/0.5 | address complement and true literals, one inverter load on each address pin |
| decoder NAND3 | n 0.84/0.5 (x3 series), p 0.84/0.5 (x3 parallel) | active-low row select; the slow select (3 series nfets) against the fast deselect (one pfet) breaks before it makes |

Charge injection estimate: half the switch's channel charge, ~41.6 fC, on the pixel output
(held by the pixel's loop, recovered in microseconds) and on the column line (re-driven by the
selected row); the benches measure what reaches the reading and the unselected rows' hold.

## isfet_frontend: isolation resistor on the buffer input

The class-AB buffer's input admittance has a negative real part (about -0.5 uS near 30 kHz: the follower's bootstrap of the large input pairs' Cgs lags above a few kHz). On the pixel output it sustained a ~37 kHz limit cycle in the sense phase (pH 5/6 steps +6 % / 6..19 mV off) although each block alone is stable. A series resistance of 0.2..0.3 MOhm stops it (ideal-R sweep in the front-end pH bench); it is drawn as one pfet W=0.42 L=20 um, gate on vss, body on vdd (XMISO), required >= 0.5 MOhm. The buffer input is a gate: no DC drop, noise negligible.

| corner | pixel level V | R MOhm |
|---|---|---|
| tt_27C_3v3 | 2 | 1.97 |
| tt_27C_3v3 | 2.7 | 0.916 |
| ss_85C_3v0 | 2 | 2.27 |
| ss_85C_3v0 | 2.7 | 1.13 |
| ff_-40C_3v6 | 2 | 1.63 |
| ff_-40C_3v6 | 2.7 | 0.676 |
| ff_85C_3v6 | 2 | 2.12 |
| ff_85C_3v6 | 2.7 | 1.03 |

Smallest 0.676 MOhm: 1.4x the requirement.

## Predicted margins against the specification

| block | parameter | predicted | unit | limit | brief | margin | from |
|---|---|---|---|---|---|---|---|
| isfet_pixel | leakage_drift | 0 | mV/s | ..1 | 1 mV/s | +1 | eq. 8 at tt_27C_3v3: I_leak(T-switch, 0.5 mV copy error)/Cf |
| isfet_pixel | leakage_drift | 0.1676 | mV/s | ..1 | 1 mV/s | +0.832 | eq. 8 at ss_85C_3v0: I_leak(T-switch, 0.5 mV copy error)/Cf |
| isfet_pixel | leakage_drift | 0 | mV/s | ..1 | 1 mV/s | +1 | eq. 8 at ff_-40C_3v6: I_leak(T-switch, 0.5 mV copy error)/Cf |
| isfet_pixel | leakage_drift | 0.1645 | mV/s | ..1 | 1 mV/s | +0.835 | eq. 8 at ff_85C_3v6: I_leak(T-switch, 0.5 mV copy error)/Cf |
| isfet_pixel | gain_error | 0.1182 | % | -3..3 | gain Cp/Cf within 3 % of design | +2.88 | eq. 2; 3-sigma Cf unit mismatch (Cp ideal in bench) |
| isfet_pixel | output_noise | 0.005023 | mVrms | ..1 | 1 mVrms, 2 mHz - 3.5 Hz | +0.995 | eq. 5 with ISFET flicker (ngspice .noise) |
| isfet_pixel | pixel_bias_current | 100 | nA | 90..110 | 100 nA | +10 | 1:1 mirror of ibias |
| isfet_pixel | pixel_quiescent_current | 300 | nA | ..400 | (added: budget split of brief row 2: pixel share of the 2 uA) | +100 | ISFET + OTA tail + guard buffer tail |
| isfet_pixel | reset_phase_margin | 75.48 | deg | 45.. | (added: loop stability in reset (paper eq. 3-4)) | +30.5 | eq. 4, Cf -> inf (switch closed) |
| isfet_pixel | sense_phase_margin | 63.28 | deg | 45.. | (added: loop stability in sense (paper eq. 3-4)) | +18.3 | eq. 4 |
| isfet_pixel | reset_level_difference_3sigma | 7.2 | mV | ..20 | (added: two-pixel reset level with device mismatch) | +12.8 | Pelgrom, ISFET pair |
| classab_buffer | offset_3sigma | 1.475 | mV | ..2 | buffer 3-sigma offset 2 mV | +0.525 | Pelgrom, pair + mirrors referred by gm ratio, worst CM edge |
| classab_buffer | buffer_quiescent_current | 1.25 | uA | ..1.5 | (added: budget split of brief row 2: buffer share) | +0.25 | sum of ibias units + OUT_RATIO x I_u |
| classab_buffer | unity_gain_frequency | 31.93 | kHz | 10.. | (added: settles a multiplexed 8-pixel column in time) | +21.9 | (gm_p+gm_n)/(2 pi C_c,total) |
| classab_buffer | phase_margin_max_load | 60.39 | deg | 45.. | (added: stability at the heaviest load) | +15.4 | 90 - atan(UGF/(gm_out/C_L)) - doublet |
| classab_buffer | phase_margin_min_load | 72.02 | deg | 45.. | (added: stability at the lightest load) | +27 | 90 - atan(UGF/(gm_out/C_L)) - doublet |
