"""The kit sweep: the cells `python -m axtrode.layout` generates and `make test` signs off.

Each entry builds a Canvas; the GDS and its schematic netlist (same devices, same
terminals, same dummies) go to build/layout/<name>.gds / .spice, with <name>.json holding
what the tests need (kind, centroid groups).
"""
from __future__ import annotations

import json
from collections import defaultdict
from pathlib import Path

from ..paths import BUILD, ROOT
from .canvas import Canvas
from .caps import cc_cap_array, cf_array, mim_unit
from .place import cc_mos_pair
from .prims import MosCore, guard_ring, met5_plate, mos, via_stack_pads, wells
from .route import Router
from .rules import R, snap

LAYOUT_DIR = BUILD / "layout"
# LVS references of the kit cells, written by hand from each cell's definition (not from
# the drawing code, whose own record of what it drew would match a mis-drawn primitive)
KIT_REFS = ROOT / "netlist" / "kit"


def lvs_reference(cv: Canvas) -> tuple[str, str]:
    """(netlist text, source) for LVS of a kit cell: the hand reference netlist/kit/<name>.spice
    when there is one, else the generator's record of its devices (cells made up in tests)."""
    ref = KIT_REFS / f"{cv.name}.spice"
    if ref.is_file():
        return ref.read_text(), "hand"
    return cv.schematic(), "generator"


def sense_cell(name="kit_sense", plate=12.0, reset_switch=True, sense_wl=(0.5, 0.5)) -> Canvas:
    """ISFET-style sense device: an nfet whose gate net runs up a li->met5 via stack to a met5
    plate, with a reset switch nfet whose drain is on the same net (the diffusion that keeps
    the plate antenna-safe). Routed by our router. Nets PLATE OUT S RST VREF B.
    reset_switch=False leaves the plate on a bare gate (an antenna violation, for tests)."""
    cv = Canvas(name)
    sense = MosCore("n", sense_wl[0], sense_wl[1], 1, 1, 1)
    sw = MosCore("n", 0.5, 0.5, 1, 1, 0)
    gap = 1.5
    xs = [0.0, sense.xmax + gap]
    tw = snap(R("licon.w") + 2 * R("licon.tap.enc"))
    ybot = min(sense.ybot, sw.ybot)
    ytop = max(sense.ytop, sw.ytop) + 3.0          # room for the via stack
    ring_in = (-0.8, ybot - 1.5, xs[1] + sw.xmax + 0.8, ytop + 0.5)
    ring_li = ring_in[1] - tw / 2
    terms = defaultdict(list)
    placed = [(sense, xs[0], {"D": "OUT", "G": "PLATE", "S": "S", "B": "B"})]
    if reset_switch:
        placed.append((sw, xs[1], {"D": "PLATE", "G": "RST", "S": "VREF", "B": "B"}))
    for core, x0, nm in placed:
        sub = Canvas("u")
        ports = core.draw(sub, ring_y=ring_li)
        cv.place(sub, dx=x0, netmap=nm, prefix=f"u{int(x0)}")
        for pn, (layer, (a, b, c, d)) in ports.items():
            terms[nm[pn]].append((layer, (a + x0, b, c + x0, d)))
    sx, sy = snap((ring_in[0] + ring_in[2]) / 2), snap(ytop - 1.0)
    st = via_stack_pads(cv, "met2", "met4", sx, sy, "PLATE")
    terms["PLATE"].append(("met2", st["met2"].box()))
    outer, _ = guard_ring(cv, *ring_in, "p", "B")
    wells(cv, "n", outer)
    rt = Router(cv, layers=("li", "met1", "met2"), region=ring_in, margin=0.0)
    for net in ("PLATE",):
        rt.route(net, terms[net])
    # met5 plate centred on the cell, landed on the stack's met4
    from .prims import via
    via(cv, "via4", sx, sy, "PLATE")
    cx, cy = sx, snap((outer[1] + outer[3]) / 2)
    met5_plate(cv, cx - plate / 2, cy - plate / 2, cx + plate / 2, cy + plate / 2, "PLATE")
    for net in ("OUT", "S", "RST", "VREF"):
        if net not in terms:
            continue
        layer, box = terms[net][0]
        cv.port(net, layer, box)
    cv.port("PLATE", "met5", (cx - 1, cy - 1, cx + 1, cy + 1))
    h = R("mcon.w") / 2 + R("met1.mcon.enc")
    cv.port("B", "met1", (outer[0] + tw / 2 - h, ring_li - h, outer[2] - tw / 2 + h, ring_li + h))
    return cv


