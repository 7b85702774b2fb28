"""One cell through every sign-off step, as result records (view=layout, corner=layout)."""
from __future__ import annotations

import json
from pathlib import Path

import klayout.db as kdb

from .. import results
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
    return recs
