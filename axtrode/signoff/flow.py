"""One cell through every sign-off step, as result records (view=layout, corner=layout)."""
from __future__ import annotations

import json
import re
from pathlib import Path

import klayout.db as kdb

from .. import results
from ..paths import BUILD
from . import tools
from .ringcheck import ring_check

STEPS = ("drc_magic", "drc_klayout", "drc_pin_label", "drc_zeroarea", "lvs", "antenna", "guard_ring")


def _rec(cell, param, value, unit="count", error=None, **detail):
    return results.record(cell, param, "layout", "layout", value, unit, error, **detail)


def cell_area(gds: Path, cell: str) -> float:
    ly = kdb.Layout()
    ly.read(str(gds))
    b = ly.cell(cell).dbbox()
    return b.width() * b.height()


# laid-out blocks (not kit cells): extra size rows and the PEX netlist for the benches
BLOCK_DIMS = {"isfet_pixel": ("pixel_width", "pixel_height"),
              "isfet_refpixel": ("pixel_width", "pixel_height"),
              "isfet_frontend": ("frontend_width", "frontend_height")}
PEX_DIR = BUILD / "pex"
# blocks whose PEX netlist the extracted benches use, with the nets whose wiring R Magic's
# extresist adds (C is extracted everywhere): the high-impedance gate (fg) and the outputs
# that drive the caps and the column line. None in the pixel (issue 9): its fg and out wiring
# is 1-840 Ohm against fF (RC ~ 1e-13 s, nothing at the Hz and fA a hold is about), while
# Ohm-level resistors between the sub-nodes of the floating gate leave its fA charge balance
# to the solver's roundoff (eps*G*V, docs/pixel.md; the benches' branch form of R,
# ngspice.branch_resistors, is what the front-end's R on fg uses): the pixel's extracted hold
# is held C-only, as the schematic (-0.002 mV/s at 27 C).
PEX_NETS = {"isfet_pixel": (), "isfet_refpixel": (), "classab_buffer": ("out",),
            "isfet_frontend": ("fg", "pix_out", "out"), "isfet_column": ("col", "out"),
            "isfet_diff": ("fg", "pix_out", "out", "fg_ref", "ref_out", "out_ref")}
PEX_CELLS = tuple(PEX_NETS)
# the nets Cf lies between, per cell (the pixel's own output; the front-end's pixel output)
CF_NETS = {"isfet_pixel": ("fg", "out"), "isfet_frontend": ("fg", "pix_out")}


def cell_dims(gds: Path, cell: str):
    ly = kdb.Layout()
    ly.read(str(gds))
    b = ly.cell(cell).dbbox()
    return b.width(), b.height()


def write_pex(cell: str, pex: Path, schematic: Path, dest_dir: Path = None) -> Path:
    """Magic's parasitic netlist (devices + coupling/ground C) as build/pex/<cell>.spice:
    the .subckt keeps the schematic's name and pin order (Magic orders pins its own way),
    and Magic's substrate node VSUBS becomes vss (the substrate is tied to vss by the p+
    rings). Fails when the pin sets differ."""
    dest_dir = Path(dest_dir or PEX_DIR)
    text = Path(pex).read_text()
    m = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", Path(schematic).read_text(), re.M | re.I)
    if not m:
        raise ValueError(f"{schematic}: no .subckt {cell}")
    want = m.group(1).split()
    # Magic wraps a long pin list onto '+' continuation lines (the column's 22 pins)
    mp = re.search(rf"^\.subckt\s+{cell}\b(.*(?:\n\+.*)*)$", text, re.M | re.I)
    if not mp:
        raise ValueError(f"{pex}: no .subckt {cell}")
    have = mp.group(1).replace("\n+", " ").split()
    if sorted(have) != sorted(want):
        raise ValueError(f"{pex}: pins {sorted(have)} differ from the schematic's {sorted(want)}")
    text = text[:mp.start()] + f".subckt {cell} {' '.join(want)}" + text[mp.end():]
    text = re.sub(r"\bVSUBS\b", "vss", text)
    body = text.split("\n")
    hdr = [f"* {cell}: parasitic netlist (Magic extraction, coupling and ground C), written by",
           f"* axtrode.signoff from the signed-off layout; pins in the schematic's order"]
    dest_dir.mkdir(parents=True, exist_ok=True)
    dest = dest_dir / f"{cell}.spice"
    dest.write_text("\n".join(hdr + body))
    return dest