# name: (builder, meta)
def _sweep(full=False):
    s = {
        "kit_nfet_w1_l0p5": (lambda n: mos(n, "n", 1.0, 0.5), {"kind": "mos"}),
        "kit_nfet_w4_l1_nf2_d1": (lambda n: mos(n, "n", 4.0, 1.0, nf=2, dummies=1), {"kind": "mos"}),
        "kit_pfet_w3_l2_nf3": (lambda n: mos(n, "p", 3.0, 2.0, nf=3), {"kind": "mos"}),
        "kit_pfet_w2_l0p5_nf2_m2_d1": (lambda n: mos(n, "p", 2.0, 0.5, nf=2, m=2, dummies=1), {"kind": "mos"}),
        "kit_mim_4x4": (lambda n: mim_unit(n, 4.0, 4.0), {"kind": "cap"}),
        "kit_cf_2x2_ring": (lambda n: cf_array(n, 2, 2, 2.0, 2.0), {"kind": "cap", "groups": ["A"]}),
        "kit_cap_ab_cc": (lambda n: cc_cap_array(n, ["DDDDDD", "DABBAD", "DBAABD", "DDDDDD"], 2.0, 2.0),
                          {"kind": "cap", "groups": ["A", "B"]}),
        "kit_pair_n_abba": (lambda n: cc_mos_pair(n, "n", 2.0, 1.0, nf=2, pattern=["ABBA"]),
                            {"kind": "mos", "groups": ["GA", "GB"]}),
        "kit_pair_p_abba2d": (lambda n: cc_mos_pair(n, "p", 1.0, 0.5, nf=1, pattern=["ABBA", "BAAB"]),
                              {"kind": "mos", "groups": ["GA", "GB"]}),
        "kit_sense": (lambda n: sense_cell(n), {"kind": "mos"}),
    }
    if full:
        s.update({
            "kit_nfet_w10_l0p5_nf5_d2": (lambda n: mos(n, "n", 10.0, 0.5, nf=5, dummies=2), {"kind": "mos"}),
            "kit_pfet_w20_l4_nf4_d1": (lambda n: mos(n, "p", 20.0, 4.0, nf=4, dummies=1), {"kind": "mos"}),
            "kit_nfet_w0p42_l8": (lambda n: mos(n, "n", 0.42, 8.0), {"kind": "mos"}),
            "kit_mim_10x10": (lambda n: mim_unit(n, 10.0, 10.0), {"kind": "cap"}),
            "kit_cf_4x2_ring": (lambda n: cf_array(n, 2, 4, 3.0, 3.0), {"kind": "cap", "groups": ["A"]}),
            "kit_cap_ab_row": (lambda n: cc_cap_array(n, ["DABBAD"], 1.5, 1.5), {"kind": "cap", "groups": ["A", "B"]}),
            "kit_pair_n_abbaabba": (lambda n: cc_mos_pair(n, "n", 1.0, 1.0, pattern=["ABBAABBA"]),
                                    {"kind": "mos", "groups": ["GA", "GB"]}),
            "kit_pair_n_abba2d_nf2": (lambda n: cc_mos_pair(n, "n", 2.0, 0.5, nf=2, pattern=["ABBA", "BAAB"]),
                                      {"kind": "mos", "groups": ["GA", "GB"]}),
            "kit_pair_p_abba_unsym": (lambda n: cc_mos_pair(n, "p", 2.0, 1.0, pattern=["ABBA"], symmetric=False),
                                      {"kind": "mos", "groups": ["GA", "GB"]}),
        })
    return s


def sweep_names(full=False):
    return list(_sweep(full))


def build(name, full=True) -> Canvas:
    s = _sweep(full=True)
    if name not in s:
        raise KeyError(f"no kit cell {name!r}; have {sorted(s)}")
    return s[name][0](name)


def write_cell(cv: Canvas, folder: Path, meta=None) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / f"{cv.name}.gds"
    cv.write_gds(gds)
    text, source = lvs_reference(cv)
    (folder / f"{cv.name}.spice").write_text(text)
    (folder / f"{cv.name}.json").write_text(json.dumps(
        {"cell": cv.name, **(meta or {}), "lvs_reference": source, "ports": sorted(cv.ports),
         "devices": len(cv.devices)}, indent=1))
    return gds


def generate(full=False, folder: Path = LAYOUT_DIR, only=None):
    out = []
    for name, (fn, meta) in _sweep(full).items():
        if only and name not in only:
            continue
        cv = fn(name)
        out.append(write_cell(cv, folder, meta))
    return out
