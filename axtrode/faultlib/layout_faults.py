"""Planted layout faults: each made from a real kit cell by a documented geometry edit, and
each must make its check fail while the clean cell passes the same check.

Base cell: mos("flt_nfet", "n", W=4, L=0.5, nf=4, dummies=1) (two drain columns, ring). Its
LVS reference is written by hand (tests/cases/layout/flt_nfet.spice), like the kit cells'
(netlist/kit/): the generator's own record of what it drew would match a mis-drawn primitive,
which kit_primitive_missized shows.
"""
from __future__ import annotations

import copy
import functools
from pathlib import Path

from ..faults import Fault
from ..paths import BUILD, ROOT

WORK = BUILD / "faults" / "layout"
CELL = "flt_nfet"
REF = ROOT / "tests" / "cases" / "layout" / "flt_nfet.spice"


def _base(w=4.0):
    from ..layout.prims import mos
    return mos(CELL, "n", w, 0.5, nf=4, dummies=1)


def _write(cv, tag):
    d = WORK / tag
    d.mkdir(parents=True, exist_ok=True)
    gds = d / f"{CELL}.gds"
    cv.write_gds(gds)
    return gds, REF, d


# ---------------------------------------------------------------- the checks
def _ring_fails(gds, sch, d):
    from ..signoff.ringcheck import ring_check
    return ring_check(gds, CELL)["count"] > 0


def _drc_fails(gds, sch, d):
    from ..signoff import tools
    m = tools.magic_drc(gds, CELL, d / "drc_magic")["count"]
    k = tools.klayout_drc(gds, CELL, d / "drc_klayout")["count"]
    return m > 0 and k > 0          # caught only if BOTH decks flag it


def _lvs(gds, sch, d):
    from ..signoff import tools
    ex = tools.magic_extract(gds, CELL, d / "extract", pex=False)
    return tools.netgen_lvs(ex["lvs"], sch, CELL, d / "extract")


def _lvs_fails(gds, sch, d):
    return _lvs(gds, sch, d)["count"] > 0


def _lvs_property_fails(gds, sch, d):
    r = _lvs(gds, sch, d)
    return r["count"] > 0 and (r["property_errors"] > 0 or any("Property" in e or "properties" in e
                                                               for e in r["errors"]))


@functools.lru_cache(maxsize=None)
def _clean_passes(check_name) -> bool:
    check = {"ring": _ring_fails, "drc": _drc_fails, "lvs": _lvs_fails,
             "lvsprop": _lvs_property_fails}[check_name]
    return not check(*_write(_base(), f"clean_{check_name}"))


def _plant(check_name, edit, tag):
    check = {"ring": _ring_fails, "drc": _drc_fails, "lvs": _lvs_fails,
             "lvsprop": _lvs_property_fails}[check_name]
    if not _clean_passes(check_name):
        return False                 # a check that fails the clean cell proves nothing
    cv = edit(copy.deepcopy(_base()))
    return check(*_write(cv, tag))


# ---------------------------------------------------------------- the edits
def _drop_ring(cv):
    """Every tap rectangle removed (the guard ring's diffusion); its metal stays."""
    cv.rects = [r for r in cv.rects if r.layer != "tap"]
    return cv


def _pull_strap(cv):
    """The source strap (met1, net S) extended down to 0.07 um from the ring's met1."""
    strap = min((r for r in cv.rects if r.layer == "met1" and r.net == "S"), key=lambda r: r.y1)
    ring = [r for r in cv.rects if r.layer == "met1" and r.net == "B" and r.y2 <= strap.y1]
    top = max(r.y2 for r in ring)
    strap.y1 = round(top + 0.07, 3)
    return cv


