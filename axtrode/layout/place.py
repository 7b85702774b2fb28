"""Common-centroid placement (MOS pairs, capacitor arrays) and the centroid checker."""
from __future__ import annotations

from collections import defaultdict
from pathlib import Path

import klayout.db as kdb

from .canvas import Canvas
from .caps import cc_cap_array
from .prims import MosCore, guard_ring, wells
from .route import Router
from .rules import LAYERS, R, label_layer, pin_layer, snap

PATTERNS = {
    "ABBA": ["ABBA"],
    "ABBA2D": ["ABBA", "BAAB"],     # cross-coupled, rows bottom-up
}


def cc_pattern(n_units: int, rows: int = 1) -> list[str]:
    """A common-centroid pattern for two devices of n_units each: one row of ABBA.. or two
    rows cross-coupled (row 2 is row 1 with A and B swapped)."""
    if rows == 1:
        if n_units % 2:
            raise ValueError("one-row common centroid needs an even unit count per device")
        row = ("AB" * n_units)[:n_units]
        return [row + row[::-1]]
    if rows == 2:
        if n_units % 2:
            raise ValueError("two-row cross-coupled pattern needs an even unit count per device")
        r1 = cc_pattern(n_units // 2 * 1, 1)[0] if n_units >= 2 else "AB"
        r2 = r1.translate(str.maketrans("AB", "BA"))
        return [r1, r2]
    raise ValueError("rows is 1 or 2")


def cc_mos_pair(name, kind, w, l, nf=1, pattern=("ABBA",), dummy_fingers=2, route=True,
                symmetric=True) -> Canvas:
    """Differential pair: units of (w, l, nf) per letter of the pattern (rows bottom-up),
    a dummy unit at each row end, one guard ring around all. Nets DA DB GA GB S B."""
    rows = [list(r) for r in pattern]
    if len({len(r) for r in rows}) != 1:
        raise ValueError("pattern rows differ in length")
    for g in "AB":
        if sum(r.count(g) for r in rows) == 0:
            raise ValueError(f"pattern has no {g}")
    if sum(r.count("A") for r in rows) != sum(r.count("B") for r in rows):
        raise ValueError("A and B need the same unit count")
    cv = Canvas(name)
    unit = MosCore(kind, w, l, nf, 1, 0)
    dum = MosCore(kind, snap(w / nf), l, 1, 0, dummy_fingers // 2 or 1) if dummy_fingers else None
    gap = snap(max(R("diff.s"), 2 * R("impl.enc") + R("impl.w"), R("plan.unit.gap")))
    widths = ([dum.xmax] if dum else []) + [unit.xmax] * len(rows[0]) + ([dum.xmax] if dum else [])
    total = sum(widths) + gap * (len(widths) - 1)
    xs, x = [], 0.0
    for wd in widths:
        xs.append(snap(x))
        x += wd + gap
    chan = R("plan.row.chan")                   # routing channel between rows
    tw = snap(R("licon.w") + 2 * R("licon.tap.enc"))
    ring_gap_y = R("plan.ring.gap.y") + R("plan.route.margin")   # room for routes
    ybot = unit.ybot
    ytop = unit.ytop
    yoff2 = 2 * ytop + chan                      # row 2 mirrored: Y = yoff2 - y
    top_content = ytop if len(rows) == 1 else yoff2 - ybot
    gx = R("plan.ring.gap.x") + R("plan.route.margin") / 3
    ring_in = (-gx, ybot - ring_gap_y, total + gx, top_content + ring_gap_y)
    ring_bot_li = ring_in[1] - tw / 2
    ring_top_li = ring_in[3] + tw / 2
    terms = defaultdict(list)
    for ri, row in enumerate(rows):
        mir = ri == 1
        letters = (["D"] if dum else []) + row + (["D"] if dum else [])
        for ci, (letter, x0) in enumerate(zip(letters, xs)):
            core = dum if letter == "D" else unit
            sub = Canvas(f"u{ri}_{ci}")
            ring_y = (ring_top_li - yoff2) * -1 if mir else ring_bot_li
            if mir:
                ring_y = yoff2 - ring_top_li
            ports = core.draw(sub, ring_y=ring_y)
            netmap = {"B": "B"} if letter == "D" else {"D": f"D{letter}", "G": f"G{letter}",
                                                       "S": "S", "B": "B"}
            for d in sub.devices:
                d.group = letter if letter != "D" else "dummy"
            # units right of the axis are mirrored so the whole cell is mirror-symmetric
            mx = x0 + core.xmax / 2 > total / 2
            dx = x0 + core.xmax if mx else x0
            cv.place(sub, dx=dx, dy=yoff2 if mir else 0.0, mirror_y=mir, mirror_x=mx,
                     netmap=netmap, prefix=f"u{ri}_{ci}")
            for pn, (layer, box) in ports.items():
                x1, y1, x2, y2 = box
                if mir:
                    y1, y2 = yoff2 - y2, yoff2 - y1
                if mx:
                    x1, x2 = -x2, -x1
                terms[netmap[pn]].append((layer, (x1 + dx, y1, x2 + dx, y2)))
    outer, _ = guard_ring(cv, *ring_in, "p" if kind == "n" else "n", "B")
    wells(cv, kind, outer)
    if route:
        axis = snap(total / 2)
        rt = Router(cv, layers=("li", "met1", "met2"), region=ring_in, margin=0.0,
                    axis=axis if symmetric else None)
        order = ["GA", "GB", "DA", "DB", "S"]
        for net in order:
            rt.route(net, terms[net], axis=axis if symmetric else None)
    for net in ("GA", "GB", "DA", "DB", "S"):
        layer, box = terms[net][0]
        cv.port(net, layer, box)
    X1, Y1, X2, Y2 = outer
    h = R("mcon.w") / 2 + R("met1.mcon.enc")
    cv.port("B", "met1", (X1 + tw / 2 - h, ring_bot_li - h, X2 - tw / 2 + h, ring_bot_li + h))
    return cv


# ---------------------------------------------------------------- centroid checker
_CONNECT = [("poly", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1"),
            ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"),
            ("met3", "via3"), ("via3", "met4"), ("capm", "via3cap"), ("via3cap", "met4"),
            ("met4", "via4"),
            ("via4", "met5")]


def centroids(gds: Path, cell: str, what="mos") -> dict:
    """Read a generated cell and report each device group's centroid: for MOS the gate
    areas (poly AND diff) grouped by the net their poly belongs to; for MIM the capm areas
    grouped by the top-plate net. Nets are named by the cell's pin labels.
    Returns {net: (cx, cy, area, count)}."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise ValueError(f"{gds}: no cell {cell}")
    # a via3 over capm lands on the capm, not on the met3 under it: split via3 in two
    v3 = kdb.Region(top.begin_shapes_rec(ly.layer(*LAYERS["via3"])))
    cm = kdb.Region(top.begin_shapes_rec(ly.layer(*LAYERS["capm"])))
    extra = {"via3": v3 - cm, "via3cap": v3 & cm}
    lidx = {}
    for k, reg in extra.items():
        lidx[k] = ly.layer(1000 + len(lidx), 0)
        top.shapes(lidx[k]).insert(reg)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
    regs = {}
    for name in {a for c in _CONNECT for a in c} | {"diff"}:
        li = lidx[name] if name in lidx else ly.layer(*LAYERS[name])
        regs[name] = l2n.make_layer(li, name)
    for a, b in _CONNECT:
        l2n.connect(regs[a], regs[b])
    for name in regs:
        l2n.connect(regs[name])
    for metal in ("li", "met1", "met2", "met3", "met4"):
        for spec in (label_layer(metal), pin_layer(metal)):
            t = l2n.make_text_layer(ly.layer(*spec), f"t_{metal}_{spec[1]}")
            l2n.connect(regs[metal], t)
    l2n.extract_netlist()
    if what == "mos":
        dev = kdb.Region(top.begin_shapes_rec(ly.layer(*LAYERS["poly"]))) & \
            kdb.Region(top.begin_shapes_rec(ly.layer(*LAYERS["diff"])))
        probe_layer = regs["poly"]
    else:
        dev = kdb.Region(top.begin_shapes_rec(ly.layer(*LAYERS["capm"])))
        probe_layer = regs["capm"]
    acc = defaultdict(lambda: [0.0, 0.0, 0.0, 0])
    dbu = ly.dbu
    for poly in dev.merged().each():
        b = poly.bbox()
        c = b.center()
        net = l2n.probe_net(probe_layer, kdb.DPoint(c.x * dbu, c.y * dbu))
        name = (net.expanded_name() if net else "?") or "?"
        a = poly.area() * dbu * dbu
        s = acc[name]
        s[0] += c.x * dbu * a
        s[1] += c.y * dbu * a
        s[2] += a
        s[3] += 1
    return {k: (round(v[0] / v[2], 4), round(v[1] / v[2], 4), round(v[2], 4), v[3])
            for k, v in acc.items()}


def centroid_mismatch(cents: dict, groups=("A", "B")) -> float:
    """Largest distance (um) between the centroids of the named groups."""
    pts = [cents[g][:2] for g in groups if g in cents]
    if len(pts) != len(groups):
        missing = [g for g in groups if g not in cents]
        raise ValueError(f"groups {missing} not found in {sorted(cents)}")
    return max(((a[0] - b[0]) ** 2 + (a[1] - b[1]) ** 2) ** 0.5 for a in pts for b in pts)
