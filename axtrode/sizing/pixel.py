"""Sizing of the isfet_pixel (Hu & Georgiou Fig. 3) from eq. 2 and 5-10 of the paper.

Design choices are the constants below; every kit number is read from the kit
(axtrode.pdk) or measured by a small ngspice run here, never retyped.
"""
from __future__ import annotations

import math

from .. import ngspice, pdk
from ..corners import ci_corners, Corner
from . import equations as eq

SECTION = "pixel"

# ---------------- design choices (each one argued in the report) ----------------
PLATE_SIDE = 54.0          # met5 sensing plate, um (pixel 60 x 70; met5 width/space 1.6)
MET5_T = 1.26              # met5 thickness, um (SkyWater metal stack, for eq. 10 fringe terms)
# ASSUMPTION (lead's working assumption): SkyWater's published metal stack puts ~0.54 um of
# nitride (eps_r ~7.5) over met5; the kit files carry no passivation thickness. Uncertainty:
# thickness and eps_r each ~+/-15 %, so Cp is known to ~+/-20 % (paper Sec. IV-B: +/-20 % die
# to die too); the pH calibration removes it (spec gain_error conditions).
PASS_D = 0.54
PASS_EPS = 7.5
GAIN_TARGET = 1.26         # paper's measured mean ~1.26-1.28
CF_UNITS = 4               # common-centroid 2x2 of Cf units (+ dummies in layout)
# Miller cap out -> ISFET drain. 400 fF left the extracted sense-phase margin at 43.1 deg with the
# bench's Cp at 1.2x design (sf -40 C 3.6 V; issue 36: the passivation's Cp is known to ~+/-20 %,
# and a larger Cp divides the ISFET stage more, eq. 4); 600 fF gave +6.4 deg there on the
# schematic. Three units of the former 200 fF (9.85 um), drawn without dummies: Cc sets only the
# margin, no ratio, and a row with dummies would not fit between the fg riser and the cell edge
CC_TARGET_FF = 600.0
CC_UNITS = 3
# offset-cancelled drive of `mid` (issues 9, 17): a unity-gain guard buffer whose input is fg
# itself (nfet pair MG5 gate fg / MG6 gate vxg, long pfet mirror loads) drives mid in hold; its
# own offset is sampled on Cs (vxg -> mid) in reset, when MS4 closes it into unity gain while mid
# is at the fg level. The residual error decays from 0 toward the pair's offset with Cs/g_j
# (MS4's vxg-side junction), so what is left after a hold T is offset x (1 - exp(-T g_j/Cs)).
# Issue 17 (docs/pixel.md): the replica pfet it replaces carried the ISFET/replica/mirror error
# (sigma 2.6 mV); the nfet pair's is ~1 mV at 300 um^2 a side; 3 pF = six 15.66 um units.
CS_TARGET_FF = 3000.0
CS_UNITS = 6
# Issue 36: an active multiplication of Cs. An amplifier y = A (mid - vxg) + its own level drives
# the bottom plates of CS_Y_UNITS of the Cs units instead of mid. While the guard's loop holds
# vxg, a charge q leaking across Cs (MS4's vxg-side junction) moves mid by q / (Cs_mid + A Cs_y)
# instead of q / Cs: tau = Cs/g_j grows by (Cs_mid + A Cs_y) / Cs, ~3x here. nfet pair MA1 (gate
# mid, drain a) / MA2 (gate vxg, drain y), each the OTA input's half unit, on one mirror unit taken
# from the guard's tail; pfet diode MA3 on a, MA4 mirrors it into y at beta = W4/W3 (mid up -> y up:
# non-inverting); the rest of MA2's current flows in the pfet diode MA5 (AMP_MA5_SERIES units in
# series), whose low current sets the gain, A ~ (1 + beta)/2 x gm(MA1)/gm(MA5). Its offset only
# sets y's level; its noise reaches fg only through MS1's junction (docs/pixel.md, issue 36).
CS_Y_UNITS = 3
AMP_MA3 = (1.0, 8.0)
AMP_MA4 = (0.85, 8.0)              # beta 0.85: the diode MA5 carries ~15 % of MA2's current
AMP_MA5 = (0.42, 15.0)
AMP_MA5_SERIES = 2
AMP_TAIL_NA = 25.0                 # one mirror unit (25 nA since issue 43)
# guard pair MG5/MG6, each drawn as two 10/10 units (ABBA); 30/10 until issue 36, whose multiplier
# took its height (20/10 with the multiplier: -1.64 % / 1.33 mV on the Table IV staircase with
# mismatch against -4.26 % / 3.54 mV at 30/10 without, schematic, docs/pixel.md)
GUARD_W, GUARD_L = 20.0, 10.0
GUARD_UNITS = 2
# MG6 (gate vxg) drawn narrower than MG5: the pair's drains sit 0.37 V apart (MG5 on the load
# stack's diode o2, MG6 on vx = the fg level), which left a systematic offset of -0.47 .. -0.53 mV
# hot (op in reset, every process at 85 C, schematic). Cs stores it in reset and it comes back with
# Cs/g_j like the random part: the mean of the hold drift (+0.17 of 1.04 mV/s at 60 s, tt_mm 85 C).
# In weak inversion a W ratio r moves the offset by n Ut ln r (PTAT, as the systematic part is):
# 0.87 % nulled it at 30/10 and 100 nA; at 20/10 and 80 nA 0.8 % does (issue 36; docs/pixel.md)
# Issue 43: at the 150 nA tail the Monte Carlo mean of E moved to -0.21 mV (tt_mm 85 C, 100 samples);
# it moves +2.9 mV per um of MG6 narrower, so 19.76 um nulls the MEAN (not the nominal) of E, the
# term |mean| + 3 sigma carries (the hold's end point); its half unit 9.88 um keeps AD/AS exact
GUARD_W6 = 19.76
GUARD_LOAD_W, GUARD_LOAD_L = 1.0, 16.0
GUARD_LOAD_SERIES = 3              # pfets in series a side: L_eff 48 um (strong inversion: the
                                   # loads' share of the offset falls as 1/L_eff at any W)
