"""`make check`: hold every measured figure against the specification table.

Prints per row and corner: block, parameter, view, corner, measured, limit, the brief's
figure, margin, PASS/FAIL. Writes build/summary.json. Exits 1 on any FAIL, any missing
measurement, or any record for a parameter the table does not know.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from . import results, spec
from .paths import BUILD, RESULTS


def collate(rows, records, mode="ci", blocks=None, views=None):
    """Return summary records (the contract of build/summary.json)."""
    by_key = {}
    for r in records:
        by_key.setdefault((r["block"], r["parameter"], r["view"], r["corner"]), []).append(r)
    known = {r.key for r in rows}
    out = []
    for row in rows:
        if blocks and row.block not in blocks:
            continue
        for view in row.views_in(mode):
            if views and view not in views:
                continue
            for corner in row.required_corners(mode):
                found = by_key.pop((row.block, row.parameter, view, corner), None)
                if not found:
                    out.append(_summary(row, view, corner, None, "missing measurement"))
                    continue
                for rec in found:
                    out.append(_summary(row, view, corner, rec.get("value"), rec.get("error")))
    # measurements at extra corners (e.g. full sweep in ci mode) are still held to the limit
    for (block, param, view, corner), recs in by_key.items():
        if blocks and block not in blocks or views and view not in views:
            continue
        row = next((r for r in rows if r.key == (block, param)), None)
        for rec in recs:
            if row is None:
                out.append({"block": block, "parameter": param, "view": view, "corner": corner,
                            "value": rec.get("value"), "unit": rec.get("unit"), "limit_min": None,
                            "limit_max": None, "brief": None, "pass": False,
                            "error": f"parameter not in the specification table ({rec.get('source')})"})
            elif view in row.views:
                out.append(_summary(row, view, corner, rec.get("value"), rec.get("error")))
    return out


def _summary(row, view, corner, value, error):
    ok = error is None and row.holds(value)
    s = {"block": row.block, "parameter": row.parameter, "view": view, "corner": corner,
         "value": value, "unit": row.unit, "limit_min": row.limit_min, "limit_max": row.limit_max,
         "brief": row.brief_text, "pass": bool(ok), "margin": row.margin(value)}
    if error:
        s["error"] = error
    return s


def _fmt(v):
    return "-" if v is None else f"{v:.4g}"


def print_table(summary, out=sys.stdout):
    hdr = f"{'block':15} {'parameter':30} {'view':10} {'corner':14} {'value':>10} {'limit':>16} {'margin':>9}  result  brief"
    print(hdr, file=out)
    print("-" * len(hdr), file=out)
    for s in summary:
        lim = f"{_fmt(s['limit_min'])}..{_fmt(s['limit_max'])}"
        res = "PASS" if s["pass"] else "FAIL"
        note = f"  [{s['error']}]" if s.get("error") else ""
        print(f"{s['block']:15} {s['parameter']:30} {s['view']:10} {s['corner']:14} {_fmt(s['value']):>10} "
              f"{lim:>16} {_fmt(s.get('margin')):>9}  {res:6}  {s['brief']} {s['unit'] or ''}{note}", file=out)
    n_fail = sum(not s["pass"] for s in summary)
    print(f"\n{len(summary)} figures: {len(summary) - n_fail} pass, {n_fail} fail", file=out)


def worst_margin(summary):
    """The measured figure closest to its limit, relative to the limit's size (a 0.2 mV margin on
    2 mV is thinner than 9 uA on 10 uA). Counts (sign-off errors held at 0, rows selected held
    at 1) are pass/fail, not margins, and are left out; None when nothing else was measured."""
    cand = [s for s in summary if s.get("margin") is not None and s.get("unit") != "count"]
    return min(cand, key=lambda s: s["margin"] / (_limit_size(s) or 1.0), default=None)


def _limit_size(s) -> float:
    """The larger |limit| of a summary row (0 when it has none): what its margin is relative to."""
    return max((abs(x) for x in (s["limit_min"], s["limit_max"]) if x is not None), default=0.0)


def print_brief(summary, out=sys.stdout, lines=12):
    """One screen: pass/fail per block and view, the worst margin and where, the first failures."""
    print("\n== summary " + "=" * 60, file=out)
    groups = {}
    for s in summary:
        groups.setdefault((s["block"], s["view"]), []).append(s)
    for (block, view), ss in groups.items():
        bad = sum(not s["pass"] for s in ss)
        miss = sum(s["value"] is None for s in ss)
        print(f"{block:15} {view:10} {len(ss) - bad:4} pass {bad:4} fail ({miss} unmeasured)", file=out)
    w = worst_margin(summary)
    if w:
        lim = _limit_size(w)
        rel = f", {100 * w['margin'] / lim:.2g} % of the limit" if lim else ""
        print(f"worst margin (relative to its limit): {w['margin']:.4g} {w['unit'] or ''}{rel} -- {w['block']} {w['parameter']} "
              f"{w['view']} {w['corner']} (value {_fmt(w['value'])}, limit {_fmt(w['limit_min'])}.."
              f"{_fmt(w['limit_max'])})", file=out)
    fails = [s for s in summary if not s["pass"]]
    rows = {}
    for s in fails:   # one line per failing row: its worst corner
        k = (s["block"], s["parameter"], s["view"])
        if k not in rows or (s.get("margin") is not None and (rows[k].get("margin") is None
                                                               or s["margin"] < rows[k]["margin"])):
            rows[k] = s
    for s in list(rows.values())[:lines]:
        why = s.get("error") or f"{_fmt(s['value'])} vs {_fmt(s['limit_min'])}..{_fmt(s['limit_max'])}"
        print(f"  FAIL {s['block']}.{s['parameter']} [{s['view']}, {s['corner']}]: {why}"[:150], file=out)
    if len(rows) > lines:
        print(f"  ... and {len(rows) - lines} more failing rows (full table: build/check.txt)", file=out)
    print(f"{len(summary)} figures: {len(summary) - len(fails)} pass, {len(fails)} fail"
          f" -> {'PASS' if summary and not fails else 'FAIL'}", file=out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m axtrode.check", description=__doc__)
    ap.add_argument("--mode", choices=("ci", "full"), default="ci")
    ap.add_argument("--spec", default=str(spec.SPEC_FILE))
    ap.add_argument("--results", default=str(RESULTS))
    ap.add_argument("--summary", default=str(BUILD / "summary.json"))
    ap.add_argument("--block", action="append", help="only these blocks")
    ap.add_argument("--view", action="append", help="only these views")
    ap.add_argument("--brief", action="store_true", help="print only the one-screen summary")
    a = ap.parse_args(argv)
    try:
        rows = spec.load(a.spec)
        recs = results.read_all(Path(a.results)) if Path(a.results).is_dir() else []
    except (spec.SpecError, ValueError) as e:
        print(f"check: {e}", file=sys.stderr)
        return 2
    summary = collate(rows, recs, a.mode, a.block, a.view)
    if a.brief:
        print_brief(summary)
    else:
        print_table(summary)
    Path(a.summary).parent.mkdir(parents=True, exist_ok=True)
    Path(a.summary).write_text(json.dumps(summary, indent=1))
    return 0 if summary and all(s["pass"] for s in summary) else 1


if __name__ == "__main__":
    sys.exit(main())
