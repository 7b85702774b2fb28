"""`python -m axtrode.signoff`: sign off every generated GDS cell (or --cell / --gds).

Per cell: Magic drc(full), KLayout sky130A_mr.drc (feol, beol, offgrid, floating_met), the
kit's pin-label and zero-area decks, Magic extraction (LVS + parasitic netlists: C everywhere,
R on the cell's PEX_NETS), netgen LVS against the schematic netlist (strict), Magic antenna
check, our guard-ring check, area. A block's PEX netlist (build/pex/) is published only when
every count is zero. Records go to the results
contract: kit cells (kit_*) to build/kit_results/, others to build/results/.
Exit status 1 when any count is non-zero or any tool failed.
"""
from __future__ import annotations

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import results
from ..paths import BUILD, RESULTS, require_tools
from ..layout.blocks import BLOCKS
from ..layout.kit import LAYOUT_DIR
from .flow import PEX_CELLS, block_pex, failing_counts, signoff_cell

KIT_RESULTS = BUILD / "kit_results"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m axtrode.signoff")
    ap.add_argument("--cell", action="append", help="cell name (repeatable); default: every GDS in --dir")
    ap.add_argument("--gds", help="GDS file (with --cell, one cell)")
    ap.add_argument("--schematic", help="schematic SPICE netlist (default: <gds>.spice)")
    ap.add_argument("--dir", default=str(LAYOUT_DIR), help="folder of generated cells")
    ap.add_argument("--blocks", action="store_true",
                    help="the blocks only, not the kit cells: `make test` signs the kit cells off in its unit "
                         "tests (tests/test_layout_signoff.py), so its chain does not do it twice")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--resist", choices=("default", "all", "none"), default="default",
                    help="wiring R in the parasitic netlist: default = the cell's PEX_NETS list")
    ap.add_argument("--results", help="results folder (default: by cell kind)")
    a = ap.parse_args(argv)
    require_tools(("magic", "netgen", "klayout"))
    folder = Path(a.dir)
    jobs = []
    if a.gds:
        if not a.cell or len(a.cell) != 1:
            ap.error("--gds needs exactly one --cell")
        g = Path(a.gds)
        jobs.append((a.cell[0], g, Path(a.schematic) if a.schematic else g.with_suffix(".spice")))
    else:
        names = a.cell or sorted(p.stem for p in folder.glob("*.gds"))
        if a.blocks:
            names = [n for n in names if n in BLOCKS]
        if not names:
            print(f"no GDS cells in {folder}; run `python -m axtrode.layout` first", file=sys.stderr)
            return 1
        for n in names:
            jobs.append((n, folder / f"{n}.gds", folder / f"{n}.spice"))

    def one(job):
        cell, gds, sch = job
        resist = {"default": "default", "all": "all", "none": None}[a.resist]
        return cell, signoff_cell(cell, gds, sch, BUILD / "signoff" / cell, resist=resist)

    bad = 0
    with ThreadPoolExecutor(max(1, a.jobs)) as ex:
        for cell, recs in ex.map(one, jobs):
            dest = Path(a.results) if a.results else (KIT_RESULTS if cell.startswith("kit_") else RESULTS)
            results.write(f"signoff_{cell}", recs, dest)
            if cell in PEX_CELLS:                 # a block: publish its PEX netlist
                sch = next(j[2] for j in jobs if j[0] == cell)
                try:
                    p = block_pex(cell, recs, sch)
                    print(f"{cell}: PEX netlist {p}" if p else
                          f"{cell}: PEX netlist NOT published (not signed off: {'; '.join(failing_counts(recs))})")
                except Exception as e:  # noqa: BLE001
                    bad += 1
                    print(f"{cell}: PEX netlist failed: {e}")
            line = []
            for r in recs:
                v = r["value"]
                if r["unit"] == "count" and (v is None or v != 0) or v is None:
                    bad += 1
                line.append(f"{r['parameter']}={'ERR' if v is None else (round(v, 1) if r['unit'] != 'count' else int(v))}")
            print(f"{cell:32} " + " ".join(line))
    print(f"sign-off: {len(jobs)} cell(s), {bad} failing figure(s)")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
