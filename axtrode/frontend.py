"""isfet_frontend: the pixel + buffer netlist, one place for how the two connect.

netlist/isfet_frontend.spice.in holds the top cell; render() writes
build/netlist/isfet_frontend.spice = rendered isfet_pixel + rendered classab_buffer + top,
so the front-end benches and the LVS schematic use the very subcircuits the block benches
simulate. The instance lines of the template are checked against the sub-cells' pin NAMES
(through PIN_MAP), so a pin added or reordered in a block template fails here by name
instead of miswiring.
"""
from __future__ import annotations

from pathlib import Path

from . import netlist
from .netlist import subckt_pins

CELL = "isfet_frontend"
PIXEL, BUFFER = "isfet_pixel", "classab_buffer"
# sub-cell pin -> front-end net (pins not listed keep their name)
PIN_MAP = {PIXEL: {"ibias": "ibias_pix", "out": "pix_out"},
           BUFFER: {"ibias": "ibias_buf", "in": "buf_in"}}
# front-end nets that are no pin: the buffer input, behind the isolation pfet XMISO
INTERNAL = ("buf_in",)
INST = {PIXEL: "Xpix", BUFFER: "Xbuf"}


def top_text(subs: dict, tree=None) -> str:
    """The rendered top cell, its instances checked against the sub-cells' pins.
    subs: {cell: netlist text}."""
    top = netlist.text_of(CELL, tree)
    for cell, inst in INST.items():
        want = [PIN_MAP[cell].get(p.lower(), p.lower()) for p in subckt_pins(subs[cell], cell)]
        netlist.check_instance(CELL, top, inst, cell, want, INTERNAL)
    return top


def render(tree=None, out_dir: Path | None = None) -> Path:
    """build/netlist/isfet_frontend.spice: the two rendered blocks and the top cell."""
    return netlist.render_composite(CELL, (PIXEL, BUFFER), top_text, tree, out_dir)