# 100 nA until issue 36 (one unit went to the multiplier), 80 nA until issue 43. Issue 43: in hold
# the guard's loop (vx -> mid -> Cs -> vxg, the multiplier beside it) kept 41.9 deg at ff -40 C
# 3.6 V, Cp 0.8x (schematic; limit 45): MG5's gate couples the tail node's motion into fg, a
# positive path the loop's gm outruns; 150 nA gives 46.8 deg there, and the loads' share of the
# guard's offset falls as 1/sqrt(I) (strong inversion against a weak-inversion pair): sigma(E)
# 1.16 -> 1.04 mV (docs/pixel.md, issue 43)
GUARD_TAIL_NA = 150.0
# MS4 opening (phi1b rising) puts its channel and overlap charge on vxg: with MS4 0.42/1.0 it was
# +2.2 fC, -0.73 mV on mid at ff 85 C and where the hold starts. MS4 at L 0.75 and a compensating
# nfet MQ (gate vxg, drain = source = phi1, bulk vss: its channel forms as phi1 falls and pulls
# the opposite charge off vxg, the node gets no diffusion) leave -0.002..+0.12 mV over the corners
# (nominal, schematic; docs/pixel.md)
MS4_L = 0.75
QCOMP_W, QCOMP_L = 0.42, 0.5
I_PIXEL_NA = 100.0         # ISFET bias (brief row 1)
# one nfet mirror unit (issue 17: W/L 2/11, four to a row; was 1/16 at 10 nA). 20 nA until issue 43:
# at 25 nA the reference diode and the ISFET load take four units each, not five, and the two freed
# slots go to the guard's tail (six units); the 16 slots stay full
UNIT_NA = 25.0
TAIL_NA = 25.0             # OTA tail: one unit
ISFET_W, ISFET_L = 10.0, 5.0
MIRROR_W, MIRROR_L = 2.0, 11.0
OTA_IN_W, OTA_IN_L = 4.0, 4.0
OTA_LD_W, OTA_LD_L = 2.0, 8.0
SW_W, SW_L = 0.42, 1.0
COPY_ERR_MV = 0.5          # nominal |fg - mid| in hold assumed for the leakage table below, mV
F_LO, F_HI = 2e-3, 3.5     # noise band, Hz (brief row 4)


def _grid(x):
    return round(round(x / 0.005) * 0.005, 3)


def _diff(w, l=1.0, nf=1, cores=1):
    """AD/AS/PD/PS as DRAWN by the layout generator (axtrode.layout.prims.MosCore): `cores`
    identical cores of nf fingers each (W = total). Perimeter = the whole edge of each
    diffusion column, gate edges included (BSIM4 perMod=1 subtracts them itself; Magic's
    extraction reports the same). The schematic must carry what extraction
    sees: with a generic 0.58 um diffusion the fg-side switch drain read 0.24 um^2 against
    0.12 drawn, and the schematic hold drift was twice the extracted one (issue 9)."""
    from ..layout.prims import MosCore
    c = MosCore("p", _grid(w / cores), l, nf)
    a, per = {"D": 0.0, "S": 0.0}, {"D": 0.0, "S": 0.0}
    for i, (x1, x2) in enumerate(c.cols):
        k = c.col_net(i)
        if k in a:
            a[k] += (x2 - x1) * c.wf
            per[k] += 2 * (x2 - x1) + 2 * c.wf
    return {"ad": round(cores * a["D"], 4), "as": round(cores * a["S"], 4),
            "pd": round(cores * per["D"], 4), "ps": round(cores * per["S"], 4)}


