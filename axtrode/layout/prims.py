"""Primitive generators: contact/via arrays, via stacks, 5 V MOS cores, guard rings, MIM units.

All values come from rules.R; coordinates in um on the 5 nm grid.
"""
from __future__ import annotations

import math

from .canvas import Canvas
from .rules import CUT_ABOVE, GRID, ROUTING, R, snap, snap_up

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"


# ------------------------------------------------------------------ cuts
def cut_array(cv: Canvas, cut: str, x1, y1, x2, y2, w=None, s=None, net=None, encl=0.0):
    """Fill the box (shrunk by encl) with as many w x w cuts at pitch w+s as fit, centred.
    Returns the number of cuts (at least one is required)."""
    w = w or R(f"{cut}.w")
    s = s or R(f"{cut}.s")
    x1, y1, x2, y2 = x1 + encl, y1 + encl, x2 - encl, y2 - encl
    nx = int(math.floor((x2 - x1 + s) / (w + s) + 1e-9))
    ny = int(math.floor((y2 - y1 + s) / (w + s) + 1e-9))
    if nx < 1 or ny < 1:
        raise ValueError(f"{cv.name}: no room for a {cut} in {(x1, y1, x2, y2)}")
    ox = snap((x1 + x2) / 2 - (nx * w + (nx - 1) * s) / 2)
    oy = snap((y1 + y2) / 2 - (ny * w + (ny - 1) * s) / 2)
    for i in range(nx):
        for j in range(ny):
            cx, cy = ox + i * (w + s), oy + j * (w + s)
            cv.rect(cut, cx, cy, cx + w, cy + w, net)
    return nx * ny


_CUT_RULES = {  # cut: (lower layer, lower enclosure, upper layer, upper enclosure)
    "mcon": ("li", "li.mcon.enc", "met1", "met1.mcon.enc"),
    "via": ("met1", "met1.via.enc", "met2", "met2.via.enc"),
    "via2": ("met2", "met2.via2.enc", "met3", "met3.via2.enc"),
    "via3": ("met3", "met3.via3.enc", "met4", "met4.via3.enc"),
    "via4": ("met4", "met4.via4.enc", "met5", "met5.via4.enc"),
}


def via(cv: Canvas, cut: str, cx, cy, net=None, nx=1, ny=1):
    """An nx x ny array of `cut` centred at (cx, cy) with both metals enclosing it."""
    lo, elo, hi, ehi = _CUT_RULES[cut]
    w, s = R(f"{cut}.w"), R(f"{cut}.s")
    ax, ay = nx * w + (nx - 1) * s, ny * w + (ny - 1) * s
    x1, y1 = snap(cx - ax / 2), snap(cy - ay / 2)
    for i in range(nx):
        for j in range(ny):
            cv.rect(cut, x1 + i * (w + s), y1 + j * (w + s), x1 + i * (w + s) + w, y1 + j * (w + s) + w, net)
    boxes = {}
    for layer, e in ((lo, R(elo)), (hi, R(ehi))):
        e = max(e, (R(f"{layer}.w") - min(ax, ay)) / 2)
        boxes[layer] = cv.rect(layer, snap_up(x1 - e) if False else snap(x1 - e), snap(y1 - e),
                               snap(x1 + ax + e), snap(y1 + ay + e), net)
    return boxes


def via_stack(cv: Canvas, lo: str, hi: str, cx, cy, net=None):
    """Stack of single cuts from routing layer lo up to hi at (cx, cy)."""
    i0, i1 = ROUTING.index(lo), ROUTING.index(hi)
    out = {}
    for k in range(i0, i1):
        out.update(via(cv, CUT_ABOVE[ROUTING[k]], cx, cy, net))
    return out


