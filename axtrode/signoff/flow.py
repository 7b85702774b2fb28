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

STEPS = ("drc_magic", "drc_klayout", "lvs", "antenna", "guard_ring")


def _rec(cell, param, value, unit="count", error=None, **detail):
    return results.record(cell, param, "layout", "layout", value, unit, error, **detail)


def cell_area(gds: Path, cell: str) -> float:
    ly = kdb.Layout()
    ly.read(str(gds))
    b = ly.cell(cell).dbbox()
    return b.width() * b.height()


# laid-out blocks (not kit cells): extra size rows and the PEX netlist for the benches
BLOCK_DIMS = {"isfet_pixel": ("pixel_width", "pixel_height")}
PEX_DIR = BUILD / "pex"
PEX_CELLS = ("isfet_pixel", "classab_buffer")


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
    mp = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    if not mp:
        raise ValueError(f"{pex}: no .subckt {cell}")
    have = mp.group(1).split()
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


def signoff_cell(cell, gds: Path, schematic: Path, work: Path, resist=False, steps=STEPS) -> list:
    work.mkdir(parents=True, exist_ok=True)
    recs = []

    def step(param, fn):
        try:
            r = fn()
            detail = {k: v for k, v in r.items() if k != "count"}
            recs.append(_rec(cell, param, r["count"], **json.loads(json.dumps(detail, default=str))))
            return r
        except Exception as e:  # a tool failure is a record with value None, never a skip
            recs.append(_rec(cell, param, None, error=f"{type(e).__name__}: {e}"))
            return None

    if not Path(gds).is_file():
        return [_rec(cell, p, None, error=f"no GDS {gds}") for p in steps]
    if "drc_magic" in steps:
        step("drc_magic", lambda: tools.magic_drc(gds, cell, work / "drc_magic"))
    if "drc_klayout" in steps:
        step("drc_klayout", lambda: tools.klayout_drc(gds, cell, work / "drc_klayout"))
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


def block_pex(cell, recs, schematic: Path) -> Path | None:
    """After a clean LVS, publish the PEX netlist of a block for the extracted-view benches;
    a cell that did not match LVS publishes nothing (and an old file is removed)."""
    dest = PEX_DIR / f"{cell}.spice"
    lvs = next((r for r in recs if r["parameter"] == "lvs"), None)
    pex = (lvs or {}).get("detail", {}).get("pex")
    if not lvs or lvs["value"] != 0 or not pex or not Path(pex).is_file():
        if dest.exists():
            dest.unlink()
        return None
    return write_pex(cell, Path(pex), schematic)
