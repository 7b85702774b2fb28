"""`python -m axtrode.layout`: generate the kit sweep and the blocks (isfet_pixel, ...) into
build/layout/ (GDS + schematic)."""
import argparse
import sys

from .blocks import BLOCKS, WIP
from .blocks import generate as generate_blocks
from .kit import LAYOUT_DIR, generate


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m axtrode.layout")
    ap.add_argument("--full", action="store_true", help="the longer sweep")
    ap.add_argument("--cell", action="append", help="only this cell (repeatable)")
    ap.add_argument("--no-blocks", action="store_true", help="only the kit sweep")
    a = ap.parse_args(argv)
    kit_only = [c for c in a.cell if c not in BLOCKS + WIP] if a.cell else None
    if not a.cell or kit_only:
        for g in generate(full=a.full, only=kit_only):
            print(f"wrote {g}")
    if not a.no_blocks:
        for g in generate_blocks(only=a.cell):
            print(f"wrote {g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
