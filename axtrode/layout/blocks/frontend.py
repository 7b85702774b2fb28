"""isfet_frontend: the pixel and its buffer as one laid-out cell (docs/layout_blocks.md).

Both blocks come from their own generators (blocks/pixel.py, blocks/buffer.py, built from the
same rendered netlists the benches simulate) and are copied in flat, their internal nets
kept apart by a prefix; only the front-end nets (axtrode.frontend.PIN_MAP) join. Floorplan:
the buffer at the bottom, the pixel above it (its met5 sense plate on top, free of other
metal), a gap of `plan.frontend.gap` between the two so wells, HVI and rings of the blocks
stay apart. The kit router joins vdd and vss of the blocks on li..met3,
keeping met3 1.34 um off every capm (Magic's rule) with temporary blockers, as the buffer
generator does. The isolation pfet XMISO (pixel out -> buffer in, axtrode/sizing/frontend.py)
is a kit pfet with its own n+ ring, placed beside the pixel above the buffer; the router joins
pix_out (pixel -> its drain), buf_in (its source -> buffer in), its gate to vss and ring to vdd. The LVS schematic is the rendered front-end netlist with each block's
dummies added inside its own subcircuit.
"""
from __future__ import annotations

from ... import frontend as fe
from ... import netlist
from ..canvas import Canvas
from ..route import RouteError
from ..rules import R, snap
from .common import bridge_pairs, close_gaps, drop_close_cuts, lvs_schematic, route_join

CELL = fe.CELL
JOIN = ("vdd", "vss")                # nets routed between the two blocks
# the isolation pfet's terminals -> front-end nets (netlist/isfet_frontend.spice.in, XMISO)
ISO_NETS = {"D": "pix_out", "G": "vss", "S": "buf_in", "B": "vdd"}


def _iso_canvas():
    from ..prims import mos
    s = netlist.sizes()["frontend"]
    return mos("iso", "p", s["iso_w"], s["iso_l"])
LAYERS = ("li", "met1", "met2", "met3")


def _netmap(sub: Canvas, cell: str):
    """Sub-cell pins -> front-end nets; every other net gets the instance prefix."""
    m = {p: fe.PIN_MAP[cell].get(p, p) for p in sub.ports}
    return m


