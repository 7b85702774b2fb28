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
           four DC busses on met4 over the pixels' left edge; right of the pixels a met2 strip:
           the eight pixel outputs nearest the pixel, then a vss shield, the two reset clocks,
           and a vss shield at the column edge, with a vss met3 roof over the clocks (issue 30:
           the clocks beside the outputs and over the pixel's storage nodes made the unselected
           drift grow with the row).
The kit router joins each pixel's terminal to its bus and does the foot's wiring (li..met3,
met3 kept off every capm by temporary blockers, as in isfet_frontend); the clocks join from the
pixel's edge pins by shielded stubs (clock_stub), so the column adds no clock wiring beside a
pixel's nets.
"""
from __future__ import annotations

import re
from collections import defaultdict

from ... import column as colmod
from ... import netlist
from ..canvas import Canvas
from ..prims import MosCore, via
from ..route import RouteError, _pad_half
from ..rules import CUT_ABOVE, R, snap
from .common import BlockRouter, Group, bridge_pairs, close_gaps, drop_close_cuts, hvi_cover, lvs_schematic

CELL = colmod.CELL
PITCH = 70.0          # pixel row pitch (spec: 60 x 70 um a pixel)
WIDTH = 60.0          # column width (pixel pitch in x)
GAP = 4.0             # buffer ring / foot rings / pixels (> nwell.s.mv between wells of other nets)
SHARED = ("vdd", "vss", "vref", "ibias_pix", "phi1", "phi1b")
PIX_NET = {"ibias": "ibias_pix"}                # pixel pin -> column net (fg/out per row below)
LAYERS = ("li", "met1", "met2", "met3")
CLOCKS = ("phi1", "phi1b")    # joined by clock_stub from the pixel's edge pins (issue 30)
OTA_TOP_BAND = "ms1"          # a device group of the pixel's top band (blocks/pixel.py boxes)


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


def _overlaps(b, w):
    return b[0] < w[2] and b[2] > w[0] and b[1] < w[3] and b[3] > w[1]


def route_local(cv, net, ts, margins=((3.0, 0.1), (8.0, 0.05), (15.0, 0.05)), max_pops=4_000_000):
    """The kit router on a window of the canvas: only the shapes near the terminals are seen
    (a route never leaves region + margin, and a shape farther than that plus the largest
    spacing cannot block it), the new shapes are copied back. True when routed."""
    x1 = min(b[0] for _, b in ts)
    y1 = min(b[1] for _, b in ts)
    x2 = max(b[2] for _, b in ts)
    y2 = max(b[3] for _, b in ts)
    for margin, pitch in margins:
        m = margin + 3.0
        win = (x1 - m, y1 - m, x2 + m, y2 + m)
        sub = Canvas("window")
        sub.rects = [r for r in cv.rects if _overlaps(r.box(), win)]
        n0 = len(sub.rects)
        rt = BlockRouter(sub, layers=LAYERS, region=(x1, y1, x2, y2), margin=margin, pitch=pitch)
        rt.max_pops = max_pops
        try:
            rt.route(net, ts)
        except RouteError:
            continue
        cv.rects.extend(sub.rects[n0:])
        return True
    return False


class _AnyRouter(BlockRouter):
    """One A* search from every terminal of a net at once to a target shape: the cheapest
    terminal wins (a pixel net has dozens of terminals; one join to its bus is enough)."""

    def route_any(self, net, sources, target):
        wire, vias = self._masks(net)
        src = set()
        for layer, box in sources:
            if layer in self.layers:
                src |= self._points(layer, box, wire)
        tgt = self._points(*target, wire)
        if not src or not tgt:
            raise RouteError(net, "no free grid point on a terminal")
        path = self._astar(src, tgt, wire, vias)
        if path is None:
            raise RouteError(net, "no path from any terminal to the target")
        self._draw(path, net)
        return path


def route_any(cv, net, sources, target, region, pitches=(0.1, 0.05), max_pops=3_000_000,
              layers=LAYERS):
    """route_local's many-to-one form over a fixed region (the shapes within 3 um of it seen)."""
    x1, y1, x2, y2 = region
    win = (x1 - 3.0, y1 - 3.0, x2 + 3.0, y2 + 3.0)
    for pitch in pitches:
        sub = Canvas("window")
        sub.rects = [r for r in cv.rects if _overlaps(r.box(), win)]
        n0 = len(sub.rects)
        rt = _AnyRouter(sub, layers=layers, region=region, margin=0.0, pitch=pitch)
        rt.max_pops = max_pops
        try:
            rt.route_any(net, sources, target)
        except RouteError:
            continue
        cv.rects.extend(sub.rects[n0:])
        return True
    return False


