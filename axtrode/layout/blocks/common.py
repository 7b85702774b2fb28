"""Shared pieces of the block generators: MOS groups (rows of kit MosCores inside one guard
ring), MIM unit rows with dummies, via stacks, and the LVS-side schematic writer.

Everything is drawn with the kit primitives (axtrode.layout.prims / route); rule values come
from the one table (axtrode.layout.rules.R).
"""
from __future__ import annotations

import math
import re
from collections import defaultdict
from pathlib import Path

import numpy as np

from ..canvas import Canvas
from ..prims import MIM, MosCore, cut_array, guard_ring, via, via_stack, wells
from ..route import RouteError, Router
from ..rules import GRID, R, snap, snap_up

TW = snap(R("licon.w") + 2 * R("licon.tap.enc"))        # tap ring width


def unit_gap():
    return snap(max(R("diff.s"), 2 * R("impl.enc") + R("impl.w"), R("plan.unit.gap")))


def dummy_core(kind, w, l) -> MosCore:
    """A one-finger dummy (gate, both columns and bulk on the bulk net) of a (w, l) unit: the
    kit's m=0 unit is two fingers wide; this fills a single unit slot of a row."""
    core = MosCore(kind, w, l, nf=1)
    core.nreal = 0
    return core


class Group:
    """MOS cores in one or two rows inside one guard ring (row 2 mirrored in y, so the bulk
    stubs of each row run to the nearest ring side). rows: [[(name, core, {D,G,S: net}), ...], ...].
    Draws into a fresh Canvas at the origin; place it with Group.place(cv, dx, dy)."""

    def __init__(self, name, kind, rows, bulk, chan=None, xpad=0.0, ypad=0.0, width=None,
                 mid_tap=None):
        self.name, self.kind, self.bulk = name, kind, bulk
        cv = self.cv = Canvas(name)
        gap = unit_gap()
        chan = R("plan.row.chan") if chan is None else chan
        ybots = [min(c.ybot for _, c, _ in r) for r in rows]   # lowest strap of each row
        ybot = ybots[0]
        tops = [max(c.ytop for _, c, _ in r) for r in rows]
        widths = [sum(c.xmax for _, c, _ in r) + gap * (len(r) - 1) for r in rows]
        total = max(widths) if width is None else width
        gx = R("plan.ring.gap.x") + R("plan.route.margin") / 3 + xpad
        gy = R("plan.ring.gap.y") + R("plan.route.margin") + ypad
        yoff2 = tops[0] + chan + (tops[1] if len(rows) > 1 else 0)
        top_content = tops[0] if len(rows) == 1 else yoff2 - ybots[1]
        ring_in = (-gx, ybot - gy, total + gx, top_content + gy)
        bot_li, top_li = ring_in[1] - TW / 2, ring_in[3] + TW / 2
        self.terms = defaultdict(list)
        for ri, row in enumerate(rows):
            mir = ri == 1
            x = snap((total - widths[ri]) / 2)
            for uname, core, nm in row:
                sub = Canvas(uname)
                ports = core.draw(sub, ring_y=(yoff2 - top_li) if mir else bot_li)
                netmap = {"B": bulk, **nm}
                cv.place(sub, dx=x, dy=yoff2 if mir else 0.0, mirror_y=mir, netmap=netmap,
                         prefix=f"{name}_{uname}")
                for pn, (layer, (x1, y1, x2, y2)) in ports.items():
                    if mir:
                        y1, y2 = yoff2 - y2, yoff2 - y1
                    self.terms[netmap[pn]].append((layer, (x1 + x, y1, x2 + x, y2)))
                x = snap(x + core.xmax + gap)
        if mid_tap is None and len(rows) > 1:
            # the diffusion edges facing the channel are farthest from the ring: a tap strip
            # across the channel (joined to both ring sides) when they sit near LU.2/LU.3
            dwf = max(c.wf for r in rows for _, c, _ in r)
            near = min(dwf - ybots[0], dwf - ybots[1]) + gy + TW / 2
            mid_tap = near > R("lu.tap.dist") - 2.0
        if mid_tap and len(rows) > 1:
            self._mid_tap(ring_in, tops[0], chan, "p" if kind == "n" else "n", bulk)
        self.outer, _ = guard_ring(cv, *ring_in, "p" if kind == "n" else "n", bulk)
        wells(cv, kind, self.outer)
        X1, Y1, X2, Y2 = self.outer
        h = R("mcon.w") / 2 + R("met1.mcon.enc")
        self.ring_bot = (X1 + TW / 2 - h, bot_li - h, X2 - TW / 2 + h, bot_li + h)
        self.ring_top = (X1 + TW / 2 - h, top_li - h, X2 - TW / 2 + h, top_li + h)
        self.ring_in = ring_in
        # ring met1 as bulk terminals
        self.terms[bulk].append(("met1", self.ring_bot))
        self.terms[bulk].append(("met1", self.ring_top))
        self.w = X2 - X1
        self.h = Y2 - Y1

    def _mid_tap(self, ring_in, y_chan, chan, tkind, bulk):
        """A tap strip (TW tall) centred in the channel between the rows, from ring side to
        ring side (its tap abuts the ring's), licons + li along it (li only: the rows' met1
        drain straps and the routes keep met1 over it)."""
        cv = self.cv
        lw, le = R("licon.w"), R("li.licon.enc")
        cy = snap(y_chan + chan / 2)
        x1, x2 = ring_in[0], ring_in[2]
        need = max(TW / 2 + R("impl.enc"), lw / 2 + le + R("li.s"))
        if chan / 2 < need - 1e-9:
            raise ValueError(f"{self.name}: channel {chan} too narrow for a tap strip")
        cv.rect("tap", x1 - GRID, cy - TW / 2, x2 + GRID, cy + TW / 2)
        e = R("impl.enc")
        cv.rect("psdm" if tkind == "p" else "nsdm", x1, cy - TW / 2 - e, x2, cy + TW / 2 + e)
        ex = R("plan.ring.cut.gap")
        cut_array(cv, "licon", x1 + ex, cy - lw / 2, x2 - ex, cy + lw / 2)
        cv.rect("li", x1 + ex - le, cy - lw / 2 - le, x2 - ex + le, cy + lw / 2 + le, bulk)

    def place(self, top: Canvas, dx, dy, terms):
        """Place so that the ring's outer lower-left corner lands at (dx, dy)."""
        ox, oy = dx - self.outer[0], dy - self.outer[1]
        top.place(self.cv, dx=ox, dy=oy, netmap=_identity(self.cv), prefix=self.name)
        for net, ts in self.terms.items():
            for layer, (a, b, c, d) in ts:
                terms[net].append((layer, (snap(a + ox), snap(b + oy), snap(c + ox), snap(d + oy))))
        return (dx, dy, dx + self.w, dy + self.h)


