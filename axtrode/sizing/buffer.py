"""Hand sizing of the class-AB buffer (netlist/classab_buffer.spice.in).

Current plan: every bias branch is one ibias unit I_u (the pin's reference current); the
quiescent budget is what the spec leaves (min of the buffer row and the front-end total minus
the pixel's share). Offset: Pelgrom with the kit's own mismatch coefficients (pdk.avt_mV_um)
for the input pair and the two summing-circuit current sources (top pfet sources, bottom
nfet mirror), referred to the input by gm_mirror/gm_pair. The gm values are measured by one
small ngspice run of diode-connected copies of those devices at their design currents (tt,
27 C), not assumed. Compensation: Miller caps set the UGF below the output pole (gm_out/C_L
at the max load of spec/spec.yaml `loads:`).
"""
from __future__ import annotations

import math

from .. import corners, ngspice, pdk, spec
from .equations import pelgrom_sigma
from .__main__ import Sized

SECTION = "buffer"

# ----- design choices (the rest follows from them and the spec)
I_UNIT_NA = 50.0          # ibias: every mirror unit carries one of these
TAIL_UNITS = 2            # each input pair's tail (so 25 nA... 50 nA per pair device)
TOP_UNITS = 3             # each top summing source: n-pair tail + one unit left in the cascode at the
                          # most (n pair steered), 2 units at balance: the cascode gm damps the
                          # Ahuja-compensation complex pole pair (2 units gave ~9 dB gain margin)
OUT_RATIO = 8             # class-AB: output quiescent = OUT_RATIO x the stack current (W ratio)
N_TOP_SERIES, N_BOT_SERIES = 12, 15  # composite long mirror devices (the template's stacks); the bottom
                          # mirror grew 10 -> 15 units: its offset share goes as 1/L (strong inversion)
# pair multiplicities (docs/buffer.md, "Offset"): at least what the Pelgrom budget below asks, and
# raised to hold |mean| + 3 sigma at every *_mm section with margin (Monte Carlo, 200 samples)
PAIR_P_M, PAIR_N_M = 8, 6
OFFSET_MARGIN = 0.85      # size for 85 % of the 3-sigma limit (gm estimates, layout gradients)
PM_TARGET_DEG = 60.0
DOUBLET_DEG = 16.0        # phase lost to the bottom mirror's pole-zero doublet (signal in one half); 10 deg gave
                          # PM 52-54 deg measured at max load (target 60): the mirror (pairs 8/6, casn 30/1, bottom
                          # 5/20 units) loses ~6 deg more than budgeted, so the budget follows the measurement
# pair units 15 um wide (were 20): the area row (classab_buffer area <= 24000 um2) against the offset
# row; measured with the offset bench (docs/buffer.md "Area against offset")
L_PAIR_P, W_PAIR_P = 20.0, 15.0
L_PAIR_N, W_PAIR_N = 10.0, 15.0
TOPD_UNITS = 3            # MPB2 (the top sources' diode): 3 series units of top_w/4, same W/L as one MPS column

