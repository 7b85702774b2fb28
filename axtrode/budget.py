"""`python -m axtrode.budget LOG [--run "..."]`: where a CI run's time went, as a markdown table.

LOG is the output of one `bash .ci/run` (`.ci/run` writes it to build/ci.log). Read from it: the
streams' ends (`[make test +MM:SS] ...`), each bench's wall time (`bench NAME VIEW ... S s`) and
each planted fault's (`fault NAME ... [S s]`). Read from the build folder beside it: every ngspice
deck the run simulated (the simulation cache's entries: name, wall and CPU seconds; build/cache
for the flow and the faults, build/pytest/cache for the unit tests) and the unit tests' slowest
(pytest's `--durations` lines). Writes docs/ci_budget.md (or --out): the phases, the benches and
faults, and every deck, longest first. A log without the stream lines is an error naming it.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

from .paths import DOCS

TS = re.compile(r"^\[make test \+(\d+):(\d\d)\] (.*)$", re.M)
BENCH = re.compile(r"^bench (\S+)\s+(schematic|extracted)\s+(\d+) records, (\d+) unmeasured,\s+([\d.]+) s$", re.M)
FAULT = re.compile(r"^fault (\S+)\s+check (.*?)\s+(CAUGHT|NOT CAUGHT).*\[(\d+) s\]$", re.M)
DUR = re.compile(r"^([\d.]+)s (call|setup|teardown)\s+(\S+)$", re.M)


class BudgetError(ValueError):
    pass


def decks(cache: Path) -> list[dict]:
    out = []
    for f in sorted(cache.glob("sim/*/*/result.json")):
        try:
            r = json.loads(f.read_text())
            out.append({"name": r["name"], "wall_s": float(r["sim_s"]), "cpu_s": r.get("cpu_s")})
        except (OSError, ValueError, KeyError) as e:
            raise BudgetError(f"{f}: unreadable cache entry: {e}") from e
    return sorted(out, key=lambda d: -d["wall_s"])


def parse_log(text: str, where: str) -> dict:
    ts = [(int(m) * 60 + int(s), what) for m, s, what in TS.findall(text)]
    if not ts or not any(w.split(" (")[0] == "end" for _, w in ts):
        raise BudgetError(f"{where}: no `[make test +MM:SS] ... end` lines: not the log of a whole `make test`")
    return {"ts": ts,
            "benches": [(n, v, int(r), int(u), float(s)) for n, v, r, u, s in BENCH.findall(text)],
            "faults": [(n, c, st, int(s)) for n, c, st, s in FAULT.findall(text)],
            "tests": sorted(((float(s), k, n) for s, k, n in DUR.findall(text)), reverse=True),
            "verdict": "PASSED" if "make test: PASSED" in text else "FAILED" if "make test: FAILED" in text else "?"}


def _cpu(d) -> str:
    return "-" if d["cpu_s"] is None or d["cpu_s"] < 0 else f"{d['cpu_s']:.1f}"


def _mmss(s: float) -> str:
    return f"{int(s) // 60}:{int(s) % 60:02d}"


def render(log: dict, flow: list, unit: list, run: str) -> str:
    L = [f"# Where CI's time goes\n", f"Run: {run}. Written by `python -m axtrode.budget` from that run's "
         "log and build folder; the README's cost table quotes it.\n",
         "## Streams (`[make test +MM:SS]` lines)\n", "| at | what ended |", "|---|---|"]
    L += [f"| {_mmss(t)} | {w} |" for t, w in log["ts"]]
    cpu = sum(max(d["cpu_s"] or 0, 0) for d in flow + unit)
    L += ["", f"make test: {log['verdict']}. ngspice: {len(flow)} decks of the flow and faults "
          f"({sum(d['wall_s'] for d in flow) / 60:.1f} min wall, summed over parallel runs), {len(unit)} of "
          f"the unit tests ({sum(d['wall_s'] for d in unit) / 60:.1f} min); {cpu / 60:.1f} CPU-min in all.\n",
          "## Benches (wall of each bench, its decks run in parallel)\n",
          "| bench | view | records | unmeasured | wall s |", "|---|---|---|---|---|"]
    L += [f"| {n} | {v} | {r} | {u} | {s:.1f} |" for n, v, r, u, s in sorted(log["benches"], key=lambda b: -b[4])]
    L += ["", "## Planted faults\n", "| fault | check | verdict | wall s |", "|---|---|---|---|"]
    L += [f"| {n} | {c} | {st} | {s} |" for n, c, st, s in sorted(log["faults"], key=lambda f: -f[3])]
    L += ["", "## Unit tests, slowest (pytest --durations)\n", "| s | phase | test |", "|---|---|---|"]
    L += [f"| {s:.1f} | {k} | `{n}` |" for s, k, n in log["tests"]]
    for title, ds in (("Every deck of the flow and the faults", flow), ("Every deck of the unit tests", unit)):
        L += ["", f"## {title}, longest first\n", "| deck | wall s | CPU s |", "|---|---|---|"]
        L += [f"| {d['name']} | {d['wall_s']:.1f} | {_cpu(d)} |" for d in ds]
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m axtrode.budget", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("log", help="the output of `bash .ci/run` (build/ci.log)")
    ap.add_argument("--build", help="the run's build folder (default: the log's folder)")
    ap.add_argument("--run", required=True, help="what the run was: command, commit, date, cores")
    ap.add_argument("--out", default=str(DOCS / "ci_budget.md"))
    a = ap.parse_args(argv)
    log_path = Path(a.log)
    build = Path(a.build) if a.build else log_path.parent
    try:
        log = parse_log(log_path.read_text(errors="replace"), str(log_path))
        flow, unit = decks(build / "cache"), decks(build / "pytest" / "cache")
    except (OSError, BudgetError) as e:
        print(f"budget: {e}", file=sys.stderr)
        return 2
    if not flow:
        print(f"budget: {build / 'cache'}: no simulated deck", file=sys.stderr)
        return 2
    Path(a.out).write_text(render(log, flow, unit, a.run))
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