def cleanup_window(cv, win, layers=LAYERS):
    """drop_close_cuts / bridge_pairs / close_gaps on the shapes inside a window only (the
    blocks placed in are already clean; only new routes near the window need it)."""
    sub = Canvas("window")
    sub.rects = [r for r in cv.rects if _overlaps(r.box(), win)]
    before = {id(r) for r in sub.rects}
    drop_close_cuts(sub, cuts=tuple(CUT_ABOVE[L] for L in layers[:-1]))
    bridge_pairs(sub, layers=layers)
    close_gaps(sub, layers=layers)
    after = {id(r) for r in sub.rects}
    gone = before - after
    added = [r for r in sub.rects if id(r) not in before]
    cv.rects = [r for r in cv.rects if id(r) not in gone] + added


def fix_min_area(cv, layers=("met1", "met2", "met3"), win=None):
    """A via stack through a layer leaves a lone pad below the layer's minimum area (met3.6):
    grow each such pad along y, then x, to the area, where no other net's shape of the layer
    comes within the spacing. Returns the pads grown (a pad that cannot grow stays: DRC says so)."""
    import klayout.db as kdb
    n = 0
    for L in layers:
        amin, sp = R(f"{L}.area"), R(f"{L}.s")
        rs = [r for r in cv.rects if r.layer == L and r.net and (win is None or _overlaps(r.box(), win))]
        nets = defaultdict(list)
        for r in rs:
            nets[r.net].append(r)
        for net, group in nets.items():
            reg = kdb.Region([kdb.Box(*(int(round(v * 1000)) for v in r.box())) for r in group]).merged()
            for poly in reg.each():
                a = poly.area() / 1e6
                if a >= amin - 1e-9:
                    continue
                b = poly.bbox()
                x1, y1, x2, y2 = b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000
                w, h = x2 - x1, y2 - y1
                need_h = snap(amin / w + 0.005) if w > 0 else h
                need_w = snap(amin / h + 0.005) if h > 0 else w
                dh, dw = max(0.0, need_h - h), max(0.0, need_w - w)
                cands = [(x1, y1 - dh / 2, x2, y2 + dh / 2), (x1, y1, x2, y2 + dh), (x1, y1 - dh, x2, y2),
                         (x1 - dw / 2, y1, x2 + dw / 2, y2), (x1, y1, x2 + dw, y2), (x1 - dw, y1, x2, y2)]
                foreign = [r.box() for r in cv.rects if r.layer == L and r.net != net
                           and _overlaps(r.box(), (x1 - 2, y1 - 2, x2 + 2, y2 + 2))]
                for c in cands:
                    c = tuple(snap(v) for v in c)
                    if all(max(f[0] - c[2], c[0] - f[2], f[1] - c[3], c[1] - f[3]) >= sp - 1e-9 or
                           (max(f[0] - c[2], c[0] - f[2], 0) ** 2 + max(f[1] - c[3], c[1] - f[3], 0) ** 2) >= sp * sp - 1e-9
                           for f in foreign):
                        cv.rect(L, *c, net)
                        n += 1
                        break
    return n


def _keepouts(cv):
    """Temporary met3 blockers: 1.34 um around every capm (Magic), met3.s.wide around wide met3."""
    ko = R("capm.othermet3.s") - R("met3.s")
    kw = R("met3.s.wide") - R("met3.s")
    bl = [cv.rect("met3", r.x1 - ko, r.y1 - ko, r.x2 + ko, r.y2 + ko, "__capm_keepout__")
          for r in list(cv.rects) if r.layer == "capm"]
    bl += [cv.rect("met3", r.x1 - kw, r.y1 - kw, r.x2 + kw, r.y2 + kw, "__capm_keepout__")
           for r in list(cv.rects)
           if r.layer == "met3" and r.net != "__capm_keepout__" and min(r.x2 - r.x1, r.y2 - r.y1) > R("met3.wide")]
    return bl