def _identity(cv):
    nets = {r.net for r in cv.rects if r.net} | {t for d in cv.devices for t in d.terms}
    return {n: n for n in nets}


# ------------------------------------------------------------------ MIM rows
def cap_row(cv: Canvas, x0, y0, pattern, w, top, bot, dummy_net, ext=None, tag="C", comb=True,
            shield=False):
    """A row of w x w cap_mim_m3_1 units from a pattern ('A' = real unit, 'D' = dummy).
    Real units share one met3 bottom plate (net bot) and have their met4 top plates (net
    top) bridged on met4 across the gaps; each dummy is a shorted unit on its own met3
    island tied to dummy_net. Both plates are reached from below: via2 rows in a met3
    extension `ext` below the units. Returns dict with 'top' (met4 boxes), 'bot'/'dummy'
    (met3 contact centres for via stacks from met2)."""
    gap = R("plan.cap.gap")
    e3 = R("capm.met3.enc")
    pe = R("capm.via3.enc") - R("met4.via3.enc")
    ext = ext if ext is not None else snap(R("capm.met3.s") + 2 * R("via2.w") + R("met3.via2.enc"))
    pitch = w + gap
    idx_a = [j for j, c in enumerate(pattern) if c == "A"]
    if idx_a != list(range(idx_a[0], idx_a[-1] + 1)):
        raise ValueError("real units must be contiguous in a cap row")
    out = {"top": [], "bot": [], "dummy": []}
    # shared bottom plate of the real units
    xa1, xa2 = x0 + idx_a[0] * pitch, x0 + idx_a[-1] * pitch + w
    cv.rect("met3", xa1 - e3, y0 - ext, xa2 + e3, y0 + w + e3, bot)
    vy = snap(y0 - ext / 2 - e3 / 2)
    tie = R("capm.via3.s") + R("via3.w") / 2
    padh = R("met4.pad") / 2
    for j, c in enumerate(pattern):
        x = snap(x0 + j * pitch)
        cv.rect("capm", x, y0, x + w, y0 + w)
        net = top if c == "A" else dummy_net
        if c == "A" and comb:
            m4 = _tap_top(cv, x, y0, w, net)
        else:
            e = R("capm.via3.enc")
            cut_array(cv, "via3", x + e, y0 + e, x + w - e, y0 + w - e, net=net)
            m4 = cv.rect("met4", x + pe, y0 + pe, x + w - pe, y0 + w - pe, net)
        cv.device(f"{tag}{'u' if c == 'A' else 'dum'}{j}", MIM, [net, bot if c == "A" else dummy_net],
                  {"w": w, "l": w}, group="C" if c == "A" else "dummy")
        if c == "A":
            out["top"].append(m4.box())
            if j + 1 < len(pattern) and pattern[j + 1] == "A" and not comb:
                bh = R("met4.pad") / 2
                cv.rect("met4", x + w - pe - R("plan.overlap"), y0 + w / 2 - bh,
                        x + pitch + pe + R("plan.overlap"), y0 + w / 2 + bh, top)
        else:
            # dummy: own met3 island, top tied to it beside the capm on the outer side
            left = j < idx_a[0]
            vx = x - tie if left else x + w + tie
            isl_x1 = min(x - e3, vx - R("via3.w") / 2 - R("met3.via3.enc"))
            isl_x2 = max(x + w + e3, vx + R("via3.w") / 2 + R("met3.via3.enc"))
            cv.rect("met3", isl_x1, y0 - ext, isl_x2, y0 + w + e3, dummy_net)
            via(cv, "via3", vx, y0 + w / 2, dummy_net)
            cv.rect("met4", min(vx - padh, x + pe), y0 + w / 2 - padh,
                    max(vx + padh, x + w - pe), y0 + w / 2 + padh, dummy_net)
            out["dummy"].append((snap(x + w / 2), vy))
    if comb:   # bus above the row joining the top-plate taps (over no bottom-plate metal)
        t = out["top"]
        cv.rect("met4", t[0][0], t[0][3] - R("met4.pad"), t[-1][2], t[0][3], top)
    if shield:
        # top-plate met4 over the whole shared bottom plate: nothing above (a met5 plate)
        # sees the bottom-plate net
        cv.rect("met4", xa1 - e3, y0 - ext, xa2 + e3, y0 + w + e3, top)
    out["bot"] = [(snap((xa1 + xa2) / 2), vy)]
    out["box"] = (x0 - e3 - 1, y0 - ext, x0 + (len(pattern) - 1) * pitch + w + e3 + 1, y0 + w + e3)
    return out