def _guard_lines(gp, gl) -> str:
    """The guard buffer's SPICE lines: MG5 (gate fg, diode side of the load mirror), MG6 (gate
    vxg, output vx), each load a chain of GUARD_LOAD_SERIES pfets (gates on o2, wells on vdd).
    AD/AS/PD/PS as drawn (the pair as GUARD_UNITS one-finger cores, the loads per unit)."""
    d = lambda x: f"ad={x['ad']:g} as={x['as']:g} pd={x['pd']:g} ps={x['ps']:g}"
    gp6 = _diff(GUARD_W6, GUARD_L, cores=GUARD_UNITS)
    lines = [f"XMG5 o2 fg gt vss sky130_fd_pr__nfet_g5v0d10v5 w={GUARD_W:g} l={GUARD_L:g} {d(gp)}",
             f"XMG6 vx vxg gt vss sky130_fd_pr__nfet_g5v0d10v5 w={GUARD_W6:g} l={GUARD_L:g} {d(gp6)}"]
    for side, drain in (("a", "o2"), ("b", "vx")):
        nodes = ["vdd"] + [f"l{side}{j + 1}" for j in range(GUARD_LOAD_SERIES - 1)] + [drain]
        for j in range(GUARD_LOAD_SERIES):
            lines.append(f"XMGL{side}{j + 1} {nodes[j + 1]} o2 {nodes[j]} vdd sky130_fd_pr__pfet_g5v0d10v5 "
                         f"w={GUARD_LOAD_W:g} l={GUARD_LOAD_L:g} {d(gl)}")
    return "\n".join(lines)


def _amp_lines() -> str:
    """The Cs multiplier's SPICE lines (the tail unit XMNA is in the template): MA1/MA2 as the
    OTA input's half unit (drawn in the OTA's ring, at its row ends), MA3/MA4/MA5 one-finger pfets."""
    d = lambda x: f"ad={x['ad']:g} as={x['as']:g} pd={x['pd']:g} ps={x['ps']:g}"
    hw, l = OTA_IN_W / 2, OTA_IN_L
    pa = _diff(hw, l)
    out = [f"XMA1 a mid ta vss sky130_fd_pr__nfet_g5v0d10v5 w={hw:g} l={l:g} {d(pa)}",
           f"XMA2 y vxg ta vss sky130_fd_pr__nfet_g5v0d10v5 w={hw:g} l={l:g} {d(pa)}",
           f"XMA3 a a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={AMP_MA3[0]:g} l={AMP_MA3[1]:g} {d(_diff(*AMP_MA3))}",
           f"XMA4 y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={AMP_MA4[0]:g} l={AMP_MA4[1]:g} {d(_diff(*AMP_MA4))}"]
    nodes = ["vdd"] + [f"y{j + 1}" for j in range(AMP_MA5_SERIES - 1)] + ["y"]
    for j in range(AMP_MA5_SERIES):
        out.append(f"XMA5{j + 1} {nodes[j + 1]} y {nodes[j]} vdd sky130_fd_pr__pfet_g5v0d10v5 "
                   f"w={AMP_MA5[0]:g} l={AMP_MA5[1]:g} {d(_diff(*AMP_MA5))}")
    return "\n".join(out)


def _unit_side(c_ff):
    """Square cap_mim_m3_1 side giving c_ff with the model's own formula C = ca (s+dw)^2."""
    s = math.sqrt(c_ff / pdk.mim_ca_fF_per_um2()) - pdk.mim_dw_um()
    return _grid(s)


