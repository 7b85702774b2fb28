"""isfet_column: eight pixels, the row switches and decoder (the column foot) and the column
buffer as one laid-out cell (docs/column.md).

The pixels and the buffer come from their own generators (blocks/pixel.py, blocks/buffer.py,
built from the same rendered netlists the benches simulate) and are copied in flat, each with
its own net prefix; only the column nets join. The foot's devices are read from the rendered
column template (XIN/XIP inverters, XDEC NAND3s, XRS switches), so its sizes follow
spec/sizing.yaml.

Floorplan (x right, y up):
  bottom   the buffer (its lower-left at the origin)
  foot     decoder nfets (vss ring), decoder pfets (vdd_dec ring), row switches (vdd ring)
  top      the eight pixels stacked at the row pitch plan.column.pitch (70 um), x from 0;
           the strip right of the pixels (their plate ends at 57 um, the column at 60 um)
           carries vertical busses: the six shared pixel nets on met3 beside the plate edge
           (kept 1.34 um off the pixels' capm), the eight pixel outputs on met3/met2 outside
           the plate, so no digital line runs past a sense plate.
The kit router joins each pixel's terminal to its bus and does the foot's wiring (li..met3,
met3 kept off every capm by temporary blockers, as in isfet_frontend).
"""
from __future__ import annotations

import re
from collections import defaultdict

from ... import column as colmod
from ... import netlist
from ..canvas import Canvas
from ..prims import MosCore, via
from ..route import RouteError
from ..rules import R, snap
from .common import BlockRouter, Group, bridge_pairs, close_gaps, drop_close_cuts, hvi_cover, lvs_schematic

CELL = colmod.CELL
PITCH = 70.0          # pixel row pitch (spec: 60 x 70 um a pixel)
WIDTH = 60.0          # column width (pixel pitch in x)
GAP = 4.0             # buffer ring / foot rings / pixels (> nwell.s.mv between wells of other nets)
SHARED = ("vdd", "vss", "vref", "ibias_pix", "phi1", "phi1b")
PIX_NET = {"ibias": "ibias_pix"}                # pixel pin -> column net (fg/out per row below)
LAYERS = ("li", "met1", "met2", "met3")


def _foot_devices(text: str, sz: dict):
    """[(name, kind, w, l, {D,G,S}, bulk)] of the column's own devices, from the rendered template."""
    c = sz["column"]
    top = re.search(rf"(?ims)^\.subckt\s+{CELL}\b.*?^\.ends", text).group(0)
    devs = []
    for m in re.finditer(r"(?im)^(XI[NP]\d)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+column_inv\s*$", top):
        name, vd, vs, a, y = m.groups()
        devs.append((f"{name}_P", "p", c["inv_p_w"], c["logic_l"], {"D": y, "G": a, "S": vd}, vd))
        devs.append((f"{name}_N", "n", c["inv_n_w"], c["logic_l"], {"D": y, "G": a, "S": vs}, vs))
    for m in re.finditer(r"(?im)^(XDEC\d)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+column_nand3\s*$", top):
        name, vd, vs, a, b, cc, y = m.groups()
        n1, n2 = f"{name.lower()}_n1", f"{name.lower()}_n2"
        for g, lit in zip("ABC", (a, b, cc)):
            devs.append((f"{name}_P{g}", "p", c["nand_p_w"], c["logic_l"], {"D": y, "G": lit, "S": vd}, vd))
        devs.append((f"{name}_NA", "n", c["nand_n_w"], c["logic_l"], {"D": y, "G": a, "S": n1}, vs))
        devs.append((f"{name}_NB", "n", c["nand_n_w"], c["logic_l"], {"D": n1, "G": b, "S": n2}, vs))
        devs.append((f"{name}_NC", "n", c["nand_n_w"], c["logic_l"], {"D": n2, "G": cc, "S": vs}, vs))
    for m in re.finditer(r"(?im)^(XRS\d)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__pfet_g5v0d10v5\b", top):
        name, d, g, s, b = m.groups()
        devs.append((name, "p", c["sw_w"], c["sw_l"], {"D": d, "G": g, "S": s}, b))
    return devs