LEFT = ("vdd", "vss", "vref", "ibias_pix")    # met4 busses over the pixel's left edge
LAYERS4 = LAYERS + ("met4",)
SHIELD = False        # a vss met4 line along each row's top edge: tried, left the row-to-row coupling unchanged (docs/column.md)
# the met2 strip right of the pixel, from the pixel outwards (issue 30): a vss shield along the
# pixel's edge, the outputs, a vss shield, the clocks, a free track, a vss shield at the column
# edge (the next column's pixel lies beyond it); the free track is dropped, then the edge
# shield, when the strip is short
OUTPUTS = tuple(f"pix{k}" for k in range(1, colmod.ROWS + 1))
STRIP = ("|",) + OUTPUTS + ("|", "phi1", "phi1b", "", "|")


def _strip(pix, px0):
    """Bus plan: ({net: (layer, x centre)} for SHARED and 'pix1'..'pix8', [x of the met2 vss
    shields]). Fourteen busses do not fit the 3.6 um right of the pixel in one layer band, and a
    bus is only reachable when every layer below it is free at its x (a route crosses the busses
    nearer the pixel on a lower layer and climbs at its own bus). So: four shared DC nets on met4
    over the pixel's left edge (0..2.7 um, left of its fg met4 riser; nothing else on met4
    there), and right of the pixel the met2 strip of STRIP (one spacing off the pixel's met2) to
    the column edge."""
    import math
    g = 0.05
    w4, s4 = R("route.w.met4"), R("met4.s")
    w2, s2 = R("route.w.met2"), R("met2.s")
    # bus pitch: a via pad on the bus (wider than the bus) keeps the spacing to the next bus
    h4 = max(_pad_half("via3", "met4"), w4 / 2)
    h2 = max(_pad_half("via", "met2"), _pad_half("via2", "met2"), w2 / 2)
    # the met3 pads under the via3s (step-down at the foot, stacks from the pixel) side by side too
    h3 = _pad_half("via3", "met3")
    p4 = math.ceil(max(h4 + s4 + w4 / 2, 2 * h3 + R("met3.s")) / g - 1e-9) * g
    p2 = math.ceil((h2 + s2 + w2 / 2) / g - 1e-9) * g
    xs = {}
    x4 = math.ceil(h4 / g - 1e-9) * g
    for i, net in enumerate(LEFT):
        xs[net] = ("met4", round(x4 + i * p4, 3))
    m4 = min(r.x1 for r in pix.rects if r.layer == "met4") + px0
    if xs[LEFT[-1]][1] + h4 + s4 > m4 + 1e-9:
        raise RouteError("strip", f"left met4 busses run into the pixel's met4 at x={m4:.2f}")
    x2 = math.ceil((max(r.x2 for r in pix.rects if r.layer == "met2") + px0 + s2 + h2) / g - 1e-9) * g
    # the clock roof (clock_roof) starts half a via2 pad left of the inner shield and must keep
    # capm.othermet3.s from the pixel's capm and met3.s from its met3 (issue 43: the pixel's
    # met2 ended 1.6 um further left and the strip, started from it, brought the roof over the
    # Cs plates' edge); the strip starts far enough right for that
    h3r = _pad_half("via2", "met3")
    cap = max((r.x2 for r in pix.rects if r.layer == "capm"), default=-1e9) + px0 + R("capm.othermet3.s")
    m3 = max((r.x2 for r in pix.rects if r.layer == "met3" and r.net != "vss"), default=-1e9) + px0 + R("met3.s")
    for _ in range(2):                 # the plan (and so the inner shield's track) follows x2
        room = int(math.floor((WIDTH - h2 - x2) / p2 + 1e-9)) + 1    # tracks that fit
        plan = list(STRIP)
        while len(plan) > room and "" in plan:
            plan.remove("")
        if len(plan) > room:
            plan = plan[:-1]                                          # the edge shield
        inner = plan.index("|", 1) if plan.count("|") > 1 else None
        if inner is None:
            break
        x2_roof = math.ceil((max(cap, m3) + h3r - inner * p2) / g - 1e-9) * g
        if x2_roof <= x2 + 1e-9:
            break
        x2 = x2_roof
    need = [n for n in STRIP if n not in ("", "|")]
    if len(plan) > room or "|" not in plan or any(n not in plan for n in need):
        raise RouteError("strip", f"busses do not fit the {WIDTH} um column ({room} tracks from x={x2:.2f})")
    shields = []
    for i, net in enumerate(plan):
        x = round(x2 + i * p2, 3)
        if net == "|":
            shields.append(x)
        elif net:
            xs[net] = ("met2", x)
    return xs, shields