# ------------------------------------------------------------------ MOS
class MosCore:
    """Geometry of a 5 V MOS finger row (no ring). Diffusion lower-left at (0, 0).

    Columns c = 0..F, gates g = 0..F-1 between columns g and g+1. Real fingers are the
    nf*m gates after `dummies`; dummy gates (and the columns outside the real ones) are tied
    to the bulk net by li stubs running down to `ybot` where the ring's li is drawn.
    """

    def __init__(self, kind, w, l, nf=1, m=1, dummies=0):
        if kind not in ("n", "p"):
            raise ValueError("kind is 'n' or 'p'")
        if l < R("gate.l.min"):
            raise ValueError(f"L={l} below the 5 V minimum {R('gate.l.min')}")
        wf = snap(w / nf)
        if abs(wf * nf - w) > 1e-6:
            raise ValueError(f"W={w} does not divide into {nf} fingers on the 5 nm grid")
        if wf < R("diff.w") or wf < R("licon.w") + 2 * R("licon.diff.enc"):
            raise ValueError(f"finger width {wf} below minimum")
        self.kind, self.w, self.l, self.nf, self.m, self.dum = kind, w, l, nf, m, dummies
        self.wf = wf
        self.nreal = nf * m          # m=0: a dummy-only unit (all fingers tied to bulk)
        if self.nreal == 0:
            dummies = max(dummies, 1)
            self.dum = dummies
        self.F = self.nreal + 2 * dummies
        self.sd = snap(R("licon.w") + 2 * R("licon.gate.s"))
        self.end = snap(max(R("diff.ext"), R("licon.gate.s") + R("licon.w") + R("licon.diff.enc")))
        # column x extents
        self.cols = []
        x = 0.0
        for c in range(self.F + 1):
            wcol = self.end if c in (0, self.F) else self.sd
            self.cols.append((snap(x), snap(x + wcol)))
            x += wcol + l
        self.gates = [(self.cols[g][1], self.cols[g + 1][0]) for g in range(self.F)]
        self.xmax = self.cols[-1][1]
        # vertical plan above the diffusion
        self.bar_gap = snap(max(R("poly.diff.s"), R("polycon.diff.s") - R("licon.poly.enc"),
                                R("li.s") - R("li.licon.enc") + R("licon.diff.enc") - R("li.licon.enc"),
                                R("plan.bar.gap")))
        self.bar_y1 = snap(wf + self.bar_gap)
        self.bar_y2 = snap(self.bar_y1 + 2 * R("licon.poly.enc") + R("licon.w"))
        self.strap_h = R("plan.strap.h")
        self.dstrap_y1 = snap(self.bar_y2 + R("plan.strap.gap"))
        self.dstrap_y2 = snap(self.dstrap_y1 + self.strap_h)
        # below: dummy gate pads, then the source strap
        self.pad_y2 = snap(min(-self.bar_gap, R("licon.diff.enc") - R("li.licon.enc") - R("li.s")))
        self.pad_y1 = snap(self.pad_y2 - (2 * R("licon.poly.enc") + R("licon.w")))
        self.sstrap_y2 = snap(self.pad_y1 - R("plan.pad.strap.gap"))
        self.sstrap_y1 = snap(self.sstrap_y2 - self.strap_h)
        self.ytop = self.dstrap_y2
        self.ybot = self.sstrap_y1

    def col_net(self, c):
        k = c - self.dum
        if self.nreal == 0 or k < 0 or k > self.nreal:
            return "B"
        return "S" if k % 2 == 0 else "D"

    def gate_real(self, g):
        return self.dum <= g < self.dum + self.nreal

    def draw(self, cv: Canvas, ring_y=None):
        """Draw into cv at the origin; ring_y is the y of the ring's li centre below (for
        the bulk stubs)."""
        k, wf, l = self.kind, self.wf, self.l
        cv.rect("diff", 0, 0, self.xmax, wf)
        e = R("impl.enc")
        cv.rect("nsdm" if k == "n" else "psdm", -e, -e, self.xmax + e, wf + e)
        lw, le = R("licon.w"), R("li.licon.enc")
        me = R("met1.mcon.enc")
        for c, (x1, x2) in enumerate(self.cols):
            net = self.col_net(c)
            cx = (x1 + x2) / 2
            # licons down the column
            cut_array(cv, "licon", cx - lw / 2, R("licon.diff.enc"), cx + lw / 2,
                      wf - R("licon.diff.enc"))
            ly1, ly2 = R("licon.diff.enc") - le, wf - R("licon.diff.enc") + le
            if net == "B":
                cv.rect("li", cx - lw / 2 - le, ring_y, cx + lw / 2 + le, ly2, "B")
                continue
            cv.rect("li", cx - lw / 2 - le, ly1, cx + lw / 2 + le, ly2, net)
            # mcons and a met1 column to its strap
            mw = R("mcon.w")
            cut_array(cv, "mcon", cx - mw / 2, ly1 + me, cx + mw / 2, ly2 - me, net=net)
            if net == "D":
                cv.rect("met1", cx - mw / 2 - me, ly1, cx + mw / 2 + me, self.dstrap_y2, "D")
            else:
                cv.rect("met1", cx - mw / 2 - me, self.sstrap_y1, cx + mw / 2 + me, ly2, "S")
        # gates
        ec = R("poly.endcap")
        real = [g for g in range(self.F) if self.gate_real(g)]
        for g, (x1, x2) in enumerate(self.gates):
            if self.gate_real(g):
                cv.rect("poly", x1, -ec, x2, self.bar_y1)
            else:
                cv.rect("poly", x1, self.pad_y1, x2, wf + ec)
                cx = (x1 + x2) / 2
                cy = (self.pad_y1 + self.pad_y2) / 2
                cv.rect("licon", cx - lw / 2, cy - lw / 2, cx + lw / 2, cy + lw / 2)
                cv.rect("npc", min(x1, cx - lw / 2 - R("npc.enc")), self.pad_y1 - R("plan.npc.ext"),
                        max(x2, cx + lw / 2 + R("npc.enc")), self.pad_y2 + R("plan.npc.ext"))
                cv.rect("li", cx - lw / 2 - le, ring_y, cx + lw / 2 + le, cy + lw / 2 + le, "B")
        # li block joining the bulk columns and dummy pads of each end (same net, no li.3 slivers)
        for side in (range(0, self.dum), range(self.dum + self.nreal, self.F)):
            side = list(side)
            if not side:
                continue
            xs = [v for g in side for v in self.gates[g]] + [v for c in range(side[0], side[-1] + 2)
                                                            if self.col_net(c) == "B" for v in self.cols[c]]
            cv.rect("li", min(xs) - le, ring_y, max(xs) + le, self.pad_y2, "B")
        model = NFET if k == "n" else PFET
        if not real:
            for g in range(self.F):
                cv.device(f"DUM{g}", model, ["B", "B", "B", "B"], {"w": wf, "l": l}, group="dummy")
            return {}
        # gate bar over the real gates
        gx1, gx2 = self.gates[real[0]][0], self.gates[real[-1]][1]
        cv.rect("poly", gx1, self.bar_y1, gx2, self.bar_y2)
        cy = (self.bar_y1 + self.bar_y2) / 2
        for g in real:
            cx = sum(self.gates[g]) / 2
            cv.rect("licon", cx - lw / 2, cy - lw / 2, cx + lw / 2, cy + lw / 2)
        n = R("npc.enc")
        cv.rect("npc", gx1, cy - lw / 2 - n, gx2, cy + lw / 2 + n)
        cv.rect("li", gx1, cy - lw / 2, gx2, cy + lw / 2 + le, "G")
        # straps (met1) over the real columns of each net
        dcols = [sum(self.cols[c]) / 2 for c in range(self.F + 1) if self.col_net(c) == "D"]
        scols = [sum(self.cols[c]) / 2 for c in range(self.F + 1) if self.col_net(c) == "S"]
        h = R("mcon.w") / 2 + me
        cv.rect("met1", min(dcols) - h, self.dstrap_y1, max(dcols) + h, self.dstrap_y2, "D")
        cv.rect("met1", min(scols) - h, self.sstrap_y1, max(scols) + h, self.sstrap_y2, "S")
        ports = {
            "G": ("li", (gx1, cy - lw / 2, gx2, cy + lw / 2 + le)),
            "D": ("met1", (min(dcols) - h, self.dstrap_y1, max(dcols) + h, self.dstrap_y2)),
            "S": ("met1", (min(scols) - h, self.sstrap_y1, max(scols) + h, self.sstrap_y2)),
        }
        # schematic: one instance per finger (Magic extracts each finger as a device)
        for g in range(self.F):
            a, b = self.col_net(g), self.col_net(g + 1)
            if self.gate_real(g):
                cv.device(f"M{g}", model, [a if a == "D" else b, "G", b if a == "D" else a, "B"],
                          {"w": wf, "l": l}, group="real")
            else:
                cv.device(f"DUM{g}", model, [a if a != "B" else b, "B", "B", "B"],
                          {"w": wf, "l": l}, group="dummy")
        return ports