def build(name=CELL, texts=None):
    """texts: {cell: rendered netlist text} of the two blocks (rendered here if None).
    Returns the Canvas; cv.meta['lvs'] holds the LVS schematic text."""
    from . import block_canvas
    texts = texts or {c: netlist.render(c).read_text() for c in (fe.PIXEL, fe.BUFFER)}
    # the pixel `make layout` drew just before (cached by source); drawn here on a miss (an off-size
    # pixel of a planted fault), not kept
    pix = block_canvas(fe.PIXEL, texts[fe.PIXEL], store=False)
    buf = block_canvas(fe.BUFFER, texts[fe.BUFFER])
    cv = Canvas(name)
    bb = buf.bbox()
    pb = pix.bbox()
    gap = R("plan.frontend.gap")
    # buffer with its lower-left at the origin; pixel above, its `out` over the buffer's `in`
    bx, by = snap(-bb[0]), snap(-bb[1])
    pin_in = buf.ports["in"].box
    pin_out = pix.ports["out"].box
    want = (pin_in[0] + pin_in[2]) / 2 + bx - (pin_out[0] + pin_out[2]) / 2
    px = snap(min(max(want, bb[0] + bx - pb[0]), bb[2] + bx - pb[2]))
    py = snap(bb[3] + by + gap - pb[1])
    ports = {}
    for sub, cell, dx, dy in ((buf, fe.BUFFER, bx, by), (pix, fe.PIXEL, px, py)):
        nm = _netmap(sub, cell)
        placed = cv.place(sub, dx=dx, dy=dy, netmap=nm, prefix=fe.INST[cell])
        for p, port in placed.items():
            ports.setdefault(nm[p], []).append(port)
    # the isolation pfet (XMISO, axtrode/sizing/frontend.py) beside the pixel, above the buffer
    iso = _iso_canvas()
    ib = iso.bbox()
    right = bb[2] + bx - (pb[2] + px) - 2 * gap
    ix = snap(pb[2] + px + gap - ib[0]) if right >= ib[2] - ib[0] else snap(pb[0] + px - gap - ib[2])
    iy = snap(bb[3] + by + gap - ib[1])
    iso_placed = cv.place(iso, dx=ix, dy=iy, netmap=ISO_NETS, prefix="Xiso")
    # join the shared nets: one terminal (the block's pin) per block
    ko = R("capm.othermet3.s") - R("met3.s")
    blockers = [cv.rect("met3", r.x1 - ko, r.y1 - ko, r.x2 + ko, r.y2 + ko, "__capm_keepout__")
                for r in list(cv.rects) if r.layer == "capm"]
    # and wide met3 (MIM bottom plates, the blocks' wide straps) keeps met3.s.wide (met3.3d)
    kw = R("met3.s.wide") - R("met3.s")
    blockers += [cv.rect("met3", r.x1 - kw, r.y1 - kw, r.x2 + kw, r.y2 + kw, "__capm_keepout__")
                 for r in list(cv.rects)
                 if r.layer == "met3" and min(r.x2 - r.x1, r.y2 - r.y1) > R("met3.wide")]
    unrouted = []
    # of each block's own router terminals of the net, the pair nearest each other (short
    # joins; the blocks keep their internal routing); a block without terminals: its pin
    def cands(sub, cell, dx, dy, net):
        inv = {v: k for k, v in fe.PIN_MAP[cell].items()}
        own = inv.get(net, net)
        ts = [(L, (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy))
              for L, b in getattr(sub, "terms", {}).get(own, []) if L in LAYERS]
        if not ts:
            p = sub.ports[own]
            ts = [(p.layer, (p.box[0] + dx, p.box[1] + dy, p.box[2] + dx, p.box[3] + dy))]
        return ts

    def dist(a, b):
        return (abs((a[1][0] + a[1][2]) / 2 - (b[1][0] + b[1][2]) / 2) +
                abs((a[1][1] + a[1][3]) / 2 - (b[1][1] + b[1][3]) / 2))

    def iso_term(net):
        t = next(p for k, p in iso_placed.items() if ISO_NETS[k] == net)
        return [(t.layer, t.box)]

    def block_terms(net):
        out = []
        for sub, cell, dx, dy in ((buf, fe.BUFFER, bx, by), (pix, fe.PIXEL, px, py)):
            inv = {v: k for k, v in fe.PIN_MAP[cell].items()}
            if inv.get(net, net) in sub.ports:
                out += cands(sub, cell, dx, dy, net)
        return out

    joins = [(net, cands(pix, fe.PIXEL, px, py, net), cands(buf, fe.BUFFER, bx, by, net))
             for net in JOIN]
    joins += [("pix_out", cands(pix, fe.PIXEL, px, py, "pix_out"), iso_term("pix_out")),
              ("buf_in", iso_term("buf_in"), cands(buf, fe.BUFFER, bx, by, "buf_in")),
              ("vss", iso_term("vss"), block_terms("vss")),
              ("vdd", iso_term("vdd"), block_terms("vdd"))]
    for net, ta, tb in joins:
        terms = list(min(((a, b) for a in ta for b in tb), key=lambda ab: dist(*ab)))
        if not route_join(cv, net, terms, LAYERS):
            unrouted.append(net)
    ids = {id(b) for b in blockers}
    cv.rects = [r for r in cv.rects if id(r) not in ids]
    drop_close_cuts(cv)
    bridge_pairs(cv, layers=LAYERS)
    close_gaps(cv, layers=LAYERS)
    if unrouted:
        raise RouteError(",".join(unrouted), "front-end join failed")
    # pins: every front-end pin on one of its blocks' pin shapes
    for p in fe.subckt_pins(netlist.text_of(CELL), CELL):
        if p not in ports:
            raise ValueError(f"{CELL}: no block pin for front-end pin {p}")
        port = ports[p][-1]            # the pixel's where both blocks have it
        cv.port(p, port.layer, port.box)
    # LVS schematic: each block's rendered netlist with its own dummies, then the top cell
    import tempfile
    from pathlib import Path
    parts = {}
    with tempfile.TemporaryDirectory() as d:
        for sub, cell in ((pix, fe.PIXEL), (buf, fe.BUFFER)):
            parts[cell] = lvs_schematic(texts[cell], cell, sub, Path(d) / f"{cell}.spice").read_text()
    cv.meta = {"lvs": parts[fe.PIXEL] + "\n" + parts[fe.BUFFER] + "\n" + fe.top_text(texts),
               "pixel_at": (px, py), "buffer_at": (bx, by), "unrouted": unrouted,
               "buffer_unrouted": buf.meta.get("unrouted")}
    return cv