def _group(name, kind, bulk, devs, rows=2):
    cores = [(n, MosCore(kind, w, l, nf=1), nets) for n, k, w, l, nets, b in devs if k == kind and b == bulk]
    if not cores:
        raise ValueError(f"{CELL}: no {kind} devices on bulk {bulk}")
    half = -(-len(cores) // rows)
    rws = [cores[i:i + half] for i in range(0, len(cores), half)]
    return Group(name, kind, rws, bulk)


def build(name=CELL, texts=None, partial=False, rows=None):
    from . import block_canvas
    from .pixel import build as build_pixel
    sz = netlist.sizes()
    texts = texts or {c: netlist.render(c).read_text() for c in (colmod.PIXEL, colmod.BUFFER)}
    col_text = colmod.top_text(texts)
    pix = build_pixel(colmod.PIXEL)
    buf = block_canvas(colmod.BUFFER, texts[colmod.BUFFER])
    cv = Canvas(name)
    terms = defaultdict(list)
    ports = defaultdict(list)

    # ---------------------------------------------------------------- buffer
    bb = buf.bbox()
    bx, by = snap(-bb[0]), snap(-bb[1])
    bmap = {p: colmod.pin_map(colmod.BUFFER).get(p, p) for p in buf.ports}
    placed = cv.place(buf, dx=bx, dy=by, netmap=bmap, prefix="Xbuf")
    for p, port in placed.items():
        ports[bmap[p]].append(port)
    buf_terms = defaultdict(list)       # kept apart: only the one nearest the foot is joined
    for net, ts in getattr(buf, "terms", {}).items():
        if net in bmap:
            for L, b in ts:
                if L in LAYERS:
                    buf_terms[bmap[net]].append((L, (b[0] + bx, b[1] + by, b[2] + bx, b[3] + by)))
    for p, port in placed.items():
        if not buf_terms.get(bmap[p]):
            buf_terms[bmap[p]].append((port.layer, port.box))
    y = bb[3] + by + GAP

    # ---------------------------------------------------------------- foot
    devs = _foot_devices(col_text, sz)
    groups = [_group("decn", "n", "vss", devs), _group("decp", "p", "vdd_dec", devs),
              _group("sw", "p", "vdd", devs)]
    boxes = {}
    for g in groups:
        boxes[g.name] = g.place(cv, 0.0, y, terms)
        y = snap(boxes[g.name][3] + GAP)
    foot_top = y - GAP

    # ---------------------------------------------------------------- pixels
    pb = pix.bbox()
    px0 = snap(-pb[0])
    y0 = snap(foot_top + GAP + 8.0 - pb[1])       # room for the busses to turn into the foot
    pix_at = []
    nrow = rows or colmod.ROWS          # rows < 8: a debugging cut of the column
    for k in range(1, nrow + 1):
        pm = {p: PIX_NET.get(p, p) for p in pix.ports}
        pm["fg"], pm["out"] = f"fg{k}", f"pix{k}"
        dy = snap(y0 + (k - 1) * PITCH)
        pl = cv.place(pix, dx=px0, dy=dy, netmap=pm, prefix=f"Xpix{k}")
        pix_at.append((px0, dy))
        for p, port in pl.items():
            ports[pm[p]].append(port)
        for net, ts in pix.terms.items():
            if net in pm:
                for L, b in ts:
                    terms[(k, pm[net])].append((L, (b[0] + px0, b[1] + dy, b[2] + px0, b[3] + dy)))

    # ---------------------------------------------------------------- strip busses
    capm_r = max(r.x2 for r in pix.rects if r.layer == "capm") + px0
    w3, s3 = R("route.w.met3"), R("met3.s")
    w2, s2 = R("route.w.met2"), R("met2.s")
    import math
    g = 0.1                           # bus centres on the router's coarse grid
    x = round(math.ceil((capm_r + R("capm.othermet3.s") + w3 / 2) / g) * g, 3)
    xs = {}
    for net in SHARED:
        xs[net] = ("met3", x)
        x = round(x + math.ceil((w3 + s3) / g) * g, 3)
    outs = [f"pix{k}" for k in range(1, colmod.ROWS + 1)]
    p3 = math.ceil((w3 + s3) / g) * g
    n3 = int((WIDTH - 0.1 - x - w3 / 2) // p3) + 1
    for net in outs[:n3]:
        xs[net] = ("met3", x)
        x = round(x + math.ceil((w3 + s3) / g) * g, 3)
    x2 = round(math.ceil((max(r.x2 for r in pix.rects if r.layer == "met2") + px0 + s2 + 1.2) / g) * g, 3)
    for net in outs[n3:]:
        xs[net] = ("met2", x2)
        x2 = round(x2 + math.ceil((w2 + s2) / g) * g, 3)
    right = max(xc + (w3 if L == "met3" else w2) / 2 for L, xc in xs.values())
    if right > WIDTH - 0.1:
        raise RouteError("strip", f"busses do not fit the {WIDTH} um column (right edge {right:.2f})")
    ybus0 = snap(foot_top + GAP)
    ytop = pix_at[-1][1] + pb[3]
    bus = {}
    for net, (L, xc) in xs.items():
        w = w3 if L == "met3" else w2
        k = int(net[3:]) if net.startswith("pix") else nrow
        if k > nrow:
            continue
        yt = snap(pix_at[k - 1][1] + pb[3] - 1.0) if net.startswith("pix") else snap(ytop - 1.0)
        bus[net] = cv.rect(L, xc - w / 2, ybus0, xc + w / 2, yt, net)

    # ---------------------------------------------------------------- routing
    ko = R("capm.othermet3.s") - R("met3.s")
    blockers = [cv.rect("met3", r.x1 - ko, r.y1 - ko, r.x2 + ko, r.y2 + ko, "__capm_keepout__")
                for r in list(cv.rects) if r.layer == "capm"]
    unrouted, errors = [], []

    def route(net, ts, margins=((3.0, 0.1), (6.0, 0.05), (15.0, 0.05)), quiet=False):
        x1 = min(b[0] for _, b in ts)
        y1 = min(b[1] for _, b in ts)
        x2 = max(b[2] for _, b in ts)
        y2 = max(b[3] for _, b in ts)
        err = ""
        for margin, pitch in margins:
            rt = BlockRouter(cv, layers=LAYERS, region=(x1, y1, x2, y2), margin=margin, pitch=pitch)
            rt.max_pops = 4_000_000
            try:
                rt.route(net, ts)
                return True
            except RouteError as e:
                err = str(e)
                continue
        if not quiet:
            unrouted.append(net)
            errors.append(f"{net}: {err}")
        return False

    def bus_term(net, ya, yb):
        r = bus[net]
        return (r.layer, (r.x1, max(r.y1, ya), r.x2, min(r.y2, yb)))

    # each pixel terminal of a bus net to the bus, the terminal nearest the strip
    for k in range(1, nrow + 1):
        _, dy = pix_at[k - 1]
        for net in SHARED + (f"pix{k}",):
            ts = [t for t in terms[(k, net)] if t[0] in LAYERS]
            if not ts:
                raise RouteError(net, f"pixel {k}: no terminal")
            # the terminals nearest the strip first; the first that reaches its bus wins
            ok = False
            for t in sorted(ts, key=lambda t: -t[1][2])[:4]:
                yc = (t[1][1] + t[1][3]) / 2
                if route(net, [t, bus_term(net, yc - 3.0, yc + 3.0)], margins=((3.0, 0.1), (8.0, 0.05)),
                         quiet=True):
                    ok = True
                    break
            if not ok:
                unrouted.append(net)
                errors.append(f"{net}: pixel {k}: no terminal reaches the bus")
    # foot: its own nets, then the busses and the buffer into it
    foot_nets = sorted({n for d in devs for n in d[4].values()} | {d[5] for d in devs},
                       key=lambda n: (n not in ("vss", "vdd_dec", "vdd"), n))
    for net in foot_nets:
        ts = list(terms[net])
        if net in bus:
            ts.append(bus_term(net, ybus0, ybus0 + 2.0))
        elif net.startswith("pix") and not partial:
            raise RouteError(net, "no bus")
        if buf_terms.get(net):          # the buffer's terminal nearest the foot
            ts.append(max(buf_terms[net], key=lambda t: t[1][3]))
        if len(ts) >= 2:
            route(net, ts)
    ids = {id(b) for b in blockers}
    cv.rects = [r for r in cv.rects if id(r) not in ids]
    drop_close_cuts(cv)
    bridge_pairs(cv, layers=LAYERS)
    close_gaps(cv, layers=LAYERS)
    hvi_cover(cv, list(boxes.values()))

    # ---------------------------------------------------------------- pins
    pins = colmod.subckt_pins(col_text, CELL)
    for p in pins:
        if p in bus:
            r = bus[p]
            cv.port(p, r.layer, (r.x1, r.y1, r.x2, r.y1 + 1.0))
        elif p in ports:
            port = ports[p][-1]
            cv.port(p, port.layer, port.box)
        elif terms.get(p):
            L, b = sorted(terms[p], key=lambda t: ("met1", "met2", "li", "met3").index(t[0]))[0]
            cv.port(p, L, b)
        elif not partial:
            raise ValueError(f"{CELL}: no shape for pin {p}")

    # labels on the internal nets the benches probe (pixel outputs, row selects)
    cv.labels = []
    for k in range(1, colmod.ROWS + 1):
        if f"pix{k}" in bus:
            r = bus[f"pix{k}"]
            cv.labels.append((f"pix{k}", r.layer, ((r.x1 + r.x2) / 2, r.y1 + 0.5)))
        ts = [t for t in terms.get(f"selb{k}", []) if t[0] in ("met1", "met2", "li")]
        if ts:
            L, b = ts[0]
            cv.labels.append((f"selb{k}", L, ((b[0] + b[2]) / 2, (b[1] + b[3]) / 2)))

    # LVS schematic: each block's rendered netlist with its own dummies, then the column
    import tempfile
    from pathlib import Path
    parts = {}
    with tempfile.TemporaryDirectory() as d:
        for sub, cell in ((pix, colmod.PIXEL), (buf, colmod.BUFFER)):
            parts[cell] = lvs_schematic(texts[cell], cell, sub, Path(d) / f"{cell}.spice").read_text()
    cv.meta = {"lvs": parts[colmod.PIXEL] + "\n" + parts[colmod.BUFFER] + "\n" + col_text,
               "pixels_at": pix_at, "buffer_at": (bx, by), "foot": boxes, "unrouted": unrouted,
               "busses": {n: (L, x) for n, (L, x) in xs.items()}}
    cv.meta["route_errors"] = errors
    if unrouted and not partial:
        raise RouteError(",".join(unrouted), f"{CELL}: unrouted: " + " | ".join(errors[:6]))
    return cv