def guard_ring(cv: Canvas, x1, y1, x2, y2, kind, net="B", width=None):
    """Tap ring whose INNER edge is the box (x1,y1,x2,y2): p+ (kind 'p', substrate) or n+
    (kind 'n', nwell). Licons, li, mcons and a met1 strap all round. Returns the ring's
    outer box and its li centre offset."""
    tw = width or snap(R("licon.w") + 2 * R("licon.tap.enc"))
    X1, Y1, X2, Y2 = x1 - tw, y1 - tw, x2 + tw, y2 + tw
    sides = [(X1, Y1, X2, y1), (X1, y2, X2, Y2), (X1, y1, x1, y2), (x2, y1, X2, y2)]
    for s in sides:
        cv.rect("tap", *s)
    e = R("impl.enc")
    imp = "psdm" if kind == "p" else "nsdm"
    for (a, b, c, d) in [(X1 - e, Y1 - e, X2 + e, y1 + e), (X1 - e, y2 - e, X2 + e, Y2 + e),
                         (X1 - e, y1 + e, x1 + e, y2 - e), (x2 - e, y1 + e, X2 + e, y2 - e)]:
        cv.rect(imp, a, b, c, d)
    lw, le, me = R("licon.w"), R("li.licon.enc"), R("met1.mcon.enc")
    mw = R("mcon.w")
    # li and met1 centred on the tap
    li_h = lw / 2 + le
    m1_h = mw / 2 + me
    cxl, cxr, cyb, cyt = (X1 + x1) / 2, (x2 + X2) / 2, (Y1 + y1) / 2, (y2 + Y2) / 2
    for layer, hh in (("li", li_h), ("met1", m1_h)):
        cv.rect(layer, X1 + tw / 2 - hh, cyb - hh, X2 - tw / 2 + hh, cyb + hh, net)
        cv.rect(layer, X1 + tw / 2 - hh, cyt - hh, X2 - tw / 2 + hh, cyt + hh, net)
        cv.rect(layer, cxl - hh, cyb - hh, cxl + hh, cyt + hh, net)
        cv.rect(layer, cxr - hh, cyb - hh, cxr + hh, cyt + hh, net)
    # cuts along each side, corners kept for the horizontal sides
    cut_array(cv, "licon", X1 + tw / 2 - lw / 2, cyb - lw / 2, X2 - tw / 2 + lw / 2, cyb + lw / 2)
    cut_array(cv, "licon", X1 + tw / 2 - lw / 2, cyt - lw / 2, X2 - tw / 2 + lw / 2, cyt + lw / 2)
    cut_array(cv, "mcon", X1 + tw / 2 - mw / 2, cyb - mw / 2, X2 - tw / 2 + mw / 2, cyb + mw / 2, net=net)
    cut_array(cv, "mcon", X1 + tw / 2 - mw / 2, cyt - mw / 2, X2 - tw / 2 + mw / 2, cyt + mw / 2, net=net)
    gap = R("plan.ring.cut.gap")
    for cx in (cxl, cxr):
        cut_array(cv, "licon", cx - lw / 2, cyb + lw / 2 + gap, cx + lw / 2, cyt - lw / 2 - gap)
        cut_array(cv, "mcon", cx - mw / 2, cyb + mw / 2 + gap, cx + mw / 2, cyt - mw / 2 - gap, net=net)
    return (X1, Y1, X2, Y2), cyb