def signoff_cell(cell, gds: Path, schematic: Path, work: Path, resist="default", steps=STEPS) -> list:
    """resist: "default" = the cell's PEX_NETS list (none for kit cells), "all", or a list/None."""
    if resist == "default":
        resist = PEX_NETS.get(cell)
    work.mkdir(parents=True, exist_ok=True)
    recs = []
    if not Path(gds).is_file():
        return [_rec(cell, p, None, error=f"no GDS {gds}") for p in steps]
    # what each count was made from: a planted fault's clean check reads the count instead of
    # running the tool again only when its clean copy has these digests (faultlib/block_faults.py)
    try:
        made_from = {"gds": tools.gds_digest(gds), "schematic": tools.file_digest(schematic)}
    except Exception as e:  # noqa: BLE001  (an unreadable GDS: every tool below records its own error)
        made_from = {"error": f"{type(e).__name__}: {e}"}

    def step(param, fn):
        try:
            r = fn()
            detail = {k: v for k, v in r.items() if k != "count"}
            recs.append(_rec(cell, param, r["count"], made_from=made_from,
                             **json.loads(json.dumps(detail, default=str))))
            return r
        except Exception as e:  # a tool failure is a record with value None, never a skip
            recs.append(_rec(cell, param, None, error=f"{type(e).__name__}: {e}"))
            return None

    if "drc_magic" in steps:
        step("drc_magic", lambda: tools.magic_drc(gds, cell, work / "drc_magic"))
    if "drc_klayout" in steps:
        step("drc_klayout", lambda: tools.klayout_drc(gds, cell, work / "drc_klayout"))
    for p in tools.KIT_DECKS:
        if p in steps:
            step(p, lambda p=p: tools.klayout_kit_deck(gds, cell, work / p, p))
    if "lvs" in steps:
        def lvs():
            if not Path(schematic).is_file():
                raise FileNotFoundError(f"no schematic netlist {schematic}")
            ex = tools.magic_extract(gds, cell, work / "extract", pex=True, resist=resist)
            r = tools.netgen_lvs(ex["lvs"], schematic, cell, work / "extract")
            r["pex"] = str(ex["pex"])
            return r
        step("lvs", lvs)
    if "antenna" in steps:
        step("antenna", lambda: tools.magic_antenna(gds, cell, work / "antenna"))
    if "guard_ring" in steps:
        step("guard_ring", lambda: ring_check(gds, cell))
    try:
        recs.append(_rec(cell, "area", cell_area(gds, cell), unit="um2"))
    except Exception as e:  # noqa: BLE001
        recs.append(_rec(cell, "area", None, unit="um2", error=str(e)))
    if cell in BLOCK_DIMS:
        try:
            wh = cell_dims(gds, cell)
        except Exception as e:  # noqa: BLE001
            wh = (None, None)
            err = str(e)
        for p, v in zip(BLOCK_DIMS[cell], wh):
            recs.append(_rec(cell, p, v, unit="um", **({} if v is not None else {"error": err})))
    return recs


def failing_counts(recs) -> list:
    """Every sign-off figure of a cell that is not a clean zero: a count above zero, or a
    step that did not run (value None)."""
    bad = []
    for r in recs:
        if r["value"] is None:
            bad.append(f"{r['parameter']}: not measured ({r.get('error', 'no value')})")
        elif r["unit"] == "count" and r["value"] != 0:
            bad.append(f"{r['parameter']} = {int(r['value'])}")
    missing = [p for p in STEPS if not any(r["parameter"] == p for r in recs)]
    return bad + [f"{p}: not run" for p in missing]


def block_pex(cell, recs, schematic: Path, dest_dir: Path = None) -> Path | None:
    """Publish the PEX netlist of a block for the extracted-view benches only when EVERY
    sign-off count of the cell is zero (both DRC decks, the kit's extra decks, LVS, antenna,
    ring check): the benches must never run on a layout that is not signed off. Otherwise any
    old netlist is removed. build/pex/<cell>.json says what was published, or why not."""
    dest_dir = Path(dest_dir or PEX_DIR)
    dest = dest_dir / f"{cell}.spice"
    info = dest_dir / f"{cell}.json"
    lvs = next((r for r in recs if r["parameter"] == "lvs"), None)
    pex = (lvs or {}).get("detail", {}).get("pex")
    why = failing_counts(recs)
    if not why and (not pex or not Path(pex).is_file()):
        why = ["no parasitic netlist from the extraction"]
    dest_dir.mkdir(parents=True, exist_ok=True)
    if why:
        if dest.exists():
            dest.unlink()
        info.write_text(json.dumps({"cell": cell, "published": False, "why": why}, indent=1))
        return None
    p = write_pex(cell, Path(pex), schematic, dest_dir)
    meta = {"cell": cell, "published": True, "netlist": str(p), "resist_nets": list(PEX_NETS.get(cell, ()))}
    meta.update(pex_summary(p.read_text(), CF_NETS.get(cell, ("fg", "out"))))
    info.write_text(json.dumps(meta, indent=1))
    return p


def _base_net(n: str) -> str:
    # extresist splits a net into <net>.t<k> (terminals) and <net>.n<k> (internal nodes)
    return re.sub(r"\.[nt]\d+$", "", n)


def _value(tok: str) -> float:
    m = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", tok)
    mult = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(m.group(1)) * mult[m.group(2).lower()]


def pex_summary(text: str, pair=("fg", "out")) -> dict:
    """Figures of a parasitic netlist: R and C element counts, and the capacitance between the
    two nets of `pair` (for the pixel: Cf), drawn (MIM devices, the model's formula) plus
    parasitic (extracted C elements between the two nets, any node of each)."""
    from ..pdk import mim_cap_fF
    a, b = pair
    drawn = par = 0.0
    nr = nc = 0
    for line in text.splitlines():
        t = line.split()
        if not t:
            continue
        if t[0][0] in "Rr":
            nr += 1
        elif t[0][0] in "Cc" and len(t) >= 4:
            nc += 1
            if {_base_net(t[1]), _base_net(t[2])} == {a, b}:
                par += _value(t[3]) * 1e15
        elif t[0][0] in "Xx" and any("cap_mim" in x for x in t):
            if {_base_net(t[1]), _base_net(t[2])} == {a, b}:
                kv = dict(x.split("=", 1) for x in t if "=" in x)
                m = _value(kv.get("m", kv.get("mult", "1")))
                drawn += m * mim_cap_fF(_value(kv["w"]), _value(kv["l"]))
    out = {"resistors": nr, "capacitors": nc}
    if drawn:
        out.update({f"C_{a}_{b}_drawn_fF": round(drawn, 3), f"C_{a}_{b}_parasitic_fF": round(par, 3),
                    f"C_{a}_{b}_fF": round(drawn + par, 3),
                    "cf_nets": [a, b], "cf_drawn_fF": round(drawn, 3), "cf_parasitic_fF": round(par, 3),
                    "cf_fF": round(drawn + par, 3)})
    return out
