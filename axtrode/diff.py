"""isfet_diff: the differential read-out netlist (issue 10), one place for how its four
instances connect (and the two isolation pfets of isfet_frontend): the sensing pixel and the reference pixel (isfet_refpixel, the same circuit
under its own name), each into its own classab_buffer.

netlist/isfet_diff.spice.in holds the top cell; render() writes build/netlist/isfet_diff.spice =
rendered isfet_pixel + isfet_refpixel + classab_buffer + top, so the benches and the LVS
schematic use the very subcircuits the block benches simulate. As in axtrode.frontend, each
instance line is checked against its sub-cell's pin NAMES (through PIN_MAP).
"""
from __future__ import annotations

from pathlib import Path

from . import netlist
from .netlist import subckt_pins

CELL = "isfet_diff"
PIXEL, REFPIXEL, BUFFER = "isfet_pixel", "isfet_refpixel", "classab_buffer"
SUBCELLS = (PIXEL, REFPIXEL, BUFFER)
# instance -> (sub-cell, {sub-cell pin: isfet_diff net}); pins not listed keep their name
INST = {"Xpix": (PIXEL, {"ibias": "ibias_pix", "out": "pix_out"}),
        "Xbuf": (BUFFER, {"ibias": "ibias_buf", "in": "buf_in"}),
        "Xref": (REFPIXEL, {"ibias": "ibias_ref", "fg": "fg_ref", "out": "ref_out"}),
        "Xbufr": (BUFFER, {"ibias": "ibias_bufr", "in": "buf_in_ref", "out": "out_ref"})}
# nets that are no pin: the buffer inputs, each behind its isolation pfet (XMISO, XMISOR)
INTERNAL = ("buf_in", "buf_in_ref")
# the sensing path's nets and the reference path's: the layout is the sensing front-end placed
# twice, the second copy with these nets renamed (axtrode/layout/blocks/diff.py)
REF_NETS = {"ibias_pix": "ibias_ref", "ibias_buf": "ibias_bufr", "fg": "fg_ref",
            "pix_out": "ref_out", "out": "out_ref"}
SHARED = ("vdd", "vss", "vref", "phi1", "phi1b")


def top_text(subs: dict, tree=None) -> str:
    """The rendered top cell, its instances checked against the sub-cells' pins."""
    top = netlist.text_of(CELL, tree)
    for inst, (cell, pmap) in INST.items():
        want = [pmap.get(p.lower(), p.lower()) for p in subckt_pins(subs[cell], cell)]
        netlist.check_instance(CELL, top, inst, cell, want, INTERNAL)
    return top


def render(tree=None, out_dir: Path | None = None) -> Path:
    """build/netlist/isfet_diff.spice: the three rendered sub-cells and the top cell."""
    return netlist.render_composite(CELL, SUBCELLS, top_text, tree, out_dir)