def ring_around_mos(cv: Canvas, cores_box, kind, net="B"):
    """Ring sized to content: gap from diffusion and metal obeys diff-to-tap and metal rules."""
    x1, y1, x2, y2 = cores_box
    g = snap(max(R("diff.tap.s"), R("plan.ring.gap.x")))
    kind_ring = "p" if kind == "n" else "n"
    gy = R("plan.ring.gap.y")
    outer, cyb = guard_ring(cv, x1 - g, y1 - gy, x2 + g, y2 + gy, kind_ring, net)
    return outer, cyb


def wells(cv: Canvas, kind, outer):
    X1, Y1, X2, Y2 = outer
    if kind == "p":
        e = R("nwell.enc.mv")
        cv.rect("nwell", X1 - e, Y1 - e, X2 + e, Y2 + e)
        cv.rect("hvi", X1 - e, Y1 - e, X2 + e, Y2 + e)
    else:
        e = R("hvi.enc")
        cv.rect("hvi", X1 - e, Y1 - e, X2 + e, Y2 + e)


def mos(name, kind, w, l, nf=1, m=1, dummies=0) -> Canvas:
    """A complete 5 V MOS primitive: finger row + guard ring (+ nwell/HVI). Ports D G S B."""
    cv = Canvas(name)
    core = MosCore(kind, w, l, nf, m, dummies)
    ring_gap = R("plan.ring.gap.y")
    cyb_ring = core.ybot - ring_gap - snap(R("licon.w") + 2 * R("licon.tap.enc")) / 2
    ports = core.draw(cv, ring_y=cyb_ring)
    outer, cyb = ring_around_mos(cv, (0, core.ybot, core.xmax, core.ytop), kind)
    assert abs(cyb - cyb_ring) < 1e-6, (cyb, cyb_ring)
    wells(cv, kind, outer)
    for p, (layer, box) in ports.items():
        cv.port(p, layer, box)
    X1, Y1, X2, Y2 = outer
    tw = snap(R("licon.w") + 2 * R("licon.tap.enc"))
    h = R("mcon.w") / 2 + R("met1.mcon.enc")
    cv.port("B", "met1", (X1 + tw / 2 - h, cyb - h, X2 - tw / 2 + h, cyb + h))
    return cv