def _tap_top(cv, x, y0, w, net):
    """Top-plate contact as a small via3 cluster at the top edge of the capm with a met4 strap
    straight up off the unit: hardly any met4 over the capm. (Magic counts met4 over met3
    inside a MIM - area and edge fringe - as top-to-bottom parasitic although the capm
    screens it; in the pixel that would land on fg-out.) Returns the strap rect, which
    reaches `plan.cap.bus` above the capm."""
    e = R("capm.via3.enc")
    v, s3, m = R("via3.w"), R("via3.s"), R("met4.via3.enc")
    cx = snap(x + w / 2)
    a = 2 * v + s3
    y2 = y0 + w - e
    cut_array(cv, "via3", cx - a / 2, y2 - a, cx + a / 2, y2, net=net)
    hw = a / 2 + m + GRID
    return cv.rect("met4", cx - hw, y2 - a - m, cx + hw, y0 + w + R("plan.cap.bus"), net)


def stack_down(cv: Canvas, x, y, top_layer, net, n=2):
    """Cuts from met2 up to top_layer at (x, y): via2 (n x 1 array) and, for met4, via3 too.
    Draws the met2 landing pad and returns it as a router terminal."""
    boxes = via(cv, "via2", x, y, net, nx=n, ny=1)
    if top_layer == "met4":
        b3 = via(cv, "via3", x, y, net, nx=n, ny=1)
        h = R("met4.pad") / 2
        cv.rect("met4", x - max(h, b3["met4"].x2 - x), y - h, x + max(h, b3["met4"].x2 - x), y + h, net)
    # landing pad tall enough that a router grid point (0.1 um grid) sits inside it with a
    # via pad around it
    m = boxes["met2"]
    pad = cv.rect("met2", m.x1, snap(y - R("plan.stack.pad") / 2), m.x2, snap(y + R("plan.stack.pad") / 2), net)
    return ("met2", pad.box())


