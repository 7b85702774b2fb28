"""`python -m axtrode.signoff.report`: docs/signoff.md from the sign-off records.

Per laid-out block (build/results/signoff_<cell>.json): the count of each deck and check
against its limit, the area against its row, whether the PEX netlist was published (and why
not), extracted Cf (drawn + parasitic, build/pex/<cell>.json) and the gain error that Cf
shift alone gives (the gain is Cp/Cf); the layout faults planted in the block and whether
their check caught them (build/faults/blocks/log.json); a one-line summary per kit cell.
--png renders docs/img/layout_<cell>.png of every generated block.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from .. import spec
from ..paths import BUILD, RESULTS, ROOT
from .flow import PEX_DIR, STEPS
from .__main__ import KIT_RESULTS

DOC = ROOT / "docs" / "signoff.md"
IMG = ROOT / "docs" / "img"
DECK = {"drc_magic": "Magic drc(full)", "drc_klayout": "KLayout sky130A_mr.drc (feol beol offgrid floating_met)",
        "drc_pin_label": "KLayout pin_label_purposes_overlapping_drawing.rb.drc",
        "drc_zeroarea": "KLayout zeroarea.rb.drc", "lvs": "netgen LVS (unique match, properties, pins)",
        "antenna": "Magic antennacheck", "guard_ring": "ring check (axtrode.signoff.ringcheck)"}


def _load(p: Path):
    return json.loads(p.read_text()) if p.is_file() else None


def _fmt(v, unit):
    if v is None:
        return "not measured"
    return f"{int(v)}" if unit == "count" else f"{v:.1f}"


def _cf_design_fF() -> float:
    from ..benchlib.pixel import sizes
    return float(sizes()["cf_fF"])


def block_section(cell: str, recs: list, rows: dict) -> list:
    by = {r["parameter"]: r for r in recs}
    out = [f"## {cell}", ""]
    png = IMG / f"layout_{cell}.png"
    if png.is_file():
        out += [f"![{cell}](img/{png.name})", ""]
    out += ["| check | tool | value | limit | verdict |", "|---|---|---|---|---|"]
    for p in list(STEPS) + [k for k in by if k not in STEPS]:
        r = by.get(p)
        row = rows.get((cell, p))
        lim = "—" if not row or row.limit_max is None else f"≤ {row.limit_max:g}"
        if r is None:
            out.append(f"| {p} | {DECK.get(p, 'layout')} | not run | {lim} | FAIL |")
            continue
        ok = r["value"] is not None and "error" not in r and (row.holds(r["value"]) if row else
                                                             (r["unit"] != "count" or r["value"] == 0))
        unit = "" if r["unit"] == "count" else f" {r['unit']}"
        out.append(f"| {p} | {DECK.get(p, 'bounding box')} | {_fmt(r['value'], r['unit'])}{unit} | "
                   f"{lim} | {'PASS' if ok else 'FAIL'} |")
    bad = {p: r.get("detail", {}).get("rules") or r.get("error") for p, r in by.items()
           if r["unit"] == "count" and r["value"] != 0}
    if bad:
        out += ["", "Errors by rule:", ""]
        for p, d in bad.items():
            out.append(f"- {p}: {json.dumps(d)[:400]}")
    info = _load(PEX_DIR / f"{cell}.json")
    out.append("")
    if info is None:
        out.append("PEX netlist: no record (sign-off not run on this cell).")
    elif not info["published"]:
        out.append(f"PEX netlist: **not published** (every count must be zero): {'; '.join(info['why'])}.")
    else:
        out.append(f"PEX netlist: published (`build/pex/{cell}.spice`): C everywhere (cthresh 0), "
                   f"extresist R on {', '.join(info.get('resist_nets', [])) or 'no net'} "
                   f"({info['resistors']} R, {info['capacitors']} C).")
        if "cf_fF" in info:
            d, par, tot = info["cf_drawn_fF"], info["cf_parasitic_fF"], info["cf_fF"]
            a, b = info["cf_nets"]
            design = _cf_design_fF()
            out.append(f"Extracted Cf ({a}–{b}): {tot:.2f} fF = {d:.2f} fF drawn (MIM units, model "
                       f"formula) + {par:.3f} fF parasitic; design {design:g} fF, so the gain Cp/Cf "
                       f"is off by {(design / tot - 1) * 100:+.2f} % "
                       f"({(d / tot - 1) * 100:+.2f} % of it from the parasitic).")
    log = _load(BUILD / "faults" / "blocks" / "log.json") or {}
    mine = {k.split(" ", 1)[1]: v for k, v in log.items() if k.startswith(cell + " ") and "clean_" not in k}
    if mine:
        out += ["", "Layout faults planted in this cell (`make faults`):", "",
                "| fault | planted | check counts | caught |", "|---|---|---|---|"]
        for f, v in mine.items():
            counts = ", ".join(f"{k} {v[k]}" for k in ("ring", "drc_magic", "drc_klayout", "lvs",
                                                        "property_errors") if k in v)
            out.append(f"| {f} | {v['planted']} | {counts} | {'yes' if v.get('caught') else 'NO'} |")
    out.append("")
    return out


def kit_section() -> list:
    files = sorted(KIT_RESULTS.glob("signoff_*.json"))
    if not files:
        return []
    out = ["## Kit cells", "", "LVS against the hand-written references in `netlist/kit/`.", "",
           "| cell | " + " | ".join(STEPS) + " | area um2 |", "|---" * (len(STEPS) + 2) + "|"]
    for f in files:
        by = {r["parameter"]: r for r in json.loads(f.read_text())}
        vals = [_fmt(by[p]["value"], "count") if p in by else "—" for p in STEPS]
        a = by.get("area", {}).get("value")
        out.append(f"| {f.stem[len('signoff_'):]} | " + " | ".join(vals) + f" | {_fmt(a, 'um2')} |")
    return out + [""]


def render_pngs():
    from ..layout.kit import LAYOUT_DIR
    from ..layout.render import render
    made = []
    for gds in sorted(LAYOUT_DIR.glob("*.gds")):
        if gds.stem.startswith("kit_"):
            continue
        # always redrawn: a PNG of an older layout would contradict the counts beside it
        made.append(render(gds, gds.stem, IMG / f"layout_{gds.stem}.png", 800, 800))
    return made


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m axtrode.signoff.report")
    ap.add_argument("--png", action="store_true", help="render docs/img/layout_<cell>.png of every generated block")
    ap.add_argument("--out", default=str(DOC))
    a = ap.parse_args(argv)
    if a.png:
        for p in render_pngs():
            print(f"wrote {p}")
    rows = {r.key: r for r in spec.load() if r.bench == "signoff"}
    blocks = sorted({r.block for r in spec.load() if r.bench == "signoff"})
    lines = ["# Sign-off report", "",
             "Generated by `python -m axtrode.signoff.report` from the sign-off records "
             "(`build/results/signoff_<cell>.json`, `build/pex/<cell>.json`, "
             "`build/faults/blocks/log.json`); do not edit by hand. Every count must be zero; a "
             "block's PEX netlist is published for the extracted benches only then.", ""]
    for cell in blocks:
        recs = _load(RESULTS / f"signoff_{cell}.json")
        if recs is None:
            lines += [f"## {cell}", "", "No sign-off record: the cell was not laid out or not signed off "
                      "in this run.", ""]
            continue
        lines += block_section(cell, recs, rows)
    lines += kit_section()
    Path(a.out).write_text("\n".join(lines))
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