FIXED = dict(
    bias_n_w=2.0, bias_n_l=10.0, bias_p_w=2.0, bias_p_l=10.0,
    # top sources 12 x 2.0/20 per column (were 3.3): 6 fold rows of the cell 4 um lower each; the
    # offset bench moved by < 0.03 mV (docs/buffer.md "Area against offset")
    top_w=2.0, top_l=20.0,
    # bottom mirror 5/20 units (was 2.5/20): the stack's Vdsat falls, so its drains b1/b2 can sit low
    # enough for the right cascode MNC2 to stay saturated under gn (= Vgs of MON, 0.6 V at 85 C
    # fast-n); with 2.5 um the mirror ratio erred by 0.5-1 % hot: -1..-2 mV systematic at Vin = 0.4 V
    # 15 units of L = 16 (were 20): the stack folds 5 gates a row (3 rows, was 4) in the cell's width
    bot_w=5.0, bot_l=16.0,
    vcp_w=0.5, vcp_l=20.0, vcn_w=0.42, vcn_l=20.0,
    # casn 30/1 (was 10/1): the bottom mirror runs near triode, so its cascodes' Vt mismatch reaches
    # the output (a third of the offset variance at ff -40 C, Vin 0.4 V, with 10/1)
    casp_w=10.0, casp_l=1.0, casn_w=30.0, casn_l=1.0,
    # MABP 4/4 (was 2/2; its stack twin MPD2 follows): MABP sits between the output gates, at
    # Vsd = gp - gn ~ VDD - 1.6 V, and the kit's pfet_g5v0d10v5 bins around L = 2 um give it an
    # impact-ionisation (substrate) current of 0.2 nA at 3.3 V and 1.2 nA at 3.6 V (ff 85 C),
    # ~1000x that of L = 4 at the same bias. That current, taken from the right branch at gn,
    # was the hot high-supply systematic offset (-1.15 mV at Vin 0.4 V, ff 85 C 3.6 V; -0.03 mV
    # at 4/4) and its slope with Vsd the lost loop gain (docs/buffer.md, issue 18). MFP, its
    # left-branch twin, goes to L = 4 with it (8/4, same W/L as before) so the two floating
    # sources keep one length and one threshold.
    fsp_w=8.0, fsp_l=4.0, abp_w=4.0, abp_l=4.0, abn_w=2.0, abn_l=2.0,
    # output pfet: sized for the 10 uA peak-source row with about 2x margin at ss_85C_3v0 (19 uA
    # measured), not 10x: the weaker (pfet) side is the one that sets the row; outn keeps 8/2.
    outp_w=4.2, outp_l=6.0, outn_w=8.0, outn_l=2.0,
    # direct gate-out Miller caps (about 0.2 pF): damp the inner loop of the cascode
    # compensation (out -> C_c -> cascode source -> gate -> out), which rings at a few MHz when a
    # load current raises gm_out; found by the loop-gain probe at +-10 uA load (docs/buffer.md)
    cm_w=10.0, cm_l=10.0,
)
NF, PF = "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"


def _grid(x):
    return round(round(x / 0.005) * 0.005, 3)


def _char_deck(v, i_pair, i_top, i_bot, i_out):
    """Diode-connected copies at their design currents; gm = dI/dV from a +-1 % current step."""
    tt = corners.by_name("tt_27C_3v3")
    d = [ngspice.corner_header(tt), "Vdd vdd 0 {vdd_val}"]

    def stack(name, typ, w, l, n, m, top, rail):
        nodes = [rail] + [f"{name}_{k}" for k in range(1, n)] + [top]
        mdl = NF if typ == "n" else PF
        for k in range(n):
            d.append(f"X{name}{k} {nodes[k + 1]} {top} {nodes[k]} {'0' if typ == 'n' else 'vdd'} {mdl} "
                     f"W={w:g} L={l:g} m={m} mult={m}")

    # each DUT: diode-connected, fed by a current source (pfet-type sink the current from vdd)
    stack("pn", "n", W_PAIR_N, L_PAIR_N, 1, v["pair_n_m"], "gpn", "0")
    stack("pp", "p", W_PAIR_P, L_PAIR_P, 1, v["pair_p_m"], "gpp", "vdd")
    stack("tp", "p", v["top_w"], v["top_l"], N_TOP_SERIES, TOP_UNITS, "gtp", "vdd")
    stack("bn", "n", v["bot_w"], v["bot_l"], N_BOT_SERIES, 1, "gbn", "0")
    stack("on", "n", v["outn_w"], v["outn_l"], 1, 1, "gon", "0")
    stack("op", "p", v["outp_w"], v["outp_l"], 1, 1, "gop", "vdd")
    srcs = dict(ipn=("vdd", "gpn", i_pair), ipp=("gpp", "0", i_pair), itp=("gtp", "0", i_top),
                ibn=("vdd", "gbn", i_bot), ion=("vdd", "gon", i_out), iop=("gop", "0", i_out))
    for k, (a, b, i) in srcs.items():
        d.append(f"{k} {a} {b} {i:g}")
    nodes = dict(ipn="gpn", ipp="gpp", itp="gtp", ibn="gbn", ion="gon", iop="gop")
    ctl = [".control", "op"]
    for k, (a, b, i) in srcs.items():
        ctl.append(f"alter {k} dc={i * 1.01:g}")
    ctl.append("op")
    for k, (a, b, i) in srcs.items():
        ctl.append(f"let gm_{k} = {i * 0.01:g}/abs(v({nodes[k]}) - op1.v({nodes[k]}))")
        ctl.append(f"print gm_{k}")
    ctl += [".endc", ".end"]
    return "* buffer sizing characterisation\n" + "\n".join(d + ctl) + "\n"