# ------------------------------------------------------------------ LVS schematic
def lvs_schematic(rendered: Path, cell: str, cv: Canvas, dest: Path) -> Path:
    """The rendered block netlist with the dummies the layout carries added, the same way the
    kit writes them (D=<net of the end column>, G=S=B=bulk; shorted MIM dummies). Written to
    build/ only: the template is not touched."""
    text = rendered if isinstance(rendered, str) else Path(rendered).read_text()
    dums = [d for d in cv.devices if d.group == "dummy"]
    lines = [f"* dummies added for LVS by axtrode.layout.blocks ({len(dums)} devices)"]
    for d in dums:
        ps = " ".join(f"{k}={v:g}" for k, v in d.params.items())
        lines.append(f"XLVSDUM_{d.name} {' '.join(d.terms)} {d.model} {ps}")
    pat = re.compile(rf"^\.ends\s+{cell}\s*$", re.M | re.I)
    if not pat.search(text):
        raise ValueError(f"{rendered}: no .ends {cell}")
    text = pat.sub("\n".join(lines) + f"\n.ends {cell}\n", text, count=1)
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text(text)
    return dest


def subckt_pins(rendered, cell: str) -> list:
    text = rendered if isinstance(rendered, str) else Path(rendered).read_text()
    m = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise ValueError(f"{rendered}: no .subckt {cell}")
    return m.group(1).split()


def drop_close_cuts(cv: Canvas, cuts=("mcon", "via", "via2", "via3")) -> int:
    """The router blocks new cuts near existing ones, but not two new cuts of one path:
    where two same-net cuts of a layer sit closer than the cut spacing, their metal pads
    overlap on both layers, so one cut is redundant; drop it. Returns the number dropped."""
    dropped = 0
    for cut in cuts:
        s = R(f"{cut}.s")
        rs = [r for r in cv.rects if r.layer == cut]
        if not rs:
            continue
        # same result as comparing every later cut with every kept one, in drawing order:
        # only same-net cuts whose lower-left corners lie within one bucket (spacing + the
        # largest cut) can be that close, so look only in the 3 x 3 buckets around each
        cell = s + max(max(r.x2 - r.x1, r.y2 - r.y1) for r in rs)
        buckets = {}
        for i, r in enumerate(rs):
            if r.net is not None:
                buckets.setdefault((r.net, math.floor(r.x1 / cell), math.floor(r.y1 / cell)), []).append(i)
        gone = set()
        for i, a in enumerate(rs):
            if i in gone or a.net is None:
                continue
            bx, by = math.floor(a.x1 / cell), math.floor(a.y1 / cell)
            near = sorted(k for dx_ in (-1, 0, 1) for dy_ in (-1, 0, 1)
                          for k in buckets.get((a.net, bx + dx_, by + dy_), ()) if k > i)
            for k in near:
                if k in gone:
                    continue
                b = rs[k]
                dx = max(b.x1 - a.x2, a.x1 - b.x2)
                dy = max(b.y1 - a.y2, a.y1 - b.y2)
                d = (max(dx, 0) ** 2 + max(dy, 0) ** 2) ** 0.5 if (dx > 0 or dy > 0) else 0
                if d < s - 1e-9 and max(dx, dy) < s:     # closer than the spacing, or
                    gone.add(k)                           # touching / overlapping
        if gone:
            dropped += len(gone)
            ids = {id(rs[k]) for k in gone}
            cv.rects = [r for r in cv.rects if id(r) not in ids]
    return dropped


