"""isfet_pixel: the floating-gate ISFET pixel, laid out with the kit (docs/layout_blocks.md).

Sizes come from spec/sizing.yaml (section pixel) through axtrode.netlist.sizes(); nets and
devices follow netlist/isfet_pixel.spice.in. Floorplan (x right, y up, um):
  bottom   nfet current mirror (MNB/MN0/MNT/MNR, 2-finger units interleaved) in three
           stacked p+ rings; Cf row (D A A A A D, fg over out) on met3/met4 above its
           lower edge, outside the met5 plate, so no out metal faces the plate there
  middle   OTA input pair M1/M2 (cross-coupled AB/BA, dummy at each row end, p+ ring), the vdd pfets (ISFET MP0,
           replica MR, loads M3/M4, switches MS2/MS3) in one n+ ring, MS1 in its own
           nwell on `mid`; Cc row (D A A D, d over out) on met3/met4 above them
  top      the met5 sense plate (fg), landed by via4 on the Cf top-plate strap
MOS routing is li/met1/met2 by the kit router; met3/met4 only in the cap rows and stacks.
"""
from __future__ import annotations

from collections import defaultdict

from ... import netlist
from ..canvas import Canvas
from ..prims import MosCore, met5_plate, via
from ..rules import R, snap
from .common import TW, dummy_core, unit_gap, Group, cap_row, BlockRouter, bridge_pairs, close_gaps, drop_close_cuts, hvi_cover, stack_down

CELL = "isfet_pixel"
PINS = ["vdd", "vss", "vref", "ibias", "phi1", "phi1b", "fg", "out"]


def _pair_cores(kind, w, l, m, dname, nets):
    """m fingers of (w, l) as 2-finger cores (drain column shared) + one 1-finger core if odd."""
    out = []
    k = 0
    while m - 2 * k >= 2:
        out.append((f"{dname}{k}", MosCore(kind, 2 * w, l, nf=2), nets))
        k += 1
    if m % 2:
        out.append((f"{dname}{k}", MosCore(kind, w, l, nf=1), nets))
    return out


