"""`make characterize`: every bench on every block over the full corner set and the full Monte
Carlo, one (bench, view, corner) job per process, in parallel.

Jobs: for each view and bench, one job per corner of spec/corners.yaml's full set (5 process x 3
temperatures x 3 supplies) and one job per Monte Carlo corner its spec rows ask for ("mc_<corner>":
the main MC corner, the offset row's mismatch corners, the drift rows' corners; full_samples). A job
restricts the bench's corner list to its one corner (axtrode.corners.only) and runs it in mode
'full'. Every ngspice run goes through the content-addressed cache (axtrode/simcache.py), so an
interrupted characterization resumes with only the decks that never finished, a changed netlist
reruns exactly the decks that include it, and a second run with nothing changed simulates nothing.

Writes build/characterize/results/<bench>__<view>__<corner>.json (the results contract),
build/characterize/summary.json (check in mode full), build/characterize/timing.json (wall time
per job, for the README's cost table) and prints one progress line per finished job. Last it
merges this run's figures into the committed record spec/characterization.yaml (axtrode/fullform.py:
each figure with its verdict, the run's command, commit, date, wall time and longest jobs, and the
digests of the design's inputs and of each row's full form, taken when the run starts), which the
unmet list reads in CI (`--no-record`: an exploratory run that leaves the record alone).
"""
from __future__ import annotations

import argparse
import json
import sys
import time
import traceback
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from . import check, corners, fullform, ngspice, results, simcache, spec
from .bench import discover
from .paths import BUILD

OUT = BUILD / "characterize"


def mc_corners_of(bench: str, rows=None) -> list[str]:
    """The Monte Carlo corners ("mc_<corner>") the spec rows measured by `bench` ask for in mode
    full: the main MC corner, the offset row's mismatch corners, the drift rows' corners."""
    out = []
    for r in rows or spec.load():
        if r.bench == bench:
            out += [n for n in r.required_corners("full") if n.startswith("mc_")]
    return list(dict.fromkeys(out))


def job_list(views, only=None, corner_names=None) -> list[tuple[str, str, str]]:
    """One job per (bench, view, corner): every corner of the full set, and each Monte Carlo
    corner the bench's rows ask for (a bench without a Monte Carlo row gets no MC job)."""
    typ = corners.ci_corners()[0].name
    mc = "mc_" + corners.monte_carlo()["corner"]
    benches = [b for b in discover() if not only or any(s in b.name for s in only)]
    full = [c.name for c in corners.full_corners()]
    jobs, rows = [], spec.load()
    for b in benches:
        for n in full + mc_corners_of(b.name, rows):
            if corner_names and not any(s in n for s in corner_names):
                continue
            jobs += [(b.name, v, n) for v in views if v in b.views]
    # typical and the main Monte Carlo first: the figures a reader looks at first are there soonest;
    # then the Monte Carlo jobs (the longest), so the tail of the run is short jobs
    jobs.sort(key=lambda j: (j[2] not in (typ, mc), not j[2].startswith("mc_"), j[2], j[1], j[0]))
    return jobs


def _run_job(job):
    bench, view, corner = job
    corners.only([corner])
    simcache.stats.update(hit=0, miss=0, sim_s=0.0)
    b = next(x for x in discover() if x.name == bench)
    # an earlier run's file of this job must not stand for this run's figures
    (OUT / "results" / f"{bench}__{view}__{corner}.json").unlink(missing_ok=True)
    t = time.time()
    try:
        recs = b.run("full", view)
    except Exception as e:
        traceback.print_exc()
        recs = [results.record(b.block, f"{b.name}_run", view, corner, None, "count",
                               error=f"bench crashed: {type(e).__name__}: {e}")]
    if recs:
        results.write(f"{bench}__{view}__{corner}", recs, OUT / "results")
    return job, len(recs), sum(r["value"] is None for r in recs), time.time() - t, dict(simcache.stats)


def _hms(s: float) -> str:
    s = int(s)
    return f"{s // 3600}:{s // 60 % 60:02d}:{s % 60:02d}"