def _bus_w(L):
    return R(f"route.w.{L}")


def clock_shield(t, shields, y1, y2):
    """The strip's vss shields (met2, y1..y2)."""
    w2 = _bus_w("met2")
    for x in shields:
        t.rect("met2", x - w2 / 2, y1, x + w2 / 2, y2, "vss")


ROOF_VIA_DY = 10.0


def inner_shield(xs, shields) -> float:
    """The shield between the outputs and the clocks."""
    return max(x for x in shields if x < xs["phi1"][1])


def clock_roof(t, xs, shields):
    """A vss met3 roof over the clocks, the tile's height, from the inner shield to the edge
    shield (or 1 um past phi1b), tied to each by a via2 every ROOF_VIA_DY: with the shields it
    screens the clocks from the sense plate's edge above and the outputs beside. It keeps
    capm.othermet3.s from every capm and met3.s from other met3, else a RouteError."""
    h3 = _pad_half("via2", "met3")
    xi = inner_shield(xs, shields)
    edge = [x for x in shields if x > xs["phi1b"][1]]
    x1 = snap(xi - h3)
    x2 = snap(edge[0] + h3) if edge else snap(xs["phi1b"][1] + 1.0)
    cap = max((r.x2 for r in t.rects if r.layer == "capm"), default=-1e9)
    m3 = max((r.x2 for r in t.rects if r.layer == "met3" and r.net != "vss" and r.x2 < x1), default=-1e9)
    if x1 < cap + R("capm.othermet3.s") - 1e-9 or x1 < m3 + R("met3.s") - 1e-9:
        raise RouteError("vss", f"the clock roof at x={x1:.2f} is too near the pixel's capm/met3 "
                                f"(x={max(cap, m3):.2f})")
    t.rect("met3", x1, 0.0, x2, PITCH, "vss")
    y = ROOF_VIA_DY / 2
    while y < PITCH:
        for x in [xi] + edge:
            via(t, "via2", x, y, "vss")
        y += ROOF_VIA_DY


def clock_stub(t, net, pin, xb, shields):
    """A clock's join from its pixel pin (li, at the pixel's right edge) to its bus at xb: li
    straight out under the output busses and the shields, climbing to met2 at the bus (mcon +
    via), under a vss met1 strip from the pin to just before the climb, tied by a via to every
    shield it passes under: the strip lies between the stub and every output bus it crosses, so
    a crossing leaves only the fringe around the strip's edges (~0.004 fF extracted, issue 30)."""
    y = snap((pin[1] + pin[3]) / 2)
    hl = R("route.w.li") / 2
    h1 = max(_pad_half("mcon", "met1"), _pad_half("via", "met1"))
    t.rect("li", pin[0], y - hl, snap(xb + _pad_half("mcon", "li")), y + hl, net)
    # the strip: over the pin from one spacing past the pixel's own met1 on it (where its clock
    # lands) to one spacing before the climb's met1 pad, wide enough that the stub's edges lie
    # well inside it (vss shapes do not limit it; the two clocks' strips stay apart, rules.py)
    s1 = R("met1.s")
    hs = snap(hl + R("plan.column.clk.shield.over"))
    band = [r for r in t.rects if r.layer == "met1" and r.y2 > y - hs - s1 and r.y1 < y + hs + s1]
    x1 = snap(max([pin[0]] + [r.x2 + s1 for r in band if r.x1 < pin[2] and r.net != "vss"]))
    x2 = snap(xb - h1 - s1)
    foreign = [r for r in band if r.net not in ("vss", None, net) and r.x2 > x1 - s1 and r.x1 < x2 + s1]
    ties = [x for x in shields if x1 + h1 <= x <= x2 - h1]
    if foreign or not ties:
        raise RouteError(net, f"no room for the shield over the clock stub at y={y:.2f} "
                              f"({len(foreign)} met1 shape(s) in the way, {len(ties)} shield(s) over it)")
    t.rect("met1", x1, y - hs, x2, y + hs, "vss")
    for x in ties:
        via(t, "via", x, y, "vss")
    via(t, "mcon", xb, y, net)
    via(t, "via", xb, y, net)


