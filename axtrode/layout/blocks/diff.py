"""isfet_diff: the differential read-out laid out as one cell (issue 10, docs/diff.md).

The sensing path is isfet_frontend's canvas (pixel above its buffer, blocks/frontend.py, built
from the same rendered netlists the benches simulate); the reference path is the SAME canvas
placed again, translated (never mirrored: both paths see the same orientation, gradients and
neighbours up to the translation), its path nets renamed by axtrode.diff.REF_NETS and its
internal nets kept apart by an instance prefix. The reference copy's pixel is therefore the
isfet_refpixel cell's geometry (the pixel generator under another name, signed off on its own).
Floorplan: sensing front-end on the left, reference front-end `plan.diff.gap` to its right; the
kit router joins the shared nets (vdd, vss, vref, phi1, phi1b) across the gap on li..met3, met3
kept 1.34 um off every capm (Magic's rule) by temporary blockers as in blocks/frontend.py.
The LVS schematic: isfet_pixel, isfet_refpixel and classab_buffer with the dummies each carries,
then the isfet_diff top cell.
"""
from __future__ import annotations

import re

from ... import diff as dd
from ... import netlist
from ..canvas import Canvas
from ..route import RouteError
from ..rules import R, snap
from .common import bridge_pairs, close_gaps, drop_close_cuts, route_join

CELL = dd.CELL
LAYERS = ("li", "met1", "met2", "met3")
GAP = 4.0          # um between the two front-ends' outer rings (> nwell.s.mv, room for the joins)
TERM = 0.6         # um: size of the end piece of a net's shape offered to the router as terminal


def _subckt(text: str, cell: str) -> str:
    m = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends\s+{cell}\s*$", text)
    if not m:
        raise ValueError(f"no .subckt {cell} in the front-end's LVS netlist")
    return m.group(0) + "\n"


def _ends(cv: Canvas, net: str, side: str):
    """Terminals of `net` for a join towards `side` ('right' or 'left'): for each of the net's
    shapes on LAYERS, its TERM-wide end piece facing that side."""
    out = []
    for r in cv.rects:
        if r.net != net or r.layer not in LAYERS:
            continue
        w, h = r.x2 - r.x1, r.y2 - r.y1
        if w < 0.17 or h < 0.17:
            continue
        t = min(TERM, w)
        ym = (r.y1 + r.y2) / 2
        hh = min(TERM, h) / 2
        x1, x2 = (r.x2 - t, r.x2) if side == "right" else (r.x1, r.x1 + t)
        out.append((r.layer, (snap(x1), snap(ym - hh), snap(x2), snap(ym + hh))))
    return out


def build(name=CELL):
    from . import BUILT
    from .frontend import build as build_frontend
    if "isfet_frontend" in BUILT:          # `make layout` generated it just before in this process
        fe_cv, meta = BUILT["isfet_frontend"]
        lvs_fe = meta["lvs"]
    else:
        fe_cv = build_frontend()
        meta = fe_cv.meta
        lvs_fe = meta["lvs"]
    bb = fe_cv.bbox()
    cv = Canvas(name)
    dx1, dy = snap(-bb[0]), snap(-bb[1])
    dx2 = snap(dx1 + (bb[2] - bb[0]) + GAP)
    sense_map = {p: p for p in fe_cv.ports}
    ref_map = {p: dd.REF_NETS.get(p, p) for p in fe_cv.ports}
    ports = {}
    p1 = cv.place(fe_cv, dx=dx1, dy=dy, netmap=sense_map, prefix="S")
    p2 = cv.place(fe_cv, dx=dx2, dy=dy, netmap=ref_map, prefix="R")
    for placed, nm in ((p1, sense_map), (p2, ref_map)):
        for p, port in placed.items():
            ports.setdefault(nm[p], port)
    # join the shared nets across the gap: the pair of end pieces (sensing copy facing right,
    # reference copy facing left) nearest each other, shortest first
    ko = R("capm.othermet3.s") - R("met3.s")
    blockers = [cv.rect("met3", r.x1 - ko, r.y1 - ko, r.x2 + ko, r.y2 + ko, "__capm_keepout__")
                for r in list(cv.rects) if r.layer == "capm"]
    left = Canvas("l")
    left.rects = [r for r in cv.rects if r.x2 <= dx1 + bb[2] - bb[0] + 1e-6]
    right = Canvas("r")
    right.rects = [r for r in cv.rects if r.x1 >= dx2 - 1e-6]

    def dist(a, b):
        return (abs((a[1][0] + a[1][2]) / 2 - (b[1][0] + b[1][2]) / 2) +
                abs((a[1][1] + a[1][3]) / 2 - (b[1][1] + b[1][3]) / 2))

    unrouted = []
    for net in dd.SHARED:
        ta, tb = _ends(left, net, "right"), _ends(right, net, "left")
        if not ta or not tb:
            unrouted.append(net)
            continue
        pairs = sorted(((a, b) for a in ta for b in tb), key=lambda ab: dist(*ab))
        if not any(route_join(cv, net, [a, b], LAYERS) for a, b in pairs[:4]):
            unrouted.append(net)
    ids = {id(b) for b in blockers}
    cv.rects = [r for r in cv.rects if id(r) not in ids]
    drop_close_cuts(cv)
    bridge_pairs(cv, layers=LAYERS)
    close_gaps(cv, layers=LAYERS)
    if unrouted:
        raise RouteError(",".join(unrouted), "isfet_diff join failed")
    texts = {c: netlist.render(c).read_text() for c in dd.SUBCELLS}
    for p in re.search(rf"(?im)^\.subckt\s+{CELL}\s+(.*)$", netlist.text_of(CELL)).group(1).split():
        if p not in ports:
            raise ValueError(f"{CELL}: no front-end pin for pin {p}")
        cv.port(p, ports[p].layer, ports[p].box)
    pix = _subckt(lvs_fe, dd.PIXEL)
    lvs = (pix + "\n" + netlist.rename_cell(pix, dd.PIXEL, dd.REFPIXEL) + "\n" + _subckt(lvs_fe, dd.BUFFER) +
           "\n" + dd.top_text(texts))
    cv.meta = {"lvs": lvs, "sense_at": (dx1, dy), "ref_at": (dx2, dy), "unrouted": unrouted,
               "frontend": {k: v for k, v in meta.items() if k != "lvs"}}
    return cv