def run(jobs_list, workers: int) -> list[dict]:
    total, done, t0, timing = len(jobs_list), 0, time.time(), []
    print(f"characterize: {total} jobs on {workers} workers "
          f"(cache {'on' if simcache.enabled() else 'OFF'}: {simcache.cache_dir()})", flush=True)
    with ProcessPoolExecutor(max_workers=workers) as ex:
        futs = [ex.submit(_run_job, j) for j in jobs_list]
        for f in as_completed(futs):
            (bench, view, corner), n, bad, dt, st = f.result()
            done += 1
            el = time.time() - t0
            eta = el / done * (total - done)
            timing.append(dict(bench=bench, view=view, corner=corner, records=n, unmeasured=bad,
                               wall_s=round(dt, 2), decks_simulated=st["miss"], decks_cached=st["hit"]))
            print(f"[{done}/{total}] {bench} {view} {corner}: {n} records, {bad} unmeasured, {dt:.1f} s "
                  f"({st['miss']} decks simulated, {st['hit']} cached) | elapsed {_hms(el)}, "
                  f"estimate {_hms(eta)} to go", flush=True)
    return timing


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m axtrode.characterize", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--jobs", type=int, default=ngspice.cores(), help="parallel jobs (default: all cores)")
    ap.add_argument("--view", action="append", choices=("schematic", "extracted"),
                    help="views (default: extracted and schematic)")
    ap.add_argument("--only", action="append", help="benches whose name contains this")
    ap.add_argument("--corner", action="append", help="corners whose name contains this (a subset run)")
    ap.add_argument("--no-mc", action="store_true", help="leave out the Monte Carlo jobs (a subset run)")
    ap.add_argument("--list", action="store_true", help="print the jobs and stop")
    ap.add_argument("--no-record", action="store_true",
                    help="leave spec/characterization.yaml alone (an exploratory run)")
    ap.add_argument("--record", default=str(fullform.RECORD_FILE),
                    help="the record to merge the figures into (default: spec/characterization.yaml)")
    a = ap.parse_args(argv)
    views = a.view or ["extracted", "schematic"]
    jl = [j for j in job_list(views, a.only, a.corner) if not (a.no_mc and j[2].startswith("mc_"))]
    if a.list:
        print("\n".join(" ".join(j) for j in jl))
        print(f"{len(jl)} jobs")
        return 0
    # what the figures are made from, taken before the first job: a design edited during the run
    # cannot be recorded as the one measured
    made_from = None if a.no_record else fullform.stamp(
        "python -m axtrode.characterize " + " ".join(argv if argv is not None else sys.argv[1:]))
    t0 = time.time()
    timing = run(jl, max(1, a.jobs))
    wall = time.time() - t0
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "timing.json").write_text(json.dumps(dict(jobs=a.jobs, wall_s=round(wall, 1), cores=ngspice.cores(),
                                                     subset=dict(view=views, only=a.only, corner=a.corner),
                                                     per_job=timing), indent=1))
    rows = spec.load()
    summary = check.collate(rows, results.read_all(OUT / "results"), "full", views=views)
    (OUT / "summary.json").write_text(json.dumps(summary, indent=1))
    with open(OUT / "check.txt", "w") as f:
        check.print_table(summary, out=f)
    sims = sum(t["decks_simulated"] for t in timing)
    print(f"characterize: {len(jl)} jobs in {_hms(wall)} on {a.jobs} workers, {sims} decks simulated, "
          f"{sum(t['decks_cached'] for t in timing)} from the cache; table: {OUT / 'check.txt'}")
    check.print_brief(summary)
    if made_from:
        mine = []
        for b, v, c in jl:
            p = OUT / "results" / f"{b}__{v}__{c}.json"
            if p.is_file():
                mine += json.loads(p.read_text())
        longest = sorted(timing, key=lambda t: -t["wall_s"])[:5]
        fullform.record_run(made_from, mine, rows, a.record, wall_min=round(wall / 60, 1), jobs=len(jl), workers=a.jobs,
                            longest=[f"{t['bench']} {t['view']} {t['corner']}: {t['wall_s'] / 60:.1f} min" for t in longest])
        print(f"characterize: figures recorded in {a.record} (commit it)")
    return 0 if summary and all(s["pass"] for s in summary) else 1


if __name__ == "__main__":
    sys.exit(main())
