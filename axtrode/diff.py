"""isfet_diff: the differential read-out netlist (issue 10), one place for how its four
instances connect: the sensing pixel and the reference pixel (isfet_refpixel, the same circuit
under its own name), each into its own classab_buffer.

netlist/isfet_diff.spice.in holds the top cell; render() writes build/netlist/isfet_diff.spice =
rendered isfet_pixel + isfet_refpixel + classab_buffer + top, so the benches and the LVS
schematic use the very subcircuits the block benches simulate. As in axtrode.frontend, each
instance line is checked against its sub-cell's pin NAMES (through PIN_MAP).
"""
from __future__ import annotations

import re
from pathlib import Path

from . import netlist
from .frontend import subckt_pins

CELL = "isfet_diff"
PIXEL, REFPIXEL, BUFFER = "isfet_pixel", "isfet_refpixel", "classab_buffer"
SUBCELLS = (PIXEL, REFPIXEL, BUFFER)
# instance -> (sub-cell, {sub-cell pin: isfet_diff net}); pins not listed keep their name
INST = {"Xpix": (PIXEL, {"ibias": "ibias_pix", "out": "pix_out"}),
        "Xbuf": (BUFFER, {"ibias": "ibias_buf", "in": "pix_out"}),
        "Xref": (REFPIXEL, {"ibias": "ibias_ref", "fg": "fg_ref", "out": "ref_out"}),
        "Xbufr": (BUFFER, {"ibias": "ibias_bufr", "in": "ref_out", "out": "out_ref"})}
# the sensing path's nets and the reference path's: the layout is the sensing front-end placed
# twice, the second copy with these nets renamed (axtrode/layout/blocks/diff.py)
REF_NETS = {"ibias_pix": "ibias_ref", "ibias_buf": "ibias_bufr", "fg": "fg_ref",
            "pix_out": "ref_out", "out": "out_ref"}
SHARED = ("vdd", "vss", "vref", "phi1", "phi1b")


def top_text(subs: dict, tree=None) -> str:
    """The rendered top cell, its instances checked against the sub-cells' pins."""
    top = netlist.render(CELL, tree).read_text()
    pins = subckt_pins(top, CELL)
    for inst, (cell, pmap) in INST.items():
        want = [pmap.get(p.lower(), p.lower()) for p in subckt_pins(subs[cell], cell)]
        m = re.search(rf"(?im)^{inst}\s+(.*?)\s+{cell}\s*$", top)
        if not m:
            raise netlist.NetlistError(f"{CELL}.spice.in: no instance {inst} of {cell}")
        have = m.group(1).split()
        if have != want:
            raise netlist.NetlistError(f"{CELL}.spice.in: {inst} connects {have}, but {cell}'s pins give {want}")
        extra = [n for n in want if n not in pins]
        if extra:
            raise netlist.NetlistError(f"{CELL}.spice.in: {cell} pins {extra} are not {CELL} pins")
    return top


def render(tree=None, out_dir: Path = netlist.OUT) -> Path:
    """build/netlist/isfet_diff.spice: the three rendered sub-cells and the top cell."""
    subs = {c: netlist.render(c, tree).read_text() for c in SUBCELLS}
    text = "\n".join(subs[c] for c in SUBCELLS) + "\n" + top_text(subs, tree)
    dest = Path(out_dir) / f"{CELL}.spice"
    dest.write_text(text)
    return dest