def _kit_runs():
    """Small ngspice runs: ISFET Vsg/gm/gds and flicker, OTA gm, switch leakages per corner."""
    tt = ci_corners()[0]
    a, p = _diff(ISFET_W, ISFET_L, nf=2), _diff(OTA_IN_W, OTA_IN_L, cores=2)
    deck = f"""* pixel sizing: device facts at {tt.name}
{ngspice.corner_header(tt)}
vdd vdd 0 {tt.vdd}
* ISFET at {I_PIXEL_NA} nA, drain held at vdd-1.0 by a bench source (vref choice)
xp d g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={ISFET_W} l={ISFET_L} ad={a['ad']} as={a['as']} pd={a['pd']} ps={a['ps']}
vd d 0 {tt.vdd - 1.0}
hsense nout 0 vd 1
vg g 0 dc 2.3 ac 1
* OTA input device at half the tail
xn dn gn sn 0 sky130_fd_pr__nfet_g5v0d10v5 w={OTA_IN_W} l={OTA_IN_L} ad={p['ad']} as={p['as']} pd={p['pd']} ps={p['ps']}
in sn 0 {TAIL_NA / 2}n
vgn gn 0 {tt.vdd - 1.0}
vdn dn 0 {tt.vdd - 1.0}
{ngspice.SPARSE_SOLVER.strip()}
.control
save all @m.xp.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xp.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.xp.msky130_fd_pr__pfet_g5v0d10v5[gds]
+ @m.xp.msky130_fd_pr__pfet_g5v0d10v5[cgg] @m.xn.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xn.msky130_fd_pr__nfet_g5v0d10v5[gds]
dc vg 1.5 3.0 0.002
let idp = abs(@m.xp.msky130_fd_pr__pfet_g5v0d10v5[id])
meas dc vg_bias find v(g) when idp={I_PIXEL_NA}n
alter vg dc = $&vg_bias
op
print vg_bias
let gm_isfet = @m.xp.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gds_isfet = @m.xp.msky130_fd_pr__pfet_g5v0d10v5[gds]
let cgg_isfet = @m.xp.msky130_fd_pr__pfet_g5v0d10v5[cgg]
let gm_ota = @m.xn.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gds_ota = @m.xn.msky130_fd_pr__nfet_g5v0d10v5[gds]
print gm_isfet gds_isfet cgg_isfet gm_ota gds_ota
noise v(nout) vg dec 20 {F_LO} {F_HI}
setplot noise2
print inoise_total
.endc
.end
"""
    m, _ = ngspice.run(deck, "sizing_pixel_devices")
    need = ("vg_bias", "gm_isfet", "gds_isfet", "cgg_isfet", "gm_ota", "gds_ota", "inoise_total")
    miss = [k for k in need if k not in m]
    if miss:
        raise RuntimeError(f"sizing: pixel device run gave no {miss} (build/sim/sizing_pixel_devices)")
    # leakage of the fg-side switch device per corner: hold with |fg - mid| = COPY_ERR_MV
    # (T-switch) vs. a plain switch whose well is at vdd and Vds = 100 mV (fg to a moving out)
    s = _diff(SW_W, SW_L)
    leak = {}
    for c in ci_corners():
        vfg = m["vg_bias"] - tt.vdd + c.vdd
        dv = COPY_ERR_MV * 1e-3
        d = f"""* switch leakage at {c.name}
{ngspice.corner_header(c)}
.option gmin=1e-22
vdd vdd 0 {c.vdd}
* T-switch inner device: drain = fg, source = body = mid (fg - {COPY_ERR_MV} mV), gate at vdd
xt fgt vdd mid mid sky130_fd_pr__pfet_g5v0d10v5 w={SW_W} l={SW_L} ad={s['ad']} as={s['as']} pd={s['pd']} ps={s['ps']}
vfgt fgt 0 {vfg}
vmid mid 0 {vfg - dv}
* plain switch: body at vdd, Vds = 0.1 V
xs fgs vdd o vdd sky130_fd_pr__pfet_g5v0d10v5 w={SW_W} l={SW_L} ad={s['ad']} as={s['as']} pd={s['pd']} ps={s['ps']}
vfgs fgs 0 {vfg}
vo o 0 {vfg - 0.1}
.control
op
let i_tsw = abs(i(vfgt))
let i_plain = abs(i(vfgs))
print i_tsw i_plain
.endc
.end
"""
        lm, _ = ngspice.run(d, f"sizing_pixel_leak_{c.name}")
        if "i_tsw" not in lm:
            raise RuntimeError(f"sizing: leakage run at {c.name} gave no current")
        leak[c.name] = (c, lm["i_tsw"], lm["i_plain"])
    return m, leak