def hvi_cover(cv: Canvas, boxes):
    """One HVI rectangle over all MOS groups (closes hvi.2a gaps between neighbours)."""
    e = R("hvi.enc")
    x1 = min(b[0] for b in boxes) - e
    y1 = min(b[1] for b in boxes) - e
    x2 = max(b[2] for b in boxes) + e
    y2 = max(b[3] for b in boxes) + e
    cv.rect("hvi", x1, y1, x2, y2)


def bridge_pairs(cv: Canvas, layers=("li", "met1", "met2")) -> int:
    """Same-net shapes closer than the layer spacing are joined by a bridge at least the
    layer width wide: across a gap where they face each other over a span >= width, else
    over the union of both extents (so no neck); corner to corner, a block over both
    corners. Returns rectangles added."""
    n = 0
    for L in layers:
        s, w = R(f"{L}.s"), R(f"{L}.w")
        nets = defaultdict(list)
        for r in cv.rects:
            if r.layer == L and r.net is not None:
                nets[r.net].append(r)
        for net, rs in nets.items():
            add = []
            for i, a in enumerate(rs):
                for b in rs[i + 1:]:
                    dx = max(b.x1 - a.x2, a.x1 - b.x2)
                    dy = max(b.y1 - a.y2, a.y1 - b.y2)
                    if dx >= s or dy >= s or (dx <= 0 and dy <= 0):
                        continue
                    if dx > 0 and dy > 0 and dx * dx + dy * dy >= s * s:
                        continue
                    if dy > 0 and dx <= 0:          # one above the other
                        lo, hi = (a, b) if a.y2 <= b.y1 else (b, a)
                        ox1, ox2 = max(a.x1, b.x1), min(a.x2, b.x2)
                        sp = _spans(ox1, ox2, a.x1, a.x2, b.x1, b.x2, w)
                        e = _into(ox2 - ox1, dy, w)
                        add.append([(x1, lo.y2 - e, x2, hi.y1 + e) for x1, x2 in sp if e] +
                                   [(x1, lo.y2, x2, hi.y1) for x1, x2 in sp])
                    elif dx > 0 and dy <= 0:        # side by side
                        le, ri = (a, b) if a.x2 <= b.x1 else (b, a)
                        oy1, oy2 = max(a.y1, b.y1), min(a.y2, b.y2)
                        sp = _spans(oy1, oy2, a.y1, a.y2, b.y1, b.y2, w)
                        e = _into(oy2 - oy1, dx, w)
                        add.append([(le.x2 - e, y1, ri.x1 + e, y2) for y1, y2 in sp if e] +
                                   [(le.x2, y1, ri.x1, y2) for y1, y2 in sp])
                    else:                           # corner to corner
                        lo, hi = (a, b) if a.y2 <= b.y1 else (b, a)
                        ey = min(w, lo.y2 - lo.y1, hi.y2 - hi.y1)
                        ex = min(w, lo.x2 - lo.x1, hi.x2 - hi.x1)
                        if hi.x1 >= lo.x2:
                            add.append([(lo.x2 - ex, lo.y2 - ey, hi.x1 + ex, hi.y1 + ey)])
                        else:
                            add.append([(hi.x2 - ex, lo.y2 - ey, lo.x1 + ex, hi.y1 + ey)])
            foreign = [r.box() for r in cv.rects if r.layer == L and r.net != net]
            for cands in add:
                cands = [c for c in cands if c[2] > c[0] and c[3] > c[1]]
                if not cands:
                    continue
                ok = [c for c in cands if not any(_closer(c, f, s) for f in foreign)]
                if ok:                   # never bridge towards another net
                    cv.rect(L, *ok[0], net)
                    n += 1
    return n


def _into(overlap, gap, w):
    """Where two shapes face each other over less than the width w, a bridge only as long as
    the gap leaves a diagonal neck (bridge edge below one shape to bridge edge above the
    other, one gap apart): reach into both shapes so the bridge is >= w long as well."""
    if overlap >= w or gap >= w:
        return 0.0
    return snap_up((w - gap) / 2)


