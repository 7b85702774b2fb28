"""Our own layout check: every MOS device lies inside a closed guard ring of the right type.

nfet (gate over diff in nsdm, outside nwell) -> inside the hole of a p+ tap ring (tap AND
psdm, outside nwell); pfet (gate over diff in psdm, inside nwell) -> inside the hole of an n+
tap ring (tap AND nsdm) in the nwell. Only a closed ring has a hole, so a broken ring fails
too. Each device that fails is reported with its type and position.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from ..layout.rules import LAYERS


def ring_check(gds: Path, cell: str) -> dict:
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise ValueError(f"{gds}: no cell {cell}")

    def reg(name):
        return kdb.Region(top.begin_shapes_rec(ly.layer(*LAYERS[name]))).merged()

    poly, diff, tap, nwell = reg("poly"), reg("diff"), reg("tap"), reg("nwell")
    nsdm, psdm = reg("nsdm"), reg("psdm")
    gates = (poly & diff).merged()
    n_gates = gates.interacting(nsdm).not_interacting(nwell)
    p_gates = gates.interacting(psdm).interacting(nwell)
    other = gates - n_gates - p_gates
    ptap = (tap & psdm) - nwell
    ntap = (tap & nsdm) & nwell
    p_holes = ptap.merged().holes()
    n_holes = ntap.merged().holes()
    bad = []
    dbu = ly.dbu

    def report(region, kind):
        for p in region.each():
            c = p.bbox().center()
            bad.append(f"{kind} gate at ({c.x * dbu:.3f}, {c.y * dbu:.3f}) not inside a "
                       f"{'p+ substrate' if kind == 'nfet' else 'n+ nwell'} guard ring")

    report(n_gates.not_inside(p_holes), "nfet")
    report(p_gates.not_inside(n_holes), "pfet")
    for p in other.each():
        c = p.bbox().center()
        bad.append(f"gate of unknown type at ({c.x * dbu:.3f}, {c.y * dbu:.3f})")
    return {"count": len(bad), "devices": bad, "gates": gates.count()}
