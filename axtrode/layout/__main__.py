"""`python -m axtrode.layout`: generate the kit sweep into build/layout/ (GDS + schematic)."""
import argparse
import sys

from .kit import LAYOUT_DIR, generate


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m axtrode.layout")
    ap.add_argument("--full", action="store_true", help="the longer sweep")
    ap.add_argument("--cell", action="append", help="only this cell (repeatable)")
    a = ap.parse_args(argv)
    for g in generate(full=a.full, only=a.cell):
        print(f"wrote {g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