def pixel_tile(pix, k, xs, shields=(), log=print):
    """Row k of the column: the pixel (lower-left of its box at (px0, 0) of a PITCH-tall tile),
    the strip busses through the tile (shared nets all rows, pixel outputs j >= k; pix{k} ends
    in this tile), the clock shields and roof, each clock pin joined to its bus by a shielded
    stub (clock_stub), the pixel's other shared nets and its output joined to their busses by
    the router, the inner shield to the pixel's vss. Nets: SHARED, 'fgK'/'pixK' (K = k), every
    pixel-internal net under prefix 'P'."""
    pb = pix.bbox()
    px0, py0 = snap(-pb[0]), snap(-pb[1] + (PITCH - (pb[3] - pb[1])) / 2)
    t = Canvas(f"tile{k}")
    pm = {p: PIX_NET.get(p, p) for p in pix.ports}
    pm["fg"], pm["out"] = f"fg{k}", f"pix{k}"
    placed = t.place(pix, dx=px0, dy=py0, netmap=pm, prefix="P")
    terms = defaultdict(list)
    for net, ts in pix.terms.items():
        if net in pm:
            for L, b in ts:
                if L in LAYERS:
                    terms[pm[net]].append((L, (b[0] + px0, b[1] + py0, b[2] + px0, b[3] + py0)))
    bus = {}
    out_y = None
    for net, (L, xc) in xs.items():
        w = _bus_w(L)
        if net.startswith("pix"):
            j = int(net[3:])
            if j < k:
                continue
        bus[net] = t.rect(L, xc - w / 2, 0.0, xc + w / 2, PITCH, net)
    if shields:
        clock_shield(t, shields, 0.0, PITCH)
        clock_roof(t, xs, shields)
        for c in CLOCKS:
            pin = pix.ports[c]
            if pin.layer != "li":
                raise RouteError(c, f"pixel {k}: the clock pin is on {pin.layer}, the stub starts on li")
            clock_stub(t, c, (pin.box[0] + px0, pin.box[1] + py0, pin.box[2] + px0, pin.box[3] + py0),
                       xs[c][1], shields)
    # a vss met4 shield along the row's top edge, just past the sense plate's top edge and
    # before the next row's Cf row (its `out` met3/met2 at the bottom of that pixel): without it
    # the plate's edge couples ~0.9 fF to the next row's output (crosstalk 0.32 mV, extracted)
    if SHIELD:
        top5 = max(r.y2 for r in t.rects if r.layer == "met5")
        x5 = max(r.x2 for r in t.rects if r.layer == "met5")
        L, xv = xs["vss"]
        w4 = R("met4.w")
        y1 = snap(top5 + 0.05)
        if y1 + w4 > PITCH - R("met4.s") / 2:
            raise RouteError("vss", f"row {k}: no room for the shield above the plate")
        t.rect("met4", xv - _bus_w(L) / 2, y1, x5, y1 + w4, "vss")
    blockers = _keepouts(t)
    # a frame on every routing layer: the routes stay inside the tile (the neighbours' shapes
    # are not in it; the row pitch and the column width are the pixel pitch)
    for L in LAYERS4:
        e = R(f"{L}.s")          # a route's edge may reach the column edge, not past it
        for fb in ((-30.0, -30.0, WIDTH + 30.0, 0.0), (-30.0, PITCH, WIDTH + 30.0, PITCH + 30.0),
                   (-30.0, -30.0, -e, PITCH + 30.0), (WIDTH + e, -30.0, WIDTH + 30.0, PITCH + 30.0)):
            blockers.append(t.rect(L, *fb, "__capm_keepout__"))
    # met4 only in the left band (the met4 busses): none under the sense plate
    m4x = min(r.x1 for r in t.rects if r.layer == "met4" and r.net != "__capm_keepout__"
              and not (r.net in xs and xs[r.net][0] == "met4"))
    blockers.append(t.rect("met4", m4x, -30.0, WIDTH + 30.0, PITCH + 30.0, "__capm_keepout__"))
    errors = []
    # the output joins below the pixel's top band, where its clocks run to their pins
    top = pix.meta["boxes"][OTA_TOP_BAND][1] + py0 if shields else PITCH
    for net in (f"pix{k}",) + tuple(n for n in SHARED if not (shields and n in CLOCKS)):
        ts = terms[net]
        if not ts:
            raise RouteError(net, f"pixel {k}: no terminal")
        r = bus[net]
        bt = (r.layer, (r.x1, 0.5, r.x2, PITCH - 0.5))
        ok = route_any(t, net, ts, bt, (0.0, 0.0, WIDTH, top if net.startswith("pix") else PITCH), layers=LAYERS4)
        log(f"tile {k}: {net} {'ok' if ok else 'FAILED'}")
        if not ok:
            errors.append(f"{net}: pixel {k}: no terminal reaches the bus")
    if shields:
        # the inner shield to the pixel's vss (the stubs' strips and the roof tie the others to it)
        w2 = _bus_w("met2")
        xi = inner_shield(xs, shields)
        ok = route_any(t, "vss", terms["vss"], ("met2", (xi - w2 / 2, 0.5, xi + w2 / 2, PITCH - 0.5)),
                       (0.0, 0.0, WIDTH, PITCH), layers=LAYERS4)
        log(f"tile {k}: vss shield {'ok' if ok else 'FAILED'}")
        if not ok:
            errors.append(f"vss: pixel {k}: the clock shield does not reach the pixel's vss")
    ids = {id(b) for b in blockers}
    t.rects = [r for r in t.rects if id(r) not in ids]
    cleanup_window(t, (-5, -5, WIDTH + 5, PITCH + 5), layers=LAYERS4)
    fix_min_area(t)
    # one HVI over the whole row (the pixel's own HVI stops 0.2-0.4 um inside its box, so two
    # rows 70 um apart would leave a gap below hvi.2a): the rows' HVI abut into one
    hv = [r for r in t.rects if r.layer == "hvi"]
    t.rect("hvi", min(r.x1 for r in hv), 0.0, max(r.x2 for r in hv), PITCH)
    # the pixel output bus of row k runs the whole height of its own row and ends at the tile edge
    t.meta = {"errors": errors, "pixel_at": (px0, py0)}
    return t