def build(name=CELL, sz=None) -> Canvas:
    s = (sz or netlist.sizes())["pixel"]
    cv = Canvas(name)
    terms = defaultdict(list)

    # ------------------------------------------------ nfet mirror: 1-finger units, interleaved
    cell_w = R("plan.pixel.w")
    mw, ml = s["mirror_w"], s["mirror_l"]
    devs = {"MNB": ("ibias", s["bias_m"]), "MN0": ("d", s["load_m"]),
            "MNR": ("vx", s["replica_m"]), "MNT": ("tail", s["tail_m"])}
    unit = MosCore("n", mw, ml, nf=1)
    gap = unit_gap()
    ring_x = 2 * (R("plan.ring.gap.x") + R("plan.route.margin") / 3 + TW) + 2 * R("plan.pixel.edge")
    per_row = int((cell_w - ring_x + gap) // (unit.xmax + gap))
    queues = {k: [(f"{k}_{i}", unit, {"D": dn, "G": "ibias", "S": "vss"}) for i in range(m)]
              for k, (dn, m) in devs.items()}
    order = sorted(devs, key=lambda k: -devs[k][1])
    seq = []
    while any(queues.values()):
        for k in order:
            if queues[k]:
                seq.append(queues[k].pop(0))
    nrows = -(-len(seq) // per_row)
    nrows += nrows % 2
    # spread the units evenly over the rows (centred rows)
    rows = [[] for _ in range(nrows)]
    for i, u in enumerate(seq):
        rows[i % nrows].append(u)
    # fill every row to per_row with one-finger dummies at alternating row ends, so each
    # unit has the same neighbours left and right
    dum = dummy_core("n", mw, ml)
    for i, r in enumerate(rows):
        k = 0
        while len(r) < per_row:
            d = (f"DUM{i}_{k}", dum, {})
            if (i + k) % 2:
                r.insert(0, d)
            else:
                r.append(d)
            k += 1
    width = max(len(r) for r in rows) * (unit.xmax + gap) - gap
    ypad = R("plan.pixel.ypad")
    mirror = [Group(f"mir{i}", "n", rows[2 * i:2 * i + 2], "vss", width=width, ypad=ypad,
                    chan=R("plan.pixel.chan"))
              for i in range(nrows // 2)]
    W = mirror[0].w
    x0 = snap((cell_w - W) / 2)
    y = R("plan.pixel.edge")
    boxes = {}
    for i, g in enumerate(mirror):
        boxes[g.name] = g.place(cv, x0, y, terms)
        y = snap(y + g.h - TW)                       # stacked rings share a tap side
    y_mir_top = y + TW

    # ------------------------------------------------ OTA pair M1/M2, cross-coupled
    iw, il = s["ota_in_w"], s["ota_in_l"]
    ua = MosCore("n", iw / 2, il, 1)
    A = {"D": "o1", "G": "d", "S": "tail"}
    B = {"D": "out", "G": "vref", "S": "tail"}
    # one-finger dummies (gate, source, drain on the bulk) at both row ends, so each input
    # finger sees the same neighbour on both sides (issue 8: dummies on the pair)
    du = dummy_core("n", iw / 2, il)
    ota = Group("ota", "n", [[("DMo0", du, {}), ("M1a", ua, A), ("M2a", ua, B), ("DMo1", du, {})],
                             [("DMo2", du, {}), ("M2b", ua, B), ("M1b", ua, A), ("DMo3", du, {})]],
                "vss", ypad=ypad, chan=R("plan.pixel.chan"))
    # ------------------------------------------------ vdd pfets in one nwell
    isf = MosCore("p", s["isfet_w"], s["isfet_l"], nf=2)
    rep = MosCore("p", s["replica_w"], s["isfet_l"], nf=2)
    ld = MosCore("p", s["ota_ld_w"], s["ota_ld_l"], nf=1)
    sw = MosCore("p", s["sw_w"], s["sw_l"], nf=1)
    pf = Group("pf", "p", [[("MP0", isf, {"D": "d", "G": "fg", "S": "vdd"}),
                            ("MR", rep, {"D": "vx", "G": "vxg", "S": "vdd"})],
                           [("M3", ld, {"D": "o1", "G": "o1", "S": "vdd"}),
                            ("M4", ld, {"D": "out", "G": "o1", "S": "vdd"}),
                            ("MS2", sw, {"D": "mid", "G": "phi1b", "S": "out"}),
                            ("MS3", sw, {"D": "mid", "G": "phi1", "S": "vx"})]], "vdd",
               ypad=ypad, chan=R("plan.pixel.chan"))
    # MS1 and MS4 (the replica's diode switch, storage side vxg) share the n-well on `mid`
    ms1 = Group("ms1", "p", [[("MS1", sw, {"D": "fg", "G": "phi1b", "S": "mid"})],
                             [("MS4", sw, {"D": "vxg", "G": "phi1b", "S": "vx"})]], "mid")
    yg = snap(y_mir_top + R("plan.pixel.group.gap"))
    nw_s = R("nwell.s.mv") + 2 * R("nwell.enc.mv") + 0.1
    xa = 0.8
    boxes["ota"] = ota.place(cv, xa, yg, terms)
    xb = snap(boxes["ota"][2] + 1.5)
    boxes["pf"] = pf.place(cv, xb, yg, terms)
    xc = snap(boxes["pf"][2] + nw_s)
    boxes["ms1"] = ms1.place(cv, xc, yg, terms)
    top_mos = max(b[3] for b in boxes.values())

    # ------------------------------------------------ caps
    cf_side, cc_side = s["cf_unit_side"], s["cc_unit_side"]
    cf_pat = "D" + "A" * int(s["cf_units"]) + "D"
    cc_pat = "D" + "A" * int(s["cc_units"]) + "D"
    gap = R("plan.cap.gap")
    cf_w = len(cf_pat) * cf_side + (len(cf_pat) - 1) * gap
    cfx = snap((cell_w - cf_w) / 2)
    cf = cap_row(cv, cfx, R("plan.pixel.cf.y"), cf_pat, cf_side, "fg", "out", "vss", tag="Cf")
    cc_w = len(cc_pat) * cc_side + (len(cc_pat) - 1) * gap
    ccx = snap((cell_w - cc_w) / 2)
    cf_top = R("plan.pixel.cf.y") + cf_side + R("plan.cap.bus")
    plate_top = snap(max(top_mos, cf_top + R("capm.othermet3.s") + 2.0 + s["plate_side"]))
    plate_y1 = snap(plate_top - s["plate_side"])
    # Cc over the mirror (away from the fg devices, so no fg wire runs under its out plate)
    ccy = snap(y_mir_top - cc_side - R("plan.pixel.cc.top"))
    cc = cap_row(cv, ccx, ccy, cc_pat, cc_side, "d", "out", "vss", tag="Cc", comb=False,
                 shield=True)
    # Cs (offset storage, vxg over mid) between the Cf row and the Cc row, under the plate: its
    # met4 top plate (vxg, a regulated node) shields the mid bottom plate from the fg plate
    cs_side = s["cs_unit_side"]
    cs_pat = "A" * int(s["cs_units"])
    cs_w = len(cs_pat) * cs_side + (len(cs_pat) - 1) * gap
    # clear of the fg met4 riser at the left edge (met4.5b: 0.4 um beside wide met4)
    csx = max(snap((cell_w - cs_w) / 2),
              snap(R("plan.pixel.fg.x") + R("met4.pad") / 2 + 0.6 + R("capm.met3.enc")))
    ext = snap(R("capm.met3.s") + 2 * R("via2.w") + R("met3.via2.enc"))
    csy = snap(cf_top + R("capm.othermet3.s") + ext + 0.6)
    cs = cap_row(cv, csx, csy, cs_pat, cs_side, "vxg", "mid", "vss", tag="Cs", comb=False,
                 shield=True)
    if csy + cs_side + R("capm.othermet3.s") + 2.0 > cc["box"][1]:
        raise ValueError("isfet_pixel: Cs row runs into the Cc row")
    # ------------------------------------------------ cap connections (all from met2 below)
    for x, yv in cf["bot"] + cc["bot"]:
        terms["out"].append(stack_down(cv, x, yv, "met3", "out", n=3))
    for x, yv in cs["bot"]:
        terms["mid"].append(stack_down(cv, x, yv, "met3", "mid", n=3))
    for x, yv in cf["dummy"] + cc["dummy"]:
        terms["vss"].append(stack_down(cv, x, yv, "met3", "vss", n=2))
    hw4 = R("met4.pad")
    # fg: the Cf top-plate bus runs left, up the cell edge on met4 (beside the Cc row) and
    # over to a stack just below the ISFET gate (met2 below, via4 + met5 plate above), so
    # the fg wiring on li/met1/met2 stays short and under no out metal
    bus_y2 = cf["top"][0][3]
    xl = R("plan.pixel.fg.x")
    g_mp0 = [b for L, b in terms["fg"] if L == "li"][0]
    fx = snap((g_mp0[0] + g_mp0[2]) / 2)
    fy = snap(boxes["pf"][1] - R("plan.pixel.fg.dy"))
    cv.rect("met4", xl - hw4 / 2, bus_y2 - hw4, cf["top"][0][0] + hw4, bus_y2, "fg")
    cv.rect("met4", xl - hw4 / 2, bus_y2 - hw4, xl + hw4 / 2, fy + hw4 / 2, "fg")
    cv.rect("met4", xl - hw4 / 2, fy - hw4 / 2, fx + hw4 / 2, fy + hw4 / 2, "fg")
    terms["fg"].append(stack_down(cv, fx, fy, "met4", "fg", n=2))
    via(cv, "via4", fx, fy, "fg")
    # d: met4 strap down from the first Cc unit to a stack below the Cc bottom plate
    tc = cc["top"][0]
    dx_ = snap((tc[0] + tc[2]) / 2)
    dy_ = snap(cc["box"][1] - R("capm.othermet3.s") - 0.6)
    cv.rect("met4", dx_ - hw4, dy_ - hw4, dx_ + hw4, tc[1] + 0.5, "d")
    terms["d"].append(stack_down(cv, dx_, dy_, "met4", "d", n=2))

    # vxg: met4 strap up from the middle Cs unit to a stack above the Cs row
    ts = cs["top"][len(cs["top"]) // 2]
    sx_ = snap((ts[0] + ts[2]) / 2)
    sy_ = snap(csy + cs_side + R("capm.othermet3.s") + 0.6)
    cv.rect("met4", sx_ - hw4, ts[3] - 0.5, sx_ + hw4, sy_ + hw4, "vxg")
    terms["vxg"].append(stack_down(cv, sx_, sy_, "met4", "vxg", n=2))

    # ------------------------------------------------ route (li/met1/met2)
    bb = cv.bbox()
    rt = BlockRouter(cv, layers=("li", "met1", "met2"), region=bb, margin=0.3)
    order = ["vss", "vdd", "mid", "tail", "o1", "vx", "vxg", "ibias", "d", "out", "fg", "vref",
             "phi1", "phi1b"]
    for net in order:
        rt.route(net, terms[net])
    drop_close_cuts(cv)
    bridge_pairs(cv)
    close_gaps(cv)
    hvi_cover(cv, list(boxes.values()))

    # ------------------------------------------------ plate and pins
    px1 = snap((cell_w - s["plate_side"]) / 2)
    met5_plate(cv, px1, plate_y1, px1 + s["plate_side"], plate_y1 + s["plate_side"], "fg")
    for p in PINS:
        if p == "fg":
            c = (px1 + s["plate_side"] / 2, plate_y1 + s["plate_side"] / 2)
            cv.port("fg", "met5", (c[0] - 1, c[1] - 1, c[0] + 1, c[1] + 1))
            continue
        layer, box = sorted(terms[p], key=lambda t: ("met1", "met2", "li").index(t[0])
                            if t[0] in ("met1", "met2", "li") else 9)[0]
        cv.port(p, layer, box)
    cv.meta = {"boxes": boxes, "plate": (px1, plate_y1, s["plate_side"])}
    cv.terms = terms          # router terminals by net (isfet_frontend joins the nearest)
    return cv


if __name__ == "__main__":
    import time
    t = time.time()
    cv = build()
    print(cv.bbox(), time.time() - t)
