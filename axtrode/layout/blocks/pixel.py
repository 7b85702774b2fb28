"""isfet_pixel: the floating-gate ISFET pixel, laid out with the kit (docs/layout_blocks.md).

Sizes come from spec/sizing.yaml (section pixel) through axtrode.netlist.sizes(); nets and
devices follow netlist/isfet_pixel.spice.in. Floorplan (x right, y up, um):
  bottom   nfet current mirror (MNB/MN0/MNT/MNR, one-finger units interleaved, four to a row)
           in two stacked p+ rings; Cf row (D A A A A D, fg over out) on met3/met4 above its
           lower edge, outside the met5 plate, so no out metal faces the plate there; the Cc
           row (D A A D, d over out) above it, over the mirror (no fg device under its out plate)
  middle   the guard buffer's pfet loads (MGLa*/MGLb*, three in series a side) in one n+ ring,
           then its nfet pair MG5/MG6 (ABBA, a short dummy at each row end) in a p+ ring; the
           two Cs rows (vxg over mid) above the Cc row, over the guard
  top      OTA input pair M1/M2 (cross-coupled AB/BA, dummy at each row end) with MQ, the vdd
           pfets (ISFET MP0, loads M3/M4, switches MS2/MS3) in one n+ ring, MS1 and MS4 in their
           own nwell on `mid`; fg comes up a met4 riser at the left edge to a stack below the
           OTA, and the met5 sense plate (fg) over everything, landed there by via4
MOS routing is li/met1/met2 by the kit router; met3/met4 only in the cap rows and stacks.
The clocks phi1/phi1b have their pins on li at the right edge above MS1's well (issue 30), so a
parent joins them from outside the pixel.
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
    boxes = {}
    cell_w = R("plan.pixel.w")
    ypad, chan = R("plan.pixel.ypad"), R("plan.pixel.chan")
    ggap = R("plan.pixel.group.gap")

    # ------------------------------------------------ nfet mirror: 1-finger units, interleaved
    mw, ml = s["mirror_w"], s["mirror_l"]
    devs = {"MNB": ("ibias", s["bias_m"]), "MN0": ("d", s["load_m"]),
            "MNR": ("gt", s["guard_tail_m"]), "MNT": ("tail", s["tail_m"]), "MNA": ("ta", s["amp_tail_m"])}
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
    mirror = [Group(f"mir{i}", "n", rows[2 * i:2 * i + 2], "vss", width=width, ypad=ypad, chan=chan)
              for i in range(nrows // 2)]
    x0 = snap((cell_w - mirror[0].w) / 2)
    y = R("plan.pixel.edge")
    for g in mirror:
        boxes[g.name] = g.place(cv, x0, y, terms)
        y = snap(y + g.h - TW)                       # stacked rings share a tap side
    y = snap(y + TW + ggap)

    # ------------------------------------------------ guard buffer: pfet loads, then the nfet pair
    k = int(s["guard_load_series"])
    ldu = MosCore("p", s["guard_load_w"], s["guard_load_l"], nf=1)
    chain = {}
    for side, drain in (("a", "o2"), ("b", "vx")):
        nodes = ["vdd"] + [f"l{side}{j + 1}" for j in range(k - 1)] + [drain]
        chain[side] = [(f"MGL{side}{j + 1}", ldu, {"D": nodes[j + 1], "G": "o2", "S": nodes[j]}) for j in range(k)]
    seq = [u for pair in zip(chain["a"], chain["b"]) for u in pair]      # a1 b1 a2 b2 a3 b3
    half = -(-len(seq) // 2)
    gl = Group("gload", "p", [seq[:half], seq[half:][::-1]], "vdd", ypad=ypad, chan=chan)
    # left of centre: its n-well stays inside the plate edge (57 um), where the column strip starts
    boxes["gload"] = gl.place(cv, snap((cell_w - gl.w) / 2 - 0.6), y, terms)
    # the Cs multiplier's pfets (issue 36) in their own n-well ring stacked on the loads' (both on
    # vdd: the two rings share their tap side), as wide as it so the shared side lines up
    ma5 = MosCore("p", s["amp_ma5_w"], s["amp_ma5_l"], nf=1)
    n5 = int(s["amp_ma5_series"])
    y5 = ["vdd"] + [f"y{j + 1}" for j in range(n5 - 1)] + ["y"]
    arow = [("MA3", MosCore("p", s["amp_ma3_w"], s["amp_ma3_l"], nf=1), {"D": "a", "G": "a", "S": "vdd"}),
            ("MA4", MosCore("p", s["amp_ma4_w"], s["amp_ma4_l"], nf=1), {"D": "y", "G": "a", "S": "vdd"})]
    arow += [(f"MA5{j + 1}", ma5, {"D": y5[j + 1], "G": "y", "S": y5[j]}) for j in range(n5)]
    gl_total = gl.ring_in[2] + gl.ring_in[0]
    al = Group("aload", "p", [arow], "vdd", ypad=ypad, chan=chan, width=gl_total)
    boxes["aload"] = al.place(cv, boxes["gload"][0], snap(boxes["gload"][3] - TW), terms)
    y = snap(boxes["aload"][3] + ggap)
    gw = s["guard_w"] / int(s["guard_units"])
    gu = MosCore("n", gw, s["guard_l"], nf=1)
    gu6 = MosCore("n", s["guard_w6"] / int(s["guard_units"]), s["guard_l"], nf=1)   # MG6 skewed (sizing)
    gdu = dummy_core("n", gw, R("plan.pair.dummy.l"))
    G5 = {"D": "o2", "G": "fg", "S": "gt"}
    G6 = {"D": "vx", "G": "vxg", "S": "gt"}
    gp = Group("gpair", "n", [[("DMg0", gdu, {}), ("MG5a", gu, G5), ("MG6a", gu6, G6),
                                ("MG6b", gu6, G6), ("MG5b", gu, G5), ("DMg1", gdu, {})]],
               "vss", ypad=ypad, chan=chan)
    boxes["gpair"] = gp.place(cv, snap((cell_w - gp.w) / 2), y, terms)
    y_guard_top = boxes["gpair"][3]

    # ------------------------------------------------ OTA pair M1/M2, cross-coupled, and MQ
    iw, il = s["ota_in_w"], s["ota_in_l"]
    ua = MosCore("n", iw / 2, il, 1)
    A = {"D": "o1", "G": "d", "S": "tail"}
    B = {"D": "out", "G": "vref", "S": "tail"}
    # one-finger dummies (gate, source, drain on the bulk) at both row ends, so each input
    # finger sees the same neighbour on both sides (issue 8: dummies on the pair)
    du = dummy_core("n", iw / 2, il)
    mq = MosCore("n", s["qcomp_w"], s["qcomp_l"], nf=1)
    # the Cs multiplier's pair MA1 (gate mid) / MA2 (gate vxg) is the OTA input's half unit: each
    # sits at a row's left end, where a dummy stood, so every input finger keeps a same-size
    # neighbour on both sides (issue 36)
    ota = Group("ota", "n", [[("MA1", ua, {"D": "a", "G": "mid", "S": "ta"}), ("M1a", ua, A), ("M2a", ua, B),
                              ("DMo1", du, {}), ("MQ", mq, {"D": "phi1", "G": "vxg", "S": "phi1"})],
                             [("MA2", ua, {"D": "y", "G": "vxg", "S": "ta"}), ("M2b", ua, B), ("M1b", ua, A),
                              ("DMo3", du, {})]],
                "vss", ypad=ypad, chan=chan)
    # ------------------------------------------------ vdd pfets in one nwell
    isf = MosCore("p", s["isfet_w"], s["isfet_l"], nf=2)
    ld = MosCore("p", s["ota_ld_w"], s["ota_ld_l"], nf=1)
    sw = MosCore("p", s["sw_w"], s["sw_l"], nf=1)
    pf = Group("pf", "p", [[("MP0", isf, {"D": "d", "G": "fg", "S": "vdd"}),
                            ("MS2", sw, {"D": "mid", "G": "phi1b", "S": "out"}),
                            ("MS3", sw, {"D": "mid", "G": "phi1", "S": "vx"})],
                           [("M3", ld, {"D": "o1", "G": "o1", "S": "vdd"}),
                            ("M4", ld, {"D": "out", "G": "o1", "S": "vdd"})]], "vdd",
               ypad=ypad, chan=chan)
    # MS1 and MS4 (the guard's unity-gain switch, storage side vxg) share the n-well on `mid`
    sw4 = MosCore("p", s["sw_w"], s["ms4_l"], nf=1)
    ms1 = Group("ms1", "p", [[("MS1", sw, {"D": "fg", "G": "phi1b", "S": "mid"})],
                             [("MS4", sw4, {"D": "vxg", "G": "phi1b", "S": "vx"})]], "mid")
    # room below the top band for the fg landing stack (left riser) beside the guard's ring
    yg = snap(y_guard_top + R("plan.pixel.fg.dy") * 2 + R("plan.stack.pad"))
    nw_s = R("nwell.s.mv") + 2 * R("nwell.enc.mv") + 0.1
    xa = 0.8
    boxes["ota"] = ota.place(cv, xa, yg, terms)
    xb = snap(boxes["ota"][2] + 1.5)
    boxes["pf"] = pf.place(cv, xb, yg, terms)
    xc = snap(boxes["pf"][2] + nw_s)
    boxes["ms1"] = ms1.place(cv, xc, yg, terms)
    top_mos = max(b[3] for b in boxes.values())

    # ------------------------------------------------ caps
    cf_side, cc_side, cs_side = s["cf_unit_side"], s["cc_unit_side"], s["cs_unit_side"]
    cf_pat = "D" + "A" * int(s["cf_units"]) + "D"
    # Cc sets only the sense-phase margin, no ratio: its units need no dummies (and three units with
    # dummies would not fit between the fg riser at the left edge and the cell edge)
    cc_pat = "A" * int(s["cc_units"])
    gap = R("plan.cap.gap")
    ext = snap(R("capm.met3.s") + 2 * R("via2.w") + R("met3.via2.enc"))
    o3 = R("capm.othermet3.s")
    hw4 = R("met4.pad")
    cf_w = len(cf_pat) * cf_side + (len(cf_pat) - 1) * gap
    cfx = snap((cell_w - cf_w) / 2)
    cf = cap_row(cv, cfx, R("plan.pixel.cf.y"), cf_pat, cf_side, "fg", "out", "vss", tag="Cf")
    cf_top = R("plan.pixel.cf.y") + cf_side + R("plan.cap.bus")
    plate_top = snap(max(top_mos, cf_top + o3 + 2.0 + s["plate_side"]))
    plate_y1 = snap(plate_top - s["plate_side"])
    # Cc over the mirror (away from the fg devices, so no fg wire runs under its out plate)
    cc_w = len(cc_pat) * cc_side + (len(cc_pat) - 1) * gap
    ccx = snap((cell_w - cc_w) / 2)
    ccy = snap(cf_top + o3 + ext + 0.6)
    cc = cap_row(cv, ccx, ccy, cc_pat, cc_side, "d", "out", "vss", tag="Cc", comb=False, shield=True)
    # d: met4 strap up from the first Cc unit to a stack above the Cc row
    tc = cc["top"][0]
    dx_ = snap((tc[0] + tc[2]) / 2)
    dy_ = snap(ccy + cc_side + o3 + 0.6)
    cv.rect("met4", dx_ - hw4, tc[3] - 0.5, dx_ + hw4, dy_ + hw4, "d")
    terms["d"].append(stack_down(cv, dx_, dy_, "met4", "d", n=2))
    # Cs (offset storage, vxg over mid): two rows over the guard, under the plate; each row's
    # met4 top plate (vxg, a regulated node) shields its mid bottom plate from the fg plate.
    # Clear of the fg riser and its landing stack at the left edge (capm to their met3)
    xl = R("plan.pixel.fg.x")
    per_cs = -(-int(s["cs_units"]) // 2)
    cs_pats = ["A" * per_cs, "A" * (int(s["cs_units"]) - per_cs)]
    # the upper row's bottom plate is the multiplier's output y (sizing: cs_y_units, issue 36)
    if int(s["cs_y_units"]) != len(cs_pats[1]):
        raise ValueError(f"isfet_pixel: the multiplied Cs units ({s['cs_y_units']}) must be the upper row ({len(cs_pats[1])})")
    cs_bot = ["mid", "y"]
    cs_w = per_cs * cs_side + (per_cs - 1) * gap
    csx = max(snap((cell_w - cs_w) / 2), snap(xl + R("met4.pad") / 2 + o3 + R("capm.met3.enc")))
    csy = snap(dy_ + R("plan.stack.pad") / 2 + o3 + ext)
    cs_rows = []
    for i, pat in enumerate(cs_pats):
        r = cap_row(cv, csx, csy, pat, cs_side, "vxg", cs_bot[i], "vss", tag=f"Cs{i}", comb=False, shield=True)
        cs_rows.append(r)
        for x, yv in r["bot"]:
            terms[cs_bot[i]].append(stack_down(cv, x, yv, "met3", cs_bot[i], n=3))
        csy = snap(csy + cs_side + R("capm.met3.enc") + o3 + ext)
    cs_top = cs_rows[-1]["box"][3]
    if cs_top + o3 > plate_top:
        raise ValueError("isfet_pixel: the Cs rows run past the plate")
    # the two rows' top plates joined on met4 beside their bottom-plate contacts (left end)
    t0, t1 = cs_rows[0]["top"][0], cs_rows[1]["top"][0]
    cv.rect("met4", t0[0], t0[3] - 0.5, t0[0] + 2 * hw4, t1[1] + 0.5, "vxg")
    # vxg: met4 strap up from the middle unit of the upper row to a stack above it
    ts = cs_rows[-1]["top"][len(cs_rows[-1]["top"]) // 2]
    sx_ = snap((ts[0] + ts[2]) / 2)
    sy_ = snap(cs_top + o3 + 0.6)
    cv.rect("met4", sx_ - hw4, ts[3] - 0.5, sx_ + hw4, sy_ + hw4, "vxg")
    terms["vxg"].append(stack_down(cv, sx_, sy_, "met4", "vxg", n=2))
    # ------------------------------------------------ cap connections (all from met2 below)
    for x, yv in cf["bot"] + cc["bot"]:
        terms["out"].append(stack_down(cv, x, yv, "met3", "out", n=3))
    for x, yv in cf["dummy"] + cc["dummy"]:
        terms["vss"].append(stack_down(cv, x, yv, "met3", "vss", n=2))
    # fg: the Cf top-plate bus runs left and up the cell edge on met4 to a stack in the gap
    # below the top band (met2 below, via4 + met5 plate above), so the fg wiring on
    # li/met1/met2 stays short and under no out metal
    bus_y2 = cf["top"][0][3]
    fy = snap(yg - R("plan.pixel.fg.dy") - R("plan.stack.pad") / 2)
    cv.rect("met4", xl - hw4 / 2, bus_y2 - hw4, cf["top"][0][0] + hw4, bus_y2, "fg")
    cv.rect("met4", xl - hw4 / 2, bus_y2 - hw4, xl + hw4 / 2, fy + hw4 / 2, "fg")
    terms["fg"].append(stack_down(cv, xl, fy, "met4", "fg", n=2))
    via(cv, "via4", xl, fy, "fg")

    # ------------------------------------------------ the clock pins (issue 30)
    # li pins at the cell's right edge above MS1's n-well, reaching past it: a parent
    # (the column) joins the clocks there from outside, under a shield, so that its clock wiring
    # adds nothing next to the pixel's nets; the pixel's own router brings the clocks to them
    wl = R("li.w") * 2
    xw = boxes["ms1"][2]                        # MS1's well box (its n-well enclosure included)
    yw = boxes["ms1"][3]
    clk_pin = {}
    for i, net in enumerate(("phi1b", "phi1")):
        yc = snap(yw + R("plan.pixel.clk.dy") * (i + 1))
        box = (snap(xw - R("plan.pixel.clk.len")), snap(yc - wl / 2), snap(xw + R("plan.pixel.clk.out")),
               snap(yc + wl / 2))
        cv.rect("li", *box, net)
        terms[net].append(("li", box))
        clk_pin[net] = box

    # ------------------------------------------------ route (li/met1/met2)
    bb = cv.bbox()
    rt = BlockRouter(cv, layers=("li", "met1", "met2"), region=bb, margin=0.3)
    # the clocks keep away from the guard's storage node (the charge they couple onto vxg at the
    # phi1 edge lands on mid for the whole hold) and from the floating gate; both are routed first
    rt.quiet = {"phi1": {"vxg", "fg"}, "phi1b": {"vxg", "fg"}}
    order = ["vss", "vdd", "mid", "tail", "gt", "ta", "a", "y", "y1", "o1", "o2", "la1", "la2", "lb1", "lb2", "vx", "vxg",
             "ibias", "d", "out", "fg", "vref", "phi1", "phi1b"]
    for net in order:
        if terms.get(net):
            rt.route(net, terms[net])
    drop_close_cuts(cv)
    bridge_pairs(cv)
    close_gaps(cv)
    hvi_cover(cv, list(boxes.values()))

    # ------------------------------------------------ plate and pins
    px1 = snap((cell_w - s["plate_side"]) / 2)
    if xl - hw4 / 2 < px1 or fy < plate_y1:
        raise ValueError("isfet_pixel: the fg landing stack is not under the plate")
    met5_plate(cv, px1, plate_y1, px1 + s["plate_side"], plate_y1 + s["plate_side"], "fg")
    for p in PINS:
        if p in clk_pin:
            cv.port(p, "li", clk_pin[p])
            continue
        if p == "fg":
            c = (px1 + s["plate_side"] / 2, plate_y1 + s["plate_side"] / 2)
            cv.port("fg", "met5", (c[0] - 1, c[1] - 1, c[0] + 1, c[1] + 1))
            continue
        layer, box = sorted(terms[p], key=lambda t: ("met1", "met2", "li").index(t[0])
                            if t[0] in ("met1", "met2", "li") else 9)[0]
        cv.port(p, layer, box)
    cv.meta = {"boxes": boxes, "plate": (px1, plate_y1, s["plate_side"]), "clock_pins": clk_pin}
    cv.terms = terms          # router terminals by net (isfet_frontend joins the nearest)
    return cv


if __name__ == "__main__":
    import time
    t = time.time()
    cv = build()
    print(cv.bbox(), time.time() - t)