def _short(cv):
    """A met1 bar drawn up from the first source column under the drain strap to the strap's top."""
    dstrap = max((r for r in cv.rects if r.layer == "met1" and r.net == "D"), key=lambda r: r.x2 - r.x1)
    cols = [r for r in cv.rects if r.layer == "met1" and r.net == "S" and (r.y2 - r.y1) > (r.x2 - r.x1)
            and dstrap.x1 <= r.x1 and r.x2 <= dstrap.x2]
    c = min(cols, key=lambda r: r.x1)
    cv.rect("met1", c.x1, c.y1, c.x2, dstrap.y2, "S")
    return cv


def _open(cv):
    """The met1 column of the rightmost drain column deleted (its li/mcon stay, floating)."""
    cols = [r for r in cv.rects if r.layer == "met1" and r.net == "D" and (r.y2 - r.y1) > (r.x2 - r.x1)]
    c = max(cols, key=lambda r: r.x1)
    cv.rects.remove(c)
    return cv


def _missize(cv):
    """Layout drawn at W=6 (fingers 1.5 um) against the W=4 schematic."""
    return _base(6.0)


def _kit_primitive_missized() -> bool:
    """A kit primitive that draws the wrong size: kit_nfet_w1_l0p5 drawn at W=1.2. The
    generator's record of what it drew says W=1.2 too, so LVS against that record matches
    (the old kit flow); against the hand reference netlist/kit/kit_nfet_w1_l0p5.spice it must
    fail with a property error. Caught = record matches AND hand reference fails."""
    from ..layout.kit import KIT_REFS
    from ..layout.prims import mos
    from ..signoff import tools
    name = "kit_nfet_w1_l0p5"
    d = WORK / "kit_primitive_missized"
    d.mkdir(parents=True, exist_ok=True)
    cv = mos(name, "n", 1.2, 0.5)
    gds = cv.write_gds(d / f"{name}.gds")
    rec = d / f"{name}_record.spice"
    rec.write_text(cv.schematic())
    ex = tools.magic_extract(gds, name, d / "extract", pex=False)
    for sub in ("lvs_record", "lvs_hand"):
        (d / sub).mkdir(exist_ok=True)
    by_record = tools.netgen_lvs(ex["lvs"], rec, name, d / "lvs_record")
    by_hand = tools.netgen_lvs(ex["lvs"], KIT_REFS / f"{name}.spice", name, d / "lvs_hand")
    print(f"  {name} drawn W=1.2: LVS vs generator record {by_record['count']} error(s), "
          f"vs hand reference {by_hand['count']} ({by_hand['errors'][:3]})")
    return by_record["count"] == 0 and by_hand["count"] > 0 and (
        by_hand["property_errors"] > 0 or any("Property" in e for e in by_hand["errors"]))


FAULTS = [
    Fault("layout_missing_guard_ring", "guard-ring check (axtrode.signoff.ringcheck)",
          lambda: _plant("ring", _drop_ring, "missing_ring"),
          "flt_nfet: all tap rectangles (the p+ ring) deleted"),
    Fault("layout_spacing_cut", "DRC (Magic drc(full) and KLayout sky130A_mr.drc)",
          lambda: _plant("drc", _pull_strap, "spacing_cut"),
          "flt_nfet: source met1 strap pulled to 0.07 um from the ring met1 (met1.2 min 0.14)"),
    Fault("layout_net_short", "LVS (netgen, strict parse)",
          lambda: _plant("lvs", _short, "short"),
          "flt_nfet: met1 bar from the first source column under the drain strap up into it (S shorted to D)"),
    Fault("layout_net_open", "LVS (netgen, strict parse)",
          lambda: _plant("lvs", _open, "open"),
          "flt_nfet: met1 of the rightmost drain column deleted (drain opened)"),
    Fault("layout_device_missized", "LVS property check (netgen)",
          lambda: _plant("lvsprop", _missize, "missized"),
          "flt_nfet drawn W=6 um against its hand-written W=4 um reference"),
    Fault("kit_primitive_missized", "kit-cell LVS against the hand reference (netlist/kit/)",
          _kit_primitive_missized,
          "kit_nfet_w1_l0p5 drawn at W=1.2: matches the generator's record, fails the hand reference"),
]
