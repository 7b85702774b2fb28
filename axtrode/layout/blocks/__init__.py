"""Block generators (isfet_pixel, classab_buffer) on the layout kit.

generate() writes build/layout/<cell>.gds, <cell>.spice (the LVS schematic: the rendered
block netlist plus the dummies the layout carries, see common.lvs_schematic) and <cell>.json.
"""
from __future__ import annotations

import json
from pathlib import Path

from ... import netlist
from ..kit import LAYOUT_DIR
from .common import lvs_schematic, subckt_pins

BLOCKS = ("isfet_pixel",)


def _builder(cell):
    if cell == "isfet_pixel":
        from .pixel import build
        return build
    if cell == "classab_buffer":
        from .buffer import build
        return build
    raise KeyError(f"no block generator {cell!r}")


def generate(only=None, folder: Path = LAYOUT_DIR):
    out = []
    for cell in BLOCKS:
        if only and cell not in only:
            continue
        rendered = netlist.render(cell)
        cv = _builder(cell)(cell)
        pins = subckt_pins(rendered, cell)
        missing = sorted(set(pins) - set(cv.ports))
        if missing:
            raise RuntimeError(f"{cell}: layout lacks pins {missing}")
        folder.mkdir(parents=True, exist_ok=True)
        gds = folder / f"{cell}.gds"
        cv.write_gds(gds)
        lvs_schematic(rendered, cell, cv, folder / f"{cell}.spice")
        (folder / f"{cell}.json").write_text(json.dumps(
            {"cell": cell, "kind": "block", "pins": pins, "ports": sorted(cv.ports),
             "devices": len(cv.devices), "meta": getattr(cv, "meta", {})}, indent=1))
        out.append(gds)
    return out