def size(rows, earlier):
    # ---- Cp from the plate (eq. 10 plate term with the stated coefficient), fringe cross-check
    area, perim = PLATE_SIDE ** 2, 4 * PLATE_SIDE
    cp = eq.parallel_plate_cap(area, PASS_D, PASS_EPS)
    cp_fringe = eq.passivation_cap(area, perim, MET5_T, PASS_D, PASS_EPS)
    coef = cp / area * 1e15  # fF/um^2
    # ---- Cf units for the gain (eq. 2)
    cf_unit_side = _unit_side(cp / GAIN_TARGET / CF_UNITS * 1e15)
    cf_unit = pdk.mim_cap_fF(cf_unit_side, cf_unit_side) * 1e-15
    cf = CF_UNITS * cf_unit
    gain = eq.gain(cp, cf)
    cc_side = _unit_side(CC_TARGET_FF / CC_UNITS)
    cc = CC_UNITS * pdk.mim_cap_fF(cc_side, cc_side) * 1e-15
    cs_side = _unit_side(CS_TARGET_FF / CS_UNITS)
    cs = CS_UNITS * pdk.mim_cap_fF(cs_side, cs_side) * 1e-15
    # ---- device facts
    m, leak = _kit_runs()
    vn_a = m["inoise_total"]                   # V rms at the ISFET gate, 2 mHz - 3.5 Hz
    cg = m["cgg_isfet"]
    vn_o = eq.output_noise_from_amp(vn_a, cp + cg, cf)   # eq. 5 (gate cap counted with Cp)
    vn_i = eq.input_noise_from_amp(vn_a, cp, cf)         # eq. 6
    mcf = pdk.mim_mismatch_pct_um()
    sigma_cf = mcf / math.sqrt(CF_UNITS * (cf_unit_side + pdk.mim_dw_um()) ** 2)
    avt = pdk.avt_mV_um("pfet_g5v0d10v5")
    sig_pair = math.sqrt(2) * eq.pelgrom_sigma(avt, ISFET_W, ISFET_L)
    # ---- sense/reset stability (eq. 4), two-stage model: stage 1 OTA (gm1, G_L1), stage 2 ISFET
    gm1, gl1 = m["gm_ota"], 2 * m["gds_ota"]
    gm2, gl2 = m["gm_isfet"], 2 * m["gds_isfet"]
    a2 = gm2 / gl2
    cl1_sense = 20e-15 + cf * (cp + cg) / (cf + cp + cg)
    cl1_reset = 20e-15 + cp + cg
    cl2 = 30e-15
    pm = {}
    for phase, cfx, cl1 in (("reset", 1e3, cl1_reset), ("sense", cf, cl1_sense)):
        p1, p2, z1 = eq.sense_poles(gl1, a2, cc, cfx, cp + cg, gm2, cl1, cl2, 0.0)
        k = (cfx + cp + cg) / cfx
        ugf = gm1 / cc
        ph = 90 - math.degrees(math.atan(ugf / abs(p2))) - math.degrees(math.atan(ugf / abs(z1)))
        pm[phase] = (ph, ugf / 2 / math.pi, abs(p2) / 2 / math.pi, abs(z1) / 2 / math.pi, k)
    iq = I_PIXEL_NA + TAIL_NA + GUARD_TAIL_NA + AMP_TAIL_NA
    i_budget = 1e-3 * cf   # 1 mV/s x Cf, A
    # as drawn by axtrode/layout/blocks/pixel.py: ISFET 2 fingers, OTA input
    # devices two 1-finger cores (cross-coupled), the rest 1 finger (mirror: per unit)
    sw, ota_i, ota_l = _diff(SW_W, SW_L), _diff(OTA_IN_W, OTA_IN_L, cores=2), _diff(OTA_LD_W, OTA_LD_L)
    mi, isf = _diff(MIRROR_W, MIRROR_L), _diff(ISFET_W, ISFET_L, nf=2)
    gp = _diff(GUARD_W, GUARD_L, cores=GUARD_UNITS)
    ms4, qc = _diff(SW_W, MS4_L), _diff(QCOMP_W, QCOMP_L)
    gl = _diff(GUARD_LOAD_W, GUARD_LOAD_L)
    guard_lines = _guard_lines(gp, gl)
    cf_lines = "\n".join(f"XCf_{i + 1} fg out sky130_fd_pr__cap_mim_m3_1 w={cf_unit_side:g} l={cf_unit_side:g}"
                         for i in range(CF_UNITS))
    cc_lines = "\n".join(f"XCc_{i + 1} d out sky130_fd_pr__cap_mim_m3_1 w={cc_side:g} l={cc_side:g}"
                         for i in range(CC_UNITS))
    cs_lines = "\n".join(f"XCs_{i + 1} vxg {'mid' if i < CS_UNITS - CS_Y_UNITS else 'y'} sky130_fd_pr__cap_mim_m3_1 "
                         f"w={cs_side:g} l={cs_side:g}" for i in range(CS_UNITS))
    amp_lines = _amp_lines()
    values = {
        "isfet_w": ISFET_W, "isfet_l": ISFET_L, "isfet_ad": isf["ad"], "isfet_as": isf["as"], "isfet_pd": isf["pd"], "isfet_ps": isf["ps"],
        "guard_w": GUARD_W, "guard_w6": GUARD_W6, "guard_l": GUARD_L, "guard_units": GUARD_UNITS,
        "guard_load_w": GUARD_LOAD_W, "guard_load_l": GUARD_LOAD_L, "guard_load_series": GUARD_LOAD_SERIES,
        "unit_current_nA": UNIT_NA, "mirror_w": MIRROR_W, "mirror_l": MIRROR_L, "mirror_ad": mi["ad"], "mirror_as": mi["as"], "mirror_pd": mi["pd"], "mirror_ps": mi["ps"],
        "bias_m": int(I_PIXEL_NA / UNIT_NA), "load_m": int(I_PIXEL_NA / UNIT_NA),
        "tail_m": int(TAIL_NA / UNIT_NA), "guard_tail_m": int(GUARD_TAIL_NA / UNIT_NA),
        "amp_tail_m": int(AMP_TAIL_NA / UNIT_NA), "cs_y_units": CS_Y_UNITS,
        "amp_ma3_w": AMP_MA3[0], "amp_ma3_l": AMP_MA3[1], "amp_ma4_w": AMP_MA4[0], "amp_ma4_l": AMP_MA4[1],
        "amp_ma5_w": AMP_MA5[0], "amp_ma5_l": AMP_MA5[1], "amp_ma5_series": AMP_MA5_SERIES,
        "ota_in_w": OTA_IN_W, "ota_in_l": OTA_IN_L, "ota_in_ad": ota_i["ad"], "ota_in_as": ota_i["as"], "ota_in_pd": ota_i["pd"], "ota_in_ps": ota_i["ps"],
        "ota_ld_w": OTA_LD_W, "ota_ld_l": OTA_LD_L, "ota_ld_ad": ota_l["ad"], "ota_ld_as": ota_l["as"], "ota_ld_pd": ota_l["pd"], "ota_ld_ps": ota_l["ps"],
        "sw_w": SW_W, "sw_l": SW_L, "sw_ad": sw["ad"], "sw_as": sw["as"], "sw_pd": sw["pd"], "sw_ps": sw["ps"],
        "ms4_l": MS4_L, "ms4_ad": ms4["ad"], "ms4_as": ms4["as"], "ms4_pd": ms4["pd"], "ms4_ps": ms4["ps"],
        "qcomp_w": QCOMP_W, "qcomp_l": QCOMP_L, "qcomp_ad": qc["ad"], "qcomp_as": qc["as"], "qcomp_pd": qc["pd"], "qcomp_ps": qc["ps"],
        "cf_unit_side": cf_unit_side, "cf_units": CF_UNITS, "cf_fF": round(cf * 1e15, 3),
        "cc_unit_side": cc_side, "cc_units": CC_UNITS, "cc_fF": round(cc * 1e15, 3),
        "cs_unit_side": cs_side, "cs_units": CS_UNITS, "cs_fF": round(cs * 1e15, 3),
        "cf_lines": cf_lines, "cc_lines": cc_lines, "cs_lines": cs_lines, "guard_lines": guard_lines, "amp_lines": amp_lines,
        "cp_fF": round(cp * 1e15, 3), "cp_fringe_fF": round(cp_fringe * 1e15, 3),
        "gain_design": round(gain, 5), "plate_side": PLATE_SIDE,
        "vref_below_vdd_V": 1.0, "ibias_nA": I_PIXEL_NA,
    }
    drift_rows, preds = [], []
    for name, (c, i_t, i_p) in leak.items():
        d_t = eq.output_drift(i_t, cf) * 1e3
        d_p = eq.output_drift(i_p, cf) * 1e3
        drift_rows.append(f"| {name} | {c.temp:g} | {i_t * 1e18:.4g} | {d_t:.3g} | {i_p * 1e18:.4g} | {d_p:.3g} | "
                          f"{(eq.sdr(cp, i_t, 42.1e-3 * 2.6 / 8) if i_t > 0 else math.inf):.3g} |")
        preds.append({"block": "isfet_pixel", "parameter": "leakage_drift", "value": d_t, "unit": "mV/s",
                      "equation": f"eq. 8 at {name}: I_leak(T-switch, {COPY_ERR_MV} mV copy error)/Cf"})
    preds += [
        {"block": "isfet_pixel", "parameter": "gain_error", "value": 100 * 3 * sigma_cf / 100,
         "unit": "%", "equation": "eq. 2; 3-sigma Cf unit mismatch (Cp ideal in bench)"},
        {"block": "isfet_pixel", "parameter": "output_noise", "value": vn_o * 1e3, "unit": "mVrms",
         "equation": "eq. 5 with ISFET flicker (ngspice .noise)"},
        {"block": "isfet_pixel", "parameter": "pixel_bias_current", "value": I_PIXEL_NA, "unit": "nA",
         "equation": "1:1 mirror of ibias"},
        {"block": "isfet_pixel", "parameter": "pixel_quiescent_current", "value": iq, "unit": "nA",
         "equation": "ISFET + OTA tail + guard buffer tail"},
        {"block": "isfet_pixel", "parameter": "reset_phase_margin", "value": pm["reset"][0], "unit": "deg",
         "equation": "eq. 4, Cf -> inf (switch closed)"},
        {"block": "isfet_pixel", "parameter": "sense_phase_margin", "value": pm["sense"][0], "unit": "deg",
         "equation": "eq. 4"},
        {"block": "isfet_pixel", "parameter": "reset_level_difference_3sigma", "value": 3 * sig_pair, "unit": "mV",
         "equation": "Pelgrom, ISFET pair"},
    ]
    rep = f"""## Pixel (isfet_pixel)

Topology (paper Fig. 3): pfet_g5v0d10v5 ISFET MP0 (source/bulk at vdd, gate = floating node `fg`),
100 nA nfet-mirror load, a 5-transistor nfet-input OTA holding the ISFET drain at `vref`
(ISFET drain on the OTA's non-inverting input: fg up -> drain down -> out down, a negative loop),
Miller capacitor Cc from `out` to the ISFET drain (paper Fig. 5 Yc), feedback capacitor Cf
fg -> out, and a T reset switch (MS2 out-mid, MS1 mid-fg with its own n-well on `mid`; in hold
MS3 ties `mid` to `vx`, the output of a unity-gain guard buffer whose input is fg itself, so MS1
sees Vds ~ 0 and an unbiased drain junction, paper ref. [16]). The guard is offset-cancelled
(issues 9, 17): the buffer's feedback input `vxg` (MG6's gate, nfet pair {GUARD_W:g}/{GUARD_L:g} a side,
pfet loads {GUARD_LOAD_SERIES} x {GUARD_LOAD_W:g}/{GUARD_LOAD_L:g} in series, {GUARD_TAIL_NA:g} nA tail) sits on
Cs = {CS_UNITS} x {cs_side:g} um MIM ({cs * 1e15:.0f} fF) to `mid`; in reset MS4 closes the buffer into
unity gain while `mid` is at the fg level, so Cs stores the buffer's own offset, and in hold the
buffer drives `mid` to the sampled fg level. The upper row's {CS_Y_UNITS} Cs units hang on `y`, the
output of the Cs multiplier (issue 36): y = A (mid - vxg), nfet pair {OTA_IN_W / 2:g}/{OTA_IN_L:g}, pfet
diode {AMP_MA3[0]:g}/{AMP_MA3[1]:g}, mirror {AMP_MA4[0]:g}/{AMP_MA4[1]:g} into y, diode {AMP_MA5_SERIES} x {AMP_MA5[0]:g}/{AMP_MA5[1]:g} on y,
{AMP_TAIL_NA:g} nA tail; the stored offset then leaks back ~(1 + A)/2 times slower. The OTA drives
`out` directly (no in-pixel buffer: the column class-AB buffer follows; the Miller cap makes the
OTA output the dominant pole in both phases).

**Passivation capacitance.** Plate {PLATE_SIDE:g} x {PLATE_SIDE:g} um of met5 (fits 60 x 70 um,
met5 width/space 1.6 um). The kit has no passivation thickness: ASSUMPTION (lead's working
assumption, from SkyWater's published metal stack) ~{PASS_D} um nitride, eps_r ~{PASS_EPS} over met5,
each uncertain by ~15 %, so Cp is uncertain by ~20 % (calibrated out by the pH buffer, paper IV-B).
Coefficient eps0 eps_r / d = {coef:.4g} fF/um^2 (the paper's foundry figure: 0.02265 fF/um^2 -- ours
is thinner nitride). Plate term: **Cp = {cp * 1e15:.1f} fF** (design value, used by the benches).
Eq. 10 (Sakurai-Tamaru, met5 T = {MET5_T} um) cross-check: {cp_fringe * 1e15:.1f} fF
({100 * (cp_fringe / cp - 1):+.0f} %: fringe of a plate 100x wider than d; the benches use the plate value).

**Gain (eq. 2).** Cf = {CF_UNITS} x cap_mim_m3_1 {cf_unit_side:g} x {cf_unit_side:g} um
({cf_unit * 1e15:.2f} fF each, kit formula ca (s+dw)^2, ca = {pdk.mim_ca_fF_per_um2():g} fF/um^2,
dw = {pdk.mim_dw_um():g} um) = {cf * 1e15:.1f} fF; **A = Cp/Cf = {gain:.4f}** (target {GAIN_TARGET}).
Cf unit mismatch (sw_mm_cmim = {mcf:.3g} %um): sigma(Cf) = {sigma_cf:.3g} % -> 3 sigma {3 * sigma_cf:.2g} % of the 3 % gain budget.

**ISFET.** W/L = {ISFET_W:g}/{ISFET_L:g} at {I_PIXEL_NA:g} nA: Vgs bias {m['vg_bias'] - ci_corners()[0].vdd:.3f} V
(fg = {m['vg_bias']:.3f} V at 3.3 V), gm = {gm2 * 1e6:.3g} uS, gds = {m['gds_isfet'] * 1e9:.3g} nS,
Cgg = {cg * 1e15:.1f} fF. Input-referred noise, ngspice .noise {F_LO:g}-{F_HI:g} Hz: Vn,a = {vn_a * 1e6:.3g} uVrms.
Eq. 5 (gate cap added to Cp): Vn,o = {vn_o * 1e6:.3g} uVrms; eq. 6: Vn,i = {vn_i * 1e6:.3g} uVrms (limit 1 mVrms: the
ISFET size is set by matching, not noise). Pair mismatch sigma = {sig_pair:.2f} mV (AVt {avt:g} mV um) ->
reset-level 3 sigma {3 * sig_pair:.1f} mV (limit 20 mV).

**Bias.** nfet mirror units W/L {MIRROR_W:g}/{MIRROR_L:g}, {UNIT_NA:g} nA each: reference {int(I_PIXEL_NA / UNIT_NA)} units,
ISFET load {int(I_PIXEL_NA / UNIT_NA)}, OTA tail {int(TAIL_NA / UNIT_NA)} ({TAIL_NA:g} nA), guard buffer tail {int(GUARD_TAIL_NA / UNIT_NA)} ({GUARD_TAIL_NA:g} nA), Cs multiplier tail {int(AMP_TAIL_NA / UNIT_NA)} ({AMP_TAIL_NA:g} nA).
Quiescent from vdd ~ {iq:g} nA (limit 400 nA; ibias is supplied by the reference, excluded).
`vref` is set by the benches at vdd - 1.0 V (about the ISFET's own Vsg at 100 nA).

**Stability (eq. 3/4).** OTA gm1 = {gm1 * 1e6:.3g} uS, G_L1 = {gl1 * 1e9:.3g} nS; ISFET gm2 = {gm2 * 1e6:.3g} uS,
A2 = {a2:.0f}. Cc = {CC_UNITS} x {cc_side:g} um MIM = {cc * 1e15:.1f} fF. Unity-gain {pm['reset'][1]:.3g} Hz; reset:
p2 = {pm['reset'][2]:.3g} Hz, RHP zero {pm['reset'][3]:.3g} Hz -> PM ~ {pm['reset'][0]:.0f} deg; sense ((Cf+Cp)/Cf = {pm['sense'][4]:.2f}):
p2 = {pm['sense'][2]:.3g} Hz, zero {pm['sense'][3]:.3g} Hz -> PM ~ {pm['sense'][0]:.0f} deg (Rc = 0; estimates with guessed
node parasitics 20-30 fF -- the stability bench is the authority).

**Leakage (eq. 7-9).** Budget 1 mV/s x Cf = {i_budget * 1e18:.0f} aA. Switch MS1 W/L {SW_W}/{SW_L}, AD = {sw['ad']} um^2,
PD = {sw['pd']} um, gmin 1e-22, ngspice OP per CI corner; T-switch with a {COPY_ERR_MV:g} mV fg-copy error vs a plain
pfet switch (well at vdd, Vds = 100 mV). The copy error is nominal only: with mismatch the guard
pair has sigma(Vt) = {math.sqrt(2) * eq.pelgrom_sigma(pdk.avt_mV_um("nfet_g5v0d10v5"), GUARD_W, GUARD_L):.2f} mV (its loads add), which Cs cancels at
the start of a hold and lets back in with Cs/g_j; the hot junction current scales ~linearly with
what is left (see docs/pixel.md, issue 17):

| corner | T (C) | T-switch leak (aA) | drift (mV/s) | plain switch (aA) | drift (mV/s) | SDR (eq. 9, Fig. 16 slope) |
|---|---|---|---|---|---|---|
""" + "\n".join(drift_rows) + "\n"
    from .__main__ import Sized
    return Sized(values, rep, preds)
