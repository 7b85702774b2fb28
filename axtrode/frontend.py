"""isfet_frontend: the pixel + buffer netlist, one place for how the two connect.

netlist/isfet_frontend.spice.in holds the top cell; render() writes
build/netlist/isfet_frontend.spice = rendered isfet_pixel + rendered classab_buffer + top,
so the front-end benches and the LVS schematic use the very subcircuits the block benches
simulate. The instance lines of the template are checked against the sub-cells' pin NAMES
(through PIN_MAP), so a pin added or reordered in a block template fails here by name
instead of miswiring.
"""
from __future__ import annotations

import re
from pathlib import Path

from . import netlist

CELL = "isfet_frontend"
PIXEL, BUFFER = "isfet_pixel", "classab_buffer"
# sub-cell pin -> front-end net (pins not listed keep their name)
PIN_MAP = {PIXEL: {"ibias": "ibias_pix", "out": "pix_out"},
           BUFFER: {"ibias": "ibias_buf", "in": "buf_in"}}
# front-end nets that are no pin: the buffer input, behind the isolation pfet XMISO
INTERNAL = ("buf_in",)
INST = {PIXEL: "Xpix", BUFFER: "Xbuf"}


def subckt_pins(text: str, cell: str) -> list:
    m = re.search(rf"(?im)^\.subckt\s+{cell}\s+([^\n]*)$", text)
    if not m:
        raise netlist.NetlistError(f"no .subckt {cell}")
    return [p for p in m.group(1).split() if "=" not in p]


def top_text(subs: dict, tree=None) -> str:
    """The rendered top cell, its instances checked against the sub-cells' pins.
    subs: {cell: netlist text}."""
    top = netlist.render(CELL, tree).read_text()
    pins = subckt_pins(top, CELL)
    for cell, inst in INST.items():
        want = [PIN_MAP[cell].get(p.lower(), p.lower()) for p in subckt_pins(subs[cell], cell)]
        m = re.search(rf"(?im)^{inst}\s+(.*?)\s+{cell}\s*$", top)
        if not m:
            raise netlist.NetlistError(f"{CELL}.spice.in: no instance {inst} of {cell}")
        have = m.group(1).split()
        if have != want:
            raise netlist.NetlistError(
                f"{CELL}.spice.in: {inst} connects {have}, but {cell}'s pins give {want}")
        extra = [n for n in want if n not in pins and n not in INTERNAL]
        if extra:
            raise netlist.NetlistError(f"{CELL}.spice.in: {cell} pins {extra} are not front-end pins")
    return top


def render(tree=None, out_dir: Path = netlist.OUT) -> Path:
    """build/netlist/isfet_frontend.spice: the two rendered blocks and the top cell."""
    subs = {c: netlist.render(c, tree).read_text() for c in (PIXEL, BUFFER)}
    text = subs[PIXEL] + "\n" + subs[BUFFER] + "\n" + top_text(subs, tree)
    dest = Path(out_dir) / f"{CELL}.spice"
    dest.write_text(text)
    return dest
