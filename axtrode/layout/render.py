"""PNG snapshots of kit cells with klayout.lay (for docs/img/kit_*.png)."""
from __future__ import annotations

import sys
from pathlib import Path

from .rules import LAYERS

STYLE = {  # layer: (fill colour, dither pattern index)
    "nwell": (0x8c8c3c, 1), "diff": (0x2ea02e, 2), "tap": (0x1e7a1e, 2), "poly": (0xd62728, 3),
    "li": (0x9467bd, 5), "met1": (0x1f77b4, 9), "met2": (0xff7f0e, 10), "met3": (0x17becf, 11),
    "capm": (0xe377c2, 4), "met4": (0x7f7f7f, 12), "met5": (0xbcbd22, 13),
}


def render(gds: Path, cell: str, png: Path, width=640, height=480):
    import klayout.lay as lay
    v = lay.LayoutView()
    v.load_layout(str(gds), True)
    v.max_hier()
    for name, (color, dither) in STYLE.items():
        lp = lay.LayerPropertiesNode()
        lp.source = f"{LAYERS[name][0]}/{LAYERS[name][1]}@1"
        lp.fill_color = color
        lp.frame_color = color
        lp.dither_pattern = dither
        v.insert_layer(v.end_layers(), lp)
    v.set_config("background-color", "#ffffff")
    v.set_config("grid-visible", "false")
    v.set_config("text-visible", "true")
    v.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    v.save_image(str(png), width, height)
    return png


if __name__ == "__main__":
    render(Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3]))
