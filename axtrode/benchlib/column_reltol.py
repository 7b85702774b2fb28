"""The column hold's solver tolerance compared (issue 42 item 5): column_hold's decks
(benchlib/column.py, only reltol changed) at the four CI corners on both views, at two
reltol values, printing per figure both values, the change and the change as a fraction of the
row's margin (spec.Row.margin of the first reltol's value), and each deck's CPU seconds and
solver points.

    taskset -c 5,6 python -m axtrode.benchlib.column_reltol [--reltol 1e-5 5e-5] [--jobs 2]

The first reltol is the reference. Every deck runs fresh (the simulation cache is off unless
--cache: the point is the CPU time) under its own name (col_hold_rt<reltol>_<corner>[_pex]), so
the benches' own folders and records are untouched. `--bench mc` (or both): column_hold_mc's CI
form instead (schematic, its drift corners and columns; one reltol after the other, the bench's
own pool of two), its CPU the whole bench's. Writes --out (default
build/column_reltol.json: the records, CPU, points, command, commit, date; rewritten after every
deck). `--report A.json [B.json ...]` prints the table of saved runs (e.g. the two views run
apart) without simulating. Exit 1 when a deck failed or a figure moved more than --bound
(default 1 %) of its margin.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from datetime import datetime, timezone

from .. import ngspice, spec
from ..corners import ci_corners
from ..paths import BUILD, ROOT
from . import column as cb

OUT = BUILD / "column_reltol.json"
BOUND_PCT = 1.0          # issue 42: restore reltol 1e-5 if any figure moves more than 1 % of its margin


def deck_name(reltol: float, corner: str, view: str) -> str:
    return f"col_hold_rt{reltol:g}_{corner}" + ("_pex" if view == "extracted" else "")


def _points(name: str) -> int | None:
    """Solver points of a transient: ngspice's 'No. of Data Rows' in the deck's output."""
    try:
        m = re.search(r"No\. of Data Rows\s*:\s*(\d+)", (ngspice.SIM / name / f"{name}.out").read_text())
    except OSError:
        return None
    return int(m.group(1)) if m else None


def _job(args) -> dict:
    """One hold deck in a worker process: column_hold's record at (corner, view, reltol), with
    the hold deck's own CPU seconds (ngspice.run is wrapped here: the law's short deck that
    follows would overwrite ngspice.last)."""
    corner, view, reltol = args
    c = next(k for k in ci_corners() if k.name == corner)
    net = cb.netlist_for(view)
    name = deck_name(reltol, corner, view)
    cpu = {}
    run = ngspice.run

    def timed(deck, nm, *a, **kw):
        out = run(deck, nm, *a, **kw)
        cpu[nm] = getattr(ngspice.last, "cpu_s", None)
        return out

    ngspice.run = timed
    t = time.time()
    try:
        if net is None:
            rec = dict(value=None, error=f"no {view} netlist")
        else:
            (rec,) = cb._hold(c, net, view, reltol=reltol, name=name)
    finally:
        ngspice.run = run
    det = rec.get("detail") or {}
    step = det.get("step_response_mV") or {}
    return dict(parameter=cb.H_PARAMS[0][0], corner=corner, view=view, reltol=reltol, value=rec.get("value"),
                error=rec.get("error"),
                cpu_s=cpu.get(name), wall_s=round(time.time() - t, 1), points=_points(name),
                worst_row=det.get("worst_row"), law=(det.get("law") or {}).get("figure_mV_per_s"),
                step_mV=[min(step.values()), max(step.values())] if step else None, record=rec)


def compare(runs: list, rows: dict, ref: float, other: float) -> list:
    """Per (view, corner): both values, the change (other - ref) and its percentage of the
    row's margin at the reference value. rows: {parameter: spec.Row}."""
    par = lambda r: r.get("parameter", cb.H_PARAMS[0][0])
    by = {(par(r), r["view"], r["corner"], r["reltol"]): r for r in runs}
    out = []
    for (p, view, corner, rt), a in by.items():
        if rt != ref:
            continue
        b = by.get((p, view, corner, other))
        row = rows[p]
        va, vb = a["value"], (b or {}).get("value")
        d = None if va is None or vb is None else vb - va
        m = row.margin(va)
        pct = None if d is None or not m else abs(d) / m * 100
        out.append(dict(parameter=row.parameter, view=view, corner=corner, ref=va, other=vb, change=d,
                        margin=m, pct_of_margin=pct, cpu_ref=a["cpu_s"], cpu_other=(b or {}).get("cpu_s"),
                        points_ref=a["points"], points_other=(b or {}).get("points"),
                        step_ref=a["step_mV"], step_other=(b or {}).get("step_mV")))
    return out