def size(rows, earlier_values):
    by = {r.key: r for r in rows}
    lim = lambda p, b="classab_buffer": by[(b, p)]
    avt_n, avt_p = pdk.avt_mV_um("nfet_g5v0d10v5"), pdk.avt_mV_um("pfet_g5v0d10v5")
    loads = spec.loads()

    # --- quiescent budget
    pix = earlier_values.get("pixel", {}) or {}
    pix_nA = pix.get("quiescent_nA")
    pix_src = "pixel section's quiescent_nA"
    if pix_nA is None:
        pix_nA = by[("isfet_pixel", "pixel_quiescent_current")].limit_max
        pix_src = "pixel_quiescent_current limit (pixel section gives no quiescent_nA)"
    budget_nA = min(lim("buffer_quiescent_current").limit_max * 1e3,
                    by[("isfet_frontend", "total_quiescent_current")].limit_max * 1e3 - pix_nA)
    branches = {  # in ibias units
        "ibias reference diode MNB": 1, "pfet bias diode MPB1": 1, "n-pair tail": TAIL_UNITS,
        "p-pair tail": TAIL_UNITS, "top-source diode MPB2": 1, "top sources MPS1+MPS2": 2 * TOP_UNITS,
        "cascode bias vcp": 1, "cascode bias vcn": 1, "class-AB stack (p)": 1, "class-AB stack (n)": 1}
    i_bias_nA = sum(branches.values()) * I_UNIT_NA
    i_out_nA = OUT_RATIO * I_UNIT_NA
    i_q_nA = i_bias_nA + i_out_nA
    if i_q_nA > budget_nA:
        raise SystemExit(f"sizing/buffer: quiescent {i_q_nA:.0f} nA exceeds budget {budget_nA:.0f} nA")

    v = dict(FIXED)
    v["topd_w"] = _grid(v["top_w"] * TOPD_UNITS / N_TOP_SERIES)
    v["ibias_nA"] = I_UNIT_NA
    # class-AB stacks: MPD1/MND1 = output / OUT_RATIO (same L); MPD2/MND2 = MABP/MABN scaled so
    # that they run at the same current density: the stack carries one unit, MABP and MABN share
    # the floating branch (top source minus one n-pair device at mid common mode), half each.
    i_ab = (TOP_UNITS - TAIL_UNITS / 2) * I_UNIT_NA / 2
    ab_ratio = I_UNIT_NA / i_ab
    v["pd1_w"], v["pd1_l"] = _grid(v["outp_w"] / OUT_RATIO), v["outp_l"]
    v["nd1_w"], v["nd1_l"] = _grid(v["outn_w"] / OUT_RATIO), v["outn_l"]
    v["pd2_w"], v["pd2_l"] = _grid(ab_ratio * v["abp_w"]), v["abp_l"]
    v["nd2_w"], v["nd2_l"] = _grid(ab_ratio * v["abn_w"]), v["abn_l"]

    # --- offset: mirror contributions first (their geometry is fixed), the pair takes the rest
    i_pair = TAIL_UNITS * I_UNIT_NA / 2 * 1e-9
    i_top = TOP_UNITS * I_UNIT_NA * 1e-9
    i_bot = (TOP_UNITS + TAIL_UNITS / 2) * I_UNIT_NA * 1e-9   # low common mode: n pair off
    sig_top = pelgrom_sigma(avt_p, v["top_w"], v["top_l"] * N_TOP_SERIES, TOP_UNITS)
    sig_bot = pelgrom_sigma(avt_n, v["bot_w"], v["bot_l"] * N_BOT_SERIES, 1)
    target = lim("offset_3sigma").limit_max / 3 * OFFSET_MARGIN
    v["top_m"] = TOP_UNITS
    v["pair_n_m"], v["pair_p_m"] = 8, 8            # first guess; gm barely moves with m (weak inversion)
    for _ in range(2):
        m, _out = ngspice.run(_char_deck(v, i_pair, i_top, i_bot, i_out_nA * 1e-9), "sizing_buffer")
        g = {k: ngspice.get(m, f"gm_{k}") for k in ("ipn", "ipp", "itp", "ibn", "ion", "iop")}
        if any(x is None for x in g.values()):
            raise SystemExit(f"sizing/buffer: characterisation failed: {g}")
        # worst common mode is an edge where one pair works alone
        mir_p = 2 * ((sig_top * g["itp"] / g["ipp"]) ** 2 + (sig_bot * g["ibn"] / g["ipp"]) ** 2)
        i_bot_hi = (TOP_UNITS - TAIL_UNITS / 2) * I_UNIT_NA / ((TOP_UNITS + TAIL_UNITS / 2) * I_UNIT_NA)
        mir_n = 2 * ((sig_top * g["itp"] / g["ipn"]) ** 2 + (sig_bot * g["ibn"] * i_bot_hi / g["ipn"]) ** 2)
        room_p, room_n = target ** 2 - mir_p, target ** 2 - mir_n
        if min(room_p, room_n) <= 0:
            raise SystemExit("sizing/buffer: the summing-circuit mirrors alone exceed the offset target")
        sp, sn = math.sqrt(room_p / 2), math.sqrt(room_n / 2)       # per pair device
        v["pair_p_m"] = max(PAIR_P_M, math.ceil((avt_p / sp) ** 2 / (W_PAIR_P * L_PAIR_P)))
        v["pair_n_m"] = max(PAIR_N_M, math.ceil((avt_n / sn) ** 2 / (W_PAIR_N * L_PAIR_N)))
    v["pair_p_w"], v["pair_p_l"], v["pair_n_w"], v["pair_n_l"] = W_PAIR_P, L_PAIR_P, W_PAIR_N, L_PAIR_N
    s_pp = pelgrom_sigma(avt_p, W_PAIR_P, L_PAIR_P, v["pair_p_m"])
    s_pn = pelgrom_sigma(avt_n, W_PAIR_N, L_PAIR_N, v["pair_n_m"])
    off_lo = 3 * math.sqrt(2 * s_pp ** 2 + mir_p)
    off_hi = 3 * math.sqrt(2 * s_pn ** 2 + mir_n)
    # mid: both pairs, gm adds
    gsum = g["ipp"] + g["ipn"]
    i_bot_mid = TOP_UNITS / (TOP_UNITS + TAIL_UNITS / 2)
    off_mid = 3 * math.sqrt(2 * (s_pp * g["ipp"] / gsum) ** 2 + 2 * (s_pn * g["ipn"] / gsum) ** 2
                            + 2 * (sig_top * g["itp"] / gsum) ** 2
                            + 2 * (sig_bot * g["ibn"] * i_bot_mid / gsum) ** 2)

    # --- compensation: output pole at max load; UGF so that PM reaches the target
    c_max = loads["max_load"]["C_pF"] * 1e-12
    c_min = loads["min_load"]["C_pF"] * 1e-12
    gm_out = g["ion"] + g["iop"]
    p2_max = gm_out / c_max / (2 * math.pi)
    ugf = p2_max * math.tan(math.radians(90 - PM_TARGET_DEG - DOUBLET_DEG))
    cc_tot = gsum / (2 * math.pi * ugf)
    side = math.sqrt(cc_tot / 2 * 1e15 / pdk.mim_ca_fF_per_um2()) - pdk.mim_dw_um()
    v["cc_w"] = v["cc_l"] = _grid(math.ceil(side))
    cc_each = pdk.mim_cap_fF(v["cc_w"], v["cc_l"]) * 1e-15
    ugf_real = gsum / (2 * math.pi * 2 * cc_each)
    ugf_edge = min(g["ipp"], g["ipn"]) / (2 * math.pi * 2 * cc_each)
    pm_max = 90 - math.degrees(math.atan(ugf_real / p2_max)) - DOUBLET_DEG
    pm_min = 90 - math.degrees(math.atan(ugf_real / (gm_out / c_min / (2 * math.pi)))) - DOUBLET_DEG

    area_pairs = 2 * (W_PAIR_P * L_PAIR_P * v["pair_p_m"] + W_PAIR_N * L_PAIR_N * v["pair_n_m"])
    rep = f"""## Class-AB buffer (`classab_buffer`)

Topology and reasons: docs/buffer.md. Sizes below are written to `spec/sizing.yaml` section `buffer`.

**Quiescent budget.** Budget = min(buffer row {lim('buffer_quiescent_current').limit_max:g} uA,
front-end total {by[('isfet_frontend', 'total_quiescent_current')].limit_max:g} uA - pixel {pix_nA:g} nA
[{pix_src}]) = {budget_nA:.0f} nA. Every bias branch is one ibias unit I_u = {I_UNIT_NA:g} nA:
{', '.join(f'{k} {u}' for k, u in branches.items())} = {sum(branches.values())} units = {i_bias_nA:.0f} nA.
Output quiescent by the translinear class-AB loop Vsg(MOP) + Vsg(MABP) = Vsg(MPD1) + Vsg(MPD2)
with MPD2 = {ab_ratio:g} x MABP (MABP carries about {i_ab:.0f} nA of the floating branch, the stack {I_UNIT_NA:g} nA: same density) and MOP = {OUT_RATIO} x MPD1:
I_q,out = {OUT_RATIO} x I_u = {i_out_nA:.0f} nA. Total I_Q = {i_q_nA:.0f} nA (incl. the ibias reference).

**Offset (3 sigma).** Kit mismatch A_Vt (sw_mm_vth0, per device): nfet {avt_n:.2f}, pfet {avt_p:.2f} mV um.
gm measured by ngspice (tt, 27 C, diode-connected copies at their currents):
p pair device {g['ipp'] * 1e6:.3f} uS and n pair device {g['ipn'] * 1e6:.3f} uS at {i_pair * 1e9:.0f} nA,
top source (composite {N_TOP_SERIES} x {v['top_w']}/{v['top_l']}, m={TOP_UNITS}) {g['itp'] * 1e6:.3f} uS at {i_top * 1e9:.0f} nA,
bottom mirror (composite {N_BOT_SERIES} x {v['bot_w']}/{v['bot_l']}) {g['ibn'] * 1e6:.3f} uS at {i_bot * 1e9:.0f} nA.
sigma_Vt (Pelgrom): top {sig_top:.3f} mV, bottom {sig_bot:.3f} mV.
Input-referred: sigma_in^2 = 2 sigma_pair^2 + 2 (sigma_top gm_top/gm_in)^2 + 2 (sigma_bot gm_bot/gm_in)^2,
held at {OFFSET_MARGIN:.0%} of the limit ({target * 3:.2f} mV 3 sigma) at each edge of the common-mode range (one pair alone):
p pair {v['pair_p_m']} x {W_PAIR_P:g}/{L_PAIR_P:g} (sigma_Vt {s_pp:.3f} mV), n pair {v['pair_n_m']} x {W_PAIR_N:g}/{L_PAIR_N:g}
(sigma_Vt {s_pn:.3f} mV); gate area of the pairs {area_pairs:.0f} um2.
Predicted 3 sigma: low CM (p pair) {off_lo:.2f} mV, mid {off_mid:.2f} mV, high CM (n pair) {off_hi:.2f} mV.
gm variation over the common mode: (gm_p + gm_n)/max(gm_p, gm_n) = {gsum / max(g['ipp'], g['ipn']):.2f} (no constant-gm circuit; UGF and offset are sized at the edges).

**Compensation.** Output gm = {gm_out * 1e6:.2f} uS at {i_out_nA:.0f} nA; output pole at max load
({loads['max_load']['C_pF']:g} pF) {p2_max / 1e3:.0f} kHz. For PM {PM_TARGET_DEG:g} deg with {DOUBLET_DEG:g} deg lost to
the bottom-mirror doublet, UGF <= {ugf / 1e3:.1f} kHz, so C_c,total = {cc_tot * 1e12:.2f} pF as two MIM caps
{v['cc_w']} x {v['cc_l']} um ({cc_each * 1e12:.2f} pF each, out to the cascode sources t2 and b2: cascode (Ahuja)
compensation, so no right-half-plane zero at gm_out/C_c, which with gm_out this low would sit near the UGF).
The estimate uses the plain Miller p2 = gm_out/C_L, which the cascode compensation only pushes up: it is conservative. Predicted UGF {ugf_real / 1e3:.1f} kHz
(mid common mode; {ugf_edge / 1e3:.1f} kHz with one pair), PM {pm_max:.0f} deg at max load, {pm_min:.0f} deg at min load.
"""
    preds = [
        dict(block="classab_buffer", parameter="offset_3sigma", value=max(off_lo, off_hi, off_mid), unit="mV",
             equation="Pelgrom, pair + mirrors referred by gm ratio, worst CM edge"),
        dict(block="classab_buffer", parameter="buffer_quiescent_current", value=i_q_nA / 1e3, unit="uA",
             equation="sum of ibias units + OUT_RATIO x I_u"),
        dict(block="classab_buffer", parameter="unity_gain_frequency", value=ugf_real / 1e3, unit="kHz",
             equation="(gm_p+gm_n)/(2 pi C_c,total)"),
        dict(block="classab_buffer", parameter="phase_margin_max_load", value=pm_max, unit="deg",
             equation="90 - atan(UGF/(gm_out/C_L)) - doublet"),
        dict(block="classab_buffer", parameter="phase_margin_min_load", value=pm_min, unit="deg",
             equation="90 - atan(UGF/(gm_out/C_L)) - doublet"),
    ]
    return Sized(v, rep, preds)
