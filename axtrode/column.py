"""isfet_column: eight pixels, row switches, decoder and the column buffer; one place for how
they connect.

netlist/isfet_column.spice.in holds the column's own cells (decoder gates) and the top cell;
render() writes build/netlist/isfet_column.spice = rendered isfet_pixel + rendered
classab_buffer + the column template, so the column benches and the LVS schematic use the
very subcircuits the block benches simulate: a change of the pixel or buffer template or
sizes is followed. Every instance of a pixel or of the buffer is checked against the
sub-cell's pin NAMES (PIN_MAP), so a pin added or reordered in a block template fails here by
name instead of miswiring.
"""
from __future__ import annotations

from pathlib import Path

from . import netlist

CELL = "isfet_column"
PIXEL, BUFFER = "isfet_pixel", "classab_buffer"
ROWS = 8


def pin_map(cell: str, k: int | None = None) -> dict:
    """sub-cell pin -> column net for pixel row k (1..8) or the buffer."""
    if cell == PIXEL:
        return {"ibias": "ibias_pix", "fg": f"fg{k}", "out": f"pix{k}"}
    return {"vdd": "vdd_buf", "ibias": "ibias_buf", "in": "col"}


def instances() -> list:
    """[(instance name, cell, row or None)]"""
    return [(f"Xpix{k}", PIXEL, k) for k in range(1, ROWS + 1)] + [("Xbuf", BUFFER, None)]


def subckt_pins(text: str, cell: str) -> list:
    return netlist.subckt_pins(text, cell)


def top_text(subs: dict, tree=None) -> str:
    """The rendered column template, its block instances checked against the sub-cells' pins."""
    top = netlist.text_of(CELL, tree)
    for inst, cell, k in instances():
        want = [pin_map(cell, k).get(p, p) for p in subckt_pins(subs[cell], cell)]
        netlist.check_instance(CELL, top, inst, cell, want, {f"pix{k}"} if k else ())
    return top


def render(tree=None, out_dir: Path | None = None) -> Path:
    """build/netlist/isfet_column.spice: the two rendered blocks and the column."""
    return netlist.render_composite(CELL, (PIXEL, BUFFER), top_text, tree, out_dir)