def build(name=CELL, texts=None, partial=False, rows=None, log=print):
    import time
    from . import block_canvas
    t0 = time.time()
    sz = netlist.sizes()
    texts = texts or {c: netlist.render(c).read_text() for c in (colmod.PIXEL, colmod.BUFFER)}
    col_text = colmod.top_text(texts)
    pix = block_canvas(colmod.PIXEL, texts[colmod.PIXEL], store=False)   # the pixel `make layout` drew
    buf = block_canvas(colmod.BUFFER, texts[colmod.BUFFER])
    log(f"blocks {time.time() - t0:.0f}s")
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

    # ---------------------------------------------------------------- pixel rows (tiles)
    pb = pix.bbox()
    px0 = snap(-pb[0])
    xs, shields = _strip(pix, px0)
    ybus0 = snap(foot_top + GAP)
    y0 = snap(ybus0 + 8.0)                     # room for the busses to turn into the foot
    nrow = rows or colmod.ROWS                 # rows < 8: a debugging cut of the column
    pix_at = []
    errors = []
    import os
    from concurrent.futures import ProcessPoolExecutor
    # LAYOUT_JOBS=2 routes two rows at once; 1 by default (in `make test` the layout runs
    # beside the schematic benches, which take the machine's two jobs)
    jobs = max(1, min(int(os.environ.get("LAYOUT_JOBS", "1")), 2))
    if jobs > 1:
        with ProcessPoolExecutor(jobs) as ex:
            tiles = list(ex.map(pixel_tile, [pix] * nrow, range(1, nrow + 1), [xs] * nrow, [shields] * nrow))
    else:
        tiles = [pixel_tile(pix, k, xs, shields, log=log) for k in range(1, nrow + 1)]
    for k, tile in zip(range(1, nrow + 1), tiles):
        errors += tile.meta["errors"]
        dy = snap(y0 + (k - 1) * PITCH)
        tm = {n: n for n in SHARED + tuple(f"pix{j}" for j in range(1, colmod.ROWS + 1)) + (f"fg{k}",)}
        cv.place(tile, dx=0.0, dy=dy, netmap=tm, prefix=f"Xpix{k}")
        pix_at.append((tile.meta["pixel_at"][0], dy + tile.meta["pixel_at"][1]))
        log(f"tile {k} {time.time() - t0:.0f}s")
    # bus stubs from the foot up to the first tile
    bus = {}
    for net, (L, xc) in xs.items():
        if net.startswith("pix") and int(net[3:]) > nrow:
            continue
        w = _bus_w(L)
        if L == "met4":             # the foot routes on li..met3: the met4 busses step down
            cv.rect("met4", xc - w / 2, y0 - 2.0, xc + w / 2, y0, net)
            via(cv, "via3", xc, y0 - 1.5, net)
            L, w = "met3", _bus_w("met3")
            bus[net] = cv.rect(L, xc - w / 2, ybus0, xc + w / 2, y0 - 1.2, net)
        elif net in CLOCKS and shields:
            # no foot device takes a clock: its bus starts at the first row, its pin there, and
            # the outputs' joins into the foot pass no clock
            bus[net] = cv.rect(L, xc - w / 2, y0, xc + w / 2, y0 + 1.0, net)
        else:
            bus[net] = cv.rect(L, xc - w / 2, ybus0, xc + w / 2, y0, net)

    # ---------------------------------------------------------------- foot routing
    blockers = _keepouts(cv)
    unrouted = []

    def bus_term(net, ya, yb):
        r = bus[net]
        return (r.layer, (r.x1, max(r.y1, ya), r.x2, min(r.y2, yb)))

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
            if not route_local(cv, net, ts):
                unrouted.append(net)
                errors.append(f"{net}: foot")
                log(f"foot: {net} unrouted")
    # shared busses not used by the foot devices: joined to the foot's rings or pins below
    ids = {id(b) for b in blockers}
    cv.rects = [r for r in cv.rects if id(r) not in ids]
    fb = (min(b[0] for b in boxes.values()), bb[3] + by - 10.0,
          max(max(b[2] for b in boxes.values()), WIDTH) + 5.0, y0 + 3.0)
    cleanup_window(cv, (fb[0] - 5, fb[1], fb[2] + 20, fb[3]))
    fix_min_area(cv, win=(fb[0] - 5, fb[1], fb[2] + 20, fb[3]))
    hvi_cover(cv, list(boxes.values()))
    log(f"foot {time.time() - t0:.0f}s")

    # ---------------------------------------------------------------- pins
    pins = colmod.subckt_pins(col_text, CELL)
    for p in pins:
        if p in bus:
            r = bus[p]
            cv.port(p, r.layer, (r.x1, r.y1, r.x2, r.y1 + 1.0))
        elif p.startswith("fg") and p[2:].isdigit() and int(p[2:]) <= nrow:
            k = int(p[2:])
            c = pix.ports["fg"].box
            ax, ay = pix_at[k - 1]
            cv.port(p, "met5", (c[0] + ax, c[1] + ay, c[2] + ax, c[3] + ay))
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
    for k in range(1, nrow + 1):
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
               "busses": {n: (L, x) for n, (L, x) in xs.items()}, "shields_x": shields,
               "route_errors": errors}
    if errors and not partial:
        raise RouteError(",".join(unrouted) or "pixel", f"{CELL}: unrouted: " + " | ".join(errors[:8]))
    return cv