def _spans(o1, o2, a1, a2, b1, b2, w):
    """Candidate extents for a bridge across a facing overlap (o1, o2): the overlap if wide
    enough, else (o2 - w, o1 + w), which overlaps each shape by w (no neck at the joint),
    else the overlap widened to w (centred, flush with either end), else the union."""
    if o2 - o1 >= w:
        return [(o1, o2)]
    c = (o1 + o2) / 2
    lo, hi = min(a1, b1), max(a2, b2)
    out = [(snap(o2 - w), snap(o1 + w)),
           (snap(c - w / 2 - GRID / 2), snap(c + w / 2 + GRID / 2)), (o1, snap(o1 + w)),
           (snap(o2 - w), o2), (lo, hi)]
    return [(x1, x2) for x1, x2 in out if x1 >= lo - 1e-9 and x2 <= hi + 1e-9]


def _closer(b, f, s):
    dx = max(f[0] - b[2], b[0] - f[2], 0)
    dy = max(f[1] - b[3], b[1] - f[3], 0)
    return dx * dx + dy * dy < s * s - 1e-9




class BlockRouter(Router):
    """The kit router without its per-net rectangle gap fill (whose corner case can leave a
    neck narrower than the width rule or reach towards another net); close_gaps() below
    does the same-net filling once all nets are routed, on merged geometry."""

    max_pops = None       # give up a connection after this many A* expansions
    # {net: nets it keeps QUIET_GAP farther from than the spacing rule, on its own layer}: a clock
    # routed beside a storage node couples its swing onto it (issue 17: 12 um of phi1 beside the
    # pixel's vxg at 0.2 um put ~1 fF on it, +1 mV on mid at every hold in the extracted view)
    # Only the wires the router draws are kept apart: a device's own shapes (MQ's gate beside its
    # phi1 drain) are what they are.
    quiet: dict = {}
    QUIET_GAP = 1.0

    def __init__(self, cv, *args, **kw):
        super().__init__(cv, *args, **kw)
        self._placed = len(cv.rects)        # shapes before the first route: devices, caps, stacks

    def route(self, net, terminals, axis=None):
        self._terms = list(terminals)
        return super().route(net, terminals, axis)

    def _masks(self, net):
        wire, vias = super()._masks(net)
        far = self.quiet.get(net, ())
        if far:
            for L in self.layers:
                keep = wire[L].copy()
                for r in self.cv.rects[self._placed:]:
                    if r.layer == L and r.net in far:
                        self._block(wire[L], r.box(), R(f"{L}.s") + self.hw[L] + self.QUIET_GAP)
                # a terminal of the net keeps the plain spacing around it, so the route can leave it
                # (the wire that reaches a device beside it is as close as the device's own shapes)
                near = np.zeros_like(keep)
                for tl, box in getattr(self, "_terms", ()):
                    if tl == L:
                        self._block(near, box, self.hw[L] + self.QUIET_GAP)
                wire[L] = np.where(near, keep, wire[L])
        return wire, vias

    def _fill_gaps(self, net):
        return None

    def _astar(self, sources, targets, wire, vias, imax=None):
        if self.max_pops is None:
            return super()._astar(sources, targets, wire, vias, imax)
        import heapq
        tk = set(targets)
        ti = [t[1] for t in tk]
        tj = [t[2] for t in tk]
        bx = (min(ti), max(ti), min(tj), max(tj))

        def h(i, j):
            return max(bx[0] - i, 0, i - bx[1]) + max(bx[2] - j, 0, j - bx[3])

        from .. import route as _r
        # nodes as one int, (k * nx + i) * ny + j: its order is the (k, i, j) tuple's, so the heap
        # breaks ties exactly as on tuples and the path is the same; ints hash and compare ~2x faster
        nx, ny, nl = self.nx, self.ny, len(self.layers)
        plane = nx * ny
        enc = lambda s_: (s_[0] * nx + s_[1]) * ny + s_[2]        # noqa: E731
        tki = {enc(t) for t in tk}
        # flat byte views of the masks: indexing bytes is ~10x cheaper than a numpy element
        wb = b"".join(np.ascontiguousarray(wire[L_]).tobytes() for L_ in self.layers)
        vb = b"".join(np.ascontiguousarray(v).tobytes() for v in vias)
        cost = [_r.DIR_COST[L_] for L_ in self.layers]
        via_c = _r.VIA_COST
        bx0, bx1, by0, by1 = bx
        dist, prev, heap = {}, {}, []
        push, pop = heapq.heappush, heapq.heappop
        for s_ in sources:
            n_ = enc(s_)
            dist[n_] = 0
            push(heap, (h(s_[1], s_[2]), 0, n_))
        pops, max_pops, get = 0, self.max_pops, dist.get
        while heap:
            f, g, n_ = pop(heap)
            pops += 1
            if pops > max_pops:
                return None
            if g > get(n_, 1e18):
                continue
            if n_ in tki:
                path = [n_]
                while path[-1] in prev:
                    path.append(prev[path[-1]])
                return [(q // plane, q % plane // ny, q % ny) for q in path[::-1]]
            k, r_ = divmod(n_, plane)
            i, j = divmod(r_, ny)
            cx, cy = cost[k]
            nbrs = []
            if i + 1 < nx and not wb[n_ + ny]:
                nbrs.append((n_ + ny, i + 1, j, cx))
            if i > 0 and not wb[n_ - ny]:
                nbrs.append((n_ - ny, i - 1, j, cx))
            if j + 1 < ny and not wb[n_ + 1]:
                nbrs.append((n_ + 1, i, j + 1, cy))
            if j > 0 and not wb[n_ - 1]:
                nbrs.append((n_ - 1, i, j - 1, cy))
            if k + 1 < nl and not vb[n_]:
                nbrs.append((n_ + plane, i, j, via_c))
            if k > 0 and not vb[n_ - plane]:
                nbrs.append((n_ - plane, i, j, via_c))
            for t_, ii, jj, c in nbrs:
                ng = g + c
                if ng < get(t_, 1e18):
                    dist[t_] = ng
                    prev[t_] = n_
                    push(heap, (ng + max(bx0 - ii, 0, ii - bx1) + max(by0 - jj, 0, jj - by1), ng, t_))
        return None


# a join between two placed blocks: first a window 6 um round its two terminals on the 0.1 um
# grid, then the 0.05 um grid, then a 20 um window (a join that must go round a block)
JOIN_LADDER = ((6.0, 0.1), (6.0, 0.05), (20.0, 0.05))


def route_join(cv: Canvas, net: str, terms, layers) -> bool:
    """Route `net` between `terms` [(layer, box), ...] with BlockRouter, widening along
    JOIN_LADDER; True when routed (False: the caller reports the net unrouted)."""
    x1, y1 = min(b[0] for _, b in terms), min(b[1] for _, b in terms)
    x2, y2 = max(b[2] for _, b in terms), max(b[3] for _, b in terms)
    for margin, pitch in JOIN_LADDER:
        rt = BlockRouter(cv, layers=layers, region=(x1, y1, x2, y2), margin=margin, pitch=pitch)
        rt.max_pops = 6_000_000
        try:
            rt.route(net, terms)
            return True
        except RouteError:
            continue
    return False


def close_gaps(cv: Canvas, layers=("li", "met1", "met2")) -> int:
    """Per net and layer: morphological closing by half the layer spacing, so every gap or
    notch narrower than the spacing between shapes of one net is filled. Added metal lies
    only in such gaps, where no other net's metal can be. Returns rectangles added."""
    import klayout.db as kdb
    n = 0
    for L in layers:
        h = int(round((R(f"{L}.s") / 2 + GRID) / 0.001))
        nets = defaultdict(list)
        for r in cv.rects:
            if r.layer == L and r.net is not None:
                nets[r.net].append(r)
        for net, rs in nets.items():
            reg = kdb.Region([kdb.Box(*(int(round(v * 1000)) for v in r.box())) for r in rs]).merged()
            extra = (reg.sized(h, h, 2).sized(-h, -h, 2) - reg).merged()
            for p in extra.each():
                for t in p.decompose_trapezoids(0):
                    b = t.bbox()
                    cv.rect(L, b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000, net)
                    n += 1
    return n