def _f(x, fmt):
    return "-" if x is None else format(x, fmt)


def table(cmp: list, ref: float, other: float) -> str:
    head = (f"| row | view | corner | reltol {ref:g} | reltol {other:g} | change | % of margin "
            f"| CPU s {ref:g} / {other:g} | points {ref:g} / {other:g} |\n|---|---|---|---|---|---|---|---|---|\n")
    lines = [f"| {r['parameter']} | {r['view']} | {r['corner']} | {_f(r['ref'], '.5f')} | {_f(r['other'], '.5f')} "
             f"| {_f(r['change'], '+.5f')} | {_f(r['pct_of_margin'], '.2f')} "
             f"| {_f(r['cpu_ref'], '.0f')} / {_f(r['cpu_other'], '.0f')} "
             f"| {_f(r['points_ref'], 'd')} / {_f(r['points_other'], 'd')} |" for r in cmp]
    return head + "\n".join(lines)


def _commit() -> str:
    try:
        h = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True).stdout.strip()
        return h + ("+dirty" if dirty else "")
    except OSError:
        return "?"


def mc_runs(reltol: float) -> list:
    """column_hold_mc's CI form (schematic, its drift corners, its columns) at `reltol`, run by
    the bench's own pool; its CPU seconds are the whole bench's (every deck of both corners and
    the workers): RUSAGE_CHILDREN counts them once the pool has reaped its workers."""
    import resource
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    t = time.time()
    recs = cb._hold_mc(cb.netlist_for("schematic"), "schematic", "ci", reltol=reltol)
    ru2 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = round(ru2.ru_utime + ru2.ru_stime - ru.ru_utime - ru.ru_stime, 1)
    rt = "" if reltol == cb.H_RELTOL else f"_rt{reltol:g}"
    seed, ncol = cb.px.monte_carlo()["seed"], cb._mc_columns("ci")
    out = []
    for r in recs:
        pts = [_points(f"col_hold_mc_{r['corner'][3:]}_{seed + j}{rt}") for j in range(ncol)]
        d = r.get("detail") or {}
        out.append(dict(parameter=cb.MC_PARAM[0], corner=r["corner"], view="schematic", reltol=reltol,
                        value=r["value"], error=r.get("error"), cpu_s=None, bench_cpu_s=cpu,
                        wall_s=round(time.time() - t, 1), points=sum(p or 0 for p in pts), decks=ncol,
                        step_mV=[d.get("step_response_min_mV"), d.get("step_response_max_mV")], record=r))
    return out


