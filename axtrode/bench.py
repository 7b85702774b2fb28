"""`python -m axtrode.bench`: run the benches and write their records (results contract).

Each module in axtrode/benchlib/ declares BENCHES, a list of Bench. A bench's run(mode, view)
returns a list of records (axtrode.results.record); a measurement that could not be made
is a record with value None and an error, never an omitted row.
mode: 'ci' (CI corners, short Monte Carlo) or 'full' (45 corners, >=200 MC samples).
view: 'schematic' or 'extracted' (a bench on the extracted view needs build/pex/<cell>.spice).
"""
from __future__ import annotations

import argparse
import subprocess
import sys
import time
import traceback
from dataclasses import dataclass
from typing import Callable

from concurrent.futures import ThreadPoolExecutor

from . import ngspice, results
from .plugins import collect


@dataclass
class Bench:
    name: str
    block: str
    run: Callable[[str, str], list]
    views: tuple = ("schematic", "extracted")


def discover() -> list[Bench]:
    from . import benchlib
    return collect(benchlib, "BENCHES")


def run_bench(b: Bench, mode: str, view: str) -> list:
    t = time.time()
    try:
        recs = b.run(mode, view)
    except Exception as e:
        traceback.print_exc()
        recs = [results.record(b.block, f"{b.name}_run", view, "-", None, "count",
                               error=f"bench crashed: {type(e).__name__}: {e}")]
    results.write(f"{b.name}__{view}", recs)
    bad = sum(r["value"] is None for r in recs)
    print(f"bench {b.name:24} {view:10} {len(recs):4} records, {bad} unmeasured, {time.time() - t:6.1f} s")
    return recs


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m axtrode.bench")
    ap.add_argument("--mode", choices=("ci", "full"), default="ci")
    ap.add_argument("--view", choices=("schematic", "extracted"), default="schematic")
    ap.add_argument("--only", action="append", help="run only benches whose name contains this")
    ap.add_argument("--block", action="append")
    ap.add_argument("--bench", action="append", help="run only the bench of exactly this name")
    ap.add_argument("--jobs", type=int, default=max(1, ngspice.cores() // 2),
                    help="benches at a time, each in its own process (default: half the cores; each "
                         "bench runs its own decks two or more at a time)")
    a = ap.parse_args(argv)
    benches = [b for b in discover() if a.view in b.views
               and (not a.only or any(s in b.name for s in a.only))
               and (not a.bench or b.name in a.bench)
               and (not a.block or b.block in a.block)]
    if not benches:
        print("bench: no bench matched", file=sys.stderr)
        return 2
    if a.jobs > 1 and len(benches) > 1:
        return _run_apart(benches, a.mode, a.view, a.jobs)
    bad = 0
    for b in benches:
        bad += sum(r["value"] is None for r in run_bench(b, a.mode, a.view))
    return 1 if bad else 0


def _run_apart(benches, mode, view, jobs) -> int:
    """Each bench in its own `python -m axtrode.bench --bench NAME` process, `jobs` at a time (a
    process each, not a thread: benches fork their own worker pools); their output in the list's order."""
    def one(b):
        p = subprocess.run([sys.executable, "-m", "axtrode.bench", "--mode", mode, "--view", view,
                            "--bench", b.name, "--jobs", "1"], capture_output=True, text=True)
        return p.returncode, p.stdout + p.stderr
    rc = 0
    with ThreadPoolExecutor(jobs) as ex:
        for code, out in ex.map(one, benches):
            print(out, end="", flush=True)
            rc |= code != 0
    return rc


if __name__ == "__main__":
    sys.exit(main())