def met5_plate(cv: Canvas, x1, y1, x2, y2, net, via_at=None):
    """The met5 sense plate: a met5 rectangle, landed by via4 on a met4 pad at via_at
    (centre, um). Width and area are checked against met5.w / met5.area."""
    if min(x2 - x1, y2 - y1) < R("met5.w") or (x2 - x1) * (y2 - y1) < R("met5.area"):
        raise ValueError("met5 plate below met5 width/area rules")
    r = cv.rect("met5", x1, y1, x2, y2, net)
    if via_at is not None:
        via(cv, "via4", via_at[0], via_at[1], net)
    return r


def via_stack_pads(cv: Canvas, lo, hi, cx, cy, net):
    """via_stack plus metal landing pads wide enough for every layer's area rule."""
    out = via_stack(cv, lo, hi, cx, cy, net)
    for layer in ROUTING[ROUTING.index(lo) + 1:ROUTING.index(hi)]:
        a = RULES_AREA.get(layer)
        if a:
            h = snap_up(math.sqrt(a) / 2 + GRID)
            cv.rect(layer, cx - h, cy - h, cx + h, cy + h, net)
    return out


RULES_AREA = {"met1": R("met1.area"), "met2": R("met2.area"), "met3": R("met3.area"),
              "met4": R("met4.area")}