def report(runs: list, ref: float, other: float, bound: float) -> bool:
    """Print the table and the CPU sums; True when every figure stayed within `bound` % of its margin."""
    rows = {r.parameter: r for r in spec.load() if r.block == cb.BLOCK}
    cmp = compare(runs, rows, ref, other)
    print(table(cmp, ref, other))
    for rt in (ref, other):
        sel = [r for r in runs if r["reltol"] == rt and r["cpu_s"] is not None]
        views = sorted({r["view"] for r in sel})
        if sel:
            print(f"reltol {rt:g}: {len(sel)} decks, CPU {sum(r['cpu_s'] for r in sel):.0f} s in all; "
                  + ", ".join(f"{v} {sum(r['cpu_s'] for r in sel if r['view'] == v):.0f} s" for v in views))
        mc = [r for r in runs if r["reltol"] == rt and r.get("bench_cpu_s") is not None]
        if mc:
            print(f"reltol {rt:g}: column_hold_mc (schematic, {sum(r['decks'] for r in mc)} decks): CPU {mc[0]['bench_cpu_s']:.0f} s, "
                  f"wall {mc[0]['wall_s']:.0f} s")
    bad = [r for r in cmp if r["pct_of_margin"] is None or r["pct_of_margin"] > bound]
    worst = max((r["pct_of_margin"] for r in cmp if r["pct_of_margin"] is not None), default=None)
    print(f"largest change {_f(worst, '.2f')} % of margin; bound {bound:g} %: "
          + ("EXCEEDED or unmeasured: " + ", ".join(f"{r['view']} {r['corner']}" for r in bad) if bad else "within"))
    return not bad


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m axtrode.benchlib.column_reltol", description=__doc__.split("\n\n")[0])
    ap.add_argument("--reltol", type=float, nargs=2, default=[1e-5, cb.H_RELTOL], metavar=("REF", "OTHER"))
    ap.add_argument("--view", choices=cb.VIEWS, action="append", help="default: both")
    ap.add_argument("--corner", action="append", help="default: the four CI corners")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--bound", type=float, default=BOUND_PCT, help="%% of margin (default 1)")
    ap.add_argument("--cache", action="store_true", help="use the simulation cache (CPU times then stale)")
    ap.add_argument("--bench", choices=("hold", "mc", "both"), default="hold",
                    help="column_hold (default), column_hold_mc's CI form (schematic; each reltol in turn) or both")
    ap.add_argument("--out", default=str(OUT))
    ap.add_argument("--report", nargs="+", metavar="JSON", help="print the table of saved runs; no simulation")
    a = ap.parse_args(argv)
    ref, other = a.reltol
    if a.report:
        saved = [json.loads(open(f).read()) for f in a.report]
        for d in saved:
            print(f"{d['command']}  (commit {d['commit']}, {d['date']}, wall {d['wall_s']} s, {d['cpus']} cores)")
        return 0 if report(sum((d["runs"] for d in saved), []), ref, other, a.bound) else 1
    if not a.cache:
        os.environ["AXTRODE_SIMCACHE"] = "0"
    views = a.view or list(cb.VIEWS)
    corners = a.corner or [c.name for c in ci_corners()]
    for v in views:
        cb.netlist_for(v)             # rendered once here, not by two workers at once
    # the slow view first, so the pool's slots stay busy to the end
    jobs = [(c, v, r) for v in sorted(views, key=lambda v: v != "extracted") for c in corners for r in (ref, other)
            if a.bench != "mc"]
    t0 = time.time()
    cmd = "python -m axtrode.benchlib.column_reltol " + " ".join(argv if argv is not None else sys.argv[1:])
    meta = dict(command=cmd.strip(), commit=_commit(), date=datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
                cpus=ngspice.cores(), reltol=[ref, other], bound_pct=a.bound)
    out = os.path.abspath(a.out)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    runs = []
    with ProcessPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        for f in as_completed([ex.submit(_job, j) for j in jobs]):
            r = f.result()
            runs.append(r)
            print(f"  {r['view']} {r['corner']} reltol {r['reltol']:g}: {r['value']} mV/s, CPU {r['cpu_s']} s, "
                  f"wall {r['wall_s']} s, {r['points']} points, step {r['step_mV']} mV {r['error'] or ''}", flush=True)
            with open(out, "w") as fo:     # after every deck: an interrupted study keeps what ran
                json.dump(dict(meta, wall_s=round(time.time() - t0), runs=runs), fo, indent=1)
    if a.bench != "hold":
        for rt in (ref, other):
            runs += mc_runs(rt)
            for r in runs[-2:]:
                print(f"  {r['parameter']} {r['corner']} reltol {rt:g}: {r['value']} mV/s, bench CPU {r['bench_cpu_s']} s, "
                      f"{r['points']} points in {r['decks']} decks {r['error'] or ''}", flush=True)
            with open(out, "w") as fo:
                json.dump(dict(meta, wall_s=round(time.time() - t0), runs=runs), fo, indent=1)
    ok = report(runs, ref, other, a.bound)
    print(f"{out} (commit {meta['commit']}, {meta['date']}, wall {time.time() - t0:.0f} s)")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
