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

BLOCKS = ("isfet_pixel", "isfet_refpixel", "classab_buffer", "isfet_frontend", "isfet_diff", "isfet_column")   # `make layout`
WIP = ()                              # generated only when asked for by name (not signed off clean yet)
# composites whose canvas is cached like the buffer's (the column routes ~10 min; its planted
# layout faults start from the same canvas): the key covers the blocks' generators too
CACHED_COMPOSITES = ("isfet_column", "isfet_frontend")
# every block whose canvas `make layout` caches by source (block_canvas): the planted layout faults
# start from the canvas the layout drew instead of drawing it again (the pixel ~70 s, the
# front-end ~40 s, the buffer ~2.5 min on a loaded core)
CACHED_BLOCKS = ("classab_buffer", "isfet_pixel") + CACHED_COMPOSITES


def _builder(cell):
    if cell in ("isfet_pixel", "isfet_refpixel"):   # the reference pixel: the same generator
        from .pixel import build
        return build
    if cell == "classab_buffer":
        from .buffer import build
        return build
    if cell == "isfet_frontend":
        from .frontend import build
        return build
    if cell == "isfet_column":
        from .column import build
        return build
    if cell == "isfet_diff":
        from .diff import build
        return build
    raise KeyError(f"no block generator {cell!r}")


_MODULE = {"isfet_pixel": "pixel.py", "isfet_refpixel": "pixel.py", "classab_buffer": "buffer.py", "isfet_frontend": "frontend.py",
           "isfet_column": "column.py", "isfet_diff": "diff.py"}


def _source_hash(cell: str, text: str) -> str:
    """The rendered netlist, the kit's sources and the cell's own generator: a canvas cached
    under this key is what the generator would draw now (other blocks' generators left out)."""
    import hashlib
    here = Path(__file__).resolve().parent
    h = hashlib.sha1(text.encode())
    if cell in CACHED_COMPOSITES:
        # a composite draws the pixel and the buffer from their sizes, which its own netlist text
        # does not carry (issue 43: a sizing change left a stale column and front-end in the cache)
        for sub in ("isfet_pixel", "classab_buffer"):
            h.update(netlist.text_of(sub).encode())
    own = {"common.py", _MODULE[cell]} | ({"pixel.py", "buffer.py"} if cell in CACHED_COMPOSITES else set())
    for f in sorted(here.parent.rglob("*.py")):
        if f.parent != here or f.name in own:
            h.update(f.read_bytes())
    return h.hexdigest()[:16]


def block_canvas(cell, text: str, store: bool = True):
    """The block's Canvas from its generator, cached in build/layout/.cache by source hash:
    the buffer takes ~15 min to route and isfet_frontend places the same canvas again.
    store=False: a canvas drawn on a miss is not kept (a planted fault's off-size sub-cell must
    not displace the real block's entry)."""
    import pickle
    cache = LAYOUT_DIR / ".cache" / f"{cell}_{_source_hash(cell, text)}.pkl"
    if cache.is_file():
        return pickle.loads(cache.read_bytes())
    cv = _builder(cell)(cell, text=text) if cell == "classab_buffer" else _builder(cell)(cell)
    if not store:
        return cv
    cache.parent.mkdir(parents=True, exist_ok=True)
    for old in cache.parent.glob(f"{cell}_*.pkl"):
        old.unlink()
    cache.write_bytes(pickle.dumps(cv))
    return cv


BUILT = {}     # cell -> (canvas, meta) generated in this process (generate() pops meta['lvs'])


def generate(only=None, folder: Path = LAYOUT_DIR):
    out = []
    for cell in BLOCKS + WIP:
        if (only and cell not in only) or (not only and cell in WIP):
            continue
        # one rendering for layout and LVS schematic (the sizes may change meanwhile)
        rendered = netlist.text_of(cell)         # written nowhere: a composite's file is its benches'
        cv = (block_canvas(cell, rendered) if cell in CACHED_BLOCKS
              else _builder(cell)(cell))
        if hasattr(cv, "meta"):    # isfet_diff places isfet_frontend's canvas of this same run
            BUILT[cell] = (cv, dict(cv.meta))
        lvs_text = cv.meta.get("lvs") if hasattr(cv, "meta") else None
        if lvs_text:        # isfet_frontend: both blocks with their dummies + the top cell
            rendered = lvs_text
        pins = subckt_pins(rendered, cell)
        missing = sorted(set(pins) - set(cv.ports))
        if missing:
            raise RuntimeError(f"{cell}: layout lacks pins {missing}")
        folder.mkdir(parents=True, exist_ok=True)
        gds = folder / f"{cell}.gds"
        cv.write_gds(gds)
        if lvs_text:
            (folder / f"{cell}.spice").write_text(lvs_text)
        else:
            lvs_schematic(rendered, cell, cv, folder / f"{cell}.spice")
        (folder / f"{cell}.json").write_text(json.dumps(
            {"cell": cell, "kind": "block", "pins": pins, "ports": sorted(cv.ports),
             "devices": len(cv.devices),
             "meta": {k: v for k, v in getattr(cv, "meta", {}).items() if k != "lvs"}}, indent=1))
        out.append(gds)
    return out
